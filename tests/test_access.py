import math
import re
from pathlib import Path

import pytest

from pgmeasure import access, offset
from pgmeasure.access import (WAVES, access_deck, access_figures, check_pulses, crossings, lowest,
                              read_waves, required_difference, sense_margin, value_at)
from pgmeasure.offset import (bisect_flips, chi2_quantile, decision_of, offset_deck, offset_stats,
                              sense_target, sigma_upper, skew_of)
from pgmeasure.spice import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
VWL = 1.4
NS = 1e-9


class FakeCorner:
    vdd = VDD
    params = {"dvt_pd_aged": 0.052, "dvt_pu_aged": 0.1, "vref": 1.2}


def fake_decide(offsets, calls=None):
    def decide(differences):
        if calls is not None:
            calls.append(list(differences))
        return [d > o for d, o in zip(differences, offsets)]
    return decide


# bisection

def test_bisection_finds_each_offset():
    offsets = [0.012, -0.020, 0.035, -0.001]
    flips = bisect_flips(fake_decide(offsets), len(offsets), steps=12)
    for flip, offset in zip(flips, offsets):
        assert flip == pytest.approx(offset, abs=0.1e-3)


def test_bisection_runs_bounded_steps():
    calls = []
    bisect_flips(fake_decide([0.01, -0.01], calls), 2, steps=5)
    assert len(calls) == 2 + 5


def test_inverted_decision_fails_the_bracket():
    def inverted(differences):
        return [d < 0.0 for d in differences]
    with pytest.raises(SimulationError):
        bisect_flips(inverted, 3)


def test_offset_outside_bracket_fails():
    with pytest.raises(SimulationError):
        bisect_flips(fake_decide([0.35, 0.0]), 2)


def test_undecided_copy_stops_at_its_middle():
    def decide(differences):
        return [None if abs(d) < 1e-12 else d > 0 for d in differences]
    flips = bisect_flips(decide, 1, low=-0.04, high=0.04, steps=6)
    assert flips == [0.0]


def test_undecided_at_bracket_fails():
    with pytest.raises(SimulationError):
        bisect_flips(lambda ds: [None for _ in ds], 2)


def test_decision_thresholds():
    assert decision_of(1.79, 1.8) is True
    assert decision_of(0.01, 1.8) is False
    assert decision_of(0.9, 1.8) is None


# statistics

def test_offset_stats_known_answer():
    mean, sigma = offset_stats([1e-3, 2e-3, 3e-3, 4e-3])
    assert mean == pytest.approx(2.5e-3)
    assert sigma == pytest.approx(math.sqrt(5 / 3) * 1e-3)


@pytest.mark.parametrize("flips", [[1e-3], [], [1e-3, float("nan")]])
def test_offset_stats_rejects_bad_input(flips):
    with pytest.raises(SimulationError):
        offset_stats(flips)


def test_chi2_quantiles_known_answers():
    assert chi2_quantile(0.025, 23) == pytest.approx(11.689, abs=1e-3)
    assert chi2_quantile(0.975, 23) == pytest.approx(38.076, abs=1e-3)
    assert chi2_quantile(0.5, 1) == pytest.approx(0.4549, abs=1e-4)


def test_sigma_upper_bound_of_24_copies():
    assert sigma_upper(0.010, 24) == pytest.approx(0.014028, abs=2e-6)
    assert sigma_upper(0.010, 100) < sigma_upper(0.010, 24)
    with pytest.raises(SimulationError):
        sigma_upper(0.010, 1)


def test_sense_target_takes_the_worse_history_in_either_order():
    worse = (-0.004, 0.010, 0.014)
    better = (0.001, 0.009, 0.012)
    assert sense_target({0: worse, 1: better}) == pytest.approx(0.004 + 6 * 0.014)
    assert sense_target({0: better, 1: worse}) == pytest.approx(0.004 + 6 * 0.014)


