# ------------------------------------------------------------------------------
# model_record.py -- a parameter record with round numbers
# ------------------------------------------------------------------------------

"""A parameter record of the form lomar.model_runs writes, with values chosen
so that the model's figures can be worked out by hand."""

import copy

SIDE = {
    "gm":        1e-3,     # S
    "gmb":       1e-4,     # S
    "gds_pair":  1e-5,     # S
    "id":        40e-6,    # A
    "gds_load":  5e-6,     # S
    "gds_other": 0.0,      # S
    "g_switch":  1e-2,     # S
}

STRINGS = {"00": 2500.0, "01": 5000.0, "10": 7500.0, "11": 10000.0}   # ohm


def record():
    codes = {}
    for code in STRINGS:
        stages = {}
        for stage, c_in in (("1", 0.2e-12), ("2", 0.2e-12)):
            stages[stage] = {"c_in": c_in, "stage_gain": 4.0,
                             "sides": {"p": dict(SIDE), "n": dict(SIDE)}}
        codes[code] = {"stages": stages, "c_test": 0.1e-12, "gain": 13.8}
    return copy.deepcopy({
        "codes": codes,
        "resistors": {"source_half": 1000.0, "string": dict(STRINGS)},
        "switch": {"c_gate": 2.1e-12, "c_couple": 2.0e-12, "leak_p": 1e-12, "leak_n": 1e-12},
        "f_3db": 3e6,
        "noise": {"10000": (400e-18 * 6) ** 0.5, "100000": (400e-18 * 1.5) ** 0.5, "1000000": (400e-18 * 1.05) ** 0.5},
        "corner": {"name": "typical", "vdd": 1.8, "temp": 26.85},
        "mismatch": {"gate2_mv": [1.0, 1.0, 1.0], "pedestal_mv": [0.0, 0.0, 0.0]},
        "sampled": {"stage_one_rms": 100e-6, "stage_one_f_3db": 5e6, "low": 159e3, "high": 1e9},
    })
