import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import regulator
from .spice import ROOT, Corner, SimulationError, emit, read_table, run_ngspice
from .verilog import MODEL_SOURCES, TRIM_SOURCES, run_icarus

TRIM_VDD = 1.62
TRIM_TEMP = 25.0
CLOCK_S = 50e-9
COPIES = 256
BATCH = 4
NEVER_UV = 9_999_999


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
    """The sweep's levels: one below code 0, at the same spacing as codes 0 and 1,
    then the level of each code. A cell that flips at level k is written at code
    k and above, so the levels between codes add nothing to the trim."""
    return [vwl[0] - (vwl[1] - vwl[0])] + [vwl[c] for c in range(32)]


def threshold_deck(header, copies, vdd, levels):
    """Cells written against the weak driver, one operating point at each level.

    Each cell stores the complement of the data that its driver writes, through
    node sets, and each level is solved on its own from those node sets. A cell
    is written at a level only where its unwritten state has gone. A DC sweep
    would not do: ngspice solves its first point from scratch, and again every
    point that fails to converge, so a bistable cell can land in either state
    and stay there. The idle bitline of each copy is held at vdd through
    100 ohm, as its precharge leaves it."""
    lines = ["* weak-driver write thresholds, one operating point a level", header,
             ".option num_threads=1",
             f"vsupply vdd 0 {vdd:g}",
             "vindex index 0 0",
             f"vword vwl 0 {levels[0]:.6f}",
             f"vhold hold 0 {vdd:g}",
             f"vdata1 dhigh 0 {vdd:g}",
             "vdata0 dlow 0 0",
             f"venable wen 0 {vdd:g}",
             f"vweak weak 0 {vdd:g}"]
    for index in range(copies):
        lines.append(f"rzero{index} hold zero_idle{index} 100")
        lines.append(f"xzero{index} zero_bl{index} zero_idle{index} vwl vdd 0 bitcell")
        lines.append(f"xdrivezero{index} zero_bl{index} zero_idle{index} dlow wen weak vdd 0 write_driver")
        lines.append(f"rone{index} hold one_idle{index} 100")
        lines.append(f"xone{index} one_idle{index} one_blb{index} vwl vdd 0 bitcell")
        lines.append(f"xdriveone{index} one_idle{index} one_blb{index} dhigh wen weak vdd 0 write_driver")

    # unwritten states
    for index in range(copies):
        lines.append(f".nodeset v(xzero{index}.q)={vdd:g} v(xzero{index}.qb)=0 "
                     f"v(xone{index}.q)=0 v(xone{index}.qb)={vdd:g}")

    saved = " ".join(f"v(xzero{i}.q) v(xone{i}.q)" for i in range(copies))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]
    for step, level in enumerate(levels):
        lines += [f"alter vindex dc={step:d}",
                  f"alter vword dc={level:.6f}",
                  "op",
                  f"wrdata thresholds.dat v(index) {saved}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_at(levels, index):
    """The word-line level at a fractional sweep index; None stays None."""
    if index is None:
        return None
    low = min(int(index), len(levels) - 2)
    return levels[low] + (index - low) * (levels[low + 1] - levels[low])


def crossing(sweep, node, level, falling):
    """Sweep value past which node stays across level, interpolated from the
    last point where it was short of it; the first sweep value where it never
    was, and None where it ends short.

    A solution short of the level proves the unwritten state still exists
    there, while one across it may be the other state of a bistable cell. A
    write only gets easier up the sweep, so the last unwritten point bounds
    the threshold."""
    short = [(v > level) if falling else (v < level) for v in node]
    if not any(short):
        return sweep[0]
    last = max(k for k, s in enumerate(short) if s)
    if last == len(sweep) - 1:
        return None
    before, after = node[last] - level, node[last + 1] - level
    return sweep[last] + (sweep[last + 1] - sweep[last]) * before / (before - after)


def batch_seed(seed, batch):
    """The seed of one threshold deck in a mismatch run: distinct for every
    sample below 1000 and every deck below 1000, and never a sample's own."""
    if not 0 <= batch < 1000:
        raise SimulationError(f"threshold deck {batch} is out of range")
    return 1000 * (seed + 1) + batch


def write_thresholds(corner, header, workdir, vdd, levels):
    """Weak-write thresholds of COPIES cells in each direction, in volts of vwl.

    Without mismatch every copy is the same, so one pair stands for all. With
    it, the copies run BATCH pairs to a deck: each cell that flips at a sweep
    point sends ngspice into gmin stepping over the whole circuit, so one deck
    of all copies costs far more than the same copies in small decks."""
    pairs = COPIES if mismatch_on(header) else 1
    if pairs > 1 and corner.seed is None:
        raise SimulationError("a mismatch run without a seed")
    netlist = corner.netlist()
    write0, write1 = [], []
    for first in range(0, pairs, BATCH):
        count = min(BATCH, pairs - first)
        batch = first // BATCH
        if pairs > 1:
            # each deck draws its own cells: the sample's seed alone would give
            # every deck the same draws
            folder = Path(workdir) / f"thresholds_{batch:03d}"
            deck_header = corner.header(vdd=vdd, temp=TRIM_TEMP, leaf=True, seed=batch_seed(corner.seed, batch))
        else:
            folder, deck_header = Path(workdir) / "thresholds", header
        data = folder / "thresholds.dat"
        data.unlink(missing_ok=True)
        run_ngspice(threshold_deck(deck_header + netlist, count, vdd, levels), folder, "code_thresholds")

        # the first column is the operating point's scale, then the level index
        columns = read_table(data, list(range(2 * count + 2)))
        sweep = columns[1]
        if [round(v) for v in sweep] != list(range(len(levels))):
            raise SimulationError(f"{folder.name}: the run did not solve every level")
        for index in range(count):
            write0.append(level_at(levels, crossing(sweep, columns[2 + 2 * index], vdd / 2, falling=True)))
            write1.append(level_at(levels, crossing(sweep, columns[3 + 2 * index], vdd / 2, falling=False)))
    if pairs == 1:
        write0, write1 = write0 * COPIES, write1 * COPIES
    return write0, write1


def microvolts(value):
    return NEVER_UV if value is None else int(round(value * 1e6))


def run_trim(vwl, fall, rise, write0, write1, workdir):
    data = [microvolts(vwl[c]) for c in range(32)]
    data += [max(1, microvolts(fall)), max(1, microvolts(rise))]
    data += [microvolts(v) for v in write0] + [microvolts(v) for v in write1]
    path = Path(workdir) / "trim_model.dat"
    path.write_text("\n".join(str(v) for v in data) + "\n")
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
    down_s = regulator.code_step_settle(corner, 31, 0, vdd=TRIM_VDD, temp=TRIM_TEMP,
                                        workdir=workdir, name="code_fall")
    up_s = regulator.code_step_settle(corner, 0, 31, vdd=TRIM_VDD, temp=TRIM_TEMP,
                                      workdir=workdir, name="code_rise")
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
