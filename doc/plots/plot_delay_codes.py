import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.blocks import FINE_CODES, FINE_ENTRY, FREQUENCY, STAGES  # noqa: E402
from run_label import LabelError, add_run_arguments, fine_netlist, given_commit, save  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "delay_codes.png"
CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FINE_WORDS = {"extracted": "extracted", "schematic": "from its schematic"}
LENGTHS = {"line_rise_s": STAGES, "line_fall_s": STAGES, "fine_rise_s": FINE_CODES, "fine_fall_s": FINE_CODES}


class DelayError(Exception):
    pass


def model_run(run, corner):
    return Path(run) / "deskew" / "spec" / "model" / corner


def read_blocks(run, corner):
    """The delay figures of one corner's blocks.json, each checked for its length and for finite values."""
    path = model_run(run, corner) / "blocks" / "blocks.json"
    if not path.is_file():
        raise DelayError(f"no {path}")
    try:
        blocks = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DelayError(f"{path} is not JSON: {error}") from None
    for name, length in LENGTHS.items():
        values = blocks.get(name)
        if not isinstance(values, list) or len(values) != length:
            raise DelayError(f"{path}: {name} does not hold {length} values")
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise DelayError(f"{path}: {name} holds a value that is not a finite number")
    for name in ("vdd", "temp"):
        if not isinstance(blocks.get(name), (int, float)):
            raise DelayError(f"{path}: no {name}")
    return blocks


def netlists(run):
    """How the fine section was simulated at every corner, which must be the same everywhere."""
    found = set()
    for corner in CORNERS:
        held = fine_netlist(model_run(run, corner))
        if held is None:
            raise DelayError(f"the model bench at {corner} held no dsk_fine")
        found.add(held)
    if len(found) != 1:
        raise DelayError(f"the fine section was simulated from {' and '.join(sorted(found))} at different corners")
    return found.pop()


def coarse_step(line):
    """Mean step over codes 8 to 56, the model's TDC unit."""
    middle = line[8:56]
    return (middle[-1] - middle[0]) / (len(middle) - 1)


def draw(runs, fine_source):
    figure, (coarse_axes, fine_axes) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=90)
    for corner, blocks in runs.items():
        colour = CORNERS[corner]
        condition = f"{corner}, {blocks['vdd']:.3g} V, {blocks['temp']:g} C"
        rise = [value * 1e9 for value in blocks["line_rise_s"]]
        fall = [value * 1e9 for value in blocks["line_fall_s"]]
        coarse_axes.plot(range(STAGES), rise, "-", color=colour,
                         label=f"{condition}, {coarse_step(blocks['line_rise_s']) * 1e12:.1f} ps a step")
        coarse_axes.plot(range(STAGES), fall, ":", color=colour, linewidth=1)

        rise = [value * 1e12 for value in blocks["fine_rise_s"]]
        fall = [value * 1e12 for value in blocks["fine_fall_s"]]
        fine_axes.plot(range(FINE_CODES), rise, "o-", color=colour, markersize=3,
                       label=f"{corner}, {rise[-1] / (FINE_CODES - 1):.2f} ps a step, "
                             f"{blocks['fine_rise_s'][-1] / coarse_step(blocks['line_rise_s']):.2f} coarse steps")
        fine_axes.plot(range(FINE_CODES), fall, ":", color=colour, linewidth=1)

    coarse_axes.set_title("coarse line, schematic, at fine code 0", fontsize=9)
    coarse_axes.set_xlabel("coarse code")
    coarse_axes.set_ylabel("cki to fout (ns), rise solid, fall dotted", fontsize=8)
    coarse_axes.set_xlim(0, STAGES - 1)
    fine_axes.set_title(f"fine section, {fine_source}, at coarse code {FINE_ENTRY}", fontsize=9)
    fine_axes.set_xlabel("fine code")
    fine_axes.set_ylabel("added to fine 0 (ps), rise solid, fall dotted", fontsize=8)
    fine_axes.set_xlim(0, FINE_CODES - 1)
    for axes in (coarse_axes, fine_axes):
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
        axes.tick_params(labelsize=8)
    figure.suptitle(f"Delay against code, block runs of the model bench at {FREQUENCY / 1e6:g} MHz", fontsize=9)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws delay_codes.png from the blocks.json of the model bench "
                                     "at tt, ss and ff in a signoff run folder (RUN/deskew/spec/model/CORNER).")
    add_run_arguments(parser, OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        commit = given_commit(arguments)
        runs = {corner: read_blocks(arguments.run, corner) for corner in CORNERS}
        fine_source = netlists(arguments.run)
    except (LabelError, DelayError) as error:
        parser.error(str(error))

    figure = draw(runs, "extracted layout" if fine_source == "extracted" else "schematic")
    text = (f"model bench block runs, tt ss ff, fine section {FINE_WORDS[fine_source]}, other blocks from their "
            f"schematics, signoff run of commit {commit}")
    save(figure, text, "plot_delay_codes.py", arguments.output)
    return figure


if __name__ == "__main__":
    main()
