"""Writes a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Bus bits become NAME<bit> (code[4] is code4), and the cells' supply pins are
tied to the subcircuit's vdd and vss."""
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def cell_ports(library):
    ports = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))


def convert(netlist_json, library, top):
    module = json.loads(Path(netlist_json).read_text())["modules"][top]
    ports = cell_ports(library)
    names = {}
    order = []

    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = f"{port}{index}" if len(bits) > 1 else port
            names[bit] = name
            order.append(name)
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(netname) + (f"_{index}" if len(bits) > 1 else "")

    lines = [f".subckt {top} " + " ".join(order) + " vdd vss"]
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{cell_name}: {kind} is not a cell of the library")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise SystemExit(f"{cell_name}: pin {pin} of {kind} is not connected")
            bit = bits[0]
            if bit in ("0", "1"):
                raise SystemExit(f"{cell_name}: pin {pin} is tied to a constant; map it to a tie cell")
            nodes.append(names[bit])
        lines.append(f"X{node_name(cell_name)} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: netlist_to_spice.py NETLIST.json LIBRARY.spice TOP OUT.spice")
    text = convert(sys.argv[1], sys.argv[2], sys.argv[3])
    Path(sys.argv[4]).write_text("* written by synth/netlist_to_spice.py from the synthesised trim\n" + text)
