import math

from .spice import SimulationError, read_values, run_ngspice

COPIES = 24
SEED = 7
STEPS = 8
BRACKET = 0.06
COMMON_MODE_DROP = 0.05


def bisect_flips(decide, count, low=-BRACKET, high=BRACKET, steps=STEPS):
    """Input difference at which each copy's decision turns from 0 to 1.

    decide takes one difference per copy and returns one decision per copy:
    True for dout high, False for low, None for a latch still undecided. An
    undecided copy sits at its flip point within the step, and ends there."""
    if not low < high or steps < 1:
        raise ValueError("bad bisection bounds")
    lows = [low] * count
    highs = [high] * count
    if any(d is not False for d in decide(lows)):
        raise SimulationError(f"a copy reads 1 at {low * 1e3:g} mV; offset beyond the bracket")
    if any(d is not True for d in decide(highs)):
        raise SimulationError(f"a copy reads 0 at {high * 1e3:g} mV; offset beyond the bracket")

    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        decisions = decide(middles)
        if len(decisions) != count:
            raise SimulationError(f"{len(decisions)} decisions for {count} copies")
        for index, (middle, decision) in enumerate(zip(middles, decisions)):
            if decision is None:
                lows[index] = highs[index] = middle
            elif decision:
                highs[index] = middle
            else:
                lows[index] = middle
    return [(a + b) / 2 for a, b in zip(lows, highs)]


def decision_of(output, vdd):
    if output > 0.8 * vdd:
        return True
    if output < 0.2 * vdd:
        return False
    return None


def offset_stats(flips):
    """Mean and sample sigma of the flip points, in volts."""
    values = [float(v) for v in flips]
    if len(values) < 2:
        raise SimulationError("an offset sigma needs at least two copies")
    if not all(math.isfinite(v) for v in values):
        raise SimulationError("a flip point is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def offset_deck(header, netlist, differences, vdd):
    lines = ["* sense amplifier offset, one mismatch draw a copy", header, netlist,
             ".option num_threads=1",
             f"Vdd vdd 0 {vdd:g}",
             f"Vsae sae_source 0 pulse(0 {vdd:g} 1n 60p 60p 10n 20n)",
             "Rsae sae_source sae 200"]
    common = vdd - COMMON_MODE_DROP

    # each input sits on a bitline-sized capacitor behind a high source
    # resistance, so kickback lands on the inputs much as it does in the array
    for index, difference in enumerate(differences):
        lines += [f"Vbl{index} bl{index}_source 0 dc {common + difference / 2:.9g}",
                  f"Rbl{index} bl{index}_source bl{index} 100k",
                  f"Cbl{index} bl{index} 0 40f",
                  f"Vblb{index} blb{index}_source 0 dc {common - difference / 2:.9g}",
                  f"Rblb{index} blb{index}_source blb{index} 100k",
                  f"Cblb{index} blb{index} 0 40f",
                  f"Xsa{index} bl{index} blb{index} sae dout{index} vdd 0 sense_amp",
                  f"Cout{index} dout{index} 0 5f"]

    # the output latch starts from a read of 0. Left to the operating point it
    # sits at its metastable level and its resolution kicks back into the
    # StrongARM's outputs while they regenerate, which no read in the array sees
    lines += [f".ic v(xsa{index}.q)=0 v(xsa{index}.qb)={vdd:g}" for index in range(len(differences))]
    lines += [".tran 25p 2.6n 0 50p"]
    lines += [f".meas tran out{index} find v(dout{index}) at=2.5n" for index in range(len(differences))]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def measure_offset(corner, workdir, copies=COPIES, seed=SEED, steps=STEPS):
    """Flip points of copies of sense_amp in one fixed-seed mismatch run."""
    header = corner.header(mismatch=True, seed=seed, leaf=True)
    netlist = corner.netlist()
    runs = []

    def decide(differences):
        name = f"offset_{len(runs):02d}"
        log = run_ngspice(offset_deck(header, netlist, differences, corner.vdd), workdir, name)
        names = [f"out{index}" for index in range(len(differences))]
        values = read_values(log, names)
        runs.append(name)
        return [decision_of(values[n], corner.vdd) for n in names]

    return bisect_flips(decide, copies, steps=steps)
