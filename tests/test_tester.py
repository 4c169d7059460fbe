# ------------------------------------------------------------------------------
# test_tester.py -- tester step records against known gain and offset
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import tester_records as records
from lomar import netlist, tester

ROOT   = Path(__file__).resolve().parents[1]
CASES  = records.FOLDER
KNOWN  = records.KNOWN

GAIN_DB   = 1e-3
OFFSET_MV = 1e-3


def summary(name):
    return tester.summarize(tester.read_device(CASES / name), tester.load_limits())


def command(*paths):
    environment = dict(os.environ, PYTHONPATH="python", PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "lomar.tester", *map(str, paths)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)


def table_row(stdout, code):
    """Gain, error and offset printed for one code."""
    match = re.search(rf"^{code} +\d+ +\d+ +(\S+) +(\S+) +\S+ +(\S+)$", stdout, re.MULTILINE)
    assert match, f"no row for code {code}"
    return match.groups()


def assert_known(found, codes=records.CODES):
    for code in codes:
        assert found[code].gain_db == pytest.approx(KNOWN.gain_db[code], abs=GAIN_DB)
        assert found[code].offset_mv == pytest.approx(KNOWN.offset_mv[code], abs=OFFSET_MV)


# ------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------

def test_generator_writes_the_committed_files():
    written = records.cases()
    assert sorted(path.name for path in CASES.glob("*.csv")) == sorted(written)
    for name, text in written.items():
        assert (CASES / name).read_bytes() == text.encode(), name


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_device_gives_its_gains_steps_and_offsets():
    device = tester.read_device(CASES / "known.csv")
    assert device.errors == []
    assert device.name == "LV0101"

    result = tester.summarize(device, tester.load_limits())
    assert_known(result.settings)
    assert [result.settings[code].records for code in records.CODES] == [3, 3, 3, 3]
    for lower, upper in tester.STEPS:
        step = KNOWN.gain_db[upper] - KNOWN.gain_db[lower]
        assert result.steps[upper] == pytest.approx(step, abs=GAIN_DB)
    assert result.offset_mv == pytest.approx(KNOWN.offset_mv["11"], abs=OFFSET_MV)
    assert result.result == "pass"


def test_known_device_command_prints_its_table():
    result = command(CASES / "known.csv")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert "device LV0101" in result.stdout
    for code in records.CODES:
        gain, error, offset = table_row(result.stdout, code)
        assert float(gain) == pytest.approx(KNOWN.gain_db[code], abs=GAIN_DB)
        assert float(error) == pytest.approx(KNOWN.gain_db[code] - tester.CODES[code], abs=GAIN_DB)
        assert float(offset) == pytest.approx(KNOWN.offset_mv[code], abs=OFFSET_MV)
    assert result.stdout.rstrip().endswith("result: pass")


def test_records_of_a_code_are_averaged_by_input_step():
    found = summary("averaged.csv").settings

    # code 00: output steps 20 and 19.4 mV from 10 mV each, outputs 0.6 and 1.0 mV before
    assert found["00"].gain_db == pytest.approx(20 * math.log10(1.97), abs=GAIN_DB)
    assert found["00"].offset_mv == pytest.approx(0.8 / 1.97, abs=OFFSET_MV)

    # code 11: 245 mV out of 15 mV in, not the mean of 16 and 17
    assert found["11"].gain_db == pytest.approx(20 * math.log10(245 / 15), abs=GAIN_DB)
    assert found["11"].offset_mv == pytest.approx(-4.0 / (245 / 15), abs=OFFSET_MV)
    assert abs(found["11"].gain_db - 20 * math.log10(16.5)) > 0.05

    assert found["01"].gain_db == pytest.approx(20 * math.log10(4), abs=GAIN_DB)
    assert found["01"].offset_mv == pytest.approx(0.5, abs=OFFSET_MV)
    assert found["10"].gain_db == pytest.approx(20 * math.log10(8), abs=GAIN_DB)
    assert found["10"].offset_mv == pytest.approx(-0.2, abs=OFFSET_MV)