def test_sense_target_adds_the_drift_whole_of_either_sign():
    histories = {0: (-0.004, 0.010, 0.014), 1: (0.001, 0.009, 0.012)}
    assert sense_target(histories, 0.003) == pytest.approx(0.004 + 6 * 0.014 + 0.003)
    assert sense_target(histories, -0.003) == pytest.approx(0.004 + 6 * 0.014 + 0.003)


def test_offset_deck_loads_each_input_with_the_bitline():
    deck = offset_deck("* header", "* netlist", [0.01], 1.8, 0, "sense_amp_aged")
    assert "Cbl0 bl0 0 1.5e-14" in deck and "Cblb0 blb0 0 1.5e-14" in deck
    assert "Xsa0 bl0 blb0 sae0 dout0 vdd 0 sense_amp_aged" in deck


def test_offset_deck_drives_sae_as_the_macro_in_groups_of_sixteen():
    deck = offset_deck("* header", "* netlist", [0.0] * 20, 1.8)
    lines = deck.splitlines()
    for group, count in ((0, 16), (1, 4)):
        assert sum(1 for line in lines if re.match(r"Xsa\d", line) and f" sae{group} " in line) == count
        assert f"Xsae{group} sense_tap{group} sae{group} armed 0 0 vdd vdd sae{group} sky130_fd_sc_hd__o21a_4" in lines
        assert f"Xchain{group} sense_source 0 0 vdd vdd sense_tap{group} sky130_fd_sc_hd__clkdlybuf4s50_1" in lines
        assert f".meas tran sae_low{group} when v(sae{group})=0.18 rise=1" in lines
        assert f".meas tran sae_high{group} when v(sae{group})=1.62 rise=1" in lines
    assert not any("sae2" in line for line in lines)
    # armed is low at the operating point, so the gate's hold starts cleared
    armed = next(line for line in lines if line.startswith("Varmed"))
    assert armed.startswith("Varmed armed 0 pwl(0 0 ")


def test_sae_rise_is_the_slowest_group():
    fast = {"low": 2.0e-9, "high": 2.4e-9}
    slow = {"low": 1.9e-9, "high": 2.5e-9}

    def values(first, second):
        return {f"sae_{level}{group}": edge[level] for group, edge in enumerate((first, second))
                for level in ("low", "high")}
    assert offset.sae_rise(values(fast, slow), 2) == pytest.approx(0.6e-9)
    assert offset.sae_rise(values(slow, fast), 2) == pytest.approx(0.6e-9)
    # swapped levels give a fall
    with pytest.raises(SimulationError):
        offset.sae_rise({"sae_low0": 2.4e-9, "sae_high0": 2.0e-9}, 1)
    with pytest.raises(SimulationError):
        offset.sae_rise({"sae_low0": float("nan"), "sae_high0": 2.0e-9}, 1)
    with pytest.raises(SimulationError):
        offset.sae_rise({}, 0)


def test_rise_time_from_low_to_high_level():
    ramp = ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.8, 1.8, 0.0])
    assert access.rise_time(ramp, 0.18, 1.62, 0.0, 4.0) == pytest.approx(0.8)
    # a fall is no rise
    with pytest.raises(SimulationError):
        access.rise_time(ramp, 0.18, 1.62, 2.5, 4.0)
    with pytest.raises(SimulationError):
        access.rise_time(ramp, 1.62, 0.18, 0.0, 4.0)
    # a rise that stops short of the high level
    short = ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0])
    with pytest.raises(SimulationError):
        access.rise_time(short, 0.18, 1.62, 0.0, 2.0)


def test_sense_target_needs_both_histories():
    with pytest.raises(SimulationError):
        sense_target({0: (0.0, 0.01, 0.014)})


def test_skew_with_the_mean_opposes_each_bit_by_the_target():
    # a flip point at +4 mV already works against a read of 1
    assert skew_of(0.100, 0.004, 1) == pytest.approx(0.096)
    assert skew_of(0.100, 0.004, 0) == pytest.approx(-0.104)
    assert skew_of(0.100, -0.004, 1) == pytest.approx(0.104)
    assert skew_of(0.100, -0.004, 0) == pytest.approx(-0.096)


