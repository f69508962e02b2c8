import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import regulator
from .macro import pwl
from .spice import ROOT, Corner, SimulationError, emit, read_table, run_ngspice
from .verilog import MODEL_SOURCES, TRIM_SOURCES, run_icarus, write_parameters

TRIM_VDD = 1.62
# the harness drives the model's vref pin with this
TRIM_VREF = 1.2
TRIM_TEMP = 25.0
CLOCK_S = 50e-9
COPIES = 256
# a deck's transients slow down with every cell in it, since each flip sets
# the step for all; two pairs a deck took 19% less CPU than four, and one
# pair more, because of the loads (tt, sample 1, run by hand)
BATCH = 2
NEVER_V = 9.999999
LEVELS = 33
NEVER = LEVELS
# one weak write as the trim makes it. Precharge lets go at the clock edge,
# the word line rises about a nanosecond later (1.4 ns at tt in the model
# bench) and stays up for the rest of the 25 ns high phase, and wen follows
# the delayed clock. The extracted bitline with its column circuits is 17 to
# 20 fF near vdd and about 21 fF over a 2 V fall (model bench), and with
# the other bitline held the level barely depends on it. A cell is judged
# 2 ns after its word line has closed, when it has settled to one side.
PRECHARGE_OFF_S = 0.2e-9
WL_OPEN_S = 1.0e-9
WEN_ON_S = 1.2e-9
WINDOW_S = 23.5e-9
JUDGE_S = WL_OPEN_S + WINDOW_S + 2e-9
BITLINE_F = 21e-15
STEP_S = 0.1e-9
# without a maximum step ngspice takes tstep as its largest, 300 points a write
MAX_STEP_S = 2e-9
# the slowest full-range code step, 2.3 us, leaves over 2 us inside the band
# before the last microsecond that sets the final level
STEP_SETTLE_S = 5e-6


@dataclass
class CodeResult:
    code: int
    trim_fail: bool
    vwl: dict
    write0: list
    write1: list
    fall_per_cycle: float
    rise_per_cycle: float
    cpu_s: float = 0.0
    extra: dict = field(default_factory=dict)


def mismatch_on(header):
    hit = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if hit is None:
        raise SimulationError("the header does not set MC_MM_SWITCH")
    return float(hit.group(1)) != 0.0


def word_line_levels(vwl):
    """The probed levels: one below code 0, at the same spacing as codes 0 and 1,
    then the level of each code. A cell first written at level k is written at
    code k - 1 and above, so the levels between codes add nothing to the trim."""
    return [vwl[0] - (vwl[1] - vwl[0])] + [vwl[c] for c in range(32)]


def batch_seed(seed, batch):
    """The seed of one threshold deck in a mismatch run: distinct for every
    sample below 1000 and every deck below 1000, and never a sample's own."""
    if not 0 <= batch < 1000:
        raise SimulationError(f"threshold deck {batch} is out of range")
    return 1000 * (seed + 1) + batch


def without_seed(header):
    # mc_source reads the deck's own seed option again, which would give every
    # deck the same draws, so the seed is set by setseed before each load
    return re.sub(r"^\.option\s+seed\s*=.*\n?", "", header, flags=re.MULTILINE | re.IGNORECASE)


def cell_names(pairs):
    """The cells of a deck in data order, the write of 0 and then of 1 of each pair."""
    return [name for index in range(pairs) for name in (f"zero{index}", f"one{index}")]