def test_inverted_output_has_no_gain_and_fails():
    result = summary("inverted.csv")
    assert result.device.errors == []
    assert result.settings["01"].gain_db is None
    assert result.settings["01"].offset_mv is None
    assert set(result.steps) == {"11"}
    assert result.verdicts["gain"] == "fail"
    assert result.result == "fail"

    printed = command(CASES / "inverted.csv")
    assert printed.returncode == 0, printed.stderr
    assert table_row(printed.stdout, "01")[0] == "none"
    assert "code 01: mean output step not above zero, no gain" in printed.stdout
    assert printed.stdout.rstrip().endswith("result: fail")


# ------------------------------------------------------------------------------
# tm_step records
# ------------------------------------------------------------------------------

# gain_db_24 of signoff run signoff/lomar_vga.toml on commit 7ad6517, slice
# leaves extracted
FRAME_GAIN_DB = {"typical": 23.9546, "slow_cold": 24.0237, "fast_hot": 23.8120}
STEP_TOLERANCE_DB = 0.1


def test_injected_step_by_hand():
    # 0.24 V x 0.9975 x 99.405 fF/(24 x 99.405 fF + 125.50 fF), C = 2.0 fF/um2 (w + 0.15 um)^2
    assert tester.injected_step_mv(1.8) == pytest.approx(9.4765, abs=1e-3)
    assert tester.injected_step_mv(1.62) == pytest.approx(8.5288, abs=1e-3)
    assert tester.injected_step_mv(1.98) / tester.injected_step_mv(1.62) == pytest.approx(1.98 / 1.62)


def mim_units(path, cell, top, bottom):
    found = netlist.cell(netlist.read(path), cell)
    return [(float(device.params["w"]), float(device.params["l"])) for device in found.devices
            if device.kind == "mim" and device.nodes[:2] == [top, bottom]]


@pytest.mark.parametrize("cell, top, bottom, units", [
    ("az_switch", "gp", "inp", tester.AZ_CAP_UNITS), ("az_switch", "gn", "inn", tester.AZ_CAP_UNITS),
    ("step_div", "ctp", "plate_p", tester.TEST_CAP_UNITS), ("step_div", "ctn", "plate_n", tester.TEST_CAP_UNITS)])
def test_step_constants_are_the_netlists_units(cell, top, bottom, units):
    unit = (tester.CAP_UNIT_UM, tester.CAP_UNIT_UM)
    assert mim_units(ROOT / "netlist" / f"{cell}.sp", cell, top, bottom) == [unit] * units


def test_tm_step_records_give_the_known_figures():
    device = tester.read_device(CASES / "tm_step.csv")
    assert device.errors == []
    result = tester.summarize(device, tester.load_limits())
    assert_known(result.settings)
    assert [result.settings[code].records for code in records.CODES] == [4, 3, 3, 4]

    supplies = sorted({(record.supply, round(record.step, 4)) for record in device.records
                       if record.injected})
    assert supplies == [(1.62, 8.5288), (1.8, 9.4765)]


def test_tm_step_command_prints_each_supply():
    result = command(CASES / "tm_step.csv")
    assert result.returncode == 0, result.stderr
    assert "tm_step: 2 records at vdda 1.620 V, step 8.5288 mV" in result.stdout
    assert "tm_step: 3 records at vdda 1.800 V, step 9.4765 mV" in result.stdout
    assert result.stdout.rstrip().endswith("result: pass")


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_tm_step_reads_the_supply_line_above_it(tmp_path, first, second):
    lines = ["device,LV0142", f"vdda_V,{first}", records.HEADER, "1,11,tm_step,0,150",
             f"vdda_V,{second}", "2,11,tm_step,0,150", "3,00,10,0,20"]
    path = tmp_path / "supplies.csv"
    path.write_text("\n".join(lines) + "\n")
    device = tester.read_device(path)
    assert [(record.number, record.supply) for record in device.records] == \
        [(1, first), (2, second), (3, None)]
    assert device.records[0].step == pytest.approx(tester.injected_step_mv(first))
    assert device.records[2].step == 10