@pytest.mark.parametrize("target, mean, bit", [(0.003, 0.004, 1), (0.1, 0.0, 2)])
def test_skew_rejects_bad_input(target, mean, bit):
    with pytest.raises(SimulationError):
        skew_of(target, mean, bit)


# sense budget

HISTORIES = {0: (0.001, 0.015, 0.021), 1: (-0.003, 0.015, 0.022)}


def test_sense_margin_known_answer():
    # 0.2 less 0.01 of kickback, less |mean| 3 mV, over 22 mV
    assert sense_margin(0.2, 0.01, HISTORIES) == pytest.approx((0.19 - 0.003) / 0.022)
    # a drift of either sign is taken off whole
    assert sense_margin(0.2, 0.01, HISTORIES, -0.005) == pytest.approx((0.185 - 0.003) / 0.022)
    assert sense_margin(0.2, 0.01, HISTORIES, 0.005) == pytest.approx((0.185 - 0.003) / 0.022)


def test_sense_margin_takes_the_worse_history_in_either_order():
    swapped = {0: HISTORIES[1], 1: HISTORIES[0]}
    assert sense_margin(0.26, 0.01, swapped) == pytest.approx(sense_margin(0.26, 0.01, HISTORIES))
    assert sense_margin(0.26, 0.0, HISTORIES) > sense_margin(0.26, 0.01, HISTORIES)


def test_required_difference_meets_six_sigmas_exactly():
    needed = required_difference(0.01, HISTORIES, 0.004)
    assert needed == pytest.approx(0.003 + 6 * 0.022 + 0.01 + 0.004)
    assert sense_margin(needed, 0.01, HISTORIES, 0.004) == pytest.approx(6.0)


def test_sense_margin_rejects_bad_input():
    with pytest.raises(SimulationError):
        sense_margin(0.0, 0.0, HISTORIES)
    with pytest.raises(SimulationError):
        sense_margin(0.2, 0.0, {1: HISTORIES[1]})


# waveforms

def wave(points, stop=access.STOP):
    times = [0.0] + [t * NS for t, v in points] + [stop]
    values = [points[0][1]] + [v for t, v in points] + [points[-1][1]]
    return times, values


def read_waves_case():
    low = wave([(1, 0.0)])
    waves = {name: low for name in WAVES}
    waves["clk"] = wave([(1, 0), (1.1, VDD), (11, VDD), (11.1, 0), (21, 0), (21.1, VDD), (31, VDD), (31.1, 0),
                         (41, 0), (41.1, VDD)])
    # a write of row 0, then the read of row 15
    waves["wl0"] = wave([(2.5, 0), (2.6, VWL), (11.0, VWL), (11.1, 0)])
    waves["wen"] = wave([(2.5, 0), (2.6, VDD), (12.0, VDD), (12.1, 0)])
    waves["wl15"] = wave([(22.5, 0), (22.6, VWL), (24.5, VWL), (24.6, 0)])
    waves["sae"] = wave([(23.5, 0), (23.6, VDD), (32.0, VDD), (32.1, 0)])
    for column in range(access.COLUMNS):
        waves[f"sl{column}"] = wave([(23.8, 0), (23.9, VDD), (32.0, VDD), (32.1, 0)])
        waves[f"dout{column}"] = wave([(24.0, VDD), (24.1, 0)])
        waves[f"bl{column}"] = wave([(22.5, VDD), (23.5, 1.5), (24.5, 1.4), (33.0, 1.4), (33.1, VDD)])
        waves[f"blb{column}"] = wave([(23.55, VDD), (23.65, 1.7), (24.5, 1.75), (33.0, 1.75), (33.1, VDD)])
        waves[f"high{column}"] = wave([(22.6, VDD), (23.0, 1.75), (24.6, VDD)])
    return waves


