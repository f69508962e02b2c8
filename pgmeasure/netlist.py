import math
import re
from collections import namedtuple

from .kit import kit_device, spice_number
from .spice import ROOT, SimulationError


def subckt_text(netlist, name):
    """One subcircuit's lines, from .subckt to .ends."""
    lines = _joined(netlist)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
    raise SimulationError(f"subcircuit {name} is not in the netlist")


def schematic_netlist(cell):
    """The cell's schematic netlist, which names its devices as drawn."""
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"no schematic netlist of {cell} at {path}")
    return path.read_text()


Device = namedtuple("Device", "name kind gate channel width")


def schematic_device(schematic, cell, name):
    """A MOSFET of the cell's schematic, by its name: kind, gate net, channel
    nets and whole width. Another device of the same kind on the same nets
    fails, because by nets the two cannot be told apart."""
    lines = _device_lines(subckt_text(schematic, cell))
    devices = [(words[0], _mosfet(words)) for words in lines]
    found = [device for label, device in devices if label == name]
    if not found:
        raise SimulationError(f"{name} is not a device of the schematic of {cell}")
    if len(found) > 1:
        raise SimulationError(f"{name} appears {len(found)} times in the schematic of {cell}")
    device = found[0]
    if device is None:
        raise SimulationError(f"{name} in the schematic of {cell} is not a MOSFET")
    twins = [label for label, other in devices if label != name and other == device]
    if twins:
        raise SimulationError(f"{name} shares its kind and nets with {', '.join(twins)} "
                              f"in the schematic of {cell}")
    return Device(name, *device, _width(next(words for words in lines if words[0] == name), cell))


def gates_moved(netlist, cell, new_name, moves, schematic=None, ports=()):
    """A copy of subcircuit cell, named new_name, in which the gate of every
    finger of each device in moves goes to a node of its own.

    moves maps a device's schematic name to a function of its Device that
    returns the new node and the lines placed before and after the device's
    first finger. The netlist may be extracted, so each device is found by its
    kind, gate and channel nets as the schematic gives them, every device on
    those nets is a finger, and the fingers' widths must add up to the
    schematic's. Without a schematic the netlist is its own. ports are added
    to the copy's ports."""
    reference = netlist if schematic is None else schematic
    lines = subckt_text(netlist, cell).splitlines()
    words_of = [line.split() for line in lines]
    edits = {}
    for name, drive in moves.items():
        device = schematic_device(reference, cell, name)
        fingers = [index for index, words in enumerate(words_of)
                   if _mosfet(words) == (device.kind, device.gate, device.channel)]
        ends = " to ".join(sorted(device.channel))
        if not fingers:
            raise SimulationError(f"no {device.kind} in {cell} has the nets of {name} "
                                  f"(gate {device.gate}, channel {ends})")
        width = sum(_width(words_of[index], cell) for index in fingers)
        if not math.isclose(width, device.width, rel_tol=1e-6, abs_tol=1e-9):
            raise SimulationError(f"{name} in {cell} is {width:g} wide over {len(fingers)} finger(s) on its "
                                  f"nets, not {device.width:g} as in the schematic; a finger is missing or extra")
        node, before, after = drive(device)
        for index in fingers:
            edits[index] = (node, [], [])
        edits[fingers[0]] = (node, list(before), list(after))

    out = []
    for index, (line, words) in enumerate(zip(lines, words_of)):
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([words[0], new_name] + words[2:] + list(ports)))
        elif index in edits:
            node, before, after = edits[index]
            out += before + [" ".join(words[:2] + [node] + words[3:])] + after
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def shifted_variant(netlist, name, new_name, shifts, schematic=None):
    """A copy of subcircuit name in which each listed device has its threshold
    magnitude raised by the given volts, through a source in series with its
    gate that every finger of the device shares (see gates_moved).

    A raised threshold of an nfet is its gate lowered by dv, and of a pfet its
    gate raised by dv, so one positive value ages either kind."""
    def shift(dv):
        def drive(device):
            inner, source = _shift_source(device.name, device.gate, device.kind, dv, name)
            return inner, [source], []
        return drive
    moves = {device: shift(float(dv)) for device, dv in shifts.items()}
    return gates_moved(netlist, name, new_name, moves, schematic)


