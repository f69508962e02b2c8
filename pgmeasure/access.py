import math
import sys

from .macro import OPTIONS, cell_node, run_from_written_state
from .netlist import aged_cell, schematic_netlist, shifted_variant
from .offset import (HISTORIES, SKEW_SIGMAS, latch_drift, offset_histories, sense_target, sigma_upper,
                     skew_of)
from .spice import Corner, SimulationError, emit, include, read_table, read_values, run_ngspice

BENCH = "access"
ROWS = 16
COLUMNS = 16
FAR_ROW = 15
NEAR_ROW = 0
PERIOD = 20e-9
HIGH = 10e-9
FIRST_EDGE = 1e-9
EDGES = [FIRST_EDGE + cycle * PERIOD for cycle in range(3)]
MEASURED = 1
SETUP = 5e-9
STOP = EDGES[-1] + 6e-9
SETTLED = 0.1e-9
EDGE = 100e-12
# each output's wire: the track down through the drawn write driver, 11.2 fF
# in the extracted column block, and on to the macro edge, 5 fF (estimate)
DOUT_LOAD = 16e-15

CELL_COPIES = 100
CELL_SEED = 11
SLOPE_STEP = 0.01

COLUMN_WAVES = ["bl", "blb", "dout", "high", "sl", "sr"]
WAVES = ["clk", "sae", "wen"] + [f"wl{r}" for r in range(ROWS)] + \
    [f"{name}{column}" for column in range(COLUMNS) for name in COLUMN_WAVES]
DATA = "access.dat"

# KLU lost the time step (below 1e-21 s) at 0.98 ns at ss and at 18 ns at tt
# once the column circuits were drawn, where Sparse 1.3 runs the read in
# about 60 s of CPU
READ_OPTIONS = [".option sparse" if option == ".option klu" else option for option in OPTIONS]


def design_points(sigmas=SKEW_SIGMAS, count=COLUMNS):
    """Points on the circle of radius sigmas, one a column: the far cell's
    read-current deficit u and the latch's offset v, both in sigmas. Column 0
    has the aged cell alone against the full offset, the last column the
    cell alone at the full deficit."""
    points = []
    for column in range(count):
        angle = math.pi / 2 * column / (count - 1)
        points.append((sigmas * math.sin(angle), sigmas * math.cos(angle)))
    return points