def test_crossings_interpolate_each_direction():
    ramp = ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0])
    assert crossings(ramp, 0.25, True) == [pytest.approx(0.25)]
    assert crossings(ramp, 0.25, False) == [pytest.approx(2.75)]
    assert value_at(ramp, 2.5) == pytest.approx(0.5)
    assert lowest(ramp, 0.5, 2.9) == pytest.approx(0.1)


def test_figures_known_answer():
    figures = access_figures(read_waves_case(), VDD, VWL)
    assert figures["clk_to_wl_ns"] == pytest.approx(1.5)
    assert figures["clk_to_sae_ns"] == pytest.approx(2.5)
    assert figures["sae_rise_ns"] == pytest.approx(0.08)
    assert figures["clk_to_out_ns"] == pytest.approx(3.0)
    assert figures["wl_open_ns"] == pytest.approx(2.0)
    assert figures["kickback_mv"] == pytest.approx(100.0)
    assert figures["cell_dip_mv"] == pytest.approx(50.0)
    column = figures["columns"][7]
    assert column["sae_dv_mv"] == pytest.approx(305.0)
    assert column["kick_diff_mv"] == pytest.approx(90.0)


def test_figures_take_the_slowest_and_worst_column():
    waves = read_waves_case()
    waves["dout3"] = wave([(25.0, VDD), (25.1, 0)])
    waves["high9"] = wave([(22.6, VDD), (23.0, 1.6), (24.6, VDD)])
    waves["blb12"] = wave([(23.55, VDD), (23.65, 1.7), (24.0, 1.65), (24.5, 1.75), (33.0, 1.75), (33.1, VDD)])
    figures = access_figures(waves, VDD, VWL)
    assert figures["clk_to_out_ns"] == pytest.approx(4.0)
    assert figures["cell_dip_mv"] == pytest.approx(200.0)
    assert figures["kickback_mv"] == pytest.approx(150.0)
    assert figures["columns"][3]["clk_to_out_ns"] == pytest.approx(4.0)
    assert figures["columns"][0]["clk_to_out_ns"] == pytest.approx(3.0)


def test_second_word_line_pulse_fails():
    waves = read_waves_case()
    waves["wl15"] = wave([(22.5, 0), (22.6, VWL), (24.5, VWL), (24.6, 0), (27.0, 0), (27.1, VWL), (28.0, VWL),
                          (28.1, 0)])
    with pytest.raises(SimulationError, match="word line 15"):
        check_pulses(waves, VDD, VWL)


def test_sae_in_the_write_fails():
    waves = read_waves_case()
    waves["sae"] = wave([(3.0, 0), (3.1, VDD), (12.0, VDD), (12.1, 0), (23.5, 0), (23.6, VDD), (32.0, VDD),
                         (32.1, 0)])
    with pytest.raises(SimulationError, match="cycle 0: sae"):
        check_pulses(waves, VDD, VWL)


def test_wen_in_the_read_fails():
    waves = read_waves_case()
    waves["wen"] = wave([(2.5, 0), (2.6, VDD), (12.0, VDD), (12.1, 0), (21.1, 0), (21.2, 0.3), (21.4, 0)])
    with pytest.raises(SimulationError, match="wen"):
        check_pulses(waves, VDD, VWL)


def test_read_cell_that_flips_fails():
    waves = read_waves_case()
    waves["high4"] = wave([(22.6, VDD), (23.0, 1.75), (24.6, 0.1)])
    with pytest.raises(SimulationError, match="lost its data"):
        access_figures(waves, VDD, VWL)


def test_both_latch_inputs_set_fails():
    waves = read_waves_case()
    waves["sr5"] = wave([(23.7, 0), (23.8, VDD), (23.95, VDD), (24.05, 0)])
    with pytest.raises(SimulationError, match="both inputs"):
        access_figures(waves, VDD, VWL)


