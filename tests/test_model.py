import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pgmeasure.model import (FRONT_EDGES, capacitance, crossing, error_percent, front_end_delays, latch_fit,
                             run_model)
from pgmeasure.spice import SimulationError
from pgmeasure.verilog import MODEL_SOURCES, TRIM_SOURCES, run_icarus, write_parameters

CASES = Path(__file__).resolve().parent / "cases"


def ramp(times, start, rise, low, high):
    return [low if t <= start else high if t >= start + rise else low + (high - low) * (t - start) / rise
            for t in times]


def test_crossing_is_interpolated_and_directional():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, False) == pytest.approx(2.5)
    with pytest.raises(SimulationError):
        crossing(times, values, 0.5, True, after=1.0)


def test_front_end_delays_known_answer():
    times = [i * 10e-12 for i in range(3000)]
    edge = FRONT_EDGES[1]
    clock = ramp(times, edge, 100e-12, 0.0, 1.8)
    word_line = ramp(times, edge + 1.5e-9, 200e-12, 0.0, 1.2)
    sae = ramp(times, edge + 2.5e-9, 100e-12, 0.0, 1.8)
    clk_wl, wl_sae = front_end_delays(times, clock, word_line, sae, 1.8, 1.2)
    assert clk_wl == pytest.approx(1.55, abs=0.01)
    assert wl_sae == pytest.approx(0.95, abs=0.01)


def test_front_end_delays_refuse_sae_before_the_word_line():
    times = [i * 10e-12 for i in range(3000)]
    edge = FRONT_EDGES[1]
    clock = ramp(times, edge, 100e-12, 0.0, 1.8)
    word_line = ramp(times, edge + 2.5e-9, 200e-12, 0.0, 1.2)
    sae = ramp(times, edge + 1.5e-9, 100e-12, 0.0, 1.8)
    with pytest.raises(SimulationError):
        front_end_delays(times, clock, word_line, sae, 1.8, 1.2)


def test_capacitance_known_answer():
    # 3 uA into 50 fF falls 60 mV a nanosecond
    times = [i * 0.1e-9 for i in range(40)]
    volts = [1.8 - 0.06 * max(0.0, t - 0.1e-9) / 1e-9 for t in times]
    assert capacitance(times, volts) == pytest.approx(50e-15, rel=1e-3)
    assert capacitance(times, volts, current=6e-6) == pytest.approx(100e-15, rel=1e-3)
    with pytest.raises(SimulationError):
        capacitance(times, [1.8] * len(times))


def test_latch_fit_known_answer_and_order():
    t_small, tau = latch_fit(0.5 + 0.1 * math.log(10), 0.5, 0.1, 1.0)
    assert t_small == pytest.approx(0.5 + 0.1 * math.log(10))
    assert tau == pytest.approx(0.1)
    with pytest.raises(SimulationError):
        latch_fit(0.5, 0.7, 0.1, 1.0)
    with pytest.raises(SimulationError):
        latch_fit(0.7, 0.5, 1.0, 0.1)


def test_error_percent_both_orders():
    assert error_percent(4.6, 4.0) == pytest.approx(15.0)
    assert error_percent(3.4, 4.0) == pytest.approx(15.0)
    assert error_percent(4.0, 3.4) == pytest.approx(100 * 0.6 / 3.4)
    with pytest.raises(SimulationError):
        error_percent(4.0, 0.0)


PARAMETERS = {"vdd_param_v": 1.8, "vref_param_v": 1.2, "vwl_fall_v_per_cycle": 0.01,
              "vwl_rise_v_per_cycle": 0.01, "t_clk_wl_ns": 1.5, "t_wl_sae_ns": 1.0, "i_read_ua": 60.0,
              "c_bitline_ff": 100.0, "t_latch_ns": 0.6, "dv_latch_ref_mv": 100.0, "tau_latch_ns": 0.1,
              "offset_mean_mv": 1.0, "offset_sigma_mv": 20.0, "sense_sigmas": 6.0, "snm_mean_mv": 120.0,
              "snm_sigma_mv": 20.0, "writability_mv": 300.0, "retention_na": 12.5}
TABLES = {"vwl_code_v": [1.1 + 0.015 * c for c in range(32)], "write0_v": [1.2] * 256, "write1_v": [1.2] * 256}


def test_model_read_is_built_from_its_parts(tmp_path):
    figures = run_model(PARAMETERS, TABLES, 10, 1.8, 1.2, tmp_path)
    # 60 uA for 1 ns into 100 fF is 0.6 V; the latch then takes 0.6 + 0.1 ln(0.1 / 0.6) ns
    assert figures["dv_sae_mv"] == pytest.approx(600, rel=1e-6)
    expected = 1.5 + 1.0 + 0.6 + 0.1 * math.log(0.1 / 0.6)
    assert figures["access_ns"] == pytest.approx(expected, abs=0.002)
    assert figures["access_equation_ns"] == pytest.approx(expected, rel=1e-6)
    assert figures["t_develop_ns"] == pytest.approx(100 * 0.121 / 60, rel=1e-5)
    assert figures["sense_margin_sigmas"] == pytest.approx((600 - 1) / 20, rel=1e-5)
    assert figures["retention_na"] == pytest.approx(12.5)
    assert figures["read_errors"] == 0 and figures["reads"] == 5
    assert figures["vwl_v"] == pytest.approx(1.25, abs=1e-9)
    # SNM at 6 sigma of its mean: the normal tail at 6
    assert figures["read_pfail_aged"] == pytest.approx(9.866e-10, rel=1e-3)


def test_model_reads_unknown_below_the_sense_difference(tmp_path):
    weak = dict(PARAMETERS, i_read_ua=10.0)
    figures = run_model(weak, TABLES, 10, 1.8, 1.2, tmp_path)
    assert figures["read_errors"] == figures["reads"]


def test_model_word_line_follows_vref(tmp_path):
    figures = run_model(PARAMETERS, TABLES, 10, 1.8, 1.32, tmp_path)
    # underdrive (1.8 - 1.25) scaled by 1.32 / 1.2
    assert figures["vwl_v"] == pytest.approx(1.8 - 0.55 * 1.1, abs=1e-9)


def run_bench_on(path, tmp_path):
    return run_icarus(TRIM_SOURCES + MODEL_SOURCES + [Path(__file__).resolve().parent.parent /
                                                       "benches/model/model_bench.sv"],
                      "model_bench", tmp_path, "model_bench",
                      plusargs=[f"+params={path}", "+code=10", "+vdd=1.8", "+vref=1.2"])


def test_model_refuses_an_unknown_parameter(tmp_path):
    path = write_parameters(tmp_path / "parameters.txt", dict(PARAMETERS, t_clk_wordline_ns=1.0), TABLES)
    with pytest.raises(SimulationError):
        run_bench_on(path, tmp_path)


def test_model_refuses_a_garbled_file(tmp_path):
    path = CASES / "model_parameters_garbled.txt"
    with pytest.raises(SimulationError):
        run_bench_on(path, tmp_path)


def test_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        run_bench_on(tmp_path / "none.txt", tmp_path)


def test_parameters_refuse_a_non_finite_value(tmp_path):
    with pytest.raises(SimulationError):
        write_parameters(tmp_path / "p.txt", {"i_read_ua": float("nan")})
