import pytest

import re

from pgmeasure.input_timing import (CAPTURED, CODE_LOAD_EDGE, D_LEAD, OFFSETS, TIMING_FIRST, WE_OFFSETS,
                                     bit, capture_window, expected_new, input_levels, input_timing_deck, judge,
                                     timing_schedule)
from pgmeasure.spice import SimulationError


def test_capture_window_known_answer():
    # new from a lead of 0.5 ns, and still old at a lead of 0.4 ns, a negative hold
    results = [(offset, offset >= 0.5) for offset in (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.9)]
    setup, hold = capture_window(results)
    assert setup == pytest.approx(0.5)
    assert hold == pytest.approx(-0.4)


def test_capture_window_is_read_in_either_order():
    results = [(0.9, True), (0.6, True), (0.2, False), (0.4, True), (-0.3, False)]
    assert capture_window(results) == capture_window(list(reversed(results)))
    assert capture_window(results) == (pytest.approx(0.4), pytest.approx(-0.2))


def test_capture_window_takes_the_last_change_of_a_ragged_edge():
    results = [(-0.3, False), (0.0, True), (0.2, False), (0.5, True), (0.8, True)]
    setup, hold = capture_window(results)
    assert setup == pytest.approx(0.5)
    assert hold == pytest.approx(0.3)


def test_capture_window_refuses_a_sweep_that_never_crosses():
    with pytest.raises(SimulationError):
        capture_window([(offset, True) for offset in (-0.3, 0.0, 0.5)])
    with pytest.raises(SimulationError):
        capture_window([(offset, False) for offset in (-0.3, 0.0, 0.5)])
    with pytest.raises(SimulationError):
        capture_window([])


def test_schedule_runs_each_offset_both_ways_and_we_falls_first():
    cycles = timing_schedule()
    judged = [cycle for cycle in cycles if cycle["role"] == "judged"]
    assert len(judged) == 2 * len(OFFSETS) + 2 * len(WE_OFFSETS)
    edges = [cycle["edge"] for cycle in cycles]
    assert edges == sorted(edges)
    we = [cycle for cycle in judged if cycle["sweep"] == "we"]
    assert we[0]["rising"] is False
    others = [cycle for cycle in judged if cycle["sweep"] != "we"]
    assert others[0]["rising"] is True
    assert [c["rising"] for c in others[:4]] == [True, False, True, False]
    assert sorted({c["offset"] for c in we if c["rising"]}) == WE_OFFSETS
    assert sorted({c["offset"] for c in we if not c["rising"]}) == WE_OFFSETS


def test_we_sweep_reaches_past_the_data_registers_setup():
    # at ss the register took a word with we 1.21 ns ahead and missed it at
    # 0.93 ns, so the sweep must lead by well over 1.21 ns
    assert max(WE_OFFSETS) >= 2.0e-9
    assert min(WE_OFFSETS) == min(OFFSETS)


def test_each_judged_write_of_we_follows_a_write_of_another_word():
    cycles = timing_schedule()
    for index, cycle in enumerate(cycles):
        if cycle["sweep"] != "we" or cycle["role"] != "judged":
            continue
        # every bit of the register changes, so each flop is judged
        assert cycle["word"] ^ cycle["held"] == 0xFFFF
        before = [c["role"] for c in cycles[index - 2:index]]
        assert before == (["write", "read"] if cycle["rising"] else ["judged", "write"])
        assert cycles[index - 1]["word"] == cycle["held"]
    words = [c["word"] for c in cycles if c["sweep"] == "we" and c["role"] == "judged" and c["rising"]]
    assert words[0] != words[1]


