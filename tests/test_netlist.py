from pathlib import Path

import pytest

from pgmeasure.netlist import aged_cell, shifted_variant, subckt_text
from pgmeasure.spice import SimulationError

CELL = """* cells
.subckt cell bl blb wl vdd vss
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1 as=0.1
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42
.ends cell
"""


def test_nfet_gate_is_lowered_and_pfet_gate_raised():
    text = shifted_variant(CELL, "cell", "cell_aged", {"XPDL": 0.052, "XPUR": 0.1})
    assert ".subckt cell_aged bl blb wl vdd vss" in text
    # nfet: V(qb) - V(inner) = +52 mV, so the gate sees 52 mV less
    assert "VXPDL_shift qb qb_xpdl_shifted dc 0.052" in text
    assert "XPDL q qb_xpdl_shifted vss vss" in text
    # pfet: V(inner) - V(q) = +100 mV, so the gate sits 100 mV nearer its source
    assert "VXPUR_shift q_xpur_shifted q dc 0.1" in text
    assert "XPUR qb q_xpur_shifted vdd vdd" in text


def test_continuation_lines_are_kept():
    text = shifted_variant(CELL, "cell", "cell_aged", {"XPDL": 0.0})
    assert "ad=0.1" in text


def test_unknown_device_fails():
    with pytest.raises(SimulationError):
        shifted_variant(CELL, "cell", "cell_aged", {"XPGL": 0.05})


def test_unknown_subckt_fails():
    with pytest.raises(SimulationError):
        subckt_text(CELL, "other")


FLAT = (Path(__file__).parent / "cases" / "flat_two_cells.spice").read_text()


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_aged_cell_finds_the_devices_by_their_nets():
    text = aged_cell(FLAT, "flat", "flat_aged", "xcell_r15_c0", {"XPDL": 0.052, "XPUR": 0.1})
    assert ".subckt flat_aged bl0 blb0 wl14 wl15 vdd vss" in text
    # PDL (gate qb, channel q to vss) is X4, written source first
    assert "Vxcell_r15_c0_xpdl_shift xcell_r15_c0_qb xcell_r15_c0_qb_xcell_r15_c0_xpdl_shifted dc 0.052" in text
    assert device_line(text, "X4").startswith("X4 vss xcell_r15_c0_qb_xcell_r15_c0_xpdl_shifted xcell_r15_c0_q vss")
    assert "w=0.42 l=0.15" in device_line(text, "X4")
    # PUR (gate q, channel qb to vdd) is X7; a pfet's gate is raised
    assert "Vxcell_r15_c0_xpur_shift xcell_r15_c0_q_xcell_r15_c0_xpur_shifted xcell_r15_c0_q dc 0.1" in text
    assert device_line(text, "X7").startswith("X7 xcell_r15_c0_qb xcell_r15_c0_q_xcell_r15_c0_xpur_shifted vdd")


def test_aged_cell_leaves_other_devices_alone():
    text = aged_cell(FLAT, "flat", "flat_aged", "xcell_r15_c0", {"XPDL": 0.052, "XPUR": 0.1})
    for name in ["X1", "X2", "X3", "X5", "X6", "X8", "X9", "X10", "X11", "X12"]:
        assert device_line(text, name) == device_line(FLAT.replace("\n+", ""), name)
    assert text.count("_shift ") == 2


def test_aged_cell_other_row():
    text = aged_cell(FLAT, "flat", "flat_aged", "xcell_r14_c0", {"XPDR": 0.052, "XPUL": 0.1})
    # row 14: PDR (gate q, channel qb to vss) is X2, PUL (gate qb, channel q to vdd) is X8
    assert device_line(text, "X2").split()[2] == "xcell_r14_c0_q_xcell_r14_c0_xpdr_shifted"
    assert device_line(text, "X8").split()[2] == "xcell_r14_c0_qb_xcell_r14_c0_xpul_shifted"


def test_aged_cell_missing_cell_fails():
    with pytest.raises(SimulationError):
        aged_cell(FLAT, "flat", "flat_aged", "xcell_r3_c0", {"XPDL": 0.052})


def test_aged_cell_access_device_needs_its_lines():
    with pytest.raises(SimulationError):
        aged_cell(FLAT, "flat", "flat_aged", "xcell_r15_c0", {"XPGL": 0.052})


def test_aged_cell_access_device_by_its_lines():
    lines = {"wl": "wl15", "bl": "bl0", "blb": "blb0"}
    text = aged_cell(FLAT, "flat", "flat_aged", "xcell_r15_c0", {"XPGL": 0.2, "XPGR": 0.01}, lines=lines)
    # PGL (gate wl15, channel bl0 to q) is X3 and PGR (channel blb0 to qb) is X11
    assert "Vxcell_r15_c0_xpgl_shift wl15 wl15_xcell_r15_c0_xpgl_shifted dc 0.2" in text
    assert device_line(text, "X3").split()[:4] == ["X3", "xcell_r15_c0_q", "wl15_xcell_r15_c0_xpgl_shifted", "bl0"]
    assert device_line(text, "X11").split()[2] == "wl15_xcell_r15_c0_xpgr_shifted"
    assert device_line(text, "X12") == device_line(FLAT, "X12")


def test_aged_cell_access_device_on_the_wrong_line_fails():
    lines = {"wl": "wl14", "bl": "bl0", "blb": "blb0"}
    with pytest.raises(SimulationError):
        aged_cell(FLAT, "flat", "flat_aged", "xcell_r15_c0", {"XPGL": 0.2}, lines=lines)


def test_aged_cell_twice_found_fails():
    doubled = FLAT.replace(".ends flat", device_line(FLAT, "X7").replace("X7", "X99") + "\n.ends flat")
    with pytest.raises(SimulationError):
        aged_cell(doubled, "flat", "flat_aged", "xcell_r15_c0", {"XPUR": 0.1})


def test_aged_cell_garbled_model_fails():
    garbled = FLAT.replace("X7 xcell_r15_c0_qb xcell_r15_c0_q vdd vdd sky130_fd_pr__pfet_01v8_hvt",
                           "X7 xcell_r15_c0_qb xcell_r15_c0_q vdd vdd")
    with pytest.raises(SimulationError):
        aged_cell(garbled, "flat", "flat_aged", "xcell_r15_c0", {"XPUR": 0.1})
