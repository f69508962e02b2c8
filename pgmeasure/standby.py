import argparse
import sys

from . import macro
from .codestep import find_code, report
from .function import operating_point_failed
from .spice import ROOT, Corner, SimulationError, emit, include, read_values

BENCH = "standby"
LOAD_CYCLE = 1
# the regulator's shut-down tail (the reservoir falling through the pull-down)
# lasts about 6 us, so the last 2 of 10 us give the settled retention current
RETENTION_S = 10e-6
MEASURE_S = 2e-6
# the datasheet's wait after ret falls
WAKE_S = 6e-6

# each group of core instances draws vdd through a meter of its own; the
# word-line drivers run from vwl, so their leakage is the regulator's
BLOCKS = {"array": ("xarray",), "sense": ("xsense",), "write": ("xwrite",), "regulator": ("xregulator",),
          "decoder": ("xdecoder", "xdrivers"), "control": ("xio", "xtiming", "xweak", "xretinv")}


def block_of(instance):
    for block, prefixes in BLOCKS.items():
        if any(instance == prefix or (instance.startswith(prefix) and instance[len(prefix):].isdigit())
               for prefix in prefixes):
            return block
    raise SimulationError(f"core instance {instance} belongs to no block")


def metered_core(text, vdd):
    """passive_guard_core with the vdd pins of each block on a net of its own,
    fed by a supply of its own at vdd. A meter in series with vdd slowed the
    transient more than eightfold, so each block's supply is grounded."""
    out = []
    seen = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "passive_guard_core":
            inside = True
        elif words and words[0].lower() == ".ends" and inside:
            out += [f"vmeter_{block} vdd_{block} 0 {vdd:g}" for block in BLOCKS if block in seen]
            inside = False
        elif inside and words and words[0][0] in "xX":
            block = block_of(words[0].lower())
            seen.add(block)
            line = " ".join(f"vdd_{block}" if word == "vdd" else word for word in words)
        out.append(line)
    if set(BLOCKS) - seen:
        raise SimulationError(f"no core instance of {sorted(set(BLOCKS) - seen)}")
    return "\n".join(out) + "\n"


def meter(block):
    return f"i(v.xtop.xcore.vmeter_{block})"


