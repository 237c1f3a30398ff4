import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The package model must come ahead of this script's own folder, which holds model.py.
sys.path.insert(0, str(ROOT))
from model import blocks, sim, timing  # noqa: E402
from measure import MeasureError, print_figure  # noqa: E402

COLD, HOT = -40.0, 125.0
RAMP_TIME = 1e-3
FREQUENCIES = (300e6, 600e6)
SWEEP_POINTS = 21


class BenchError(Exception):
    pass


def jobs_for(frequencies, parameters, ratios, corner_temp):
    scaling = {str(temp): values for temp, values in ratios.items()}
    jobs = []
    for frequency in frequencies:
        name = f"{frequency / 1e6:g}mhz"
        common = {"frequency": frequency, "blocks": parameters, "ratios": scaling}
        jobs.append({"kind": "lock", "name": f"lock_{name}", "temp": corner_temp, **common})
        jobs.append({"kind": "ramp", "name": f"ramp_{name}", "from": COLD, "to": HOT, "duration": RAMP_TIME,
                     **common})
        jobs.append({"kind": "ramp", "name": f"back_{name}", "from": HOT, "to": COLD, "duration": RAMP_TIME,
                     **common})
    return jobs


def results_by_name(results):
    found = {}
    for result in results:
        if "error" in result:
            raise BenchError(f"model job {result['name']} failed: {result['error']}\n{result.get('trace', '')}")
        found[result["name"]] = result
    return found


def lock_figure(result):
    """Cycles to lock from reset; a run that never locks gives the cycles it ran, which fails the row."""
    if result["lock_cycles"] is None:
        print(f"{result['name']}: no lock within the run (cal_error {result.get('cal_error')})")
        return 4 * 1000
    return result["lock_cycles"]


def ramp_figure(result):
    """Losses of lock in a ramp; a loop that never locks before the ramp counts as one loss."""
    if result["losses"] is None:
        print(f"{result['name']}: {result.get('reason', 'no figure')}, counted as one loss")
        return 1
    return result["losses"]


def report(found, frequencies):
    for frequency in frequencies:
        name = f"{frequency / 1e6:g}mhz"
        lock, ramp, back = found[f"lock_{name}"], found[f"ramp_{name}"], found[f"back_{name}"]
        print_figure(f"lock_cycles_{name}", lock_figure(lock))
        print_figure(f"ramp_lock_losses_{name}", ramp_figure(ramp))
        print_figure(f"ramp_back_losses_{name}", ramp_figure(back))
        print_figure(f"lock_coarse_{name}", lock["coarse"])
        print_figure(f"lock_fine_{name}", lock["fine"])
        for label, result in (("ramp", ramp), ("back", back)):
            if result["losses"] is not None:
                print_figure(f"{label}_worst_error_ps_{name}", result["worst_error"] * 1e12)
                print_figure(f"{label}_coarse_codes_{name}", result["coarse_changes"])


def block_figures(parameters, ratios):
    line = np.asarray(parameters["line_rise_s"])
    print_figure("coarse_step_ps", float(np.mean(np.diff(line[8:56]))) * 1e12)
    print_figure("range_ns", (line[-1] - line[0]) * 1e9)
    print_figure("fine_span_steps", parameters["fine_rise_s"][-1] / float(np.mean(np.diff(line[8:56]))))
    print_figure("window_ps", parameters["window_s"] * 1e12)
    print_figure("centre_ps", parameters["centre_s"] * 1e12)
    print_figure("tdc_turn", parameters["tdc_turn"])
    print_figure("tdc_offset", parameters["tdc_offset"])
    for temp, values in sorted(ratios.items()):
        label = "cold" if temp < parameters["temp"] else "hot"
        print_figure(f"chain_ratio_{label}", values["chain"])
        print_figure(f"fine_ratio_{label}", values["fine"])
        print_figure(f"window_ratio_{label}", values["window"])
        print_figure(f"centre_shift_{label}_ps", values["centre_shift_s"] * 1e12)


