import argparse
import os
import re
import sys
from pathlib import Path

from .spice import ROOT, SimulationError

# the levels that stay standard cells in SPICE, not drawn
LEVELS = {"decoder": "cells/spice/decoder.sp", "wl_drivers": "cells/spice/wl_drivers.sp",
          "timing": "cells/spice/timing.sp", "io": "cells/spice/io.sp",
          "core glue": "cells/spice/passive_guard_core.sp"}
PREFIX = "sky130_fd_sc_hd__"


def cell_counts(netlist):
    """Standard cells instantiated on the instance lines of a netlist, by name."""
    counts = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].startswith(PREFIX):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def liberty_areas(liberty, names):
    """The area of each named cell in a Liberty file, in um2."""
    areas = {}
    for name in names:
        found = re.search(rf'cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{(.*?)\barea\s*:\s*([-+.\deE]+)\s*;',
                          liberty, re.DOTALL)
        # an area found past the next cell's head is that cell's
        if found is None or re.search(r"\bcell\s*\(", found.group(1)):
            raise SimulationError(f"no area of {name} in the Liberty file")
        areas[name] = float(found.group(2))
        if not areas[name] > 0:
            raise SimulationError(f"the area of {name} is not positive")
    return areas


def level_areas(levels, liberty):
    """Cell count and cell area of each level, in um2."""
    table = {}
    for level, text in levels.items():
        counts = cell_counts(text)
        if not counts:
            raise SimulationError(f"{level} instantiates no standard cell")
        areas = liberty_areas(liberty, counts)
        table[level] = (sum(counts.values()), sum(count * areas[name] for name, count in counts.items()))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell area of the levels that are not drawn")
    parser.add_argument("--liberty", default=os.environ.get("LIBERTY", ""))
    args = parser.parse_args(argv)
    try:
        liberty = Path(args.liberty)
        if not liberty.is_file():
            raise SimulationError(f"no Liberty file at {args.liberty!r}")
        levels = {}
        for level, path in LEVELS.items():
            if not (ROOT / path).is_file():
                raise SimulationError(f"missing netlist {path}")
            levels[level] = (ROOT / path).read_text()
        table = level_areas(levels, liberty.read_text())
    except SimulationError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("| level | cells | cell area (um2) |")
    print("|---|---|---|")
    for level, (count, area) in table.items():
        print(f"| {level} | {count} | {area:.1f} |")
    print(f"| total | {sum(c for c, a in table.values())} | {sum(a for c, a in table.values()):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
