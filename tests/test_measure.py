import math
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "measure"
VDD = 1.2
PERIOD = 1 / 600e6
PS = 1e-12


# SYNTHETIC CLOCKS

def uneven_times(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(2 * PS, 9 * PS, int(stop / (2 * PS)) + 2)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


def trapezoid(t, delay=100 * PS, duty=0.5, rise=50 * PS, fall=50 * PS, cycles=8):
    corners, levels = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * PERIOD
        high = start + rise / 2 + duty * PERIOD - fall / 2
        corners += [start, start + rise, high, high + fall]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners, levels)


@pytest.fixture
def clock():
    t = uneven_times(6 * PERIOD)
    return t, trapezoid(t)


# READ_WRDATA

def test_read_clean_file():
    data = measure.read_wrdata(CASES / "clean.txt", ["v(ckin)", "I(VDD)"])
    assert sorted(data) == ["I(VDD)", "time", "v(ckin)"]
    assert data["time"].size == 7
    assert data["time"][-1] == pytest.approx(200 * PS)
    assert data["v(ckin)"][1] == pytest.approx(0.6)
    assert data["I(VDD)"][2] == pytest.approx(-2.1e-3)


def test_read_missing_file():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(CASES / "absent.txt", ["v(ckin)"])


def test_read_missing_name():
    with pytest.raises(MeasureError, match="v\\(ckout\\)"):
        measure.read_wrdata(CASES / "clean.txt", ["v(ckin)", "v(ckout)"])


def test_read_garbled_row():
    with pytest.raises(MeasureError, match=":4: 3 columns"):
        measure.read_wrdata(CASES / "garbled.txt", ["v(ckin)"])


@pytest.mark.parametrize("row, message", [
    (" 1e-10 1.2 0.9 abc", "abc"),
    (" 1e-10 1.2 nan -1e-3", "not finite"),
    (" 4e-11 1.2 0.9 -1e-3", "time decreases"),
])
def test_read_bad_rows(tmp_path, row, message):
    path = tmp_path / "bad.txt"
    path.write_text(" time v(ckin) v(ckleaf) i(vdd)\n 0 0 1.2 -1e-4\n 5e-11 1.2 1.2 -2e-3\n" + row + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(ckin)"])


def test_read_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(ckin)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        measure.read_wrdata(path, ["v(ckin)"])


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path, ["v(ckin)"])


# CROSSINGS AND EDGES

def test_crossings_rise_and_fall():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.4, 1.2, 0.0]
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([1.25])
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([2.5])


