from pathlib import Path

import pytest

from pgmeasure.netlist import aged_cell, schematic_device, schematic_netlist, shifted_variant, subckt_text
from pgmeasure.offset import LATCH_AGED_BY_ZEROS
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


# devices of a drawn cell, found through the schematic

STAGE = (Path(__file__).parent / "cases" / "sense_amp_stage.spice").read_text()
STAGE_DRAWN = (Path(__file__).parent / "cases" / "sense_amp_stage_extracted.spice").read_text()
ROOT = Path(__file__).resolve().parent.parent


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split()}


def test_schematic_device_gives_nets_kind_and_width():
    device = schematic_device(STAGE, "sense_amp", "XINL")
    assert device.kind == "sky130_fd_pr__nfet_01v8"
    assert device.gate == "bl" and device.channel == {"dl", "tail"}
    assert device.width == pytest.approx(1.0)
    assert schematic_device(STAGE, "sense_amp", "XPXL").width == pytest.approx(2.0)
    doubled = STAGE.replace("m=1\nXINR", "m=2\nXINR")
    assert schematic_device(doubled, "sense_amp", "XINL").width == pytest.approx(2.0)


def test_schematic_device_absent_or_ambiguous_fails():
    with pytest.raises(SimulationError, match="XFOO is not a device"):
        schematic_device(STAGE, "sense_amp", "XFOO")
    twin = STAGE.replace(".ends", "XINL2 tail bl dl vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0\n.ends")
    with pytest.raises(SimulationError, match="shares its kind and nets"):
        schematic_device(twin, "sense_amp", "XINL")
    with pytest.raises(SimulationError, match="not a MOSFET"):
        schematic_device(STAGE.replace(".ends", "XR1 dl tail vss sky130_fd_pr__res_high_po W=0.35 L=2\n.ends"),
                         "sense_amp", "XR1")
    with pytest.raises(SimulationError, match="no width"):
        schematic_device(STAGE.replace("L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1\nXINR",
                                       "L=0.5\nXINR"), "sense_amp", "XINL")


def test_schematic_netlist_of_a_missing_cell_fails():
    with pytest.raises(SimulationError, match="no schematic netlist of nocell"):
        schematic_netlist("nocell")


def test_skew_moves_every_finger_to_one_source():
    text = shifted_variant(STAGE_DRAWN, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)
    lines = lines_of(text)
    assert text.count("_shift ") == 1
    assert lines["VXINL_shift"] == "VXINL_shift bl bl_xinl_shifted dc 0.1"
    # the two fingers, one written source first
    assert lines["X1"].split()[:4] == ["X1", "dl", "bl_xinl_shifted", "tail"]
    assert lines["X2"].split()[:4] == ["X2", "tail", "bl_xinl_shifted", "dl"]
    assert text.index("VXINL_shift") < text.index("X1 ")
    # the dummies, one of them on the same channel nets, and the other input are left alone
    drawn = lines_of(STAGE_DRAWN.replace("\n+", ""))
    for name in ["X0", "X3", "X4", "X5", "X6", "X7", "C0"]:
        assert lines[name] == drawn[name]
    assert text.count("bl_xinl_shifted") == 3


def test_latch_aging_shifts_every_finger():
    shifts = {device: 0.05 for device in LATCH_AGED_BY_ZEROS}
    text = shifted_variant(STAGE_DRAWN, "sense_amp", "sense_amp_aged", shifts, STAGE)
    lines = lines_of(text)
    # XPXL is a pfet in two fingers, its gate raised; XNXR an nfet, its gate lowered
    assert lines["VXPXL_shift"] == "VXPXL_shift xr_xpxl_shifted xr dc 0.05"
    assert lines["X10"].split()[2] == lines["X11"].split()[2] == "xr_xpxl_shifted"
    assert lines["VXNXR_shift"] == "VXNXR_shift xl xl_xnxr_shifted dc 0.05"
    assert lines["X9"].split()[2] == "xl_xnxr_shifted"
    # XPXR shares XPXL's gate but not its channel
    assert lines["X12"].split()[2] == "xl" and lines["X8"].split()[2] == "xr"
    assert text.count("_shift ") == 2


