# ------------------------------------------------------------------------------
# model.py -- gain, offset, droop and noise of lomar-vga
# ------------------------------------------------------------------------------

"""Model of the two-stage amplifier from the parameters of its block runs.

Each stage is treated as a differential half circuit. Its gate sees the
auto-zero capacitor as a divider against the gate node's other capacitance,
and its drain current drives R_cm (string and tap switch) in parallel with the
output resistance of the pair and loads. The parameter record is written by
lomar.model_runs at one corner.

    python3 -m lomar.model parameters.json"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN    = 1.380649e-23    # J/K
CHARGE       = 1.602177e-19    # C
KELVIN       = 273.15
CODES        = ("00", "01", "10", "11")
NOMINAL_DB   = {"00": 6, "01": 12, "10": 18, "11": 24}
SPAN         = 0.6             # V, differential output span of the linearity row
HOLD_TIMES   = (1e-3, 10e-3)   # s, bypass frames after auto-zero
NOISE_SAMPLE = 100e3           # Hz
FLICKER_LOW  = 1 / (2 * math.pi * 1e-6)   # Hz, auto-zero to sample is about 1 us


class ParameterError(Exception):
    """The parameter record is missing or garbled."""


# ------------------------------------------------------------------------------
# Parameter record
# ------------------------------------------------------------------------------

SIDE_KEYS  = ("gm", "gmb", "gds_pair", "id", "gds_load", "gds_other", "g_switch")
STAGE_KEYS = ("c_in", "stage_gain")


def lookup(record, path):
    """The value at path (keys separated by dots), or ParameterError."""
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {path} is missing")
        value = value[key]
    return value


def finite(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {path} is not a finite number: {value!r}")
    return float(value)


def number(record, path):
    return finite(lookup(record, path), path)


def positive(record, path):
    value = number(record, path)
    if value <= 0:
        raise ParameterError(f"parameter {path} must be positive: {value!r}")
    return value


def series(record, path):
    value = lookup(record, path)
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"parameter {path} needs a list of at least two samples")
    return [finite(item, path) for item in value]


def check(record):
    """Raises ParameterError for the first missing or garbled parameter."""
    if not isinstance(record, dict):
        raise ParameterError("the parameter record is not a table")
    for code in CODES:
        base = f"codes.{code}"
        positive(record, f"{base}.gain")
        positive(record, f"{base}.c_test")
        positive(record, f"resistors.string.{code}")
        for stage in ("1", "2"):
            for key in STAGE_KEYS:
                positive(record, f"{base}.stages.{stage}.{key}")
            for side in ("p", "n"):
                for key in SIDE_KEYS:
                    value = number(record, f"{base}.stages.{stage}.sides.{side}.{key}")
                    if key != "gds_other" and value <= 0:
                        raise ParameterError(f"parameter {base}.stages.{stage}.sides.{side}.{key} must be positive: {value!r}")
    positive(record, "resistors.source_half")
    for key in ("c_gate", "c_couple"):
        positive(record, f"switch.{key}")
    for key in ("leak_p", "leak_n"):
        number(record, f"switch.{key}")
    positive(record, "f_3db")
    for point in ("10000", "100000", "1000000"):
        positive(record, f"noise.{point}")
    positive(record, "sampled.stage_one_rms")
    number(record, "corner.temp")
    series(record, "mismatch.gate2_mv")
    series(record, "mismatch.pedestal_mv")
    return record


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParameterError(f"cannot read the parameter record: {error}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"the parameter record is not JSON: {error}") from error
    return check(record)


def side(record, code, stage, name="p"):
    return record["codes"][code]["stages"][stage]["sides"][name]


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def degenerated_transconductance(gm, gmb, gds, source_half):
    """G_m = gm/(1 + gm R_S/2), with the body effect and r_o of the moving source."""
    return gm / (1 + (gm + gmb + gds) * source_half)


def output_resistance(device, source_half):
    """One output's resistance without R_cm: pair (degenerated), loads, the rest."""
    pair = device["gds_pair"] / (1 + (device["gm"] + device["gmb"] + device["gds_pair"]) * source_half)
    return 1 / (pair + device["gds_load"] + device["gds_other"])


def centre_resistance(string, switch_conductance):
    """R_cm of one side: the string to the code's tap and its switch."""
    return string + 1 / switch_conductance


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def load_resistance(device, string, source_half):
    return parallel(centre_resistance(string, device["g_switch"]), output_resistance(device, source_half))


def stage_gain(record, code, stage):
    """G_m R_L, the mean of the two half circuits."""
    source_half = record["resistors"]["source_half"]
    string = record["resistors"]["string"][code]
    gains = []
    for name in ("p", "n"):
        device = side(record, code, stage, name)
        transconductance = degenerated_transconductance(device["gm"], device["gmb"], device["gds_pair"], source_half)
        gains.append(transconductance * load_resistance(device, string, source_half))
    return sum(gains) / 2


