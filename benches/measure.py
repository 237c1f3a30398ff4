import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _values(values, what):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: values that are not numbers") from None
    if array.size == 0:
        raise MeasureError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: value that is not finite")
    return array


def _number(value, what):
    if isinstance(value, (bool, str, bytes)):
        raise MeasureError(f"{what} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not a finite number: {value!r}")
    return number


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise MeasureError(f"{what} must be positive, got {value!r}")
    return number


def _waveform(t, v):
    t = _values(t, "time")
    v = _values(v, "waveform")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples, waveform {v.size}")
    if t.size < 2:
        raise MeasureError("waveform needs at least two samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    return t, v


# NGSPICE WRDATA

def read_wrdata(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector name in header")

    columns = {"time": 0}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no vector {name!r} (has {' '.join(header)})")
        columns[name] = header.index(name.lower())

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    # Equal consecutive times are kept because ngspice repeats a breakpoint.
    backward = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backward.size:
        raise MeasureError(f"{path}: time decreases after data row {backward[0] + 1}")

    return {name: data[:, column].copy() for name, column in columns.items()}


# EDGES

def crossings(t, v, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number(level, "level")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_times(t, v, vdd, edge="rise"):
    return crossings(t, v, _positive(vdd, "vdd") / 2, edge)


def edge_rate(t, v, vdd, edge="rise"):
    vdd = _positive(vdd, "vdd")
    low = crossings(t, v, 0.2 * vdd, edge)
    high = crossings(t, v, 0.8 * vdd, edge)
    starts, ends = (low, high) if edge == "rise" else (high, low)

    # An edge cut by either end of the record is dropped, a runt inside it is an error.
    times = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            break
        if index + 1 < starts.size and later[0] > starts[index + 1]:
            raise MeasureError(f"{edge} edge at {start:.6g} s does not finish")
        times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no whole {edge} edge")
    return np.array(times)


def duty_cycle(t, v, vdd):
    rises = edge_times(t, v, vdd, "rise")
    falls = edge_times(t, v, vdd, "fall")
    if rises.size < 3:
        raise MeasureError(f"duty cycle needs two whole periods, found {max(rises.size - 1, 0)}")

    ratios = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {start:.6g} s")
        ratios.append((inside[0] - start) / (stop - start))

    # A glitch splits a period in two, so a period far from the median is refused.
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.25 * np.median(periods)):
        raise MeasureError("clock periods differ by more than a quarter, glitch or missing edge")
    return 100 * float(np.mean(ratios))


# PHASE

def phase_errors(ref, out, period):
    ref = _values(ref, "reference edges")
    out = _values(out, "output edges")
    period = _positive(period, "period")

    nearest = out[np.argmin(np.abs(out[None, :] - ref[:, None]), axis=1)]
    difference = nearest - ref
    return difference - period * np.ceil(difference / period - 0.5)


def static_phase_error(errors):
    return abs(float(np.mean(_values(errors, "phase errors"))))


def peak_to_peak(values):
    values = _values(values, "peak to peak")
    return float(values.max() - values.min())


def worst_magnitude(values):
    return float(np.abs(_values(values, "worst magnitude")).max())


# POWER

def average_power(t, current, vdd, t0, t1):
    t, current = _waveform(t, current)
    vdd = _positive(vdd, "vdd")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t0 < t1:
        raise MeasureError(f"empty power window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"power window [{t0:g}, {t1:g}] is outside the waveform [{t[0]:g}, {t[-1]:g}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    charge = np.sum(np.diff(times) * (samples[:-1] + samples[1:]) / 2)

    # ngspice gives a source's branch current as negative when the source delivers it.
    return -vdd * charge / (t1 - t0)


# LOGIC

def logic_bits(values, vdd):
    vdd = _positive(vdd, "vdd")
    bits = []
    for index, value in enumerate(_values(values, "logic values")):
        if value <= 0.3 * vdd:
            bits.append(0)
        elif value >= 0.7 * vdd:
            bits.append(1)
        else:
            raise MeasureError(f"bit {index} is undecided at {value:.4g} V")
    return bits


TDC_DECODE = Path(__file__).resolve().parent.parent / "rtl" / "dll_tdc_decode.sv"
TDC_CODES = 18                    # ring codes a turn


def phase_table(text):
    """Steps of each ring code, read from the case table of the decode."""
    found = re.findall(r"^\s*5'd(\d+)\s*:\s*phase_steps\s*=\s*5'd(\d+)\s*;", text, re.MULTILINE)
    codes = [int(code) for code, _ in found]
    if sorted(codes) != list(range(TDC_CODES)):
        raise MeasureError(f"expected one phase_steps entry for each code 0 to {TDC_CODES - 1} in the decode, "
                           f"found {codes}")
    table = dict((int(code), int(steps)) for code, steps in found)
    return tuple(table[code] for code in range(TDC_CODES))


# Steps after the ring start of each code, taken from the logic so that benches and model decode as it does
TDC_PHASE_STEPS = phase_table(TDC_DECODE.read_text())


def tdc_code(phase_bits):
    """Ring code 0..17 of ph_0..ph_8: the falling wave over the gating stage and stages 1..8, then the
    rising one. A bubble or a bit other than 0 or 1 raises."""
    bits = list(phase_bits)
    if len(bits) != 9 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"TDC phase must be 9 bits of 0 or 1, got {bits}")

    # A thermometer code changes value at most once, so a bubble is a misread snapshot.
    changes = sum(first != second for first, second in zip(bits, bits[1:]))
    if changes > 1:
        raise MeasureError(f"TDC phase {''.join(map(str, bits))} is not a thermometer code")

    zeros = bits.count(0)
    if bits[0] == 0:
        return zeros
    return 0 if zeros == 0 else 18 - zeros


def tdc_steps(count, phase_bits, steps_per_turn=17, offset=0):
    number = _number(count, "TDC count")
    if number != int(number) or number < 0:
        raise MeasureError(f"TDC count must be a whole number, got {count!r}")
    return steps_per_turn * int(number) + TDC_PHASE_STEPS[tdc_code(phase_bits)] + offset


# REPORT

def print_figure(name, value):
    print(f"{name} = {_number(value, name):.12g}")
