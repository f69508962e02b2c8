"""Draws the datasheet's curves from a signoff run and the sweeps made beside it:

    python3 doc/plots/plot_main_curves.py build/signoff/passive_guard \\
        --vwl build/signoff/vwl_sweep/vwl_codes.csv --retention build/signoff/retention
"""
import argparse
import csv
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from pgmeasure import access  # noqa: E402
from pgmeasure.margins import butterfly_lobes  # noqa: E402
from pgmeasure.spice import NUMBER, SimulationError  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100
SUPPLY_ENDS = ("1.62", "1.98")
CODES = 32
# the printed read SNM and the one found again from the saved sweeps
SNM_AGREEMENT_MV = 0.5


class InputError(SystemExit):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing {path}")
    return path


def printed(folder, name):
    """A figure that a bench printed as 'name = number' in its command.log."""
    path = need(Path(folder) / "command.log")
    hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if not hits:
        raise InputError(f"{path} has no {name}")
    if not re.fullmatch(NUMBER, hits[-1]):
        raise InputError(f"{path}: {name} is not a number: {hits[-1]!r}")
    return float(hits[-1])


def header_value(folder, pattern, what):
    path = need(Path(folder) / "header.spice")
    hit = re.search(pattern, path.read_text(), re.MULTILINE)
    if hit is None:
        raise InputError(f"{path} has no {what}")
    return hit.group(1)


