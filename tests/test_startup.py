import math

import pytest

from pgmeasure.regulator import settle_time
from pgmeasure.spice import SimulationError
from pgmeasure.startup import crossing_time, slowest


def test_crossing_time():
    times = [0, 1e-9, 2e-9, 3e-9]
    assert crossing_time(times, [0, 0, 1.8, 1.8], 0.9) == pytest.approx(1.5e-9)
    assert crossing_time(times, [0, 1.2, 1.8, 1.8], 0.9) == pytest.approx(0.75e-9)
    with pytest.raises(SimulationError):
        crossing_time(times, [1.8, 1.8, 0, 0], 0.9)
    with pytest.raises(SimulationError):
        crossing_time(times, [0, 1.8, 1.8], 0.9)


def test_startup_settle_to_one_percent():
    # enable at 0.5 us, a 1 us dead time, then a first-order rise with tau = 0.8 us to 1.59 V
    step = 2e-9
    times = [index * step for index in range(int(10e-6 / step) + 1)]
    vwl = [0 if t < 1.5e-6 else 1.59 * (1 - math.exp(-(t - 1.5e-6) / 0.8e-6)) for t in times]
    enable = [0 if t < 0.5e-6 else 1.8 for t in times]
    start = crossing_time(times, enable, 0.9)
    seconds = settle_time(times, vwl, start, 1.59, 0.0159)
    assert seconds == pytest.approx(1e-6 + 0.8e-6 * math.log(100), rel=0.01)


def test_slowest_in_both_orders():
    assert slowest({0: 2.7e-6, 31: 3.4e-6}) == (31, 3.4e-6)
    assert slowest({31: 3.4e-6, 0: 2.7e-6}) == (31, 3.4e-6)
    assert slowest({0: 5.2e-6, 31: 3.4e-6}) == (0, 5.2e-6)
    with pytest.raises(SimulationError):
        slowest({})
