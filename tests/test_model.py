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


# ------------------------------------------------------------------------------
# Sampled noise
# ------------------------------------------------------------------------------

KT = 1.380649e-23 * 300.0
TO_SECOND_GATE = (2 / 2.4) * 4.358040 * (2 / 2.3)


def sampled_by_hand(c_gate_two=2.3e-12, stage_one_rms=100e-6):
    """kT/C on stage two's gates, differential, and stage one's output noise
    through C2's divider, both over the gain to stage two's gate."""
    to_gate = (2 / 2.4) * 4.358040 * (2 / (c_gate_two * 1e12))
    ktc = 2 * KT / c_gate_two / to_gate ** 2
    frozen = ((2 / (c_gate_two * 1e12)) * stage_one_rms / to_gate) ** 2
    return ktc, frozen


def test_sampled_noise_by_hand():
    ktc, frozen = sampled_by_hand()
    terms = model.sampled_terms(model_record.record())
    assert terms["ktc_stage_two"] == pytest.approx(ktc, rel=1e-5)
    assert terms["stage_one"] == pytest.approx(frozen, rel=1e-5)
    assert model.sampled_noise(model_record.record()) == pytest.approx(33.46e-6, rel=2e-3)
    values = figures(model_record.record())
    assert values["sampled_uv"] == pytest.approx(33.46, rel=2e-3)
    assert values["sampled_ktc_uv"] == pytest.approx(19.00, rel=2e-3)
    assert values["sampled_stage_one_uv"] == pytest.approx(27.54, rel=2e-3)


def test_stage_one_gate_capacitance_only_divides_the_gain():
    # 0.2 to 0.5 pF more on stage one's gates: the noise at stage two's gate
    # stays, and the input-referred figure grows by the divider, 2.7/2.4
    record = model_record.record()
    before = model.sampled_noise(record)
    at_gate = before * model.gain_to_second_gate(record)
    record["codes"]["11"]["stages"]["1"]["c_in"] = 0.5e-12
    assert model.sampled_noise(record) * model.gain_to_second_gate(record) == pytest.approx(at_gate, rel=1e-9)
    assert model.sampled_noise(record) == pytest.approx(before * 2.7 / 2.4, rel=1e-9)


def test_stage_one_kt_over_c_is_left_out():
    record = model_record.record()
    ktc, frozen = sampled_by_hand()
    with_first = ktc + frozen + 2 * KT / 2.4e-12 / (2 / 2.4) ** 2
    assert model.sampled_noise(record) ** 2 == pytest.approx(ktc + frozen, rel=1e-5)
    assert model.sampled_noise(record) ** 2 < 0.2 * with_first


def test_stage_two_gate_capacitance_raises_its_kt_over_c():
    # 2.3 to 4.6 pF: kT/C halves at the gate, the divider halves too, so the
    # input-referred kT/C variance doubles and stage one's term is unchanged
    record = model_record.record()
    ktc, frozen = sampled_by_hand()
    record["codes"]["11"]["stages"]["2"]["c_in"] = 2.5e-12
    terms = model.sampled_terms(record)
    assert terms["ktc_stage_two"] == pytest.approx(2 * ktc, rel=1e-5)
    assert terms["stage_one"] == pytest.approx(frozen, rel=1e-5)
    assert model.sampled_noise(record) == pytest.approx(math.sqrt(2 * ktc + frozen), rel=1e-5)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_stage_one_noise_enters_squared(scale):
    record = model_record.record()
    ktc, frozen = sampled_by_hand()
    record["sampled"]["stage_one_rms"] *= scale
    assert model.sampled_noise(record) == pytest.approx(math.sqrt(ktc + scale ** 2 * frozen), rel=1e-5)


@pytest.mark.parametrize("value", [0.0, -100e-6, "100e-6", None, float("nan")])
def test_garbled_stage_one_noise_fails(value):
    record = model_record.record()
    record["sampled"]["stage_one_rms"] = value
    with pytest.raises(model.ParameterError, match="stage_one_rms"):
        model.check(record)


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
    small, large = model.nonlinearity(record, 0.1), model.nonlinearity(record, 0.8)
    assert 0 < small < large


@pytest.mark.parametrize("span", [0.6, 1.2])
def test_input_full_scale_gives_the_span(span):
    record = model_record.record()
    full_scale = model.input_full_scale(record, span)
    ends = model.transfer(record, [-full_scale, full_scale])
    assert ends[1] - ends[0] == pytest.approx(span, rel=1e-8)
    # the ends compress, so more input than the small-signal gain asks for
    assert full_scale > span / 2 / model.gain(record, "11")


def test_small_span_follows_the_gain():
    # 1 mV out at 22.774 dB, less the pair's r_o in each stage's degeneration,
    # which the large-signal pair leaves out (1 + 1.1 mS x 1 kohm, not 1.11)
    full_scale = model.input_full_scale(model_record.record(), 1e-3)
    assert full_scale == pytest.approx(0.5e-3 / 10 ** (22.7740 / 20) / (2.11 / 2.1) ** 2, rel=1e-4)


def test_span_beyond_the_tails_fails():
    # both tails fully steered give about 1.47 V differential
    with pytest.raises(model.ParameterError, match="span"):
        model.input_full_scale(model_record.record(), 2.0)


def test_figures_take_the_span():
    record = model_record.record()
    assert figures(record)["nonlin_pct"] == pytest.approx(100 * model.nonlinearity(record, 0.6), rel=1e-9)
    wider = model.figures(model.check(record), span=0.8)["nonlin_pct"]
    assert wider == pytest.approx(100 * model.nonlinearity(record, 0.8), rel=1e-9)
    assert wider > figures(record)["nonlin_pct"]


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
                                  "noise.1000000", "mismatch.gate2_mv", "codes.00.c_test",
                                  "sampled.stage_one_rms"])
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
                 "droop_mv_1ms", "droop_mv_10ms", "vn_nv", "sampled_uv", "sampled_ktc_uv",
                 "sampled_stage_one_uv", "noise_uv", "nonlin_pct"):
        assert math.isfinite(float(printed[name]))