def conditions(folder):
    """Process, supply and temperature of a run folder, from its header."""
    process = header_value(folder, r"corners/(tt|ss|ff|sf|fs)\.spice\s*$", "process corner")
    vdd = float(header_value(folder, rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", "supply"))
    temp = float(header_value(folder, rf"^\.temp\s+({NUMBER})\s*$", "temperature"))
    return process, vdd, temp


def two_columns(path):
    """x and y of a wrdata file of one vector; any other line fails."""
    xs, ys = [], []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise InputError(f"{path}:{number}: not two numbers: {line.strip()!r}")
        xs.append(float(fields[0]))
        ys.append(float(fields[1]))
    if not xs:
        raise InputError(f"{path} is empty")
    return xs, ys


def value_rows(run):
    path = need(Path(run) / "spec/values.csv")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise InputError(f"{path} lacks the row, where and value columns")
    return path, rows


def worst_read_corner(rows, source="values.csv"):
    """The corner with the lowest mean aged read SNM, and that mean in mV."""
    means = {}
    for row in rows:
        if row["row"] != "read_snm_mean":
            continue
        corner = row["where"].split(",")[0].strip()
        if not re.fullmatch(NUMBER, row["value"].strip()):
            raise InputError(f"{source}: read_snm_mean at {corner} is not a number: {row['value']!r}")
        means[corner] = float(row["value"])
    if not means:
        raise InputError(f"{source} has no read_snm_mean row")
    corner = min(means, key=means.get)
    return corner, means[corner]


def butterfly(run, rows):
    corner, mean = worst_read_corner(rows)
    folder = Path(run) / "spec/margins" / corner
    left = two_columns(folder / "margins/left.txt")
    right = two_columns(folder / "margins/right.txt")
    snm = printed(folder, "read_snm_mv")
    try:
        again = 1e3 * min(butterfly_lobes(left, right))
    except SimulationError as error:
        raise InputError(f"{folder}/margins: {error}") from None
    if abs(again - snm) > SNM_AGREEMENT_MV:
        raise InputError(f"{folder}: the saved sweeps give a read SNM of {again:.1f} mV, the bench printed {snm:.1f}")
    process, vdd, temp = conditions(folder)
    return {"corner": corner, "folder": folder, "left": left, "right": right, "snm": snm, "mean": mean,
            "code": int(printed(folder, "code")), "vwl": printed(folder, "vwl_v"), "vdd": vdd, "temp": temp}


def slowest_column(columns):
    """The column whose output falls last, which sets clock to q."""
    if not columns:
        raise InputError("no columns were read")
    return max(range(len(columns)), key=lambda index: columns[index]["clk_to_out_ns"])


def read_cycle(run, corner="ss"):
    folder = Path(run) / "spec/access" / corner
    process, vdd, temp = conditions(folder)
    vwl = printed(folder, "vwl_v")
    clk_to_out = printed(folder, "clk_to_out_ns")
    try:
        waves = access.read_waves(need(folder / access.DATA))
        figures = access.access_figures(waves, vdd, vwl)
    except SimulationError as error:
        raise InputError(f"{folder}: {error}") from None
    column = slowest_column(figures["columns"])
    start, end = access.window_of(access.MEASURED)
    edge = [t for t in access.crossings(waves["clk"], vdd / 2, True) if start <= t < end][0]
    if abs(figures["clk_to_out_ns"] - clk_to_out) > 1e-3:
        raise InputError(f"{folder}: {access.DATA} gives {figures['clk_to_out_ns']:.4f} ns clock to q, "
                         f"the bench printed {clk_to_out:.4f}")
    return {"corner": corner, "folder": folder, "waves": waves, "column": column, "edge": edge, "vdd": vdd,
            "temp": temp, "clk_to_out": clk_to_out, "code": int(printed(folder, "code")), "vwl": vwl}


def vwl_codes(path):
    """vwl of every code at each supply end, from the every-code sweep."""
    path = need(path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    curves = {vdd: {} for vdd in SUPPLY_ENDS}
    temps = set()
    for number, row in enumerate(rows, 2):
        try:
            vdd, code, vwl = row["vdd_v"], int(row["code"]), float(row["vwl_v"])
            temps.add(float(row["temp_c"]))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}:{number}: unparsed line") from None
        if vdd not in curves:
            raise InputError(f"{path}:{number}: supply {vdd} V is not an end of the range")
        curves[vdd][code] = vwl
    for vdd, curve in curves.items():
        if sorted(curve) != list(range(CODES)):
            raise InputError(f"{path} holds {len(curve)} of the {CODES} codes at {vdd} V")
    if len(temps) != 1:
        raise InputError(f"{path} mixes temperatures {sorted(temps)}")
    return {"path": Path(path), "curves": {float(vdd): [curve[code] for code in range(CODES)]
                                           for vdd, curve in curves.items()}, "temp": temps.pop()}


def underdrive_change(curves):
    """Largest change of vdd - vwl between the two supply ends over the codes, in volts."""
    (low, low_vwl), (high, high_vwl) = sorted(curves.items())
    return max(abs((high - b) - (low - a)) for a, b in zip(low_vwl, high_vwl))


def retention(folder):
    """Settled retention current of each run of the standby sweep, grouped by process and supply."""
    runs = Path(folder) / "spec/retention"
    if not runs.is_dir():
        raise InputError(f"missing {runs}")
    series = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        process, vdd, temp = conditions(run)
        current = printed(run, "supply_na")
        errors = printed(run, "errors")
        if errors:
            raise InputError(f"{run}: {errors:g} bits read back wrong after retention")
        series.setdefault((process, vdd), []).append((temp, current, run.name))
    if not series:
        raise InputError(f"{runs} holds no runs")
    for points in series.values():
        points.sort()
        temps = [temp for temp, _, _ in points]
        if len(set(temps)) != len(temps):
            raise InputError(f"{runs}: two runs at one temperature")
    return {"folder": Path(folder), "series": series}


def trim_model(folder):
    """vwl of the 32 codes and the weak-write thresholds of one code step, in
    volts, from the model's parameter file that the code step wrote."""
    path = need(Path(folder) / "code/trim_model.dat")
    tables = {"vwl_code_v": {}, "write0_v": {}, "write1_v": {}}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in tables and re.fullmatch(r"\d+", fields[1]):
            try:
                tables[fields[0]][int(fields[1])] = float(fields[2])
            except ValueError:
                raise InputError(f"{path}: garbled line {line!r}") from None
        elif len(fields) != 2:
            raise InputError(f"{path}: garbled line {line!r}")
    if sorted(tables["vwl_code_v"]) != list(range(CODES)):
        raise InputError(f"{path} does not hold vwl for every code")
    if any(sorted(tables[name]) != list(range(256)) for name in ("write0_v", "write1_v")):
        raise InputError(f"{path} does not hold both thresholds of 256 cells")
    vwl = [tables["vwl_code_v"][code] for code in range(CODES)]
    # a cell that no level writes is given a level above any word line
    thresholds = [value for name in ("write0_v", "write1_v") for value in tables[name].values() if value < 9.0]
    if not thresholds:
        raise InputError(f"{path} has no cell that any level writes")
    return vwl, thresholds


def trim(run):
    folder = Path(run) / "spec/margins/tt_sample_1"
    vwl, thresholds = trim_model(folder)
    return {"folder": folder, "vwl": vwl, "thresholds": thresholds, "code": int(printed(folder, "code"))}


def shown(path, run):
    """A path as it may appear in a committed file, from the run folder's own name down."""
    path, run = Path(path).resolve(), Path(run).resolve()
    try:
        return str(Path(run.name) / path.relative_to(run))
    except ValueError:
        return str(Path(path.parent.name) / path.name)


def draw(data, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    captions = []

    def save(figure, name, source, caption):
        figure.tight_layout()
        figure.savefig(out / name, dpi=DPI, metadata={
            "Software": "doc/plots/plot_main_curves.py", "Source": source})
        plt.close(figure)
        captions.append(f"{name}: {caption} ({source})")

    # aged butterfly at the worst corner
    cell = data["butterfly"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*cell["left"], label="q against qb")
    axis.plot(cell["right"][1], cell["right"][0], label="qb against q")
    axis.set_xlabel("qb (V)")
    axis.set_ylabel("q (V)")
    axis.set_aspect("equal")
    axis.set_title(f"Aged read butterfly, {cell['corner']}, {cell['vdd']:g} V, {cell['temp']:g} C, "
                   f"code {cell['code']}", fontsize=10)
    axis.text(0.98, 0.97, f"read SNM {cell['snm']:.1f} mV (nominal cell)\n"
              f"mean of 20 samples {cell['mean']:.1f} mV", transform=axis.transAxes,
              ha="right", va="top", fontsize=8)
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(alpha=0.3)
    save(figure, "read_butterfly.png", shown(cell["folder"], run),
         f"aged cell at {cell['corner']} ({cell['vdd']:g} V, {cell['temp']:g} C), the corner of the lowest "
         f"mean read SNM ({cell['mean']:.1f} mV), trimmed code {cell['code']} (vwl {cell['vwl']:.3f} V), "
         f"nominal cell's read SNM {cell['snm']:.1f} mV")

    # measured read on the extracted column
    read = data["read"]
    waves, column = read["waves"], read["column"]
    start = access.EDGES[access.MEASURED]

    def trace(axis, name, label, **style):
        times, values = waves[name]
        kept = [(1e9 * (t - start), v) for t, v in zip(times, values) if -1e-9 <= t - start <= 9e-9]
        axis.plot([t for t, _ in kept], [v for _, v in kept], label=label, linewidth=1.2, **style)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    trace(top, "clk", "clk", color="black")
    trace(top, f"wl{access.FAR_ROW}", f"wl{access.FAR_ROW}", color="tab:orange")
    trace(top, "sae", "sae", color="tab:green")
    trace(top, f"dout{column}", f"dout{column}", color="tab:red")
    trace(bottom, f"bl{column}", f"bl{column}", color="tab:blue")
    trace(bottom, f"blb{column}", f"blb{column}", color="tab:purple")
    top.axvline(1e9 * (read["edge"] - start) + read["clk_to_out"], color="gray", linestyle="--", linewidth=1)
    top.set_title(f"Read of 0 from row {access.FAR_ROW}, extracted column {column}, {read['corner']}, "
                  f"{read['vdd']:g} V, {read['temp']:g} C: clock to q {read['clk_to_out']:.2f} ns", fontsize=9)
    for axis in (top, bottom):
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    bottom.set_xlabel("time from the rising clock edge (ns)")
    save(figure, "read_cycle.png", shown(read["folder"] / access.DATA, run),
         f"read at {read['corner']} ({read['vdd']:g} V, {read['temp']:g} C), code {read['code']}, "
         f"column {column} (the slowest), clock to q {read['clk_to_out']:.2f} ns")

    # vwl against code at the supply ends
    sweep = data["vwl"]
    figure, axis = plt.subplots(figsize=SIZE)
    for vdd, curve in sorted(sweep["curves"].items(), reverse=True):
        axis.plot(range(CODES), curve, "o-", markersize=3, label=f"vdd {vdd:.2f} V")
    axis.set_xlabel("code")
    axis.set_ylabel("vwl (V)")
    change = 1e3 * underdrive_change(sweep["curves"])
    axis.set_title(f"vwl under 20 MHz word-line pulses, tt, {sweep['temp']:g} C", fontsize=10)
    axis.text(0.98, 0.03, f"underdrive change 1.62 to 1.98 V: at most {change:.1f} mV",
              transform=axis.transAxes, ha="right", va="bottom", fontsize=8)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    low = sweep["curves"][1.62]
    save(figure, "vwl_codes.png", shown(sweep["path"], sweep["path"].parent),
         f"tt, {sweep['temp']:g} C, underdrive at codes 0, 15, 31 and 1.62 V "
         f"{1e3 * (1.62 - low[0]):.1f}, {1e3 * (1.62 - low[15]):.1f}, {1e3 * (1.62 - low[31]):.1f} mV, "
         f"change to 1.98 V at most {change:.1f} mV")

    # retention current against temperature
    sweep = data["retention"]
    figure, axis = plt.subplots(figsize=SIZE)
    parts = []
    for (process, vdd), points in sorted(sweep["series"].items()):
        axis.plot([t for t, _, _ in points], [i for _, i, _ in points], "o-", label=f"{process}, {vdd:g} V")
        parts.append(f"{process} {vdd:g} V: " + ", ".join(f"{i:.1f} nA at {t:g} C" for t, i, _ in points))
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("retention current (nA)")
    axis.set_title("Whole macro in retention, last 2 us of 10 us", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3, which="both")
    save(figure, "retention_current.png", sweep["folder"].name + "/spec/retention", "; ".join(parts))

    # code step of the trim
    step = data["trim"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(range(CODES), step["vwl"], "o-", markersize=3, label="vwl under 20 MHz word-line pulses")
    # only the worst write of each direction is bisected to its level in a
    # sampled step, so the other cells' levels are bounds and are not drawn
    worst = max(step["thresholds"])
    axis.axhline(worst, color="tab:red", linewidth=1,
                 label=f"worst weak-write threshold of {len(step['thresholds'])} writes ({worst:.3f} V)")
    axis.axvline(step["code"], color="black", linestyle="--", linewidth=1, label=f"trimmed code {step['code']}")
    axis.set_xlabel("code")
    axis.set_ylabel("vwl (V)")
    axis.set_title("Code step at tt, 1.62 V, 25 C, mismatch sample 1", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    save(figure, "trim_tt.png", shown(step["folder"], run),
         f"tt sample 1, trimmed code {step['code']}, worst weak-write threshold {worst:.3f} V")
    return captions


def read_all(run, vwl, retention_folder):
    run = Path(run)
    if not run.is_dir():
        raise InputError(f"missing {run}")
    _, rows = value_rows(run)
    return {"butterfly": butterfly(run, rows), "read": read_cycle(run), "vwl": vwl_codes(vwl),
            "retention": retention(retention_folder), "trim": trim(run)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's curves from a signoff run")
    parser.add_argument("run", help="a signoff run folder of signoff/passive_guard.toml")
    parser.add_argument("--vwl", default="build/signoff/vwl_sweep/vwl_codes.csv",
                        help="the every-code sweep of benches/vwl_vs_vdd.py")
    parser.add_argument("--retention", default="build/signoff/retention", help="the standby sweep's run folder")
    parser.add_argument("--out", default=str(HERE), help="where the PNGs go")
    arguments = parser.parse_args(argv)
    data = read_all(arguments.run, arguments.vwl, arguments.retention)
    for caption in draw(data, arguments.out, Path(arguments.run)):
        print(caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
