import pytest

from pgmeasure import area
from pgmeasure.spice import SimulationError

LIBERTY = """library (test) {
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_footprint : "inv";
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        cell_leakage_power : 1.0;
        area : 17.516800000;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_footprint : "nand2";
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536000000;
    }
}
"""

NETLIST = """.subckt level a y vdd vss
* a comment that names sky130_fd_sc_hd__inv_1
Xone a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
Xtwo b vss vss vdd vdd y sky130_fd_sc_hd__buf_8
Xthree b vss vss vdd vdd z sky130_fd_sc_hd__buf_8
c1 y vss 5f
.ends
"""


def test_cell_counts_take_instance_lines_only():
    assert area.cell_counts(NETLIST) == {"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__buf_8": 2}


def test_level_area_known_answer():
    table = area.level_areas({"level": NETLIST}, LIBERTY)
    assert table["level"][0] == 3
    assert table["level"][1] == pytest.approx(3.7536 + 2 * 17.5168)


def test_an_area_is_never_borrowed_from_the_next_cell():
    with pytest.raises(SimulationError):
        area.liberty_areas(LIBERTY, ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(SimulationError):
        area.liberty_areas(LIBERTY, ["sky130_fd_sc_hd__missing_1"])
    with pytest.raises(SimulationError):
        area.liberty_areas(LIBERTY.replace("17.516800000", "-1"), ["sky130_fd_sc_hd__buf_8"])


def test_a_level_without_standard_cells_fails():
    with pytest.raises(SimulationError):
        area.level_areas({"empty": ".subckt e a\nr1 a 0 1\n.ends\n"}, LIBERTY)


def test_a_missing_liberty_file_fails(tmp_path):
    assert area.main(["--liberty", str(tmp_path / "none.lib")]) == 1
