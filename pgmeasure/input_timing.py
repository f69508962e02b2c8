import math
import sys

from . import macro
from .model import COLUMNS, crossing, pwl, value_at
from .spice import ROOT, Corner, SimulationError, emit, include, read_table, run_ngspice

BENCH = "input_timing"

TIMING_PERIOD = 10e-9
TIMING_FIRST = 20e-9
# after rst_n the trim refuses cen until a code is set, so one edge with
# code_load high sets code 0 before the sweeps; code_load is held for most
# of that cycle, as the whole-macro benches hold it for a whole cycle
CODE_LOAD_EDGE = 10e-9
CODE_LOAD_FROM = 7e-9
CODE_LOAD_UNTIL = CODE_LOAD_EDGE + 0.7 * TIMING_PERIOD
# with the 0.5 ns step limit the code_set flop missed that edge at ff, 70 C
# and took it with 0.05 ns steps, so a source of breakpoints every 0.05 ns
# paces the 3 ns after the edge
PACE_STEP = 0.05e-9
PACE_SPAN = 3e-9
OFFSETS = [round(-0.6e-9 + 0.05e-9 * step, 12) for step in range(31)]
SAMPLE_AFTER = 4e-9
# each sweep moves one group of inputs across the clock edge; we is held
# high while the others move, since it enables the data register
SWEEPS = (("cen, a, d", ["cen", "a0", "a1", "a2", "a3"] + [f"d{c}" for c in range(COLUMNS)]), ("we", ["we"]))
CAPTURED = {"cen": "cen_q", "we": "we_q", **{f"a{b}": f"a{b}_q" for b in range(4)},
            **{f"d{c}": f"d{c}_q" for c in range(COLUMNS)}}


def trim_instance():
    path = ROOT / "cells/spice/passive_guard.sp"
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith("xtrim ")]
    if len(lines) != 1:
        raise SimulationError("passive_guard.sp has no single xtrim line")
    return lines[0]


def timing_schedule():
    """For every cycle: its clock edge, the sweep, the direction of the inputs
    that move and the offset of their change ahead of the edge (negative
    after it). Each offset is run rising and falling."""
    cycles = []
    for sweep, _ in SWEEPS:
        # we starts high, so its sweep falls first
        directions = (False, True) if sweep == "we" else (True, False)
        for offset in OFFSETS:
            for rising in directions:
                edge = TIMING_FIRST + len(cycles) * TIMING_PERIOD
                cycles.append({"edge": edge, "sweep": sweep, "rising": rising, "offset": offset})
    return cycles


def pace_points():
    """A pwl that turns every PACE_STEP from just before the code_load edge
    for PACE_SPAN, so that ngspice steps no longer than that there."""
    count = round(PACE_SPAN / PACE_STEP)
    start = CODE_LOAD_EDGE - 2 * PACE_STEP
    points = " ".join(f"{start + k * PACE_STEP:.6g} {k % 2}" for k in range(count + 1))
    return f"pwl(0 0 {points})"