def test_sae_in_the_cycle_without_access_fails():
    waves = read_waves_case()
    waves["sae"] = wave([(23.5, 0), (23.6, VDD), (32.0, VDD), (32.1, 0), (43.0, 0), (43.1, VDD), (44.0, VDD),
                         (44.1, 0)])
    with pytest.raises(SimulationError, match="sae"):
        check_pulses(waves, VDD, VWL)


def test_sae_held_past_the_next_edge_fails():
    waves = read_waves_case()
    waves["sae"] = wave([(23.5, 0), (23.6, VDD)])
    with pytest.raises(SimulationError):
        check_pulses(waves, VDD, VWL)


def test_swapped_edges_fail():
    waves = read_waves_case()
    waves["sae"] = wave([(24.2, 0), (24.3, VDD), (32.0, VDD), (32.1, 0)])
    with pytest.raises(SimulationError, match="before sae"):
        access_figures(waves, VDD, VWL)


@pytest.mark.parametrize("change", ["read_one", "no_hold", "lost_in_write"])
def test_wrong_read_fails(change):
    waves = read_waves_case()
    if change == "read_one":
        waves["dout15"] = wave([(1.0, VDD)])
    elif change == "no_hold":
        waves["dout0"] = wave([(24.0, VDD), (24.1, 0), (42.0, 0), (42.1, VDD)])
    else:
        waves["dout6"] = wave([(5.0, VDD), (5.1, 0), (24.0, 0)])
    with pytest.raises(SimulationError):
        access_figures(waves, VDD, VWL)


def test_glitch_on_another_word_line_fails():
    waves = read_waves_case()
    waves["wl3"] = wave([(22.0, 0), (22.1, 0.5), (22.2, 0)])
    with pytest.raises(SimulationError, match="word line 3"):
        access_figures(waves, VDD, VWL)


