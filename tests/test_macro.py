import pytest

from pgmeasure import macro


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