def input_timing_deck(corner):
    """The trim's netlist, whose multiplexer passes the pins in normal mode,
    into the core's input flops (io), with every input from a bench driver."""
    vdd = corner.vdd
    cycles = timing_schedule()
    stop = cycles[-1]["edge"] + TIMING_PERIOD
    levels = {pin: [(0.0, vdd if pin == "we" else 0.0)] for pin in CAPTURED}
    for cycle in cycles:
        moving = dict(SWEEPS)[cycle["sweep"]]
        for pin in moving:
            levels[pin].append((cycle["edge"] - cycle["offset"], vdd if cycle["rising"] else 0.0))
    clock = [(0.0, 0.0), (CODE_LOAD_EDGE, vdd), (CODE_LOAD_EDGE + TIMING_PERIOD / 2, 0.0)]
    for cycle in cycles:
        clock += [(cycle["edge"], vdd), (cycle["edge"] + TIMING_PERIOD / 2, 0.0)]
    core = " ".join(["core_cen", "core_we"] + [f"core_a{b}" for b in range(4)] + [f"core_d{c}" for c in range(COLUMNS)])
    captured = " ".join(["cen_q", "we_q"] + [f"a{b}_q" for b in range(4)] + [f"d{c}_q" for c in range(COLUMNS)])
    lines = [f"* {BENCH}: setup and hold of the input pins", corner.header(), macro.trim_include(),
             include(ROOT / "cells/spice/io.sp"), *macro.OPTIONS,
             f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", f"Vbench vio 0 {vdd:g}",
             f"Vclk clk_source 0 {pwl(clock)}", "Xclk clk_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2",
             f"Vrst rst_source 0 {pwl([(0.0, 0.0), (5e-9, vdd)])}",
             "Xrst rst_source 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2",
             f"Vload load_source 0 {pwl([(0.0, 0.0), (CODE_LOAD_FROM, vdd), (CODE_LOAD_UNTIL, 0.0)])}",
             "Xload load_source 0 0 vio vio code_load sky130_fd_sc_hd__buf_2",
             f"Vpace pace 0 {pace_points()}", "Rpace pace 0 1k",
             "Vquiet quiet 0 0", "Rstart quiet trim_start 1k"]
    lines += [f"Rcode{b} quiet code_in{b} 1k" for b in range(5)]
    lines += [f"Rq{c} quiet q{c} 1k" for c in range(COLUMNS)]
    for pin, points in levels.items():
        lines += [f"V{pin} {pin}_source 0 {pwl(sorted(points))}",
                  f"X{pin} {pin}_source 0 0 vio vio {pin} sky130_fd_sc_hd__buf_2"]
    lines += [trim_instance(), f"Xio clk {core} {captured} vdd vss io"]
    probes = "v(clk) v(cen) v(we) " + " ".join(f"v({CAPTURED[pin]})" for pin in CAPTURED)
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran 20p {stop:.6g} 0 0.5n", "set wr_singlescale", f"wrdata timing.dat {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capture_window(results):
    """Setup and hold from the captures of a sweep: results holds
    (offset, captured the new value) for one direction and one group, the
    offset being the pins' lead on the clock. Setup is the smallest lead
    from which every capture is new, hold the smallest lag from which every
    capture is old; both in the offsets' unit."""
    if not results:
        raise SimulationError("no captures")
    ordered = sorted(results)
    if not ordered[-1][1]:
        raise SimulationError("the largest lead did not capture the new value")
    if ordered[0][1]:
        raise SimulationError("the largest lag captured the new value")
    setup = ordered[-1][0]
    for offset, new in reversed(ordered):
        if not new:
            break
        setup = offset
    hold = -ordered[0][0]
    for offset, new in ordered:
        if new:
            break
        hold = -offset
    return setup, hold


def input_timing(corner):
    run_ngspice(input_timing_deck(corner), corner.workdir, "timing")
    names = ["clk", "cen", "we"] + [CAPTURED[pin] for pin in CAPTURED]
    columns = read_table(corner.workdir / "timing.dat", list(range(len(names) + 1)))
    times = columns[0]
    waves = dict(zip(names, columns[1:]))
    vdd = corner.vdd
    found = {}
    for sweep, pins in SWEEPS:
        reference = "we" if sweep == "we" else "cen"
        for rising in (True, False):
            results = {pin: [] for pin in pins}
            for cycle in timing_schedule():
                if cycle["sweep"] != sweep or cycle["rising"] != rising:
                    continue
                t_clock = crossing(times, waves["clk"], vdd / 2, True, cycle["edge"] - 2e-9)
                t_pin = crossing(times, waves[reference], vdd / 2, rising, cycle["edge"] - 2e-9)
                for pin in pins:
                    level = value_at(times, waves[CAPTURED[pin]], cycle["edge"] + SAMPLE_AFTER)
                    if 0.2 * vdd < level < 0.8 * vdd:
                        raise SimulationError(f"{CAPTURED[pin]} sits between the rails after a capture")
                    results[pin].append(((t_clock - t_pin) * 1e9, (level > vdd / 2) == rising))
            for pin in pins:
                setup, hold = capture_window(results[pin])
                previous = found.get(sweep, (-math.inf, -math.inf))
                found[sweep] = (max(previous[0], setup), max(previous[1], hold))
    figures = {"t_setup_ns": max(value[0] for value in found.values()),
               "t_hold_ns": max(value[1] for value in found.values())}
    for sweep, (setup, hold) in found.items():
        group = "we" if sweep == "we" else "cen_a_d"
        figures[f"setup_{group}_ns"] = setup
        figures[f"hold_{group}_ns"] = hold
    return figures


def main():
    try:
        corner = Corner()
        figures = input_timing(corner)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(BENCH, name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
