import re

import pytest

from pgmeasure import standby
from pgmeasure.spice import SimulationError


class StubCorner:
    vdd = 1.98
    params = {"vref": 1.2, "dvt_pd_aged": 0.052, "dvt_pu_aged": 0.1}

    def header(self):
        return "* header"

    def netlist(self):
        return "* netlist"


def ret_edges(deck):
    line = re.search(r"^vret_src ret_src 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1)
    values = [float(v) for v in line.split()]
    points = list(zip(values[0::2], values[1::2]))
    rise = next(t for (t, v), (_, before) in zip(points[1:], points) if v > 1 and before < 1)
    fall = next(t for (t, v), (_, before) in zip(points[1:], points) if v < 1 and before > 1)
    return rise, fall


def test_supply_is_averaged_over_the_settled_end_of_retention():
    deck, names, samples, expected = standby.deck(StubCorner(), 12)
    rise, fall = ret_edges(deck)
    window = re.search(r"^meas tran supply avg total from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    start, stop = float(window.group(1)), float(window.group(2))
    # the regulator's shut-down tail lasts about 6 us; the window is the last 2 us of 10
    assert stop == pytest.approx(fall, abs=1e-9)
    assert stop - start == pytest.approx(2e-6, rel=1e-6)
    assert start - rise == pytest.approx(8e-6, abs=0.1e-6)
    assert "supply" in names
    assert "let total = i(vsupply)" in deck.splitlines()
    # the two halves of the window, which show that the current has settled
    first = re.search(r"^meas tran supply_first avg total from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    second = re.search(r"^meas tran supply_second avg total from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    assert float(first.group(1)) == pytest.approx(start) and float(second.group(2)) == pytest.approx(stop)
    assert float(first.group(2)) == pytest.approx(float(second.group(1)))
    assert float(first.group(2)) == pytest.approx((start + stop) / 2)


def test_reads_wait_the_datasheet_wake_up_after_ret_falls():
    deck, names, samples, expected = standby.deck(StubCorner(), 12)
    rise, fall = ret_edges(deck)
    first_read = min(time for time, row in samples)
    assert first_read - fall >= 6e-6
    assert first_read - fall < 7e-6
    assert [row for time, row in samples] == [0, 7, 15]
    assert len(expected) == 3
    # every read comes after retention, none during it
    assert all(time > fall for time, row in samples)


CORE = """.subckt passive_guard_core a vdd vss
xio a b vdd vss io
xtiming b c vdd vss timing
xweak a vss vss vdd vdd w sky130_fd_sc_hd__dfxtp_1
xretinv a vss vss vdd vdd e sky130_fd_sc_hd__inv_1
xdecoder c d vdd vss decoder
xdrivers d wl vwl vdd vss wl_drivers
xregulator vwl e vdd vss wl_regulator
xarray bl blb wl vdd vss sram_array
xwrite0 bl blb vdd vss write_driver
xwrite15 bl blb vdd vss write_driver
xsense0 bl blb vdd vss sense_amp
cdout0 a vss 5f
.ends passive_guard_core
"""


def test_metered_core_moves_each_block_to_its_own_supply():
    lines = standby.metered_core(CORE, 1.98).splitlines()
    assert "xweak a vss vss vdd_control vdd_control w sky130_fd_sc_hd__dfxtp_1" in lines
    assert "xdrivers d wl vwl vdd_decoder vss wl_drivers" in lines
    assert "xwrite15 bl blb vdd_write vss write_driver" in lines
    assert "xsense0 bl blb vdd_sense vss sense_amp" in lines
    assert "xarray bl blb wl vdd_array vss sram_array" in lines
    assert "cdout0 a vss 5f" in lines
    # every block's meter, inside the subcircuit, from vdd
    meters = [line for line in lines if line.startswith("vmeter_")]
    assert sorted(meters) == sorted(f"vmeter_{block} vdd_{block} 0 1.98" for block in standby.BLOCKS)
    assert lines.index(meters[-1]) < lines.index(".ends passive_guard_core")
    assert not any(" vdd " in f" {line} " for line in lines if line.startswith("x"))


def test_metered_core_fails_on_an_unknown_or_missing_block():
    with pytest.raises(SimulationError):
        standby.metered_core(CORE.replace("xsense0", "xsensor"), 1.98)
    with pytest.raises(SimulationError):
        standby.metered_core(CORE.replace("xarray bl blb wl vdd vss sram_array\n", ""), 1.98)


def test_every_block_of_the_real_core_is_metered():
    text = standby.metered_core((standby.ROOT / "cells/spice/passive_guard_core.sp").read_text(), 1.8)
    assert text.count("vmeter_") == len(standby.BLOCKS)
    assert "xsense15 bl15 blb15 sae q15 vdd_sense vss sense_amp" in text


def test_metered_deck_sums_every_supply_and_keeps_the_rest_apart(monkeypatch):
    monkeypatch.setattr(standby.macro, "trim_include", lambda: "* trim\n")
    deck, names, samples, expected = standby.deck(StubCorner(), 12, metered=True)
    lines = deck.splitlines()
    total = next(line for line in lines if line.startswith("let total"))
    assert total.split(" = ")[1].split(" + ") == ["i(vsupply)"] + [standby.meter(b) for b in standby.BLOCKS]
    assert any(line.startswith("meas tran block_rest avg i(vsupply) ") for line in lines)
    assert "vmeter_array vdd_array 0 1.98" in lines
    assert {f"block_{block}" for block in standby.BLOCKS} | {"block_rest"} <= set(names)
