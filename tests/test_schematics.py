import re
from collections import Counter
from pathlib import Path

import pytest

from pgmeasure.kit import evaluate, spice_number
from pgmeasure.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LEAVES = ["bitcell", "precharge", "sense_amp", "write_driver"]
PINS = {"fet": 4, "res_high_po": 3, "cap_mim": 2}
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# nrd and nrs as a coefficient over W: the model's own default, which an
# extracted device gets
NRD = 0.14


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = tuple(nets)
        self.params = params

    @property
    def kind(self):
        for kind in PINS:
            if kind in self.model:
                return kind
        raise NetlistError(f"{self.name}: unknown model {self.model}")

    def number(self, key):
        text = self.params[key].strip("'{}")
        try:
            return spice_number(text)
        except SimulationError:
            if key in ("w", "l", "nf"):
                raise NetlistError(f"{self.name}: {key}={self.params[key]} is not a number") from None
        names = {name: self.number(name) for name in ("w", "l", "nf") if name in self.params}
        names.update({name.upper(): value for name, value in names.items()})
        try:
            return evaluate(text, names)
        except (SimulationError, SyntaxError):
            raise NetlistError(f"{self.name}: {key}={self.params[key]} is not a number") from None


class Netlist:
    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = ports
        self.devices = devices

    def nets(self):
        return {net for device in self.devices.values() for net in device.nets}


TOKEN = re.compile(r"""\S+?='[^']*'|\S+""")


def parse(text, source="netlist"):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: a continuation line comes first")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    name, ports, devices, ended = None, None, {}, False
    for line in lines:
        words = TOKEN.findall(line)
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{source}: more than one subcircuit")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{source}: {line[:40]!r} is outside the subcircuit")
        elif head.startswith("x"):
            device = _device(words, source)
            if device.name in devices:
                raise NetlistError(f"{source}: {device.name} appears twice")
            devices[device.name] = device
        else:
            raise NetlistError(f"{source}: cannot read {line[:40]!r}")
    if name is None or not ended:
        raise NetlistError(f"{source}: no complete subcircuit")
    if not devices:
        raise NetlistError(f"{source}: no devices")
    return Netlist(name, ports, devices)


def _device(words, source):
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[split:]):
        raise NetlistError(f"{source}: {words[0]} has a word that is not a parameter")
    params = {}
    for word in words[split:]:
        key, value = word.split("=", 1)
        if not key or not value:
            raise NetlistError(f"{source}: {words[0]} has an empty parameter {word!r}")
        params[key.lower()] = value
    if split < 3:
        raise NetlistError(f"{source}: {words[0]} has no nets or no model")
    device = Device(words[0], words[split - 1], words[1:split - 1], params)
    if len(device.nets) != PINS[device.kind]:
        raise NetlistError(f"{source}: {device.name} has {len(device.nets)} nets, "
                           f"{device.model} has {PINS[device.kind]} pins")
    needed = {"w", "l"} | ({"nf", "ad", "as", "pd", "ps", "nrd", "nrs"} if device.kind == "fet" else set())
    if needed - set(params):
        raise NetlistError(f"{source}: {device.name} lacks {sorted(needed - set(params))}")
    for key in needed:
        device.number(key)
    return device


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return parse(path.read_text(), path.name)


# resistor strings

def unit(device):
    """What makes two resistor units identical: all but their ends."""
    rest = tuple(sorted((k, v) for k, v in device.params.items() if k not in ("w", "l")))
    return (device.model, device.number("w"), device.number("l"), device.nets[2], rest)


