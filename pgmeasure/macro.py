import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import NUMBER, ROOT, SimulationError, include, run_ngspice

PERIOD = 50e-9
FIRST_EDGE = 40e-9
SETUP = 20e-9
EDGE = 0.1e-9
SAMPLE_AFTER_EDGE = 40e-9
ROWS = 16
COLUMNS = 16

# sram_array is not among them: it comes extracted from its layout, in the
# netlist that signoff hands the bench
CORE_LEVELS = ["cells/spice/io.sp", "cells/spice/timing.sp", "cells/spice/decoder.sp",
               "cells/spice/wl_drivers.sp", "cells/spice/passive_guard_core.sp"]
TRIM_NETLIST = "build/trim/trim.spice"

# one thread a run; KLU solves the whole-macro matrix with the same figures in
# a third of the default solver's CPU time (power at tt) and a quarter less
# (function at tt). Device bypass is off by default in this ngspice, and
# skipping the devices that have not moved took 14% off the first 400 ns of
# the function deck at tt with the same time points, vwl within 0.02 mV
OPTIONS = [".option num_threads=1", ".option klu", ".option bypass=1"]

# the datasheet's wait before the first access after rst_n or code_load
# (3.2 us at 20 MHz), which covers the slowest full-range code step
SETTLE_CYCLES = 64


@dataclass
class Access:
    write: bool
    row: int
    data: int = 0


def checkerboard(row, inverse=False):
    word = 0xAAAA if row % 2 else 0x5555
    return word ^ 0xFFFF if inverse else word


def cell_node(row, column, node, prefix="xcore."):
    """A storage node (q or qb) of one cell of the extracted array, whose flat
    net names follow the schematic's instances (xcell_r3_c5/q becomes xcell_r3_c5_q)."""
    if node not in ("q", "qb"):
        raise ValueError(f"a cell has no storage node {node}")
    return f"{prefix}xarray.xcell_r{row}_c{column}_{node}"


def initial_state(pattern, vdd, prefix="xcore."):
    """.ic lines that store pattern(row) in every row."""
    lines = []
    for row in range(ROWS):
        word = pattern(row)
        for column in range(COLUMNS):
            bit = (word >> column) & 1
            high, low = (vdd, 0.0) if bit else (0.0, vdd)
            lines.append(f".ic v({cell_node(row, column, 'q', prefix)})={high:g} "
                         f"v({cell_node(row, column, 'qb', prefix)})={low:g}")
    return lines


