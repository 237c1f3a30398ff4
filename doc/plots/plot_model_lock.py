import argparse
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402
from plot_delay_codes import CORNERS, FINE_WORDS, DelayError, model_run, netlists, read_blocks  # noqa: E402
from run_label import LabelError, add_run_arguments, given_commit, save  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "model_lock.png"
FOLDER = ROOT / "build" / "plots" / "model_lock"
LOCK_LIMIT = 200           # input cycles, lock_time_300 and lock_time_600
FIGURE = re.compile(r"^([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


class LockError(Exception):
    pass


def model_bench():
    """benches/model.py under another name, since the package model would hide it."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(run, corner):
    """The figures the model bench printed at a corner, from its command.log."""
    log = model_run(run, corner) / "command.log"
    if not log.is_file():
        raise LockError(f"no {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def corner_jobs(bench, run, corner):
    """The lock jobs of the model bench at one corner, made by its own jobs_for from the run's figures."""
    blocks = read_blocks(run, corner)
    figures = printed(run, corner)
    if "code_output_ps" not in figures:
        raise LockError(f"the model bench at {corner} printed no code_output_ps")
    blocks["code_output_s"] = figures["code_output_ps"] * 1e-12
    path = model_run(run, corner) / "ratios.json"
    try:
        ratios = {float(temp): values for temp, values in json.loads(path.read_text()).items()}
    except (OSError, ValueError) as error:
        raise LockError(f"no temperature ratios in {path}: {error}") from None
    jobs = [job for job in bench.jobs_for(bench.FREQUENCIES, blocks, ratios, blocks["temp"]) if job["kind"] == "lock"]
    for job in jobs:
        job["name"] = f"{corner}_{job['name']}"
    return jobs, figures


def check_against_run(result, figures, name):
    """The traced lock must be the run's own: same cycles to lock and the same codes."""
    for key, traced in (("lock_cycles", "lock_cycles"), ("lock_coarse", "end_coarse"), ("lock_fine", "end_fine")):
        wanted = figures.get(f"{key}_{name}")
        if wanted is None:
            raise LockError(f"the run printed no {key}_{name}")
        if result[traced] != wanted:
            raise LockError(f"{result['name']}: {traced} is {result[traced]} here and {wanted:g} in the run, "
                            f"so the model or the logic differs from the run's commit")


def trace(run, folder, corners=tuple(CORNERS)):
    bench = model_bench()
    jobs, printed_by = [], {}
    for corner in corners:
        found, figures = corner_jobs(bench, run, corner)
        jobs += found
        printed_by[corner] = figures
    results, _ = sim.run(folder, "lock_trace", jobs, name="lock_trace", paths=[Path(__file__).resolve().parent])
    traces = {}
    for job, result in zip(jobs, results):
        if "error" in result:
            raise LockError(f"{result['name']} failed: {result['error']}\n{result.get('trace', '')}")
        if result["lock_cycles"] is None:
            raise LockError(f"{result['name']} never locked (cal_error {result.get('cal_error')})")
        corner, name = result["name"].split("_", 1)
        check_against_run(result, printed_by[corner], name.removeprefix("lock_"))
        traces[(corner, job["frequency"])] = result
    return traces


def values(items, scale=1.0):
    return [math.nan if item is None else item * scale for item in items]


def draw(traces, limit):
    frequencies = sorted({frequency for _, frequency in traces})
    figure, panels = plt.subplots(4, len(frequencies), figsize=(9, 8), dpi=90, sharex="col",
                                  gridspec_kw={"height_ratios": (1.4, 1.4, 1, 1)})
    for column, frequency in enumerate(frequencies):
        error_axes, zoom_axes, coarse_axes, fine_axes = panels[:, column]
        end = 0
        for corner, colour in CORNERS.items():
            result = traces.get((corner, frequency))
            if result is None:
                continue
            cycles = result["cycles"]
            end = max(end, cycles[-1])
            errors = values(result["errors"], 1e12)
            label = (f"{corner}, lock at {result['lock_cycles']}, coarse {result['end_coarse']} "
                     f"fine {result['end_fine']}")
            falls = [cycle for cycle in result["lock_falls"] if cycle > result["lock_cycles"]]
            if falls:
                label += f", lock fell at {', '.join(map(str, falls))}"
            error_axes.plot(cycles, errors, ".-", color=colour, markersize=2, linewidth=0.7, label=label)
            zoom_axes.plot(cycles, errors, ".-", color=colour, markersize=2, linewidth=0.7)
            coarse_axes.step(cycles, values(result["coarse"]), where="post", color=colour, linewidth=1)
            fine_axes.step(cycles, values(result["fine"]), where="post", color=colour, linewidth=1)
            for axes in panels[:, column]:
                axes.axvline(result["lock_cycles"], color=colour, linestyle="--", linewidth=0.8)
        for axes in panels[:, column]:
            axes.axvline(limit, color="black", linestyle=":", linewidth=1)
            axes.grid(alpha=0.3)
            axes.tick_params(labelsize=8)
        half = 0.5e12 / frequency
        for axes in (error_axes, zoom_axes):
            axes.axhspan(-40, 40, color="grey", alpha=0.15)
        error_axes.set_ylim(-1.05 * half, 1.05 * half)
        zoom_axes.set_ylim(-60, 60)
        error_axes.set_title(f"{frequency / 1e6:g} MHz", fontsize=9)
        error_axes.legend(fontsize=7, loc="lower right")
        fine_axes.set_xlabel("CKIN cycles after the release of rst_n")
        fine_axes.set_xlim(0, end)
        fine_axes.set_ylim(-0.5, 16.5)
        if column == 0:
            error_axes.set_ylabel("leaf error against\nthe CKIN pin (ps)", fontsize=8)
            zoom_axes.set_ylabel("leaf error, near zero (ps)", fontsize=8)
            coarse_axes.set_ylabel("coarse code", fontsize=8)
            fine_axes.set_ylabel("fine code", fontsize=8)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws model_lock.png: the model bench's lock from reset at 300 and "
                                     "600 MHz, rerun from the blocks.json of tt, ss and ff in a signoff run folder.")
    add_run_arguments(parser, OUTPUT)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the model runs")
    arguments = parser.parse_args(argv)
    try:
        commit = given_commit(arguments)
        fine_source = netlists(arguments.run)
        traces = trace(arguments.run, arguments.folder.resolve())
    except (LabelError, DelayError, LockError, sim.SimulationError) as error:
        parser.error(str(error))

    figure = draw(traces, LOCK_LIMIT)
    figure.suptitle("Lock from reset in the loop model around dll_ctrl, the model bench's lock jobs\n"
                    f"lock dashed, the {LOCK_LIMIT}-cycle limit dotted, +-40 ps shaded", fontsize=9)
    text = (f"model, block figures of the model bench, fine section {FINE_WORDS[fine_source]}, tt ss ff, "
            f"signoff run of commit {commit}")
    save(figure, text, "plot_model_lock.py", arguments.output)
    return figure


if __name__ == "__main__":
    main()
