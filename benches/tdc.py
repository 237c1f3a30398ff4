import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (TDC_CODES, TDC_PHASE_STEPS, MeasureError, edge_times, logic_bits, print_figure,
                     read_wrdata, tdc_code)

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REGISTERS = ROOT / "rtl" / "dll_regs.sv"
CODES = TDC_CODES
PERIOD = 1 / 300e6
FAST_PERIOD = 1 / 600e6
PARTS = 2                         # decks run side by side

# PASSES
NEAR_ZERO = 0.05e-9               # too soon for the first snapshot, so the next stop edge is taken
FIRST_TAKEN = 0.45e-9             # clear of the start-to-stop race at every corner
MIN_SPACING = 0.5e-9              # between the two stop edges of one pass
ARM_LEAD = 0.2e-9                 # arm rise to the start edge that samples it
START_GAP = 0.5e-9                # that edge to the start edge that starts the ring
READ_DELAY = 0.75e-9              # last stop edge to the reading, 0.6 ns needed at ss
ARM_LOW = 0.4e-9                  # 0.2 ns left the sequence flops set at ss
EDGE = 50e-12
STOP_WIDTH = 0.25e-9
OUTPUT_LOAD = "3f"                # logic input pin and wire estimate

# COUNT SWEEP
# The ph_8 snapshot latch takes the new level only when its gate falls well after its inner node
# has crossed, because the keeper follows the slow output: about 0.4 to 0.8 coarse steps later on
# a rising tap 8 edge and 0.2 to 0.4 on a falling one over tt, ss and ff. The sweep starts on both
# sides of the usual value and widens where it has not crossed the change.
LATCH_LEAD = {"rise": 0.55, "fall": 0.29}
SWEEP_STEP = 0.2                  # between stop edges of one sweep, in coarse steps
SWEEP_ROUNDS = 4

# STEP CHAIN
CHAIN = 8
# Both decks take the same largest time step, because a step of 100 ps stretched
# every gate delay by about 8% and the stretch differed between ring and chain.
STEP_MAX = "20p"

CNT = [[f"cnt{reading}_{bit}" for bit in range(4)] for reading in (1, 2)]
PH = [[f"ph{reading}_{stage}" for stage in range(9)] for reading in (1, 2)]
PROBES = ["start", "stop", "xdut.run", "xdut.g1", "xdut.g2", "xdut.tap8", "xdut.xph2_8.x"]


class BenchError(Exception):
    pass


# REGISTER DEFAULTS

