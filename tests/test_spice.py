import pytest

from pgmeasure.spice import Corner, SimulationError, emit, read_table, read_values


def test_read_values_takes_the_last_printed():
    log = "x = 1.0\nnoise\nx = 2.5e-3\ny = -4\n"
    assert read_values(log, ["x", "y"]) == {"x": 2.5e-3, "y": -4.0}


def test_read_values_missing_fails():
    with pytest.raises(SimulationError):
        read_values("x = 1\n", ["x", "y"])


def test_read_values_garbled_fails():
    with pytest.raises(SimulationError):
        read_values("x = 1.2.3\n", ["x"])


def test_read_table_columns(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("0 1 2\n1 3 4\n")
    assert read_table(path, [0, 2]) == [[0.0, 1.0], [2.0, 4.0]]


@pytest.mark.parametrize("text", ["", "0 1\n1 x\n", "0 1 2\n1 2\n"])
def test_read_table_bad_input_fails(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path, [0, 1])


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.dat", [0])


def test_emit_prints_the_figure(capsys):
    emit("bench", "errors", 3)
    assert capsys.readouterr().out == "errors = 3\n"


def test_emit_refuses_nan():
    with pytest.raises(SimulationError):
        emit("bench", "x", float("nan"))


def corner_env(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 70\n.param vdd=1.98\n")
    env = {"SIGNOFF_CORNER": "ff", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.98",
           "SIGNOFF_TEMP": "70", "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_SEED": "", "SIGNOFF_VREF": "1.2", "SIGNOFF_DVT_PD_AGED": "0.052",
           "SIGNOFF_DVT_PU_AGED": "0.1"}
    env.update(changes)
    return env


def test_header_replaces_supply_temperature_and_mismatch(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    corner = Corner(corner_env(tmp_path))
    text = corner.header(vdd=1.62, temp=25, mismatch=True, seed=9)
    assert ".param vdd=1.62" in text and ".temp 25" in text
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=9" in text
    assert "1.98" not in text and "70" not in text


def test_corner_reads_parameters(tmp_path):
    corner = Corner(corner_env(tmp_path, SIGNOFF_SEED="4"))
    assert corner.params == {"vref": 1.2, "dvt_pd_aged": 0.052, "dvt_pu_aged": 0.1}
    assert corner.seed == 4 and corner.vdd == 1.98


def test_corner_without_signoff_fails(tmp_path):
    env = corner_env(tmp_path)
    del env["SIGNOFF_HEADER"]
    with pytest.raises(SimulationError):
        Corner(env)


def test_corner_without_aging_parameter_fails(tmp_path):
    env = corner_env(tmp_path)
    del env["SIGNOFF_DVT_PU_AGED"]
    with pytest.raises(SimulationError):
        Corner(env)
