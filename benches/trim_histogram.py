import argparse
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pgmeasure.regulator import TOP_CODE  # noqa: E402


def read_die(log):
    """Code and trim_fail printed by one die's code step."""
    text = Path(log).read_text()
    values = {}
    for name in ("code", "trim_fail"):
        hits = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(hits) != 1:
            raise ValueError(f"{log}: {len(hits)} values of {name}")
        values[name] = int(hits[0])
    if not 0 <= values["code"] <= TOP_CODE or values["trim_fail"] not in (0, 1):
        raise ValueError(f"{log}: code {values['code']} or trim_fail {values['trim_fail']} out of range")
    return values["code"], values["trim_fail"]


def read_corner(folder, corner, dies):
    """Every die of a corner, as (codes, trim_fail count); a missing die fails."""
    codes, fails = [], 0
    for die in range(1, dies + 1):
        log = Path(folder) / f"{corner}_sample_{die}" / "command.log"
        if not log.is_file():
            raise ValueError(f"die {die} of {corner} has no log at {log}")
        code, fail = read_die(log)
        codes.append(code)
        fails += fail
    return codes, fails


def histogram_table(results):
    """A markdown table of the dies at each code, one column a corner."""
    corners = list(results)
    counts = {corner: Counter(results[corner][0]) for corner in corners}
    used = sorted({code for corner in corners for code in counts[corner]})
    lines = ["| code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    lines += [f"| {code} | " + " | ".join(str(counts[corner][code]) for corner in corners) + " |"
              for code in used]
    lines.append("| trim_fail | " + " | ".join(str(results[corner][1]) for corner in corners) + " |")
    lines.append("| least code room | " + " | ".join(str(TOP_CODE - max(results[corner][0]))
                                                    for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="codes of the 100-die trims")
    parser.add_argument("folder", help="the bench folder, such as build/signoff/trim_dies/spec/code")
    parser.add_argument("--corners", default="fs,ss")
    parser.add_argument("--dies", type=int, default=100)
    args = parser.parse_args(argv)
    try:
        results = {corner: read_corner(args.folder, corner, args.dies) for corner in args.corners.split(",")}
    except ValueError as error:
        print(f"trim_histogram: {error}", file=sys.stderr)
        return 1
    print(histogram_table(results), end="")
    return 1 if any(fails for _, fails in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
