# ------------------------------------------------------------------------------
# test_datasheet.py -- characteristics table and plots on synthetic runs
# ------------------------------------------------------------------------------

import itertools
import json
import shutil
from pathlib import Path

import pytest

from cases import model_record, synth
from lomar import datasheet
from lomar.datasheet import CORNERS, DatasheetError, Row, Value

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
TEMPERATURES = {"typical": 27.0, "slow_cold": -20.0, "fast_hot": 85.0}
TYPICAL_GAINS = {6: 6.2, 12: 12.1, 18: 18.0, 24: 24.1}    # dB, the case's values.csv
README = f"""# project

## 1 Results

{datasheet.BEGIN}
old table
{datasheet.END}

## 2 Use
"""


def write_frames(runs, gains=TYPICAL_GAINS):
    path = runs / "lomar_vga" / datasheet.FRAME_TABLE
    path.parent.mkdir(parents=True, exist_ok=True)
    return synth.write(path, synth.bench([synth.Frame(setting=setting, gain_db=gain) for setting, gain in gains.items()]))


@pytest.fixture
def runs(tmp_path):
    """The case's runs with a model record at each corner and a frame table
    at typical."""
    folder = tmp_path / "runs"
    shutil.copytree(CASE / "runs", folder)
    write_frames(folder)
    for corner in CORNERS:
        record = model_record.record()
        record["corner"] = {"name": corner, "vdd": 1.8, "temp": TEMPERATURES[corner]}
        path = folder / "lomar_vga" / "spec" / "model" / corner / "parameters.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record))
    return folder


def sheet(runs):
    return datasheet.characteristics(CASE, runs)


def item(found, name):
    return next(entry for entry in found.items if entry.row.name == name)


def run_main(tmp_path, runs, readme=README):
    (tmp_path / "README.md").write_text(readme)
    return datasheet.main(["--runs", str(runs), "--doc", str(tmp_path / "doc"),
                           "--readme", str(tmp_path / "README.md"), "--root", str(CASE)])


def values_file(runs):
    return runs / "lomar_vga" / "spec" / "values.csv"


def supply_log(runs, corner):
    return runs / "lomar_vga" / "spec" / "supply" / corner / "run.log"


# ------------------------------------------------------------------------------
# Min, typical and max
# ------------------------------------------------------------------------------

def test_known_numbers(runs):
    found = sheet(runs)
    for name, low, typical, high in (("gain_6db", 5.8, 6.2, 6.4), ("gain_12db", 11.9, 12.1, 12.3),
                                     ("gain_18db", 17.7, 18.0, 18.2), ("gain_24db", 23.2, 24.1, 24.4),
                                     ("noise_hot", 25.0, 26.0, 27.0), ("stage_gain", 0.3, 0.4, 0.5),
                                     ("idd_active", 200.0, 200.0, 280.0), ("idd_pd", 0.005, 0.005, 0.4)):
        entry = item(found, name)
        assert (entry.low, entry.typical, entry.high) == (low, [typical], high), name


def test_offset_bounds(runs):
    entry = item(sheet(runs), "offset")
    assert entry.low == -0.55 and entry.high == 0.65
    assert entry.typical == [-0.25, 0.35]
    assert datasheet.cells(entry)[1:4] == ["-0.550", "-0.250 to 0.350", "0.650"]


@pytest.mark.parametrize("order", list(itertools.permutations([1.0, 2.0, 3.0])))
def test_extremes_in_every_order(order):
    row = Row("lomar_vga", "probe", "bench.figure", maximum=10.0, unit="V")
    values = [Value(corner, value, "schematic", corner) for corner, value in zip(CORNERS, order)]
    entry = datasheet.characterise(row, values, [])
    assert (entry.low, entry.high, entry.typical) == (1.0, 3.0, [order[0]])
    assert entry.status == "met"