# gate and channel nets of the bitcell's devices, by schematic name
BITCELL_DEVICES = {
    "XPDL": ("nfet", "qb", ("q", "vss")),
    "XPDR": ("nfet", "q", ("qb", "vss")),
    "XPUL": ("pfet", "qb", ("q", "vdd")),
    "XPUR": ("pfet", "q", ("qb", "vdd")),
    "XPGL": ("nfet", "wl", ("bl", "q")),
    "XPGR": ("nfet", "wl", ("blb", "qb")),
}


def aged_cell(netlist, name, new_name, cell, shifts, vdd="vdd", vss="vss", lines=None):
    """A copy of the flat extracted subcircuit name in which the devices of one
    cell (cell is its schematic instance, such as xcell_r15_c0) listed in shifts
    have their threshold magnitude raised by the given volts, as in
    shifted_variant. Extraction renumbers the devices, so each is found by its
    gate and channel nets, and must be found exactly once. The access devices
    need lines, the cell's word line, bitline and complement bitline as a
    mapping of wl, bl and blb to nets."""
    unknown = set(shifts) - set(BITCELL_DEVICES)
    if unknown:
        raise SimulationError(f"devices {sorted(unknown)} are not devices of a bitcell")
    nets = {"vdd": vdd, "vss": vss}
    if lines is not None:
        if set(lines) != {"wl", "bl", "blb"}:
            raise SimulationError("the cell's lines are wl, bl and blb")
        nets.update(lines)

    def net(short):
        if short in ("wl", "bl", "blb") and short not in nets:
            raise SimulationError(f"{cell}: an access device needs the cell's {short}")
        return nets.get(short, f"{cell}_{short}")

    wanted = {}
    for device, dv in shifts.items():
        kind, gate, channel = BITCELL_DEVICES[device]
        wanted[device] = (kind, net(gate), {net(end) for end in channel}, float(dv))

    text = subckt_text(netlist, name)
    out = []
    found = {device: 0 for device in wanted}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
            continue
        hit = None
        mosfet = _mosfet(words)
        if mosfet is not None:
            for device, (kind, gate, channel, dv) in wanted.items():
                if mosfet[1] == gate and mosfet[2] == channel and kind in mosfet[0]:
                    hit = device
        if hit is None:
            out.append(line)
            continue
        found[hit] += 1
        inner, source = _shift_source(f"{cell}_{hit.lower()}", words[2], mosfet[0], wanted[hit][3], name)
        out += [source, " ".join(words[:2] + [inner] + words[3:])]
    for device, count in found.items():
        if count != 1:
            raise SimulationError(f"{device} of {cell} is found {count} times in {name}")
    return "\n".join(out) + "\n"


def _shift_source(label, gate, kind, dv, name):
    """The node that a shifted device's gate moves to, and the source that drives it."""
    inner = f"{gate}_{label.lower()}_shifted"
    if "nfet" in kind:
        return inner, f"V{label}_shift {gate} {inner} dc {dv:.6g}"
    if "pfet" in kind:
        return inner, f"V{label}_shift {inner} {gate} dc {dv:.6g}"
    raise SimulationError(f"{label} in {name}: unknown device kind {kind}")


def _mosfet(words):
    """Kind, gate and channel nets of a MOSFET line, or None for another line."""
    if len(words) < 6 or words[0][:1] not in "xX" or "=" in words[5] or "fet" not in words[5].lower():
        return None
    return kit_device(words[5].lower()), words[2], frozenset(words[1:4:2])


def _width(words, cell):
    """A MOSFET's whole width, over its multipliers."""
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    if not values.get("w"):
        raise SimulationError(f"{words[0]} in {cell} has no width")
    width = 1.0
    for key in ("w", "m", "mult"):
        if values.get(key):
            width *= spice_number(values[key])
    return width


def _device_lines(text):
    lines = (line.split() for line in text.splitlines())
    return [words for words in lines if words and words[0][:1] in "xX"]


def _joined(netlist):
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return [line for line in lines if not re.match(r"^\s*\*", line)]