def strings(netlist):
    """Series chains of identical resistor units through nets that join exactly
    two of them and nothing else, each as (end nets, unit, count); returns the
    strings and the devices that are not resistors."""
    others = {name: d for name, d in netlist.devices.items() if d.kind != "res_high_po"}
    units = {name: d for name, d in netlist.devices.items() if d.kind == "res_high_po"}
    touches = Counter(net for d in others.values() for net in d.nets)
    ends = {}
    for name, device in units.items():
        for net in device.nets[:2]:
            ends.setdefault(net, []).append(name)

    def inner(net):
        on = ends.get(net, [])
        return len(on) == 2 and net not in netlist.ports and touches[net] == 0 and \
            unit(units[on[0]]) == unit(units[on[1]])

    seen, found = set(), []
    for name in units:
        if name in seen:
            continue
        chain, outer = {name}, []
        for net in units[name].nets[:2]:
            last = name
            while inner(net):
                following = next(n for n in ends[net] if n != last)
                if following in chain:
                    raise NetlistError(f"{netlist.name}: a loop of resistors through {net}")
                chain.add(following)
                last = following
                a, b = units[following].nets[:2]
                net = b if a == net else a
            outer.append(net)
        seen |= chain
        found.append((frozenset(outer), unit(units[name]), len(chain)))
    return found, others


def canonical(netlist):
    """The strings and the other devices, with every junction of a string that
    is not a port named by the pins of the other devices on it, so that a
    renumbered or respelled ladder (ladder_9, ladder[6]) keeps its junctions;
    nets inside a string are dropped."""
    found, others = strings(netlist)
    pins = {}
    for device in others.values():
        for index, net in enumerate(device.nets):
            pins.setdefault(net, set()).add(f"{device.name}.{index}")
    names = {}
    for net in {net for ends, _, _ in found for net in ends}:
        if net not in netlist.ports and net in pins:
            names[net] = "{" + ",".join(sorted(pins[net])) + "}"

    def rename(net):
        return names.get(net, net)
    chains = [(frozenset(rename(n) for n in ends), kind, count) for ends, kind, count in found]
    devices = {name: Device(name, d.model, [rename(n) for n in d.nets], d.params)
               for name, d in others.items()}
    return chains, devices


# comparison

def differences(before, after, parameter=None, string=None):
    """Every way in which after differs from before and that the given excuses
    do not cover: parameter(device before, device after, key) for a device's
    parameter, and string(ends, (unit, count) before, (unit, count) after) for a
    resistor string. With string, resistors are compared as strings."""
    found = []
    if before.name != after.name or before.ports != after.ports:
        found.append(f"ports {before.name} {before.ports} became {after.name} {after.ports}")
    if string is None:
        old_chains, old_devices = [], before.devices
        new_chains, new_devices = [], after.devices
    else:
        old_chains, old_devices = canonical(before)
        new_chains, new_devices = canonical(after)
    for name in sorted(set(old_devices) ^ set(new_devices)):
        found.append(f"{name} is only in the {'before' if name in old_devices else 'after'} netlist")
    for name in sorted(set(old_devices) & set(new_devices)):
        old, new = old_devices[name], new_devices[name]
        if old.model != new.model:
            found.append(f"{name}: model {old.model} became {new.model}")
        if old.nets != new.nets:
            found.append(f"{name}: nets {old.nets} became {new.nets}")
        for key in sorted(set(old.params) | set(new.params)):
            if key not in old.params or key not in new.params:
                found.append(f"{name}: parameter {key} is only on one side")
            elif not same(old, new, key) and not (parameter and parameter(old, new, key)):
                found.append(f"{name}: {key}={old.params[key]} became {new.params[key]}")
    old_by_ends, new_by_ends = {}, {}
    for chains, by_ends in ((old_chains, old_by_ends), (new_chains, new_by_ends)):
        for ends, kind, count in chains:
            by_ends.setdefault(ends, []).append((kind, count))
    for ends in sorted(set(old_by_ends) | set(new_by_ends), key=sorted):
        a, b = sorted(old_by_ends.get(ends, [])), sorted(new_by_ends.get(ends, []))
        if len(a) != len(b):
            found.append(f"strings between {sorted(ends)}: {a} became {b}")
            continue
        for old, new in zip(a, b):
            if old != new and not string(ends, old, new):
                found.append(f"string between {sorted(ends)}: {old[1]} x {old[0]} became {new[1]} x {new[0]}")
    return found


def same(old, new, key):
    if old.params[key] == new.params[key]:
        return True
    try:
        a, b = old.number(key), new.number(key)
    except NetlistError:
        return False
    return abs(a - b) <= 1e-9 * max(1.0, abs(a))


