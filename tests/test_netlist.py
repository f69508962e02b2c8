import pytest

from pgmeasure.netlist import shifted_variant, subckt_text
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
