import re

import pytest

from pgmeasure import standby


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
    window = re.search(r"^meas tran supply avg i\(vsupply\) from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    start, stop = float(window.group(1)), float(window.group(2))
    # the regulator's shut-down tail lasts about 6 us; the window is the last 2 us of 10
    assert stop == pytest.approx(fall, abs=1e-9)
    assert stop - start == pytest.approx(2e-6, rel=1e-6)
    assert start - rise == pytest.approx(8e-6, abs=0.1e-6)
    assert "supply" in names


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
