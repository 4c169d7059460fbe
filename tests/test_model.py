# ------------------------------------------------------------------------------
# test_model.py -- model figures on a hand-worked parameter record
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from cases import model_record
from lomar import model

RELATIVE = 1e-6


def figures(record):
    return model.figures(model.check(record))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_stage_gain_by_hand():
    # G_m = 1 mS / (1 + 1.11 mS x 1 kohm), r_out = 1/(10 uS/2.11 + 5 uS),
    # R_cm = 10 kohm + 1/(10 mS)
    transconductance = 1e-3 / 2.11
    output = 1 / (1e-5 / 2.11 + 5e-6)
    load = 1 / (1 / 10100 + 1 / output)
    assert model.stage_gain(model_record.record(), "11", "1") == pytest.approx(transconductance * load, rel=RELATIVE)
    assert transconductance * load == pytest.approx(4.35804, rel=1e-5)


def test_amplifier_gain_by_hand():
    # alpha1 = 2/(2.1 + 0.2 + 0.1), alpha2 = 2/(2.1 + 0.2)
    stage = 4.358040
    expected = 20 * math.log10((2 / 2.4) * (2 / 2.3) * stage ** 2)
    assert figures(model_record.record())["gain_db_24"] == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(22.7740, abs=1e-3)


def test_gain_error_is_the_distance_to_the_transistors():
    record = model_record.record()
    model_db = figures(record)["gain_db_24"]
    for shift in (+0.2, -0.2):
        record["codes"]["11"]["gain"] = 10 ** ((model_db + shift) / 20)
        assert figures(record)["gain_error_db"] == pytest.approx(0.2, abs=1e-9)


def test_voltage_decibels_not_power():
    assert model.decibels(2.0) == pytest.approx(6.0206, abs=1e-4)


def test_sampled_noise_by_hand():
    # kT at 300 K on 2.4 pF (stage one) and 2.3 pF (stage two), differential,
    # each referred to the input through its own gain
    kt = 1.380649e-23 * 300.0
    first = 2 * kt / 2.4e-12 / (2 / 2.4) ** 2
    second = 2 * kt / 2.3e-12 / ((2 / 2.4) * 4.358040 * (2 / 2.3)) ** 2
    assert model.sampled_noise(model_record.record()) == pytest.approx(math.sqrt(first + second), rel=1e-5)
    assert math.sqrt(first + second) == pytest.approx(73.0e-6, rel=2e-3)


def test_noise_density_through_its_fit():
    record = model_record.record()
    white, corner = model.noise_fit(record)
    assert white == pytest.approx(400e-18, rel=RELATIVE)
    assert corner == pytest.approx(50e3, rel=RELATIVE)
    assert figures(record)["vn_nv"] == pytest.approx(20 * math.sqrt(1.5), rel=RELATIVE)


def test_droop_by_hand():
    # 1 pA for 1 ms on 2.1 + 0.2 + 0.1 pF
    values = figures(model_record.record())
    assert values["droop_mv_1ms"] == pytest.approx(1e-12 * 1e-3 / 2.4e-12 * 1e3, rel=RELATIVE)
    assert values["droop_mv_10ms"] == pytest.approx(10 * values["droop_mv_1ms"], rel=RELATIVE)


@pytest.mark.parametrize("leaks", [(1e-12, 3e-12), (3e-12, 1e-12), (-3e-12, 1e-12)])
def test_droop_takes_the_leakier_side(leaks):
    record = model_record.record()
    record["switch"]["leak_p"], record["switch"]["leak_n"] = leaks
    assert figures(record)["droop_mv_1ms"] == pytest.approx(3e-12 * 1e-3 / 2.4e-12 * 1e3, rel=RELATIVE)


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def test_stored_offset_residue_and_its_sign():
    # 1 mV stored on stage two's gates leaves -1 mV/A2 there, then over alpha1 A1 alpha2
    record = model_record.record()
    stage = 4.358040
    expected = -1e-3 / stage / ((2 / 2.4) * stage * (2 / 2.3))
    for residue in model.residual_offsets(record):
        assert residue == pytest.approx(expected, rel=1e-5)
    record["mismatch"]["gate2_mv"] = [-1.0, -1.0, -1.0]
    for residue in model.residual_offsets(record):
        assert residue == pytest.approx(-expected, rel=1e-5)


