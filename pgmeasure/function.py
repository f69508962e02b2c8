import os
import re
import sys
import time

from . import macro
from .codestep import find_code, report
from .netlist import schematic_netlist, shifted_variant
from .offset import HISTORIES, latch_drift, offset_histories, sense_target, skew_of
from .spice import Corner, SimulationError, emit, read_values

BENCH = "function"
IDLE_BEFORE = 1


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


def skews(accesses, expected, histories, drift=0.0, idle_before=IDLE_BEFORE):
    """Each column's skew against the bit it reads, as (time, volts) steps a
    setup time before each read's edge, and the read each output latch starts
    from: the inverse of its first read, so that read flips it.

    A latch's history is the bit it read last, and its skew is chosen from
    that history's mean so that mean and skew together oppose the data by the
    sense target, which holds the latch's aging drift."""
    target = sense_target(histories, drift)
    reads = [index for index, access in enumerate(accesses) if not access.write]
    if len(reads) != len(expected) or not reads:
        raise SimulationError(f"{len(reads)} reads for {len(expected)} expected words")
    points = {}
    presets = {}
    for column in range(macro.COLUMNS):
        last = 1 - ((expected[0] >> column) & 1)
        presets[column] = last
        steps = []
        for index, word in zip(reads, expected):
            bit = (word >> column) & 1
            value = skew_of(target, histories[last][0], bit)
            steps.append((macro.edge_time(idle_before + index) - macro.SETUP, value))
            last = bit
        points[column] = [(0.0, steps[0][1])] + steps
    return points, presets


def skewed_amplifiers(netlist, points, schematic=None):
    """One copy of sense_amp a column, with a stepped threshold shift in series
    with the gate of its bl input device, every finger of it."""
    texts, names = [], []
    for column in range(macro.COLUMNS):
        name = f"sense_amp_skew{column}"
        text = shifted_variant(netlist, "sense_amp", name, {"XINL": 0.0}, schematic)
        lines = text.splitlines()
        shift = [i for i, line in enumerate(lines) if line.startswith("VXINL_shift ")]
        if len(shift) != 1:
            raise SimulationError("the skew source of XINL is not in the copy of sense_amp")
        words = lines[shift[0]].split()
        lines[shift[0]] = " ".join(words[:3]) + " " + macro.pwl(points[column])
        texts.append("\n".join(lines) + "\n")
        names.append(name)
    return "".join(texts), names


def deck(corner, code, accesses, expected, histories, drift=0.0):
    vdd = corner.vdd
    points, presets = skews(accesses, expected, histories, drift)
    amplifiers, names = skewed_amplifiers(corner.netlist(), points, schematic_netlist("sense_amp"))
    lines = [f"* {BENCH}: passive_guard_core at 20 MHz, code {code}, every sense amplifier skewed",
             corner.header(), corner.netlist(), amplifiers,
             macro.core_includes_with(macro.core_with_sense(names)), *macro.OPTIONS,
             f"vsupply vdd 0 {vdd:g}", "vret ret 0 0"]
    lines += macro.static_inputs(code, vdd, corner.params["vref"])
    lines.append(macro.core_instance())
    stimulus, end, samples = macro.stimulus(accesses, vdd, idle_before=IDLE_BEFORE)
    lines += stimulus
    # start from the inverse pattern, so that every write flips its cells
    lines += macro.initial_state(lambda row: macro.checkerboard(row, inverse=True), vdd)
    for column, last in presets.items():
        q, qb = (vdd, 0.0) if last else (0.0, vdd)
        lines.append(f".ic v(xcore.xsense{column}.q)={q:g} v(xcore.xsense{column}.qb)={qb:g}")
    measures, names = macro.sample_measures(samples)
    first_edge = macro.edge_time(1)
    # a 2 ns step limit read every bit and gave the same droop as 1 ns at ss, in 13% less CPU
    lines += [".control", "set num_threads=1",
              "save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) "
              "v(q11) v(q12) v(q13) v(q14) v(q15) v(vwl) i(vsupply)",
              f"tran 1n {end:.12g} 0 2n"]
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
        histories = offset_histories(corner, corner.workdir)
        drift = latch_drift(corner, corner.workdir, histories[0][0])
        text, names, samples = deck(corner, result.code, accesses, expected, histories, drift)
        log = macro.run_from_written_state(text, corner.workdir, "function")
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
    for history in HISTORIES:
        mean, sigma, upper = histories[history]
        emit(BENCH, f"offset{history}_mean_mv", mean * 1e3)
        emit(BENCH, f"offset{history}_sigma_upper_mv", upper * 1e3)
    emit(BENCH, "latch_drift_mv", drift * 1e3)
    emit(BENCH, "skew_target_mv", sense_target(histories, drift) * 1e3)
    emit(BENCH, "cpu_s", cpu)
    emit(BENCH, "wall_s", time.time() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
