import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pgmeasure.margins import read_snm

ROOT = Path(__file__).resolve().parent.parent
found = importlib.util.spec_from_file_location("plot_main_curves", ROOT / "doc/plots/plot_main_curves.py")
plots = importlib.util.module_from_spec(found)
found.loader.exec_module(plots)

VDD = 1.8
HEADER = """* {name}
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/{process}.spice
.temp {temp}
.param vdd={vdd}
"""


def mean_rows(means):
    return [{"row": "read_snm_mean", "where": f"{corner}, mean of 20 samples", "value": str(value)}
            for corner, value in means] + [{"row": "writability", "where": "ss", "value": "277.4"}]


def test_worst_read_corner_is_the_lowest_mean_in_either_order():
    assert plots.worst_read_corner(mean_rows([("tt", 338.4), ("ff", 274.6)])) == ("ff", 274.6)
    assert plots.worst_read_corner(mean_rows([("ff", 274.6), ("tt", 338.4)])) == ("ff", 274.6)
    assert plots.worst_read_corner(mean_rows([("ss", 150.0), ("ff", 274.6)])) == ("ss", 150.0)


def test_worst_read_corner_needs_a_number():
    with pytest.raises(SystemExit, match="read_snm_mean"):
        plots.worst_read_corner(mean_rows([]))
    with pytest.raises(SystemExit, match="not a number"):
        plots.worst_read_corner(mean_rows([("tt", "nan mV")]))


def step_inverter(threshold, points=721, width=0.002):
    inputs = np.linspace(0, VDD, points)
    return inputs, np.interp(inputs, [0, threshold - width, threshold + width, VDD], [VDD, VDD, 0, 0])


def margins_run(tmp_path, scale=1.0):
    """A margins folder whose sweeps hold a read SNM near 700 mV, printed times scale."""
    run = tmp_path / "run"
    folder = run / "spec/margins/ff"
    (folder / "margins").mkdir(parents=True)
    halves = [step_inverter(0.7), step_inverter(0.8)]
    for name, (inputs, outputs) in zip(("left.txt", "right.txt"), halves):
        (folder / "margins" / name).write_text("".join(f" {x:.6e} {y:.6e}\n" for x, y in zip(inputs, outputs)))
    snm = 1e3 * read_snm(*halves)
    assert snm == pytest.approx(700, abs=5)
    (folder / "command.log").write_text(f"code = 6\nvwl_v = 1.448\nread_snm_mv = {scale * snm:.3f}\n")
    (folder / "header.spice").write_text(HEADER.format(name="ff", process="ff", temp=70, vdd=1.98))
    return run


def test_butterfly_agrees_with_the_printed_snm(tmp_path):
    run = margins_run(tmp_path)
    cell = plots.butterfly(run, mean_rows([("tt", 338.4), ("ff", 274.6)]))
    assert (cell["corner"], cell["code"], cell["vdd"], cell["temp"]) == ("ff", 6, 1.98, 70.0)


def test_butterfly_fails_on_a_printed_snm_it_does_not_find(tmp_path):
    run = margins_run(tmp_path, scale=0.5)
    with pytest.raises(SystemExit, match="the bench printed 349"):
        plots.butterfly(run, mean_rows([("ff", 274.6)]))


def test_butterfly_fails_on_a_garbled_or_missing_sweep(tmp_path):
    run = margins_run(tmp_path)
    left = run / "spec/margins/ff/margins/left.txt"
    left.write_text(left.read_text() + " 1.8 ERROR\n")
    with pytest.raises(SystemExit, match="not two numbers"):
        plots.butterfly(run, mean_rows([("ff", 274.6)]))
    left.unlink()
    with pytest.raises(SystemExit, match="missing .*left.txt"):
        plots.butterfly(run, mean_rows([("ff", 274.6)]))