def test_pedestal_adds_at_stage_two_gates():
    record = model_record.record()
    record["mismatch"]["gate2_mv"] = [0.0, 0.0]
    record["mismatch"]["pedestal_mv"] = [0.5, 0.5]
    stage = 4.358040
    assert model.residual_offsets(record)[0] == pytest.approx(0.5e-3 / ((2 / 2.4) * stage * (2 / 2.3)), rel=1e-5)


def test_mean_plus_three_sigma_of_known_samples():
    samples = [0.1, -0.1, 0.1, -0.1]
    sigma = np.std(samples, ddof=1)
    assert model.mean_plus_three_sigma(samples) == pytest.approx(3 * sigma, rel=RELATIVE)
    assert model.mean_plus_three_sigma([x + 1 for x in samples]) == pytest.approx(1 + 3 * sigma, rel=RELATIVE)
    assert model.mean_plus_three_sigma([x - 1 for x in samples]) == pytest.approx(1 + 3 * sigma, rel=RELATIVE)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def test_pair_small_signal_matches_degenerated_gm():
    record = model_record.record()
    pair = model.pair_of(record, "11", "1")
    small = 1e-6
    slope = (pair.output(small) - pair.output(-small)) / (2 * small)
    assert slope == pytest.approx(1e-3 / (1 + 1.1e-3 * 1000) * pair.load, rel=1e-4)


def test_pair_saturates_at_the_tail():
    pair = model.pair_of(model_record.record(), "11", "1")
    assert pair.output(2.0) == pytest.approx(pair.tail * pair.load, rel=1e-6)
    assert pair.output(-2.0) == pytest.approx(-pair.tail * pair.load, rel=1e-6)


def test_nonlinearity_grows_with_the_swing():
    record = model_record.record()
    small, large = model.nonlinearity(record, 5e-3), model.nonlinearity(record, 40e-3)
    assert 0 < small < large


def test_inversion_level_inverts_its_law():
    for level in (0.05, 1.0, 8.0):
        ratio = (1 - math.exp(-level)) / level
        thermal = 0.025875
        assert model.inversion(ratio / (1.1 * thermal) * 1e-4, 1e-4, 1.1, thermal) == pytest.approx(level, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_record_of_the_builder_passes():
    model.check(model_record.record())


@pytest.mark.parametrize("path", ["resistors.source_half", "switch.c_couple", "codes.11.stages.2.sides.n.gm",
                                  "noise.1000000", "mismatch.gate2_mv", "codes.00.c_test"])
def test_missing_parameter_fails(path):
    record = model_record.record()
    parent = record
    keys = path.split(".")
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    with pytest.raises(model.ParameterError, match=keys[-1]):
        model.check(record)


@pytest.mark.parametrize("value", ["1e-3", None, float("nan"), float("inf"), True, [1e-3]])
def test_garbled_parameter_fails(value):
    record = model_record.record()
    record["codes"]["11"]["stages"]["1"]["sides"]["p"]["gm"] = value
    with pytest.raises(model.ParameterError, match="gm"):
        model.check(record)


def test_negative_resistance_fails():
    record = model_record.record()
    record["resistors"]["string"]["10"] = -7500.0
    with pytest.raises(model.ParameterError, match="string.10"):
        model.check(record)


def test_one_mismatch_sample_fails():
    record = model_record.record()
    record["mismatch"]["pedestal_mv"] = [0.0]
    with pytest.raises(model.ParameterError, match="pedestal_mv"):
        model.check(record)


def test_main_fails_on_a_file_that_is_not_json(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text('{"codes": {"11": ')
    assert model.main([str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(model_record.record()))
    assert model.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("gain_db_6", "gain_db_24", "transistor_gain_db_24", "gain_error_db", "offset_mv",
                 "droop_mv_1ms", "droop_mv_10ms", "vn_nv", "ktc_uv", "noise_uv", "nonlin_pct"):
        assert math.isfinite(float(printed[name]))
