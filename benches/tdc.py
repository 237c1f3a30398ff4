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
# A snapshot latch closed right at its aperture can take over 0.75 ns to settle at ss, and the
# logic reads the outputs four logic cycles after arming, so the bench reads well after that.
READ_DELAY = 1.5e-9               # last stop edge to the reading
ARM_LOW = 0.4e-9                  # 0.2 ns left the sequence flops set at ss
EDGE = 50e-12
STOP_WIDTH = 0.25e-9
OUTPUT_LOAD = "3f"                # logic input pin and wire estimate

# CODE SWEEP
# A snapshot latch takes the new level only when its gate falls well after its inner node has
# crossed, because the keeper follows the slow output. The ph_8 latch, whose output also drives
# the count select, needs about 0.4 to 0.8 coarse steps on a rising tap edge and 0.2 to 0.4 on a
# falling one over tt, ss and ff. The other phase latches need less, 0.0 to 0.2 on a falling edge
# at tt. The sweep starts on both sides of these leads and widens where it has not crossed the change.
LATCH_LEAD = {("rise", False): 0.55, ("fall", False): 0.1, ("rise", True): 0.55, ("fall", True): 0.29}
SWEEP_STEP = 0.2                  # between stop edges of one sweep, in coarse steps
SWEEP_ROUNDS = 6
NEIGHBOURS = 2                    # codes past an edge that a stop edge may still land on, such as code 9
REFINE_GAP = 0.06                 # narrowest split, in coarse steps

# Stop edges that each snapshot takes in service, after the ring's start edge. The first is the
# first ref edge clear of the start race, the second one period later at 600 to 300 MHz.
RANGES = {1: (FIRST_TAKEN, PERIOD), 2: (FAST_PERIOD, 2 * PERIOD)}
LOCATE_TAIL = 0.3e-9              # second locating stop edge past the end of the second range

# STEP CHAIN
CHAIN = 8
# Both decks take the same time step control. With the default trtol of 7 a step of 100 ps stretched
# every gate delay by about 8%, and 20 ps still left the coarse step 0.7% short of a run with
# trtol = 1, which agrees with itself at 40 and 100 ps within 0.03% of the step.
STEP_MAX = "40p"
TRUNCATION = ".option trtol=1"

CNT = [[f"cnt{reading}_{bit}" for bit in range(4)] for reading in (1, 2)]
PH = [[f"ph{reading}_{stage}" for stage in range(9)] for reading in (1, 2)]
TAPS = ["turnclk"] + [f"tap{stage}" for stage in range(1, 9)]     # sources of ph_0..ph_8
PROBES = ["start", "stop", "xdut.run", "xdut.g1", "xdut.g2"]
LOCATE_PROBES = PROBES + [f"xdut.{tap}" for tap in TAPS] + [f"xdut.xph2_{bit}.x" for bit in range(len(TAPS))]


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


