import pytest

import re

from pgmeasure.input_timing import (CODE_LOAD_EDGE, OFFSETS, SWEEPS, TIMING_FIRST, capture_window,
                                     input_timing_deck, timing_schedule)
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
    assert len(cycles) == len(SWEEPS) * len(OFFSETS) * 2
    edges = [cycle["edge"] for cycle in cycles]
    assert edges == sorted(edges)
    we = [cycle for cycle in cycles if cycle["sweep"] == "we"]
    assert we[0]["rising"] is False
    others = [cycle for cycle in cycles if cycle["sweep"] != "we"]
    assert others[0]["rising"] is True
    assert [c["rising"] for c in others[:4]] == [True, False, True, False]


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
