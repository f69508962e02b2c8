import math
import sys

from . import access, macro, margins, regulator
from .codestep import find_code, level, report
from .function import operating_point_failed
from .netlist import shifted_variant
from .offset import COPIES, measure_offset, offset_stats, sigma_upper
from .spice import ROOT, Corner, SimulationError, emit, include, read_table, read_values, run_ngspice
from .verilog import MODEL_SOURCES, TRIM_SOURCES, run_icarus, write_parameters

BENCH = "model"
COLUMNS = 16
FAR_ROW = 15

# front end: a read of row 0, then the measured read of row 15, which
# switches every address flop
FRONT_PERIOD = 12e-9
FRONT_EDGES = [1e-9, 13e-9]
FRONT_STOP = 19e-9

# bitline capacitance: every bl pulled by a known current from its precharge
# about 0.3 V of swing below vdd, the range of a read, where the column
# circuits' junctions weigh most
PULL_CURRENT = 3e-6
PULL_START = 0.1e-9
PULL_FROM = 0.5e-9
PULL_TO = 2.5e-9

# latch and output delay at two bitline differences
LATCH_DIFFERENCES = (0.1, 1.0)
SAE_AT = 1e-9
LATCH_STOP = 4e-9

# aged read SNM spread
SNM_COPIES = 40
SNM_SEED = 17

# retention: averaged over the second microsecond
RETENTION_STOP = 2e-6
RETENTION_FROM = 1e-6


pwl = macro.pwl


def crossing(times, values, level, rising, after=0.0):
    """First time after a given one at which a wave crosses level in one direction."""
    later = [t for t in access.crossings((times, values), level, rising) if t > after]
    if not later:
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                              f"after {after * 1e9:.3g} ns")
    return later[0]


def value_at(times, values, time):
    return access.value_at((times, values), time)


# clock to word line and word line to sae

