import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, edge_times, logic_bits, print_figure, read_wrdata, tdc_steps

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 1 / 300e6
INTERVALS = 20
NEAR_ZERO = 0.05e-9      # too soon for the first snapshot, so the next stop edge is taken
FIRST_TAKEN = 0.45e-9    # clear of the start-to-stop race at every corner
FULL_PERIOD = (2, 7, 12, 17)   # runs whose second stop edge is a whole period after the first
SHORT_SPACING = 0.5e-9
PARTS = 2                # decks run side by side
ARM_LEAD = 0.4e-9        # arm rise to the start edge that samples it
START_GAP = 1.2e-9       # that edge to the start edge that starts the ring
READ_DELAY = 0.5e-9      # spare stop edge to the reading
ARM_LOW = 0.4e-9
EDGE = 50e-12
CHAIN = 8                # stages in the step chain
OUTPUT_LOAD = "3f"       # logic input pin and wire estimate
# Both decks take the same largest time step, because a step of 100 ps stretched
# every gate delay by about 8% and the stretch differed between ring and chain.
STEP_MAX = "20p"
REGISTER_TURN = 17       # TDCCFG steps a turn and offset for the logic, whole numbers
REGISTER_OFFSET = 3

CNT = [[f"cnt{reading}_{bit}" for bit in range(4)] for reading in (1, 2)]
PH = [[f"ph{reading}_{stage}" for stage in range(1, 9)] for reading in (1, 2)]
PROBES = ["start", "stop", "xdut.run", "xdut.g1", "xdut.g2"]


class BenchError(Exception):
    pass


# STIMULUS

def pulse_train(pulses, vdd, end):
    points = [(0.0, 0.0)]
    for rise, width in sorted(pulses):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0.0)]
    points.append((end, 0.0))
    return points


def level_train(highs, vdd, end):
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((end, 0.0))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def schedule(runs):
    """Cycle windows and edge times, one arm pulse for each (interval, stop spacing) pair."""
    cycles, starts, stops = [], [], []
    time = 0.3e-9
    free = 0.0
    for interval, spacing in runs:
        arm_rise = time
        sample = arm_rise + ARM_LEAD
        begin = sample + START_GAP
        first = begin + interval
        # The stop edge a period before the first is real, and must be ignored. The spare
        # edge after the second serves a run whose first stop edge came too soon to count.
        cycle_stops = [first - PERIOD, first, first + spacing, first + 2 * spacing]
        cycle_starts = [sample, begin, begin + PERIOD, begin + 2 * PERIOD]
        read = cycle_stops[-1] + READ_DELAY
        arm_fall = read + 0.1e-9
        cycles.append({"window": (arm_rise, arm_fall), "read": read})
        starts += [start for start in cycle_starts if start + START_GAP / 2 + EDGE < arm_fall]
        stops += [(stop, spacing / 2) for stop in cycle_stops if stop > max(arm_rise, free + 0.1e-9)]
        free = stops[-1][0] + spacing / 2 + EDGE
        time = arm_fall + ARM_LOW
    time = max([time] + [stop + width + 0.1e-9 for stop, width in stops]
               + [start + START_GAP / 2 + 0.1e-9 for start in starts])
    return cycles, starts, stops, time


