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
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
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
    parser.add_argument("--beside-schematic", action="store_true",
                        help="draw the terms with the schematic fine section (jitter_schematic.csv) beside each bar")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        text = footer("noise bench", arguments)
    except LabelError as error:
        parser.error(str(error))
    runs = [("", "jitter.csv", "summary.csv")]
    if arguments.beside_schematic:
        runs.append(("schematic fine section", "jitter_schematic.csv", "summary_schematic.csv"))
    tables = [(label, read_rows(arguments.folder / kinds), read_rows(arguments.folder / summary)[0])
              for label, kinds, summary in runs]
    kinds = tables[0][1]
    if any([row["kind"] for row in rows] != [row["kind"] for row in kinds] for _, rows, _ in tables):
        raise SystemExit("the schematic table lists other gate kinds")

    # Powers add, so every bar is drawn in ps squared and split by source.
    height = 0.8 / len(tables)
    figure, axes = plt.subplots(figsize=(7, 4 + 1.5 * (len(tables) - 1)), dpi=90)
    widest = 0.0
    for place, (label, rows, _) in enumerate(tables):
        positions = [index + (place - (len(tables) - 1) / 2) * height for index in range(len(rows))]
        left = [0.0] * len(rows)
        for source, colour in SOURCES.items():
            power = [float(row[f"{source}_ps"]) ** 2 for row in rows]
            axes.barh(positions, power, height=height, left=left, color=colour, hatch="///" if place else None,
                      alpha=0.5 if place else 1.0, label=f"{source}, {label}" if label else source)
            left = [start + value for start, value in zip(left, power)]
        widest = max(widest, *left)
    axes.set_yticks(range(len(kinds)), [f"{row['kind']} (x{row['count']})" for row in kinds])
    axes.set_xlim(0, 1.08 * widest)
    axes.invert_yaxis()
    axes.set_xlabel("jitter squared of all gates of the kind (ps$^2$)")
    axes.legend(fontsize=7, loc="lower right")
    totals = "\n".join(f"{float(summary['rj_rms_ps']):.2f} ps rms on the {summary['edge']} edge"
                        + (f" with the {label} (hatched)" if label else "") for label, _, summary in tables)
    axes.set_title(f"Random jitter by source at {arguments.corner}, estimate from .noise at switching points\n"
                   f"dsk_fine from the {arguments.source}, every other block from its schematic\n{totals}",
                   fontsize=8)
    axes.tick_params(labelsize=8)
    sign(figure, text, "plot_noise.py")
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return figure


if __name__ == "__main__":
    main()
