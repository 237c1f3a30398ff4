import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402
from model.blocks import latch_samples, latch_window  # noqa: E402

PERIOD = 1 / 600e6
LOW, HIGH = 0.2, 0.8          # a full edge runs from below LOW to above HIGH of the supply, or back
SETTLED = 0.5e-12             # the last two cycles of a reference run agree within this
START = 3                     # ckd rises are counted from 0, and the sweep is judged from this one on
SPACING = 10e-12              # largest step in one direction across BAND, as read at the latch input
COARSE = 20e-12               # largest step in one direction elsewhere in the latch window
# The hand-off rise moves with the code time from about -60 to +30 ps at every corner (latch notes,
# Bench cost), so that stretch keeps the fine step.
BAND = (-70e-12, 35e-12)
SEGMENTS = 3                  # runs of each sweep, one for each stretch of code times
CASES = {"track": "fine8", "handoff": "next0"}


# EDGES

def edges(t, v, vdd):
    """Full rising and falling edges of a waveform and its runts.

    An edge runs from below LOW to above HIGH of the supply, or back, and its time is the last crossing of
    half the supply inside it. A visit to the band between that returns to the same side is a runt, and
    so is every extra pair of half-supply crossings inside one edge."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd!r} V")
    band = np.where(v < LOW * vdd, 0, np.where(v > HIGH * vdd, 2, 1))
    outside = np.flatnonzero(band != 1)
    if outside.size < 2:
        raise MeasureError("the waveform never leaves the band between the edge levels")

    middle = vdd / 2
    rises, falls, runts = [], [], 0
    for start, stop in zip(outside[:-1], outside[1:]):
        if band[start] == band[stop]:
            runts += int(stop - start > 1)
            continue
        inside = v[start:stop + 1]
        above = inside >= middle
        flips = np.flatnonzero(above[1:] != above[:-1])
        runts += (flips.size - 1) // 2
        last = start + flips[-1]
        fraction = (middle - v[last]) / (v[last + 1] - v[last])
        when = t[last] + fraction * (t[last + 1] - t[last])
        (rises if band[stop] == 2 else falls).append(when)
    return np.array(rises), np.array(falls), runts


def pair(inputs, outputs, end):
    """Delay of each input edge to the first output edge before the next input edge, with counts.

    An input edge with no output edge in its interval is missing, and every further output edge there is
    extra. The last interval ends at end. Returns the delays (nan where missing), extra and missing."""
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0:
        raise MeasureError("no input edges to pair")
    bounds = np.append(inputs[1:], end)
    if np.any(bounds <= inputs):
        raise MeasureError("the record ends before the last input edge")
    delays, extra, missing = [], 0, 0
    for start, stop in zip(inputs, bounds):
        inside = outputs[(outputs >= start) & (outputs < stop)]
        if inside.size == 0:
            missing += 1
            delays.append(np.nan)
            continue
        extra += inside.size - 1
        delays.append(inside[0] - start)
    return np.array(delays), extra, missing


def clock_edges(t, clock, vdd):
    rises, falls, runts = edges(t, clock, vdd)
    if runts:
        raise MeasureError(f"{runts} runts on ckd, the input is not clean")
    if rises.size < 2 or falls.size < 2:
        raise MeasureError("fewer than two rising or falling ckd edges")
    return rises, falls


# REFERENCES

def settled_delays(waves, vdd):
    """Rising and falling delay of the last whole cycle of a run with its codes held.

    The last two cycles must agree within SETTLED, and the run must have no runt or lost edge."""
    t = waves["time"]
    rises, falls = clock_edges(t, waves["v(ckd)"], vdd)
    out_rises, out_falls, runts = edges(t, waves["v(fout)"], vdd)
    end = t[-1]
    found = {}
    for name, inputs, outputs in (("rise", rises, out_rises), ("fall", falls, out_falls)):
        whole = inputs[inputs + PERIOD < end]
        if whole.size < 2:
            raise MeasureError(f"fewer than two whole {name} cycles in a reference run")
        delays, extra, missing = pair(whole[-2:], outputs, whole[-1] + PERIOD)
        if extra or missing or runts:
            raise MeasureError(f"a reference run has {runts} runts, {extra} extra and {missing} missing edges")
        if abs(delays[1] - delays[0]) > SETTLED:
            raise MeasureError(f"{name} delay still moves by {(delays[1] - delays[0]) * 1e12:.3g} ps a cycle")
        found[name] = float(delays[1])
    return found


# SWEEP

def excursion(delays, old, new):
    """How far each delay lies outside the interval between the old and the new settled delay."""
    delays = np.asarray(delays, dtype=float)
    low, high = min(old, new), max(old, new)
    return np.maximum(0.0, np.maximum(delays - high, low - delays))


def sweep_edges(waves, vdd, old, new):
    """Worst excursion (s) of the output edges from the START-th ckd rise on, and the counts.

    old and new hold the settled rising and falling delays of both codes. Edges whose interval runs past
    the end of the record are left out."""
    t = waves["time"]
    rises, falls = clock_edges(t, waves["v(ckd)"], vdd)
    if rises.size <= START:
        raise MeasureError(f"{rises.size} ckd rises, the sweep starts at rise {START}")
    begin, end = rises[START], t[-1]
    out_rises, out_falls, _ = edges(t, waves["v(fout)"], vdd)
    inside = t >= begin
    _, _, runts = edges(t[inside], waves["v(fout)"][inside], vdd)

    figures = {"runts": runts, "extra": 0, "missing": 0, "edges": 0}
    for name, inputs, outputs in (("rise", rises, out_rises), ("fall", falls, out_falls)):
        judged = inputs[(inputs >= begin) & (inputs + PERIOD < end)]
        delays, extra, missing = pair(judged, outputs[outputs >= begin], judged[-1] + PERIOD)
        figures["extra"] += extra
        figures["missing"] += missing
        figures["edges"] += judged.size
        found = delays[np.isfinite(delays)]
        figures[name] = float(excursion(found, old[name], new[name]).max()) if found.size else 0.0
    figures["excursion"] = max(figures["rise"], figures["fall"])
    return figures


def code_changes(waves, code, vdd):
    """(time, new level) of every change of a code line at half the supply, from half a period before the
    START-th ckd rise to a period before the end of the record."""
    t = waves["time"]
    rises, _ = clock_edges(t, waves["v(ckd)"], vdd)
    if rises.size <= START:
        raise MeasureError(f"{rises.size} ckd rises, the sweep starts at rise {START}")
    begin, end = rises[START] - PERIOD / 2, t[-1] - PERIOD
    found = []
    for level, edge in ((1, "rise"), (0, "fall")):
        try:
            times = crossings(t, waves[f"v({code})"], vdd / 2, edge)
        except MeasureError:
            continue
        found += [(float(when), level) for when in times if begin < when < end]
    if not found:
        raise MeasureError(f"{code} never changes")
    return sorted(found)


def offsets(waves, code, vdd):
    """Offset of every code change from its nearest ckd rise."""
    rises, _ = clock_edges(waves["time"], waves["v(ckd)"], vdd)
    changes = code_changes(waves, code, vdd)
    return np.array([when - rises[np.argmin(np.abs(rises - when))] for when, _ in changes])


def window(segments, vdd):
    """Setup and hold of bit 8's latch from the runs of the tracking sweep; raises unless they span them."""
    samples = []
    for waves in segments:
        changes = [(0, when, level) for when, level in code_changes(waves, "fine8", vdd)]
        samples += latch_samples(waves, vdd, "ckd", {0: "xfine.sb8"}, changes, inverted=True)
    return latch_window(samples)


