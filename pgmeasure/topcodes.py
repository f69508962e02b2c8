import argparse
import csv
import math
import sys
from pathlib import Path

from .regulator import loaded_vwl, nominal_underdrive
from .spice import Corner, SimulationError, emit

BENCH = "top_codes"
CODES = (28, 29, 30, 31)
# the corner's own staircase runs through two codes that share the top segment's
# bypass with the top codes and sit well inside the loop's range
REFERENCE_CODES = (16, 20)
FIELDS = ["corner", "process", "temp_c", "vdd_v", "code", "vwl_v", "underdrive_mv", "staircase_mv",
          "error_mv", "step_mv", "nominal_mv"]


def underdrive(name, vdd, values, code):
    if code not in values:
        raise SimulationError(f"{name}: no vwl for code {code}")
    vwl = values[code]
    if not (math.isfinite(vwl) and 0 < vwl < vdd):
        raise SimulationError(f"{name}: vwl {vwl!r} at code {code} is outside 0 to {vdd:g} V")
    return vdd - vwl


def code_rows(name, process, vdd, temp, vref, values):
    """One row a top code: vwl, its underdrive, and its error against the staircase that
    the reference codes of the same corner give, whose step is the corner's own code step."""
    low, high = REFERENCE_CODES
    step = (underdrive(name, vdd, values, low) - underdrive(name, vdd, values, high)) / (high - low)
    if not step > 0:
        raise SimulationError(f"{name}: the underdrive does not fall from code {low} to code {high}")
    rows = []
    for code in CODES:
        measured = underdrive(name, vdd, values, code)
        staircase = underdrive(name, vdd, values, high) - (code - high) * step
        rows.append({"corner": name, "process": process, "temp_c": temp, "vdd_v": vdd, "code": code,
                     "vwl_v": values[code], "underdrive_mv": measured * 1e3, "staircase_mv": staircase * 1e3,
                     "error_mv": (measured - staircase) * 1e3, "step_mv": step * 1e3,
                     "nominal_mv": nominal_underdrive(code, vref) * 1e3})
    return rows


def off_step(rows):
    """Rows whose underdrive sits more than half a code step off the corner's staircase."""
    return [row for row in rows if abs(row["error_mv"]) > row["step_mv"] / 2]


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise SimulationError(f"{path}: columns {reader.fieldnames} are not {FIELDS}")
        for line in reader:
            try:
                row = {key: float(line[key]) for key in FIELDS[2:]}
            except (TypeError, ValueError):
                raise SimulationError(f"{path}: garbled row {line}") from None
            if not all(math.isfinite(value) for value in row.values()):
                raise SimulationError(f"{path}: a value is not finite in {line}")
            row.update(corner=line["corner"], process=line["process"], code=int(row["code"]))
            rows.append(row)
    return rows


def collect(folder, corners):
    """Every corner's rows from the per-corner files of a signoff run, each corner exactly once."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.rglob(f"{BENCH}.csv")):
        if path.parent == folder:
            continue
        for row in read_rows(path):
            found.setdefault(row["corner"], {})
            if row["code"] in found[row["corner"]]:
                raise SimulationError(f"{row['corner']} code {row['code']} appears twice under {folder}")
            found[row["corner"]][row["code"]] = row
    rows = []
    for corner in corners:
        codes = found.get(corner, {})
        missing = [code for code in CODES if code not in codes]
        if missing:
            raise SimulationError(f"{corner}: no result for codes {missing} under {folder}")
        rows += [codes[code] for code in CODES]
    return rows


def table(rows):
    lines = ["| corner | code | vwl (V) | underdrive (mV) | staircase (mV) | error (mV) | step (mV) | nominal (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['code']} | {row['vwl_v']:.4f} | {row['underdrive_mv']:.1f} | "
                     f"{row['staircase_mv']:.1f} | {row['error_mv']:+.1f} | {row['step_mv']:.2f} | "
                     f"{row['nominal_mv']:.1f} |")
    wrong = off_step(rows)
    if wrong:
        lines += ["", "off their step by more than half a step:"]
        lines += [f"- {row['corner']} code {row['code']}: {row['underdrive_mv']:.1f} mV against "
                  f"{row['staircase_mv']:.1f} mV" for row in wrong]
    else:
        lines += ["", "every code is within half a step of its corner's staircase"]
    return "\n".join(lines) + "\n"


def measure(corner):
    values = loaded_vwl(corner, REFERENCE_CODES + CODES, corner.vdd, corner.temp, corner.workdir, name=BENCH)
    rows = code_rows(corner.name, corner.process, corner.vdd, corner.temp, corner.params["vref"], values)
    write_rows(Path(corner.workdir) / f"{BENCH}.csv", rows)
    for row in rows:
        emit(BENCH, f"vwl_code{row['code']}_v", row["vwl_v"])
        emit(BENCH, f"underdrive_code{row['code']}_mv", row["underdrive_mv"])
        emit(BENCH, f"error_code{row['code']}_mv", row["error_mv"])
    emit(BENCH, "worst_error_mv", max((row["error_mv"] for row in rows), key=abs))
    emit(BENCH, "codes_off_step", len(off_step(rows)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="vwl of the top codes under word-line pulses")
    parser.add_argument("--table", metavar="FOLDER", help="print the table of a finished run in FOLDER")
    parser.add_argument("--corners", help="the run's corners, with commas between them")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            if not arguments.corners:
                raise SimulationError("--table needs --corners")
            rows = collect(arguments.table, arguments.corners.split(","))
            write_rows(Path(arguments.table) / f"{BENCH}.csv", rows)
            print(table(rows), end="")
        else:
            measure(Corner())
    except (SimulationError, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
