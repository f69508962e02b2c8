import os
import sys
from pathlib import Path

from .spice import ROOT, SimulationError, emit, read_values
from .verilog import MODEL_SOURCES, TRIM_SOURCES, run_icarus

BENCHES = ROOT / "benches/logic"


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        search = run_icarus(TRIM_SOURCES + MODEL_SOURCES + [BENCHES / "trim_bench.sv"],
                            "trim_bench", workdir, "trim_bench")
        print("".join(line + "\n" for line in search.splitlines() if line.startswith("case ")), end="")
        search_values = read_values(search, ["logic.cases", "logic.failures"])
        reset = run_icarus(TRIM_SOURCES + [BENCHES / "reset_bench.sv"], "reset_bench", workdir,
                           "reset_bench")
        reset_values = read_values(reset, ["logic.unknown_outputs"])
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if search_values["logic.cases"] < 1:
        print("logic: the bench ran no case", file=sys.stderr)
        return 1
    emit("logic", "failures", search_values["logic.failures"])
    emit("logic", "unknown_outputs", reset_values["logic.unknown_outputs"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