def threshold_circuit(header, pairs, vdd):
    """Pairs of cells written against the weak driver in one high phase, each
    cell on a word-line level of its own, stored with the complement of its
    data through node sets, on precharged bitlines of the extracted load."""
    lines = ["* weak-driver write threshold cells", header,
             ".option num_threads=1",
             # gmin and source stepping restart every cell of the deck from
             # scratch, so a cell may start in its written state
             ".option gminsteps=0 srcsteps=0",
             # a cell just at its threshold flips late or not at all, and with
             # 2 ns steps the default truncation error let one such cell flip
             # that 0.05 ns steps keep; trtol=1 gives the outcome of 0.05 ns
             # steps, and bypass skips the devices that do not move
             ".option trtol=1 bypass=1",
             f"vsupply vdd 0 {vdd:g}",
             f"vdata1 dhigh 0 {vdd:g}",
             "vdata0 dlow 0 0",
             f"venable wen 0 {pwl([(0, 0), (WEN_ON_S, vdd)])}",
             f"vprecharge pre_n 0 {pwl([(0, 0), (PRECHARGE_OFF_S, vdd)])}",
             f"vweak weak 0 {vdd:g}",
             f"vwindow window 0 {pwl([(0, 0), (WL_OPEN_S, 1), (WL_OPEN_S + WINDOW_S, 0)])}"]
    for name in cell_names(pairs):
        lines += [f"v{name} {name}_level 0 0",
                  f"b{name} {name}_wl 0 v=v({name}_level)*v(window)"]

    # cells and drivers, then the precharge devices
    for index in range(pairs):
        zero, one = f"zero{index}", f"one{index}"
        lines += [f"x{zero} {zero}_bl {zero}_blb {zero}_wl vdd 0 bitcell",
                  f"xdrive{zero} {zero}_bl {zero}_blb dlow wen weak vdd 0 write_driver",
                  f"x{one} {one}_bl {one}_blb {one}_wl vdd 0 bitcell",
                  f"xdrive{one} {one}_bl {one}_blb dhigh wen weak vdd 0 write_driver"]
    for name in cell_names(pairs):
        lines += [f"xprecharge{name} {name}_bl {name}_blb pre_n vdd precharge",
                  f"cbl{name} {name}_bl 0 {BITLINE_F:g}",
                  f"cblb{name} {name}_blb 0 {BITLINE_F:g}"]

    # unwritten states, bitlines precharged
    for index in range(pairs):
        lines.append(f".nodeset v(xzero{index}.q)={vdd:g} v(xzero{index}.qb)=0 "
                     f"v(xone{index}.q)=0 v(xone{index}.qb)={vdd:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def unwritten(name, q, vdd):
    # a cell that writes 0 holds q high until it is written
    return q > vdd / 2 if name.startswith("zero") else q < vdd / 2


def probe_lines(names, deck, vdd):
    """One weak write of every cell at its level, the outcome of each cell in
    kept (1 for a cell still unwritten) and a row appended to thresholds.dat:
    the deck, then the word-line level and the final q of every cell."""
    lines = [f"tran {STEP_S:g} {JUDGE_S:g} 0 {MAX_STEP_S:g}", "let last = length(time) - 1",
             f"let kept = vector({len(names)})"]
    for k, name in enumerate(names):
        # the same test as unwritten(), on the cell after the word line has closed
        test = "gt" if name.startswith("zero") else "lt"
        lines.append(f"let kept[{k}] = v(x{name}.q)[last] {test} {vdd / 2:g}")
    # the row goes out from a plot of its own, one value a vector, since
    # wrdata would write every point of the transient
    record = []
    for k, name in enumerate(names):
        for tag, vector in (("l", f"v({name}_level)"), ("q", f"v(x{name}.q)")):
            lines += [f"let row_{tag}{k} = {vector}[last]", f'set row_{tag}{k} = "$&row_{tag}{k}"']
            record.append(f"row_{tag}{k}")
    return lines, ["setplot new", f"let row_deck = {deck}"] + \
        [f"let {name} = ${name}" for name in record] + \
        [f"wrdata thresholds.dat row_deck {' '.join(record)}", "destroy all"]


def polarity(name):
    return 0 if name.startswith("zero") else 1


def bisection_deck(circuit, seeds, pairs, vdd, levels):
    """One ngspice run that brackets every cell of every deck over the level
    indices, between the bounds -1 and len(levels), which stands for never.

    Each deck loads the circuit again under its own seed, or once when seeds is
    None. Every cell keeps a bracket (low, high): one weak write left it
    unwritten at low and wrote it at high. Each transient writes every open
    cell at the middle of its bracket, from the node sets, and parks a closed
    cell with its word line at 0 V, until every bracket is one index wide.

    Only the worst cell of each direction sets the code, so after the first
    deck every cell is first written at the worst level of its direction so
    far (the top level at most): a cell that this writes is closed there, with
    that level as its bound, and only a cell that it leaves is bisected above
    it. The worst levels are therefore exact, and so is every cell's never."""
    names = cell_names(pairs)
    count = len(names)
    top = len(levels) - 1
    lines = ["* weak-driver write thresholds, bisected over the code levels",
             ".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
             "compose levels values " + " ".join(f"{level:.6f}" for level in levels),
             "let worst = vector(2) * 0 - 1"]
    for deck, seed in enumerate(seeds or [None]):
        if seed is not None:
            lines.append(f"setseed {seed}")
        lines += ["source " + circuit if deck == 0 else "mc_source",
                  "save " + " ".join(f"v({name}_level) v(x{name}.q)" for name in names),
                  f"let low = vector({count}) * 0 - 1",
                  f"let high = vector({count}) * 0 + {len(levels)}"]
        if deck > 0:
            lines += [f"alter v{name} dc=levels[worst[{polarity(name)}]]" for name in names]
            run, record = probe_lines(names, deck, vdd)
            lines += run + [f"let start = vector({count})"]
            lines += [f"let start[{k}] = worst[{polarity(name)}]" for k, name in enumerate(names)]
            lines += ["let high = (1 - kept) * start + kept * high",
                      "let low = (1 - kept) * (start - 1) + kept * start"] + record
        lines += ["while vecmax(high - low) > 1",
                  "let open = (high - low) gt 1",
                  "let probe = open * floor((low + high) / 2)"]
        lines += [f"alter v{name} dc=open[{k}]*levels[probe[{k}]]" for k, name in enumerate(names)]
        run, record = probe_lines(names, deck, vdd)
        lines += run + ["let kept = open * kept",
                        "let written = open - kept",
                        "let high = written * probe + (1 - written) * high",
                        "let low = kept * probe + (1 - kept) * low"] + record + ["end"]
        # the worst level of each direction so far, held at the top level
        for side in (0, 1):
            lines += [f"let side = vector({pairs + 1})", f"let side[0] = worst[{side}]"]
            lines += [f"let side[{index + 1}] = high[{2 * index + side}]" for index in range(pairs)]
            lines += [f"let worst[{side}] = vecmax(side)",
                      f"let worst[{side}] = worst[{side}] - (worst[{side}] gt {top}) * (worst[{side}] - {top})"]
    # quit, or batch mode runs the loaded circuit once more
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replay_bisection(rows, names, vdd, levels, start=None):
    """The first level index at which each cell is written, from the rows of one
    deck: the search is run again on the recorded outcomes, and every row
    must hold the levels that it calls for. The answer is the level after the
    last one where the unwritten state still exists, since a write only gets
    easier up the levels; len(levels) stands for never. With start, the worst
    level of each direction so far, the first row writes every cell there."""
    low, high = [-1] * len(names), [len(levels)] * len(names)
    for number, row in enumerate(rows):
        if len(row) != 2 * len(names):
            raise SimulationError(f"probe {number} holds {len(row)} values where {2 * len(names)} are due")
        first = start is not None and number == 0
        if not first and all(high[k] - low[k] <= 1 for k in range(len(names))):
            raise SimulationError(f"probe {number} comes after every cell was closed")
        for k, name in enumerate(names):
            level, q = row[2 * k], row[2 * k + 1]
            open_ = first or high[k] - low[k] > 1
            index = start[polarity(name)] if first else (low[k] + high[k]) // 2
            due = levels[index] if open_ else 0.0
            if abs(level - due) > 2e-5:
                raise SimulationError(f"probe {number} of {name} is at {level!r} V where {due:.6f} V is due")
            if not open_:
                continue
            if first:
                low[k], high[k] = (index, high[k]) if unwritten(name, q, vdd) else (index - 1, index)
            elif unwritten(name, q, vdd):
                low[k] = index
            else:
                high[k] = index
    if start is not None and not rows:
        raise SimulationError("a deck without its first probe at the worst levels")
    if any(high[k] - low[k] > 1 for k in range(len(names))):
        raise SimulationError(f"the bisection stopped after {len(rows)} probes with a cell still open")
    return high


def read_probes(path, decks, pairs, vdd, levels):
    """First written level index of every cell of every deck in cell order, from
    a bisection run, each deck after the first started from the worst levels
    of the decks before it; a deck that is missing, extra or out of order
    fails."""
    names = cell_names(pairs)
    columns = read_table(path, list(range(2 + 2 * len(names))))
    by_deck = [[] for _ in range(decks)]
    last = 0
    for row in zip(*columns):
        deck = round(row[1])
        if deck != row[1] or not last <= deck < decks:
            raise SimulationError(f"{path}: a row of deck {row[1]!r} after deck {last}")
        last = deck
        by_deck[deck].append(row[2:])
    firsts, worst = [], None
    for rows in by_deck:
        found = replay_bisection(rows, names, vdd, levels, worst)
        firsts += found
        worst = [min(len(levels) - 1, max([-1 if worst is None else worst[side]] + found[side::2]))
                 for side in (0, 1)]
    return firsts


def write_thresholds(corner, header, workdir, vdd, levels):
    """Weak-write thresholds of COPIES cells in each direction, in volts of vwl
    at code resolution: the lowest level at which one weak write of a high
    phase writes each cell, or None for a cell that no level writes. In a
    mismatch run this is exact for the worst cell of each direction and for
    every cell of the first deck; any other cell gets the lowest level known
    to write it, which is no higher than the worst.

    Without mismatch every copy is the same, so one pair stands for all. With
    it, the copies run BATCH pairs to a deck, each deck under its own seed, as
    the first threshold decks drew them. The decks share one ngspice run,
    which reloads the circuit with mc_source for each seed."""
    if len(levels) != LEVELS:
        raise SimulationError(f"{len(levels)} word-line levels where {LEVELS} are probed")
    mismatch = mismatch_on(header)
    if mismatch and corner.seed is None:
        raise SimulationError("a mismatch run without a seed")
    pairs = BATCH if mismatch else 1
    decks = COPIES // BATCH if mismatch else 1
    seeds = [batch_seed(corner.seed, deck) for deck in range(decks)] if mismatch else None

    folder = Path(workdir) / "thresholds"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "thresholds.cir").write_text(threshold_circuit(without_seed(header) + corner.netlist(), pairs, vdd))
    data = folder / "thresholds.dat"
    data.unlink(missing_ok=True)
    run_ngspice(bisection_deck("thresholds.cir", seeds, pairs, vdd, levels), folder, "code_thresholds")

    firsts = read_probes(data, decks, pairs, vdd, levels)
    thresholds = [None if first == NEVER else levels[first] for first in firsts]
    write0, write1 = thresholds[0::2], thresholds[1::2]
    if not mismatch:
        write0, write1 = write0 * COPIES, write1 * COPIES
    return write0, write1


