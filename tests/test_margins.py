import numpy as np
import pytest

from pgmeasure.margins import WriteFailure, butterfly_lobes, read_snm, write_trip
from pgmeasure.spice import SimulationError

VDD = 1.8


def step_inverter(threshold, low=0.0, high=VDD, points=721, width=0.002):
    """Steep inverter switching at threshold, sampled on a rising input."""
    inputs = np.linspace(0, VDD, points)
    outputs = np.interp(inputs, [0, threshold - width, threshold + width, VDD], [high, high, low, low])
    return inputs, outputs


def halves(left_threshold, right_threshold):
    qb_in, q_out = step_inverter(left_threshold)
    q_in, qb_out = step_inverter(right_threshold)
    return (qb_in, q_out), (q_in, qb_out)


def test_symmetric_pair_gives_half_supply():
    left, right = halves(0.9, 0.9)
    lobe_q0, lobe_q1 = butterfly_lobes(left, right)
    assert lobe_q0 == pytest.approx(0.9, abs=0.005)
    assert lobe_q1 == pytest.approx(0.9, abs=0.005)


def test_skewed_pair_known_lobes():
    # the q=0 lobe spans q up to the right trip and qb down to the left trip
    left, right = halves(0.7, 0.8)
    lobe_q0, lobe_q1 = butterfly_lobes(left, right)
    assert lobe_q0 == pytest.approx(min(0.8, VDD - 0.7), abs=0.005)
    assert lobe_q1 == pytest.approx(min(VDD - 0.8, 0.7), abs=0.005)
    assert read_snm(left, right) == pytest.approx(0.7, abs=0.005)


def test_smaller_lobe_in_either_position():
    small_q1 = halves(0.7, 0.8)
    small_q0 = halves(1.1, 1.0)
    assert butterfly_lobes(*small_q1)[1] < butterfly_lobes(*small_q1)[0]
    assert butterfly_lobes(*small_q0)[0] < butterfly_lobes(*small_q0)[1]
    assert read_snm(*small_q1) == pytest.approx(0.7, abs=0.005)
    assert read_snm(*small_q0) == pytest.approx(0.7, abs=0.005)


def test_read_disturbed_low_level():
    # low output raised to 0.3 V by the access device shrinks the lobe to the trip minus that level
    qb_in, q_out = step_inverter(0.9, low=0.3)
    q_in, qb_out = step_inverter(0.9, low=0.3)
    assert read_snm((qb_in, q_out), (q_in, qb_out)) == pytest.approx(0.6, abs=0.005)


def test_collapsed_lobe_reads_zero():
    # the right half never leaves its high output, so only the q=0 state exists
    qb_in, q_out = step_inverter(0.9)
    q_in = np.linspace(0, VDD, 721)
    qb_out = VDD - 0.1 * q_in
    lobe_q0, lobe_q1 = butterfly_lobes((qb_in, q_out), (q_in, qb_out))
    assert lobe_q1 == 0.0
    assert lobe_q0 > 0.5


def test_butterfly_rejects_bad_input():
    left, right = halves(0.9, 0.9)
    with pytest.raises(SimulationError):
        butterfly_lobes((left[0][:10], left[1][:10]), right)
    with pytest.raises(SimulationError):
        butterfly_lobes((left[0], left[1][:-1]), right)
    garbled = left[1].copy()
    garbled[100] = np.nan
    with pytest.raises(SimulationError):
        butterfly_lobes((left[0], garbled), right)
    with pytest.raises(SimulationError):
        butterfly_lobes((left[0][::-1], left[1]), right)
    with pytest.raises(SimulationError):
        butterfly_lobes((left[0], left[0]), right)


def write_sweep(trip):
    bitline = np.linspace(VDD, 0, 901)
    falling = np.where(bitline > trip, VDD - 0.2 * (VDD - bitline), 0.05)
    rising = np.where(bitline > trip, 0.05, VDD)
    return bitline, falling, rising


def test_write_trip_known_answer():
    assert write_trip(*write_sweep(0.3)) == pytest.approx(0.3, abs=0.003)
    assert write_trip(*write_sweep(0.6)) == pytest.approx(0.6, abs=0.003)


def test_write_trip_direction_matters():
    bitline, falling, rising = write_sweep(0.3)
    with pytest.raises(SimulationError):
        write_trip(bitline, rising, falling)
    with pytest.raises(SimulationError):
        write_trip(bitline[::-1], falling[::-1], rising[::-1])


def test_write_trip_no_flip_fails():
    bitline, falling, rising = write_sweep(-1.0)
    with pytest.raises(WriteFailure):
        write_trip(bitline, falling, rising)


def test_write_trip_rejects_bad_input():
    bitline, falling, rising = write_sweep(0.3)
    with pytest.raises(SimulationError):
        write_trip(bitline[:5], falling[:5], rising[:5])
    with pytest.raises(SimulationError):
        write_trip(bitline, falling[:-1], rising)
    garbled = falling.copy()
    garbled[3] = np.inf
    with pytest.raises(SimulationError):
        write_trip(bitline, garbled, rising)
