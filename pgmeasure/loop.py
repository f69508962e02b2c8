import cmath
import math
import sys

from .netlist import gates_moved, schematic_netlist
from .regulator import ACCESS_RATE, WORD_LINE_CAP, regulator, static_code, supplies, word_line
from .spice import Corner, SimulationError, emit, read_table, run_ngspice

# each loop is opened at the gate that senses its output
BREAKS = {"main": ("XMAFB", "vwl"), "servo": ("XMSFB", "ref_top")}
CASES = [("main_idle_code0", "main", 0, False), ("main_idle_code31", "main", 31, False),
         ("main_load_code0", "main", 0, True), ("main_load_code31", "main", 31, True),
         ("servo", "servo", 31, False)]


def loop_margin(freqs, gains):
    """Phase margin in degrees and unity-gain frequency of a loop gain T(f), given as
    complex values whose phase at the lowest frequency is near 0 for negative feedback."""
    if len(freqs) != len(gains) or len(freqs) < 3:
        raise SimulationError("loop gain is empty or its columns differ in length")
    for freq, gain in zip(freqs, gains):
        if not (math.isfinite(freq) and freq > 0 and cmath.isfinite(gain)) or gain == 0:
            raise SimulationError("loop gain holds a value that is not finite, or a zero")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise SimulationError("loop gain frequencies do not increase")
    if abs(gains[0]) <= 1:
        raise SimulationError("loop gain is below unity at the lowest frequency")
    if abs(cmath.phase(gains[0])) > math.radians(90):
        raise SimulationError("loop gain starts with positive feedback")

    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)

    for index in range(1, len(freqs)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before >= 1 > after:
            fraction = math.log(before) / (math.log(before) - math.log(after))
            log_freq = math.log(freqs[index - 1]) + fraction * (math.log(freqs[index]) - math.log(freqs[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180 + math.degrees(phase), math.exp(log_freq)
    raise SimulationError("loop gain never falls through unity")


def read_loop_gain(path):
    """Frequencies and complex gains from wrdata of the real and the imaginary part."""
    freqs, real, freqs_again, imag = read_table(path, [0, 1, 2, 3])
    if freqs != freqs_again:
        raise SimulationError(f"{path}: the two columns of frequency differ")
    if not all(math.isfinite(value) for value in freqs + real + imag):
        raise SimulationError(f"{path}: a value is not finite")
    return freqs, [complex(r, i) for r, i in zip(real, imag)]


def worst(margins):
    """The lowest of named margins."""
    if not margins:
        raise SimulationError("no margins to compare")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def opened_netlist(netlist, loop, schematic=None):
    """A copy of wl_regulator with one loop opened by a large L, driven through
    a large C, at every finger of the device that senses the loop's output."""
    device, net = BREAKS[loop]

    def breaking(found):
        if found.gate != net:
            raise SimulationError(f"{device} does not sense {net}")
        return "loop_input", [], [f"Lbreak {net} loop_input 1e9", "Cbreak loop_drive loop_input 1"]

    text = gates_moved(netlist, "wl_regulator", f"wl_regulator_{loop}_open", {device: breaking},
                       schematic, ports=["loop_drive"])
    return text, net


def measure(corner, workdir):
    margins, crossovers = {}, {}
    schematic = schematic_netlist("wl_regulator")
    for name, loop, code, loaded in CASES:
        opened, net = opened_netlist(corner.netlist(), loop, schematic)
        select = corner.vdd if loaded else 0
        output = net if net == "vwl" else f"xregulator.{net}"
        deck = [f"* {name} loop gain\n", corner.header(), opened, ".option num_threads=1\n",
                supplies(corner.vdd), f"Ven en 0 {corner.vdd:g}\n", static_code(code, corner.vdd),
                regulator(cell=f"wl_regulator_{loop}_open", extra_ports=["drive"]),
                "Vdrive drive 0 dc 0 ac 1\n",
                f"Vselect select 0 {select:g}\n", word_line("select")]
        if loaded:
            # the average current of 20 MHz word-line pulses, f C v, as a resistor
            deck.append(f"Rload_average word_line 0 {1 / (ACCESS_RATE * WORD_LINE_CAP):g}\n")
        deck.append(".control\nset num_threads=1\n"
                    "ac dec 40 10 1g\n"
                    f"let gain = -v({output})/v(xregulator.loop_input)\n"
                    "let gain_real = real(gain)\nlet gain_imag = imag(gain)\n"
                    f"wrdata {name}.dat gain_real gain_imag\n.endc\n.end\n")
        run_ngspice("".join(deck), workdir, f"loop_{name}")
        margin, crossover = loop_margin(*read_loop_gain(f"{workdir}/{name}.dat"))
        margins[name], crossovers[name] = margin, crossover
    return margins, crossovers


def main():
    try:
        corner = Corner()
        margins, crossovers = measure(corner, corner.workdir)
        for name in margins:
            emit("loop", f"pm_{name}_deg", margins[name])
            emit("loop", f"crossover_{name}_mhz", crossovers[name] / 1e6)
        emit("loop", "phase_margin_deg", worst(margins)[1])
    except SimulationError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