@pytest.mark.parametrize("lower_first", [True, False])
def test_offset_bounds_in_either_order(lower_first):
    row = Row("lomar_vga", "offset", "offset.offset_mv", -1.0, 1.0, "mV", statistic="3sigma")
    bounds = {"typical": (-0.2, 0.3), "slow_cold": (-0.7, 0.1), "fast_hot": (-0.1, 0.8)}
    values = [Value(corner, value, "schematic", f"{corner}, 3sigma of 30 samples")
              for corner, pair in bounds.items() for value in (pair if lower_first else pair[::-1])]
    entry = datasheet.characterise(row, values, [])
    assert (entry.low, entry.high, entry.typical) == (-0.7, 0.8, [-0.2, 0.3])


@pytest.mark.parametrize("value, status", [(-0.5, "met"), (0.5, "met"), (1.2, "missed"), (-1.2, "missed")])
def test_range_limit_on_both_sides(value, status):
    row = Row("lomar_vga", "probe", "bench.figure", -1.0, 1.0, "V")
    values = [Value(corner, value, "schematic", corner) for corner in CORNERS]
    assert datasheet.characterise(row, values, []).status == status


# ------------------------------------------------------------------------------
# Status, source and rows not run
# ------------------------------------------------------------------------------

def test_status_words(runs):
    found = sheet(runs)
    expected = {
        "gain_6db":       "met",
        "wakeup":         "missed, pending",
        "offset":         "met",
        "offset_stretch": "stretch missed",
        "noise":          "missed",
        "cmfb_pm":        "not run at slow_cold",
        "idd_active":     "met, not run at slow_cold",
        "idd_pd":         "met, not run at slow_cold",
        "linearity":      "met",
        "model_gain":     "pending",
        "logic_bench":    "not run",
        "noise_hot":      "met",
        "stage_gain":     "met",
    }
    assert {name: item(found, name).status for name in expected} == expected


def test_sources(runs):
    found = sheet(runs)
    assert item(found, "gain_6db").source == "schematic"
    assert item(found, "stage_gain").source == "extracted"
    assert item(found, "model_gain").source == "-"

    with values_file(runs).open("a") as handle:
        handle.write("model_gain,typical,0.01,dB,schematic\n"
                     "model_gain,slow_cold,0.02,dB,schematic\n"
                     "model_gain,fast_hot,0.03,dB,schematic\n")
    assert item(sheet(runs), "model_gain").source == "model against schematic"


def test_every_row_in_order(runs):
    found = sheet(runs)
    names = [entry.row.name for entry in found.items]
    assert names == ["wakeup", "gain_6db", "gain_12db", "gain_18db", "gain_24db", "offset", "offset_stretch",
                     "noise", "cmfb_pm", "idd_active", "idd_pd", "linearity", "model_gain", "logic_bench",
                     "noise_hot", "linearity_span", "stage_gain"]
    assert found.names == ["lomar_vga", "vga_slice"]


def test_row_not_run_is_listed(runs):
    found = sheet(runs)
    for text in (datasheet.render_rst(found), datasheet.render_markdown(found)):
        assert "Sequencer bench against its reference model" in text
    assert datasheet.cells(item(found, "logic_bench"))[1:4] == ["not run"] * 3
    markdown = datasheet.render_markdown(found)
    line = next(line for line in markdown.splitlines() if line.startswith("| Sequencer bench"))
    assert line.count("| not run ") == 4


def test_missing_corner_is_shown(runs):
    text = values_file(runs).read_text().replace("gain_6db,typical,6.2,dB,schematic\n", "")
    values_file(runs).write_text(text)
    entry = item(sheet(runs), "gain_6db")
    assert entry.status == "not run at typical"
    assert datasheet.cells(entry)[1:4] == ["5.80", "not run", "6.40"]


def test_row_at_named_corners(runs):
    found = sheet(runs)
    assert datasheet.cells(item(found, "idd_pd"))[:5] == ["Power-down supply current", "0.00500", "0.00500", "0.400",
                                                          "at most 1 at fast_hot"]
    assert datasheet.cells(item(found, "idd_active"))[:5] == ["Active supply current", "200", "200", "280",
                                                              "at most 300 at typical"]


# ------------------------------------------------------------------------------
# Figures at the corners a row is not judged at
# ------------------------------------------------------------------------------

def set_supply(runs, corner, active):
    path = supply_log(runs, corner)
    path.write_text(path.read_text().replace("idd_active_ua = 2.8000000000e+02", f"idd_active_ua = {active:.10e}"))