def test_expected_values_of_the_we_sweep():
    rise = {"sweep": "we", "role": "judged", "rising": True, "offset": 1e-9, "word": 0x5555, "held": 0xAAAA}
    fall = dict(rise, rising=False)
    # we rising lets the register take the word, we falling keeps the held one
    assert expected_new(rise)["we"] is True and expected_new(fall)["we"] is False
    assert expected_new(rise)["d0"] is True and expected_new(rise)["d1"] is False
    assert expected_new(fall)["d0"] is False and expected_new(fall)["d1"] is True
    assert len(expected_new(rise)) == 17
    other = {"sweep": "cen, a, d", "role": "judged", "rising": False, "offset": 0.0}
    assert set(expected_new(other).values()) == {False} and "cen" in expected_new(other)


def _level(points, time):
    level = points[0][1]
    for when, new in points:
        if when <= time:
            level = new
    return level


def test_we_sweep_levels_at_each_edge():
    cycles = timing_schedule()
    levels = input_levels(cycles, 1.8)
    for cycle in cycles:
        if cycle["sweep"] != "we":
            continue
        edge = cycle["edge"]
        for c in (0, 1, 15):
            # d is at the cycle's word from D_LEAD before the edge to after it
            want = 1.8 if cycle["word"] >> c & 1 else 0.0
            assert _level(levels[f"d{c}"], edge - D_LEAD + 0.01e-9) == want
            assert _level(levels[f"d{c}"], edge + 1e-9) == want
        if cycle["role"] == "write":
            assert _level(levels["we"], edge - 3e-9) == 1.8 == _level(levels["we"], edge + 1e-9)
        if cycle["role"] == "read":
            assert _level(levels["we"], edge - 5e-9) == 0.0 == _level(levels["we"], edge + 5e-9)
        if cycle["role"] == "judged":
            move = edge - cycle["offset"]
            before, after = (0.0, 1.8) if cycle["rising"] else (1.8, 0.0)
            assert _level(levels["we"], move - 0.01e-9) == before
            assert _level(levels["we"], move + 0.01e-9) == after


class _Corner:
    vdd = 1.8

    def header(self):
        return "* corner header"


