import math

import pytest

from pgmeasure.loop import BREAKS, loop_margin, opened_netlist, read_loop_gain, worst
from pgmeasure.netlist import subckt_text
from pgmeasure.spice import SimulationError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(gain, first, second, freqs):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in freqs]


def sweep(start=10, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_two_pole_known_margin():
    freqs = sweep()
    margin, crossover = loop_margin(freqs, two_pole(1000, 1e3, 1e6, freqs))
    # |T| = 1 solved exactly: x^2/(a^2 b^2) + x (1/a^2 + 1/b^2) + 1 - A^2 = 0, x = f^2
    a, b = 1e3, 1e6
    quadratic = 1 / (a * b) ** 2
    linear = 1 / a ** 2 + 1 / b ** 2
    x = (-linear + math.sqrt(linear ** 2 - 4 * quadratic * (1 - 1000 ** 2))) / (2 * quadratic)
    expected_crossover = math.sqrt(x)
    expected_margin = 180 - math.degrees(math.atan(expected_crossover / a) + math.atan(expected_crossover / b))
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_three_poles_cross_180():
    freqs = sweep()
    gains = [g / (1 + 1j * f / 2e6) for g, f in zip(two_pole(1000, 1e3, 1e6, freqs), freqs)]
    margin, _ = loop_margin(freqs, gains)
    assert margin < 51.8 - 10


def test_unstable_loop_reads_negative():
    freqs = sweep()
    gains = [g / (1 + 1j * f / 1e5) ** 2 for g, f in zip(two_pole(1000, 1e3, 1e6, freqs), freqs)]
    margin, _ = loop_margin(freqs, gains)
    assert margin < 0


def test_worst_picks_lowest_in_both_orders():
    assert worst({"main": 60.0, "servo": 48.0}) == ("servo", 48.0)
    assert worst({"servo": 48.0, "main": 60.0}) == ("servo", 48.0)
    assert worst({"main": 47.0, "servo": 70.0}) == ("main", 47.0)


def test_no_crossover_fails():
    freqs = sweep(stop=1e3)
    with pytest.raises(SimulationError):
        loop_margin(freqs, two_pole(1000, 1e6, 1e7, freqs))
    with pytest.raises(SimulationError):
        loop_margin(freqs, two_pole(0.5, 1e3, 1e6, freqs))


def test_bad_data_fails():
    freqs = sweep()
    gains = two_pole(1000, 1e3, 1e6, freqs)
    with pytest.raises(SimulationError):
        loop_margin(freqs[:-1], gains)
    with pytest.raises(SimulationError):
        loop_margin(freqs, gains[:5] + [complex(float("nan"), 0)] + gains[6:])
    with pytest.raises(SimulationError):
        loop_margin(list(reversed(freqs)), gains)
    with pytest.raises(SimulationError):
        loop_margin([], [])
    with pytest.raises(SimulationError):
        loop_margin(freqs, [-g for g in gains])
    with pytest.raises(SimulationError):
        worst({})


def test_loop_gain_file():
    freqs, gains = read_loop_gain(CASES / "loop_gain_two_pole.dat")
    margin, crossover = loop_margin(freqs, gains)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert crossover == pytest.approx(786e3, rel=0.02)
    with pytest.raises(SimulationError):
        read_loop_gain(CASES / "loop_gain_garbled.dat")
    with pytest.raises(SimulationError):
        read_loop_gain(CASES / "no_such_file.dat")


def test_opened_netlist():
    netlist = (CASES / "wl_regulator_small.spice").read_text()
    text, net = opened_netlist(netlist, "main")
    assert net == "vwl"
    assert ".subckt wl_regulator_main_open vwl vref en code0 code1 code2 code3 code4 vdd vss loop_drive" in text
    assert "XMAFB amp_mirror loop_input amp_tail vss" in text
    assert "Lbreak vwl loop_input 1e9" in text
    assert "Cbreak loop_drive loop_input 1" in text
    text, net = opened_netlist(netlist, "servo")
    assert net == "ref_top" and "XMSFB servo_mirror loop_input servo_tail vss" in text
    with pytest.raises(SimulationError):
        opened_netlist(netlist.replace("XMAFB", "XMOTHER"), "main")
    with pytest.raises(SimulationError):
        opened_netlist(netlist.replace("XMAFB amp_mirror vwl", "XMAFB amp_mirror vdd"), "main")


def test_opened_extraction_breaks_every_finger():
    schematic = (CASES / "wl_regulator_small.spice").read_text()
    drawn = (CASES / "wl_regulator_small_extracted.spice").read_text()
    text, net = opened_netlist(drawn, "main", schematic)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert net == "vwl"
    assert lines[".subckt"].endswith(" vdd vss loop_drive")
    # XMAFB is X3 and X6, one written source first; the dummies X2 and X7 and XMAIN stay
    assert lines["X3"].split()[:4] == ["X3", "amp_mirror", "loop_input", "amp_tail"]
    assert lines["X6"].split()[:4] == ["X6", "amp_tail", "loop_input", "amp_mirror"]
    assert text.count("loop_input") == 4 and text.count("Lbreak") == 1 and text.count("Cbreak") == 1
    assert "Lbreak vwl loop_input 1e9" in text and "Cbreak loop_drive loop_input 1" in text
    for name in ["X2", "X4", "X5", "X7"]:
        assert "loop_input" not in lines[name]
    text, net = opened_netlist(drawn, "servo", schematic)
    assert net == "ref_top" and text.count("loop_input") == 3
    assert {line.split()[0] for line in text.splitlines() if " loop_input " in line} == {"X0", "Lbreak", "Cbreak"}


def test_opened_extraction_missing_finger_or_device_fails():
    schematic = (CASES / "wl_regulator_small.spice").read_text()
    drawn = (CASES / "wl_regulator_small_extracted.spice").read_text()
    with pytest.raises(SimulationError, match="XMAFB in wl_regulator is 2 wide over 1 finger"):
        opened_netlist(drawn.replace("X6 amp_tail vwl amp_mirror", "X6 amp_tail vdd amp_mirror"), "main", schematic)
    with pytest.raises(SimulationError, match="XMAFB is not a device of the schematic"):
        opened_netlist(drawn, "main", schematic.replace("XMAFB", "XMOTHER"))
    with pytest.raises(SimulationError, match="no sky130_fd_pr__nfet_01v8 in wl_regulator has the nets of XMSFB"):
        opened_netlist(drawn.replace("X0 servo_tail ref_top", "X0 servo_tail vref"), "servo", schematic)


def test_opened_schematic_regulator_gives_the_same_text():
    schematic = (CASES.parent.parent / "build/xschem/wl_regulator.spice").read_text()
    for loop, (device, net) in BREAKS.items():
        text, _ = opened_netlist(schematic, loop, schematic)
        expected = []
        for line in subckt_text(schematic, "wl_regulator").splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                expected.append(" ".join([words[0], f"wl_regulator_{loop}_open"] + words[2:] + ["loop_drive"]))
            elif words[:1] == [device]:
                expected += [" ".join(words[:2] + ["loop_input"] + words[3:]),
                             f"Lbreak {net} loop_input 1e9", "Cbreak loop_drive loop_input 1"]
            else:
                expected.append(line)
        assert text == "\n".join(expected) + "\n"