def level(value):
    """A cell that never wrote gets a level above any word line."""
    return NEVER_V if value is None else float(value)


def run_trim(vwl, fall, rise, write0, write1, workdir):
    if len(write0) != 256 or len(write1) != 256:
        raise SimulationError(f"{len(write0)} and {len(write1)} thresholds for 256 cells")
    path = write_parameters(Path(workdir) / "trim_model.dat",
                            {"vdd_param_v": TRIM_VDD, "vref_param_v": TRIM_VREF,
                             "vwl_fall_v_per_cycle": max(1e-6, fall),
                             "vwl_rise_v_per_cycle": max(1e-6, rise)},
                            {"vwl_code_v": [vwl[c] for c in range(32)],
                             "write0_v": [level(v) for v in write0],
                             "write1_v": [level(v) for v in write1]})
    output = run_icarus(TRIM_SOURCES + MODEL_SOURCES + [ROOT / "model/trim_harness.sv"],
                        "trim_harness", workdir, "code_trim", plusargs=[f"+data={path}"])
    code = re.search(r"^trim_code = (\d+)\s*$", output, re.MULTILINE)
    fail = re.search(r"^trim_fail = ([01])\s*$", output, re.MULTILINE)
    if code is None or fail is None:
        raise SimulationError(f"the trim harness printed no code:\n{output}")
    return int(code.group(1)), fail.group(1) == "1"


