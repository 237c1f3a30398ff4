import argparse
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from run_label import COMMIT, sign

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "fine_steps.png"
CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
CODES = 17
DELAY = re.compile(r"^d(\d+)\s*=\s*([-+0-9.eE]+)(\s|$)")


class StepsError(Exception):
    pass


def read_delays(log):
    """Added delay in ps of fine codes 0 to 16 against code 0, from one fine bench log."""
    if not log.exists():
        raise StepsError(f"no log {log}")
    delays = {}
    for line in log.read_text(errors="replace").splitlines():
        found = DELAY.match(line)
        if found:
            delays[int(found.group(1))] = float(found.group(2))
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise StepsError(f"{log} has no delay for codes {missing}")
    return [(delays[code] - delays[0]) * 1e12 for code in range(CODES)]


def read_runs(folder):
    """Each corner's added delays from a signoff output folder (spec/fine/CORNER/run.log)."""
    return {corner: read_delays(folder / "spec" / "fine" / corner / "run.log") for corner in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws fine_steps.png from two signoff runs of the fine "
                                     "bench at tt, ss and ff, one on the schematic and one extracted.")
    parser.add_argument("--schematic", type=Path, required=True, help="signoff output folder, schematic")
    parser.add_argument("--extracted", type=Path, required=True, help="signoff output folder, extracted layout")
    parser.add_argument("--commit", required=True, help="commit both runs were made from")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    if not COMMIT.fullmatch(arguments.commit.strip()):
        parser.error(f"{arguments.commit!r} is not a commit hash")
    runs = {"schematic": read_runs(arguments.schematic), "extracted layout": read_runs(arguments.extracted)}

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90, sharey=True)
    for axes, (source, delays) in zip(panels, runs.items()):
        for corner, colour in CORNERS.items():
            step = delays[corner][-1] / (CODES - 1)
            axes.plot(range(CODES), delays[corner], "o-", markersize=3, color=colour,
                      label=f"{corner}, {step:.2f} ps a step")
        axes.set_title(f"fine section, {source}", fontsize=9)
        axes.set_xlabel("fine code")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="upper left")
        axes.tick_params(labelsize=8)
    panels[0].set_ylabel("added delay, CKIN to CKOUT rise (ps)")
    text = (f"fine bench, tt ss ff, schematic and extracted layout, runs of commit {arguments.commit.strip()}")
    sign(figure, text, "plot_fine_steps.py")
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return figure


if __name__ == "__main__":
    main()
