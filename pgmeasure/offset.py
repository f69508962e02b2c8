import math

from .netlist import schematic_netlist, shifted_variant
from .spice import SimulationError, read_values, run_ngspice

COPIES = 32
SEED = 7
# sae reaches 16 latches in the macro, from the timing block's o21a_4, so the
# copies are driven in groups of 16 by the same gates
GROUP = 16
STEPS = 11
BRACKET = 0.3
COMMON_MODE_DROP = 0.05
SKEW_SIGMAS = 6
CONFIDENCE = 0.95
HISTORIES = (0, 1)
BITLINE_CAP = 15e-15

# devices that sae holds on after a read of 0 (xl high, xr low), which age
# against the next read of 0 when a die reads the same 0 for years
LATCH_AGED_BY_ZEROS = {"XPXL": "dvt_pu_aged", "XNXR": "dvt_pd_aged"}

# a copy near its flip point resolves slowly, and one read early still shows
# the last read, which biases the flip point towards it; sae stays high for
# most of the high phase, so the decision is read 8 ns after sae
SAE_AT = 1e-9
ARMED_AT = 0.2e-9
DECIDE_AT = 9e-9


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


def _lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x), by its series."""
    if x <= 0:
        return 0.0
    term = 1.0 / a
    total = term
    n = 0
    while abs(term) > 1e-15 * abs(total):
        n += 1
        term *= x / (a + n)
        total += term
        if n > 10000:
            raise ValueError("incomplete gamma series did not converge")
    return min(1.0, total * math.exp(-x + a * math.log(x) - math.lgamma(a)))


def chi2_quantile(p, dof):
    """The value below which a chi-square variable of dof degrees falls with probability p."""
    if not 0 < p < 1 or dof < 1:
        raise ValueError("bad chi-square quantile")
    low, high = 0.0, dof + 20 * math.sqrt(dof) + 50
    for _ in range(200):
        middle = (low + high) / 2
        if _lower_gamma(dof / 2, middle / 2) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper(sigma, count, confidence=CONFIDENCE):
    """Upper end of the two-sided confidence interval of a sample sigma of count values."""
    if count < 2 or sigma < 0:
        raise SimulationError("an upper bound of sigma needs at least two copies")
    dof = count - 1
    return sigma * math.sqrt(dof / chi2_quantile((1 - confidence) / 2, dof))


def sense_target(histories, drift=0.0):
    """The offset the bitline difference must beat: the worse history's
    absolute mean plus 6 sigma, with sigma at its upper bound, plus the
    latch's aging drift whole."""
    if set(histories) != set(HISTORIES):
        raise SimulationError("the offset is needed after a read of 0 and after a read of 1")
    return max(abs(mean) + SKEW_SIGMAS * upper for mean, sigma, upper in histories.values()) + abs(drift)


def skew_of(target, mean, bit):
    """Threshold shift on the bl input device (raised when positive) that,
    with the latch's own mean, sets target against a read of bit.

    A shift of the bl device moves the flip point by the same amount, so a
    read of 1 needs target - mean and a read of 0 needs -(target + mean)."""
    if target < abs(mean):
        raise SimulationError("the target offset is below the latch's own mean")
    if bit not in (0, 1):
        raise SimulationError(f"bit {bit!r} is not 0 or 1")
    return target - mean if bit else -(target + mean)


def sae_drive(vdd, count):
    """The end of the macro's sense chain and its sae gate, one pair for each
    group of GROUP copies on net sae{group}; armed starts low so that the
    gate's hold of sae starts cleared."""
    lines = [f"Vsense sense_source 0 pulse(0 {vdd:g} {SAE_AT:g} 60p 60p 10n 20n)",
             f"Varmed armed 0 pwl(0 0 {ARMED_AT:g} 0 {ARMED_AT + 60e-12:g} {vdd:g})"]
    for group in range(groups_of(count)):
        lines += [f"Xchain{group} sense_source 0 0 vdd vdd sense_tap{group} sky130_fd_sc_hd__clkdlybuf4s50_1",
                  f"Xsae{group} sense_tap{group} sae{group} armed 0 0 vdd vdd sae{group} sky130_fd_sc_hd__o21a_4"]
    return lines


def groups_of(count):
    if count < 1:
        raise SimulationError("a deck without a copy")
    return (count + GROUP - 1) // GROUP


def copy_lines(index, difference, vdd, amplifier="sense_amp"):
    """One copy on its own inputs, each on a bitline-sized capacitor behind a
    high source resistance, so kickback lands on the inputs much as it does in
    the array. The extracted bitline with its column circuits took 17.7 fF in a
    10 uA ramp at tt; the amplifier's own input gate, about 3 fF, is in the copy."""
    common = vdd - COMMON_MODE_DROP
    return [f"Vbl{index} bl{index}_source 0 dc {common + difference / 2:.9g}",
            f"Rbl{index} bl{index}_source bl{index} 100k",
            f"Cbl{index} bl{index} 0 {BITLINE_CAP:g}",
            f"Vblb{index} blb{index}_source 0 dc {common - difference / 2:.9g}",
            f"Rblb{index} blb{index}_source blb{index} 100k",
            f"Cblb{index} blb{index} 0 {BITLINE_CAP:g}",
            f"Xsa{index} bl{index} blb{index} sae{index // GROUP} dout{index} vdd 0 {amplifier}",
            f"Cout{index} dout{index} 0 5f"]