def _pwl(points):
    text = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.6g} {level:g} {time + EDGE:.6g} {new:g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def access_deck(header, netlist, corner, vwl, skews, weaks):
    """The extracted array with its column circuits through a write and the
    measured read of the far row. Column c's far cell has its access device
    raised by weaks[c] and its latch's bl input device shifted by skews[c]."""
    vdd = corner.vdd
    if len(skews) != COLUMNS or len(weaks) != COLUMNS:
        raise SimulationError(f"{len(skews)} skews and {len(weaks)} weak cells for {COLUMNS} columns")
    aging = {"XPDL": corner.params["dvt_pd_aged"], "XPUR": corner.params["dvt_pu_aged"]}
    aged, name = netlist, "sram_array"
    for column in range(COLUMNS):
        lines_of_cell = {"wl": f"wl{FAR_ROW}", "bl": f"bl{column}", "blb": f"blb{column}"}
        aged = aged_cell(aged, name, "sram_array_aged", f"xcell_r{FAR_ROW}_c{column}",
                         {**aging, "XPGL": weaks[column]}, lines=lines_of_cell)
        name = "sram_array_aged"
    schematic = schematic_netlist("sense_amp")
    amplifiers = "".join(shifted_variant(netlist, "sense_amp", f"sense_amp_skew{column}", {"XINL": skews[column]},
                                         schematic)
                         for column in range(COLUMNS))
    rows = " ".join(f"row{r}" for r in range(ROWS))
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    data = " ".join(f"d{c}_q" for c in range(COLUMNS))
    bitlines = " ".join([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)])

    clock = [(0.0, 0.0)]
    for edge in EDGES:
        clock += [(edge, vdd), (edge + HIGH, 0.0)]
    # a write of 0 to the near row, the measured read of 0 from the far row,
    # then an edge without access. The address change switches every address
    # flop. The data register keeps the 0 through the read, and din rises in
    # the read, which the register must not pass
    enable = [(0.0, vdd), (EDGES[2] - SETUP, 0.0)]
    address = [(0.0, 0.0), (EDGES[MEASURED] - SETUP, vdd)]
    write = [(0.0, vdd), (EDGES[MEASURED] - SETUP, 0.0)]
    data_in = [(0.0, 0.0), (EDGES[MEASURED] - SETUP, vdd)]

    lines = ["* clock to sense output, far row of the extracted array", header, netlist, aged, amplifiers,
             include("cells/spice/io.sp"), include("cells/spice/timing.sp"),
             include("cells/spice/decoder.sp"), include("cells/spice/wl_drivers.sp"),
             *READ_OPTIONS, ""]

    lines += ["* supplies",
              f"Vdd vdd 0 {vdd:g}",
              f"Vvwl vwl_source 0 {vwl:.6g}",
              "Rvwl vwl_source vwl 20", ""]

    lines += ["* inputs",
              f"Vclk clk_source 0 {_pwl(clock)}", "Rclk clk_source clk 200",
              f"Vcen cen_source 0 {_pwl(enable)}", "Rcen cen_source cen 1k",
              f"Vaddr addr_source 0 {_pwl(address)}",
              f"Vwe we_source 0 {_pwl(write)}", "Rwe we_source we 1k",
              f"Vdin din_source 0 {_pwl(data_in)}", "Rdin din_source din 1k",
              "Vret ret_source 0 0", "Rret ret_source ret 1k"]
    lines += [f"Ra{bit} addr_source a{bit} 1k" for bit in range(4)]
    lines += [""]

    lines += ["* access path",
              f"Xio clk cen we a0 a1 a2 a3 {' '.join(['din'] * COLUMNS)} cen_q we_q a0_q a1_q a2_q a3_q "
              f"{data} vdd 0 io",
              "Xtiming clk cen_q we_q ret pre_n wl_en sae wen vdd 0 timing",
              f"Xdecoder a0_q a1_q a2_q a3_q wl_en {rows} vdd 0 decoder",
              f"Xdrivers {rows} {wls} vwl vdd 0 wl_drivers", ""]

    lines += ["* extracted array, every far cell aged and weakened by its column's point",
              f"Xarray {bitlines} {wls} pre_n vdd 0 sram_array_aged", ""]

    lines += ["* column circuits, each output with a buffer input and its wire"]
    for column in range(COLUMNS):
        lines += [f"Xwrite{column} bl{column} blb{column} d{column}_q wen 0 vdd 0 write_driver",
                  f"Xsense{column} bl{column} blb{column} sae dout{column} vdd 0 sense_amp_skew{column}",
                  f"Xoutput{column} dout{column} 0 0 vdd vdd dout_buffered{column} sky130_fd_sc_hd__buf_1",
                  f"Cdout{column} dout{column} 0 {DOUT_LOAD:g}"]
    lines += [""]

    # the far row holds 0 and the rest of the array holds 1, whose leakage
    # pulls on blb and so works against the read. Every output latch holds a
    # read of 1, which the write must leave alone
    ic = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = (0.0, vdd) if row == FAR_ROW else (vdd, 0.0)
            ic.append(f"v({cell_node(row, column, 'q', '')})={high:g} "
                      f"v({cell_node(row, column, 'qb', '')})={low:g}")
    ic += [f"v(xsense{column}.q)={vdd:g} v(xsense{column}.qb)=0" for column in range(COLUMNS)]
    lines += ["* initial state"] + [f".ic {entry}" for entry in ic] + [""]

    probes = {"clk": "v(clk)", "sae": "v(sae)", "wen": "v(wen)"}
    probes.update({f"wl{r}": f"v(wl{r})" for r in range(ROWS)})
    for column in range(COLUMNS):
        probes.update({f"bl{column}": f"v(bl{column})", f"blb{column}": f"v(blb{column})",
                       f"dout{column}": f"v(dout{column})",
                       f"high{column}": f"v({cell_node(FAR_ROW, column, 'qb', '')})",
                       f"sl{column}": f"v(xsense{column}.sl)", f"sr{column}": f"v(xsense{column}.sr)"})
    vectors = " ".join(probes[name] for name in WAVES)
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran 50p {STOP:.6g} 0 100p", f"wrdata {DATA} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, names=WAVES):
    """A bench's waveforms from a wrdata file, by name; each keeps its own time column."""
    columns = read_table(path, list(range(2 * len(names))))
    waves = {}
    for index, name in enumerate(names):
        times, values = columns[2 * index], columns[2 * index + 1]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise SimulationError(f"time of {name} does not increase")
        waves[name] = (times, values)
    return waves


