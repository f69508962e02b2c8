import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pgmeasure.regulator import loaded_vwl  # noqa: E402
from pgmeasure.spice import Corner, SimulationError  # noqa: E402

SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
CODES = (0, 15, 31)


def corner_from(folder):
    """The typical corner of a finished signoff run folder, which holds header.spice and cells.spice."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text()
    params = dict(re.findall(r"^\.param\s+(vref|dvt_pd_aged|dvt_pu_aged)\s*=\s*(\S+)", header, re.MULTILINE))
    temp = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if temp is None or vdd is None or len(params) != 3:
        raise SimulationError(f"{folder}/header.spice lacks the supply, temperature or corner parameters")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": vdd.group(1),
           "SIGNOFF_TEMP": temp.group(1), "SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder / "vwl_vs_vdd")}
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in params.items()})
    return Corner(env)


def main(folder):
    corner = corner_from(folder)
    print("| vdd (V) | " + " | ".join(f"vwl at code {code} (V) | underdrive (mV)" for code in CODES) + " |")
    print("|---" * (1 + 2 * len(CODES)) + "|")
    for vdd in SUPPLIES:
        values = loaded_vwl(corner, CODES, vdd, corner.temp, corner.workdir, name=f"vwl_{vdd:.2f}")
        cells = [f"{values[code]:.4f} | {(vdd - values[code]) * 1e3:.1f}" for code in CODES]
        print(f"| {vdd:.2f} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/vwl_vs_vdd.py RUN_FOLDER")
    try:
        sys.exit(main(sys.argv[1]))
    except SimulationError as error:
        sys.exit(f"vwl_vs_vdd: {error}")
