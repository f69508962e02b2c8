import pytest

from pgmeasure import topcodes
from pgmeasure.regulator import nominal_underdrive
from pgmeasure.spice import SimulationError
from pgmeasure.topcodes import code_rows, collect, off_step, read_rows, table, write_rows


def staircase(vdd=1.62, step=0.0155, top=0.101, errors=None):
    """vwl of a regulator whose underdrive falls by step a code down to top at code 31, raised by errors."""
    errors = errors or {}
    return {code: vdd - (top + (31 - code) * step) + errors.get(code, 0.0) for code in range(32)}


def test_nominal_underdrive_counts_the_fixed_units():
    assert nominal_underdrive(31, 1.2) == pytest.approx(0.090)
    assert nominal_underdrive(30, 1.2) == pytest.approx(0.105)
    assert nominal_underdrive(0, 1.2) == pytest.approx(0.555)
    with pytest.raises(SimulationError):
        nominal_underdrive(32, 1.2)


def test_rows_of_a_clean_staircase():
    rows = code_rows("tt_0c", "tt", 1.62, 0, 1.2, staircase())
    assert [row["code"] for row in rows] == [28, 29, 30, 31]
    assert rows[3]["underdrive_mv"] == pytest.approx(101.0)
    assert rows[0]["underdrive_mv"] == pytest.approx(147.5)
    assert all(row["step_mv"] == pytest.approx(15.5) for row in rows)
    assert all(row["error_mv"] == pytest.approx(0.0, abs=1e-9) for row in rows)
    assert rows[3]["nominal_mv"] == pytest.approx(90.0)
    assert off_step(rows) == []


def test_a_code_short_of_its_step_is_reported_in_either_direction():
    # vwl 8 mV high at code 31 (underdrive short) and 8 mV low at code 29, against a half step of 7.75 mV
    rows = code_rows("sf_0c", "sf", 1.62, 0, 1.2, staircase(errors={31: 0.008, 29: -0.008, 28: 0.007}))
    assert rows[3]["error_mv"] == pytest.approx(-8.0)
    assert rows[1]["error_mv"] == pytest.approx(8.0)
    assert [row["code"] for row in off_step(rows)] == [29, 31]


def test_rows_fail_on_a_missing_or_impossible_vwl():
    values = staircase()
    del values[30]
    with pytest.raises(SimulationError):
        code_rows("tt_0c", "tt", 1.62, 0, 1.2, values)
    with pytest.raises(SimulationError):
        code_rows("tt_0c", "tt", 1.62, 0, 1.2, {**staircase(), 31: 1.7})
    with pytest.raises(SimulationError):
        code_rows("tt_0c", "tt", 1.62, 0, 1.2, {**staircase(), 31: float("nan")})
    # reference codes that do not fall give no step to judge by
    with pytest.raises(SimulationError):
        code_rows("tt_0c", "tt", 1.62, 0, 1.2, {**staircase(), 16: 1.5, 20: 1.4})


def write_corner(folder, name, errors=None):
    run = folder / "spec" / "top_codes" / name
    run.mkdir(parents=True)
    write_rows(run / "top_codes.csv", code_rows(name, name[:2], 1.62, int(name[3:-1]), 1.2, staircase(errors=errors)))


def test_collect_and_table(tmp_path):
    write_corner(tmp_path, "tt_0c")
    write_corner(tmp_path, "sf_0c", errors={31: 0.020})
    rows = collect(tmp_path, ["tt_0c", "sf_0c"])
    assert [(row["corner"], row["code"]) for row in rows][:5] == [("tt_0c", 28), ("tt_0c", 29), ("tt_0c", 30),
                                                                    ("tt_0c", 31), ("sf_0c", 28)]
    text = table(rows)
    assert "| sf_0c | 31 | 1.5390 | 81.0 | 101.0 | -20.0 | 15.50 | 90.0 |" in text
    assert "- sf_0c code 31: 81.0 mV against 101.0 mV" in text
    assert "tt_0c code" not in text
    clean = table(collect(tmp_path, ["tt_0c"]))
    assert "every code is within half a step" in clean


def test_collect_fails_on_a_missing_duplicate_or_garbled_corner(tmp_path):
    write_corner(tmp_path, "tt_0c")
    with pytest.raises(SimulationError):
        collect(tmp_path, ["tt_0c", "ss_0c"])
    copy = tmp_path / "again" / "tt_0c"
    copy.mkdir(parents=True)
    (copy / "top_codes.csv").write_text((tmp_path / "spec/top_codes/tt_0c/top_codes.csv").read_text())
    with pytest.raises(SimulationError):
        collect(tmp_path, ["tt_0c"])
    (copy / "top_codes.csv").write_text("corner,code\ntt_0c,31\n")
    with pytest.raises(SimulationError):
        read_rows(copy / "top_codes.csv")
    text = (tmp_path / "spec/top_codes/tt_0c/top_codes.csv").read_text().replace("1.5190", "1.5l90")
    (copy / "top_codes.csv").write_text(text)
    with pytest.raises(SimulationError):
        read_rows(copy / "top_codes.csv")


def test_table_mode_needs_its_corners(tmp_path, capsys):
    write_corner(tmp_path, "tt_0c")
    assert topcodes.main(["--table", str(tmp_path), "--corners", "tt_0c"]) == 0
    assert "| tt_0c | 28 |" in capsys.readouterr().out
    assert (tmp_path / "top_codes.csv").is_file()
    assert topcodes.main(["--table", str(tmp_path)]) == 1
    assert topcodes.main(["--table", str(tmp_path), "--corners", "tt_0c,fs_70c"]) == 1


def test_bench_prints_every_code_and_the_count(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace
    asked = []

    def fake(corner, codes, vdd, temp, workdir, name):
        asked.append((tuple(codes), vdd, temp))
        return staircase(errors={31: 0.010})
    monkeypatch.setattr(topcodes, "loaded_vwl", fake)
    corner = SimpleNamespace(name="sf_0c", process="sf", vdd=1.62, temp=0.0, params={"vref": 1.2}, workdir=tmp_path)
    topcodes.measure(corner)
    out = capsys.readouterr().out
    assert asked == [((16, 20, 28, 29, 30, 31), 1.62, 0.0)]
    assert "underdrive_code31_mv = 91\n" in out and "error_code31_mv = -10\n" in out
    assert "codes_off_step = 1\n" in out and "worst_error_mv = -10\n" in out
    assert len(read_rows(tmp_path / "top_codes.csv")) == 4
