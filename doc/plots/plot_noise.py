"""Writes doc/plots/jitter_by_source.png from the run folder of one noise bench run.

The PNG is generated: rerun this script on a new noise run to renew it.
Usage: build/venv/bin/python doc/plots/plot_noise.py RUN_FOLDER LABEL
RUN_FOLDER holds jitter.csv and summary.csv, LABEL names the run in the title.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "jitter_by_source.png"
SOURCES = {"thermal": "tab:blue", "flicker": "tab:orange", "shot": "tab:green"}


def read_rows(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py RUN_FOLDER LABEL")
    folder, label = Path(sys.argv[1]), sys.argv[2]
    kinds = read_rows(folder / "jitter.csv")
    summary = read_rows(folder / "summary.csv")[0]

    # Powers add, so every bar is drawn in ps squared and split by source.
    figure, axes = plt.subplots(figsize=(7, 4), dpi=90)
    names = [f"{row['kind']} (x{row['count']})" for row in kinds]
    left = [0.0] * len(kinds)
    for source, colour in SOURCES.items():
        power = [float(row[f"{source}_ps"]) ** 2 for row in kinds]
        axes.barh(names, power, left=left, color=colour, label=source)
        left = [start + value for start, value in zip(left, power)]
    axes.set_xlim(0, 1.08 * max(left))
    axes.invert_yaxis()
    axes.set_xlabel("jitter squared of all gates of the kind (ps$^2$)")
    axes.legend(fontsize=8, loc="lower right")
    total = float(summary["rj_rms_ps"])
    axes.set_title(f"Random jitter by source, {total:.2f} ps rms on the {summary['edge']} edge, ss\n"
                   f"estimate from the schematic (.noise at switching points)\nrun: {label}", fontsize=8)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