@pytest.mark.parametrize("corner", list(records.TESTSTEP))
def test_teststep_bench_gives_the_frame_gain(corner):
    path = CASES / f"teststep_{corner}.csv"
    device = tester.read_device(path)
    missing = [text for _, text in device.errors if "no usable record of code" in text]
    assert len(missing) == 3 and len(device.errors) == 3

    gain = tester.settings(device.records)["11"].gain_db
    assert gain == pytest.approx(FRAME_GAIN_DB[corner], abs=STEP_TOLERANCE_DB)


# ------------------------------------------------------------------------------
# Worst figures, each case with its twin in the other order
# ------------------------------------------------------------------------------

WORST = {
    "worst_gain_low":    ("worst_gain",   "00", +1.20, "gain",   "pass"),
    "worst_gain_high":   ("worst_gain",   "11", -1.70, "gain",   "fail"),
    "worst_step_middle": ("worst_step",   "10", +0.70, "step",   "fail"),
    "worst_step_high":   ("worst_step",   "11", -0.70, "step",   "fail"),
    "worst_offset_high": ("worst_offset", "11", -1.20, "offset", "fail"),
    "worst_offset_low":  ("worst_offset", "00", +1.30, "offset", "pass"),
}


@pytest.mark.parametrize("case", WORST)
def test_worst_figure_is_the_largest_either_way(case):
    figure, where, value, name, judged = WORST[case]
    result = summary(f"{case}.csv")
    assert getattr(result, figure)[0] == where
    assert getattr(result, figure)[1] == pytest.approx(value, abs=GAIN_DB)
    assert result.verdicts[name] == judged


@pytest.mark.parametrize("case, text", [
    ("worst_gain_low",    r"gain error +\+1\.200 +dB +00 "),
    ("worst_gain_high",   r"gain error +-1\.700 +dB +11 "),
    ("worst_step_middle", r"step error +\+0\.700 +dB +01 to 10 "),
    ("worst_step_high",   r"step error +-0\.700 +dB +10 to 11 "),
    ("worst_offset_high", r"offset, worst +-1\.200 +mV +11"),
    ("worst_offset_low",  r"offset, worst +\+1\.300 +mV +00"),
])
def test_worst_figure_is_printed_with_its_setting(case, text):
    result = command(CASES / f"{case}.csv")
    assert result.returncode == 0, result.stderr
    assert re.search(text, result.stdout)


def test_offset_verdict_is_taken_at_24_db():
    high, low = summary("worst_offset_high.csv"), summary("worst_offset_low.csv")
    assert high.offset_mv == pytest.approx(-1.2, abs=OFFSET_MV)
    assert (high.verdicts["offset"], high.verdicts["stretch"]) == ("fail", "not met")
    assert low.offset_mv == pytest.approx(-0.2, abs=OFFSET_MV)
    assert (low.verdicts["offset"], low.verdicts["stretch"]) == ("pass", "met")


def test_worst_takes_the_magnitude_in_both_orders():
    assert tester.worst({"00": 0.2, "11": -0.7}) == ("11", -0.7)
    assert tester.worst({"00": -0.7, "11": 0.2}) == ("00", -0.7)
    assert tester.worst({"00": 0.7, "11": -0.2}) == ("00", 0.7)
    assert tester.worst({"00": -0.2, "11": 0.7}) == ("11", 0.7)
    assert tester.worst({}) is None


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

