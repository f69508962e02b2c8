"""Draws the datasheet's plots from the margins bench folder of a signoff run.

    python3 doc/plots/plot_main_curves.py build/signoff/passive_guard/spec/margins

It reads the typical corner's nominal run (tt) and its first mismatch sample
(tt_sample_1), and writes trim_tt.png and butterfly_tt.png beside itself.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def printed(folder, name):
    text = (folder / "command.log").read_text()
    hit = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if hit is None:
        raise SystemExit(f"{folder}/command.log has no {name}")
    return float(hit.group(1))


def trim_model(folder):
    """vwl of the 32 codes and the weak-write thresholds of one code step, in volts."""
    values = [int(line) for line in (folder / "code/trim_model.dat").read_text().split()]
    if len(values) != 32 + 2 + 2 * 256:
        raise SystemExit(f"{folder}/code/trim_model.dat holds {len(values)} values")
    vwl = [v * 1e-6 for v in values[:32]]
    thresholds = [v * 1e-6 for v in values[34:] if v < 9_000_000]
    return vwl, thresholds


def columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def plot_trim(sample):
    vwl, thresholds = trim_model(sample)
    code = int(printed(sample, "code"))
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    axis.plot(range(32), vwl, "o-", markersize=3, label="vwl under 20 MHz word-line pulses")
    for level in thresholds:
        axis.axhline(level, color="tab:red", alpha=0.04, linewidth=1)
    axis.axhline(max(thresholds), color="tab:red", linewidth=1,
                 label=f"weak-write thresholds of 512 cells (worst {max(thresholds):.3f} V)")
    axis.axvline(code, color="black", linestyle="--", linewidth=1, label=f"trimmed code {code}")
    axis.set_xlabel("code")
    axis.set_ylabel("vwl (V)")
    axis.set_title("Code step at tt, 1.62 V, 25 C, sample 1", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "trim_tt.png")


def plot_butterfly(nominal):
    qb_in, q_out = columns(nominal / "margins/left.txt")
    q_in, qb_out = columns(nominal / "margins/right.txt")
    snm = printed(nominal, "read_snm_mv")
    code = int(printed(nominal, "code"))
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    axis.plot(qb_in, q_out, label="q against qb")
    axis.plot(qb_out, q_in, label="qb against q")
    axis.set_xlabel("qb (V)")
    axis.set_ylabel("q (V)")
    axis.set_title(f"Aged read butterfly at tt, code {code}\nread SNM {snm:.0f} mV", fontsize=10)
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "butterfly_tt.png")


def main(folder):
    folder = Path(folder)
    plot_trim(folder / "tt_sample_1")
    plot_butterfly(folder / "tt")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_main_curves.py MARGINS_FOLDER")
    main(sys.argv[1])