def tdc_deck(passes, vdd, data, probes=PROBES):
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
        TRUNCATION,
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
        f"wrdata {data} " + " ".join(f"v({name})" for name in probes + outputs),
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
        TRUNCATION,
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
        order = [first_inside(closes[reading], cycle["window"], f"snapshot {reading + 1}") for reading in (0, 1)]
        if order[1] <= order[0]:
            raise MeasureError(f"the second snapshot closed before the first at {order[1]:.6g} s")
        for reading in (0, 1):
            close = order[reading]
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
    """Tap edges after the ring's start edge in ring order, with the readings just before and just after each."""
    t = waves["time"]
    missing = [tap for tap in TAPS if f"v(xdut.{tap})" not in waves or f"v(xdut.xph2_{TAPS.index(tap)}.x)" not in waves]
    if missing:
        raise MeasureError(f"no waves of {', '.join(missing)} or of their snapshot latches")
    edges = []
    for bit, tap in enumerate(TAPS):
        for kind in ("fall", "rise"):
            try:
                times = edge_times(t, waves[f"v(xdut.{tap})"], vdd, kind)
            except MeasureError:
                continue
            edges += [(time, bit, kind) for time in times if began < time < end]
    edges.sort()
    if not edges:
        raise MeasureError("the ring's taps never switched")

    found = []
    for index, (time, bit, kind) in enumerate(edges):
        expected = (index % len(TAPS), "fall" if (index // len(TAPS)) % 2 == 0 else "rise")
        if (bit, kind) != expected:
            raise MeasureError(f"ring edge {index} at {time:.6g} s is a {kind} of ph_{bit} where a {expected[1]} "
                               f"of ph_{expected[0]} was due, the ring lost its order")
        before = (index // CODES, index % CODES)
        after = ((index + 1) // CODES, (index + 1) % CODES)

        # An edge just before the second snapshot closes may never reach the latch's inner node.
        try:
            inner = edge_times(t, waves[f"v(xdut.xph2_{bit}.x)"], vdd, "rise" if kind == "fall" else "fall")
        except MeasureError:
            inner = np.array([])
        inner = inner[(inner > time) & (inner < end)]
        found.append({"time": time - began, "bit": bit, "kind": kind, "before": before, "after": after,
                      "inner": float(inner[0]) - time if inner.size else None})
    return found


def sweep_groups(edges, delays, step):
    """(snapshot, edge index) of each tap edge that a snapshot meets over its range in service."""
    groups = []
    for snapshot in (1, 2):
        low, high = RANGES[snapshot]
        delay = delays[snapshot - 1]
        for index, edge in enumerate(edges):
            if not low - 2 * step <= edge["time"] - delay <= high + step:
                continue
            if edge["inner"] is None:
                raise MeasureError(f"the second snapshot latch did not follow the ph_{edge['bit']} {edge['kind']} "
                                   f"{edge['time'] * 1e9:.4f} ns after the start edge")
            if low <= stop_time(edge, delay, step, aperture(edge, step)) <= high:
                groups.append((snapshot, index))
    for snapshot in (1, 2):
        if not any(group[0] == snapshot for group in groups):
            raise MeasureError(f"no tap edge inside the range of snapshot {snapshot}, so nothing to sweep")
    return groups


def aperture(edge, step):
    """Expected gate fall of the ph_8 snapshot latch that just takes the new level, in steps after the edge."""
    return edge["inner"] / step + LATCH_LEAD[edge["kind"], edge["bit"] == len(TAPS) - 1]


def stop_time(edge, delay, step, point):
    """Stop edge after the ring's start edge that closes a snapshot a fraction of a step after a tap 8 edge."""
    return edge["time"] + point * step - delay


def sweep_passes(targets, fill):
    """Passes that carry every target, each second stop edge paired with a first one that leaves room.
    A target is (stop edge, sweep point) under its group."""
    firsts = sorted(((stop, point, group) for group, items in targets.items() if group[0] == 1
                     for stop, point in items), key=lambda item: -item[0])
    seconds = sorted(((stop, point, group) for group, items in targets.items() if group[0] == 2
                      for stop, point in items), key=lambda item: -item[0])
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
            first = (value, None, None)
        passes.append({"stops": [first[0], second[0]], "points": [first[1], second[1]],
                       "groups": [first[2], second[2]]})
    for first in firsts:
        passes.append({"stops": [first[0], first[0] + MIN_SPACING], "points": [first[1], None],
                       "groups": [first[2], None]})
    return passes


def next_points(history, split):
    """Sweep points of a group's next round from its (point, verdict) history: past the side not
    reached yet, midway between the closest readings on either side if the group is to be split,
    or none."""
    verdicts = [verdict for _, verdict in history]
    if "wrong" in verdicts:
        return []
    points = [point for point, _ in history]
    if "after" not in verdicts:
        return [max(points) + SWEEP_STEP]
    if "before" not in verdicts:
        return [min(points) - SWEEP_STEP]
    last_before = max(point for point, verdict in history if verdict == "before")
    first_after = min(point for point, verdict in history if verdict == "after")
    if split and first_after - last_before > REFINE_GAP:
        return [(last_before + first_after) / 2]
    return []


def worth_splitting(bounds, sampled):
    """Groups whose edge bound could set the figure: above the worst sampled error and within one
    sweep step of the largest bound."""
    if not bounds:
        return set()
    top = max(bounds.values())
    return {group for group, bound in bounds.items() if bound > sampled and bound >= top - SWEEP_STEP}


def crossed(history):
    verdicts = [verdict for _, verdict in history]
    return "wrong" in verdicts or ("before" in verdicts and "after" in verdicts)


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
    """'before' or 'after' for a swept reading on that side of its edge, up to NEIGHBOURS codes away,
    'plain' for a reading outside the sweep, or 'wrong'."""
    try:
        value = decode(reading["levels"], vdd)
    except MeasureError:
        return "wrong"
    if group is None:
        return "plain"
    edge = edges[group[1]]
    place = CODES * value[0] + value[1]
    before = CODES * edge["before"][0] + edge["before"][1]
    after = CODES * edge["after"][0] + edge["after"][1]
    if before - NEIGHBOURS <= place <= before:
        return "before"
    if after <= place <= after + NEIGHBOURS:
        return "after"
    return "wrong"


def edge_bounds(entries, turn, offset, table):
    """Worst decode error at each swept edge that a stop edge between the closest readings on either
    side can give, taking each side's decoded value at the other side's interval."""
    sides = {}
    for entry in entries:
        if entry["verdict"] in ("before", "after"):
            sides.setdefault(entry["group"], {}).setdefault(entry["verdict"], []).append(entry)
    bounds = {}
    for group, found in sides.items():
        if "before" not in found or "after" not in found:
            continue
        before = max(found["before"], key=lambda entry: entry["target"])
        after = min(found["after"], key=lambda entry: entry["target"])
        worst = 0.0
        for near, far in ((before, after), (after, before)):
            count, code = near["value"]
            worst = max(worst, abs(decode_errors([count], [table[code]], [far["target"]], turn, offset)[0]))
        bounds[group] = float(worst)
    return bounds


def change_error(entries, turn, offset, table):
    bounds = edge_bounds(entries, turn, offset, table)
    if not bounds:
        raise MeasureError("no swept edge was read on both sides")
    return max(bounds.values())


def range_error(entries, step, turn, offset, table):
    """Decode error at both ends of each snapshot's range, from the reading of the code that holds
    the end: the before side of the first swept edge and the after side of the last one."""
    worst = 0.0
    for snapshot, (low, high) in RANGES.items():
        swept = [entry for entry in entries if entry["group"] is not None and entry["group"][0] == snapshot
                 and entry["verdict"] in ("before", "after")]
        if not swept:
            raise MeasureError(f"snapshot {snapshot} has no swept reading")
        first_edge = min(entry["group"][1] for entry in swept)
        last_edge = max(entry["group"][1] for entry in swept)
        ends = [(first_edge, "before", low), (last_edge, "after", high)]
        for edge, side, end in ends:
            near = [entry for entry in swept if entry["group"][1] == edge and entry["verdict"] == side]
            if not near:
                raise MeasureError(f"snapshot {snapshot} has no {side} reading at the end of its range")
            count, code = near[0]["value"]
            worst = max(worst, abs(decode_errors([count], [table[code]], [end / step], turn, offset)[0]))
    return float(worst)


def estimate(edges, delays, step, turn, offset, table):
    """Decode error at both ends of every code in each snapshot's range, from the located tap edges and
    the usual latch lead, without reading: (snapshot, count, code, interval at its start, error at its
    start, error at its end), the interval in steps."""
    rows = []
    for snapshot, (low, high) in RANGES.items():
        delay = delays[snapshot - 1]
        changes = [(stop_time(edge, delay, step, aperture(edge, step)) / step, edge)
                   for edge in edges if edge["inner"] is not None]
        changes = [item for item in changes if low / step <= item[0] <= high / step]
        bounds = [low / step] + [place for place, _ in changes] + [high / step]
        values = [changes[0][1]["before"]] + [edge["after"] for _, edge in changes]
        for (count, code), begin, end in zip(values, bounds, bounds[1:]):
            value = turn * count + table[code] + offset
            rows.append((snapshot, count, code, begin, value - begin, value - end))
    return rows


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
    """Snapshots of the given passes, run in decks side by side, each tagged with its sweep group and point."""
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
                entry["point"] = item.get("points", [None, None])[reading]
                found.append(entry)
    return found


def read_waves(folder, name, probes=PROBES):
    names = [f"v({probe})" for probe in probes] + [f"v({bit})" for bits in CNT + PH for bit in bits]
    return read_wrdata(folder / f"{name}.txt", names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--passes", nargs="*",
                        help="pairs of stop edges after the start edge in ns (first,second), in place of the sweep")
    parser.add_argument("--estimate", action="store_true",
                        help="print the error of every code from the locating pass alone, in place of the sweep")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    turn, offset = register_defaults(REGISTERS.read_text())
    table = TDC_PHASE_STEPS

    # LOCATE THE RING EDGES
    # One pass whose first stop edge comes too soon to be taken, so the snapshots take the next two,
    # one period later and just past the end of the second snapshot's range.
    locate = [[NEAR_ZERO, NEAR_ZERO + PERIOD, RANGES[2][1] + LOCATE_TAIL]]
    text, locate_cycles = tdc_deck(locate, vdd, "locate.txt", LOCATE_PROBES)
    run_decks(folder, [("locate", text), ("step", step_deck(vdd, "step.txt"))])
    step = coarse_step(read_wrdata(folder / "step.txt", ["v(c2)", f"v(c{CHAIN - 2})"]), vdd, CHAIN - 4)
    waves = read_waves(folder, "locate", LOCATE_PROBES)
    located = snapshots(waves, locate_cycles, vdd)
    edges = ring_edges(waves, located[0]["began"], located[1]["close"], vdd)
    delays = [item["snapshot_delay"] for item in located]

    found = [dict(item, group=None) for item in located]

    if arguments.estimate:
        rows = estimate(edges, delays, step, turn, offset, table)
        for snapshot, count, code, begin, first, last in rows:
            print(f"snapshot {snapshot} count {count} code {code:2d} from {begin:7.3f} steps: "
                  f"error {first:+.3f} to {last:+.3f}")
        turns = [later["time"] - earlier["time"] for earlier, later in zip(edges, edges[CODES:])]
        print(f"turn {np.mean(turns) / step:.3f} steps, step {step * 1e12:.1f} ps")
        print_figure("estimated_error_steps", max(max(abs(row[4]), abs(row[5])) for row in rows))
        return

    # HAND-PICKED PASSES
    if arguments.passes:
        try:
            pairs = [[float(value) * 1e-9 for value in text.split(",")] for text in arguments.passes]
        except ValueError:
            raise BenchError(f"passes must be pairs of numbers in ns, got {arguments.passes}") from None
        found += run_passes(folder, [{"stops": pair, "groups": [None, None]} for pair in pairs], vdd, "hand")

    # SWEEP
    # Every tap edge inside a snapshot's range is read on both sides, so every code is read near
    # both of its ends. Edges whose bound comes near the limit are split further.
    else:
        groups = sweep_groups(edges, delays, step)
        points = {group: [aperture(edges[group[1]], step) + SWEEP_STEP * side for side in (-0.5, 0.5)]
                  for group in groups}
        history = {group: [] for group in groups}
        fill = list(np.linspace(FIRST_TAKEN, PERIOD - NEAR_ZERO, 8))
        for round_index in range(SWEEP_ROUNDS):
            targets = {group: [(stop_time(edges[group[1]], delays[group[0] - 1], step, point), point)
                               for point in points[group]] for group in groups if points[group]}
            if not targets:
                break
            entries = run_passes(folder, sweep_passes(targets, fill), vdd, f"sweep{round_index}")
            for entry in entries:
                entry["verdict"] = classify(entry, entry["group"], edges, vdd)
                entry["value"] = None if entry["verdict"] == "wrong" else decode(entry["levels"], vdd)
                entry["target"] = entry["interval"] / step
                if entry["group"] is not None:
                    history[entry["group"]].append((entry["point"], entry["verdict"]))
            found += entries
            read = [entry for entry in found if entry.get("value") is not None]
            sampled = float(np.max(np.abs(decode_errors([entry["value"][0] for entry in read],
                                                        [table[entry["value"][1]] for entry in read],
                                                        [entry["target"] for entry in read], turn, offset))))
            bounds = edge_bounds([entry for entry in found if entry["group"] is not None], turn, offset, table)
            split = worth_splitting(bounds, sampled)
            points = {group: next_points(history[group], group in split) for group in groups}

        # A sweep that did not cross its edge has tested nothing there.
        for group in groups:
            if not crossed(history[group]):
                edge = edges[group[1]]
                raise MeasureError(f"the sweep of snapshot {group[0]} across the ph_{edge['bit']} {edge['kind']} at "
                                   f"{edge['time'] * 1e9:.4f} ns read only "
                                   f"{sorted(set(verdict for _, verdict in history[group]))} "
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
    swept = [entry for entry in found if entry["group"] is not None]
    bound = change_error(swept, turn, offset, table)
    ends = range_error(swept, step, turn, offset, table)

    with open(folder / "readings.txt", "w") as listing:
        listing.write("reading interval_ns count code phase target_steps error_steps fitted_error_steps "
                      "snapshot_delay_ps edge_ns edge_bit edge_kind verdict\n")
        errors_by_entry = dict(zip(map(id, decoded), zip(errors, fitted_errors)))
        for entry in found:
            value = entry["value"] or ("-", "-")
            phase = "-" if entry["value"] is None else table[entry["value"][1]]
            error, fitted = errors_by_entry.get(id(entry), (float("nan"), float("nan")))
            edge = ("-", "-", "-")
            if entry["group"] is not None:
                swept_edge = edges[entry["group"][1]]
                edge = (f"{swept_edge['time'] * 1e9:.4f}", swept_edge["bit"], swept_edge["kind"])
            listing.write(f"{entry['reading']} {entry['interval'] * 1e9:.4f} {value[0]} {value[1]} {phase} "
                          f"{entry['target']:.3f} {error:+.3f} {fitted:+.3f} "
                          f"{entry['snapshot_delay'] * 1e12:.1f} {edge[0]} {edge[1]} {edge[2]} {entry['verdict']}\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("error_steps", max(float(np.max(np.abs(errors))), bound, ends))
    print_figure("sampled_error_steps", float(np.max(np.abs(errors))))
    print_figure("change_error_steps", bound)
    print_figure("range_end_error_steps", ends)
    print_figure("bad_readings", sum(entry["verdict"] == "wrong" for entry in found))
    for snapshot in (1, 2):
        mine = [edges[index] for number, index in groups if number == snapshot]
        print_figure(f"swept_edges_{snapshot}", len(mine))
        print_figure(f"codes_read_{snapshot}", len({entry["value"] for entry in swept
                                                    if entry["group"][0] == snapshot and entry["value"]}))
        print_figure(f"highest_count_{snapshot}", max(edge["after"][0] for edge in mine))
    print_figure("readings", len(found))
    print_figure("register_steps_per_turn", turn)
    print_figure("register_offset_steps", offset)
    print_figure("fitted_error_steps", float(np.max(np.abs(fitted_errors))))
    print_figure("fitted_steps_per_turn", fitted_turn)
    print_figure("fitted_offset_steps", fitted_offset)
    print_figure("step_ps", step * 1e12)
    print_figure("snapshot_delay_ps", max(entry["snapshot_delay"] for entry in found) * 1e12)
    print_figure("ngspice_cpu_s", usage.ru_utime + usage.ru_stime)

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