def history_lines(count, vdd, history):
    """The output latch of every copy holding the last read. Left to the
    operating point it sits at its metastable level and its resolution kicks
    back into the StrongARM's outputs while they regenerate, which no read in
    the array sees."""
    if history not in HISTORIES:
        raise SimulationError(f"history {history!r} is not a read of 0 or 1")
    q, qb = (vdd, 0.0) if history else (0.0, vdd)
    return [f".ic v(xsa{index}.q)={q:g} v(xsa{index}.qb)={qb:g}" for index in range(count)]


def offset_deck(header, netlist, differences, vdd, history=0, amplifier="sense_amp"):
    count = len(differences)
    lines = ["* sense amplifier offset, one mismatch draw a copy", header, netlist,
             ".option num_threads=1", f"Vdd vdd 0 {vdd:g}"] + sae_drive(vdd, count)
    for index, difference in enumerate(differences):
        lines += copy_lines(index, difference, vdd, amplifier)
    lines += history_lines(count, vdd, history)
    lines += [f".tran 25p {DECIDE_AT + 0.1e-9:g} 0 50p"]
    lines += [f".meas tran out{index} find v(dout{index}) at={DECIDE_AT:g}" for index in range(count)]
    for group in range(groups_of(count)):
        lines += [f".meas tran sae_low{group} when v(sae{group})={0.1 * vdd:g} rise=1",
                  f".meas tran sae_high{group} when v(sae{group})={0.9 * vdd:g} rise=1"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def sae_rise(values, groups):
    """The slowest 10 to 90% rise of sae over the groups of a deck, in seconds."""
    if groups < 1:
        raise SimulationError("a deck without a sae group")
    rises = [values[f"sae_high{group}"] - values[f"sae_low{group}"] for group in range(groups)]
    if not all(math.isfinite(rise) and rise > 0 for rise in rises):
        raise SimulationError("a sae rise time is not a positive number")
    return max(rises)


def measure_offset(corner, workdir, copies=COPIES, seed=SEED, steps=STEPS, history=0, aged=None, edges=None):
    """Flip points of copies of sense_amp in one fixed-seed mismatch run, each
    output latch holding the last read. The same seed draws the same copies in
    either history. aged gives threshold shifts of latch devices in volts, and
    edges, where given, gets the sae rise time of every deck."""
    header = corner.header(mismatch=True, seed=seed, sae_gates=True)
    netlist = corner.netlist()
    amplifier, prefix = "sense_amp", f"offset{history}"
    if aged:
        netlist += shifted_variant(netlist, "sense_amp", "sense_amp_aged", aged, schematic_netlist("sense_amp"))
        amplifier, prefix = "sense_amp_aged", f"offset_aged{history}"
    runs = []

    def decide(differences):
        name = f"{prefix}_{len(runs):02d}"
        deck = offset_deck(header, netlist, differences, corner.vdd, history, amplifier)
        log = run_ngspice(deck, workdir, name)
        groups = groups_of(len(differences))
        names = [f"out{index}" for index in range(len(differences))]
        values = read_values(log, names + [f"sae_{level}{group}" for group in range(groups)
                                           for level in ("low", "high")])
        if edges is not None:
            edges.append(sae_rise(values, groups))
        runs.append(name)
        return [decision_of(values[n], corner.vdd) for n in names]

    return bisect_flips(decide, copies, steps=steps)


def offset_histories(corner, workdir, copies=COPIES, seed=SEED, edges=None):
    """Mean, sample sigma and sigma's upper bound after a read of 0 and after a read of 1."""
    histories = {}
    for history in HISTORIES:
        mean, sigma = offset_stats(measure_offset(corner, workdir, copies, seed, history=history, edges=edges))
        if sigma <= 0:
            raise SimulationError(f"offset sigma after a read of {history} is not positive")
        histories[history] = (mean, sigma, sigma_upper(sigma, copies))
    return histories


def latch_drift(corner, workdir, fresh_mean, copies=COPIES, seed=SEED):
    """Shift of the mean flip point after ten years of reads of 0, with the
    devices that sae holds on after such a read aged by the full static shifts.
    sae is high for about half of a read cycle, so this bounds the drift."""
    shifts = {device: corner.params[name] for device, name in LATCH_AGED_BY_ZEROS.items()}
    mean, sigma = offset_stats(measure_offset(corner, workdir, copies, seed, history=0, aged=shifts))
    return mean - fresh_mean
