import os
import re
import sys
import time

from . import macro
from .codestep import find_code, report
from .spice import Corner, SimulationError, emit, read_values, run_ngspice

BENCH = "function"


def sequence():
    """Checkerboard over every row, read back, then its inverse on the first
    and last rows, read back; returns the accesses and the words expected."""
    accesses = [macro.Access(True, row, macro.checkerboard(row)) for row in range(macro.ROWS)]
    accesses += [macro.Access(False, row) for row in range(macro.ROWS)]
    expected = [macro.checkerboard(row) for row in range(macro.ROWS)]
    for row in (0, macro.ROWS - 1):
        accesses.append(macro.Access(True, row, macro.checkerboard(row, inverse=True)))
    for row in (0, macro.ROWS - 1):
        accesses.append(macro.Access(False, row))
        expected.append(macro.checkerboard(row, inverse=True))
    return accesses, expected


def operating_point_failed(log):
    return re.search(r"(gmin stepping failed|source stepping failed|"
                     r"transient op failed|initial operating point.*fail)", log, re.IGNORECASE)


def deck(corner, code, accesses):
    vdd = corner.vdd
    lines = [f"* {BENCH}: passive_guard_core at 20 MHz, code {code}", corner.header(),
             corner.netlist(), macro.core_includes(), *macro.OPTIONS,
             f"vsupply vdd 0 {vdd:g}", "vret ret 0 0"]
    lines += macro.static_inputs(code, vdd, corner.params["vref"])
    lines.append(macro.core_instance())
    stimulus, end, samples = macro.stimulus(accesses, vdd, idle_before=1)
    lines += stimulus
    # start from the inverse pattern, so that every write flips its cells
    lines += macro.initial_state(lambda row: macro.checkerboard(row, inverse=True), vdd)
    measures, names = macro.sample_measures(samples)
    first_edge = macro.edge_time(1)
    lines += [".control", "set num_threads=1",
              "save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) "
              "v(q11) v(q12) v(q13) v(q14) v(q15) v(vwl) i(vsupply)",
              f"tran 1n {end:.12g} 0 1n"]
    lines += measures
    lines += [f"meas tran vwl_idle avg v(vwl) from={first_edge - 10e-9:.12g} to={first_edge:.12g}",
              f"meas tran vwl_low min v(vwl) from={first_edge:.12g} to={end:.12g}",
              "print vwl_idle vwl_low", ".endc", ".end"]
    return "\n".join(lines) + "\n", names + ["vwl_idle", "vwl_low"], samples


def main():
    started = os.times()
    wall = time.time()
    try:
        corner = Corner()
        result = find_code(corner)
        report(BENCH, result)
        accesses, expected = sequence()
        text, names, samples = deck(corner, result.code, accesses)
        log = run_ngspice(text, corner.workdir, "function")
        if operating_point_failed(log):
            raise SimulationError("the operating point did not converge")
        values = read_values(log, names)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    errors, checked = macro.count_errors(values, samples, expected, corner.vdd)
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.user - started.user)
    emit(BENCH, "errors", errors)
    emit(BENCH, "bits_checked", checked)
    emit(BENCH, "vwl_idle_v", values["vwl_idle"])
    emit(BENCH, "vwl_droop_mv", 1e3 * (values["vwl_idle"] - values["vwl_low"]))
    emit(BENCH, "cpu_s", cpu)
    emit(BENCH, "wall_s", time.time() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
