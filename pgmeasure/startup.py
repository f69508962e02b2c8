import sys

from .regulator import (code_bits, code_step_settle, logic_driven, regulator, settle_time, supplies,
                        tail_average, word_line)
from .spice import Corner, SimulationError, emit, read_table, read_values, run_ngspice

ENABLE_TIME = 0.5e-6
SETTLE_WINDOW = 15e-6
STARTUP_CODES = (0, 31)


def crossing_time(times, values, level):
    """First time a rising waveform reaches level."""
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError("waveform is empty or its columns differ in length")
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise SimulationError(f"waveform never rises through {level:g}")


def slowest(times):
    """The longest of named times, with its name."""
    if not times:
        raise SimulationError("no settling times to compare")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def startup_settle(corner, code, workdir):
    """Seconds from en rising through vdd/2 to vwl within 1% of its final value, with the
    regulator's own supply current in retention before en and at idle after settling."""
    vdd = corner.vdd
    stop = ENABLE_TIME + SETTLE_WINDOW
    name = f"startup_code{code}"
    lines = [f"* start-up at code {code}\n", corner.header(), corner.netlist(), ".option num_threads=1\n",
             supplies(vdd)]
    for bit, level in enumerate(code_bits(code)):
        lines.append(logic_driven(f"code{bit}", f"dc {level * vdd:g}", vdd))
    enable = f"PWL(0 0 {ENABLE_TIME:g} 0 {ENABLE_TIME + 0.2e-9:g} {vdd:g})"
    lines += [logic_driven("en", enable, vdd), "Vmeter vdd regulator_vdd 0\n", regulator("regulator_vdd"),
              "Vselect select 0 0\n", word_line("select"),
              f".tran 2n {stop:g} 0 5n\n", ".control\nset num_threads=1\nsave vwl en i(vmeter)\nrun\n",
              f"meas tran retention avg i(vmeter) from={ENABLE_TIME / 2:g} to={ENABLE_TIME:g}\n",
              f"meas tran idle avg i(vmeter) from={stop - 1e-6:g} to={stop:g}\n",
              "echo \"retention_current = $&retention\"\necho \"idle_current = $&idle\"\n",
              f"wrdata {name}.dat v(vwl) v(en)\n", ".endc\n.end\n"]
    log = run_ngspice("".join(lines), workdir, name)
    currents = read_values(log, ["retention_current", "idle_current"])
    times, vwl, _, enable_pin = read_table(f"{workdir}/{name}.dat", [0, 1, 2, 3])
    if times[-1] < stop * 0.999:
        raise SimulationError(f"{name}: the run stopped at {times[-1]:g} s")
    start = crossing_time(times, enable_pin, vdd / 2)
    final = tail_average(times, vwl, times[-1] - 1e-6)
    if not 0 < final < vdd:
        raise SimulationError(f"{name}: final vwl {final:g} V is outside the supply")
    return settle_time(times, vwl, start, final, 0.01 * final), currents["retention_current"], currents["idle_current"]


def main():
    try:
        corner = Corner()
        startup = {code: startup_settle(corner, code, corner.workdir) for code in STARTUP_CODES}
        down = code_step_settle(corner, 31, 0, corner.vdd, corner.temp, corner.workdir, "step_31_0")
        up = code_step_settle(corner, 0, 31, corner.vdd, corner.temp, corner.workdir, "step_0_31")

        for code, (seconds, _, _) in startup.items():
            emit("startup", f"settle_code{code}_us", seconds * 1e6)
        emit("startup", "settle_us", slowest({code: result[0] for code, result in startup.items()})[1] * 1e6)
        emit("startup", "idle_supply_ua", max(idle for _, _, idle in startup.values()) * 1e6)
        emit("startup", "retention_leakage_na", max(leak for _, leak, _ in startup.values()) * 1e9)
        emit("startup", "code_step_down_us", down * 1e6)
        emit("startup", "code_step_up_us", up * 1e6)
    except SimulationError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