def register_defaults(text):
    """Steps a turn and offset that TDCCFG holds after reset, read from the register block."""
    values = {}
    for name in ("tdc_turn", "tdc_offset"):
        found = re.findall(rf"^\s*{name}\s*<=\s*(-?)\s*\d+'s?d(\d+)\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"expected one reset value of {name} in the register block, found {len(found)}")
        sign, digits = found[0]
        values[name] = -int(digits) if sign else int(digits)
    if not 1 <= values["tdc_turn"] <= 31 or not -4 <= values["tdc_offset"] <= 3:
        raise MeasureError(f"TDCCFG reset values out of range: {values}")
    return values["tdc_turn"], values["tdc_offset"]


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


def schedule(passes):
    """Cycle windows and edge times, one arm pulse for each pass (its stop edges after the ring's start edge)."""
    cycles, starts, stops = [], [], []
    time = 0.3e-9
    for pass_stops in passes:
        if len(pass_stops) < 2 or any(later - earlier < MIN_SPACING - 1e-15
                                      for earlier, later in zip(pass_stops, pass_stops[1:])):
            raise BenchError(f"a pass needs two or more stop edges {MIN_SPACING * 1e9:g} ns apart, got {pass_stops}")
        arm_rise = time
        sample = arm_rise + ARM_LEAD
        begin = sample + START_GAP
        edges = [begin + stop for stop in pass_stops]
        read = edges[-1] + READ_DELAY
        arm_fall = read + 0.05e-9
        cycles.append({"window": (arm_rise, arm_fall), "read": read})

        # The start clock runs on after the ring starts, as fb does.
        starts.append(sample)
        start = begin
        while start < arm_fall:
            starts.append(start)
            start += PERIOD
        stops += edges
        time = arm_fall + ARM_LOW

    widths = [min(STOP_WIDTH, (later - earlier) / 2) for earlier, later in zip(stops, stops[1:])] + [STOP_WIDTH]
    end = max(time, stops[-1] + STOP_WIDTH + 0.1e-9, starts[-1] + START_GAP / 2 + 0.1e-9)
    return cycles, [(start, START_GAP / 2) for start in starts], list(zip(stops, widths)), end


def tdc_deck(passes, vdd, data):
    cycles, starts, stops, end = schedule(passes)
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
        "* KLU finds the operating point in a few hundred iterations where the default solver takes",
        "* about two thousand (17 s of CPU a deck at tt). The transient takes the same steps.",
        ".option klu",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* CLOCKS THROUGH KIT BUFFERS",
        f"vstart start_source 0 {pwl(pulse_train(starts, vdd, end))}",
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
        "rusage all",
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
        f"tran {STEP_MAX} 6.3n 0 {STEP_MAX}",
        f"wrdata {data} v(c2) v(c{CHAIN - 2})",
        "rusage all",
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


def snapshots(waves, cycles, vdd):
    """Output levels, measured interval and snapshot delay of both snapshots of every pass."""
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
            levels = [sample(waves, f"v({name})", cycle["read"]) for name in CNT[reading] + PH[reading]]
            found.append({"reading": reading + 1, "began": began, "close": close, "levels": levels,
                          "interval": used - began, "snapshot_delay": close - used})
    return found


def decode(levels, vdd):
    """Count and ring code of one snapshot. An undecided bit or a phase that is no thermometer code raises."""
    bits = logic_bits(levels, vdd)
    count = sum(bit << index for index, bit in enumerate(bits[:4]))
    return count, tdc_code(bits[4:])


def ring_edges(waves, began, end, vdd):
    """Tap 8 edges after the ring's start edge, with the readings just before and just after each."""
    t = waves["time"]
    tap = waves["v(xdut.tap8)"]
    edges = []
    for kind in ("fall", "rise"):
        try:
            edges += [(time, kind) for time in edge_times(t, tap, vdd, kind)]
        except MeasureError:
            pass
    edges = sorted((time, kind) for time, kind in edges if began < time < end)
    if not edges:
        raise MeasureError("the ring's tap 8 never switched")

    found = []
    for index, (time, kind) in enumerate(edges):
        if kind != ("fall" if index % 2 == 0 else "rise"):
            raise MeasureError(f"tap 8 edge {index} at {time:.6g} s is a {kind}, the ring lost its order")
        turns = index // 2
        if kind == "fall":
            before, after = (turns, CODES // 2 - 1), (turns, CODES // 2)
        else:
            before, after = (turns, CODES - 1), (turns + 1, 0)

        # An edge just before the second snapshot closes may never reach the latch's inner node.
        try:
            inner = edge_times(t, waves["v(xdut.xph2_8.x)"], vdd, "rise" if kind == "fall" else "fall")
        except MeasureError:
            inner = np.array([])
        inner = inner[(inner > time) & (inner < end)]
        found.append({"time": time - began, "kind": kind, "before": before, "after": after,
                      "inner": float(inner[0]) - time if inner.size else None})
    return found


def sweep_groups(edges, delays, step):
    """(snapshot, edge index) of each tap 8 edge that a snapshot meets in the first period."""
    ranges = {1: (FIRST_TAKEN, PERIOD), 2: (FAST_PERIOD, PERIOD)}
    groups = []
    for snapshot in (1, 2):
        low, high = ranges[snapshot]
        for index, edge in enumerate(edges):
            if edge["time"] > PERIOD + step:
                continue
            if edge["inner"] is None:
                raise MeasureError(f"the second snapshot latch did not follow the tap 8 {edge['kind']} "
                                   f"{edge['time'] * 1e9:.4f} ns after the start edge")
            if low <= stop_time(edge, delays[snapshot - 1], step, aperture(edge, step)) <= high:
                groups.append((snapshot, index))
    if not any(group[0] == 1 for group in groups) or not any(group[0] == 2 for group in groups):
        raise MeasureError("no tap 8 edge inside the range of a snapshot, so nothing to sweep")
    return groups


def aperture(edge, step):
    """Expected gate fall of the ph_8 snapshot latch that just takes the new level, in steps after the edge."""
    return edge["inner"] / step + LATCH_LEAD[edge["kind"]]


def stop_time(edge, delay, step, point):
    """Stop edge after the ring's start edge that closes a snapshot a fraction of a step after a tap 8 edge."""
    return edge["time"] + point * step - delay


def sweep_passes(targets, fill):
    """Passes that carry every target, each second stop edge paired with a first one that leaves room."""
    firsts = sorted(((stop, group) for group, stops in targets.items() if group[0] == 1 for stop in stops),
                    key=lambda item: -item[0])
    seconds = sorted(((stop, group) for group, stops in targets.items() if group[0] == 2 for stop in stops),
                     key=lambda item: -item[0])
    fill = sorted(fill, reverse=True)
    passes = []
    for second in seconds:
        fits = [first for first in firsts if first[0] <= second[0] - MIN_SPACING]
        if fits:
            first = fits[0]
            firsts.remove(first)
        else:
            spare = [value for value in fill if value <= second[0] - MIN_SPACING]
            value = spare[0] if spare else max(FIRST_TAKEN, second[0] - MIN_SPACING)
            if spare:
                fill.remove(value)
            first = (value, None)
        passes.append({"stops": [first[0], second[0]], "groups": [first[1], second[1]]})
    for first in firsts:
        passes.append({"stops": [first[0], first[0] + MIN_SPACING], "groups": [first[1], None]})
    return passes


def widen(points, verdicts):
    """Sweep point past the side that a sweep has not reached yet, or none once it crossed its edge."""
    if "wrong" in verdicts or ("before" in verdicts and "after" in verdicts):
        return []
    if "after" in verdicts:
        return [min(points) - SWEEP_STEP]
    return [max(points) + SWEEP_STEP]


def split(passes, parts):
    """Passes shared out over the decks, longest first, for about equal run times."""
    decks = [[] for _ in range(parts)]
    loads = [0.0] * parts
    for item in sorted(passes, key=lambda item: -item["stops"][-1]):
        lightest = loads.index(min(loads))
        decks[lightest].append(item)
        loads[lightest] += item["stops"][-1] + ARM_LEAD + START_GAP + READ_DELAY + ARM_LOW
    return [deck for deck in decks if deck]


def classify(reading, group, edges, vdd):
    """'before', 'after', 'plain' for a reading outside the sweep, or 'wrong'."""
    try:
        value = decode(reading["levels"], vdd)
    except MeasureError:
        return "wrong"
    if group is None:
        return "plain"
    edge = edges[group[1]]
    if value == edge["before"]:
        return "before"
    if value == edge["after"]:
        return "after"
    return "wrong"


def change_error(entries, turn, offset, table):
    """Worst decode error that a stop edge between the closest readings on either side of a swept edge can
    give, taking each side's decoded value at the other side's interval."""
    sides = {}
    for entry in entries:
        if entry["verdict"] in ("before", "after"):
            sides.setdefault(entry["group"], {}).setdefault(entry["verdict"], []).append(entry)
    worst = None
    for group, found in sides.items():
        if "before" not in found or "after" not in found:
            continue
        before = max(found["before"], key=lambda entry: entry["target"])
        after = min(found["after"], key=lambda entry: entry["target"])
        for near, far in ((before, after), (after, before)):
            count, code = near["value"]
            error = abs(decode_errors([count], [table[code]], [far["target"]], turn, offset)[0])
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no swept edge was read on both sides")
    return float(worst)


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


def decode_errors(counts, phases, targets, steps_per_turn, offset):
    """Error of each reading decoded with fixed constants, in steps."""
    counts = np.asarray(counts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if not (counts.size == phases.size == targets.size) or counts.size == 0:
        raise MeasureError("the decode needs readings with a count, a phase and a target each")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(phases)) and np.all(np.isfinite(targets))):
        raise MeasureError("the decode was given a value that is not finite")
    return steps_per_turn * counts + phases + offset - targets


# MAIN

def run_passes(folder, passes, vdd, name):
    """Snapshots of the given passes, run in decks side by side, each tagged with its sweep group."""
    decks, schedules = [], []
    for index, part in enumerate(split(passes, PARTS)):
        text, cycles = tdc_deck([item["stops"] for item in part], vdd, f"{name}_{index}.txt")
        decks.append((f"{name}_{index}", text))
        schedules.append((f"{name}_{index}", part, cycles))
    run_decks(folder, decks)
    found = []
    for deck, part, cycles in schedules:
        items = snapshots(read_waves(folder, deck), cycles, vdd)
        for pass_index, item in enumerate(part):
            for reading in (0, 1):
                entry = items[2 * pass_index + reading]
                entry["group"] = item["groups"][reading]
                found.append(entry)
    return found


def read_waves(folder, name):
    names = [f"v({probe})" for probe in PROBES] + [f"v({bit})" for bits in CNT + PH for bit in bits]
    return read_wrdata(folder / f"{name}.txt", names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--passes", nargs="*",
                        help="pairs of stop edges after the start edge in ns (first,second), in place of the sweep")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    turn, offset = register_defaults(REGISTERS.read_text())
    table = TDC_PHASE_STEPS

    # LOCATE THE RING EDGES
    # One pass whose first stop edge comes too soon to be taken, so the snapshots take the next two,
    # one and one and a half periods later.
    locate = [[NEAR_ZERO, NEAR_ZERO + PERIOD, NEAR_ZERO + 1.5 * PERIOD]]
    text, locate_cycles = tdc_deck(locate, vdd, "locate.txt")
    run_decks(folder, [("locate", text), ("step", step_deck(vdd, "step.txt"))])
    step = coarse_step(read_wrdata(folder / "step.txt", ["v(c2)", f"v(c{CHAIN - 2})"]), vdd, CHAIN - 4)
    waves = read_waves(folder, "locate")
    located = snapshots(waves, locate_cycles, vdd)
    edges = ring_edges(waves, located[0]["began"], located[1]["close"], vdd)
    delays = [item["snapshot_delay"] for item in located]

    found = [dict(item, group=None) for item in located]

    # HAND-PICKED PASSES
    if arguments.passes:
        try:
            pairs = [[float(value) * 1e-9 for value in text.split(",")] for text in arguments.passes]
        except ValueError:
            raise BenchError(f"passes must be pairs of numbers in ns, got {arguments.passes}") from None
        found += run_passes(folder, [{"stops": pair, "groups": [None, None]} for pair in pairs], vdd, "hand")

    # SWEEP
    else:
        groups = sweep_groups(edges, delays, step)
        points = {group: [aperture(edges[group[1]], step) + SWEEP_STEP * side for side in (-0.5, 0.5)]
                  for group in groups}
        swept = {group: [] for group in groups}
        verdicts = {group: [] for group in groups}
        fill = list(np.linspace(FIRST_TAKEN, PERIOD - NEAR_ZERO, 8))
        for round_index in range(SWEEP_ROUNDS):
            targets = {group: [stop_time(edges[group[1]], delays[group[0] - 1], step, point)
                               for point in points[group]] for group in groups if points[group]}
            if not targets:
                break
            entries = run_passes(folder, sweep_passes(targets, fill), vdd, f"sweep{round_index}")
            for entry in entries:
                entry["verdict"] = classify(entry, entry["group"], edges, vdd)
                if entry["group"] is not None:
                    verdicts[entry["group"]].append(entry["verdict"])
            found += entries
            for group in groups:
                swept[group] += points[group]
                points[group] = widen(swept[group], verdicts[group])

        # A sweep that did not cross its edge has tested nothing there.
        for group in groups:
            if widen(swept[group], verdicts[group]):
                edge = edges[group[1]]
                raise MeasureError(f"the sweep of snapshot {group[0]} across the tap 8 {edge['kind']} at "
                                   f"{edge['time'] * 1e9:.4f} ns read only {sorted(set(verdicts[group]))} "
                                   f"after {SWEEP_ROUNDS} rounds")

    for entry in found:
        entry.setdefault("verdict", classify(entry, entry["group"], edges, vdd))
        entry["value"] = None if entry["verdict"] == "wrong" else decode(entry["levels"], vdd)
        entry["target"] = entry["interval"] / step

    if arguments.passes:
        for entry in found[2:]:
            value = entry["value"] or ("-", "-")
            print(f"reading {entry['reading']} interval {entry['interval'] * 1e12:.1f} ps, "
                  f"{entry['target']:.3f} steps: count {value[0]} code {value[1]} "
                  f"snapshot delay {entry['snapshot_delay'] * 1e12:.1f} ps")
        return

    decoded = [entry for entry in found if entry["value"] is not None]
    counts = [entry["value"][0] for entry in decoded]
    phases = [table[entry["value"][1]] for entry in decoded]
    targets = [entry["target"] for entry in decoded]
    errors = decode_errors(counts, phases, targets, turn, offset)
    fitted_turn, fitted_offset, fitted_errors = fit_turn(counts, phases, targets)
    bound = change_error([entry for entry in found if entry["group"] is not None], turn, offset, table)

    with open(folder / "readings.txt", "w") as listing:
        listing.write("reading interval_ns count code phase target_steps error_steps fitted_error_steps "
                      "snapshot_delay_ps edge verdict\n")
        errors_by_entry = dict(zip(map(id, decoded), zip(errors, fitted_errors)))
        for entry in found:
            value = entry["value"] or ("-", "-")
            phase = "-" if entry["value"] is None else table[entry["value"][1]]
            error, fitted = errors_by_entry.get(id(entry), (float("nan"), float("nan")))
            edge = "-" if entry["group"] is None else f"{edges[entry['group'][1]]['time'] * 1e9:.4f}"
            listing.write(f"{entry['reading']} {entry['interval'] * 1e9:.4f} {value[0]} {value[1]} {phase} "
                          f"{entry['target']:.3f} {error:+.3f} {fitted:+.3f} "
                          f"{entry['snapshot_delay'] * 1e12:.1f} {edge} {entry['verdict']}\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    print_figure("error_steps", max(float(np.max(np.abs(errors))), bound))
    print_figure("sampled_error_steps", float(np.max(np.abs(errors))))
    print_figure("change_error_steps", bound)
    print_figure("bad_readings", sum(entry["verdict"] == "wrong" for entry in found))
    print_figure("swept_edges", len(verdicts))
    print_figure("readings", len(found))
    print_figure("register_steps_per_turn", turn)
    print_figure("register_offset_steps", offset)
    print_figure("fitted_error_steps", float(np.max(np.abs(fitted_errors))))
    print_figure("fitted_steps_per_turn", fitted_turn)
    print_figure("fitted_offset_steps", fitted_offset)
    print_figure("step_ps", step * 1e12)
    print_figure("snapshot_delay_ps", max(entry["snapshot_delay"] for entry in found) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
