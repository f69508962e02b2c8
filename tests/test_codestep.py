import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pgmeasure.codestep import crossing, microvolts, mismatch_on, NEVER_UV
from pgmeasure.spice import ROOT, SimulationError

GUARD = int(re.search(r"GUARD_CODES = (\d+)", (ROOT / "rtl/trim.sv").read_text()).group(1))


def test_falling_crossing_interpolates():
    sweep = [1.0, 1.1, 1.2, 1.3]
    node = [1.62, 1.62, 0.62, 0.0]
    assert crossing(sweep, node, 0.81, falling=True) == pytest.approx(1.181, abs=1e-6)


def test_rising_and_falling_crossings_are_told_apart():
    sweep = [1.0, 1.1, 1.2]
    assert crossing(sweep, [0.0, 0.0, 1.62], 0.81, falling=False) == pytest.approx(1.15)
    assert crossing(sweep, [1.62, 1.62, 1.62], 0.81, falling=True) is None


def test_cell_flipped_from_the_start_takes_the_first_level():
    assert crossing([1.0, 1.1], [0.1, 0.0], 0.81, falling=True) == 1.0
    assert crossing([1.0, 1.1], [1.5, 1.6], 0.81, falling=False) == 1.0


def test_never_flipping_cell_is_coded_as_never():
    assert microvolts(None) == NEVER_UV
    assert microvolts(1.2345) == 1234500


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


def test_fractional_sweep_index_maps_onto_the_code_levels():
    from pgmeasure.codestep import level_at
    levels = [0.9, 1.0, 1.2, 1.3]
    assert level_at(levels, 1.5) == pytest.approx(1.1)
    assert level_at(levels, 0.0) == pytest.approx(0.9)
    assert level_at(levels, 3.0) == pytest.approx(1.3)
    assert level_at(levels, None) is None


def test_cell_written_between_two_codes_passes_from_the_upper_one():
    # flips between sweep points 2 and 3, so it is written at the level of index 3
    levels = [0.985, 1.0, 1.015, 1.03, 1.045]
    from pgmeasure.codestep import level_at
    threshold = level_at(levels, crossing([0, 1, 2, 3, 4], [1.6, 1.6, 1.5, 0.1, 0.0], 0.81, falling=True))
    assert levels[2] < threshold < levels[3]


def test_threshold_decks_draw_apart():
    from pgmeasure.codestep import batch_seed
    seeds = {batch_seed(sample, batch) for sample in range(1, 301) for batch in range(64)}
    assert len(seeds) == 300 * 64
    assert not seeds & set(range(1, 301))
    with pytest.raises(SimulationError):
        batch_seed(1, 1000)


def test_written_solution_below_an_unwritten_one_is_not_taken():
    # the operating point landed in the written state at the first levels, but
    # the cell is still unwritten at index 3, so the write comes after it
    sweep = [0, 1, 2, 3, 4, 5]
    node = [0.01, 0.02, 1.60, 1.33, 0.04, 0.05]
    assert crossing(sweep, node, 0.81, falling=True) == pytest.approx(3 + 0.52 / 1.29, abs=1e-6)
    rising = [1.6, 1.6, 0.0, 0.15, 1.62, 1.62]
    assert crossing(sweep, rising, 0.81, falling=False) == pytest.approx(3 + 0.66 / 1.47, abs=1e-6)


def test_threshold_deck_solves_each_level_from_the_unwritten_state():
    from pgmeasure.codestep import threshold_deck
    deck = threshold_deck("* header", 2, 1.62, [0.9, 1.0, 1.1])
    assert ".nodeset v(xzero1.q)=1.62 v(xzero1.qb)=0 v(xone1.q)=0 v(xone1.qb)=1.62" in deck
    assert deck.count("\nop\n") == 3
    assert "alter vword dc=1.100000" in deck
    assert " dc " not in deck.split(".control")[1]
