import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.vwl_vs_vdd import corner_from  # noqa: E402
from pgmeasure.margins import measure, probe_cell  # noqa: E402
from pgmeasure.regulator import loaded_vwl  # noqa: E402
from pgmeasure.spice import SimulationError  # noqa: E402

TRIM = (1.62, 25.0)
CONDITIONS = ((1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0))
SPAN = 2


def writability(corner, cell, vdd, temp, code, name):
    vwl = loaded_vwl(corner, [code], vdd, temp, corner.workdir / name, name="vwl")[code]
    result = measure(corner.header(vdd=vdd, temp=temp, leaf=True), cell, vdd, vwl, corner.workdir, name)
    return result["writability"] * 1e3


def main(folder, code):
    corner = corner_from(folder)
    netlist = corner.netlist()
    fresh = probe_cell(netlist, 0.0, 0.0)
    aged = probe_cell(netlist, corner.params["dvt_pd_aged"], corner.params["dvt_pu_aged"])

    trim = writability(corner, fresh, *TRIM, code, "trim")
    print(f"fresh at the trim conditions, {TRIM[0]:g} V, {TRIM[1]:g} C: {trim:.1f} mV")
    print("| vdd (V) | temp (C) | fresh (mV) | aged (mV) | taken by aging (mV) | below the trim conditions (mV) |")
    print("|---|---|---|---|---|---|")
    for vdd, temp in CONDITIONS:
        young = writability(corner, fresh, vdd, temp, code, f"fresh_{vdd:g}_{temp:g}")
        old = writability(corner, aged, vdd, temp, code, f"aged_{vdd:g}_{temp:g}")
        print(f"| {vdd:g} | {temp:g} | {young:.1f} | {old:.1f} | {young - old:.1f} | {trim - old:.1f} |")

    # slope at the cold end of the low supply, where writability is lowest
    low = writability(corner, aged, 1.62, 0.0, code - SPAN, "slope_low")
    high = writability(corner, aged, 1.62, 0.0, code + SPAN, "slope_high")
    print(f"aged writability per code at 1.62 V, 0 C: {(high - low) / (2 * SPAN):.1f} mV")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/guard_band.py MARGINS_RUN_FOLDER CODE")
    try:
        sys.exit(main(sys.argv[1], int(sys.argv[2])))
    except SimulationError as error:
        sys.exit(f"guard_band: {error}")