# deliberate changes

def nrd_is(device, key, coefficient):
    return device.kind == "fet" and key in ("nrd", "nrs") and \
        abs(device.number(key) - coefficient / device.number("w")) <= 1e-9


def nrd_change(old, new, key):
    return old.params[key] == "0" and nrd_is(new, key, NRD)


def poly_ohms(width, length):
    # the kit symbol's estimate of one res_high_po unit
    return (378.3 + 317.17 * length) / width


def regulator_string(ends, old, new):
    """A unit at a kit width of about the same resistance, and the fixed ladder
    string (vdd to the source of its first switch) from 9 units to 6; each may
    or may not be there yet."""
    (unit_a, count_a), (unit_b, count_b) = old, new
    if unit_a != unit_b and not kit_unit(unit_a, unit_b):
        return False
    fixed = "vdd" in ends and any(re.search(r"\bXMSW\d+\.2\b", net) for net in ends)
    return count_a == count_b or (fixed and (count_a, count_b) == (9, 6))


def kit_unit(before, after):
    model_a, width_a, length_a, body_a, rest_a = before
    model_b, width_b, length_b, body_b, rest_b = after
    if (model_a, body_a, rest_a) != (model_b, body_b, rest_b):
        return False
    if not any(abs(width_b - kit) < 1e-6 for kit in KIT_WIDTHS):
        return False
    return abs(poly_ohms(width_b, length_b) / poly_ohms(width_a, length_a) - 1) <= 0.1


def built(cell):
    return read(ROOT / "build/xschem" / f"{cell}.spice")


def before(cell):
    return read(CASES / f"{cell}_before_redraw.spice")


# the redrawn leaves

# the weak divider, folded from one res_high_po unit on both sides: 38 units
# on the side of PLEVEL, 5 on the side of NWEAK_ENABLE
DIVIDER_UNIT = (0.35, 0.51)
DIVIDER = {"XPLEVEL": 38, "XNWEAK_ENABLE": 5}


def divider_side(ends):
    sides = [device for device in DIVIDER if any(f"{device}." in net for net in ends)]
    return sides[0] if len(sides) == 1 else None


def divider_string(ends, old, new):
    (unit_a, count_a), (unit_b, count_b) = old, new
    model_a, _, _, body_a, rest_a = unit_a
    model_b, width_b, length_b, body_b, rest_b = unit_b
    if (model_a, body_a, rest_a) != (model_b, body_b, rest_b) or count_a != 1:
        return False
    side = divider_side(ends)
    return side is not None and (width_b, length_b) == DIVIDER_UNIT and count_b == DIVIDER[side]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_netlists_as_before(cell):
    string = divider_string if cell == "write_driver" else None
    assert differences(before(cell), built(cell), nrd_change, string) == []


def high_po_ohms(width, length):
    # the kit model's nominal unit: one head, then the body over its
    # effective width and length
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8312 / (weff + 0.1558) + 317.3885 * (length + 0.247) / weff


def divider_ohms(netlist):
    chains, _ = canonical(netlist)
    ohms = {}
    for ends, (_, width, length, _, _), count in chains:
        side = divider_side(ends)
        if side is not None:
            ohms[side] = ohms.get(side, 0) + count * high_po_ohms(width, length)
    return ohms["XPLEVEL"] / ohms["XNWEAK_ENABLE"]


def test_unit_estimate_known_answer():
    assert high_po_ohms(0.35, 4.8) == pytest.approx(5629, abs=1)
    assert high_po_ohms(0.35, 43.08) == pytest.approx(42880, abs=2)


def test_divider_ratio_as_before():
    assert divider_ohms(built("write_driver")) == pytest.approx(divider_ohms(before("write_driver")), rel=0.005)