def tdc_deck(runs, vdd, data):
    cycles, starts, stops, end = schedule(runs)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    arm = level_train([cycle["window"] for cycle in cycles], vdd, end)
    outputs = [name for names in CNT + PH for name in names]
    lines = [
        "* cyclic TDC on start and stop intervals",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {pdk}{STDCELLS}",
        f".include {ROOT / 'spice' / 'dsk_tdc.sp'}",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* CLOCKS THROUGH KIT BUFFERS",
        f"vstart start_source 0 {pwl(pulse_train([(start, START_GAP / 2) for start in starts], vdd, end))}",
        f"vstop stop_source 0 {pwl(pulse_train(stops, vdd, end))}",
        "xstart start start_source vdd 0 sg13g2_buf_8",
        "xstop stop stop_source vdd 0 sg13g2_buf_8",
        f"varm arm 0 {pwl(arm)}",
        "",
        "xdut arm start stop " + " ".join(outputs) + " vdd 0 dsk_tdc",
        *[f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_MAX} {end:.6e} 0 {STEP_MAX}",
        f"wrdata {data} " + " ".join(f"v({name})" for name in PROBES + outputs),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cycles


def step_deck(vdd, data):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "* coarse step of a stage chain loaded like the line, tap and 1 fF wire estimate a node",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {pdk}{STDCELLS}",
        "",
        "vsupply vdd 0 {vdd}",
        f"vin source 0 pulse(0 {vdd:.4g} 0.3n {EDGE:.3g} {EDGE:.3g} 3n 6n)",
        "xdriver c0 source vdd 0 sg13g2_buf_8",
    ]
    for stage in range(1, CHAIN + 1):
        lines.append(f"xs{stage} 0 vdd 0 c{stage - 1} c{stage} vdd 0 dsk_stage")
        lines.append(f"xt{stage} c{stage} vdd 0 dsk_path_tap")
        lines.append(f"cw{stage} c{stage} 0 1f")
    lines += [
        f"xend 0 vdd 0 c{CHAIN} cend vdd 0 dsk_stage",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_MAX} 12.3n 0 {STEP_MAX}",
        f"wrdata {data} v(c2) v(c{CHAIN - 2})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def run_decks(folder, decks):
    for name, text in decks:
        (folder / f"{name}.sp").write_text(text)
    for first in range(0, len(decks), PARTS):
        run_batch(folder, decks[first:first + PARTS])


