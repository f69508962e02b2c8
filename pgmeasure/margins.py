import sys
from pathlib import Path

import numpy as np

from .netlist import shifted_variant
from .regulator import TOP_CODE, loaded_vwl
from .spice import Corner, SimulationError, emit, read_table, run_ngspice

TRIM_VDD = 1.62
TRIM_TEMP = 25

MIN_POINTS = 20


class WriteFailure(SimulationError):
    pass


def _curve(inputs, outputs, label):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise SimulationError(f"{label}: input and output sweeps differ in shape")
    if inputs.size < MIN_POINTS:
        raise SimulationError(f"{label}: {inputs.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SimulationError(f"{label}: non-finite value in the sweep")
    if np.any(np.diff(inputs) <= 0):
        raise SimulationError(f"{label}: input sweep is not rising")
    return inputs, outputs


def butterfly_lobes(left, right):
    """Largest squares of the two butterfly lobes, in volts.

    left is the transfer of the q-side half cell, (qb swept, q), and right the
    transfer of the qb-side half cell, (q swept, qb). Returns (lobe_q0, lobe_q1),
    the squares about the states q=0 and q=1; a collapsed lobe reads 0."""
    qb_in, q_out = _curve(*left, "left transfer")
    q_in, qb_out = _curve(*right, "right transfer")

    # along each curve the 45-degree coordinate qb - q is monotonic, so each
    # diagonal line meets each curve once
    diag_right = qb_out - q_in
    diag_left = qb_in - q_out
    if np.any(np.diff(diag_right) >= 0) or np.any(np.diff(diag_left) <= 0):
        raise SimulationError("transfer curve rises faster than 45 degrees; not an inverter")

    low = max(diag_right.min(), diag_left.min())
    high = min(diag_right.max(), diag_left.max())
    if high <= low:
        raise SimulationError("transfer curves do not overlap")
    grid = np.union1d(diag_right, diag_left)
    grid = grid[(grid >= low) & (grid <= high)]

    q_on_right = np.interp(grid, diag_right[::-1], q_in[::-1])
    q_on_left = np.interp(grid, diag_left, q_out)
    gap = q_on_right - q_on_left
    return max(float(gap.max()), 0.0), max(float((-gap).max()), 0.0)


def read_snm(left, right):
    return min(butterfly_lobes(left, right))


def write_trip(bitline, falling, rising):
    """Bitline voltage at which the cell flips, from a sweep of that bitline
    downward; falling is the storage node that starts high, rising the other."""
    bitline = np.asarray(bitline, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if bitline.ndim != 1 or not (bitline.shape == falling.shape == rising.shape):
        raise SimulationError("write sweep: traces differ in shape")
    if bitline.size < MIN_POINTS:
        raise SimulationError(f"write sweep: {bitline.size} points, at least {MIN_POINTS} needed")
    if not all(np.all(np.isfinite(trace)) for trace in (bitline, falling, rising)):
        raise SimulationError("write sweep: non-finite value")
    if bitline[-1] >= bitline[0]:
        raise SimulationError("write sweep: bitline is not falling")

    difference = falling - rising
    if difference[0] <= 0:
        raise SimulationError("write sweep does not start in the state being overwritten")
    crossed = np.nonzero(difference <= 0)[0]
    if crossed.size == 0:
        raise WriteFailure(f"cell did not flip with the bitline down to {bitline[-1]:.3f} V")
    index = crossed[0]

    # the flip itself kicks the bitline, so only the approach must be monotonic
    if np.any(np.diff(bitline[:index + 1]) > 0):
        raise SimulationError("write sweep: bitline rises before the cell flips")
    before, after = difference[index - 1], difference[index]
    fraction = before / (before - after)
    return float(bitline[index - 1] + fraction * (bitline[index] - bitline[index - 1]))


RAMP_US = 2.0


def _bitline_wave(vdd, steps):
    points = " ".join(f"{time:g}u {level:g}" for time, level in steps)
    return f"PWL({points})"


def margin_deck(header, cells, cell, vdd, vwl, step=0.005):
    """Butterfly sweeps and two write sweeps of one cell whose subcircuit has the
    storage nodes as its last two ports."""
    ramp = RAMP_US

    # preset q=1 through blb, write q=0 on a slow bl ramp, then q=1 on a slow blb ramp
    bl_steps = [(0, vdd), (0.6, vdd), (0.6 + ramp, 0), (0.7 + ramp, 0), (0.8 + ramp, vdd)]
    blb_steps = [(0, vdd), (0.1, vdd), (0.2, 0), (0.4, 0), (0.5, vdd),
                 (0.9 + ramp, vdd), (0.9 + 2 * ramp, 0), (1.0 + 2 * ramp, 0), (1.1 + 2 * ramp, vdd)]
    stop = 1.2 + 2 * ramp
    return f"""* bitcell margins
{header}
{cells}
.option num_threads=1 method=gear

Xcell bl blb wl vdd 0 q qb {cell}
Vsupply vdd 0 {vdd:g}
Vword wl 0 {vwl:.6g}
Vbl bl_drive 0 {_bitline_wave(vdd, bl_steps)}
Rbl bl_drive bl 100
* bitline wire, estimate
Cbl bl 0 20f
Vblb blb_drive 0 {_bitline_wave(vdd, blb_steps)}
Rblb blb_drive blb 100
* bitline wire, estimate
Cblb blb 0 20f

* loop breakers, open except during their own sweep
Vforce_q force_q 0 0
Rforce_q force_q q 1e12
Vforce_qb force_qb 0 0
Rforce_qb force_qb qb 1e12

.control
set num_threads=1
set wr_singlescale
alter rforce_qb = 1
dc vforce_qb 0 {vdd:g} {step:g}
wrdata left.txt v(q)
alter rforce_qb = 1e12
alter rforce_q = 1
dc vforce_q 0 {vdd:g} {step:g}
wrdata right.txt v(qb)
alter rforce_q = 1e12
tran 1n {stop:g}u 0 2n
wrdata write.txt v(bl) v(blb) v(q) v(qb)
.endc
.end
"""


def _window(table, start_us, stop_us):
    time = np.asarray(table[0])
    keep = (time >= start_us * 1e-6) & (time <= stop_us * 1e-6)
    return [np.asarray(column)[keep] for column in table[1:]]


def probe_cell(netlist, dvt_pd, dvt_pu):
    """The bitcell with its storage nodes brought out, aged by static stress of q=0:
    the left pull-down and the right pull-up carry the shifts."""
    variant = shifted_variant(netlist, "bitcell", "bitcell_probe", {"XPDL": dvt_pd, "XPUR": dvt_pu})
    lines = variant.splitlines()
    if not lines[0].lower().startswith(".subckt bitcell_probe "):
        raise SimulationError("aged bitcell copy has no .subckt line first")
    lines[0] += " q qb"
    return netlist + "\n" + "\n".join(lines) + "\n"


def measure(header, cells, vdd, vwl, workdir, name, cell="bitcell_probe"):
    """Read SNM and writability of one cell, in volts."""
    workdir = Path(workdir) / name
    run_ngspice(margin_deck(header, cells, cell, vdd, vwl), workdir, name)

    qb_in, q_out = read_table(workdir / "left.txt", [0, 1])
    q_in, qb_out = read_table(workdir / "right.txt", [0, 1])
    lobe_q0, lobe_q1 = butterfly_lobes((qb_in, q_out), (q_in, qb_out))

    table = read_table(workdir / "write.txt", [0, 1, 2, 3, 4])
    ramp = RAMP_US
    bl, _, q, qb = _window(table, 0.6, 0.6 + ramp)
    to_zero = write_trip(bl, q, qb)
    _, blb, q, qb = _window(table, 0.9 + ramp, 0.9 + 2 * ramp)
    to_one = write_trip(blb, qb, q)
    return {"lobe_q0": lobe_q0, "lobe_q1": lobe_q1, "read_snm": min(lobe_q0, lobe_q1),
            "write_to_zero": to_zero, "write_to_one": to_one,
            "writability": min(to_zero, to_one)}


def weak_threshold_deck(header, cells, vdd, data, step=0.002):
    """Word-line sweep of one fresh cell under the test-mode write driver; the
    cell starts holding the complement of data."""
    start_q = 0 if data else vdd
    return f"""* weak write threshold
{header}
{cells}
.option num_threads=1

Xcell bl blb wl vdd 0 bitcell
Xdriver bl blb data wen weak vdd 0 write_driver
Vsupply vdd 0 {vdd:g}
Vdata data 0 {vdd if data else 0:g}
Venable wen 0 {vdd:g}
Vweak weak 0 {vdd:g}
Vword wl 0 0
* bitline wire, estimate
Cbl bl 0 20f
Cblb blb 0 20f

* the released bitline keeps its precharge level, which dc needs as a source
Vprecharge precharged 0 {vdd:g}
Rhold_bl precharged bl {"1e12" if data == 0 else "100"}
Rhold_blb precharged blb {"1e12" if data == 1 else "100"}
.nodeset v(xcell.q)={start_q:g} v(xcell.qb)={vdd - start_q:g}

.control
set num_threads=1
set wr_singlescale
dc vword {vdd / 2:g} {vdd:g} {step:g}
wrdata weak.txt v(xcell.q) v(xcell.qb) v({"bl" if data == 0 else "blb"})
.endc
.end
"""


def weak_threshold(header, cells, vdd, data, workdir, name):
    """Lowest word-line level at which the weak driver writes data into the cell,
    and the bitline level just before the flip."""
    workdir = Path(workdir) / name
    run_ngspice(weak_threshold_deck(header, cells, vdd, data), workdir, name)
    vwl, q, qb, bitline = read_table(workdir / "weak.txt", [0, 1, 2, 3])
    falling, rising = (np.array(q), np.array(qb)) if data == 0 else (np.array(qb), np.array(q))
    level = np.array(vwl)

    # reuse the write-trip search with the word line as the swept quantity, mirrored
    trip = write_trip(-level, falling, rising)
    index = int(np.searchsorted(level, -trip))
    return -trip, float(bitline[max(index - 1, 0)])


def sweep(corner, supplies=(TRIM_VDD, 1.98), underdrives=None):
    underdrives = underdrives or [round(0.2 + 0.05 * step, 3) for step in range(11)]
    cells = probe_cell(corner.netlist(), corner.params["dvt_pd_aged"], corner.params["dvt_pu_aged"])
    rows = []
    for vdd in supplies:
        header = corner.header(vdd=vdd, leaf=True)
        for underdrive in underdrives:
            name = f"sweep_{vdd:g}_{underdrive:g}"
            try:
                result = measure(header, cells, vdd, vdd - underdrive, corner.workdir, name)
            except WriteFailure:
                result = None
            rows.append((vdd, underdrive, result))
    fresh = corner.header(vdd=TRIM_VDD, temp=TRIM_TEMP, leaf=True)
    weak = [weak_threshold(fresh, corner.netlist(), TRIM_VDD, data, corner.workdir, f"weak_{data}")
            for data in (0, 1)]
    return rows, weak


def print_sweep(rows, weak):
    print("| vdd (V) | vdd - vwl (V) | aged read SNM (mV) | aged writability (mV) |")
    print("|---|---|---|---|")
    for vdd, underdrive, result in rows:
        if result is None:
            print(f"| {vdd:g} | {underdrive:.2f} | | no write |")
        else:
            print(f"| {vdd:g} | {underdrive:.2f} | {result['read_snm'] * 1e3:.0f} "
                  f"| {result['writability'] * 1e3:.0f} |")
    for data, (level, bitline) in zip((0, 1), weak):
        print(f"weak write of {data}: vwl = {level:.3f} V, bitline before the flip {bitline:.3f} V")


def main(argv):
    corner = Corner()
    if argv[1:] == ["sweep"]:
        print_sweep(*sweep(corner))
        return

    from .codestep import find_code, report

    step = find_code(corner)
    code = int(step.code)
    vwl = loaded_vwl(corner, [code], vdd=corner.vdd, temp=corner.temp,
                     workdir=corner.workdir / "regulator", name="vwl")[code]

    cells = probe_cell(corner.netlist(), corner.params["dvt_pd_aged"], corner.params["dvt_pu_aged"])
    result = measure(corner.header(leaf=True), cells, corner.vdd, vwl, corner.workdir, "margins")

    report("margins", step)
    emit("margins", "code_room", TOP_CODE - code)
    emit("margins", "vwl_v", vwl)
    emit("margins", "read_snm_mv", result["read_snm"] * 1e3)
    emit("margins", "lobe_q0_mv", result["lobe_q0"] * 1e3)
    emit("margins", "lobe_q1_mv", result["lobe_q1"] * 1e3)
    emit("margins", "writability_mv", result["writability"] * 1e3)
    emit("margins", "write_to_zero_mv", result["write_to_zero"] * 1e3)
    emit("margins", "write_to_one_mv", result["write_to_one"] * 1e3)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SimulationError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