@pytest.mark.parametrize("active, low, high", [(280.0, 200.0, 280.0), (150.0, 150.0, 200.0)])
def test_other_corner_either_side_of_typical(runs, active, low, high):
    set_supply(runs, "fast_hot", active)
    entry = item(sheet(runs), "idd_active")
    assert (entry.low, entry.typical, entry.high) == (low, [200.0], high)
    assert entry.status == "met, not run at slow_cold"


def test_other_corner_does_not_judge(runs):
    set_supply(runs, "fast_hot", 450.0)
    entry = item(sheet(runs), "idd_active")
    assert entry.high == 450.0 and entry.status == "met, not run at slow_cold"


def test_run_without_a_judged_value_is_not_read(runs):
    text = values_file(runs).read_text().replace("idd_active,typical,200.0,uA,schematic\n", "")
    values_file(runs).write_text(text)
    found = sheet(runs)
    assert datasheet.cells(item(found, "idd_pd"))[1:4] == ["0.400", "not run", "0.400"]
    assert item(found, "idd_pd").status == "met, not run at typical, slow_cold"
    assert datasheet.cells(item(found, "idd_active"))[1:4] == ["280", "not run", "280"]
    assert item(found, "idd_active").status == "not run at typical, slow_cold"


def test_other_corner_keeps_the_row_conditions(tmp_path):
    row = Row("lomar_vga", "noise_hot", "noise.vn_nv", maximum=40.0, unit="nV/rtHz", corners=("typical",),
              conditions={"temp": [85]})
    values = [Value("typical", 26.0, "schematic", "typical temp=85")]
    points = {"noise": {"typical temp=85": "schematic", "fast_hot temp=85": "configured", "fast_hot": "schematic"}}
    for folder, figure in (("fast_hot_temp_85", 25.0), ("fast_hot", 99.0)):
        (tmp_path / "spec" / "noise" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "noise" / folder / "run.log").write_text(f"vn_nv = {figure}\n")
    other = datasheet.other_corners(tmp_path, row, values, points)
    assert other == [Value("fast_hot", 25.0, "configured", "fast_hot temp=85")]


def test_post_log_replaces_the_deck_figure(tmp_path):
    folder = tmp_path / "spec" / "frame" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("frames_ok = 2\n")
    (folder / "post.log").write_text("lomar.frame: interpreter /usr/bin/python3\nframes_ok = 4\n")
    row = Row("lomar_vga", "function_typical", "frame.frames_ok", minimum=4.0, corners=("typical",))
    other = datasheet.other_corners(tmp_path, row, [], {"frame": {"fast_hot": "schematic"}})
    assert [value.value for value in other] == [4.0]


@pytest.mark.parametrize("text, words", [("idd_active_ua = 2.8x02", "not a number"),
                                         ("idd_active_ua = nan", "not a finite number"),
                                         ("idd_pd_ua = 0.4", "no line 'idd_active_ua = number'")])
def test_garbled_log_fails(runs, text, words):
    supply_log(runs, "fast_hot").write_text(text + "\n")
    with pytest.raises(DatasheetError, match=words):
        sheet(runs)


def test_missing_log_of_a_judged_run_fails(tmp_path, runs, capsys):
    shutil.rmtree(supply_log(runs, "fast_hot").parent)
    assert run_main(tmp_path, runs) == 1
    assert "supply/fast_hot: no line 'idd_active_ua = number'" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_pending_keys():
    row = Row("lomar_vga", "flow_setup_slow", "flow.setup_slow_ns", minimum=0.0)
    assert datasheet.is_pending(["lomar_vga:spec:flow_*"], row)
    assert datasheet.is_pending(["lomar*:spec"], row)
    assert not datasheet.is_pending(["vga_slice:spec:flow_setup_slow", "lomar_vga:lvs", "flow"], row)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [(0.0, "0"), (4.0, "4"), (-1.0, "-1"), (23.593, "23.6"), (5.5865, "5.59"),
                                         (0.39048, "0.390"), (-0.3878, "-0.388"), (228.1, "228"),
                                         (1234.5, "1234"), (0.0053, "0.00530")])
