from pathlib import Path

import pytest

from pgmeasure import macro
from pgmeasure.function import sequence, skewed_amplifiers, skews
from pgmeasure.spice import SimulationError

CASES = Path(__file__).parent / "cases"

# after a read of 0 the latch leans 4 mV towards 0, after a read of 1 2 mV towards 1
HISTORIES = {0: (0.004, 0.010, 0.014), 1: (-0.002, 0.010, 0.015)}
TARGET = 0.002 + 6 * 0.015


def reads(*words):
    return [macro.Access(False, row) for row in range(len(words))], list(words)


def test_first_skew_follows_the_preset_history():
    accesses, expected = reads(0x0001, 0x0000)
    points, presets = skews(accesses, expected, HISTORIES)
    # column 0 reads 1 first, so its latch starts from a read of 0
    assert presets[0] == 0 and presets[1] == 1
    assert points[0][1][1] == pytest.approx(TARGET - 0.004)
    # then a read of 0 after a read of 1
    assert points[0][2][1] == pytest.approx(-(TARGET - 0.002))
    # column 1 reads 0 after its preset read of 1, then 0 after 0
    assert points[1][1][1] == pytest.approx(-(TARGET - 0.002))
    assert points[1][2][1] == pytest.approx(-(TARGET + 0.004))


def test_drift_widens_every_skew():
    accesses, expected = reads(0x0001, 0x0000)
    points, _ = skews(accesses, expected, HISTORIES, drift=-0.003)
    assert points[0][1][1] == pytest.approx(TARGET + 0.003 - 0.004)
    assert points[0][2][1] == pytest.approx(-(TARGET + 0.003 - 0.002))


def test_swapped_histories_swap_the_skews():
    accesses, expected = reads(0x0001, 0x0000)
    swapped = {0: HISTORIES[1], 1: HISTORIES[0]}
    points, _ = skews(accesses, expected, HISTORIES)
    other, _ = skews(accesses, expected, swapped)
    assert points[0][1][1] == pytest.approx(TARGET - 0.004)
    assert other[0][1][1] == pytest.approx(TARGET + 0.002)


def test_each_skew_steps_a_setup_before_its_edge():
    accesses = [macro.Access(True, 0, 0x0001), macro.Access(False, 0), macro.Access(False, 1)]
    points, _ = skews(accesses, [0x0001, 0x0000], HISTORIES)
    times = [time for time, value in points[0]]
    assert times == pytest.approx([0.0, macro.edge_time(2) - macro.SETUP, macro.edge_time(3) - macro.SETUP])
    assert points[0][0][1] == points[0][1][1]


def test_every_read_of_the_function_sequence_gets_a_skew():
    accesses, expected = sequence()
    points, presets = skews(accesses, expected, HISTORIES)
    assert len(points) == macro.COLUMNS
    assert all(len(steps) == len(expected) + 1 for steps in points.values())
    assert all(abs(value) >= TARGET - 0.004 - 1e-12 for steps in points.values() for _, value in steps)


def test_reads_and_words_must_agree():
    accesses, expected = reads(0x0001, 0x0000)
    with pytest.raises(SimulationError):
        skews(accesses, expected[:1], HISTORIES)
    with pytest.raises(SimulationError):
        skews(accesses, expected, {0: HISTORIES[0]})


def test_skewed_amplifiers_step_the_bl_gate():
    netlist = (CASES / "access_bitcell.spice").read_text()
    points = {column: [(0.0, 0.1), (1e-6, -0.1)] for column in range(macro.COLUMNS)}
    text, names = skewed_amplifiers(netlist, points)
    assert names == [f"sense_amp_skew{c}" for c in range(macro.COLUMNS)]
    assert "VXINL_shift bl bl_xinl_shifted pwl(0 0.1 1e-06 0.1 1.0001e-06 -0.1)" in text
    assert "XINL dl bl_xinl_shifted tail vss" in text
    assert text.count(".subckt sense_amp_skew") == macro.COLUMNS


def test_skewed_amplifiers_step_every_finger_of_a_drawn_latch():
    stage = (CASES / "sense_amp_stage.spice").read_text()
    drawn = (CASES / "sense_amp_stage_extracted.spice").read_text()
    points = {column: [(0.0, 0.1), (1e-6, -0.1 - column * 1e-3)] for column in range(macro.COLUMNS)}
    text, names = skewed_amplifiers(drawn, points, stage)
    copies = text.split(".ends")[:-1]
    assert len(copies) == macro.COLUMNS
    for column, copy in enumerate(copies):
        sources = [line for line in copy.splitlines() if line.startswith("VXINL_shift ")]
        level = f"{-0.1 - column * 1e-3:g}"
        assert sources == [f"VXINL_shift bl bl_xinl_shifted pwl(0 0.1 1e-06 0.1 1.0001e-06 {level})"]
        assert "X1 dl bl_xinl_shifted tail vss" in copy and "X2 tail bl_xinl_shifted dl vss" in copy
        assert copy.count("bl_xinl_shifted") == 3
    with pytest.raises(SimulationError, match="XINL in sense_amp is 0.5 wide"):
        skewed_amplifiers(drawn.replace("X1 dl bl tail", "X1 dl vss tail"), points, stage)


def test_skewed_amplifiers_need_the_input_device():
    netlist = (CASES / "access_bitcell.spice").read_text().replace("XINL", "XINX")
    with pytest.raises(SimulationError):
        skewed_amplifiers(netlist, {c: [(0.0, 0.0)] for c in range(macro.COLUMNS)})


def test_core_with_sense_renames_every_column():
    names = [f"skewed{c}" for c in range(macro.COLUMNS)]
    core = macro.core_with_sense(names)
    assert "xsense0 bl0 blb0 sae q0 vdd vss skewed0" in core
    assert "xsense15 bl15 blb15 sae q15 vdd vss skewed15" in core
    assert " sense_amp\n" not in core
    includes = macro.core_includes_with("* core\n")
    assert "passive_guard_core.sp" not in includes and includes.endswith("* core\n")
    assert includes.count(".include") == len(macro.CORE_LEVELS) - 1
