import math
from types import SimpleNamespace

import pytest

from pgmeasure import regulator
from pgmeasure.regulator import (_positive_value, alter_code, code_bits, code_step_settles, loaded_vwl, settle_time,
                                 static_code, tail_average)
from pgmeasure.spice import SimulationError


def exponential(start, final, tau, event=1e-6, stop=10e-6, step=1e-9):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [start if t < event else final + (start - final) * math.exp(-(t - event) / tau) for t in times]
    return times, values


def test_settle_of_a_first_order_step():
    # a 0.465 V fall with tau = 0.3 us reaches 7.5 mV at tau ln(0.465 / 0.0075)
    times, values = exponential(1.595, 1.130, 0.3e-6)
    expected = 0.3e-6 * math.log(0.465 / 0.0075)
    assert settle_time(times, values, 1e-6, 1.130, 0.0075) == pytest.approx(expected, rel=0.01)


def test_settle_in_both_directions():
    falling = exponential(1.595, 1.130, 0.3e-6)
    rising = exponential(1.130, 1.595, 0.6e-6)
    assert settle_time(*falling, 1e-6, 1.130, 0.0075) == pytest.approx(1.2375e-6, rel=0.01)
    assert settle_time(*rising, 1e-6, 1.595, 0.0075) == pytest.approx(2.475e-6, rel=0.01)


def test_settle_counts_a_late_excursion():
    times, values = exponential(1.595, 1.130, 0.1e-6)
    values = [v + (0.02 if 5e-6 <= t < 5.1e-6 else 0) for t, v in zip(times, values)]
    assert settle_time(times, values, 1e-6, 1.130, 0.0075) == pytest.approx(4.1e-6, rel=0.01)


def test_settle_failures():
    times, values = exponential(1.595, 1.130, 3e-6)
    with pytest.raises(SimulationError):
        settle_time(times, values, 1e-6, 1.130, 0.0075)
    times, values = exponential(1.595, 1.130, 0.3e-6)
    with pytest.raises(SimulationError):
        settle_time(times, values, 20e-6, 1.130, 0.0075)
    with pytest.raises(SimulationError):
        settle_time(times[:-1], values, 1e-6, 1.130, 0.0075)
    with pytest.raises(SimulationError):
        settle_time(times, values[:10] + [float("nan")] + values[11:], 1e-6, 1.130, 0.0075)
    with pytest.raises(SimulationError):
        settle_time(times, values, 1e-6, 1.130, 0)
    with pytest.raises(SimulationError):
        settle_time(list(reversed(times)), values, 1e-6, 1.130, 0.0075)


def test_tail_average():
    times = [0, 1, 2, 3, 4]
    assert tail_average(times, [0, 1, 2, 3, 4], 2) == pytest.approx(3)
    assert tail_average(times, [0, 1, 2, 3, 4], 1.5) == pytest.approx(2.75)
    assert tail_average(times, [4, 3, 2, 1, 0], 2) == pytest.approx(1)
    with pytest.raises(SimulationError):
        tail_average(times, [0, 1, 2, 3, 4], 4)


def test_code_bits():
    assert code_bits(0) == [0, 0, 0, 0, 0]
    assert code_bits(1) == [1, 0, 0, 0, 0]
    assert code_bits(22) == [0, 1, 1, 0, 1]
    assert code_bits(31) == [1, 1, 1, 1, 1]
    for bad in (-1, 32, 2.5):
        with pytest.raises(SimulationError):
            code_bits(bad)


def test_code_sources():
    text = static_code(2, 1.62)
    assert "Vcode0 code0_source 0 dc 0" in text and "Vcode1 code1_source 0 dc 1.62" in text
    assert alter_code(16, 1.8).splitlines()[4] == "alter vcode4 dc=1.8"
    assert alter_code(16, 1.8).splitlines()[0] == "alter vcode0 dc=0"


def test_measured_vwl_is_checked():
    assert _positive_value("vwl_code3 = 1.41035\n", "vwl_code3", 1.62) == pytest.approx(1.41035)
    for log in ("", "vwl_code3 = -1\n", "vwl_code3 = 1.9\n", "vwl_code3 = nan\n", "vwl_code3 = 1.4.1\n"):
        with pytest.raises(SimulationError):
            _positive_value(log, "vwl_code3", 1.62)