def test_slowest_column_in_either_order():
    assert plots.slowest_column([{"clk_to_out_ns": 4.96}, {"clk_to_out_ns": 4.10}]) == 0
    assert plots.slowest_column([{"clk_to_out_ns": 4.10}, {"clk_to_out_ns": 4.96}]) == 1


def write_sweep(path, rows):
    path.write_text("vdd_v,code,vwl_v,temp_c\n" + "".join(f"{vdd},{code},{vwl},25\n" for vdd, code, vwl in rows))


def test_underdrive_change_known_answer(tmp_path):
    # underdrive 0.63 V at 1.62 V and 0.62 V at 1.98 V at code 0, 5 mV apart at the rest
    rows = [("1.62", code, 0.99 + 0.015 * code) for code in range(32)]
    rows += [("1.98", 0, 1.36)] + [("1.98", code, 1.345 + 0.015 * code) for code in range(1, 32)]
    path = tmp_path / "vwl_codes.csv"
    write_sweep(path, rows)
    assert plots.underdrive_change(plots.vwl_codes(path)["curves"]) == pytest.approx(0.010, abs=1e-9)

    # an underdrive that grows with the supply counts as well as one that shrinks
    rows[32 + 5] = ("1.98", 5, 1.345 + 0.015 * 5 + 0.02)
    write_sweep(path, rows)
    assert plots.underdrive_change(plots.vwl_codes(path)["curves"]) == pytest.approx(0.015, abs=1e-9)


def test_vwl_sweep_needs_every_code_and_clean_lines(tmp_path):
    path = tmp_path / "vwl_codes.csv"
    rows = [(vdd, code, 1.0) for vdd in ("1.62", "1.98") for code in range(32)]
    write_sweep(path, rows[:-1])
    with pytest.raises(SystemExit, match="31 of the 32 codes at 1.98"):
        plots.vwl_codes(path)
    write_sweep(path, rows)
    path.write_text(path.read_text().replace("1.98,7,1.0", "1.98,7,"))
    with pytest.raises(SystemExit, match="unparsed"):
        plots.vwl_codes(path)


def standby_run(folder, name, process, vdd, temp, log):
    run = folder / "spec/retention" / name
    run.mkdir(parents=True)
    (run / "header.spice").write_text(HEADER.format(name=name, process=process, temp=temp, vdd=vdd))
    (run / "command.log").write_text(log)


def test_retention_groups_by_process_and_sorts_by_temperature(tmp_path):
    standby_run(tmp_path, "tt_70c", "tt", 1.8, 70, "supply_na = 40.5\nerrors = 0\n")
    standby_run(tmp_path, "tt", "tt", 1.8, 25, "supply_na = 11.6\nerrors = 0\n")
    standby_run(tmp_path, "ff", "ff", 1.98, 70, "supply_na = 37.3\nerrors = 0\n")
    series = plots.retention(tmp_path)["series"]
    assert series[("tt", 1.8)] == [(25.0, 11.6, "tt"), (70.0, 40.5, "tt_70c")]
    assert series[("ff", 1.98)] == [(70.0, 37.3, "ff")]


def test_retention_fails_on_a_run_without_its_current(tmp_path):
    standby_run(tmp_path, "tt", "tt", 1.8, 25, "supply_na = 11.6\nerrors = 0\n")
    standby_run(tmp_path, "tt_0c", "tt", 1.8, 0, "standby: the operating point did not converge\n")
    with pytest.raises(SystemExit, match="tt_0c/command.log has no supply_na"):
        plots.retention(tmp_path)


def test_retention_fails_on_read_errors(tmp_path):
    standby_run(tmp_path, "tt", "tt", 1.8, 25, "supply_na = 11.6\nerrors = 2\n")
    with pytest.raises(SystemExit, match="2 bits"):
        plots.retention(tmp_path)


def test_a_missing_run_folder_or_values_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plots.main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "png")])
    (tmp_path / "run").mkdir()
    with pytest.raises(SystemExit, match="missing .*values.csv"):
        plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "png")])
    assert not (tmp_path / "png").exists()
