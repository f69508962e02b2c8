import math
from pathlib import Path

from .spice import SimulationError, read_table, read_values, run_ngspice

CODE_STEP = 0.015
# ladder and Rref in res_high_po units of the schematic
FIXED_UNITS = 6
REFERENCE_UNITS = 80
TOP_CODE = 31
WORD_LINE_CAP = 40e-15
ACCESS_RATE = 20e6
PERIOD = 1 / ACCESS_RATE


def code_bits(code):
    if not 0 <= int(code) <= 31 or int(code) != code:
        raise SimulationError(f"code {code} is outside 0 to 31")
    return [(int(code) >> bit) & 1 for bit in range(5)]


def nominal_underdrive(code, vref):
    """vdd - vwl that the ladder asks for at a code: the fixed units and every segment left in."""
    code_bits(code)
    return (FIXED_UNITS + TOP_CODE - int(code)) * vref / REFERENCE_UNITS


def supplies(vdd):
    # the reference reaches the pin through a 10 kohm source impedance
    return (f"Vsupply vdd 0 {vdd:g}\n"
            "Vreference reference 0 {vref}\n"
            "Rreference reference vref 10k\n")


def static_code(code, vdd):
    """Code pins from dc sources, each through 1 kohm, which alter_code changes between runs."""
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"Vcode{bit} code{bit}_source 0 dc {level * vdd:g}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 1k")
    return "\n".join(lines) + "\n"


def alter_code(code, vdd):
    return "".join(f"alter vcode{bit} dc={level * vdd:g}\n" for bit, level in enumerate(code_bits(code)))


def logic_driven(pin, source_wave, vdd):
    """A pin driven from a waveform through 1 kohm and an sc_hd buffer at vdd."""
    return (f"V{pin} {pin}_wave 0 {source_wave}\n"
            f"R{pin} {pin}_wave {pin}_input 1k\n"
            f"X{pin}_buffer {pin}_input 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2\n")


def word_line(select):
    """One word-line driver as the core has it, an sc_hd buffer on vwl with its n-well at vdd."""
    return (f"Xdriver {select} 0 0 vdd vwl word_line sky130_fd_sc_hd__buf_8\n"
            "* the extracted word line: 19 fF of wire and 32 access gates\n"
            f"Cword_line word_line 0 {WORD_LINE_CAP:g}\n")


def regulator(supply="vdd", cell="wl_regulator", extra_ports=()):
    ports = " ".join(["vwl vref en code0 code1 code2 code3 code4", supply, "0", *extra_ports])
    return f"Xregulator {ports} {cell}\n"


def loaded_vwl(corner, codes, vdd, temp, workdir, name="regulator"):
    """Average vwl at each code under 20 MHz word-line pulses, from one ngspice run."""
    codes = [int(code) for code in codes]
    if not codes:
        raise SimulationError("no codes to simulate")
    for code in codes:
        code_bits(code)
    cycles = 4
    stop = cycles * PERIOD
    average_from = stop - 2 * PERIOD

    # each run starts from an operating point that already draws the pulses' average current and
    # hands it to the real load over the first edge, so four cycles settle the average
    deck = ["* vwl against code under word-line pulses\n", corner.header(vdd=vdd, temp=temp), corner.netlist(),
            ".option num_threads=1\n", supplies(vdd),
            f"Ven en 0 {vdd:g}\n", static_code(codes[0], vdd), regulator(),
            f"Vselect select_source 0 PULSE(0 {vdd:g} 5n 0.2n 0.2n {PERIOD / 2 - 0.2e-9:g} {PERIOD:g})\n",
            "Rselect select_source select 1k\n", word_line("select"),
            f"Bpreload vwl 0 i=v(vwl)*{ACCESS_RATE * WORD_LINE_CAP:g}*max(0, 1 - time/2n)\n",
            ".control\nset num_threads=1\nsave vwl\n"]
    for code in codes:
        deck.append(alter_code(code, vdd) +
                    f"tran 2n {stop:g} 0 2n\n"
                    "let vwl_average = -1\n"
                    f"meas tran vwl_average avg v(vwl) from={average_from:g} to={stop:g}\n"
                    f"echo \"vwl_code{code} = $&vwl_average\"\n"
                    "destroy all\n")
    deck.append(".endc\n.end\n")
    log = run_ngspice("".join(deck), workdir, name)
    values = {}
    for code in codes:
        values[code] = _positive_value(log, f"vwl_code{code}", vdd)
    return values


def code_step_settle(corner, from_code, to_code, vdd, temp, workdir, name):
    """Seconds from a code change to vwl within half a code step of its new value."""
    return code_step_settles(corner, [(from_code, to_code)], vdd, temp, workdir, name)[0]