def attenuation(c_couple, c_gate, c_in, c_test=0.0):
    """Gate over driving node: C_az against all the gate node's capacitance."""
    return c_couple / (c_gate + c_in + c_test)


def attenuations(record, code):
    entry = record["codes"][code]
    switch = record["switch"]
    first = attenuation(switch["c_couple"], switch["c_gate"], entry["stages"]["1"]["c_in"], entry["c_test"])
    second = attenuation(switch["c_couple"], switch["c_gate"], entry["stages"]["2"]["c_in"])
    return first, second


def gain(record, code):
    """Input to output, linear: alpha1 A1 alpha2 A2."""
    first, second = attenuations(record, code)
    return first * stage_gain(record, code, "1") * second * stage_gain(record, code, "2")


def decibels(value):
    return 20 * math.log10(value)


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def gain_to_second_gate(record, code="11"):
    first, second = attenuations(record, code)
    return first * stage_gain(record, code, "1") * second


def residual_offsets(record, code="11"):
    """Input-referred residue of each mismatch sample, in V.

    Stage two holds its offset through its loop gain, so V_os2/(1 + A2) is
    left at its gate, which is minus the stored gate voltage over A2. Its
    switch charge adds the pedestal. Stage one's residue and charge are
    stored on C2 while stage two is still in auto-zero."""
    second = stage_gain(record, code, "2")
    to_gate = gain_to_second_gate(record, code)
    return [(-stored / second + pedestal) * 1e-3 / to_gate
            for stored, pedestal in zip(record["mismatch"]["gate2_mv"], record["mismatch"]["pedestal_mv"])]


def mean_plus_three_sigma(samples):
    values = np.asarray(samples, dtype=float)
    return abs(values.mean()) + 3 * values.std(ddof=1)


# ------------------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------------------

def gate_capacitance(record, code="11", stage="1"):
    """One gate node: switch cell (C_az included), stage input, C_T on stage one."""
    entry = record["codes"][code]
    test = entry["c_test"] if stage == "1" else 0.0
    return record["switch"]["c_gate"] + entry["stages"][stage]["c_in"] + test


def droop(leakage, capacitance, hold):
    """Gate voltage lost to the off switches' leakage over the hold time."""
    return leakage * hold / capacitance


# ------------------------------------------------------------------------------
# Noise (estimates)
# ------------------------------------------------------------------------------

def sampled_terms(record):
    """Input-referred variances (V^2) frozen on the gates when az2 falls at
    24 dB: stage two's kT/C and stage one's output noise held on C2.

    Stage one's own kT/C is left out. It is frozen when az1 falls, so it is
    part of stage one's output while stage two still holds its loop, and C2
    stores and cancels it with stage one's offset."""
    temperature = record["corner"]["temp"] + KELVIN
    _, second = attenuations(record, "11")
    to_gate = gain_to_second_gate(record, "11")
    return {
        "ktc_stage_two": 2 * BOLTZMANN * temperature / gate_capacitance(record, "11", "2") / to_gate ** 2,
        "stage_one":     (second * record["sampled"]["stage_one_rms"] / to_gate) ** 2,
    }


def sampled_noise(record):
    """Sampled noise at 24 dB, input-referred rms, in V."""
    return math.sqrt(sum(sampled_terms(record).values()))


def noise_fit(record):
    """White density (V^2/Hz) and flicker corner (Hz) of S = S_w (1 + f_c/f),
    through the .noise points at 10 kHz and 1 MHz."""
    low, high = record["noise"]["10000"] ** 2, record["noise"]["1000000"] ** 2
    slope = (low - high) / (1 / 10e3 - 1 / 1e6)
    white = high - slope / 1e6
    if white <= 0 or slope < 0:
        raise ParameterError("the .noise points do not fit a white floor with flicker noise")
    return white, slope / white


def noise_density(record, frequency):
    white, corner = noise_fit(record)
    return np.sqrt(white * (1 + corner / np.asarray(frequency, dtype=float)))


def amplifying_noise(record):
    """rms over the noise bandwidth of the amplifier's single-pole response,
    with the flicker part from the auto-zero's high-pass corner."""
    white, corner = noise_fit(record)
    bandwidth = math.pi / 2 * record["f_3db"]
    flicker = white * corner * math.log(max(bandwidth / FLICKER_LOW, 1.0))
    return math.sqrt(white * bandwidth + flicker)


# ------------------------------------------------------------------------------
# Large-signal transfer (EKV pair with degeneration)
# ------------------------------------------------------------------------------

