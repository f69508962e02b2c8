import sys

from .netlist import shifted_variant, subckt_text
from .offset import measure_offset, offset_stats
from .spice import Corner, SimulationError, emit, include, read_values, run_ngspice

BENCH = "access"
ROWS = 16
COLUMNS = 16
FAR_ROW = 15
SKEW_SIGMAS = 6
FIRST_EDGE = 1e-9
MEASURED_EDGE = 6e-9
STOP = 15e-9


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


def _pwl_step(low, high, at):
    return f"pwl(0 {low:g} {at:.4g} {low:g} {at + 100e-12:.4g} {high:g})"


def access_deck(header, netlist, corner, vwl, skew):
    vdd = corner.vdd
    left, right = storage_nodes(netlist)
    aged = shifted_variant(netlist, "bitcell", "bitcell_aged",
                           {"XPDL": corner.params["dvt_pd_aged"], "XPUR": corner.params["dvt_pu_aged"]})
    # the cell reads 0, so the blb input is the one that favours the right answer
    skewed = shifted_variant(netlist, "sense_amp", "sense_amp_skewed", {"XINR": skew})
    rows = " ".join(f"row{r}" for r in range(ROWS))
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    data = " ".join(f"d{c}_q" for c in range(COLUMNS))
    edge = 100e-12
    clock = (f"pwl(0 0 {FIRST_EDGE:.4g} 0 {FIRST_EDGE + edge:.4g} {vdd:g} {FIRST_EDGE + 2e-9:.4g} {vdd:g} "
             f"{FIRST_EDGE + 2e-9 + edge:.4g} 0 {MEASURED_EDGE:.4g} 0 {MEASURED_EDGE + edge:.4g} {vdd:g})")

    lines = ["* clock to sense output, far row of the critical column", header, netlist, aged, skewed,
             include("cells/spice/io.sp"), include("cells/spice/timing.sp"),
             include("cells/spice/decoder.sp"), include("cells/spice/wl_drivers.sp"),
             ".option num_threads=1", ""]

    lines += ["* supplies",
              f"Vdd vdd 0 {vdd:g}",
              f"Vvwl vwl_source 0 {vwl:.6g}",
              "Rvwl vwl_source vwl 20",
              f"Vsense_load sense_load 0 {vdd - 0.1:g}", ""]

    # a no-access edge with row 0 first, so the measured edge switches every
    # address flop and the decoder sees a full address change
    lines += ["* inputs",
              f"Vclk clk_source 0 {clock}", "Rclk clk_source clk 200",
              f"Vcen cen_source 0 {_pwl_step(0, vdd, 4e-9)}", "Rcen cen_source cen 1k",
              f"Vaddr addr_source 0 {_pwl_step(0, vdd, 4e-9)}",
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
    # pulls on blb and so works against the read
    ic = [f"v(xcell{r}.{left})={vdd:g} v(xcell{r}.{right})=0" for r in range(FAR_ROW)]
    ic += [f"v(xcell{FAR_ROW}.{left})=0 v(xcell{FAR_ROW}.{right})={vdd:g}"]
    ic += [f"v(xrowcell{c}.{left})={vdd:g} v(xrowcell{c}.{right})=0" for c in range(COLUMNS - 1)]
    ic += [f"v(xsense.q)={vdd:g} v(xsense.qb)=0"]
    lines += ["* initial state"] + [f".ic {entry}" for entry in ic] + [""]

    half = vdd / 2
    others = " ".join(f"v(wl{r})" for r in range(FAR_ROW))
    lines += [f".save v(clk) v(dout) v(sae) v(bl) v(blb) v(wl{FAR_ROW}) {others}",
              f".tran 50p {STOP:.4g} 0 100p",
              f".meas tran t_clock when v(clk)={half:g} rise=2",
              f".meas tran t_out when v(dout)={half:g} fall=1",
              f".meas tran t_sae when v(sae)={half:g} rise=1",
              f".meas tran t_wordline when v(wl{FAR_ROW})={vwl / 2:.4g} rise=1",
              f".meas tran bl_sae find v(bl) when v(sae)={half:g} rise=1",
              f".meas tran blb_sae find v(blb) when v(sae)={half:g} rise=1",
              ".meas tran dv_sae param='blb_sae-bl_sae'",
              f".meas tran dout_before find v(dout) at={MEASURED_EDGE:.4g}",
              f".meas tran dout_after find v(dout) at={STOP - 0.1e-9:.4g}"]
    lines += [f".meas tran other{r} max v(wl{r})" for r in range(FAR_ROW)]
    peak = "other0"
    for r in range(1, FAR_ROW):
        peak = f"max({peak},other{r})"
    lines += [f".meas tran other_peak param='{peak}'", ".end"]
    return "\n".join(lines) + "\n"


MEASURES = ["t_clock", "t_out", "t_sae", "t_wordline", "dv_sae", "dout_before", "dout_after", "other_peak"]


def access_figures(values, vdd):
    """Clock-to-output and the bitline difference at sae, from the measures of one read."""
    if values["dout_before"] < 0.8 * vdd:
        raise SimulationError("dout was not high before the read")
    if values["dout_after"] > 0.2 * vdd:
        raise SimulationError("the far cell read back 1; it holds 0")
    if not values["t_clock"] < values["t_wordline"] < values["t_sae"] < values["t_out"]:
        raise SimulationError("clock, word line, sae and dout are out of order")
    if values["other_peak"] > 0.2 * vdd:
        raise SimulationError(f"another word line rose to {values['other_peak']:.3g} V during the read")
    return {"clk_to_out_ns": (values["t_out"] - values["t_clock"]) * 1e9,
            "clk_to_wl_ns": (values["t_wordline"] - values["t_clock"]) * 1e9,
            "clk_to_sae_ns": (values["t_sae"] - values["t_clock"]) * 1e9,
            "sae_dv_mv": values["dv_sae"] * 1e3}


def skew_of(mean, sigma):
    """Threshold skew of the favoured input device: the worse sign of the mean offset plus the margin."""
    if sigma <= 0:
        raise SimulationError("offset sigma is not positive")
    return abs(mean) + SKEW_SIGMAS * sigma


def measure(corner, vwl, workdir=None):
    workdir = corner.workdir if workdir is None else workdir
    flips = measure_offset(corner, workdir)
    mean, sigma = offset_stats(flips)
    skew = skew_of(mean, sigma)
    deck = access_deck(corner.header(), corner.netlist(), corner, vwl, skew)
    log = run_ngspice(deck, workdir, "access")
    figures = access_figures(read_values(log, MEASURES), corner.vdd)
    figures["offset_sigma_mv"] = sigma * 1e3
    figures["offset_mean_mv"] = mean * 1e3
    figures["sense_margin_sigmas"] = (figures["sae_dv_mv"] - abs(mean) * 1e3) / (sigma * 1e3)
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


def main():
    try:
        corner = Corner()
        code, vwl = word_line_level(corner)
        emit(BENCH, "code", code)
        emit(BENCH, "vwl_v", vwl)
        figures = measure(corner, vwl)
    except SimulationError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for name in ("offset_sigma_mv", "offset_mean_mv", "sae_dv_mv", "sense_margin_sigmas",
                 "clk_to_wl_ns", "clk_to_sae_ns", "clk_to_out_ns"):
        emit(BENCH, name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