def test_divider_split_that_drops_the_heads_is_caught():
    # nine units of L 4.8 over one match the lengths, not the ratio
    units = "".join(f"XRTOP{k} {'tail' if k == 9 else f'top_{k}'} {'top' if k == 1 else f'top_{k - 1}'} vss "
                    "sky130_fd_pr__res_high_po W=0.35 L=4.8 mult=1 m=1\n" for k in range(1, 10))
    text = (CASES / "write_driver_before_redraw.spice").read_text()
    nine = parse(re.sub(r"^XRTOP .*\n", units, text, flags=re.MULTILINE))
    assert divider_ohms(nine) == pytest.approx(9.0, rel=1e-3)
    assert divider_ohms(nine) / divider_ohms(before("write_driver")) > 1.1
    assert differences(before("write_driver"), nine, nrd_change, divider_string)


@pytest.mark.parametrize("cell", LEAVES + ["wl_regulator"])
def test_mosfets_carry_the_model_nrd_and_nrs(cell):
    wrong = [f"{d.name} {key}={d.params[key]}" for d in built(cell).devices.values() if d.kind == "fet"
             for key in ("nrd", "nrs") if not nrd_is(d, key, NRD)]
    assert wrong == []


def zero_nrd(netlist):
    return [f"{d.name} {key}" for d in netlist.devices.values() if d.kind == "fet"
            for key in ("nrd", "nrs") if d.number(key) == 0]


def automatic_nets(netlist):
    return sorted(net for net in netlist.nets() if re.fullmatch(r"net\d+", net))


@pytest.mark.parametrize("cell", LEAVES)
def test_no_leaf_device_sets_nrd_or_nrs_to_zero(cell):
    assert zero_nrd(built(cell)) == []


@pytest.mark.parametrize("cell", LEAVES + ["wl_regulator"])
def test_no_dangling_wire(cell):
    assert automatic_nets(built(cell)) == []


# devices resized after the redraw, each with its reason beside it in the
# schematic: the error-amplifier pair and the segment switches for the top
# codes' headroom, the bleeder for the idle current
RESIZED = {
    "XMAFB": ("sky130_fd_pr__nfet_01v8", 4, 1),
    "XMAIN": ("sky130_fd_pr__nfet_01v8", 4, 1),
    "XMBLEED": ("sky130_fd_pr__nfet_01v8", 5.8, 4),
    "XMSW0": ("sky130_fd_pr__pfet_01v8", 80, 0.15),
    "XMSW1": ("sky130_fd_pr__pfet_01v8", 60, 0.15),
    "XMSW2": ("sky130_fd_pr__pfet_01v8", 40, 0.15),
    "XMSW3": ("sky130_fd_pr__pfet_01v8", 30, 0.15),
    "XMSW4": ("sky130_fd_pr__pfet_01v8", 20, 0.15),
}


def resized(netlist, changes):
    """netlist with each listed MOSFET at its new model and size, and junction
    areas and perimeters of a 0.29 um diffusion as the schematics draw them."""
    devices = dict(netlist.devices)
    for name, (model, width, length) in changes.items():
        old = devices[name]
        params = dict(old.params, w=f"{width:g}", l=f"{length:g}",
                      ad=f"{width * 0.29:g}", pd=f"{2 * (width + 0.29):g}")
        params.update(**{"as": params["ad"], "ps": params["pd"]})
        devices[name] = Device(name, model, old.nets, params)
    return Netlist(netlist.name, netlist.ports, devices)


def test_regulator_as_before_apart_from_its_listed_changes():
    found = differences(resized(before("wl_regulator"), RESIZED), built("wl_regulator"),
                        nrd_change, regulator_string)
    assert found == []


def test_regulator_resizing_is_listed():
    found = differences(before("wl_regulator"), built("wl_regulator"), nrd_change, regulator_string)
    assert {entry.split(":")[0] for entry in found} == set(RESIZED)
    wrong = dict(RESIZED, XMBLEED=("sky130_fd_pr__nfet_01v8", 6, 4))
    assert differences(resized(before("wl_regulator"), wrong), built("wl_regulator"),
                       nrd_change, regulator_string)


def test_no_regulator_device_sets_nrd_or_nrs_to_zero():
    assert zero_nrd(built("wl_regulator")) == []


# the reader and the comparison

