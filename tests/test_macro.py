import math
from pathlib import Path

import pytest

from pgmeasure import macro
from pgmeasure.spice import SimulationError, read_values

CASES = Path(__file__).parent / "cases"


def test_checkerboard_alternates_by_row_and_inverts():
    assert macro.checkerboard(0) == 0x5555
    assert macro.checkerboard(1) == 0xAAAA
    assert macro.checkerboard(0, inverse=True) == 0xAAAA


def test_pwl_steps_with_an_edge():
    text = macro.pwl([(0.0, 0.0), (10e-9, 1.8), (20e-9, 1.8), (30e-9, 0.0)])
    assert text == "pwl(0 0 1e-08 0 1.01e-08 1.8 3e-08 1.8 3.01e-08 0)"


def test_stimulus_samples_each_read_after_its_edge():
    accesses = [macro.Access(True, 3, 0x1234), macro.Access(False, 3), macro.Access(False, 9)]
    lines, end, samples = macro.stimulus(accesses, 1.8, idle_before=1)
    assert samples == [(macro.edge_time(2) + macro.SAMPLE_AFTER_EDGE, 3),
                       (macro.edge_time(3) + macro.SAMPLE_AFTER_EDGE, 9)]
    assert end == pytest.approx(macro.edge_time(6))
    a0 = next(line for line in lines if line.startswith("va0_src"))
    # row 3 sets a0 a setup time before the first access's edge
    assert f"{macro.edge_time(1) - macro.SETUP + macro.EDGE:.12g} 1.8" in a0


def test_count_errors_reads_levels_against_words():
    samples = [(0.0, 0), (1.0, 1)]
    values = {}
    for index, word in enumerate([0x5555, 0xAAAA]):
        for column in range(16):
            values[f"read{index}_{column}"] = 1.8 if (word >> column) & 1 else 0.0
    assert macro.count_errors(values, samples, [0x5555, 0xAAAA], 1.8) == (0, 32)
    values["read1_0"] = 1.8
    values["read0_1"] = 0.9
    assert macro.count_errors(values, samples, [0x5555, 0xAAAA], 1.8) == (2, 32)


def test_count_errors_missing_bit_fails():
    with pytest.raises(KeyError):
        macro.count_errors({}, [(0.0, 0)], [0], 1.8)


def test_initial_state_stores_the_pattern():
    lines = macro.initial_state(lambda row: 0x0001 if row == 0 else 0, 1.8)
    assert ".ic v(xcore.xarray.xcell_r0_c0_q)=1.8 v(xcore.xarray.xcell_r0_c0_qb)=0" in lines
    assert ".ic v(xcore.xarray.xcell_r0_c1_q)=0 v(xcore.xarray.xcell_r0_c1_qb)=1.8" in lines
    assert ".ic v(xcore.xarray.xcell_r15_c15_q)=0 v(xcore.xarray.xcell_r15_c15_qb)=1.8" in lines
    assert len(lines) == 256


def test_cell_node_follows_the_extracted_names():
    assert macro.cell_node(15, 0, "qb") == "xcore.xarray.xcell_r15_c0_qb"
    assert macro.cell_node(2, 11, "q", prefix="") == "xarray.xcell_r2_c11_q"
    with pytest.raises(ValueError):
        macro.cell_node(0, 0, "bl")


def test_core_levels_leave_the_array_to_the_extracted_netlist():
    assert not any("array" in path or "column" in path for path in macro.CORE_LEVELS)


WRITTEN_DECK = """* two nodes, one held
vin in 0 1
rin in a 1k
ca a 0 1p
rb b 0 1k
cb b 0 1p
.ic v(b)=0.5
.control
set num_threads=1
tran 10p 2n 0 10p
meas tran a_start find v(a) at=1p
meas tran b_late find v(b) at=1n
print a_start b_late
.endc
.end
"""


def test_operating_point_is_read_without_device_internals():
    nodes = macro.read_operating_point(CASES / "operating_point_print.txt")
    assert nodes == {"a0": pytest.approx(4.642605e-09), "vwl": pytest.approx(1.330209),
                     "xcore.xarray.xcell_r0_c0_q": pytest.approx(0.6724111),
                     "xa0_drv.a_27_47#": pytest.approx(1.8)}


def test_operating_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError):
        macro.read_operating_point(tmp_path / "none.txt")
    with pytest.raises(SimulationError, match="garbled"):
        macro.read_operating_point(CASES / "operating_point_garbled.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SimulationError):
        macro.read_operating_point(tmp_path / "empty.txt")


def test_operating_point_deck_drops_the_held_state():
    text = macro.operating_point_deck(WRITTEN_DECK, "op.txt")
    assert ".ic" not in text and "tran" not in text
    assert "print all > op.txt" in text and text.count(".control") == 1


def test_transient_deck_lays_the_held_state_over_the_solution():
    text = macro.written_transient_deck(WRITTEN_DECK, {"in": 1.0, "a": 1.0, "b": 0.0})
    assert "tran 10p 2n 0 10p uic" in text
    assert ".ic v(a)=1" in text and ".ic v(in)=1" in text
    # the deck's own value wins over the solved one
    assert ".ic v(b)=0.5" in text and ".ic v(b)=0\n" not in text


def test_transient_deck_refuses_a_held_node_outside_the_circuit():
    with pytest.raises(SimulationError, match="not in the circuit"):
        macro.written_transient_deck(WRITTEN_DECK, {"in": 1.0, "a": 1.0})
    with pytest.raises(SimulationError, match="transients"):
        macro.written_transient_deck(WRITTEN_DECK.replace("print a_start", "tran 10p 1n\nprint a_start"),
                                     {"in": 1.0, "a": 1.0, "b": 0.0})
    with pytest.raises(SimulationError, match="control"):
        macro.operating_point_deck(WRITTEN_DECK.replace(".endc\n", ""), "op.txt")


def test_written_state_run_starts_from_the_solved_circuit(tmp_path):
    # a plain uic would start a at 0; b decays from its held 0.5 with 1 ns
    values = read_values(macro.run_from_written_state(WRITTEN_DECK, tmp_path, "written"),
                         ["a_start", "b_late"])
    assert values["a_start"] == pytest.approx(1.0, abs=1e-3)
    assert values["b_late"] == pytest.approx(0.5 * math.exp(-1), rel=0.02)


def test_joined_nets_take_the_solved_value_of_their_net():
    nodes = {"vdd": 1.8, "xtop.vwl": 1.2}
    assert macro.joined_nodes(nodes, {"xtop.xcore.vdd_array": "vdd", "XTOP.X.V": "xtop.vwl"}) == \
        {"xtop.xcore.vdd_array": 1.8, "xtop.x.v": 1.2}
    with pytest.raises(SimulationError):
        macro.joined_nodes(nodes, {"xtop.xcore.vdd_array": "vdd_missing"})
    with pytest.raises(SimulationError):
        macro.joined_nodes(nodes, {"xtop.vwl": "vdd"})