def deck(corner, code, metered=False):
    vdd = corner.vdd
    period = macro.PERIOD
    writes = [macro.Access(True, row, macro.checkerboard(row, inverse=True)) for row in (0, 15)]
    first = LOAD_CYCLE + 1 + macro.SETTLE_CYCLES
    ret_on = macro.edge_time(first + len(writes)) + 10e-9
    ret_off = ret_on + RETENTION_S
    resume = first + len(writes) + int((RETENTION_S + WAKE_S) / period) + 2
    reads = [macro.Access(False, row) for row in (0, 7, 15)]
    expected = [macro.checkerboard(0, inverse=True), macro.checkerboard(7),
                macro.checkerboard(15, inverse=True)]
    accesses = writes + [None] * (resume - first - len(writes)) + reads
    clocked = set(range(LOAD_CYCLE + 1)) | set(range(first, first + len(writes) + 1)) | \
        set(range(resume - 1, resume + len(reads) + 2))
    stimulus, end, samples = macro.stimulus(accesses, vdd, idle_before=first, clock_cycles=clocked)
    core = ROOT / macro.CORE
    if not core.is_file():
        raise SimulationError(f"missing netlist {macro.CORE}")
    text = core.read_text()
    levels = macro.core_includes_with(metered_core(text, vdd) if metered else text) + macro.trim_include() + \
        include(ROOT / "cells/spice/passive_guard.sp")
    lines = [f"* {BENCH}: passive_guard in retention, code {code}",
             corner.header(), corner.netlist(), levels, *macro.OPTIONS,
             f"vsupply vdd 0 {vdd:g}", macro.top_instance()]
    lines += stimulus
    lines += macro.top_controls(code, vdd, corner.params["vref"], LOAD_CYCLE,
                                ret_points=((0.0, 0), (ret_on, 1), (ret_off, 0)))
    lines += macro.top_cell_state(macro.checkerboard, vdd)
    measures, names = macro.sample_measures(samples)
    lines += [".control", "set num_threads=1",
              "save " + " ".join(f"v(q{b})" for b in range(16)) + " i(vsupply) v(xtop.vwl) "
              + " ".join(f"v(code_out{b})" for b in range(5)) + " "
              + " ".join(f"v(xtop.xcore.wl{r})" for r in range(macro.ROWS))
              + "".join(f" {meter(block)}" for block in BLOCKS if metered),
              f"tran 1n {end:.12g} 0 10n"]
    lines += measures
    half = ret_off - MEASURE_S / 2
    # every supply's current, the macro's and each metered block's
    lines += ["let total = i(vsupply)" + "".join(f" + {meter(block)}" for block in BLOCKS if metered)]
    lines += [f"meas tran supply_first avg total from={ret_off - MEASURE_S:.12g} to={half:.12g}",
              f"meas tran supply_second avg total from={half:.12g} to={ret_off:.12g}"]
    if metered:
        lines += [f"meas tran block_{block} avg {meter(block)} from={ret_off - MEASURE_S:.12g} to={ret_off:.12g}"
                  for block in BLOCKS]
        lines += [f"meas tran block_rest avg i(vsupply) from={ret_off - MEASURE_S:.12g} to={ret_off:.12g}"]
    lines += [f"meas tran supply avg total from={ret_off - MEASURE_S:.12g} to={ret_off:.12g}",
              f"meas tran vwl_retention max v(xtop.vwl) from={ret_off - MEASURE_S:.12g} to={ret_off:.12g}",
              ]
    # the word lines float low once the regulator is off, and must stay low
    lines += [f"meas tran word_line{r} max v(xtop.xcore.wl{r}) from={ret_on:.12g} to={ret_off:.12g}"
              for r in range(macro.ROWS)]
    lines += macro.code_measures(ret_on) + ["print supply vwl_retention supply_first supply_second"]
    lines += [f"print block_{block}" for block in BLOCKS if metered] + (["print block_rest"] if metered else [])
    lines += [f"print word_line{r}" for r in range(macro.ROWS)] + [".endc", ".end"]
    names += ["supply", "vwl_retention", "supply_first", "supply_second"] + \
        [f"block_{block}" for block in BLOCKS if metered] + (["block_rest"] if metered else []) + \
        [f"word_line{r}" for r in range(macro.ROWS)] + \
        macro.CODE_NAMES
    return "\n".join(lines) + "\n", names, samples, expected


def main(argv=None):
    parser = argparse.ArgumentParser(description="retention current of the whole macro")
    parser.add_argument("--by-block", action="store_true",
                        help="meter each block's supply as well, which slows the transient")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        result = find_code(corner)
        report(BENCH, result)
        text, names, samples, expected = deck(corner, result.code, metered=args.by_block)
        if args.by_block:
            # the meters are ideal wires, and the operating point is solved without them
            plain = deck(corner, result.code, metered=False)[0]
            log = macro.run_from_written_state(text, corner.workdir, "standby", op_deck=plain,
                                               same_as={f"xtop.xcore.vdd_{block}": "vdd" for block in BLOCKS})
        else:
            log = macro.run_from_written_state(text, corner.workdir, "standby")
        if operating_point_failed(log):
            raise SimulationError("the operating point did not converge")
        values = read_values(log, names)
        macro.check_code(values, result.code, corner.vdd)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    errors, checked = macro.count_errors(values, samples, expected, corner.vdd)
    emit(BENCH, "supply_na", -1e9 * values["supply"])
    if args.by_block:
        for block in BLOCKS:
            emit(BENCH, f"{block}_na", -1e9 * values[f"block_{block}"])
        emit(BENCH, "trim_na", -1e9 * values["block_rest"])
    emit(BENCH, "supply_change_na", -1e9 * (values["supply_second"] - values["supply_first"]))
    emit(BENCH, "vwl_retention_mv", 1e3 * values["vwl_retention"])
    emit(BENCH, "word_line_retention_mv", 1e3 * max(values[f"word_line{r}"] for r in range(macro.ROWS)))
    emit(BENCH, "errors", errors)
    emit(BENCH, "bits_checked", checked)
    return 0


if __name__ == "__main__":
    sys.exit(main())