def write_case(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_read_waves_takes_each_pair(tmp_path):
    rows = [sum(([t, 100 * index + t] for index in range(len(WAVES))), []) for t in (0.0, 1.0, 2.0)]
    write_case(tmp_path / "access.dat", rows)
    waves = read_waves(tmp_path / "access.dat")
    assert waves["sae"] == ([0.0, 1.0, 2.0], [100.0, 101.0, 102.0])
    assert waves["dout15"][1][1] == pytest.approx(100 * WAVES.index("dout15") + 1)
    assert waves["wl15"][1][2] == pytest.approx(100 * WAVES.index("wl15") + 2)


def test_read_waves_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "access.dat"
    rows = [sum(([t, t] for _ in WAVES), []) for t in (0.0, 1.0)]
    write_case(path, rows)
    path.write_text(path.read_text().replace("1.000000e+00", "1.0x", 1))
    with pytest.raises(SimulationError):
        read_waves(path)
    write_case(path, [row[:-2] for row in rows])
    with pytest.raises(SimulationError):
        read_waves(path)
    write_case(path, [rows[1], rows[0]])
    with pytest.raises(SimulationError):
        read_waves(path)
    with pytest.raises(SimulationError):
        read_waves(tmp_path / "missing.dat")


# deck

SKEWS = [-0.09 - 0.001 * column for column in range(access.COLUMNS)]
WEAKS = [0.02 * column for column in range(access.COLUMNS)]


def test_deck_skews_each_latch_and_weakens_each_far_cell():
    netlist = (CASES / "access_array.spice").read_text()
    deck = access_deck("* header", netlist, FakeCorner(), 1.5, SKEWS, WEAKS)
    assert ".subckt sense_amp_skew3 bl blb sae dout vdd vss" in deck
    assert "VXINL_shift bl bl_xinl_shifted dc -0.093" in deck
    # PDL of a far cell has its gate on qb and its drain on q; PUR is a pfet
    assert "Vxcell_r15_c15_xpdl_shift xcell_r15_c15_qb xcell_r15_c15_qb_xcell_r15_c15_xpdl_shifted dc 0.052" in deck
    assert "Vxcell_r15_c0_xpur_shift xcell_r15_c0_q_xcell_r15_c0_xpur_shifted xcell_r15_c0_q dc 0.1" in deck
    assert "Vxcell_r15_c15_xpgl_shift wl15 wl15_xcell_r15_c15_xpgl_shifted dc 0.3" in deck
    assert "X93 xcell_r15_c15_q wl15_xcell_r15_c15_xpgl_shifted bl15 vss" in deck
    assert deck.count(".subckt sram_array_aged ") == 1 and deck.count("_xpgl_shift ") == access.COLUMNS
    assert " pre_n vdd 0 sram_array_aged" in deck
    assert "Xsense4 bl4 blb4 sae dout4 vdd 0 sense_amp_skew4" in deck
    assert ".ic v(xarray.xcell_r15_c15_q)=0 v(xarray.xcell_r15_c15_qb)=1.8" in deck
    assert ".ic v(xarray.xcell_r0_c15_q)=1.8 v(xarray.xcell_r0_c15_qb)=0" in deck
    assert ".ic v(xsense9.q)=1.8 v(xsense9.qb)=0" in deck
    assert f"wrdata {access.DATA} v(clk) v(sae) v(wen) v(wl0)" in deck
    assert "v(bl0) v(blb0) v(dout0) v(xarray.xcell_r15_c0_qb) v(xsense0.sl) v(xsense0.sr) v(bl1)" in deck


def test_deck_skews_every_finger_of_a_drawn_latch(monkeypatch):
    stage = (CASES / "sense_amp_stage.spice").read_text()
    drawn = (CASES / "sense_amp_stage_extracted.spice").read_text()
    array = (CASES / "access_array.spice").read_text()
    netlist = array[:array.index(".subckt sense_amp ")] + drawn
    monkeypatch.setattr(access, "schematic_netlist", lambda cell: {"sense_amp": stage}[cell])
    deck = access_deck("* header", netlist, FakeCorner(), 1.5, SKEWS, WEAKS)
    copy = deck[deck.index(".subckt sense_amp_skew3 "):]
    copy = copy[:copy.index(".ends")]
    assert copy.count("_shift ") == 1 and "VXINL_shift bl bl_xinl_shifted dc -0.093" in copy
    assert "X1 dl bl_xinl_shifted tail vss" in copy and "X2 tail bl_xinl_shifted dl vss" in copy
    assert "X3 tail vss dl vss" in copy and "X5 dr blb tail vss" in copy
    with pytest.raises(SimulationError, match="XINL in sense_amp is 0.5 wide"):
        access_deck("* header", netlist.replace("X2 tail bl dl", "X2 tail vss dl"), FakeCorner(), 1.5, SKEWS, WEAKS)


def test_deck_needs_every_far_cell_and_column():
    netlist = (CASES / "access_array.spice").read_text().replace("xcell_r15_c15", "xcell_r14_c15")
    with pytest.raises(SimulationError):
        access_deck("* header", netlist, FakeCorner(), 1.5, SKEWS, WEAKS)
    netlist = (CASES / "access_array.spice").read_text()
    with pytest.raises(SimulationError):
        access_deck("* header", netlist, FakeCorner(), 1.5, SKEWS[:15], WEAKS)


def test_design_points_lie_on_the_circle_from_offset_to_cell():
    points = access.design_points()
    assert len(points) == access.COLUMNS
    assert points[0] == pytest.approx((0.0, 6.0))
    assert points[-1][0] == pytest.approx(6.0) and points[-1][1] == pytest.approx(0.0, abs=1e-12)
    assert all(math.hypot(u, v) == pytest.approx(6.0) for u, v in points)
    assert all(a[0] < b[0] for a, b in zip(points, points[1:]))


def test_joint_margin_takes_the_worst_point_in_either_order():
    points = [(0.0, 6.0), (6.0, 0.0)]
    # column 0 tolerates (0.2 - 0.003) / 0.022 = 8.95 sigmas, 2.95 beyond its 6
    # column 1 tolerates (0.05 - 0.003) / 0.022 = 2.14 sigmas, 2.14 beyond its 0
    strong = {"sae_dv_mv": 200.0, "kick_diff_mv": 0.0}
    weak = {"sae_dv_mv": 50.0, "kick_diff_mv": 0.0}
    margin, worst = access.joint_margin([strong, weak], points, HISTORIES)
    assert worst == 1 and margin == pytest.approx(6 + 0.047 / 0.022)
    margin, worst = access.joint_margin([weak, strong], points, HISTORIES)
    assert worst == 0 and margin == pytest.approx(6 + 0.047 / 0.022 - 6)
    with pytest.raises(SimulationError):
        access.joint_margin([strong], points, HISTORIES)


def test_offset_deck_presets_every_output_latch_each_way():
    for history, (q, qb) in ((0, ("0", "1.8")), (1, ("1.8", "0"))):
        deck = offset_deck("* header", "* netlist", [0.01, -0.01, 0.0], 1.8, history)
        for index in range(3):
            assert f".ic v(xsa{index}.q)={q} v(xsa{index}.qb)={qb}" in deck
        assert deck.index(".ic") < deck.index(".tran")
    with pytest.raises(SimulationError):
        offset_deck("* header", "* netlist", [0.0], 1.8, 2)


# read current of the weakest cell

def test_threshold_sigma_known_answer():
    # currents 10, 12, 14 uA: mean 12, sigma 2; slope 1 uA per 10 mV gives 20 mV
    mean, sigma, threshold = access.threshold_sigma([10e-6, 12e-6, 14e-6], 12e-6, 11e-6, 0.01)
    assert mean == pytest.approx(12e-6)
    assert sigma == pytest.approx(2e-6)
    assert threshold == pytest.approx(0.020)


@pytest.mark.parametrize("currents, nominal, stepped", [
    ([10e-6], 12e-6, 11e-6),
    ([10e-6, -1e-6], 12e-6, 11e-6),
    ([10e-6, float("nan")], 12e-6, 11e-6),
    ([10e-6, 12e-6], 11e-6, 12e-6),
])
def test_threshold_sigma_rejects_bad_input(currents, nominal, stepped):
    with pytest.raises(SimulationError):
        access.threshold_sigma(currents, nominal, stepped, 0.01)


def test_read_current_deck_holds_zero_on_each_copy():
    deck = access.read_current_deck("* header", "* cells", 1.8, 1.3, ["bitcell_aged", "bitcell_stepped"])
    assert "Xcell1 bl1 vdd wl vdd 0 bitcell_stepped" in deck
    assert ".nodeset v(xcell0.q)=0 v(xcell0.qb)=1.8" in deck
    assert "Vword wl 0 1.3" in deck and "print current1" in deck


def test_point_skews_oppose_the_read_of_0_in_either_order():
    # after a read of 1 the latch leans 3 mV towards 0 (mean -3 mV), which helps a read of 0
    points = [(0.0, 6.0), (6.0, 0.0)]
    skews = access.point_skews(points, HISTORIES, drift=-0.05)
    assert skews[0] == pytest.approx(-(0.003 + 6 * 0.022 + 0.05 - 0.003))
    assert skews[1] == pytest.approx(-(0.003 + 0.05 - 0.003))
    swapped = {0: HISTORIES[1], 1: HISTORIES[0]}
    other = access.point_skews(points, swapped, drift=-0.05)
    assert other[0] == pytest.approx(-(0.003 + 6 * 0.022 + 0.05 + 0.001))


def test_read_deck_solves_with_sparse_not_klu():
    netlist = (CASES / "access_array.spice").read_text()
    deck = access_deck("* header", netlist, FakeCorner(), 1.5, SKEWS, WEAKS)
    assert ".option sparse" in deck.splitlines()
    assert ".option klu" not in deck