def find_code(corner, workdir=None):
    """The code that the production trim picks on this corner's process: vwl and
    write thresholds from transistors at 1.62 V, 25 C and no aging, then the trim
    RTL against a stateful model of the array built from them."""
    started = time.process_time()
    children = os.times()
    workdir = Path(workdir or corner.workdir) / "code"
    workdir.mkdir(parents=True, exist_ok=True)

    vwl = regulator.loaded_vwl(corner, list(range(32)), vdd=TRIM_VDD, temp=TRIM_TEMP,
                               workdir=workdir, name="code_vwl")
    if sorted(vwl) != list(range(32)):
        raise SimulationError("the regulator run did not give every code")
    down_s, up_s = regulator.code_step_settles(corner, [(31, 0), (0, 31)], vdd=TRIM_VDD, temp=TRIM_TEMP,
                                               workdir=workdir, name="code_steps", settle=STEP_SETTLE_S)
    span = vwl[31] - vwl[0]
    if span <= 0 or down_s <= 0 or up_s <= 0:
        raise SimulationError("the word-line level does not rise with the code")
    fall = span / max(1.0, down_s / CLOCK_S)
    rise = span / max(1.0, up_s / CLOCK_S)

    header = corner.header(vdd=TRIM_VDD, temp=TRIM_TEMP, leaf=True)
    write0, write1 = write_thresholds(corner, header, workdir, TRIM_VDD, word_line_levels(vwl))
    code, fail = run_trim(vwl, fall, rise, write0, write1, workdir)

    own = time.process_time() - started
    after = os.times()
    cpu = own + (after.children_user - children.children_user) + \
        (after.children_system - children.children_system)
    worst0 = max((v for v in write0 if v is not None), default=math.nan)
    worst1 = max((v for v in write1 if v is not None), default=math.nan)
    return CodeResult(code, fail, vwl, write0, write1, fall, rise, cpu,
                      {"worst_write0_v": worst0, "worst_write1_v": worst1,
                       "never0": sum(v is None for v in write0),
                       "never1": sum(v is None for v in write1),
                       "fall_s": down_s, "rise_s": up_s})


def report(bench, result):
    emit(bench, "code", result.code)
    emit(bench, "trim_fail", int(result.trim_fail))
    emit(bench, "trim_vdd_v", TRIM_VDD)
    emit(bench, "code_vwl_v", result.vwl[result.code])
    emit(bench, "code_cpu_s", result.cpu_s)


def main():
    try:
        corner = Corner()
        result = find_code(corner)
    except SimulationError as error:
        print(f"code: {error}", file=sys.stderr)
        return 1
    report("code", result)
    for c in range(32):
        print(f"vwl at code {c}: {result.vwl[c]:.4f} V")
    print(f"worst weak-write thresholds: {result.extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
