import argparse
import csv
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from run_label import LabelError, add_arguments, footer, sign

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "jitter_by_source.png"
SOURCES = {"thermal": "tab:blue", "flicker": "tab:orange", "shot": "tab:green"}


def read_rows(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws jitter_by_source.png from one noise bench run folder, "
                                     "which holds jitter.csv and summary.csv.")
    parser.add_argument("folder", type=Path)
    add_arguments(parser)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        text = footer("noise bench", arguments)
    except LabelError as error:
        parser.error(str(error))
    kinds = read_rows(arguments.folder / "jitter.csv")
    summary = read_rows(arguments.folder / "summary.csv")[0]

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
    axes.set_title(f"Random jitter by source, {total:.2f} ps rms on the {summary['edge']} edge, "
                   f"{arguments.corner}\nestimate from the {arguments.source} (.noise at switching points)", fontsize=8)
    axes.tick_params(labelsize=8)
    sign(figure, text, "plot_noise.py")
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return figure


if __name__ == "__main__":
    main()
