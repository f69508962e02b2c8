import sys
from pathlib import Path

lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = 0
column = 0
row = 0


def label(x, y, net):
    global labels
    labels += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")


def note(x, y, words):
    lines.append(f"T {{{words}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")


def place(words=None):
    global column, row
    x, y = column * 220, 200 + row * 220
    column += 1
    if column == 20:
        column, row = 0, row + 1
    if words:
        note(x, y, words)
    return x, y


def mos(name, kind, drain, gate, source, body, width, length, words=None):
    x, y = place(words)
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:g} nf=1 mult=1 "
                 f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
                 f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={kind} spiceprefix=X}}")
    if kind.startswith("nfet"):
        label(x + 20, y - 30, drain)
        label(x + 20, y + 30, source)
    else:
        label(x + 20, y - 30, source)
        label(x + 20, y + 30, drain)
    label(x - 20, y, gate)
    label(x + 20, y, body)


def resistor(name, plus, minus, words=None):
    x, y = place(words)
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name} W=1 L=20 model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    label(x - 20, y, "vss")


def string(prefix, first, last, units, start=1, node_prefix=None, words=None):
    """units resistors in series from first to last, named from start."""
    node = first
    for index in range(units):
        following = last if index == units - 1 else f"{node_prefix or prefix.lower()}_{start + index}"
        resistor(f"{prefix}{start + index}", node, following, words if index == 0 else None)
        node = following


def capacitor(name, top, bottom, side, words=None):
    x, y = place(words)
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


N, NL, P, PL, PH = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"

# ports
ports = [("opin", "vwl"), ("ipin", "vref"), ("ipin", "en")] + [("ipin", f"code{bit}") for bit in range(5)] + \
        [("iopin", "vdd"), ("iopin", "vss")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{devices/{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

# enable
mos("MENP", P, "en_b", "en", "vdd", "vdd", 0.42, 0.5)
mos("MENN", N, "en_b", "en", "vss", "vss", 0.42, 0.5)

# servo bias
mos("MBIAS", P, "bias_gate", "en_b", "vdd", "vdd", 0.42, 8, "long channel, about 1.4 uA")
mos("MBIASD", N, "bias_gate", "bias_gate", "vss", "vss", 1, 2)
mos("MPDBIAS", N, "bias_gate", "en_b", "vss", "vss", 0.42, 0.5)

# servo amplifier
mos("MSTAIL", N, "servo_tail", "bias_gate", "vss", "vss", 1, 2)
mos("MSFB", N, "servo_mirror", "ref_top", "servo_tail", "vss", 2, 1)
mos("MSIN", N, "servo_out", "vref", "servo_tail", "vss", 2, 1)
mos("MSLD", PL, "servo_mirror", "servo_mirror", "vdd", "vdd", 1, 2, "lvt loads keep the pair in saturation at 1.62 V")
mos("MSLO", PL, "servo_out", "servo_mirror", "vdd", "vdd", 1, 2)
mos("MPUSERVO", P, "servo_out", "en", "vdd", "vdd", 0.42, 0.5)

# reference current and mirror
mos("MREF", PL, "ref_top", "servo_out", "vdd", "vdd", 2, 2, "lvt, 0.42 V across it at 1.62 V")
mos("MMIR", PL, "mirror_gate", "servo_out", "vdd", "vdd", 2, 2)
string("RREF", "ref_top", "vss", 80, node_prefix="ref", words="80 units, vref/Rref near 2 uA")
string("RZS", "ref_top", "ref_comp", 10, node_prefix="ref_zero", words="nulling resistor, 75 kohm")
capacitor("CCS1", "ref_comp", "servo_out", 22, "servo miller cap, 1 pF")

# sinks
mos("MND", N, "mirror_gate", "mirror_gate", "vss", "vss", 2, 4, "long channel for mirror accuracy")
mos("MPDMIRROR", N, "mirror_gate", "en_b", "vss", "vss", 0.42, 0.5)
mos("MSINK", N, "ladder_tap", "mirror_gate", "vss", "vss", 2, 4)
mos("MATAIL", N, "amp_tail", "mirror_gate", "vss", "vss", 1, 4, "1 uA tail")
mos("MBLEED", N, "vwl", "mirror_gate", "vss", "vss", 6, 4, "bleeder, 8 uA")

# ladder
string("RLAD", "vdd", "ladder_9", 9, node_prefix="ladder", words="offset of 9 units, 0.14 V at code 31")
node, count = "ladder_9", 9
for bit in (4, 3, 2, 1, 0):
    units = 2 ** bit
    top = node
    bottom = "ladder_tap" if bit == 0 else f"ladder_{count + units}"
    string("RLAD", top, bottom, units, start=count + 1, node_prefix="ladder")
    words = "lvt bypass, far below one unit when on" if bit == 4 else None
    mos(f"MSW{bit}", PL, bottom, f"code_b{bit}", top, "vdd", 20, 0.35, words)
    node, count = bottom, count + units
for bit in range(5):
    mos(f"MCP{bit}", P, f"code_b{bit}", f"code{bit}", "vdd", "vdd", 0.42, 0.5)
    mos(f"MCN{bit}", N, f"code_b{bit}", f"code{bit}", "vss", "vss", 0.42, 0.5)

# error amplifier
mos("MAFB", NL, "amp_mirror", "vwl", "amp_tail", "vss", 4, 1, "lvt pair for a tap down to 0.95 V")
mos("MAIN", NL, "pass_gate", "ladder_tap", "amp_tail", "vss", 4, 1)
mos("MALD", PL, "amp_mirror", "amp_mirror", "vdd", "vdd", 1, 1)
mos("MALO", PL, "pass_gate", "amp_mirror", "vdd", "vdd", 1, 1)
mos("MPUPASS", P, "pass_gate", "en", "vdd", "vdd", 0.42, 0.5)
mos("MHEAD", PH, "pass_source", "en_b", "vdd", "vdd", 20, 0.15, "hvt header blocks the lvt pass device in retention")
mos("MPASS", PL, "vwl", "pass_gate", "pass_source", "vdd", 20, 0.5, "lvt, out of dropout at 0.2 V")
string("RZ", "vwl", "miller", 3, node_prefix="zero", words="nulling resistor, 22.5 kohm")
capacitor("CC1", "miller", "pass_gate", 27, "miller cap, 1.5 pF")

# output
mos("MPDOUT", N, "vwl", "en_b", "vss", "vss", 0.42, 0.5)
for index in range(7):
    capacitor(f"CRES{index + 1}", "vwl", "vss", 30, "reservoir, 7 x 1.8 pF" if index == 0 else None)

Path(sys.argv[1]).write_text("\n".join(lines) + "\n")