def test_a_missing_or_extra_finger_fails():
    short = STAGE_DRAWN.replace("X2 tail bl dl vss", "X2 tail blb dl vss")
    with pytest.raises(SimulationError, match="XINL in sense_amp is 0.5 wide over 1 finger"):
        shifted_variant(short, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)
    extra = STAGE_DRAWN.replace("X3 tail vss dl", "X3 tail bl dl")
    with pytest.raises(SimulationError, match="is 1.5 wide over 3 finger"):
        shifted_variant(extra, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)
    with pytest.raises(SimulationError, match="XPXL"):
        shifted_variant(STAGE_DRAWN.replace("X11 vdd xr xl", "X11 vdd xr xr"), "sense_amp", "sense_amp_aged",
                        {"XPXL": 0.05, "XNXR": 0.05}, STAGE)


def test_a_finger_of_another_kind_is_not_taken():
    other = STAGE_DRAWN.replace("X1 dl bl tail vss sky130_fd_pr__nfet_01v8 ", "X1 dl bl tail vss sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(SimulationError, match="is 0.5 wide"):
        shifted_variant(other, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)


def test_no_device_on_the_nets_fails():
    moved = STAGE_DRAWN.replace(" bl tail ", " bl tail_x ").replace("tail bl dl", "tail_x bl dl")
    with pytest.raises(SimulationError, match="no sky130_fd_pr__nfet_01v8 in sense_amp has the nets of XINL"):
        shifted_variant(moved, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)


def test_a_device_absent_from_the_schematic_fails():
    with pytest.raises(SimulationError, match="XFOO is not a device of the schematic of sense_amp"):
        shifted_variant(STAGE_DRAWN, "sense_amp", "sense_amp_skew0", {"XFOO": 0.1}, STAGE)
    with pytest.raises(SimulationError, match="XINL is not a device"):
        shifted_variant(STAGE_DRAWN, "sense_amp", "sense_amp_skew0", {"XINL": 0.1},
                        STAGE.replace("XINL", "XINX"))


def test_flattened_models_are_the_kit_devices():
    flat = STAGE_DRAWN.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8__flat3 ")
    text = shifted_variant(flat, "sense_amp", "sense_amp_skew0", {"XINL": 0.1}, STAGE)
    assert text.count("bl_xinl_shifted") == 3


def by_name(netlist, cell, new_name, device, edit, ports=()):
    """The copy as the hooks wrote it when they found a device by its name alone."""
    out = []
    for line in subckt_text(netlist, cell).splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            out.append(" ".join(words[:1] + [new_name] + words[2:] + list(ports)))
        elif words[:1] == [device]:
            out += edit(words)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def test_the_schematic_sense_amp_gives_the_same_text():
    schematic = (ROOT / "build/xschem/sense_amp.spice").read_text()
    assert schematic_netlist("sense_amp") == schematic
    text = shifted_variant(schematic, "sense_amp", "sense_amp_skew3", {"XINL": -0.093}, schematic)
    assert text == by_name(schematic, "sense_amp", "sense_amp_skew3", "XINL", lambda words: [
        "VXINL_shift bl bl_xinl_shifted dc -0.093", " ".join(words[:2] + ["bl_xinl_shifted"] + words[3:])])
    text = shifted_variant(schematic, "sense_amp", "sense_amp_aged", {"XPXL": 0.1}, schematic)
    assert text == by_name(schematic, "sense_amp", "sense_amp_aged", "XPXL", lambda words: [
        "VXPXL_shift xr_xpxl_shifted xr dc 0.1", " ".join(words[:2] + ["xr_xpxl_shifted"] + words[3:])])
