# ------------------------------------------------------------------------------
# test_crossings.py -- crossing table on synthetic run folders
# ------------------------------------------------------------------------------

import pytest

from cases.runs import write_run
from lomar import crossings

ROWS = {
    "noise": {"name": "noise", "max": 40, "unit": "nV/rtHz"},
    "gain_6db": {"name": "gain_6db", "min": 4.5, "max": 7.5, "unit": "dB"},
    "cmfb_pm": {"name": "cmfb_pm", "min": 55, "unit": "deg"},
    "idd_active": {"name": "idd_active", "max": 300, "unit": "uA", "corners": ["typical"]},
}


def cells(lines):
    return {name: row_cells for name, _, row_cells in lines}


def test_known_figures_and_misses(tmp_path):
    write_run(tmp_path / "hot" / "noise", [("noise", "hot", 26.74)])
    write_run(tmp_path / "cold" / "noise", [("noise", "cold", 41.2)])
    table = cells(crossings.table(tmp_path, ["hot", "cold", "fast"], ROWS))
    assert table["noise"] == ["26.74", "41.2 (miss)", "no value"]


@pytest.mark.parametrize("values", [(5.2, 6.9), (6.9, 5.2)])
def test_two_sided_row_takes_the_farthest_from_centre(tmp_path, values):
    write_run(tmp_path / "hot" / "frame", [("gain_6db", "hot", value) for value in values])
    assert cells(crossings.table(tmp_path, ["hot"], ROWS))["gain_6db"] == ["6.9"]


@pytest.mark.parametrize("values", [(61.0, 54.0), (54.0, 61.0)])
def test_lower_bound_takes_the_least(tmp_path, values):
    write_run(tmp_path / "hot" / "loops", [("cmfb_pm", "hot", value) for value in values])
    assert cells(crossings.table(tmp_path, ["hot"], ROWS))["cmfb_pm"] == ["54 (miss)"]


def test_row_limited_to_named_corners_is_not_marked(tmp_path):
    write_run(tmp_path / "hot" / "supply", [("idd_active", "hot", 320.0)])
    assert cells(crossings.table(tmp_path, ["hot"], ROWS))["idd_active"] == ["320"]


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "hot" / "noise").mkdir(parents=True)
    with pytest.raises(crossings.TableError, match="no values.csv"):
        crossings.table(tmp_path, ["hot"], ROWS)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path / "hot" / "noise", [("noise", "hot", "2x.1")])
    with pytest.raises(crossings.TableError, match="values.csv:2"):
        crossings.table(tmp_path, ["hot"], ROWS)


def test_no_runs_fails(tmp_path):
    with pytest.raises(crossings.TableError, match="no crossing runs"):
        crossings.table(tmp_path, ["hot"], ROWS)


def test_design_version_is_read_from_the_runs(tmp_path):
    (tmp_path / "version.txt").write_text("abc1234 of 2026-01-02 03:04\n")
    assert crossings.design_version(tmp_path) == "abc1234 of 2026-01-02 03:04"


def test_missing_design_version_fails(tmp_path):
    with pytest.raises(crossings.TableError, match="no version.txt"):
        crossings.design_version(tmp_path)