@dataclass
class Pair:
    """One stage's pair: specific current, slope factor, tail, R_S/2, R_L."""
    specific: float
    slope: float
    tail: float
    source_half: float
    load: float
    thermal: float

    def overdrive(self, current):
        """Normalised gate drive that carries current, 2 U_T ln(exp(sqrt(i/I_s)) - 1)."""
        root = np.sqrt(current / self.specific)
        return 2 * self.thermal * np.log(np.expm1(root))

    def input_for(self, difference):
        """Differential gate voltage that steers difference of the tail."""
        first, second = (self.tail + difference) / 2, (self.tail - difference) / 2
        return self.slope * (self.overdrive(first) - self.overdrive(second) + difference * self.source_half)

    def output(self, voltage, iterations=80):
        """Differential output for a differential gate voltage, by bisection."""
        low, high = -self.tail * (1 - 1e-12), self.tail * (1 - 1e-12)
        for _ in range(iterations):
            middle = (low + high) / 2
            if self.input_for(middle) < voltage:
                low = middle
            else:
                high = middle
        return (low + high) / 2 * self.load


def inversion(gm, current, slope, thermal):
    """u = ln(1 + exp(x)) of the EKV law from gm n U_T / I_D = (1 - exp(-u))/u."""
    ratio = gm * slope * thermal / current
    if not 0 < ratio < 1:
        raise ParameterError(f"gm/I_D gives no EKV inversion level (ratio {ratio:.3f})")
    low, high = 1e-9, 1e3
    for _ in range(200):
        middle = (low + high) / 2
        if (1 - math.exp(-middle)) / middle > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pair_of(record, code, stage):
    thermal = BOLTZMANN * (record["corner"]["temp"] + KELVIN) / CHARGE
    device = side(record, code, stage)
    slope = 1 + device["gmb"] / device["gm"]
    level = inversion(device["gm"], device["id"], slope, thermal)
    source_half = record["resistors"]["source_half"]
    load = load_resistance(device, record["resistors"]["string"][code], source_half)
    return Pair(device["id"] / level ** 2, slope, 2 * device["id"], source_half, load, thermal)


def transfer(record, inputs, code="11"):
    """Differential output for each differential input, both stages."""
    first, second = attenuations(record, code)
    stage_one, stage_two = pair_of(record, code, "1"), pair_of(record, code, "2")
    return np.array([stage_two.output(second * stage_one.output(first * value)) for value in inputs])


def input_full_scale(record, span=SPAN, code="11"):
    """Input end of the staircase whose two ends lie span apart at the output.
    It starts from the model's small-signal gain and is scaled by the span
    it falls short of, a bounded number of times."""
    full_scale = span / 2 / gain(record, code)
    for _ in range(40):
        ends = transfer(record, [-full_scale, full_scale], code)
        reached = ends[1] - ends[0]
        if not reached > 0:
            raise ParameterError(f"the model's transfer gives no positive span at {full_scale:.4g} V in")
        if abs(reached - span) <= 1e-9 * span:
            return full_scale
        full_scale *= span / reached
    raise ParameterError(f"no input full scale gives an output span of {span:.4g} V")


def nonlinearity(record, span=SPAN, code="11"):
    """Largest departure of the middle three of five levels from the end line,
    over the span, as the linearity bench measures it."""
    full_scale = input_full_scale(record, span, code)
    levels = transfer(record, [-full_scale, -full_scale / 2, 0.0, full_scale / 2, full_scale], code)
    span = levels[-1] - levels[0]
    departures = [abs(levels[index] - (levels[0] + index / 4 * span)) for index in (1, 2, 3)]
    return max(departures) / abs(span)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(record, span=SPAN):
    values = {}
    for code in CODES:
        values[f"gain_db_{NOMINAL_DB[code]}"] = decibels(gain(record, code))
    for code in CODES:
        values[f"transistor_gain_db_{NOMINAL_DB[code]}"] = decibels(record["codes"][code]["gain"])
    values["gain_error_db"] = abs(values["gain_db_24"] - values["transistor_gain_db_24"])
    values["offset_mv"] = 1e3 * mean_plus_three_sigma(residual_offsets(record))
    capacitance = gate_capacitance(record)
    leakage = max(abs(record["switch"]["leak_p"]), abs(record["switch"]["leak_n"]))
    for hold in HOLD_TIMES:
        values[f"droop_mv_{hold * 1e3:.0f}ms"] = 1e3 * droop(leakage, capacitance, hold)
    values["vn_nv"] = 1e9 * noise_density(record, NOISE_SAMPLE)
    terms = sampled_terms(record)
    sampled = math.sqrt(sum(terms.values()))
    values["sampled_uv"] = 1e6 * sampled
    values["sampled_ktc_uv"] = 1e6 * math.sqrt(terms["ktc_stage_two"])
    values["sampled_stage_one_uv"] = 1e6 * math.sqrt(terms["stage_one"])
    values["noise_uv"] = 1e6 * math.hypot(sampled, amplifying_noise(record))
    values["nonlin_pct"] = 100 * nonlinearity(record, span)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the lomar-vga model from a parameter record.")
    parser.add_argument("record", help="parameters.json written by lomar.model_runs")
    args = parser.parse_args(argv)
    try:
        values = figures(load(args.record))
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