def crossings(wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated."""
    times, values = wave
    found = []
    for index in range(1, len(times)):
        a, b = values[index - 1], values[index]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (level - a) * (t1 - t0) / (b - a))
    return found


def value_at(wave, time):
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise SimulationError(f"no value at {time:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            a, b = values[index - 1], values[index]
            return a if t1 == t0 else a + (b - a) * (time - t0) / (t1 - t0)
    return values[-1]


def _window(wave, start, end):
    if not start < end:
        raise SimulationError("an empty window")
    times, values = wave
    inside = [v for t, v in zip(times, values) if start < t < end]
    return inside + [value_at(wave, start), value_at(wave, end)]


def lowest(wave, start, end):
    """Lowest level of wave from start to end, the ends interpolated."""
    return min(_window(wave, start, end))


def highest(wave, start, end):
    return max(_window(wave, start, end))


def difference(waves, column, start, end):
    """blb minus bl of a column over a window, at every timepoint of either."""
    bl, blb = waves[f"bl{column}"], waves[f"blb{column}"]
    times = sorted({t for t in bl[0] + blb[0] if start <= t <= end} | {start, end})
    return [value_at(blb, t) - value_at(bl, t) for t in times]


def window_of(cycle):
    end = EDGES[cycle + 1] if cycle + 1 < len(EDGES) else STOP - SETTLED
    return EDGES[cycle], end


def rise_time(wave, low, high, start, end):
    """Time from the first rise through low to the next rise through high, in a window."""
    if not low < high:
        raise SimulationError("a rise time needs its low level below its high level")
    lows = [t for t in crossings(wave, low, True) if start <= t < end]
    if not lows:
        raise SimulationError(f"no rise through {low:.3g} V")
    highs = [t for t in crossings(wave, high, True) if lows[0] <= t < end]
    if not highs:
        raise SimulationError(f"no rise through {high:.3g} V after {low:.3g} V")
    return highs[0] - lows[0]


def pulses(wave, level, start, end):
    """Rising and falling crossings of level inside a window."""
    rises = [t for t in crossings(wave, level, True) if start <= t < end]
    falls = [t for t in crossings(wave, level, False) if start <= t < end]
    return rises, falls


def check_pulses(waves, vdd, vwl):
    """One word-line pulse in the write and in the read, one sae pulse in the
    read, each on and off inside its cycle, and none in the cycle without
    access; wen stays low through the read."""
    expected = {0: NEAR_ROW, 1: FAR_ROW, 2: None}
    reads = {1}
    for cycle, row in expected.items():
        start, end = window_of(cycle)
        for r in range(ROWS):
            rises, falls = pulses(waves[f"wl{r}"], vwl / 2, start, end)
            want = 1 if r == row else 0
            if len(rises) != want or len(falls) != want:
                raise SimulationError(f"cycle {cycle}: word line {r} rose {len(rises)} and fell "
                                      f"{len(falls)} times, not {want}")
            if want and not rises[0] < falls[0]:
                raise SimulationError(f"cycle {cycle}: word line {r} fell before it rose")
        rises, falls = pulses(waves["sae"], vdd / 2, start, end)
        want = 1 if cycle in reads else 0
        if len(rises) != want or len(falls) != want:
            raise SimulationError(f"cycle {cycle}: sae rose {len(rises)} and fell {len(falls)} times, "
                                  f"not {want}")
        if want and not rises[0] < falls[0]:
            raise SimulationError(f"cycle {cycle}: sae fell before it rose")
        if cycle in reads and highest(waves["wen"], start, end) > 0.1 * vdd:
            raise SimulationError(f"cycle {cycle}: wen rose above {0.1 * vdd:.3g} V in a read")


def access_figures(waves, vdd, vwl):
    """Timing, bitline difference, kickback and read disturb of the measured
    read of 0 in every column, from the bench's waveforms; a wrong read or
    order fails. Each column's figures are in the list under columns."""
    check_pulses(waves, vdd, vwl)
    start, end = window_of(MEASURED)

    def first(wave, level, rising, what):
        times = [t for t in crossings(wave, level, rising) if start <= t < end]
        if not times:
            raise SimulationError(f"no {what} in the measured cycle")
        return times[0]

    t_clock = first(waves["clk"], vdd / 2, True, "clock edge")
    t_wordline = first(waves[f"wl{FAR_ROW}"], vwl / 2, True, "word-line rise")
    t_close = first(waves[f"wl{FAR_ROW}"], vwl / 2, False, "word-line fall")
    t_sae = first(waves["sae"], vdd / 2, True, "sae rise")
    sae_rise = rise_time(waves["sae"], 0.1 * vdd, 0.9 * vdd, start, end)
    if not t_clock < t_wordline < t_sae:
        raise SimulationError("clock, word line and sae are out of order")
    if not t_sae < t_close:
        raise SimulationError("the word line closed before sae")

    for r in range(ROWS):
        if r != FAR_ROW and highest(waves[f"wl{r}"], start, end) > 0.2 * vdd:
            raise SimulationError(f"word line {r} rose above {0.2 * vdd:.3g} V during the read")

    columns = []
    for column in range(COLUMNS):
        dout = waves[f"dout{column}"]
        if lowest(dout, EDGES[0] - SETTLED, start) < 0.8 * vdd:
            raise SimulationError(f"dout{column} did not hold the read of 1 through the write")
        if value_at(dout, end) > 0.2 * vdd:
            raise SimulationError(f"the far cell of column {column} read back 1; it holds 0")
        if value_at(dout, STOP - SETTLED) > 0.2 * vdd:
            raise SimulationError(f"dout{column} did not hold the read of 0 through the next edge")
        t_out = first(dout, vdd / 2, False, f"fall of dout{column}")
        if not t_sae < t_out:
            raise SimulationError(f"dout{column} fell before sae")
        if value_at(waves[f"high{column}"], STOP - SETTLED) < 0.8 * vdd:
            raise SimulationError(f"the read cell of column {column} lost its data")
        if both_high(waves, f"sl{column}", f"sr{column}", vdd / 2, EDGES[0], STOP - SETTLED):
            raise SimulationError(f"both inputs of the output latch of column {column} were set at once")
        dv_sae = value_at(waves[f"blb{column}"], t_sae) - value_at(waves[f"bl{column}"], t_sae)
        if dv_sae <= 0:
            raise SimulationError(f"the bitlines of column {column} at sae favour a read of 1")
        columns.append({"clk_to_out_ns": (t_out - t_clock) * 1e9,
                        "sae_dv_mv": dv_sae * 1e3,
                        "kick_diff_mv": (dv_sae - min(difference(waves, column, t_sae, t_out))) * 1e3,
                        "kickback_mv": (vdd - lowest(waves[f"blb{column}"], t_sae, t_close)) * 1e3,
                        "cell_dip_mv": (vdd - lowest(waves[f"high{column}"], start, end)) * 1e3})

    return {"clk_to_out_ns": max(c["clk_to_out_ns"] for c in columns),
            "clk_to_wl_ns": (t_wordline - t_clock) * 1e9,
            "clk_to_sae_ns": (t_sae - t_clock) * 1e9,
            "sae_rise_ns": sae_rise * 1e9,
            "wl_open_ns": (t_close - t_wordline) * 1e9,
            "kickback_mv": max(c["kickback_mv"] for c in columns),
            "cell_dip_mv": max(c["cell_dip_mv"] for c in columns),
            "columns": columns}


def sense_margin(dv_sae, kick_diff, histories, drift=0.0):
    """Margin in sigmas of the difference at sae over the worse history's
    offset, after the differential kickback and the latch's aging drift.

    The kickback and the drift are taken off whole, and what is left is held
    against |mean| in units of sigma at its upper bound. 6 meets the budget."""
    if dv_sae <= 0:
        raise SimulationError("no bitline difference at sae")
    if set(histories) != set(HISTORIES):
        raise SimulationError("the offset is needed after a read of 0 and after a read of 1")
    left = dv_sae - max(kick_diff, 0.0) - abs(drift)
    return min((left - abs(mean)) / upper for mean, sigma, upper in histories.values())


def required_difference(kick_diff, histories, drift=0.0):
    """The bitline difference at sae that meets the budget exactly."""
    return sense_target(histories, drift) + max(kick_diff, 0.0)


def joint_margin(columns, points, histories, drift=0.0):
    """The budget over every design point: for each column, the latch sigmas
    that its difference at sae tolerates (sense_margin) less the sigmas of its
    point, the least of them added to the full count. SKEW_SIGMAS or more meets
    the budget at every point; returns the margin and the column that sets it."""
    if len(columns) != len(points):
        raise SimulationError(f"{len(columns)} columns for {len(points)} design points")
    excess = [sense_margin(c["sae_dv_mv"] / 1e3, c["kick_diff_mv"] / 1e3, histories, drift) - offset
              for c, (deficit, offset) in zip(columns, points)]
    worst = min(range(len(excess)), key=lambda index: excess[index])
    return SKEW_SIGMAS + excess[worst], worst


def both_high(waves, first, second, level, start, end):
    """Whether two waves are ever above level together inside a window."""
    times = sorted({t for t in waves[first][0] + waves[second][0] if start <= t <= end} | {start, end})
    return any(min(value_at(waves[first], t), value_at(waves[second], t)) > level for t in times)


def read_current_deck(header, netlist, vdd, vwl, cells):
    """Read currents of aged cells that hold 0, each on its own bitline at vdd
    and the word line at vwl; cells lists each copy's subcircuit."""
    lines = ["* read current of the aged cell", header, netlist, ".option num_threads=1",
             f"Vdd vdd 0 {vdd:g}", f"Vword wl 0 {vwl:.6g}"]
    for index, cell in enumerate(cells):
        lines += [f"Vread{index} vdd bl{index} 0",
                  f"Xcell{index} bl{index} vdd wl vdd 0 {cell}",
                  f".nodeset v(xcell{index}.q)=0 v(xcell{index}.qb)={vdd:g}"]
    lines += [".control", "op"]
    lines += [f"let current{index} = i(vread{index})" for index in range(len(cells))]
    lines += [f"print current{index}" for index in range(len(cells))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_sigma(currents, nominal, stepped, step):
    """Mean and sigma of the read current, and sigma referred to the access
    device's threshold through the nominal cell's slope over step volts."""
    if len(currents) < 2 or any(not math.isfinite(c) or c <= 0 for c in currents):
        raise SimulationError("read currents must be positive and at least two")
    slope = (nominal - stepped) / step
    if not slope > 0:
        raise SimulationError("the read current does not fall as the access threshold rises")
    mean = sum(currents) / len(currents)
    sigma = math.sqrt(sum((c - mean) ** 2 for c in currents) / (len(currents) - 1))
    return mean, sigma, sigma / slope


def read_current_spread(corner, vwl, workdir):
    """The aged cell's read current in a fixed-seed mismatch run, and its
    sigma referred to the access device's threshold, at its upper bound."""
    aging = {"XPDL": corner.params["dvt_pd_aged"], "XPUR": corner.params["dvt_pu_aged"]}
    netlist = corner.netlist()
    aged = shifted_variant(netlist, "bitcell", "bitcell_aged", aging)
    names = [f"current{index}" for index in range(CELL_COPIES)]
    deck = read_current_deck(corner.header(mismatch=True, seed=CELL_SEED, leaf=True), netlist + aged,
                             corner.vdd, vwl, ["bitcell_aged"] * CELL_COPIES)
    values = read_values(run_ngspice(deck, workdir, "read_current"), names)
    currents = [values[name] for name in names]

    stepped = shifted_variant(netlist, "bitcell", "bitcell_stepped", {**aging, "XPGL": SLOPE_STEP})
    deck = read_current_deck(corner.header(mismatch=False, leaf=True), netlist + aged + stepped,
                             corner.vdd, vwl, ["bitcell_aged", "bitcell_stepped"])
    values = read_values(run_ngspice(deck, workdir, "read_slope"), names[:2])
    mean, sigma, threshold = threshold_sigma(currents, values["current0"], values["current1"], SLOPE_STEP)
    return {"read_current_ua": mean * 1e6, "read_current_sigma_ua": sigma * 1e6,
            "cell_sigma_mv": threshold * 1e3,
            "cell_sigma_upper_mv": sigma_upper(threshold, CELL_COPIES) * 1e3}


def point_skews(points, histories, drift=0.0):
    """The bl input shift of each column's latch against its read of 0 after a
    read of 1: with the latch's own mean after a 1, it opposes the read by the
    worse history's |mean| + v sigma_upper of the column's point, plus the drift."""
    skews = []
    for deficit, offset in points:
        target = max(abs(mean) + offset * upper for mean, sigma, upper in histories.values()) + abs(drift)
        skews.append(skew_of(target, histories[1][0], 0))
    return skews


def measure(corner, vwl, workdir=None):
    workdir = corner.workdir if workdir is None else workdir
    edges = []
    histories = offset_histories(corner, workdir, edges=edges)
    drift = latch_drift(corner, workdir, histories[0][0])
    spread = read_current_spread(corner, vwl, workdir)
    points = design_points()
    cell_sigma = spread["cell_sigma_upper_mv"] / 1e3
    skews = point_skews(points, histories, drift)
    weaks = [deficit * cell_sigma for deficit, offset in points]
    deck = access_deck(corner.header(), corner.netlist(), corner, vwl, skews, weaks)
    data = workdir / DATA
    if data.exists():
        data.unlink()
    run_from_written_state(deck, workdir, "access")
    figures = access_figures(read_waves(data), corner.vdd, vwl)
    columns = figures.pop("columns")
    for history in HISTORIES:
        mean, sigma, upper = histories[history]
        figures[f"offset{history}_mean_mv"] = mean * 1e3
        figures[f"offset{history}_sigma_mv"] = sigma * 1e3
        figures[f"offset{history}_sigma_upper_mv"] = upper * 1e3
    figures["latch_drift_mv"] = drift * 1e3
    figures["offset_sae_rise_ns"] = max(edges) * 1e9
    figures.update(spread)
    figures["weakest_shift_mv"] = weaks[-1] * 1e3
    figures["sense_margin_sigmas"], worst = joint_margin(columns, points, histories, drift)
    figures["worst_column"] = worst
    # column 0 reads the aged cell alone against the full offset
    figures["sae_dv_mv"] = columns[0]["sae_dv_mv"]
    figures["kick_diff_mv"] = columns[0]["kick_diff_mv"]
    figures["sae_dv_needed_mv"] = required_difference(columns[0]["kick_diff_mv"] / 1e3, histories, drift) * 1e3
    figures["sae_dv_weakest_mv"] = columns[-1]["sae_dv_mv"]
    return figures


def word_line_level(corner):
    try:
        from .codestep import find_code
        from .regulator import loaded_vwl
    except ImportError as missing:
        raise SimulationError(f"code step unavailable: {missing}") from None
    code = find_code(corner).code
    levels = loaded_vwl(corner, [code], vdd=corner.vdd, temp=corner.temp,
                        workdir=corner.workdir / "regulator", name="access_vwl")
    if code not in levels:
        raise SimulationError(f"no word-line level for code {code}")
    return code, float(levels[code])


FIGURES = ["offset0_mean_mv", "offset0_sigma_mv", "offset0_sigma_upper_mv",
           "offset1_mean_mv", "offset1_sigma_mv", "offset1_sigma_upper_mv", "latch_drift_mv",
           "read_current_ua", "read_current_sigma_ua", "cell_sigma_mv", "cell_sigma_upper_mv",
           "weakest_shift_mv", "sae_dv_mv", "sae_dv_needed_mv", "kick_diff_mv", "sae_dv_weakest_mv",
           "sense_margin_sigmas", "worst_column",
           "kickback_mv", "cell_dip_mv", "wl_open_ns", "clk_to_wl_ns", "clk_to_sae_ns", "clk_to_out_ns",
           "sae_rise_ns", "offset_sae_rise_ns"]


def main():
    try:
        corner = Corner()
        code, vwl = word_line_level(corner)
        emit(BENCH, "code", code)
        emit(BENCH, "vwl_v", vwl)
        figures = measure(corner, vwl)
        for name in FIGURES:
            emit(BENCH, name, figures[name])
    except SimulationError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
