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
    lines = text.splitlines()
    out = []
    found = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
            continue
        if words and words[0] in shifts:
            device = words[0]
            model = next((w for w in words[5:] if "fet" in w.lower() and "=" not in w), None)
            if model is None:
                raise SimulationError(f"{device} in {name} is not a MOSFET")
            gate = words[2]
            inner = f"{gate}_{device.lower()}_shifted"
            dv = float(shifts[device])
            if "nfet" in model.lower():
                out.append(f"V{device}_shift {gate} {inner} dc {dv:.6g}")
            elif "pfet" in model.lower():
                out.append(f"V{device}_shift {inner} {gate} dc {dv:.6g}")
            else:
                raise SimulationError(f"{device} in {name}: unknown device kind {model}")
            words[2] = inner
            out.append(" ".join(words))
            found.add(device)
            continue
        out.append(line)
    missing = set(shifts) - found
    if missing:
        raise SimulationError(f"devices {sorted(missing)} are not in {name}")
    return "\n".join(out) + "\n"


def _joined(netlist):
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return [line for line in lines if not re.match(r"^\s*\*", line)]
