import sys

from . import macro
from .codestep import find_code, report
from .function import operating_point_failed
from .spice import Corner, SimulationError, emit, read_values

BENCH = "power"
LOAD_CYCLE = 1
PAIRS = 10


def deck(corner, code):
    vdd = corner.vdd
    accesses = []
    expected = []
    for row in range(PAIRS):
        word = macro.checkerboard(row, inverse=True)
        accesses += [macro.Access(True, row, word), macro.Access(False, row)]
        expected.append(word)
    first = LOAD_CYCLE + 1 + macro.SETTLE_CYCLES
    # the clock stops while the word-line level settles to the restored code
    clocked = set(range(LOAD_CYCLE + 1)) | set(range(first, first + len(accesses) + 2))
    stimulus, end, samples = macro.stimulus(accesses, vdd, idle_before=first, clock_cycles=clocked)
    start, stop = macro.edge_time(first), macro.edge_time(first + len(accesses))
    lines = [f"* {BENCH}: passive_guard, alternating writes and reads at 20 MHz, code {code}",
             corner.header(), corner.netlist(), macro.top_includes(), *macro.OPTIONS,
             f"vsupply vdd 0 {vdd:g}", macro.top_instance()]
    lines += [line for line in stimulus]
    lines += macro.top_controls(code, vdd, corner.params["vref"], LOAD_CYCLE)
    lines += macro.top_cell_state(macro.checkerboard, vdd)
    measures, names = macro.sample_measures(samples)
    # a 5 ns step limit gave 72.62 uA where 1 ns gave 72.99 uA at tt, in 26% less CPU
    lines += [".control", "set num_threads=1",
              "save " + " ".join(f"v(q{b})" for b in range(16)) + " i(vsupply) v(xtop.vwl) "
              + " ".join(f"v(code_out{b})" for b in range(5)),
              f"tran 1n {end:.12g} 0 5n"]
    lines += measures
    lines += [f"meas tran supply avg i(vsupply) from={start:.12g} to={stop:.12g}",
              ] + macro.code_measures(start) + ["print supply", ".endc", ".end"]
    return "\n".join(lines) + "\n", names + ["supply"] + macro.CODE_NAMES, samples, expected


def main():
    try:
        corner = Corner()
        result = find_code(corner)
        report(BENCH, result)
        text, names, samples, expected = deck(corner, result.code)
        log = macro.run_from_written_state(text, corner.workdir, "power")
        if operating_point_failed(log):
            raise SimulationError("the operating point did not converge")
        values = read_values(log, names)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    try:
        macro.check_code(values, result.code, corner.vdd)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    errors, checked = macro.count_errors(values, samples, expected, corner.vdd)
    emit(BENCH, "supply_ua", -1e6 * values["supply"])
    emit(BENCH, "errors", errors)
    emit(BENCH, "bits_checked", checked)
    return 0


if __name__ == "__main__":
    sys.exit(main())
