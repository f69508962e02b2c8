import re

import pytest

from pgmeasure import latch
from pgmeasure.latch import KICK_WAVES, flip_point, kick_deck, kickback, read_kick_waves, systematic_offset
from pgmeasure.spice import SimulationError

VDD = 1.8
NS = 1e-9


class FakeCorner:
    vdd = VDD


def fake_simulator(monkeypatch, offset, log=None):
    """Stands in for ngspice: the copy reads 1 once bl is above blb by more than offset."""
    def run(deck, workdir, name):
        bl = float(re.search(r"^Vbl0 bl0_source 0 dc (\S+)", deck, re.MULTILINE).group(1))
        blb = float(re.search(r"^Vblb0 blb0_source 0 dc (\S+)", deck, re.MULTILINE).group(1))
        if log is not None:
            return log
        return f"out0 = {VDD if bl - blb > offset else 0.0:g}\n"
    monkeypatch.setattr(latch, "run_ngspice", run)


# flip point and systematic offset

@pytest.mark.parametrize("offset", [0.0031, -0.0124])
def test_flip_point_finds_the_offset_with_its_sign(monkeypatch, tmp_path, offset):
    fake_simulator(monkeypatch, offset)
    flip = flip_point(FakeCorner(), "* header", "* cells", 0, tmp_path)
    assert flip == pytest.approx(offset, abs=0.05e-3)


@pytest.mark.parametrize("log", ["out0 = 0.9x\n", "other = 1.8\n"])
def test_flip_point_fails_on_a_garbled_or_missing_value(monkeypatch, tmp_path, log):
    fake_simulator(monkeypatch, 0.0, log)
    with pytest.raises(SimulationError):
        flip_point(FakeCorner(), "* header", "* cells", 0, tmp_path)


def test_systematic_offset_takes_the_larger_magnitude():
    assert systematic_offset({0: 0.0012, 1: -0.0031}) == pytest.approx(0.0031)
    assert systematic_offset({0: -0.0031, 1: 0.0012}) == pytest.approx(0.0031)
    assert systematic_offset({0: 0.0040, 1: 0.0012}) == pytest.approx(0.0040)


def test_systematic_offset_needs_both_histories():
    with pytest.raises(SimulationError):
        systematic_offset({0: 0.001})


# kickback deck

def test_kick_deck_drives_sae_and_the_inputs_as_the_offset_deck():
    deck = kick_deck("* header", "* cells", 0.05, VDD, 0, "kick1.dat")
    lines = deck.splitlines()
    assert "Xsae0 sense_tap0 sae0 armed 0 0 vdd vdd sae0 sky130_fd_sc_hd__o21a_4" in lines
    assert "Xsae1" not in deck
    # sixteen copies on the gate, each on inputs of its own
    assert sum(1 for line in lines if re.match(r"Xsa\d+ bl(\d+) blb\1 sae0 ", line)) == 16
    assert "Vbl15 bl15_source 0 dc 1.775" in lines and "Vblb15 blb15_source 0 dc 1.725" in lines
    assert "Rbl0 bl0_source bl0 100k" in lines and "Cbl0 bl0 0 1.5e-14" in lines
    assert ".ic v(xsa0.q)=0 v(xsa0.qb)=1.8" in lines
    assert "wrdata kick1.dat v(sae0) v(bl0) v(blb0) v(dout0)" in lines


def test_kick_deck_presets_a_read_of_1():
    assert ".ic v(xsa0.q)=1.8 v(xsa0.qb)=0" in kick_deck("*", "*", -0.05, VDD, 1, "kick0.dat")
    with pytest.raises(SimulationError):
        kick_deck("*", "*", -0.05, VDD, 2, "kick0.dat")


# kickback from waveforms

def ramp(points, times):
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
    return values


def read_of_0_waves(dout_fall=1.5):
    """blb above bl by 50 mV at sae, a dip to 30 mV at 1.2 ns, and a deeper
    one to 0 mV after dout has fallen."""
    times = [i * 0.01 * NS for i in range(301)]
    common = 1.75
    favour = ramp([(0, 0.05), (1.05 * NS, 0.05), (1.2 * NS, 0.03), (1.4 * NS, 0.05), (1.9 * NS, 0.05),
                   (2.0 * NS, 0.0), (3.0 * NS, 0.05)], times)
    waves = {"sae": (times, ramp([(0, 0), (1.0 * NS, 0), (1.06 * NS, VDD), (3.0 * NS, VDD)], times)),
             "bl": (times, [common - f / 2 for f in favour]),
             "blb": (times, [common + f / 2 for f in favour]),
             "dout": (times, ramp([(0, VDD), (dout_fall * NS, VDD), ((dout_fall + 0.05) * NS, 0),
                                   (3.0 * NS, 0)], times))}
    return waves


def mirrored(waves):
    flipped = dict(waves)
    flipped["bl"], flipped["blb"] = waves["blb"], waves["bl"]
    flipped["dout"] = (waves["dout"][0], [VDD - v for v in waves["dout"][1]])
    return flipped


def test_kickback_of_a_read_of_0():
    assert kickback(read_of_0_waves(), VDD, 0) == pytest.approx(0.02, abs=0.5e-3)


def test_kickback_of_a_read_of_1():
    assert kickback(mirrored(read_of_0_waves()), VDD, 1) == pytest.approx(0.02, abs=0.5e-3)


def test_kickback_stops_when_dout_moves():
    assert kickback(read_of_0_waves(dout_fall=2.5), VDD, 0) == pytest.approx(0.05, abs=0.5e-3)


def test_kickback_of_the_wrong_read_fails():
    with pytest.raises(SimulationError):
        kickback(read_of_0_waves(), VDD, 1)


def test_kickback_without_a_dout_edge_fails():
    waves = read_of_0_waves()
    waves["dout"] = (waves["dout"][0], [VDD] * len(waves["dout"][0]))
    with pytest.raises(SimulationError):
        kickback(waves, VDD, 0)


def write_case(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_read_kick_waves_takes_each_pair(tmp_path):
    rows = [sum(([t, 10 * index + t] for index in range(len(KICK_WAVES))), []) for t in (0.0, 1.0)]
    write_case(tmp_path / "kick0.dat", rows)
    waves = read_kick_waves(tmp_path / "kick0.dat")
    assert waves["sae"] == ([0.0, 1.0], [0.0, 1.0])
    assert waves["dout"] == ([0.0, 1.0], [30.0, 31.0])


def test_read_kick_waves_rejects_garbled_short_and_missing_files(tmp_path):
    path = tmp_path / "kick0.dat"
    rows = [sum(([t, t] for _ in KICK_WAVES), []) for t in (0.0, 1.0)]
    write_case(path, rows)
    path.write_text(path.read_text().replace("1.000000e+00", "1.0x", 1))
    with pytest.raises(SimulationError):
        read_kick_waves(path)
    write_case(path, [row[:-2] for row in rows])
    with pytest.raises(SimulationError):
        read_kick_waves(path)
    write_case(path, [rows[1], rows[0]])
    with pytest.raises(SimulationError):
        read_kick_waves(path)
    with pytest.raises(SimulationError):
        read_kick_waves(tmp_path / "missing.dat")