def test_number_text(value, text):
    assert datasheet.number_text(value) == text


def test_limit_text():
    assert datasheet.limit_text(Row("a", "b", "c.d", minimum=55)) == "at least 55"
    assert datasheet.limit_text(Row("a", "b", "c.d", maximum=0.3)) == "at most 0.3"
    assert datasheet.limit_text(Row("a", "b", "c.d", -1, 1)) == "-1 to 1"
    assert datasheet.limit_text(Row("a", "b", "c.d", -1, 1, corners=("typical", "fast_hot"))) == "-1 to 1 at typical, fast_hot"


def test_rst_and_markdown_give_the_same_figures(runs):
    found = sheet(runs)
    rst = datasheet.render_rst(found)
    markdown = datasheet.render_markdown(found)
    assert rst.splitlines()[0].startswith(".. Written by python/lomar/datasheet.py")
    assert "do not edit" in rst.splitlines()[0]
    assert "version line of the datasheet test runs" in " ".join(rst.split())
    assert "lomar_vga and vga_slice" in " ".join(markdown.split())
    table = [line for line in markdown.splitlines() if line.startswith("| ")][1:]
    assert len(table) == len(found.items)
    for entry, line in zip(found.items, table):
        cells = datasheet.cells(entry)
        assert line == "| " + " | ".join(cells) + " |"
        for cell in cells[1:]:
            assert f"- {datasheet.rst_escape(cell)}\n" in rst


# ------------------------------------------------------------------------------
# README markers
# ------------------------------------------------------------------------------

def test_readme_block_replaced():
    once = datasheet.replace_block(README, "| a | b |\n")
    assert "old table" not in once and "| a | b |" in once
    assert once.startswith("# project\n\n## 1 Results\n\n" + datasheet.BEGIN + "\n")
    assert once.endswith(datasheet.END + "\n\n## 2 Use\n")
    assert datasheet.replace_block(once, "| a | b |\n") == once


@pytest.mark.parametrize("text", [
    README.replace(datasheet.BEGIN + "\n", ""),
    README.replace(datasheet.END + "\n", ""),
    "# project\n",
    README.replace(datasheet.BEGIN, "@@").replace(datasheet.END, datasheet.BEGIN).replace("@@", datasheet.END),
    README + datasheet.BEGIN + "\n" + datasheet.END + "\n",
])
def test_readme_markers_must_be_there(text):
    with pytest.raises(DatasheetError):
        datasheet.replace_block(text, "| a | b |\n")


def test_missing_markers_fail_the_command(tmp_path, runs, capsys):
    assert run_main(tmp_path, runs, "# project\n") == 1
    assert "README.md" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, words", [
    ("gain_6db,typical,six,dB,schematic", "not a number"),
    ("gain_6db,typical,nan,dB,schematic", "not finite"),
    ("gain_6db,typical,6.0,dB", "fields"),
    ("gain_6db,slow_hot,6.0,dB,schematic", "corner 'slow_hot'"),
    ("gain_6db,,6.0,dB,schematic", "where"),
    ("gain_7db,typical,6.0,dB,schematic", "no limits file"),
    ("gain_6db,typical,6.0,mV,schematic", "unit"),
    ("gain_6db,typical,6.0,dB,nokit", "netlist"),
    ("offset,typical,0.1,mV,schematic", "statistic"),
])
def test_garbled_line_fails(tmp_path, runs, capsys, line, words):
    lines = values_file(runs).read_text().splitlines()
    lines.insert(3, line)
    values_file(runs).write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, runs) == 1
    error = capsys.readouterr().err
    assert f"{values_file(runs)}:4:" in error and words in error
    assert not (tmp_path / "doc").exists()
    assert "old table" in (tmp_path / "README.md").read_text()


def test_lone_offset_bound_fails(runs):
    text = values_file(runs).read_text().replace('offset,"fast_hot, 3sigma of 30 samples",0.65,mV,schematic\n', "")
    values_file(runs).write_text(text)
    with pytest.raises(DatasheetError, match="not a lower and an upper bound"):
        sheet(runs)