def covers(found, setup, hold):
    """A sweep's offsets must reach past both ends of the latch window and of BAND, with no gap over
    SPACING across BAND and none over COARSE elsewhere."""
    found = np.sort(np.asarray(found, dtype=float))
    low, high = min(-setup, BAND[0]), max(hold, BAND[1])
    if found.size < 2 or found[0] > low or found[-1] < high:
        raise MeasureError(f"code changes from {found[0] * 1e12:.4g} to {found[-1] * 1e12:.4g} ps leave part "
                           f"of {low * 1e12:.4g} to {high * 1e12:.4g} ps out")
    gaps = np.diff(found)
    if gaps.max() > COARSE:
        raise MeasureError(f"code changes {gaps.max() * 1e12:.3g} ps apart")
    across = (found[1:] > BAND[0]) & (found[:-1] < BAND[1])
    if gaps[across].max() > SPACING:
        raise MeasureError(f"code changes {gaps[across].max() * 1e12:.3g} ps apart inside the band")
    return found[0], found[-1]


def combine(figures):
    """Figures of a sweep from those of its runs: worst excursions, summed counts."""
    if not figures:
        raise MeasureError("a sweep without runs")
    found = {name: sum(item[name] for item in figures) for name in ("runts", "extra", "missing", "edges")}
    for name in ("rise", "fall", "excursion"):
        found[name] = max(item[name] for item in figures)
    return found



# REPORT

def report(folder, vdd):
    folder = Path(folder)
    setup = hold = None
    worst, faults = 0.0, 0
    for case, code in CASES.items():
        names = ["v(ckd)", "v(fout)"]
        old = settled_delays(read_wrdata(folder / f"latch_{case}_old.txt", names), vdd)
        new = settled_delays(read_wrdata(folder / f"latch_{case}_new.txt", names), vdd)
        extra = ["v(xfine.sb8)"] if case == "track" else []
        segments = [read_wrdata(folder / f"latch_{case}_sweep{index}.txt", names + [f"v({code})"] + extra)
                    for index in range(SEGMENTS)]
        if case == "track":
            setup, hold = window(segments, vdd)
            print_figure("setup_ps", setup * 1e12)
            print_figure("hold_ps", hold * 1e12)

        # Each direction is judged on its own spacing, over all runs of the sweep.
        found, levels = [], []
        for waves in segments:
            found += list(offsets(waves, code, vdd))
            levels += [level for _, level in code_changes(waves, code, vdd)]
        found, levels = np.array(found), np.array(levels)
        for level in (0, 1):
            covers(found[levels == level], setup, hold)
        figures = combine([sweep_edges(waves, vdd, old, new) for waves in segments])
        print_figure(f"{case}_first_offset_ps", found.min() * 1e12)
        print_figure(f"{case}_last_offset_ps", found.max() * 1e12)
        print_figure(f"{case}_changes", found.size)
        print_figure(f"{case}_edges", figures["edges"])
        for name in ("rise", "fall"):
            print_figure(f"{case}_{name}_old_ps", old[name] * 1e12)
            print_figure(f"{case}_{name}_new_ps", new[name] * 1e12)
        print_figure(f"{case}_rise_excursion_ps", figures["rise"] * 1e12)
        print_figure(f"{case}_fall_excursion_ps", figures["fall"] * 1e12)
        print_figure(f"{case}_runts", figures["runts"])
        print_figure(f"{case}_extra_edges", figures["extra"])
        print_figure(f"{case}_missing_edges", figures["missing"])
        worst = max(worst, figures["excursion"])
        faults += figures["runts"] + figures["extra"] + figures["missing"]
    print_figure("excursion_ps", worst * 1e12)
    print_figure("bad_edges", faults)


if __name__ == "__main__":
    try:
        report(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"latch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
