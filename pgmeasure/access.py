import sys

from .netlist import shifted_variant, subckt_text
from .offset import HISTORIES, offset_histories, sense_target, skew_of
from .spice import Corner, SimulationError, emit, include, read_table, run_ngspice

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

# the drawn bitline may carry this much more than the estimate, and the
# difference at sae falls in proportion
BITLINE_ALLOWANCE = 1.3

WAVES = ["clk", "dout", "sae", "bl", "blb", "high"] + [f"wl{r}" for r in range(ROWS)]
DATA = "access.dat"


def storage_nodes(netlist):
    """The bitcell's left and right storage nodes, as the drains of XPDL and XPDR."""
    nodes = {}
    for line in subckt_text(netlist, "bitcell").splitlines():
        words = line.split()
        if words and words[0] in ("XPDL", "XPDR"):
            nodes[words[0]] = words[1]
    if set(nodes) != {"XPDL", "XPDR"} or nodes["XPDL"] == nodes["XPDR"]:
        raise SimulationError("bitcell has no XPDL and XPDR pair")
    return nodes["XPDL"], nodes["XPDR"]


def _pwl(points):
    text = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.6g} {level:g} {time + EDGE:.6g} {new:g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def access_deck(header, netlist, corner, vwl, skew):
    vdd = corner.vdd
    left, right = storage_nodes(netlist)
    aged = shifted_variant(netlist, "bitcell", "bitcell_aged",
                           {"XPDL": corner.params["dvt_pd_aged"], "XPUR": corner.params["dvt_pu_aged"]})
    skewed = shifted_variant(netlist, "sense_amp", "sense_amp_skewed", {"XINL": skew})
    rows = " ".join(f"row{r}" for r in range(ROWS))
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    data = " ".join(f"d{c}_q" for c in range(COLUMNS))

    clock = [(0.0, 0.0)]
    for edge in EDGES:
        clock += [(edge, vdd), (edge + HIGH, 0.0)]
    # a read of the near row, the measured read of the far row, then an edge
    # without access; the address change switches every address flop
    enable = [(0.0, vdd), (EDGES[2] - SETUP, 0.0)]
    address = [(0.0, 0.0), (EDGES[MEASURED] - SETUP, vdd)]

    lines = ["* clock to sense output, far row of the critical column", header, netlist, aged, skewed,
             include("cells/spice/io.sp"), include("cells/spice/timing.sp"),
             include("cells/spice/decoder.sp"), include("cells/spice/wl_drivers.sp"),
             ".option num_threads=1", ""]

    lines += ["* supplies",
              f"Vdd vdd 0 {vdd:g}",
              f"Vvwl vwl_source 0 {vwl:.6g}",
              "Rvwl vwl_source vwl 20",
              f"Vsense_load sense_load 0 {vdd - 0.1:g}", ""]

    lines += ["* inputs",
              f"Vclk clk_source 0 {_pwl(clock)}", "Rclk clk_source clk 200",
              f"Vcen cen_source 0 {_pwl(enable)}", "Rcen cen_source cen 1k",
              f"Vaddr addr_source 0 {_pwl(address)}",
              "Vwe we_source 0 0", "Rwe we_source we 1k",
              "Vdin din_source 0 0", "Rdin din_source din 1k",
              "Vret ret_source 0 0", "Rret ret_source ret 1k"]
    lines += [f"Ra{bit} addr_source a{bit} 1k" for bit in range(4)]
    lines += [""]

    lines += ["* access path",
              f"Xio clk cen we a0 a1 a2 a3 {' '.join(['din'] * COLUMNS)} cen_q we_q a0_q a1_q a2_q a3_q "
              f"{data} vdd 0 io",
              "Xtiming clk cen_q we_q ret pre_n wl_en sae wen vdd 0 timing",
              f"Xdecoder a0_q a1_q a2_q a3_q wl_en {rows} vdd 0 decoder",
              f"Xdrivers {rows} {wls} vwl vdd 0 wl_drivers", ""]

    lines += ["* critical column, the aged cell in the far row"]
    lines += [f"Xcell{r} bl blb wl{r} vdd 0 bitcell" for r in range(FAR_ROW)]
    lines += [f"Xcell{FAR_ROW} bl blb wl{FAR_ROW} vdd 0 bitcell_aged",
              "* bitline wire, estimate: 16 cell pitches of metal 1",
              "Cbl bl 0 10f", "Cblb blb 0 10f",
              "Xprecharge bl blb pre_n vdd precharge",
              f"Xwrite bl blb d{COLUMNS - 1}_q wen 0 vdd 0 write_driver",
              "Xsense bl blb sae dout vdd 0 sense_amp_skewed", ""]

    lines += ["* output load, a buffer input and its wire (estimate)",
              "Xoutput dout 0 0 vdd vdd dout_buffered sky130_fd_sc_hd__buf_1",
              "Cdout dout 0 5f", ""]

    # other columns load the shared lines; their bitlines are held at vdd
    lines += ["* loads of the other columns"]
    for column in range(COLUMNS - 1):
        lines += [f"Xrowcell{column} vdd vdd wl{FAR_ROW} vdd 0 bitcell",
                  f"Xloadpre{column} vdd vdd pre_n vdd precharge",
                  f"Xloadwrite{column} vdd vdd d{column}_q wen 0 vdd 0 write_driver",
                  f"Xloadsense{column} vdd sense_load sae sense_out{column} vdd 0 sense_amp"]
    lines += [""]

    # the far cell holds 0 and the rest of the column holds 1, whose leakage
    # pulls on blb and so works against the read. The output latch starts
    # from a read of 0, so the near-row read flips it
    ic = [f"v(xcell{r}.{left})={vdd:g} v(xcell{r}.{right})=0" for r in range(FAR_ROW)]
    ic += [f"v(xcell{FAR_ROW}.{left})=0 v(xcell{FAR_ROW}.{right})={vdd:g}"]
    ic += [f"v(xrowcell{c}.{left})={vdd:g} v(xrowcell{c}.{right})=0" for c in range(COLUMNS - 1)]
    ic += [f"v(xsense.q)=0 v(xsense.qb)={vdd:g}"]
    lines += ["* initial state"] + [f".ic {entry}" for entry in ic] + [""]

    probes = {"clk": "v(clk)", "dout": "v(dout)", "sae": "v(sae)", "bl": "v(bl)", "blb": "v(blb)",
              "high": f"v(xcell{FAR_ROW}.{right})"}
    probes.update({f"wl{r}": f"v(wl{r})" for r in range(ROWS)})
    vectors = " ".join(probes[name] for name in WAVES)
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran 50p {STOP:.6g} 0 100p", f"wrdata {DATA} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    """The bench's waveforms from a wrdata file, by name; each keeps its own time column."""
    columns = read_table(path, list(range(2 * len(WAVES))))
    waves = {}
    for index, name in enumerate(WAVES):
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


def difference(waves, start, end):
    """blb minus bl over a window, at every timepoint of either."""
    times = sorted({t for t in waves["bl"][0] + waves["blb"][0] if start <= t <= end} | {start, end})
    return [value_at(waves["blb"], t) - value_at(waves["bl"], t) for t in times]


def window_of(cycle):
    end = EDGES[cycle + 1] if cycle + 1 < len(EDGES) else STOP - SETTLED
    return EDGES[cycle], end


def pulses(wave, level, start, end):
    """Rising and falling crossings of level inside a window."""
    rises = [t for t in crossings(wave, level, True) if start <= t < end]
    falls = [t for t in crossings(wave, level, False) if start <= t < end]
    return rises, falls


def check_pulses(waves, vdd, vwl):
    """One word-line pulse and one sae pulse in each read cycle, each on and
    off inside its cycle, and none in the cycle without access."""
    expected = {0: NEAR_ROW, 1: FAR_ROW, 2: None}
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
        want = 0 if row is None else 1
        if len(rises) != want or len(falls) != want:
            raise SimulationError(f"cycle {cycle}: sae rose {len(rises)} and fell {len(falls)} times, "
                                  f"not {want}")
        if want and not rises[0] < falls[0]:
            raise SimulationError(f"cycle {cycle}: sae fell before it rose")


def access_figures(waves, vdd, vwl):
    """Timing, bitline difference, kickback and read disturb of the measured
    read of 0, from the bench's waveforms; a wrong read or order fails."""
    check_pulses(waves, vdd, vwl)
    start, end = window_of(MEASURED)
    dout = waves["dout"]
    if value_at(dout, EDGES[0]) > 0.2 * vdd:
        raise SimulationError("dout did not start from the preset read of 0")
    if value_at(dout, start) < 0.8 * vdd:
        raise SimulationError("dout did not hold the read of 1 to the measured edge")
    if value_at(dout, end) > 0.2 * vdd:
        raise SimulationError("the far cell read back 1; it holds 0")
    if value_at(dout, STOP - SETTLED) > 0.2 * vdd:
        raise SimulationError("dout did not hold the read of 0 through the next edge")

    def first(wave, level, rising, what):
        times = [t for t in crossings(wave, level, rising) if start <= t < end]
        if not times:
            raise SimulationError(f"no {what} in the measured cycle")
        return times[0]

    t_clock = first(waves["clk"], vdd / 2, True, "clock edge")
    t_wordline = first(waves[f"wl{FAR_ROW}"], vwl / 2, True, "word-line rise")
    t_close = first(waves[f"wl{FAR_ROW}"], vwl / 2, False, "word-line fall")
    t_sae = first(waves["sae"], vdd / 2, True, "sae rise")
    t_out = first(waves["dout"], vdd / 2, False, "dout fall")
    if not t_clock < t_wordline < t_sae < t_out:
        raise SimulationError("clock, word line, sae and dout are out of order")
    if not t_sae < t_close:
        raise SimulationError("the word line closed before sae")

    for r in range(ROWS):
        if r != FAR_ROW and highest(waves[f"wl{r}"], start, end) > 0.2 * vdd:
            raise SimulationError(f"word line {r} rose above {0.2 * vdd:.3g} V during the read")

    dv_sae = value_at(waves["blb"], t_sae) - value_at(waves["bl"], t_sae)
    if dv_sae <= 0:
        raise SimulationError("the bitlines at sae favour a read of 1")
    return {"clk_to_out_ns": (t_out - t_clock) * 1e9,
            "clk_to_wl_ns": (t_wordline - t_clock) * 1e9,
            "clk_to_sae_ns": (t_sae - t_clock) * 1e9,
            "wl_open_ns": (t_close - t_wordline) * 1e9,
            "sae_dv_mv": dv_sae * 1e3,
            "kick_diff_mv": (dv_sae - min(difference(waves, t_sae, t_out))) * 1e3,
            "kickback_mv": (vdd - lowest(waves["blb"], t_sae, t_close)) * 1e3,
            "cell_dip_mv": (vdd - lowest(waves["high"], start, end)) * 1e3}


def sense_margin(dv_sae, kick_diff, histories, allowance=BITLINE_ALLOWANCE):
    """Margin in sigmas of the difference at sae, after the bitline allowance
    and the differential kickback, over the worse history's offset.

    The difference is divided by the allowance, the kickback then taken off
    whole, and what is left is held against |mean| in units of sigma at its
    upper bound. 6 meets the budget."""
    if dv_sae <= 0:
        raise SimulationError("no bitline difference at sae")
    if set(histories) != set(HISTORIES):
        raise SimulationError("the offset is needed after a read of 0 and after a read of 1")
    left = dv_sae / allowance - max(kick_diff, 0.0)
    return min((left - abs(mean)) / upper for mean, sigma, upper in histories.values())


def required_difference(kick_diff, histories, allowance=BITLINE_ALLOWANCE):
    """The bitline difference at sae that meets the budget exactly."""
    return allowance * (sense_target(histories) + max(kick_diff, 0.0))


def measure(corner, vwl, workdir=None):
    workdir = corner.workdir if workdir is None else workdir
    histories = offset_histories(corner, workdir)
    target = sense_target(histories)
    # the measured read is a read of 0 after a read of 1
    skew = skew_of(target, histories[1][0], 0)
    deck = access_deck(corner.header(), corner.netlist(), corner, vwl, skew)
    data = workdir / DATA
    if data.exists():
        data.unlink()
    run_ngspice(deck, workdir, "access")
    figures = access_figures(read_waves(data), corner.vdd, vwl)
    for history in HISTORIES:
        mean, sigma, upper = histories[history]
        figures[f"offset{history}_mean_mv"] = mean * 1e3
        figures[f"offset{history}_sigma_mv"] = sigma * 1e3
        figures[f"offset{history}_sigma_upper_mv"] = upper * 1e3
    figures["skew_mv"] = skew * 1e3
    dv, kick = figures["sae_dv_mv"] / 1e3, figures["kick_diff_mv"] / 1e3
    figures["sense_margin_sigmas"] = sense_margin(dv, kick, histories)
    figures["sae_dv_needed_mv"] = required_difference(kick, histories) * 1e3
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
           "offset1_mean_mv", "offset1_sigma_mv", "offset1_sigma_upper_mv", "skew_mv",
           "sae_dv_mv", "sae_dv_needed_mv", "kick_diff_mv", "sense_margin_sigmas",
           "kickback_mv", "cell_dip_mv", "wl_open_ns", "clk_to_wl_ns", "clk_to_sae_ns", "clk_to_out_ns"]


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
