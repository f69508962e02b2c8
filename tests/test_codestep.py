import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pgmeasure.codestep import (NEVER, NEVER_V, bisection_deck, cell_names, level, mismatch_on, read_probes,
                                replay_bisection, threshold_circuit, unwritten, without_seed)
from pgmeasure.spice import ROOT, SimulationError

GUARD = int(re.search(r"GUARD_CODES = (\d+)", (ROOT / "rtl/trim.sv").read_text()).group(1))


def test_never_flipping_cell_is_coded_as_never():
    assert level(None) == NEVER_V
    assert level(1.2345) == 1.2345
    assert NEVER_V > 1.98


def test_mismatch_switch_is_read():
    assert mismatch_on(".param MC_MM_SWITCH=1\n")
    assert not mismatch_on(".param mc_mm_switch = 0\n")
    with pytest.raises(SimulationError):
        mismatch_on(".param vdd=1.8\n")


def ladder():
    return {c: 1.0 + 0.015 * c for c in range(32)}


def test_trim_on_the_model_finds_the_weakest_cell(tmp_path):
    from pgmeasure.codestep import run_trim
    write0 = [1.10] * 256
    write1 = [1.12] * 256
    write1[77] = 1.0 + 0.015 * 17 - 0.001
    code, fail = run_trim(ladder(), 0.1, 0.1, write0, write1, tmp_path)
    assert (code, fail) == (17 + GUARD, False)


def test_trim_on_the_model_flags_a_cell_that_never_writes(tmp_path):
    from pgmeasure.codestep import run_trim
    write0 = [1.10] * 256
    write0[5] = None
    code, fail = run_trim(ladder(), 0.1, 0.1, write0, [1.1] * 256, tmp_path)
    assert fail


def test_trim_harness_refuses_a_short_data_file(tmp_path):
    from pgmeasure.codestep import run_trim
    with pytest.raises(SimulationError):
        run_trim(ladder(), 0.1, 0.1, [1.1] * 10, [1.1] * 10, tmp_path)


def kit_corner(tmp_path, pd, pu, monkeypatch):
    import os
    from pgmeasure.spice import Corner, ROOT
    from test_kit import COMBINED, header
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    # a missing kit or cell is a failure, never a skip: make test builds the cells first
    assert COMBINED.is_dir(), "the sky130A kit's combined models are missing"
    assert len(cells) >= 5, "the netlisted cells are missing (make netlist)"
    folder = tmp_path / f"dvt_{pd}_{pu}"
    folder.mkdir()
    (folder / "header.spice").write_text(header().replace(".temp 25", ".temp 70") + ".param vdd=1.98\n"
                                         f".param vref=1.2\n.param dvt_pd_aged={pd}\n.param dvt_pu_aged={pu}\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.98",
           "SIGNOFF_TEMP": "70", "SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_SEED": "", "SIGNOFF_VREF": "1.2", "SIGNOFF_DVT_PD_AGED": str(pd),
           "SIGNOFF_DVT_PU_AGED": str(pu)}
    return Corner(env)


def test_code_step_ignores_the_aging_shifts(tmp_path, monkeypatch):
    from pgmeasure.codestep import find_code
    fresh = find_code(kit_corner(tmp_path, 0.0, 0.0, monkeypatch))
    aged = find_code(kit_corner(tmp_path, 0.052, 0.1, monkeypatch))
    doubled = find_code(kit_corner(tmp_path, 0.104, 0.2, monkeypatch))
    assert fresh.code == aged.code == doubled.code
    assert fresh.vwl == aged.vwl == doubled.vwl
    assert fresh.write0 == aged.write0 and fresh.write1 == doubled.write1


def test_sweep_levels_start_one_code_step_below_code_zero():
    from pgmeasure.codestep import word_line_levels
    vwl = {c: 1.0 + 0.015 * c + (0.002 if c == 31 else 0.0) for c in range(32)}
    levels = word_line_levels(vwl)
    assert len(levels) == 33
    assert levels[0] == pytest.approx(0.985)
    assert levels[1] == vwl[0] and levels[32] == vwl[31]


def test_threshold_decks_draw_apart():
    from pgmeasure.codestep import batch_seed
    seeds = {batch_seed(sample, batch) for sample in range(1, 301) for batch in range(64)}
    assert len(seeds) == 300 * 64
    assert not seeds & set(range(1, 301))
    with pytest.raises(SimulationError):
        batch_seed(1, 1000)




LEVELS = [0.985 + 0.015 * index for index in range(33)]
HIGH, LOW = 1.55, 0.05


def row(*cells):
    """A probe row of (level index, q) per cell; index None is a parked cell,
    with its word line at 0 V."""
    return [value for index, q in cells for value in (0.0 if index is None else LEVELS[index], q)]