def run_batch(folder, decks):
    running = []
    for name, text in decks:
        log = open(folder / f"{name}.log", "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    for name, log, process in running:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        for pattern in (r"^\s*Error", r"^\s*ERROR", r"Timestep too small", r"simulation\(s\) aborted"):
            found = re.search(pattern, text, re.MULTILINE)
            if found:
                raise BenchError(f"ngspice failed in {name}: {text[found.start():found.start() + 200]!r}")
        if process.returncode:
            raise BenchError(f"ngspice exited with {process.returncode} in {name}")


# MEASUREMENT

def last_before(times, limit, what):
    earlier = times[times < limit]
    if earlier.size == 0:
        raise MeasureError(f"no {what} edge before {limit:.6g} s")
    return float(earlier[-1])


def first_inside(times, window, what):
    inside = times[(times > window[0]) & (times < window[1])]
    if inside.size == 0:
        raise MeasureError(f"no {what} edge between {window[0]:.6g} and {window[1]:.6g} s")
    return float(inside[0])


def sample(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


def readings(waves, cycles, vdd):
    """Raw count, phase bits and the measured interval of every snapshot."""
    t = waves["time"]
    start = edge_times(t, waves["v(start)"], vdd, "rise")
    stop = edge_times(t, waves["v(stop)"], vdd, "rise")
    run = edge_times(t, waves["v(xdut.run)"], vdd, "rise")
    closes = [edge_times(t, waves[f"v(xdut.g{reading})"], vdd, "fall") for reading in (1, 2)]
    found = []
    for cycle in cycles:
        began = last_before(start, first_inside(run, cycle["window"], "run"), "start")
        for reading in (0, 1):
            close = first_inside(closes[reading], cycle["window"], f"snapshot {reading + 1}")
            used = last_before(stop, close, "stop")
            bits = logic_bits([sample(waves, f"v({name})", cycle["read"]) for name in CNT[reading]], vdd)
            phase = logic_bits([sample(waves, f"v({name})", cycle["read"]) for name in PH[reading]], vdd)
            count = sum(bit << index for index, bit in enumerate(bits))
            found.append({"reading": reading + 1, "count": count, "phase": phase,
                          "interval": used - began, "snapshot_delay": close - used})
    return found


def coarse_step(waves, vdd, stages):
    t = waves["time"]
    delays = []
    for edge in ("rise", "fall"):
        first = edge_times(t, waves["v(c2)"], vdd, edge)
        last = edge_times(t, waves[f"v(c{2 + stages})"], vdd, edge)
        for time in first:
            later = last[last > time]
            if later.size:
                delays.append(later[0] - time)
    if len(delays) < 2:
        raise MeasureError("the step chain gave no whole edge")
    return float(np.mean(delays)) / stages


def fit_turn(counts, phases, targets, resolution=1e-4):
    """Steps a turn and offset that minimise the worst error of P x count + phase + offset."""
    counts = np.asarray(counts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if not (counts.size == phases.size == targets.size) or counts.size < 3:
        raise MeasureError("the fit needs at least three readings with a count, a phase and a target each")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(phases)) and np.all(np.isfinite(targets))):
        raise MeasureError("the fit was given a value that is not finite")
    if np.ptp(counts) == 0:
        raise MeasureError("the fit needs readings of more than one count")

    candidates = np.arange(14.0, 20.0 + resolution / 2, resolution)
    residues = targets[None, :] - phases[None, :] - candidates[:, None] * counts[None, :]
    spans = residues.max(axis=1) - residues.min(axis=1)
    best = int(np.argmin(spans))
    if best in (0, candidates.size - 1):
        raise MeasureError(f"the fitted steps a turn sit at the search limit {candidates[best]:g}")
    steps_per_turn = float(candidates[best])
    offset = float((residues[best].max() + residues[best].min()) / 2)
    errors = steps_per_turn * counts + phases + offset - targets
    return steps_per_turn, offset, errors


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--intervals", type=float, nargs="*",
                        help="stop edges after the start edge in ns, in place of the default sweep")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.intervals:
        runs = [(value * 1e-9, SHORT_SPACING) for value in arguments.intervals]
    else:
        # Only a few runs wait a whole period for the second snapshot, because the ring's
        # run time sets the bench's cost. The others take it 0.5 ns after the first.
        intervals = [NEAR_ZERO] + list(np.linspace(FIRST_TAKEN, PERIOD - NEAR_ZERO, INTERVALS - 1))
        runs = [(interval, PERIOD if index in FULL_PERIOD else SHORT_SPACING)
                for index, interval in enumerate(intervals)]

    parts = [runs[index::PARTS] for index in range(PARTS)]
    decks, schedules = [], []
    for index, part in enumerate(parts):
        if part:
            text, cycles = tdc_deck(part, vdd, f"tdc{index}.txt")
            decks.append((f"tdc{index}", text))
            schedules.append((f"tdc{index}", cycles))
    decks.append(("step", step_deck(vdd, "step.txt")))
    run_decks(folder, decks)

    step = coarse_step(read_wrdata(folder / "step.txt", ["v(c2)", f"v(c{CHAIN - 2})"]), vdd, CHAIN - 4)
    found = []
    for name, cycles in schedules:
        names = [f"v({probe})" for probe in PROBES] + [f"v({bit})" for bits in CNT + PH for bit in bits]
        found += readings(read_wrdata(folder / f"{name}.txt", names), cycles, vdd)

    raw = [tdc_steps(item["count"], item["phase"], steps_per_turn=0) for item in found]
    targets = [item["interval"] / step for item in found]
    if arguments.intervals:
        for item, phase, target in zip(found, raw, targets):
            print(f"reading {item['reading']} interval {item['interval'] * 1e12:.1f} ps, {target:.3f} steps: "
                  f"count {item['count']} phase {phase:.0f} snapshot delay {item['snapshot_delay'] * 1e12:.1f} ps")
        return
    steps_per_turn, offset, errors = fit_turn([item["count"] for item in found], raw, targets)

    with open(folder / "readings.txt", "w") as table:
        table.write("reading interval_ns count phase target_steps decoded_steps error_steps snapshot_delay_ps\n")
        for item, phase, target, error in zip(found, raw, targets, errors):
            table.write(f"{item['reading']} {item['interval'] * 1e9:.4f} {item['count']} {phase:.0f} "
                        f"{target:.3f} {target + error:.3f} {error:+.3f} {item['snapshot_delay'] * 1e12:.1f}\n")

    # Both snapshots of one run must differ by the spacing of the stop edges they took.
    firsts = [target + error for item, target, error in zip(found, targets, errors) if item["reading"] == 1]
    seconds = [target + error for item, target, error in zip(found, targets, errors) if item["reading"] == 2]
    spans = [(found[2 * index + 1]["interval"] - found[2 * index]["interval"]) / step
             for index in range(len(firsts))]
    period_errors = np.array(seconds) - np.array(firsts) - np.array(spans)

    held = [tdc_steps(item["count"], item["phase"], REGISTER_TURN, REGISTER_OFFSET) - target
            for item, target in zip(found, targets)]

    print_figure("error_steps", float(np.max(np.abs(errors))))
    print_figure("register_error_steps", float(np.max(np.abs(held))))
    print_figure("steps_per_turn", steps_per_turn)
    print_figure("offset_steps", offset)
    print_figure("step_ps", step * 1e12)
    print_figure("spacing_error_steps", float(np.max(np.abs(period_errors))))
    print_figure("snapshot_delay_ps", max(item["snapshot_delay"] for item in found) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