def code_step_settles(corner, steps, vdd, temp, workdir, name, settle=9e-6):
    """Settling time of each code change (from, to) in steps, from one ngspice run."""
    settles = []
    for times, vwl, step_time in code_step_waveforms(corner, steps, vdd, temp, workdir, name, settle):
        final = tail_average(times, vwl, times[-1] - 1e-6)
        settles.append(settle_time(times, vwl, step_time, final, CODE_STEP / 2))
    return settles


def code_step_wave(old, new, vdd, step_time):
    return [0, old * vdd, step_time, old * vdd, step_time + 0.2e-9, new * vdd]


def code_step_waveforms(corner, steps, vdd, temp, workdir, name, settle=9e-6):
    """vwl through each code change (from, to) in steps. The changes share one
    load of the circuit, and each later one alters the code waveforms and runs
    again, which gives the same waveform as a deck of its own."""
    if not steps:
        raise SimulationError("no code steps to simulate")
    step_time = 1e-6
    stop = step_time + settle
    from_code, to_code = steps[0]
    lines = [f"* code step {from_code} to {to_code}\n", corner.header(vdd=vdd, temp=temp), corner.netlist(),
             ".option num_threads=1\n", supplies(vdd), f"Ven en 0 {vdd:g}\n"]
    for bit, (old, new) in enumerate(zip(code_bits(from_code), code_bits(to_code))):
        wave = "PWL(" + " ".join(f"{value:g}" for value in code_step_wave(old, new, vdd, step_time)) + ")"
        lines.append(logic_driven(f"code{bit}", wave, vdd))
    lines += [regulator(), "Vselect select 0 0\n", word_line("select"),
              f".tran 2n {stop:g} 0 5n\n",
              ".control\nset num_threads=1\nsave vwl\n"]
    for index, (from_code, to_code) in enumerate(steps):
        if index:
            for bit, (old, new) in enumerate(zip(code_bits(from_code), code_bits(to_code))):
                wave = " ".join(f"{value:g}" for value in code_step_wave(old, new, vdd, step_time))
                lines.append(f"alter @vcode{bit}[pwl] = [ {wave} ]\n")
        lines.append(f"run\nwrdata {name}_{index}.dat v(vwl)\n")
    lines.append(".endc\n.end\n")
    for index in range(len(steps)):
        Path(workdir, f"{name}_{index}.dat").unlink(missing_ok=True)
    run_ngspice("".join(lines), workdir, name)

    waveforms = []
    for index in range(len(steps)):
        times, vwl = read_table(Path(workdir, f"{name}_{index}.dat"), [0, 1])
        if times[-1] < stop * 0.999:
            raise SimulationError(f"{name}: step {index} stopped at {times[-1]:g} s")
        waveforms.append((times, vwl, step_time))
    return waveforms


def tail_average(times, values, start):
    """Time average of a waveform from start to its end."""
    _check_waveform(times, values)
    if not times[0] <= start < times[-1]:
        raise SimulationError(f"average window start {start:g} is outside the waveform")
    area = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start:
            continue
        value_left = values[index - 1]
        if left < start:
            value_left = values[index - 1] + (values[index] - values[index - 1]) * (start - left) / (right - left)
            left = start
        area += (right - left) * (value_left + values[index]) / 2
    return area / (times[-1] - start)


def settle_time(times, values, event, final, band, margin=1e-6):
    """Time from event until values last leave final +- band; the waveform must then stay
    inside the band for at least margin seconds, or the settling is not shown."""
    _check_waveform(times, values)
    if not (math.isfinite(final) and math.isfinite(band) and band > 0):
        raise SimulationError(f"bad settling target {final!r} +- {band!r}")
    if not times[0] <= event < times[-1]:
        raise SimulationError(f"event at {event:g} s is outside the waveform")
    last_outside = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time < event:
            continue
        if abs(value - final) > band:
            last_outside = index
    if last_outside is None:
        return 0.0
    if last_outside == len(times) - 1:
        raise SimulationError("the waveform never settles inside the band")
    before, after = times[last_outside], times[last_outside + 1]
    value_before, value_after = values[last_outside], values[last_outside + 1]
    edge = final + math.copysign(band, value_before - final)
    crossing = before + (after - before) * (edge - value_before) / (value_after - value_before)
    if times[-1] - crossing < margin:
        raise SimulationError("the waveform settles too close to its end to be trusted")
    return crossing - event


def _check_waveform(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError("waveform is empty or its columns differ in length")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise SimulationError("waveform holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError("waveform time does not increase")


def _positive_value(log, name, vdd):
    value = read_values(log, [name])[name]
    if not 0 < value < vdd:
        raise SimulationError(f"{name} = {value:g} is outside 0 to {vdd:g} V, so its measure failed")
    return value