def test_loaded_vwl_fails_without_a_corner(tmp_path):
    corner = SimpleNamespace(header=lambda **_: (_ for _ in ()).throw(SimulationError("no header")),
                             netlist=lambda: "")
    with pytest.raises(SimulationError):
        loaded_vwl(corner, [31], 1.62, 25, tmp_path)
    with pytest.raises(SimulationError):
        loaded_vwl(corner, [], 1.62, 25, tmp_path)
    with pytest.raises(SimulationError):
        loaded_vwl(corner, [40], 1.62, 25, tmp_path)


def fake_steps(monkeypatch, waves):
    """run_ngspice that writes one waveform a step, and keeps the deck."""
    decks = []

    def run(deck, workdir, name, **_):
        decks.append(deck)
        for index, (times, values) in enumerate(waves):
            rows = "".join(f"{time:.6e} {value:.9f}\n" for time, value in zip(times, values))
            (workdir / f"{name}_{index}.dat").write_text(rows)
        return ""
    monkeypatch.setattr(regulator, "run_ngspice", run)
    return decks


def test_code_steps_share_one_run(tmp_path, monkeypatch):
    corner = SimpleNamespace(header=lambda **_: "* header\n", netlist=lambda: "")
    decks = fake_steps(monkeypatch, [exponential(1.595, 1.130, 0.3e-6), exponential(1.130, 1.595, 0.6e-6)])
    down, up = code_step_settles(corner, [(31, 0), (0, 31)], 1.62, 25, tmp_path, "steps")
    assert down == pytest.approx(1.2375e-6, rel=0.01) and up == pytest.approx(2.475e-6, rel=0.01)
    deck = decks[0]
    assert "Vcode4 code4_wave 0 PWL(0 1.62 1e-06 1.62 1.0002e-06 0)" in deck
    assert "alter @vcode4[pwl] = [ 0 0 1e-06 0 1.0002e-06 1.62 ]" in deck
    assert deck.count("\nrun\n") == 2 and "wrdata steps_1.dat v(vwl)" in deck


def test_code_steps_fail_on_a_missing_or_short_waveform(tmp_path, monkeypatch):
    corner = SimpleNamespace(header=lambda **_: "* header\n", netlist=lambda: "")
    fake_steps(monkeypatch, [exponential(1.595, 1.130, 0.3e-6)])
    with pytest.raises(SimulationError):
        code_step_settles(corner, [(31, 0), (0, 31)], 1.62, 25, tmp_path, "steps")
    fake_steps(monkeypatch, [exponential(1.595, 1.130, 0.3e-6, stop=5e-6)])
    with pytest.raises(SimulationError):
        code_step_settles(corner, [(31, 0)], 1.62, 25, tmp_path, "short")
    with pytest.raises(SimulationError):
        code_step_settles(corner, [], 1.62, 25, tmp_path, "none")


def schematic_devices():
    from pgmeasure.spice import ROOT
    path = ROOT / "build/xschem/wl_regulator.spice"
    assert path.is_file(), "the netlisted wl_regulator is missing (make netlist)"
    devices = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            devices[words[0]] = (words[model], words[1:model])
    return devices


def series_units(devices, start, end):
    """Resistor units on the string from start to end, whose inner nodes join two resistors only."""
    resistors = {name: nets[:2] for name, (model, nets) in devices.items() if model.endswith("res_high_po")}
    counts = []
    for first in [name for name, nets in resistors.items() if start in nets]:
        name, node, units = first, start, 0
        while True:
            node = next(net for net in resistors[name] if net != node)
            units += 1
            if node == end:
                counts.append(units)
                break
            following = [other for other, nets in resistors.items() if node in nets and other != name]
            if len(following) != 1:
                break
            name = following[0]
    assert len(counts) == 1, f"{len(counts)} strings run from {start} to {end}"
    return counts[0]


def test_ladder_constants_match_the_schematic():
    devices = schematic_devices()
    top_switch_source = devices["XMSW4"][1][2]
    assert series_units(devices, "vdd", top_switch_source) == regulator.FIXED_UNITS == 6
    assert series_units(devices, "ref_top", "vss") == regulator.REFERENCE_UNITS == 80
    segments = [series_units(devices, devices[f"XMSW{bit}"][1][2], devices[f"XMSW{bit}"][1][0]) for bit in range(5)]
    assert segments == [1, 2, 4, 8, 16]
