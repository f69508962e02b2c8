import re

from .spice import SimulationError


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


def shifted_variant(netlist, name, new_name, shifts):
    """A copy of subcircuit name in which each listed device has its threshold
    magnitude raised by the given volts, through a source in series with its gate.

    A raised threshold of an nfet is its gate lowered by dv, and of a pfet its
    gate raised by dv, so one positive value ages either kind."""
    text = subckt_text(netlist, name)
    out = []
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
        elif words and words[0] in shifts:
            out += _shifted(words, words[0], float(shifts[words[0]]), name)
            found.add(words[0])
        else:
            out.append(line)
    missing = set(shifts) - found
    if missing:
        raise SimulationError(f"devices {sorted(missing)} are not in {name}")
    return "\n".join(out) + "\n"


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
        if len(words) >= 6 and words[0][:1] in "xX":
            for device, (kind, gate, channel, dv) in wanted.items():
                if words[2] == gate and {words[1], words[3]} == channel and kind in words[5].lower():
                    hit = device
        if hit is None:
            out.append(line)
            continue
        found[hit] += 1
        out += _shifted(words, f"{cell}_{hit.lower()}", wanted[hit][3], name)
    for device, count in found.items():
        if count != 1:
            raise SimulationError(f"{device} of {cell} is found {count} times in {name}")
    return "\n".join(out) + "\n"


def _shifted(words, label, dv, name):
    """A device line and the source that moves its gate, as two lines."""
    model = next((w for w in words[5:] if "fet" in w.lower() and "=" not in w), None)
    if model is None:
        raise SimulationError(f"{words[0]} in {name} is not a MOSFET")
    gate = words[2]
    inner = f"{gate}_{label.lower()}_shifted"
    if "nfet" in model.lower():
        source = f"V{label}_shift {gate} {inner} dc {dv:.6g}"
    elif "pfet" in model.lower():
        source = f"V{label}_shift {inner} {gate} dc {dv:.6g}"
    else:
        raise SimulationError(f"{words[0]} in {name}: unknown device kind {model}")
    return [source, " ".join([words[0], words[1], inner] + words[3:])]


def _joined(netlist):
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return [line for line in lines if not re.match(r"^\s*\*", line)]