def test_missing_version_fails(tmp_path, runs, capsys):
    (runs / "version.txt").unlink()
    assert run_main(tmp_path, runs) == 1
    assert f"{runs / 'version.txt'}: missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_values_file_fails(runs):
    (runs / "vga_slice" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="vga_slice has no run"):
        sheet(runs)


def test_missing_parameters_fail(tmp_path, runs, capsys):
    path = runs / "lomar_vga" / "spec" / "model" / "slow_cold" / "parameters.json"
    path.unlink()
    assert run_main(tmp_path, runs) == 1
    assert f"{path}: missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_record_of_another_corner_fails(runs):
    path = runs / "lomar_vga" / "spec" / "model" / "fast_hot" / "parameters.json"
    record = json.loads(path.read_text())
    record["corner"]["name"] = "typical"
    path.write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="not fast_hot"):
        datasheet.model_records(runs)


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

def test_command_writes_table_readme_and_plots(tmp_path, runs):
    assert run_main(tmp_path, runs) == 0
    doc = tmp_path / "doc"
    rst = (doc / "characteristics.rst").read_text()
    readme = (tmp_path / "README.md").read_text()
    assert "old table" not in readme and readme.endswith(datasheet.END + "\n\n## 2 Use\n")
    for name in ("gain_code.png", "noise.png", "linearity.png", "frame.png"):
        content = (doc / name).read_bytes()
        assert content.startswith(b"\x89PNG") and 5_000 < len(content) < 100_000, name
    assert rst.count("\n   * - ") == len(sheet(runs).items) + 1


# ------------------------------------------------------------------------------
# Frame plot
# ------------------------------------------------------------------------------

def test_frame_plot_labels_the_gains_of_values_csv(runs, monkeypatch):
    captions = []
    draw = datasheet.plot_frame.plot
    monkeypatch.setattr(datasheet.plot_frame, "plot", lambda *args: captions.append(args[3]) or draw(*args))
    content, gains = datasheet.frame_picture(runs, sheet(runs))
    assert content.startswith(b"\x89PNG") and 5_000 < len(content) < 150_000
    assert gains == pytest.approx(TYPICAL_GAINS, abs=1e-4)
    assert "version line of the datasheet test runs" in captions[0]
    assert "(schematic)" in captions[0] and "lomar_vga" in captions[0]


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_frame_plot_of_another_run_fails(runs, shift):
    write_frames(runs, TYPICAL_GAINS | {12: 12.1 + shift})
    with pytest.raises(DatasheetError, match="gain_12db 12.1000 dB at typical, so they are not of the same run"):
        datasheet.frame_picture(runs, sheet(runs))


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_values_of_another_run_fail_the_frame_plot(runs, shift):
    text = values_file(runs).read_text().replace("gain_18db,typical,18.0,", f"gain_18db,typical,{18.0 + shift},")
    values_file(runs).write_text(text)
    with pytest.raises(DatasheetError, match="the 18 dB frame gives 18.0000 dB and row gain_18db"):
        datasheet.frame_picture(runs, sheet(runs))


def test_frame_plot_needs_one_typical_gain(runs):
    text = values_file(runs).read_text().replace("gain_24db,typical,24.1,dB,schematic\n", "")
    values_file(runs).write_text(text)
    with pytest.raises(DatasheetError, match="gain_24db has 0 values at typical"):
        datasheet.frame_picture(runs, sheet(runs))


def test_missing_frame_table_fails_the_command(tmp_path, runs, capsys):
    (runs / "lomar_vga" / datasheet.FRAME_TABLE).unlink()
    assert run_main(tmp_path, runs) == 1
    assert "frame.txt: missing, so the frame plot has no run" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_garbled_frame_table_fails(runs):
    path = runs / "lomar_vga" / datasheet.FRAME_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1.0 garbled"] + lines[100:]) + "\n")
    with pytest.raises(DatasheetError, match="cannot parse the line"):
        datasheet.frame_picture(runs, sheet(runs))