def test_crossings_bad_input():
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "rising")
    with pytest.raises(MeasureError, match="samples"):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossings([0, 1, 2], [0, 0.2, 0.1], 0.5, "rise")
    with pytest.raises(MeasureError, match="no values"):
        measure.crossings([], [], 0.5, "rise")
    with pytest.raises(MeasureError, match="time decreases"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")


def test_edge_times(clock):
    t, v = clock
    rises = measure.edge_times(t, v, VDD)
    falls = measure.edge_times(t, v, VDD, "fall")
    expected = 125 * PS + PERIOD * np.arange(6)
    assert rises.size == 6
    assert np.max(np.abs(rises - expected)) < 0.5 * PS
    assert np.max(np.abs(falls[:5] - expected[:5] - PERIOD / 2)) < 0.5 * PS


def test_edge_rate_rise_and_fall():
    t = uneven_times(6 * PERIOD)
    v = trapezoid(t, rise=50 * PS, fall=80 * PS)
    rises = measure.edge_rate(t, v, VDD)
    falls = measure.edge_rate(t, v, VDD, "fall")
    assert rises.size == 6
    assert np.max(np.abs(rises - 30 * PS)) < 0.5 * PS
    assert np.max(np.abs(falls - 48 * PS)) < 0.5 * PS


def test_edge_rate_runt():
    t = np.linspace(0, 1e-9, 101)
    v = np.interp(t, [0, 100e-12, 150e-12, 200e-12, 300e-12, 400e-12],
                  [0, 0.5, 0.5, 0, 1.2, 1.2])
    with pytest.raises(MeasureError, match="does not finish"):
        measure.edge_rate(t, v, VDD)


def test_duty_cycle():
    t = uneven_times(6 * PERIOD)
    assert measure.duty_cycle(t, trapezoid(t, duty=0.47), VDD) == pytest.approx(47, abs=0.1)
    assert measure.duty_cycle(t, trapezoid(t, duty=0.53, fall=80 * PS), VDD) == pytest.approx(53, abs=0.1)


def test_duty_cycle_short_record():
    t = uneven_times(1.8 * PERIOD)
    with pytest.raises(MeasureError, match="two whole periods"):
        measure.duty_cycle(t, trapezoid(t), VDD)


def test_duty_cycle_glitch():
    t = uneven_times(6 * PERIOD)
    v = trapezoid(t, duty=0.47)
    v[(t > 2 * PERIOD + 300 * PS) & (t < 2 * PERIOD + 400 * PS)] = 0.0
    with pytest.raises(MeasureError, match="glitch"):
        measure.duty_cycle(t, v, VDD)


def test_duty_cycle_level_touch():
    t = np.arange(9.0)
    v = [0, 1.2, 0.6, 1.2, 0, 1.2, 0, 1.2, 0]
    with pytest.raises(MeasureError, match="2 falling edges"):
        measure.duty_cycle(t, v, VDD)


# PHASE

@pytest.mark.parametrize("shift, expected", [
    (23 * PS, 23 * PS),
    (-23 * PS, -23 * PS),
    (PERIOD + 23 * PS, 23 * PS),
    (PERIOD / 2 + 20 * PS, -PERIOD / 2 + 20 * PS),
    (-PERIOD / 2 - 20 * PS, PERIOD / 2 - 20 * PS),
])
def test_phase_errors(shift, expected):
    t = uneven_times(8 * PERIOD)
    ref = measure.edge_times(t, trapezoid(t, delay=1e-9), VDD)
    out = measure.edge_times(t, trapezoid(t, delay=1e-9 + shift), VDD)
    errors = measure.phase_errors(ref, out, PERIOD)
    assert errors.size == ref.size
    assert np.max(np.abs(errors - expected)) < 0.5 * PS


def test_phase_error_half_period():
    ref = np.array([1e-9, 1e-9 + PERIOD])
    errors = measure.phase_errors(ref, ref - PERIOD / 2, PERIOD)
    assert errors == pytest.approx([PERIOD / 2, PERIOD / 2])


def test_phase_errors_bad_input():
    with pytest.raises(MeasureError, match="output edges"):
        measure.phase_errors([1e-9], [], PERIOD)
    with pytest.raises(MeasureError, match="reference edges"):
        measure.phase_errors([], [1e-9], PERIOD)


def test_static_phase_error():
    assert measure.static_phase_error([-10 * PS, -30 * PS]) == pytest.approx(20 * PS)
    assert measure.static_phase_error([30 * PS, 10 * PS, 20 * PS]) == pytest.approx(20 * PS)
    with pytest.raises(MeasureError):
        measure.static_phase_error([])


def test_peak_to_peak():
    assert measure.peak_to_peak([3.0, -1.0, 2.0]) == pytest.approx(4.0)
    assert measure.peak_to_peak([2.0, -1.0, 3.0]) == pytest.approx(4.0)
    assert measure.peak_to_peak([-1.0, 3.0]) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.peak_to_peak([])


def test_worst_magnitude():
    assert measure.worst_magnitude([-5.0, 3.0]) == 5.0
    assert measure.worst_magnitude([3.0, -5.0]) == 5.0
    assert measure.worst_magnitude([5.0, -3.0]) == 5.0
    assert measure.worst_magnitude([-3.0, 5.0]) == 5.0
    with pytest.raises(MeasureError):
        measure.worst_magnitude([])


# POWER

def test_average_power_constant():
    t = uneven_times(2e-9)
    current = np.full(t.size, -1.5e-3)
    assert measure.average_power(t, current, VDD, 0.3e-9, 1.7e-9) == pytest.approx(1.8e-3, rel=1e-9)


def test_average_power_window():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = -1e-3 * t / 1e-9
    assert measure.average_power(t, current, VDD, 0.5e-9, 3.5e-9) == pytest.approx(2.4e-3, rel=1e-9)
    assert measure.average_power(t, current, VDD, 0.0, 1e-9) == pytest.approx(0.6e-3, rel=1e-9)


def test_average_power_bad_window():
    t = np.linspace(0, 1e-9, 11)
    current = np.full(t.size, -1e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.average_power(t, current, VDD, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.average_power(t, current, VDD, 0.5e-9, 0.5e-9)


# LOGIC

def test_logic_bits():
    assert measure.logic_bits([0.1, 1.1, 0.36, 0.84], VDD) == [0, 1, 0, 1]
    with pytest.raises(MeasureError, match="bit 1 .*0.6"):
        measure.logic_bits([1.1, 0.6, 0.0], VDD)
    with pytest.raises(MeasureError):
        measure.logic_bits([], VDD)


@pytest.mark.parametrize("count, bits, steps", [
    (2, [0, 0, 0, 1, 1, 1, 1, 1, 1], 37),      # code 3, falling wave
    (2, [1, 1, 1, 0, 0, 0, 0, 0, 0], 45),      # code 12, rising wave
    (2, [1, 1, 1, 1, 1, 1, 1, 1, 1], 34),      # code 0
    (2, [0, 1, 1, 1, 1, 1, 1, 1, 1], 35),      # code 1, the gating stage alone
    (2, [0, 0, 0, 0, 0, 0, 0, 0, 0], 43),      # code 9
    (2, [1, 0, 0, 0, 0, 0, 0, 0, 0], 43),      # code 10 shares the value of code 9
    (0, [1, 1, 1, 1, 1, 1, 1, 1, 0], 16),      # code 17
])
def test_tdc_steps(count, bits, steps):
    assert measure.tdc_steps(count, bits) == steps


def test_tdc_code_order():
    falling = [[0] * k + [1] * (9 - k) for k in range(10)]
    rising = [[1] * k + [0] * (9 - k) for k in range(1, 9)]
    assert [measure.tdc_code(bits) for bits in falling + rising] == list(range(18))


def test_tdc_steps_settings_and_range():
    assert measure.tdc_steps(3, [0, 0, 1, 1, 1, 1, 1, 1, 1], steps_per_turn=16, offset=-2) == 48
    phases = set()
    for k in range(1, 10):
        phases.add(measure.tdc_steps(0, [0] * k + [1] * (9 - k)))
        phases.add(measure.tdc_steps(0, [1] * k + [0] * (9 - k)))
    assert phases == set(range(17))


@pytest.mark.parametrize("count, bits", [
    (1, [0, 0, 1, 0, 1, 1, 1, 1, 1]),
    (1, [1, 1, 1, 0, 0, 1, 0, 0, 0]),
    (1, [0, 0, 0, 1, 1, 1, 0, 0, 0]),
    (1, [1, 1, 1, 1, 0, 0, 0, 1, 1]),
    (1, [0, 0, 0, 1, 1, 1, 1, 1]),
    (1, [0, 0, 0, 2, 1, 1, 1, 1, 1]),
    (1.5, [0, 0, 0, 1, 1, 1, 1, 1, 1]),
    (-1, [0, 0, 0, 1, 1, 1, 1, 1, 1]),
])
def test_tdc_steps_bad_reading(count, bits):
    with pytest.raises(MeasureError):
        measure.tdc_steps(count, bits)


# REPORT

def test_print_figure(capsys):
    measure.print_figure("phase_error_ps", 23.456789012)
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "phase_error_ps"
    assert float(value) == pytest.approx(23.456789012, rel=1e-10)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "12"])
def test_print_figure_bad_value(value, capsys):
    with pytest.raises(MeasureError):
        measure.print_figure("power_mw", value)
    assert capsys.readouterr().out == ""
