# ------------------------------------------------------------------------------
# test_stage_generator.py -- R_cm taps typed out by netlist/vga_stage.py
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from lomar import netlist

GENERATOR = Path(__file__).parents[1] / "netlist" / "vga_stage.py"
UNIT = (2.85, 2.3)


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("vga_stage_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def string_cell(generator, tmp_path, stops):
    lines = generator.chain("r", "out", stops, "unit")
    path = tmp_path / "string.spice"
    path.write_text("\n".join([".subckt string out", *lines, ".ends string", ""]))
    return netlist.cell(netlist.read(path), "string"), lines


def test_quarter_and_eighth_stops_hold_their_units(generator, tmp_path):
    stops = [(12.75, "t00"), (18.5, "t01"), (26.375, "t10"), (38.5, "t11")]
    cell, lines = string_cell(generator, tmp_path, stops)
    for units, name in stops:
        assert netlist.resistance(cell, "out", name, {UNIT: 1.0}) == pytest.approx(units)
    # 12 + 2 + 4, then 5 + 2 + 4 to 18.5, 7 + 2 + 4 + 8 to 26.375, 12 + 8 to 38.5
    assert len(lines) == 18 + 11 + 21 + 20


def test_every_unit_has_the_unit_shape(generator, tmp_path):
    cell, _ = string_cell(generator, tmp_path, [(0.75, "t00"), (3.25, "t01")])
    assert netlist.geometries(cell) == [UNIT]


def test_design_taps_are_built_as_written(generator, tmp_path):
    stops = [(units, f"tp{code}") for units, code in generator.TAPS]
    cell, _ = string_cell(generator, tmp_path, stops)
    for units, name in stops:
        assert netlist.resistance(cell, "out", name, {UNIT: 1.0}) == pytest.approx(units)


def test_stop_finer_than_an_eighth_fails(generator):
    with pytest.raises(ValueError, match="1/8"):
        generator.chain("r", "out", [(12.0625, "t00")], "unit")


def test_stop_that_does_not_rise_fails(generator):
    with pytest.raises(ValueError, match="rising"):
        generator.chain("r", "out", [(13, "t00"), (13, "t01")], "unit")