def _steps(deck, source):
    """(time, level) of each change of a pwl source of the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(n) for n in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    return [(points[k][0], points[k + 1][1]) for k in range(1, len(points) - 1, 2)]


def test_deck_sets_a_code_before_the_first_sweep():
    # after rst_n the trim passes cen only once a code is set, so code_load
    # must be high at a clock edge after reset and low again before the sweeps
    deck = input_timing_deck(_Corner())
    clock = _steps(deck, "Vclk")
    load = _steps(deck, "Vload")
    reset = _steps(deck, "Vrst")
    assert clock[0] == (CODE_LOAD_EDGE, 1.8)
    assert reset[0][0] < load[0][0] < CODE_LOAD_EDGE < load[1][0] < TIMING_FIRST
    assert load[0][1] == 1.8 and load[1][1] == 0.0
    assert clock[2][0] == pytest.approx(TIMING_FIRST)
    assert "Rload" not in deck


def test_pace_covers_the_code_load_edge_in_small_steps():
    deck = input_timing_deck(_Corner())
    line = next(line for line in deck.splitlines() if line.startswith("Vpace "))
    numbers = [float(n) for n in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times = numbers[2::2]
    gaps = [b - a for a, b in zip(times, times[1:])]
    assert times[0] < CODE_LOAD_EDGE < CODE_LOAD_EDGE + 2e-9 < times[-1] < TIMING_FIRST
    assert max(gaps) <= 0.05e-9 * 1.001 and min(gaps) > 0


def _ideal_waves(we_flop_setup, register_setup, other_setup, garble=None):
    """Waves of an ideal bench at 1.8 V: sources as scheduled with 1 ps
    edges, and flops that see an input's new level where it moved at least
    their setup ahead of the edge, and change 0.3 ns after each edge.
    garble turns d0_q over after the edge of cycle number garble."""
    vdd = 1.8
    cycles = timing_schedule()
    levels = input_levels(cycles, vdd)
    flops = {pin: [(0.0, vdd if pin == "we" else 0.0)] for pin in ["we"] + [f"d{c}" for c in range(16)]}
    flops.update({pin: [(0.0, 0.0)] for pin in ["cen", "a0", "a1", "a2", "a3"]})
    state = {pin: points[0][1] > 0 for pin, points in flops.items()}
    for index, cycle in enumerate(cycles):
        if cycle["sweep"] != "we":
            # cen, a and d take their new level when they move in time
            seen = cycle["rising"] if cycle["offset"] >= other_setup else not cycle["rising"]
            state.update({pin: seen for pin in state if pin != "we"})
        else:
            # the we flop takes we as it stands at the edge, and the data
            # flops take the word only where their enable, we, stands high
            moved = cycle["role"] == "judged"
            we_at_flop = cycle["rising"] if moved and cycle["offset"] >= we_flop_setup else (
                not cycle["rising"] if moved else cycle["role"] == "write")
            we_at_register = cycle["rising"] if moved and cycle["offset"] >= register_setup else (
                not cycle["rising"] if moved else cycle["role"] == "write")
            state["we"] = we_at_flop
            if we_at_register:
                state.update({f"d{c}": bit(cycle["word"], c) for c in range(16)})
        if index == garble:
            state["d0"] = not state["d0"]
        for pin in flops:
            flops[pin].append((cycle["edge"] + 0.3e-9, vdd if state[pin] else 0.0))
    clock = [(0.0, 0.0)]
    for cycle in cycles:
        clock += [(cycle["edge"], vdd), (cycle["edge"] + 5e-9, 0.0)]
    sources = {"clk": clock, "cen": levels["cen"], "we": levels["we"],
               **{CAPTURED[pin]: points for pin, points in flops.items()}}
    times = sorted({0.0, cycles[-1]["edge"] + 10e-9} | {t for points in sources.values() for t, _ in points[1:]}
                   | {t + 1e-12 for points in sources.values() for t, _ in points[1:]})
    waves = {}
    for name, points in sources.items():
        steps = sorted(points)
        wave, k, level = [], 0, steps[0][1]
        for t in times:
            while k < len(steps) and steps[k][0] < t - 0.5e-12:
                level = steps[k][1]
                k += 1
            wave.append(level)
        waves[name] = wave
    return times, waves


def test_judge_known_answer_takes_the_data_register():
    # the register needs 0.90 ns, the we flop 0.70 ns and cen, a, d 0.30 ns;
    # each setup lands on the first lead of the grid at or above it, and the
    # hold is the we flop's, which stays old only up to 0.65 ns
    times, waves = _ideal_waves(0.70e-9, 0.90e-9, 0.30e-9)
    figures = judge(times, waves, 1.8)
    assert figures["setup_we_ns"] == pytest.approx(0.90, abs=0.002)
    assert figures["hold_we_ns"] == pytest.approx(-0.65, abs=0.002)
    assert figures["setup_cen_a_d_ns"] == pytest.approx(0.30, abs=0.002)
    assert figures["hold_cen_a_d_ns"] == pytest.approx(-0.25, abs=0.002)
    assert figures["t_setup_ns"] == pytest.approx(0.90, abs=0.002)
    # the other order: a we flop slower than the register sets the figure
    times, waves = _ideal_waves(1.20e-9, 0.60e-9, 0.30e-9)
    assert judge(times, waves, 1.8)["setup_we_ns"] == pytest.approx(1.20, abs=0.002)


def test_judge_refuses_a_register_that_lost_its_word():
    cycles = timing_schedule()
    first = next(index for index, c in enumerate(cycles) if c["sweep"] == "we" and c["role"] == "judged")
    assert cycles[first - 1]["role"] == "write"
    times, waves = _ideal_waves(0.70e-9, 0.90e-9, 0.30e-9, garble=first - 1)
    with pytest.raises(SimulationError, match="did not hold the written word"):
        judge(times, waves, 1.8)


def test_judge_refuses_a_register_that_never_takes_the_word():
    times, waves = _ideal_waves(0.70e-9, 5e-9, 0.30e-9)
    with pytest.raises(SimulationError, match="largest lead did not capture"):
        judge(times, waves, 1.8)
