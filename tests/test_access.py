import math
from pathlib import Path

import pytest

from pgmeasure.access import MEASURES, access_deck, access_figures, skew_of, storage_nodes
from pgmeasure.offset import bisect_flips, decision_of, offset_deck, offset_stats
from pgmeasure.spice import SimulationError, read_values

CASES = Path(__file__).parent / "cases"


class FakeCorner:
    vdd = 1.8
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
        bisect_flips(fake_decide([0.2, 0.0]), 2)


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


def test_skew_takes_the_worse_sign_of_the_mean():
    assert skew_of(0.004, 0.010) == pytest.approx(0.064)
    assert skew_of(-0.004, 0.010) == pytest.approx(0.064)
    assert skew_of(0.0, 0.010) < skew_of(0.0, 0.020)
    with pytest.raises(SimulationError):
        skew_of(0.0, 0.0)


# figures of one read

def read_case():
    return read_values((CASES / "access_read.log").read_text(), MEASURES)


def test_figures_known_answer():
    figures = access_figures(read_case(), 1.8)
    assert figures["clk_to_out_ns"] == pytest.approx(3.85055, abs=1e-4)
    assert figures["clk_to_sae_ns"] == pytest.approx(3.14198, abs=1e-4)
    assert figures["sae_dv_mv"] == pytest.approx(250.0)


def test_swapped_edges_fail():
    values = read_case()
    values["t_out"], values["t_clock"] = values["t_clock"], values["t_out"]
    with pytest.raises(SimulationError):
        access_figures(values, 1.8)


@pytest.mark.parametrize("name, value", [("dout_after", 1.8), ("dout_before", 0.0), ("other_peak", 1.2)])
def test_wrong_read_fails(name, value):
    values = read_case()
    values[name] = value
    with pytest.raises(SimulationError):
        access_figures(values, 1.8)


def test_missing_and_garbled_measures_fail():
    text = (CASES / "access_read.log").read_text()
    with pytest.raises(SimulationError):
        read_values(text.replace("t_out ", "t_gone "), MEASURES)
    with pytest.raises(SimulationError):
        read_values(text.replace("9.90719e-09", "9.9x"), MEASURES)


# deck

def test_storage_nodes_follow_the_pull_downs():
    assert storage_nodes((CASES / "access_bitcell.spice").read_text()) == ("left", "right")


def test_storage_nodes_need_both_pull_downs():
    text = (CASES / "access_bitcell.spice").read_text().replace("XPDR", "XPDX")
    with pytest.raises(SimulationError):
        storage_nodes(text)


def test_deck_skews_the_blb_input_and_ages_the_far_cell():
    netlist = (CASES / "access_bitcell.spice").read_text()
    deck = access_deck("* header", netlist, FakeCorner(), 1.5, 0.09)
    assert "VXINR_shift" in deck and "VXINL_shift" not in deck
    assert "VXINR_shift blb_xinr_shifted blb dc 0.09" not in deck
    assert "VXINR_shift blb blb_xinr_shifted dc 0.09" in deck
    assert "VXPDL_shift right right_xpdl_shifted dc 0.052" in deck
    assert "VXPUR_shift left_xpur_shifted left dc 0.1" in deck
    assert "Xcell15 bl blb wl15 vdd 0 bitcell_aged" in deck
    assert ".ic v(xcell15.left)=0 v(xcell15.right)=1.8" in deck
    assert ".ic v(xcell0.left)=1.8 v(xcell0.right)=0" in deck


def test_offset_deck_presets_every_output_latch():
    deck = offset_deck("* header", "* netlist", [0.01, -0.01, 0.0], 1.8)
    for index in range(3):
        assert f".ic v(xsa{index}.q)=0 v(xsa{index}.qb)=1.8" in deck
    assert deck.index(".ic") < deck.index(".tran")