def test_bisection_replay_finds_a_threshold_and_never():
    # zero0 is first written at level 5, one0 at no level; the probes are the
    # bisection's own, and a closed cell is parked at 0 V
    rows = [row((16, 0.03), (16, LOW)),
            row((7, 0.02), (24, LOW)),
            row((3, HIGH), (28, LOW)),
            row((5, 0.04), (30, LOW)),
            row((4, 1.21), (31, LOW)),
            row((None, HIGH), (32, 0.14))]
    assert replay_bisection(rows, ["zero0", "one0"], 1.62, LEVELS) == [5, NEVER]


def test_bisection_replay_tells_the_two_writes_apart():
    # q low means written for a write of 0 and unwritten for a write of 1
    assert unwritten("zero3", 1.2, 1.62) and not unwritten("zero3", 0.4, 1.62)
    assert unwritten("one3", 0.4, 1.62) and not unwritten("one3", 1.2, 1.62)
    rows = [row((16, LOW), (16, HIGH)),
            row((7, LOW), (7, HIGH)),
            row((3, LOW), (3, HIGH)),
            row((1, LOW), (1, HIGH)),
            row((0, 1.0), (0, 1.0))]
    assert replay_bisection(rows, ["zero0", "one0"], 1.62, LEVELS) == [1, 0]
    # read the other way round, the second probes are not the ones due
    with pytest.raises(SimulationError):
        replay_bisection(rows, ["one0", "zero0"], 1.62, LEVELS)


def test_bisection_replay_refuses_rows_that_do_not_fit():
    good = [row((16, 0.03)), row((7, 0.03)), row((3, 0.03)), row((1, 0.03)), row((0, 0.03))]
    assert replay_bisection(good, ["zero0"], 1.62, LEVELS) == [0]
    with pytest.raises(SimulationError):
        replay_bisection(good[:-1], ["zero0"], 1.62, LEVELS)
    with pytest.raises(SimulationError):
        replay_bisection(good + [row((0, 0.03))], ["zero0"], 1.62, LEVELS)
    with pytest.raises(SimulationError):
        replay_bisection([row((17, 0.03))] + good[1:], ["zero0"], 1.62, LEVELS)
    with pytest.raises(SimulationError):
        replay_bisection([good[0][:1]] + good[1:], ["zero0"], 1.62, LEVELS)


def deck_lines(decks):
    return [f"0 {deck} " + " ".join(f"{value:.10e}" for value in values)
            for deck, rows in enumerate(decks) for values in rows]


DECK0 = [row((16, 0.03), (16, LOW)), row((7, 0.02), (24, LOW)), row((3, HIGH), (28, LOW)),
         row((5, 0.04), (30, LOW)), row((4, 1.21), (31, LOW)), row((None, HIGH), (32, 0.14))]


def test_probe_file_is_read_by_deck(tmp_path):
    # deck 0 finds 5 and never, so deck 1 starts at level 5 for the write of 0
    # and at the top level, 32, for the write of 1; its zero1 is left there
    # and bisected above it, its one1 is written there and closed
    deck1 = [row((5, HIGH), (32, HIGH)), row((19, 0.03), (None, HIGH)), row((12, 0.03), (None, HIGH)),
             row((8, HIGH), (None, HIGH)), row((10, 0.03), (None, HIGH)), row((9, 0.03), (None, 1.6))]
    lines = deck_lines([DECK0, deck1])
    path = tmp_path / "thresholds.dat"
    path.write_text("\n".join(lines) + "\n")
    assert read_probes(path, 2, 1, 1.62, LEVELS) == [5, NEVER, 9, 32]

    # decks out of order, a deck left out, a garbled line and no file at all
    path.write_text("\n".join(lines[6:] + lines[:6]) + "\n")
    with pytest.raises(SimulationError):
        read_probes(path, 2, 1, 1.62, LEVELS)
    path.write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(SimulationError):
        read_probes(path, 2, 1, 1.62, LEVELS)
    path.write_text("\n".join(lines).replace("1.5500000000e+00", "1.55e+0x", 1) + "\n")
    with pytest.raises(SimulationError):
        read_probes(path, 2, 1, 1.62, LEVELS)
    with pytest.raises(SimulationError):
        read_probes(tmp_path / "missing.dat", 2, 1, 1.62, LEVELS)


def test_later_decks_start_at_the_worst_level_of_each_direction():
    # a cell written at the start level is closed there; one left is bisected
    # above it, up to never
    rows = [row((9, LOW), (12, LOW)), row((None, LOW), (22, LOW)), row((None, LOW), (27, LOW)),
            row((None, LOW), (30, LOW)), row((None, LOW), (31, LOW)), row((None, LOW), (32, LOW))]
    assert replay_bisection(rows, ["zero0", "one0"], 1.62, LEVELS, start=[9, 12]) == [9, NEVER]
    # the first row must sit at the start levels, in the right direction
    with pytest.raises(SimulationError):
        replay_bisection(rows, ["zero0", "one0"], 1.62, LEVELS, start=[12, 9])
    with pytest.raises(SimulationError):
        replay_bisection(rows, ["zero0", "one0"], 1.62, LEVELS, start=None)
    with pytest.raises(SimulationError):
        replay_bisection([], ["zero0", "one0"], 1.62, LEVELS, start=[9, 12])


