"""Writes doc/plots/lock_transient.png from the run folder of one loop bench run.

The PNG is generated: rerun this script on a new loop run to renew it.
Usage: build/venv/bin/python doc/plots/plot_loop.py RUN_FOLDER [LABEL]
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from measure import edge_times, phase_errors  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    label = sys.argv[2] if len(sys.argv) > 2 else folder.name
    vdd = 1.2
    period = 1 / loop.FREQUENCY

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    for name, colour in (("preset_late", "tab:red"), ("preset_early", "tab:blue")):
        text = (folder / name / "loop.log").read_text(errors="replace")
        waves = loop.saved(folder / name / "waves.txt", loop.SAVED)
        found = loop.marks(text)
        reference = edge_times(waves["time"], waves["ckin"], vdd)
        leaf = edge_times(waves["time"], waves["leaf"], vdd)
        errors = phase_errors(reference, leaf, period)
        released = loop.one_mark(found, "released")
        cycles = (reference - released) / period
        keep = cycles > -4
        axes.plot(cycles[keep], errors[keep] * 1e12, ".-", color=colour, markersize=3,
                  label=f"from {name.split('_')[1]} side")
        start, end = loop.one_mark(found, "window_start"), loop.one_mark(found, "window_end")
        axes.axvspan((start - released) / period, (end - released) / period, color=colour, alpha=0.08)

    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("input cycles after the forced codes are released")
    axes.set_ylabel("CKIN pin to leaf error (ps)")
    axes.set_title(f"Lock from a forced offset, 600 MHz, schematic ({label})", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "lock_transient.png")


if __name__ == "__main__":
    main()