BAD = {
    "missing_code":     ([(12, None, r"no usable record of code 10 \(18 dB\)")], (3, 3, 0, 3)),
    "truncated_fields": ([(8, "5", r"truncated, 3 fields, 5 expected")], (3, 3, 3, 3)),
    "truncated_cut":    ([(16, "13", r"truncated, the file ends before the end of the line")],
                         (3, 3, 3, 3)),
    "duplicated":       ([(9, "6", r"duplicated on lines 9, 10, no copy is used"),
                          (10, "6", r"duplicated on lines 9, 10, no copy is used")], (2, 3, 3, 3)),
    "garbled_value":    ([(7, "4", r"garbled, before_mV 1\.2x34 is not a number"),
                          (14, "11", r"garbled, before_mV nan is not a number")], (3, 3, 3, 3)),
    "garbled_code":     ([(11, "8", r"garbled, code 1x is not made of bits")], (3, 3, 3, 3)),
    "unknown_code":     ([(6, "3", r"unknown code 100")], (3, 3, 3, 3)),
    "zero_step":        ([(14, "11", r"step 0 mV, a step greater than zero expected")],
                         (3, 3, 3, 3)),
    "negative_step":    ([(9, "6", r"step -10 mV, a step greater than zero expected")],
                         (3, 3, 3, 3)),
    "wrong_unit":       ([(16, None, r"column before_uV has unit uV, mV expected"),
                          (17, "13", r"not used, the column header on line 16 is wrong"),
                          (18, "14", r"not used, the column header on line 16 is wrong")],
                         (3, 3, 3, 3)),
    "tm_step_no_supply":      ([(16, "13", r"tm_step record with no supply line above it")],
                               (3, 3, 3, 3)),
    "tm_step_garbled_supply": ([(16, None, r"garbled, vdda_V 1\.8x0 is not a number"),
                                (17, "13", r"not used, the supply line on line 16 is wrong")],
                               (3, 3, 3, 3)),
    "tm_step_supply_unit":    ([(16, None, r"supply vdda_mV has unit mV, V expected"),
                                (17, "13", r"not used, the supply line on line 16 is wrong")],
                               (3, 3, 3, 3)),
    "tm_step_supply_range":   ([(16, None, r"supply 18 V outside the operating range "
                                           r"1\.62 to 1\.98 V"),
                                (17, "13", r"not used, the supply line on line 16 is wrong")],
                               (3, 3, 3, 3)),
    "tm_step_garbled":        ([(17, "13", r"garbled, step_mV tm-step is not a number or tm_step")],
                               (3, 3, 3, 3)),
}


def expected_errors(path, errors):
    return [rf"{re.escape(str(path))}:{line}: " + (rf"record {record}: " if record else "") + reason
            for line, record, reason in errors]


def assert_errors(found, patterns):
    assert len(found) == len(patterns), "\n".join(found)
    for pattern in patterns:
        assert any(re.fullmatch(pattern + ".*", text) for text in found), pattern


@pytest.mark.parametrize("case", BAD)
def test_bad_record_is_named_and_the_good_ones_are_used(case):
    errors, counts = BAD[case]
    path = CASES / f"{case}.csv"
    device = tester.read_device(path)
    assert_errors([text for _, text in device.errors], expected_errors(path, errors))

    result = tester.summarize(device, tester.load_limits())
    present = [code for code, count in zip(records.CODES, counts) if count]
    assert [result.settings[code].records for code in present] == [count for count in counts if count]
    assert_known(result.settings, present)


@pytest.mark.parametrize("case", BAD)
def test_bad_record_command_reports_and_exits_1(case):
    errors, counts = BAD[case]
    path = Path("tests/cases/tester") / f"{case}.csv"
    result = command(path)

    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert all(line.startswith("lomar.tester: ") for line in lines)
    assert_errors([line.removeprefix("lomar.tester: ") for line in lines],
                  expected_errors(path, errors))

    assert f"({path})" in result.stdout
    for code, count in zip(records.CODES, counts):
        gain = table_row(result.stdout, code)[0]
        if count:
            assert float(gain) == pytest.approx(KNOWN.gain_db[code], abs=GAIN_DB)
        else:
            assert gain == "-"


def test_wrong_unit_in_the_first_header_uses_no_record():
    path = CASES / "wrong_unit_volts.csv"
    device = tester.read_device(path)
    texts = [text for _, text in device.errors]

    assert texts[0] == f"{path}:3: column step_V has unit V, mV expected"
    for number in range(1, 13):
        assert f"{path}:{number + 3}: record {number}: not used, the column header on line 3 is wrong" in texts
    for code in records.CODES:
        assert any(f"{path}:15: no usable record of code {code}" in text for text in texts)
    assert device.records == [] and device.rejected == 12
    assert tester.summarize(device, tester.load_limits()).result == "incomplete"

    result = command(path)
    assert result.returncode == 1
    assert "device LV0211" in result.stdout and "result: incomplete" in result.stdout


