import sys

from .access import crossings, read_waves, value_at
from .offset import (DECIDE_AT, GROUP, HISTORIES, bisect_flips, copy_lines, decision_of, history_lines,
                     offset_deck, sae_drive)
from .spice import Corner, SimulationError, emit, read_values, run_ngspice

BENCH = "latch"
CELL = "sense_amp"

# without mismatch every copy is the same, so one copy is bisected to 0.04 mV
FLIP_STEPS = 14

# kickback run, 50 mV off the flip point
KICK_DIFFERENCE = 0.05
KICK_STEP = 5e-12
KICK_WAVES = ["sae", "bl", "blb", "dout"]
# copy 0 is measured; the others load sae as the rest of the row does
KICK_VECTORS = ["v(sae0)", "v(bl0)", "v(blb0)", "v(dout0)"]


def flip_point(corner, header, netlist, history, workdir, steps=FLIP_STEPS):
    """Input difference (bl minus blb) at which a copy without mismatch turns
    from reading 0 to reading 1, its output latch holding history. The copy
    is one of GROUP alike on the sae gate, as in a row of the macro."""
    runs = []

    def decide(differences):
        name = f"flip{history}_{len(runs):02d}"
        deck = offset_deck(header, netlist, differences * GROUP, corner.vdd, history)
        values = read_values(run_ngspice(deck, workdir, name), ["out0"])
        runs.append(name)
        return [decision_of(values["out0"], corner.vdd)]

    return bisect_flips(decide, 1, steps=steps)[0]


def systematic_offset(flips):
    """The larger magnitude of the flip points after a read of 0 and of 1."""
    if set(flips) != set(HISTORIES):
        raise SimulationError("the flip point is needed after a read of 0 and after a read of 1")
    return max(abs(flips[history]) for history in HISTORIES)


def kick_deck(header, netlist, difference, vdd, history, data):
    """GROUP copies reading difference (bl minus blb) against the last read in
    history, each on the inputs of the offset deck and all on one sae gate
    driven as there; the waveforms of copy 0 go to data."""
    lines = ["* sense amplifier kickback", header, netlist,
             ".option num_threads=1", f"Vdd vdd 0 {vdd:g}"] + sae_drive(vdd, GROUP)
    for index in range(GROUP):
        lines += copy_lines(index, difference, vdd)
    lines += history_lines(GROUP, vdd, history)
    vectors = " ".join(KICK_VECTORS)
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran {KICK_STEP:g} {DECIDE_AT:g} 0 {KICK_STEP:g}",
              f"wrdata {data} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_kick_waves(path):
    """The kickback deck's waveforms by name, each with its own time column."""
    return read_waves(path, KICK_WAVES)


def first_crossing(wave, level, rising, after=float("-inf")):
    later = [t for t in crossings(wave, level, rising) if t > after]
    return later[0] if later else None


def kickback(waves, vdd, bit):
    """Fall of the input difference in favour of bit below its value at the
    sae edge, from that edge until dout crosses half supply towards bit.

    The latch must hold the other bit before, so that dout moves."""
    if bit not in HISTORIES:
        raise SimulationError(f"bit {bit!r} is not 0 or 1")
    t_sae = first_crossing(waves["sae"], vdd / 2, True)
    if t_sae is None:
        raise SimulationError("sae never rose")
    t_out = first_crossing(waves["dout"], vdd / 2, bool(bit), after=t_sae)
    if t_out is None:
        raise SimulationError(f"dout never crossed half supply towards {bit} after sae")
    sign = 1.0 if bit else -1.0
    bl, blb = waves["bl"], waves["blb"]
    if bl[0] != blb[0]:
        raise SimulationError("bl and blb are not on one time column")

    def favour(time):
        return sign * (value_at(bl, time) - value_at(blb, time))

    at_sae = favour(t_sae)
    if at_sae <= 0:
        raise SimulationError(f"the inputs at sae do not favour a read of {bit}")
    inside = [sign * (a - b) for t, a, b in zip(bl[0], bl[1], blb[1]) if t_sae < t < t_out]
    return at_sae - min(inside + [at_sae, favour(t_out)])


def measure_kick(corner, header, netlist, bit, workdir):
    """Kickback of a read of bit at KICK_DIFFERENCE, after a read of the other bit."""
    data = workdir / f"kick{bit}.dat"
    if data.exists():
        data.unlink()
    difference = KICK_DIFFERENCE if bit else -KICK_DIFFERENCE
    run_ngspice(kick_deck(header, netlist, difference, corner.vdd, 1 - bit, data.name), workdir, f"kick{bit}")
    if not data.is_file():
        raise SimulationError(f"the kickback run of a read of {bit} wrote no waveforms")
    waves = read_kick_waves(data)
    if decision_of(waves["dout"][1][-1], corner.vdd) is not bool(bit):
        raise SimulationError(f"the read of {bit} at {difference * 1e3:g} mV ended on the wrong level")
    return kickback(waves, corner.vdd, bit)


def measure(corner, workdir=None):
    workdir = corner.workdir if workdir is None else workdir
    header = corner.header(mismatch=False, sae_gates=True)
    netlist = corner.netlist()
    flips = {history: flip_point(corner, header, netlist, history, workdir) for history in HISTORIES}
    kicks = {bit: measure_kick(corner, header, netlist, bit, workdir) for bit in HISTORIES}
    return {"flip0_mv": flips[0] * 1e3,
            "flip1_mv": flips[1] * 1e3,
            "systematic_offset_mv": systematic_offset(flips) * 1e3,
            "kick0_mv": kicks[0] * 1e3,
            "kick1_mv": kicks[1] * 1e3,
            "kickback_mv": max(kicks.values()) * 1e3}


FIGURES = ["flip0_mv", "flip1_mv", "systematic_offset_mv", "kick0_mv", "kick1_mv", "kickback_mv"]


def main():
    try:
        figures = measure(Corner())
        for name in FIGURES:
            emit(BENCH, name, figures[name])
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