def timing_figures(parameters, span):
    """Margins of the codes at the select latches at both ends of the range, and of the retime flops."""
    for frequency in FREQUENCIES:
        setup_side, hold_side = timing.code_margins(parameters["logic_clock_s"], parameters["pin_to_cki_s"], span,
                                                    parameters["select_setup_s"], parameters["select_hold_s"],
                                                    1 / frequency)
        name = f"{frequency / 1e6:g}mhz"
        print_figure(f"code_setup_side_{name}_ps", setup_side * 1e12)
        print_figure(f"code_hold_side_{name}_ps", hold_side * 1e12)
        print_figure(f"code_margin_{name}_ps", min(setup_side, hold_side) * 1e12)
    for name in ("select_setup", "select_hold", "fine_setup", "fine_hold", "logic_clock", "code_output"):
        print_figure(f"{name}_ps", parameters[f"{name}_s"] * 1e12)
    for name in ("detector_output", "retime_clock", "retime_setup", "retime_hold"):
        print_figure(f"{name}_ps", parameters[f"{name}_s"] * 1e12)
    print_figure("retime_margin_ps", retime_margin(parameters) * 1e12)


def retime_margin(parameters):
    """How long the detector's outputs stay put after the retime flops' hold time has passed."""
    return parameters["detector_output_s"] - parameters["retime_clock_s"] - parameters["retime_hold_s"]


def sweep(folder, parameters, ratios, table):
    frequencies = [float(value) for value in np.linspace(FREQUENCIES[0], FREQUENCIES[1], SWEEP_POINTS)]
    results, cpu = sim.run(folder / "sweep", "model.scenarios", jobs_for(frequencies, parameters, ratios,
                                                                       parameters["temp"]))
    found = results_by_name(results)
    rows = ["| MHz | lock cycles | coarse | fine | ramp -40 to 125 C | ramp 125 to -40 C |", "|---|---|---|---|---|---|"]
    worst = {"lock": 0, "ramp": 0}
    for frequency in frequencies:
        name = f"{frequency / 1e6:g}mhz"
        lock, ramp, back = found[f"lock_{name}"], found[f"ramp_{name}"], found[f"back_{name}"]
        cycles, losses = lock_figure(lock), (ramp_figure(ramp), ramp_figure(back))
        worst["lock"] = max(worst["lock"], cycles)
        worst["ramp"] = max(worst["ramp"], *losses)
        cells = [str(loss) if result["losses"] is not None else "no lock at the start"
                 for loss, result in zip(losses, (ramp, back))]
        start = str(cycles) if lock["lock_cycles"] is not None else f"no lock (cal_error {lock['cal_error']})"
        rows.append(f"| {frequency / 1e6:.0f} | {start} | {lock['coarse']} | {lock['fine']} | {cells[0]} | {cells[1]} |")
    Path(table).write_text("\n".join(rows) + "\n")
    report(found, FREQUENCIES)
    print_figure("sweep_points", len(frequencies))
    print_figure("sweep_worst_lock_cycles", worst["lock"])
    print_figure("sweep_worst_ramp_losses", worst["ramp"])
    print_figure("sweep_cpu_s", cpu)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", metavar="TABLE", help="sweep the frequency range and write a table here")
    parser.add_argument("--code-output", required=True, metavar="NS",
                        help="the logic's clock-to-output at the line's latches by corner, as ff=0.30,tt=0.55,ss=1.00")
    arguments = parser.parse_args()
    code_output = timing.clock_to_output(arguments.code_output, os.environ["SIGNOFF_CORNER"],
                                         os.environ.get("SIGNOFF_PROCESS"))
    span = timing.output_span(arguments.code_output)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    others = [temp for temp in (COLD, HOT) if abs(temp - corner_temp) > 1e-9]

    parameters, ratios = blocks.measure_with_scaling(folder / "blocks", vdd, None, others, jobs=2, retime_hold=True)
    (folder / "ratios.json").write_text(json.dumps({str(key): value for key, value in ratios.items()}, indent=1))
    parameters["code_output_s"] = code_output
    block_figures(parameters, ratios)
    timing_figures(parameters, span)

    if arguments.sweep:
        sweep(folder, parameters, ratios, arguments.sweep)
        return

    results, cpu = sim.run(folder / "logic", "model.scenarios",
                           jobs_for(FREQUENCIES, parameters, ratios, corner_temp))
    report(results_by_name(results), FREQUENCIES)
    for deck, seconds in sorted(blocks.CPU_SECONDS.items()):
        print_figure(f"cpu_{Path(deck).name}_s", seconds)
    print_figure("cpu_ngspice_s", sum(blocks.CPU_SECONDS.values()))
    print_figure("cpu_cocotb_s", cpu)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print_figure("cpu_total_s", sum(usage.ru_utime + usage.ru_stime for usage in used))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, blocks.BlockError, sim.SimulationError, timing.TimingError, KeyError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
