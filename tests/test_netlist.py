# ------------------------------------------------------------------------------
# test_netlist.py -- reading cells for the model's block runs
# ------------------------------------------------------------------------------

import pytest

from lomar import model_runs
from lomar import netlist

UNIT = (2.85, 2.3)

CELL = """* a small stage
.subckt vga_stage vdda vssa gp gn outp outn cm sp sn tail
X1 outn gp sp vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=1
X2 sp gp outn vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=1
X3 outp gn sn vssa sky130_fd_pr__nfet_01v8_lvt
+ w=7 l=1
X4 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 $ load
X5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2
X6 sp tail vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X7 sn tail vssa sky130_fd_pr__res_high_po w=2.85 l=2.3
X8 outp t1 vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X9 t1 t2 vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X10 t1 t2 vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X11 t2 t3 vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X12 vssa vssa vssa sky130_fd_pr__res_high_po_2p85 l=2.3
X13 tp11 sel11 cm vdda sky130_fd_pr__pfet_01v8_lvt w=7.7 l=0.35
C1 gp vssa 1.5f
Cw2 gp outn 2e-15
.ends vga_stage
"""


@pytest.fixture
def stage(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    return netlist.cell(netlist.read(path), "vga_stage")


def test_devices_found_by_connection_in_either_orientation(stage):
    assert [device.name for device in stage.mos(gate="gp", channel=["outn", "sp"])] == ["x1", "x2"]
    assert [device.name for device in stage.mos(gate="gn", channel=["outp", "sn"])] == ["x3"]
    assert [device.name for device in stage.mos(gate="vbp", polarity="p")] == ["x4", "x5"]
    assert stage.mos(gate="gp", polarity="p") == []


def test_continuation_and_comment(stage):
    assert stage.devices[2].params == {"w": "7", "l": "1"}
    assert stage.devices[3].model == "sky130_fd_pr__pfet_01v8"


def test_capacitors_read_with_units(stage):
    assert stage.capacitors == [("gp", "vssa", pytest.approx(1.5e-15)), ("gp", "outn", pytest.approx(2e-15))]


def test_both_resistor_spellings_have_one_geometry(stage):
    assert netlist.geometries(stage) == [UNIT]


def test_series_and_parallel_units(stage):
    ohms = {UNIT: 400.0}
    assert netlist.resistance(stage, "sp", "tail", ohms) == pytest.approx(400.0)
    assert netlist.resistance(stage, "outp", "t2", ohms) == pytest.approx(600.0)
    assert netlist.resistance(stage, "outp", "t3", ohms) == pytest.approx(1000.0)
    assert netlist.resistance(stage, "t3", "outp", ohms) == pytest.approx(1000.0)


def test_no_resistor_path_fails(stage):
    with pytest.raises(netlist.NetlistError, match="no resistor path"):
        netlist.resistance(stage, "sp", "outp", {UNIT: 400.0})
    with pytest.raises(netlist.NetlistError, match="no resistor reaches"):
        netlist.resistance(stage, "sp", "nowhere", {UNIT: 400.0})


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    with pytest.raises(netlist.NetlistError, match="az_switch"):
        netlist.cell(netlist.read(path), "az_switch")


def test_opening_continuation_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("+ w=1\n" + CELL)
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.read(path)


def test_stage_without_switches_fails(stage):
    with pytest.raises(netlist.NetlistError, match="switch"):
        model_runs.stage_devices(stage)


def test_seeded_header_sets_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = model_runs.seeded_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


def test_header_without_seed_line_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(model_runs.RunError, match="seed"):
        model_runs.seeded_header(header, 7)


def test_printed_value_that_is_missing_fails():
    with pytest.raises(model_runs.RunError, match="gain_11"):
        model_runs.take({"gain_00": 1.0}, "gain_11", "amplifier")
    with pytest.raises(model_runs.RunError, match="gain_11"):
        model_runs.take({"gain_11": float("nan")}, "gain_11", "amplifier")
