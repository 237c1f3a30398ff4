import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from measure import edge_times, phase_errors  # noqa: E402
from run_label import LabelError, add_arguments, footer, sign  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "lock_transient.png"

COLOURS = {"late": "tab:red", "early": "tab:blue"}


def errors(folder, saved, vdd, origin_mark):
    """Error at every CKIN cycle against input cycles from a mark, and the mark times of the run."""
    period = 1 / loop.FREQUENCY
    text = (folder / "loop.log").read_text(errors="replace").replace("\r", "\n")
    waves = loop.saved(folder / "waves.txt", saved)
    found = loop.marks(text)
    reference = edge_times(waves["time"], waves["ckin"], vdd)
    leaf = edge_times(waves["time"], waves["leaf"], vdd)
    origin = loop.one_mark(found, origin_mark)
    keep = reference > origin - 4 * period
    return ((reference[keep] - origin) / period, phase_errors(reference[keep], leaf, period) * 1e12,
            found, origin)


def two_run(folder, vdd, source):
    period = 1 / loop.FREQUENCY
    figure, (settle_axes, start_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=110)
    for side, colour in COLOURS.items():
        cycles, values, found, origin = errors(folder / f"settle_{side}", loop.SETTLE_SAVED, vdd, "released")
        settle_axes.plot(cycles, values, ".-", color=colour, markersize=3, label=f"from the {side} side")
        start, end = loop.one_mark(found, "window_start"), loop.one_mark(found, "window_end")
        settle_axes.axvspan((start - origin) / period, (end - origin) / period, color=colour, alpha=0.08)

        cycles, values, found, origin = errors(folder / f"start_{side}", loop.SAVED, vdd, "counter_preset")
        start_axes.plot(cycles, values, ".-", color=colour, markersize=3, label=f"{side} side")
        if "lock_asserted" in found:
            lock = [time for time in found["lock_asserted"] if time > origin]
            if lock:
                start_axes.axvspan((lock[0] - origin) / period, (loop.one_mark(found, "done") - origin) / period,
                                   color=colour, alpha=0.08)

    settle_axes.set_title("settling runs, behavioural line", fontsize=9)
    settle_axes.set_xlabel("input cycles after the forced codes are released")
    start_axes.set_title("transistor runs, shaded in the logic's lock", fontsize=9)
    start_axes.set_xlabel("input cycles after the update counter preset")
    for axes in (settle_axes, start_axes):
        axes.axhline(0, color="black", linewidth=0.6)
        axes.set_ylabel("CKIN pin to leaf error (ps)")
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Lock from both sides, 600 MHz, dsk_fine from the {source}, every other block from its schematic",
                    fontsize=9)
    return figure


def full_loop(folder, vdd, source):
    period = 1 / loop.FREQUENCY
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    for side, colour in COLOURS.items():
        cycles, values, found, origin = errors(folder / f"preset_{side}", loop.SAVED, vdd, "released")
        axes.plot(cycles, values, ".-", color=colour, markersize=3, label=f"from the {side} side")
        start, end = loop.one_mark(found, "window_start"), loop.one_mark(found, "window_end")
        axes.axvspan((start - origin) / period, (end - origin) / period, color=colour, alpha=0.08)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("input cycles after the forced codes are released")
    axes.set_ylabel("CKIN pin to leaf error (ps)")
    axes.set_title(f"Lock from a forced offset, 600 MHz, dsk_fine from the {source}, every other block from its "
                   "schematic", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws lock_transient.png from one loop run folder, which "
                                     "holds settle_* and start_* (loop bench) or preset_* (make loop-full).")
    parser.add_argument("folder", type=Path)
    add_arguments(parser)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    two_runs = (arguments.folder / "start_late").is_dir()
    try:
        text = footer("loop bench" if two_runs else "make loop-full", arguments)
    except LabelError as error:
        parser.error(str(error))
    draw = two_run if two_runs else full_loop
    figure = draw(arguments.folder, arguments.vdd, arguments.source)
    sign(figure, text, "plot_loop.py")
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return figure


if __name__ == "__main__":
    main()