CELL = """* two devices
.subckt cell a b g vss
XN1 a g mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XN2 mid g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""


def test_reader_takes_devices_in_pin_order():
    netlist = parse(CELL)
    assert netlist.ports == ["a", "b", "g", "vss"]
    assert netlist.devices["XN1"].nets == ("a", "g", "mid", "vss")
    assert netlist.devices["XN2"].number("nrd") == pytest.approx(0.29)
    assert netlist.devices["XN1"].number("nrs") == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "bitcell.spice")


@pytest.mark.parametrize("line", [
    "XN3 a g vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1 as=0.1 pd=1 ps=1 nrd=0 nrs=0",
    "XN3 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W nf=1 ad=0.1 as=0.1 pd=1 ps=1 nrd=0 nrs=0",
    "XN3 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1 as=0.1 pd=1 ps=1",
    "XN3 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=wide nf=1 ad=0.1 as=0.1 pd=1 ps=1 nrd=0 nrs=0",
    "XN3 a g b vss sky130_fd_pr__bjt L=0.15 W=0.42",
    "R3 a b 10k",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(NetlistError):
        parse(CELL.replace(".ends", line + "\n.ends"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        parse(CELL.replace(".ends\n", ""))


def test_swapped_pins_are_caught():
    swapped = parse(CELL.replace("XN1 a g mid vss", "XN1 mid g a vss"))
    assert differences(parse(CELL), swapped) == ["XN1: nets ('a', 'g', 'mid', 'vss') became ('mid', 'g', 'a', 'vss')"]


def test_size_and_model_changes_are_caught():
    wider = parse(CELL.replace("L=0.15 W=1 ", "L=0.15 W=2 "))
    assert differences(parse(CELL), wider) == ["XN2: w=1 became 2"]
    other = parse(CELL.replace("mid g b vss sky130_fd_pr__nfet_01v8", "mid g b vss sky130_fd_pr__pfet_01v8"))
    assert len(differences(parse(CELL), other)) == 1


def test_listed_nrd_change_is_excused_and_no_other():
    new = parse(CELL.replace("nrd=0\n+ nrs=0", "nrd='0.14 / W'\n+ nrs='0.14 / W'"))
    assert differences(parse(CELL), new, nrd_change) == []
    symbol = parse(CELL.replace("nrd=0\n+ nrs=0", "nrd='0.29 / W'\n+ nrs='0.29 / W'"))
    assert len(differences(parse(CELL), symbol, nrd_change)) == 2
    twice = parse(CELL.replace("nrd=0\n+ nrs=0", "nrd='0.28 / W'\n+ nrs='0.14 / W'"))
    assert differences(parse(CELL), twice, nrd_change) == ["XN1: nrd=0 became '0.28 / W'"]


def test_zero_nrd_and_automatic_nets_are_found():
    netlist = parse(CELL.replace("XN1 a g mid", "XN1 a net3 mid"))
    assert zero_nrd(netlist) == ["XN1 nrd", "XN1 nrs"]
    assert automatic_nets(netlist) == ["net3"]
    assert automatic_nets(parse(CELL)) == []


def ladder_text(fixed=9, switched=(2, 1), width=1, length=20, nrd="0", first=1, vector=False):
    """A regulator's ladder: a fixed string up from vdd, then one string for
    each switch that shorts it, the last ending on the tap."""
    total = fixed + sum(switched)

    def junction(k):
        if k == 0:
            return "vdd"
        if k == total:
            return "ladder_tap"
        return f"ladder[{first + k - 1}]" if vector else f"ladder_{first + k - 1}"

    lines = [".subckt reg vdd out vss"]
    for k in range(total):
        name = f"XRLAD[{first + k}]" if vector else f"XRLAD{first + k}"
        lines.append(f"{name} {junction(k + 1)} {junction(k)} vss sky130_fd_pr__res_high_po "
                     f"W={width} L={length} mult=1 m=1")
    bottom = fixed
    for index, count in enumerate(switched):
        switch = len(switched) - 1 - index
        lines.append(f"XMSW{switch} {junction(bottom + count)} code_b{switch} {junction(bottom)} vdd "
                     "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 "
                     f"nrd={nrd} nrs={nrd} sa=0 sb=0 sd=0 mult=1 m=1")
        bottom += count
    lines.append("XROUT out ladder_tap vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1")
    return "\n".join(lines + [".ends"]) + "\n"


def ladder(*args, **kwargs):
    return parse(ladder_text(*args, **kwargs))


def exact(ends, old, new):
    return False


def test_renumbered_string_compares_by_count():
    assert differences(ladder(9), ladder(9, first=30), string=exact) == []
    assert differences(ladder(9), ladder(9, first=6, vector=True), string=exact) == []
    assert len(differences(ladder(9), ladder(8), string=exact)) == 1
    assert len(differences(ladder(9), ladder(8, first=30, vector=True), string=exact)) == 1


def test_string_tapped_inside_is_not_merged():
    tapped = parse(CELL.replace(".ends", "XR1 a mid vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1\n"
                                         "XR2 mid b vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1\n.ends"))
    chains, _ = strings(tapped)
    assert sorted(count for _, _, count in chains) == [1, 1]


def regulator(old, new):
    return differences(old, new, nrd_change, regulator_string)


def test_regulator_changes_allow_only_what_is_listed():
    assert regulator(ladder(9), ladder(9)) == []
    assert regulator(ladder(9), ladder(6)) == []
    assert regulator(ladder(9), ladder(9, width=0.69, length=13.8)) == []
    assert regulator(ladder(9), ladder(6, width=0.69, length=13.8, first=40)) == []
    assert regulator(ladder(9), ladder(6, width=0.69, length=13.485, vector=True)) == []
    # twice the resistance, a width the kit does not make, or another count
    assert regulator(ladder(9), ladder(9, width=0.69, length=27.6))
    assert regulator(ladder(9), ladder(9, width=0.5, length=10))
    assert regulator(ladder(9), ladder(7))
    assert regulator(ladder(9), ladder(12))


def swap(text, a, b):
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def test_regulator_switch_and_string_faults_are_caught():
    old = ladder(9, switched=(4, 2, 1))
    new = ladder_text(6, switched=(4, 2, 1), width=0.69, length=13.485, vector=True)
    assert regulator(old, parse(new)) == []
    # two switches swapped, one switch turned round, a narrower switch
    assert regulator(old, parse(swap(new, "XMSW1 ", "XMSW2 ")))
    assert regulator(old, parse(new.replace("XMSW0 ladder_tap code_b0 ladder[12]",
                                            "XMSW0 ladder[12] code_b0 ladder_tap")))
    assert regulator(old, parse(new.replace("XMSW0 ladder_tap code_b0 ladder[12] vdd "
                                            "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20",
                                            "XMSW0 ladder_tap code_b0 ladder[12] vdd "
                                            "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10")))
    # a switched string shortened, or cut by the fixed string's 9 to 6
    assert regulator(old, ladder(6, switched=(3, 2, 1), width=0.69, length=13.485, vector=True))
    assert regulator(ladder(9, switched=(9, 1)), ladder(9, switched=(6, 1)))
    # two switched strings swapped, and one unit of a switched string at another width
    assert regulator(old, ladder(6, switched=(2, 4, 1), width=0.69, length=13.485, vector=True))
    assert regulator(old, parse(new.replace("XRLAD[8] ladder[8] ladder[7] vss sky130_fd_pr__res_high_po W=0.69",
                                            "XRLAD[8] ladder[8] ladder[7] vss sky130_fd_pr__res_high_po W=0.35")))


def test_regulator_nrd_change_is_the_model_default():
    assert regulator(ladder(9), ladder(9, nrd="'0.14 / W'")) == []
    assert regulator(ladder(9), ladder(9, nrd="'0.29 / W'"))
    assert differences(ladder(9), ladder(9, nrd="'0.14 / W'"), string=exact)


def test_poly_estimate_known_answer():
    # 20 squares of the 1 um unit against the kit's 0.69 um width
    assert poly_ohms(1, 20) == pytest.approx(6721.7)
    assert poly_ohms(0.69, 13.8) / poly_ohms(1, 20) == pytest.approx(1.025, abs=0.001)