# ------------------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bounds", [(-0.25, 0.35), (0.35, -0.25), (-0.35, 0.25), (0.25, -0.35)])
def test_agreement_takes_the_larger_offset_bound(bounds):
    values = {"offset": [Value("typical", bound, "schematic", "typical, 3sigma of 30 samples") for bound in bounds]}
    assert datasheet.transistor_figure("row:offset", values, {}, "typical") == pytest.approx(0.35)
    assert datasheet.transistor_figure("row:offset", values, {}, "fast_hot") is None


def test_agreement_table_pairs_model_and_frame(runs):
    found = sheet(runs)
    records = datasheet.model_records(runs)
    text = datasheet.render_agreement(found, records)
    assert text.startswith(".. Written by python/lomar/datasheet.py")
    lines = text.splitlines()
    start = lines.index("   * - gain at 24 dB")
    model_db = f"{datasheet.model.figures(records['typical'][1])['gain_db_24']:.3f}"
    # unit, then model and transistors at typical, slow_cold and fast_hot
    assert lines[start + 2:start + 8] == [f"     - {model_db}", "     - 24.100", f"     - {model_db}", "     - 24.400",
                                          f"     - {model_db}", "     - 23.200"]
    start = lines.index("   * - sampled noise, input-referred")
    assert lines[start + 3] == "     - \\-"


def test_agreement_nonlinearity_over_the_bench_span(runs):
    # the case's spans are 602, 604 and 606 mV at typical, slow_cold and fast_hot
    records = datasheet.model_records(runs)
    lines = datasheet.render_agreement(sheet(runs), records).splitlines()
    start = lines.index("   * - nonlinearity at 24 dB")
    for column, (corner, span) in enumerate((("typical", 0.602), ("slow_cold", 0.604), ("fast_hot", 0.606))):
        expected = 100 * datasheet.model.nonlinearity(records[corner][1], span)
        assert lines[start + 2 + 2 * column] == f"     - {datasheet.number_text(expected)}"


# ------------------------------------------------------------------------------
# Linearity span
# ------------------------------------------------------------------------------

def span_values(runs):
    found = sheet(runs)
    row = next(row for config in found.configs for row in config.rows if row.name == "linearity_span")
    return row, found.values["lomar_vga"]["linearity_span"]


def test_spans_by_corner(runs):
    spans = datasheet.linearity_spans(*span_values(runs))
    assert spans == pytest.approx({"typical": 0.602, "slow_cold": 0.604, "fast_hot": 0.606})


def test_span_missing_at_a_corner_fails(runs):
    text = values_file(runs).read_text().replace("linearity_span,slow_cold,604.0,mV,schematic\n", "")
    values_file(runs).write_text(text)
    with pytest.raises(DatasheetError, match="0 values at slow_cold"):
        datasheet.linearity_spans(*span_values(runs))


def test_span_missing_fails_the_command(tmp_path, runs, capsys):
    text = values_file(runs).read_text().replace("linearity_span,fast_hot,606.0,mV,schematic\n", "")
    values_file(runs).write_text(text)
    assert run_main(tmp_path, runs) == 1
    assert "at fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_span_of_two_values_at_a_corner_fails(runs):
    with values_file(runs).open("a") as handle:
        handle.write("linearity_span,typical,580.0,mV,schematic\n")
    with pytest.raises(DatasheetError, match="2 values at typical"):
        datasheet.linearity_spans(*span_values(runs))


def test_garbled_span_fails(runs):
    text = values_file(runs).read_text().replace("linearity_span,typical,602.0", "linearity_span,typical,six")
    values_file(runs).write_text(text)
    with pytest.raises(DatasheetError, match="not a number"):
        sheet(runs)


def test_model_departure_ends_on_the_span(runs):
    # 201 points over 2.5 times the staircase's end: its ends are points 60 and 140
    record = datasheet.model_records(runs)["typical"][1]
    output, departures = datasheet.departure(record, 0.602)
    assert output[140] == pytest.approx(301.0, rel=1e-6)
    assert output[60] == pytest.approx(-301.0, rel=1e-6)
    assert departures[60] == pytest.approx(0.0, abs=1e-9)
    assert departures[140] == pytest.approx(0.0, abs=1e-9)
    assert departures[100] == pytest.approx(0.0, abs=1e-9)
    assert abs(departures[80]) > 0.01