def front_end_deck(header, netlist, vdd, vwl):
    """Flops, timing, decoder and word-line drivers on the extracted array,
    whose bitlines are held at their precharge level, with the 16 sense
    amplifiers as the load of sae."""
    rows = " ".join(f"row{r}" for r in range(16))
    wls = " ".join(f"wl{r}" for r in range(16))
    data = " ".join(f"d{c}_q" for c in range(COLUMNS))
    bitlines = " ".join([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)])
    clock = [(0.0, 0.0)]
    for edge in FRONT_EDGES:
        clock += [(edge, vdd), (edge + FRONT_PERIOD / 2, 0.0)]
    address = [(0.0, 0.0), (FRONT_EDGES[1] - 5e-9, vdd)]
    lines = ["* clock to word line and to sae", header, netlist,
             include("cells/spice/io.sp"), include("cells/spice/timing.sp"),
             include("cells/spice/decoder.sp"), include("cells/spice/wl_drivers.sp"),
             *macro.OPTIONS, "",
             f"Vdd vdd 0 {vdd:g}",
             f"Vvwl vwl_source 0 {vwl:.6g}", "Rvwl vwl_source vwl 20",
             f"Vclk clk_source 0 {pwl(clock)}", "Rclk clk_source clk 200",
             f"Vcen cen_source 0 {vdd:g}", "Rcen cen_source cen 1k",
             "Vwe we_source 0 0", "Rwe we_source we 1k",
             "Vdin din_source 0 0", "Rdin din_source din 1k",
             "Vret ret_source 0 0", "Rret ret_source ret 1k",
             f"Vaddr addr_source 0 {pwl(address)}"]
    lines += [f"Ra{bit} addr_source a{bit} 1k" for bit in range(4)]
    lines += [f"Xio clk cen we a0 a1 a2 a3 {' '.join(['din'] * COLUMNS)} cen_q we_q a0_q a1_q a2_q a3_q "
              f"{data} vdd 0 io",
              "Xtiming clk cen_q we_q ret pre_n wl_en sae wen vdd 0 timing",
              f"Xdecoder a0_q a1_q a2_q a3_q wl_en {rows} vdd 0 decoder",
              f"Xdrivers {rows} {wls} vwl vdd 0 wl_drivers",
              f"Xarray {bitlines} {wls} pre_n vdd 0 sram_array",
              # the bitlines sit at their precharge level, a read's worth apart
              f"Vbl bl_level 0 {vdd:g}", f"Vblb blb_level 0 {vdd - 0.1:g}"]
    for column in range(COLUMNS):
        lines += [f"Rbl{column} bl_level bl{column} 1k", f"Rblb{column} blb_level blb{column} 1k",
                  f"Xsense{column} bl{column} blb{column} sae dout{column} vdd 0 sense_amp",
                  f"Xwrite{column} bl{column} blb{column} d{column}_q wen 0 vdd 0 write_driver"]
    ic = []
    for row in range(16):
        for column in range(COLUMNS):
            ic.append(f".ic v({macro.cell_node(row, column, 'q', '')})={vdd:g} "
                      f"v({macro.cell_node(row, column, 'qb', '')})=0")
    lines += ic
    lines += [".control", "set num_threads=1", f"save v(clk) v(wl{FAR_ROW}) v(sae)",
              f"tran 50p {FRONT_STOP:.6g} 0 100p", f"wrdata front.dat v(clk) v(wl{FAR_ROW}) v(sae)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def front_end_delays(times, clock, word_line, sae, vdd, vwl):
    """Clock to word line and word line to sae of the read at the second edge,
    each between 50% points; returns nanoseconds."""
    start = FRONT_EDGES[1] - 1e-9
    t_clock = crossing(times, clock, vdd / 2, True, start)
    t_word = crossing(times, word_line, vwl / 2, True, t_clock)
    t_sae = crossing(times, sae, vdd / 2, True, t_clock)
    if not t_clock < t_word < t_sae:
        raise SimulationError("clock, word line and sae are out of order")
    return (t_word - t_clock) * 1e9, (t_sae - t_word) * 1e9


def front_end(corner, vwl):
    deck = front_end_deck(corner.header(), corner.netlist(), corner.vdd, vwl)
    macro.run_from_written_state(deck, corner.workdir, "front")
    columns = read_table(corner.workdir / "front.dat", [0, 1, 3, 5])
    times, clock, word_line, sae = columns
    clk_wl, wl_sae = front_end_delays(times, clock, word_line, sae, corner.vdd, vwl)
    return {"t_clk_wl_ns": clk_wl, "t_wl_sae_ns": wl_sae}


# bitline capacitance

def bitline_deck(header, netlist, vdd):
    """The extracted array with every column's circuits, precharge off and
    word lines low; each bl discharges by a known current."""
    wls = " ".join(f"wl{r}" for r in range(16))
    bitlines = " ".join([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)])
    pull = pwl([(0.0, 0.0), (PULL_START, PULL_CURRENT)])
    lines = ["* bitline capacitance", header, netlist, ".option num_threads=1", ".option klu",
             f"Vdd vdd 0 {vdd:g}", f"Vpre pre_n 0 {vdd:g}", "Vsae sae 0 0", "Vwen wen 0 0", "Vdata data 0 0",
             f"Xarray {bitlines} {wls} pre_n vdd 0 sram_array"]
    lines += [f"Vwl{r} wl{r} 0 0" for r in range(16)]
    for column in range(COLUMNS):
        lines += [f"Ipull{column} bl{column} 0 {pull}",
                  f"Xsense{column} bl{column} blb{column} sae dout{column} vdd 0 sense_amp",
                  f"Xwrite{column} bl{column} blb{column} data wen 0 vdd 0 write_driver",
                  f".ic v(bl{column})={vdd:g} v(blb{column})={vdd:g}"]
    for row in range(16):
        for column in range(COLUMNS):
            lines.append(f".ic v({macro.cell_node(row, column, 'q', '')})={vdd:g} "
                         f"v({macro.cell_node(row, column, 'qb', '')})=0")
    probes = " ".join(f"v(bl{c})" for c in range(COLUMNS))
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran 20p {PULL_TO + 0.2e-9:.6g} 0 50p", "set wr_singlescale",
              f"wrdata bitline.dat {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance(times, volts, current=PULL_CURRENT, start=PULL_FROM, stop=PULL_TO):
    """C = I dt / dV of a node discharged by a constant current."""
    drop = value_at(times, volts, start) - value_at(times, volts, stop)
    if not drop > 0:
        raise SimulationError("the bitline did not fall under its pull current")
    return current * (stop - start) / drop