def pwl(points):
    """points: (time, level) in order; a step at each change, with a real edge."""
    text = []
    level = points[0][1]
    text.append(f"0 {level:g}")
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.12g} {level:g} {time + EDGE:.12g} {new:g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def stimulus(accesses, vdd, idle_before=0, extra_cycles=2, clock_cycles=None):
    """Sources and bench drivers for clk, cen, we, a0..a3 and d0..d15; an access
    of None is a cycle with cen low. Each input
    leaves an ideal source into a sky130_fd_sc_hd__buf_2 on the bench supply vio,
    so the macro sees a real edge from a real output and its own supply carries
    none of the drivers' current. Returns (lines, end time, read samples)."""
    cycles = idle_before + len(accesses) + extra_cycles
    end = edge_time(cycles)
    names = ["cen", "we"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(COLUMNS)]
    points = {name: [(0.0, 0.0)] for name in names}
    samples = []
    for index, access in enumerate(accesses):
        cycle = idle_before + index
        change = edge_time(cycle) - SETUP
        if access is None:
            points["cen"].append((change, 0.0))
            continue
        values = {"cen": vdd, "we": vdd if access.write else 0.0}
        for b in range(4):
            values[f"a{b}"] = vdd if (access.row >> b) & 1 else 0.0
        for b in range(COLUMNS):
            values[f"d{b}"] = vdd if (access.data >> b) & 1 else 0.0
        for name in names:
            points[name].append((change, values[name]))
        if not access.write:
            samples.append((edge_time(cycle) + SAMPLE_AFTER_EDGE, access.row))
    after = edge_time(idle_before + len(accesses)) - SETUP
    points["cen"].append((after, 0.0))
    points["we"].append((after, 0.0))

    clock = [(0.0, 0.0)]
    for cycle in range(cycles):
        if clock_cycles is not None and cycle not in clock_cycles:
            continue
        clock.append((edge_time(cycle), vdd))
        clock.append((edge_time(cycle) + PERIOD / 2, 0.0))

    lines = [f"vbench vio 0 {vdd:g}",
             f"vclk_src clk_src 0 {pwl(clock)}",
             "xclk_drv clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2"]
    for name in names:
        lines.append(f"v{name}_src {name}_src 0 {pwl(points[name])}")
        lines.append(f"x{name}_drv {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    return lines, end, samples


def static_inputs(code, vdd, vref, ret=0.0, test_weak=0.0):
    """Code pins, retention, test_weak and vref, each through a source resistance."""
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vcode{bit}_src code{bit}_src 0 {level:g}")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 1k")
    lines.append(f"vweak_src test_weak_src 0 {test_weak:g}")
    lines.append("rweak test_weak_src test_weak 1k")
    # the 1.2 V reference arrives through about 1 kohm of bandgap output and wire
    lines.append(f"vref_src vref_src 0 {vref:g}")
    lines.append("rref vref_src vref 1k")
    return lines


def core_includes():
    return "".join(include(ROOT / path) for path in CORE_LEVELS)


def trim_include():
    path = ROOT / TRIM_NETLIST
    if not path.is_file():
        raise SimulationError(f"the trim netlist {TRIM_NETLIST} is not built; run make trim")
    return include(path)


def core_instance():
    data = " ".join(f"d{b}" for b in range(COLUMNS))
    dout = " ".join(f"q{b}" for b in range(COLUMNS))
    code = " ".join(f"code{b}" for b in range(5))
    return (f"xcore clk cen we a0 a1 a2 a3 {data} {dout} ret {code} test_weak vref vwl vdd 0 "
            "passive_guard_core")


def sample_measures(samples, prefix="read"):
    """One measure a bit of each read; returns (lines, names)."""
    lines, names = [], []
    for index, (time, row) in enumerate(samples):
        for column in range(COLUMNS):
            name = f"{prefix}{index}_{column}"
            lines.append(f"meas tran {name} find v(q{column}) at={time:.12g}")
            lines.append(f"print {name}")
            names.append(name)
    return lines, names


def count_errors(values, samples, expected, vdd, prefix="read"):
    """Bits read against the words expected for each sampled row; a level
    between the rails counts as an error."""
    errors = 0
    checked = 0
    for index, (time, row) in enumerate(samples):
        word = expected[index]
        for column in range(COLUMNS):
            level = values[f"{prefix}{index}_{column}"]
            bit = (word >> column) & 1
            good = level > 0.8 * vdd if bit else level < 0.2 * vdd
            errors += 0 if good else 1
            checked += 1
    return errors, checked


def top_instance():
    data = " ".join(f"d{b}" for b in range(COLUMNS))
    dout = " ".join(f"q{b}" for b in range(COLUMNS))
    code_in = " ".join(f"code_in{b}" for b in range(5))
    code_out = " ".join(f"code_out{b}" for b in range(5))
    return (f"xtop clk cen we a0 a1 a2 a3 {data} {dout} ret rst_n trim_start {code_in} code_load "
            f"{code_out} trim_done trim_fail vref vdd 0 passive_guard")


def top_controls(code, vdd, vref, load_cycle, ret_points=((0.0, 0.0),)):
    """Reset released before the first edge, the code restored through code_in
    and code_load at load_cycle, and ret as given; all through bench drivers."""
    load_on = edge_time(load_cycle) - SETUP
    load_off = edge_time(load_cycle + 1) - SETUP
    signals = {
        "rst_n": [(0.0, 0.0), (10e-9, vdd)],
        "trim_start": [(0.0, 0.0)],
        "code_load": [(0.0, 0.0), (load_on, vdd), (load_off, 0.0)],
        "ret": [(time, vdd if level else 0.0) for time, level in ret_points],
    }
    for bit in range(5):
        signals[f"code_in{bit}"] = [(0.0, vdd if (code >> bit) & 1 else 0.0)]
    lines = []
    for name, points in signals.items():
        lines.append(f"v{name}_src {name}_src 0 {pwl(points)}")
        lines.append(f"x{name}_drv {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    lines.append(f"vref_src vref_src 0 {vref:g}")
    lines.append("rref vref_src vref 1k")
    return lines


def top_includes():
    return core_includes() + trim_include() + include(ROOT / "cells/spice/passive_guard.sp")


def top_cell_state(pattern, vdd):
    return initial_state(pattern, vdd, prefix="xtop.xcore.")


CODE_NAMES = [f"code_out_{bit}" for bit in range(5)]


def code_measures(time):
    return [f"meas tran code_out_{bit} find v(code_out{bit}) at={time:.12g}" for bit in range(5)]


def check_code(values, code, vdd):
    """The macro's code_out must show the code that the bench restored."""
    read = 0
    for bit in range(5):
        level = values[f"code_out_{bit}"]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise SimulationError(f"code_out{bit} sits between the rails at {level:.3f} V")
        read |= (level > vdd / 2) << bit
    if read != code:
        raise SimulationError(f"code_out shows {read}, not the restored code {code}")


CORE = "cells/spice/passive_guard_core.sp"


def core_includes_with(core):
    """The levels below passive_guard_core, then core in place of its file."""
    below = [path for path in CORE_LEVELS if path != CORE]
    if len(below) != len(CORE_LEVELS) - 1:
        raise SimulationError(f"{CORE} is not among the core levels")
    return "".join(include(ROOT / path) for path in below) + core


def core_with_sense(names):
    """passive_guard_core with the sense amplifier of column c replaced by the
    subcircuit names[c]."""
    path = ROOT / CORE
    if not path.is_file():
        raise SimulationError(f"missing netlist {CORE}")
    lines = path.read_text().splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("xsense") and words[-1] == "sense_amp":
            column = int(words[0][6:])
            words[-1] = names[column]
            lines[index] = " ".join(words)
            found.add(column)
    if found != set(range(COLUMNS)):
        raise SimulationError(f"passive_guard_core has sense amplifiers {sorted(found)}, not one a column")
    return "\n".join(lines) + "\n"


# a whole-macro deck whose cells carry .ic lines goes into dynamic gmin
# stepping for its operating point, which took 135 CPU-seconds of the
# function deck at tt, while the same circuit without them converges in about
# 8 s; so the circuit is solved without them, and the transient starts with
# uic from that solution, with the written cells and latches laid over it
IC_PAIR = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)


def held_nodes(deck):
    """The nodes that the deck's .ic lines set, in lower case."""
    held = {}
    for line in deck.splitlines():
        if re.match(r"^\.ic\s", line, re.IGNORECASE):
            pairs = IC_PAIR.findall(line)
            if not pairs:
                raise SimulationError(f"an .ic line without a node: {line!r}")
            for node, value in pairs:
                held[node.lower()] = value
    return held


def _control_block(lines):
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError("the deck needs exactly one .control block")
    return starts[0], ends[0]


def operating_point_deck(deck, table):
    """The deck without its .ic lines, solving only the operating point and
    printing every vector into table."""
    lines = [line for line in deck.splitlines() if not re.match(r"^\.ic\s", line, re.IGNORECASE)]
    start, end = _control_block(lines)
    control = [".control", "set num_threads=1", "op", f"print all > {table}", ".endc"]
    return "\n".join(lines[:start] + control + lines[end + 1:]) + "\n"


def read_operating_point(path):
    """Node voltages of a printed operating point, by lower-case name. Device
    internals (m. names, #body nodes) and source currents are left out, since
    .ic cannot reach them; the sc_hd cells' own nets end in # and are kept."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no operating point at {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        hit = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if hit is None:
            raise SimulationError(f"garbled line in {path}: {line!r}")
        name = hit.group(1).lower()
        if name.startswith("m.") or "#" in name[:-1]:
            continue
        value = float(hit.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {name} is not finite")
        nodes[name] = value
    if not nodes:
        raise SimulationError(f"{path} holds no node")
    return nodes


def written_transient_deck(deck, nodes):
    """The deck with an .ic line for every solved node that its own .ic lines
    leave free, and uic on its one transient."""
    held = held_nodes(deck)
    missing = sorted(set(held) - set(nodes))
    if missing:
        raise SimulationError(f"{len(missing)} held nodes are not in the circuit, such as {missing[0]}")
    lines = deck.splitlines()
    start, end = _control_block(lines)
    trans = [i for i in range(start, end) if re.match(r"^\s*tran\s", lines[i], re.IGNORECASE)]
    if len(trans) != 1:
        raise SimulationError(f"{len(trans)} transients in the deck where one is due")
    if re.search(r"\buic\b", lines[trans[0]], re.IGNORECASE):
        raise SimulationError("the deck's transient already skips its operating point")
    lines[trans[0]] += " uic"
    free = [f".ic v({name})={value:.7g}" for name, value in nodes.items() if name not in held]
    return "\n".join(lines[:start] + ["* solved state of every node the cells leave free"] + free
                     + lines[start:]) + "\n"


def joined_nodes(nodes, same_as):
    """The solved value of each net in same_as, taken from the net it is joined to."""
    joined = {}
    for net, source in same_as.items():
        if net.lower() in nodes:
            raise SimulationError(f"{net} was solved already")
        if source.lower() not in nodes:
            raise SimulationError(f"{source} is not in the operating point")
        joined[net.lower()] = nodes[source.lower()]
    return joined


def run_from_written_state(deck, workdir, name, timeout=1800, live=False, op_deck=None, same_as=None):
    """Runs a deck whose .ic lines write the cells: the operating point of the
    circuit without them first, then the transient from that point with the
    written state laid over it. op_deck, where given, is solved in place of
    deck, and same_as names nets of deck that take the solved value of another."""
    table = f"{name}_op.txt"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    Path(workdir, table).unlink(missing_ok=True)
    log = run_ngspice(operating_point_deck(deck if op_deck is None else op_deck, table), workdir, f"{name}_op")
    if re.search(r"(gmin stepping failed|source stepping failed|op failed)", log, re.IGNORECASE):
        raise SimulationError(f"{name}: the operating point did not converge")
    nodes = read_operating_point(Path(workdir, table))
    nodes.update(joined_nodes(nodes, same_as or {}))
    return run_ngspice(written_transient_deck(deck, nodes), workdir, name, timeout=timeout, live=live)