def test_the_worst_level_is_the_highest_of_its_direction_in_either_order(tmp_path):
    # two pairs a deck: the worst write of 0 of deck 0 is in either pair, and
    # deck 1 must start at that level, 20, whichever pair holds it
    def deck0(first, second):
        names = ["zero0", "one0", "zero1", "one1"]
        answers = {"zero0": first, "zero1": second, "one0": 3, "one1": 3}
        low, high = {n: -1 for n in names}, {n: 33 for n in names}
        rows = []
        while any(high[n] - low[n] > 1 for n in names):
            cells = []
            for n in names:
                if high[n] - low[n] > 1:
                    index = (low[n] + high[n]) // 2
                    written = index >= answers[n]
                    q = (LOW if written else HIGH) if n.startswith("zero") else (HIGH if written else LOW)
                    cells.append((index, q))
                    low[n], high[n] = (low[n], index) if written else (index, high[n])
                else:
                    cells.append((None, HIGH if n.startswith("zero") else LOW))
            rows.append(row(*cells))
        return rows
    deck1 = [row((20, LOW), (3, HIGH), (20, LOW), (3, HIGH))]
    for first, second in ((20, 6), (6, 20)):
        path = tmp_path / f"worst_{first}.dat"
        path.write_text("\n".join(deck_lines([deck0(first, second), deck1])) + "\n")
        found = read_probes(path, 2, 2, 1.62, LEVELS)
        assert found[:4] == [first, 3, second, 3] and found[4:] == [20, 3, 20, 3]


def test_threshold_circuit_keeps_the_draw_order_and_presets_the_cells():
    from pgmeasure.codestep import BITLINE_F, WINDOW_S, WL_OPEN_S
    circuit = threshold_circuit("* header", 2, 1.62)
    instances = [line.split()[0] for line in circuit.splitlines() if line[:1] == "x"]
    assert instances[:8] == ["xzero0", "xdrivezero0", "xone0", "xdriveone0",
                             "xzero1", "xdrivezero1", "xone1", "xdriveone1"]
    assert instances[8:] == ["xprechargezero0", "xprechargeone0", "xprechargezero1", "xprechargeone1"]
    assert ".nodeset v(xzero1.q)=1.62 v(xzero1.qb)=0 v(xone1.q)=0 v(xone1.qb)=1.62" in circuit
    assert "xone1 one1_bl one1_blb one1_wl vdd 0 bitcell" in circuit
    assert "xdriveone1 one1_bl one1_blb dhigh wen weak vdd 0 write_driver" in circuit
    assert "bone1 one1_wl 0 v=v(one1_level)*v(window)" in circuit
    assert f"cblbzero1 zero1_blb 0 {BITLINE_F:g}" in circuit and BITLINE_F == pytest.approx(21e-15)
    # the word line is up for the rest of the 25 ns high phase, no more
    assert 20e-9 < WINDOW_S and WL_OPEN_S + WINDOW_S < 25e-9
    assert "gminsteps=0 srcsteps=0" in circuit
    assert cell_names(2) == ["zero0", "one0", "zero1", "one1"]


def test_bisection_deck_reloads_each_deck_under_its_own_seed():
    deck = bisection_deck("thresholds.cir", [2000, 2001, 2002], 1, 1.62, LEVELS)
    assert re.findall(r"^setseed (\d+)$", deck, re.MULTILINE) == ["2000", "2001", "2002"]
    assert deck.count("\nsource thresholds.cir\n") == 1 and deck.count("\nmc_source\n") == 2
    assert deck.count("\ntran ") == 5 and deck.rstrip().endswith("quit\n.endc\n.end")
    assert deck.count("\nalter vzero0 dc=levels[worst[0]]\n") == 2
    assert deck.count("\nalter vone0 dc=levels[worst[1]]\n") == 2
    assert "let kept[0] = v(xzero0.q)[last] gt 0.81" in deck and "let kept[1] = v(xone0.q)[last] lt 0.81" in deck
    nominal = bisection_deck("thresholds.cir", None, 1, 1.62, LEVELS)
    assert "setseed" not in nominal and "mc_source" not in nominal


def test_seed_option_is_taken_out_of_the_header():
    header = ".option seed=2000\n.option num_threads=1\n.OPTION SEED = 7\n.param vdd=1.8\n"
    assert without_seed(header) == ".option num_threads=1\n.param vdd=1.8\n"