def bitline_capacitance(corner):
    run_ngspice(bitline_deck(corner.header(), corner.netlist(), corner.vdd), corner.workdir, "bitline")
    columns = read_table(corner.workdir / "bitline.dat", list(range(COLUMNS + 1)))
    times = columns[0]
    return max(capacitance(times, columns[1 + c]) for c in range(COLUMNS)) * 1e15


# aged cell read current at the word-line level

def read_current(corner, vwl):
    aging = {"XPDL": corner.params["dvt_pd_aged"], "XPUR": corner.params["dvt_pu_aged"]}
    netlist = corner.netlist()
    aged = shifted_variant(netlist, "bitcell", "bitcell_aged", aging)
    deck = access.read_current_deck(corner.header(mismatch=False, leaf=True), netlist + aged,
                                    corner.vdd, vwl, ["bitcell_aged"])
    current = read_values(run_ngspice(deck, corner.workdir, "read_current"), ["current0"])["current0"]
    if not current > 0:
        raise SimulationError("the aged cell draws no read current")
    return current * 1e6


# sense amplifier, output latch and buffer

def latch_deck(header, netlist, vdd):
    """16 sense amplifiers on one sae, driven like the timing's sae gate; the
    first reads 0 from a small bitline difference and the second from a large
    one, each output latch starting from a read of 1."""
    sae = pwl([(0.0, 0.0), (SAE_AT, vdd)])
    lines = ["* sae to output", header, netlist, ".option num_threads=1",
             f"Vdd vdd 0 {vdd:g}", f"Vsae sae_source 0 {sae}",
             "Xsae_in sae_source 0 0 vdd vdd sae_drive sky130_fd_sc_hd__buf_2",
             "Xsae sae_drive sae_drive vdd 0 0 vdd vdd sae sky130_fd_sc_hd__o21a_4",
             f"Vblb blb 0 {vdd:g}"]
    for column in range(COLUMNS):
        difference = LATCH_DIFFERENCES[column] if column < len(LATCH_DIFFERENCES) else LATCH_DIFFERENCES[0]
        lines += [f"Vbl{column} bl{column} 0 {vdd - difference:g}",
                  f"Xsense{column} bl{column} blb sae dout{column} vdd 0 sense_amp",
                  f"Xoutput{column} dout{column} 0 0 vdd vdd dout_buffered{column} sky130_fd_sc_hd__buf_1",
                  f"Cdout{column} dout{column} 0 {access.DOUT_LOAD:g}",
                  f".ic v(xsense{column}.q)={vdd:g} v(xsense{column}.qb)=0"]
    lines += [".control", "set num_threads=1", "save v(sae) v(dout0) v(dout1)",
              f"tran 10p {LATCH_STOP:.6g} 0 20p", "wrdata latch.dat v(sae) v(dout0) v(dout1)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_fit(delay_small, delay_large, small=LATCH_DIFFERENCES[0], large=LATCH_DIFFERENCES[1]):
    """t(dv) = t_small + tau ln(small / dv) through the two points; tau in the
    delays' unit."""
    if not 0 < small < large:
        raise SimulationError("the latch's differences must be positive and rising")
    if not delay_small > 0 or not delay_large > 0:
        raise SimulationError("a latch delay is not positive")
    tau = (delay_small - delay_large) / math.log(large / small)
    if tau < 0:
        raise SimulationError("the latch is slower from the larger difference")
    return delay_small, tau


def latch_delay(corner):
    run_ngspice(latch_deck(corner.header(leaf=False), corner.netlist(), corner.vdd), corner.workdir, "latch")
    times, sae, _, out_small, _, out_large = read_table(corner.workdir / "latch.dat", [0, 1, 2, 3, 4, 5])
    vdd = corner.vdd
    t_sae = crossing(times, sae, vdd / 2, True)
    small = crossing(times, out_small, vdd / 2, False, t_sae) - t_sae
    large = crossing(times, out_large, vdd / 2, False, t_sae) - t_sae
    t_latch, tau = latch_fit(small * 1e9, large * 1e9)
    return {"t_latch_ns": t_latch, "tau_latch_ns": tau, "dv_latch_ref_mv": LATCH_DIFFERENCES[0] * 1e3}


# aged read SNM spread

def butterfly_deck(header, cells, cell, vdd, vwl, copies, step=0.005):
    """Butterfly sweeps of copies of one cell, each with its own mismatch draw
    and its own loop breakers on two shared sources."""
    lines = ["* aged read SNM of mismatched copies", header, cells, ".option num_threads=1 method=gear",
             f"Vsupply vdd 0 {vdd:g}", f"Vword wl 0 {vwl:.6g}", "Vforce_q force_q 0 0", "Vforce_qb force_qb 0 0"]
    for index in range(copies):
        lines += [f"Xcell{index} bl{index} blb{index} wl vdd 0 q{index} qb{index} {cell}",
                  f"Rbl{index} vdd bl{index} 100", f"Rblb{index} vdd blb{index} 100",
                  f"Rforce_q{index} force_q q{index} 1e12", f"Rforce_qb{index} force_qb qb{index} 1e12"]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    lines += [f"alter rforce_qb{index} = 1" for index in range(copies)]
    lines += [f"dc vforce_qb 0 {vdd:g} {step:g}",
              "wrdata left.txt " + " ".join(f"v(q{index})" for index in range(copies))]
    lines += [f"alter rforce_qb{index} = 1e12" for index in range(copies)]
    lines += [f"alter rforce_q{index} = 1" for index in range(copies)]
    lines += [f"dc vforce_q 0 {vdd:g} {step:g}",
              "wrdata right.txt " + " ".join(f"v(qb{index})" for index in range(copies))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def snm_spread(corner, vwl, copies=SNM_COPIES):
    cells = margins.probe_cell(corner.netlist(), corner.params["dvt_pd_aged"], corner.params["dvt_pu_aged"])
    header = corner.header(mismatch=True, seed=SNM_SEED, leaf=True)
    workdir = corner.workdir / "snm"
    run_ngspice(butterfly_deck(header, cells, "bitcell_probe", corner.vdd, vwl, copies), workdir, "snm")
    left = read_table(workdir / "left.txt", list(range(copies + 1)))
    right = read_table(workdir / "right.txt", list(range(copies + 1)))
    values = [margins.read_snm((left[0], left[1 + index]), (right[0], right[1 + index]))
              for index in range(copies)]
    mean = sum(values) / copies
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (copies - 1))
    if not sigma > 0:
        raise SimulationError("the copies' SNM has no spread; mismatch is off")
    return mean * 1e3, sigma * 1e3


# retention current, from the two halves of the macro

ARRAY_PART = ("xarray", "xwrite", "xsense", "cdout")


def split_core(text):
    """passive_guard_core's lines in two: its logic and regulator (returned as a
    subcircuit of the same name and ports) and the array with its column
    circuits (returned as instance lines on the core's own nets)."""
    logic, array = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(ARRAY_PART):
            array.append(line)
        else:
            logic.append(line)
    if not any(line.lower().startswith("xarray") for line in array) or len(array) != 1 + 3 * COLUMNS:
        raise SimulationError(f"passive_guard_core has {len(array)} array lines, not {1 + 3 * COLUMNS}")
    return "\n".join(logic) + "\n", array


def core_text():
    path = ROOT / macro.CORE
    if not path.is_file():
        raise SimulationError(f"missing netlist {macro.CORE}")
    return path.read_text()


def retention_controls():
    return [".control", "set num_threads=1", "save i(vsupply)",
            f"tran 1n {RETENTION_STOP:.6g} 0 20n",
            f"meas tran supply avg i(vsupply) from={RETENTION_FROM:.6g} to={RETENTION_STOP:.6g}",
            "print supply", ".endc", ".end"]


def retention_array_deck(corner):
    """The extracted array with its write drivers and sense amplifiers at the
    levels that the logic holds in retention: precharge on, word lines, sae
    and wen low. Every cell holds the checkerboard and every output latch a read."""
    vdd = corner.vdd
    _, array = split_core(core_text())
    lines = [f"* {BENCH}: array and column circuits in retention", corner.header(), corner.netlist(),
             *macro.OPTIONS, f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0",
             "Vpre pre_n 0 0", "Vsae sae 0 0", "Vwen wen 0 0", "Vweak weak_q 0 0"]
    lines += [f"Vwl{r} wl{r} 0 0" for r in range(16)]
    lines += [f"Vdata{c} d{c}_q 0 0" for c in range(COLUMNS)]
    lines += array
    lines += macro.initial_state(macro.checkerboard, vdd, prefix="")
    lines += [f".ic v(xsense{c}.q)={vdd:g} v(xsense{c}.qb)=0" for c in range(COLUMNS)]
    lines += retention_controls()
    return "\n".join(lines) + "\n"


def retention_logic_deck(corner, code):
    """passive_guard without its array and column circuits, held in retention
    from the start: the trim is reset and given the code, and the core's flops
    take one edge with the access disabled, so no latch is left undecided."""
    vdd = corner.vdd
    logic, _ = split_core(core_text())
    stimulus, _, _ = macro.stimulus([None], vdd, idle_before=2, clock_cycles={0, 1, 2})
    lines = [f"* {BENCH}: logic and regulator in retention, code {code}",
             corner.header(), corner.netlist(), macro.core_includes_with(logic), macro.trim_include(),
             include(ROOT / "cells/spice/passive_guard.sp"), *macro.OPTIONS,
             f"vsupply vdd 0 {vdd:g}", macro.top_instance()]
    # the output latches, which are in the array half, hold a read of 1
    lines += [f"vq{c} q{c} 0 {vdd:g}" for c in range(COLUMNS)]
    lines += stimulus
    lines += macro.top_controls(code, vdd, corner.params["vref"], 1, ret_points=((0.0, 1),))
    lines += retention_controls()
    return "\n".join(lines) + "\n"


def retention_current(corner, code):
    """Retention supply current in nA: the array half and the logic half."""
    parts = {}
    for name, deck in (("array", retention_array_deck(corner)), ("logic", retention_logic_deck(corner, code))):
        run = macro.run_from_written_state if macro.held_nodes(deck) else run_ngspice
        log = run(deck, corner.workdir, f"retention_{name}")
        if operating_point_failed(log):
            raise SimulationError(f"the retention deck of the {name} did not converge")
        current = -read_values(log, ["supply"])["supply"]
        if not current > 0:
            raise SimulationError(f"the {name} draws no retention current")
        parts[name] = current * 1e9
    return parts


# the read on transistors

def column_read(corner, vwl):
    """Clock to output of the far row's read on the extracted column, every
    far cell aged and every latch without a skew."""
    deck = access.access_deck(corner.header(), corner.netlist(), corner, vwl, [0.0] * COLUMNS, [0.0] * COLUMNS)
    data = corner.workdir / access.DATA
    if data.exists():
        data.unlink()
    macro.run_from_written_state(deck, corner.workdir, "column")
    return access.access_figures(access.read_waves(data), corner.vdd, vwl)["clk_to_out_ns"]


def error_percent(model, transistors):
    if not transistors > 0 or not model > 0:
        raise SimulationError("an access time is not positive")
    return abs(model - transistors) / transistors * 100


MODEL_FIGURES = ["settle_cycles", "wake_cycles", "retention_na", "vwl_v", "access_ns", "access_equation_ns",
                 "dv_sae_mv", "dv_needed_mv", "t_develop_ns", "sense_margin_sigmas", "read_pfail_aged",
                 "reads", "read_errors"]


def run_model(parameters, tables, code, vdd, vref, workdir):
    path = write_parameters(workdir / "model_parameters.txt", parameters, tables)
    output = run_icarus(TRIM_SOURCES + MODEL_SOURCES + [ROOT / "benches/model/model_bench.sv"],
                        "model_bench", workdir, "model_bench",
                        plusargs=[f"+params={path}", f"+code={code}", f"+vdd={vdd:g}", f"+vref={vref:g}"])
    return read_values(output, MODEL_FIGURES)


def main():
    try:
        corner = Corner()
        step = find_code(corner)
        code = step.code
        report(BENCH, step)
        work = corner.workdir / "regulator"
        vwl_table = regulator.loaded_vwl(corner, list(range(32)), vdd=corner.vdd, temp=corner.temp,
                                         workdir=work, name="model_vwl")
        down_s, up_s = regulator.code_step_settles(corner, [(31, 0), (0, 31)], vdd=corner.vdd, temp=corner.temp,
                                                   workdir=work, name="model_steps")
        span = vwl_table[31] - vwl_table[0]
        if span <= 0:
            raise SimulationError("the word-line level does not rise with the code")
        vwl = vwl_table[code]

        parameters = {"vdd_param_v": corner.vdd, "vref_param_v": corner.params["vref"],
                      "vwl_fall_v_per_cycle": span / max(1.0, down_s / regulator.PERIOD),
                      "vwl_rise_v_per_cycle": span / max(1.0, up_s / regulator.PERIOD)}
        parameters.update(front_end(corner, vwl))
        parameters["c_bitline_ff"] = bitline_capacitance(corner)
        parameters["i_read_ua"] = read_current(corner, vwl)
        parameters.update(latch_delay(corner))
        mean, sigma = offset_stats(measure_offset(corner, corner.workdir, history=1))
        parameters["offset_mean_mv"] = mean * 1e3
        parameters["offset_sigma_mv"] = sigma_upper(sigma, COPIES) * 1e3
        parameters["sense_sigmas"] = 6.0
        parameters["snm_mean_mv"], parameters["snm_sigma_mv"] = snm_spread(corner, vwl)
        cells = margins.probe_cell(corner.netlist(), corner.params["dvt_pd_aged"], corner.params["dvt_pu_aged"])
        nominal = margins.measure(corner.header(leaf=True), cells, corner.vdd, vwl, corner.workdir, "margins")
        parameters["writability_mv"] = nominal["writability"] * 1e3
        retention = retention_current(corner, code)
        parameters["retention_na"] = retention["array"] + retention["logic"]

        tables = {"vwl_code_v": [vwl_table[c] for c in range(32)],
                  "write0_v": [level(v) for v in step.write0],
                  "write1_v": [level(v) for v in step.write1]}
        figures = run_model(parameters, tables, code, corner.vdd, corner.params["vref"], corner.workdir)
        if figures["read_errors"] != 0 or figures["reads"] < 1:
            raise SimulationError(f"the model read {figures['read_errors']:g} words wrong")
        column = column_read(corner, vwl)
    except SimulationError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1

    for name in ("t_clk_wl_ns", "t_wl_sae_ns", "c_bitline_ff", "i_read_ua", "t_latch_ns", "tau_latch_ns",
                 "offset_mean_mv", "offset_sigma_mv", "snm_mean_mv", "snm_sigma_mv", "writability_mv",
                 "retention_na"):
        emit(BENCH, name, parameters[name])
    for name in ("settle_cycles", "wake_cycles", "dv_sae_mv", "dv_needed_mv", "t_develop_ns",
                 "sense_margin_sigmas", "access_ns"):
        emit(BENCH, name, figures[name])
    emit(BENCH, "retention_array_na", retention["array"])
    emit(BENCH, "retention_logic_na", retention["logic"])
    emit(BENCH, "column_access_ns", column)
    emit(BENCH, "access_error_pct", error_percent(figures["access_ns"], column))
    emit(BENCH, "read_pfail_aged", figures["read_pfail_aged"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
