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
# each sweep moves one group of inputs across the clock edge and judges the
# flops of the pins listed; we is held high while cen, a and d move, since
# it enables the data register
SWEEPS = (("cen, a, d", ["cen", "a0", "a1", "a2", "a3"] + [f"d{c}" for c in range(COLUMNS)]),
          ("we", ["we"] + [f"d{c}" for c in range(COLUMNS)]))
CAPTURED = {"cen": "cen_q", "we": "we_q", **{f"a{b}": f"a{b}_q" for b in range(4)},
            **{f"d{c}": f"d{c}_q" for c in range(COLUMNS)}}
# we is judged on the we flop and on the sixteen data flops that it
# enables, each judged edge writing a word unlike the register's; the
# sweep reaches a lead of 2.1 ns, past the data register's setup at ss
WE_OFFSETS = [round(-0.6e-9 + 0.05e-9 * step, 12) for step in range(55)]
# in the sweep of we, d takes each cycle's word this long before its edge,
# well ahead of we's largest lead
D_LEAD = 5e-9
# after a write that a read follows, and after a judged fall, we returns
# this long after the edge, clear of its hold
WE_RETURN = 2.5e-9
# each bit changes in every judged edge, eight rising and eight falling;
# the two words swap from one lead to the next, so each flop sees both
WORDS = (0xAAAA, 0x5555)


def trim_instance():
    path = ROOT / "cells/spice/passive_guard.sp"
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith("xtrim ")]
    if len(lines) != 1:
        raise SimulationError("passive_guard.sp has no single xtrim line")
    return lines[0]


def timing_schedule():
    """For every cycle: its clock edge, the sweep and its role. A judged
    cycle of the sweep of cen, a and d carries the direction of the inputs
    and their lead on the edge (negative after it), run rising and falling
    at each lead. In the sweep of we, each judged cycle also carries the
    word that d brings (word) and the word that the register holds before
    it (held), set by a write just before: we falls across the edge after a
    write, and rises across it after a write and a read."""
    cycles = []

    def add(**fields):
        fields["edge"] = TIMING_FIRST + len(cycles) * TIMING_PERIOD
        cycles.append(fields)

    for offset in OFFSETS:
        for rising in (True, False):
            add(sweep="cen, a, d", role="judged", rising=rising, offset=offset)
    # we is high from the other sweep, so the sweep of we falls first
    for step, offset in enumerate(WE_OFFSETS):
        held, word = WORDS if step % 2 == 0 else WORDS[::-1]
        add(sweep="we", role="write", word=held)
        add(sweep="we", role="judged", rising=False, offset=offset, word=word, held=held)
        add(sweep="we", role="write", word=held)
        add(sweep="we", role="read", word=held)
        add(sweep="we", role="judged", rising=True, offset=offset, word=word, held=held)
    return cycles


def bit(word, column):
    return bool(word >> column & 1)


def expected_new(cycle):
    """The level that each flop judged in a cycle takes when its inputs meet
    the edge: in the sweep of cen, a and d the new level of the inputs, and
    in the sweep of we the new level of we on we_q, and on each data flop
    the word's bit when we rises, the held word's bit when it falls."""
    if cycle["sweep"] != "we":
        return {pin: cycle["rising"] for pin in dict(SWEEPS)[cycle["sweep"]]}
    kept = cycle["word"] if cycle["rising"] else cycle["held"]
    return {"we": cycle["rising"], **{f"d{c}": bit(kept, c) for c in range(COLUMNS)}}


def input_levels(cycles, vdd):
    """(time, level) of each input's source: in the sweep of cen, a and d the
    moving pins change at their lead; in the sweep of we, d takes the cycle's
    word D_LEAD before each edge, we moves at the judged lead, and we
    returns WE_RETURN after a write that a read follows and after a judged
    fall."""
    levels = {pin: [(0.0, vdd if pin == "we" else 0.0)] for pin in CAPTURED}
    for index, cycle in enumerate(cycles):
        edge = cycle["edge"]
        if cycle["sweep"] != "we":
            for pin in dict(SWEEPS)[cycle["sweep"]]:
                levels[pin].append((edge - cycle["offset"], vdd if cycle["rising"] else 0.0))
            continue
        for c in range(COLUMNS):
            levels[f"d{c}"].append((edge - D_LEAD, vdd if bit(cycle["word"], c) else 0.0))
        following = cycles[index + 1]["role"] if index + 1 < len(cycles) else None
        if cycle["role"] == "write" and following == "read":
            levels["we"].append((edge + WE_RETURN, 0.0))
        if cycle["role"] == "judged":
            levels["we"].append((edge - cycle["offset"], vdd if cycle["rising"] else 0.0))
            if not cycle["rising"]:
                levels["we"].append((edge + WE_RETURN, vdd))
    return {pin: sorted(points) for pin, points in levels.items()}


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
    levels = input_levels(cycles, vdd)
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
        lines += [f"V{pin} {pin}_source 0 {pwl(points)}",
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
    return judge(columns[0], dict(zip(names, columns[1:])), corner.vdd)


def judge(times, waves, vdd):
    """Setup and hold of each sweep from the waves of clk, cen, we and the
    flops' outputs; fails where a flop sits between the rails, where the
    register did not hold its written word before a judged edge of we, or
    where a sweep's window does not close."""
    found = {}
    cycles = timing_schedule()
    for sweep, pins in SWEEPS:
        reference = "we" if sweep == "we" else "cen"
        largest_lead = max(WE_OFFSETS if sweep == "we" else OFFSETS)
        for rising in (True, False):
            results = {pin: [] for pin in pins}
            for cycle in cycles:
                if cycle["sweep"] != sweep or cycle["role"] != "judged" or cycle["rising"] != rising:
                    continue
                # from 1.1 ns before the sweep's largest lead, clear of the
                # last clock edge and of the pin's previous move
                search_from = cycle["edge"] - largest_lead - 1.1e-9
                t_clock = crossing(times, waves["clk"], vdd / 2, True, search_from)
                t_pin = crossing(times, waves[reference], vdd / 2, rising, search_from)
                if sweep == "we":
                    # the judgement holds only if the register held its word
                    before = cycle["edge"] - 0.5e-9
                    for c in range(COLUMNS):
                        level = value_at(times, waves[f"d{c}_q"], before)
                        if (level > vdd / 2) != bit(cycle["held"], c) or 0.2 * vdd < level < 0.8 * vdd:
                            raise SimulationError(f"d{c}_q did not hold the written word before the edge at "
                                                  f"{cycle['edge'] * 1e9:.6g} ns")
                new = expected_new(cycle)
                for pin in pins:
                    level = value_at(times, waves[CAPTURED[pin]], cycle["edge"] + SAMPLE_AFTER)
                    if 0.2 * vdd < level < 0.8 * vdd:
                        raise SimulationError(f"{CAPTURED[pin]} sits between the rails after a capture")
                    results[pin].append(((t_clock - t_pin) * 1e9, (level > vdd / 2) == new[pin]))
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