# ------------------------------------------------------------------------------
# Layout of the file
# ------------------------------------------------------------------------------

def known_text():
    return (CASES / "known.csv").read_text()


def rewrite(text, line, new):
    lines = text.split("\n")
    lines[line - 1] = new
    return "\n".join(lines)


LAYOUT = {
    "no device line":   (lambda text: rewrite(text, 2, "# LV0101"),
                         [(3, None, r"no device line, the file name layout is used")]),
    "empty line":       (lambda text: text.replace("\n5,", "\n\n5,"),
                         [(8, None, r"empty line")]),
    "second device":    (lambda text: text + "device,LV0102\n",
                         [(16, None, r"second device line")]),
    "too many fields":  (lambda text: text + "13,11,10.0000,-1.4945,159.1997,0\n",
                         [(16, "13", r"garbled, 6 fields, 5 expected")]),
    "record number":    (lambda text: text + "13a,11,10.0000,-1.4945,159.1997\n",
                         [(16, "13a", r"garbled, record number 13a is not a whole number")]),
    "no header":        (lambda text: text.replace(records.HEADER + "\n", ""),
                         [(line, str(line - 2), r"no column header above it")
                          for line in range(3, 15)]
                         + [(14, None, rf"no usable record of code {code}") for code in records.CODES]),
    "renamed column":   (lambda text: rewrite(text, 3, "record,code,step_mV,pre_mV,after_mV"),
                         [(3, None, r"column pre_mV where before_mV is expected")]
                         + [(line, str(line - 3), r"not used, the column header on line 3")
                            for line in range(4, 16)]
                         + [(15, None, rf"no usable record of code {code}") for code in records.CODES]),
}


@pytest.mark.parametrize("case", LAYOUT)
def test_layout_error_is_named(tmp_path, case):
    change, errors = LAYOUT[case]
    path = tmp_path / "layout.csv"
    path.write_text(change(known_text()))
    device = tester.read_device(path)
    assert_errors([text for _, text in device.errors], expected_errors(path, errors))


def test_windows_line_ends_are_read(tmp_path):
    path = tmp_path / "crlf.csv"
    path.write_bytes(known_text().replace("\n", "\r\n").encode())
    device = tester.read_device(path)
    assert device.errors == []
    assert_known(tester.settings(device.records))


def test_empty_file_names_every_code(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_bytes(b"")
    texts = [text for _, text in tester.read_device(path).errors]
    assert texts[0] == f"{path}: empty file"
    assert len(texts) == 5


# ------------------------------------------------------------------------------
# Several files
# ------------------------------------------------------------------------------

def test_every_device_is_reported_when_one_file_is_bad():
    folder = Path("tests/cases/tester")
    result = command(folder / "known.csv", folder / "absent.csv", folder / "zero_step.csv",
                     folder / "worst_gain_low.csv")

    assert result.returncode == 1
    devices = re.findall(r"^device (\S+)", result.stdout, re.MULTILINE)
    assert devices == ["LV0101", "LV0208", "LV0111"]
    assert f"lomar.tester: {folder / 'absent.csv'}: cannot read the file" in result.stderr
    assert f"lomar.tester: {folder / 'zero_step.csv'}:14: record 11:" in result.stderr
    assert len(result.stderr.splitlines()) == 2


def test_good_files_exit_0_whatever_the_verdicts():
    result = command(*(CASES / f"{case}.csv" for case in ["known", "averaged", *WORST]))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert len(re.findall(r"^result: ", result.stdout, re.MULTILINE)) == 8
    assert "result: fail" in result.stdout


def test_missing_limits_row_stops_the_command(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(tester.LIMITS_FILE.read_text().replace('"frame.step_db_18"', '"frame.other"'))
    result = command("--limits", limits, CASES / "known.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "frame.step_db_18" in result.stderr
