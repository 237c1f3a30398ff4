import numpy as np
import pytest

import tdc
from measure import MeasureError


# FIT

def test_fit_recovers_turn_and_offset():
    counts = np.array([0, 0, 1, 1, 2, 2, 3, 3])
    phases = np.array([3, 12, 0, 9, 5, 14, 1, 8])
    targets = 17.25 * counts + phases - 2.5
    steps_per_turn, offset, errors = tdc.fit_turn(counts, phases, targets)
    assert steps_per_turn == pytest.approx(17.25, abs=2e-4)
    assert offset == pytest.approx(-2.5, abs=1e-3)
    assert np.max(np.abs(errors)) < 1e-3


def test_fit_splits_a_spread_evenly():
    counts = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    phases = np.array([4, 4, 4, 4, 10, 10, 10, 10])
    targets = 17 * counts + phases + np.array([0.4, 0.4, 0.4, 0.4, -0.4, -0.4, -0.4, -0.4])
    steps_per_turn, offset, errors = tdc.fit_turn(counts, phases, targets)
    assert steps_per_turn == pytest.approx(17, abs=2e-4)
    assert np.max(np.abs(errors)) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_worst_error_in_both_orders(order):
    counts = np.array([0, 1, 2, 3, 1])[::order]
    phases = np.array([2, 7, 11, 6, 0])[::order]
    shifts = np.array([0.1, -0.3, 0.2, 0.0, 0.6])[::order]
    targets = 17 * counts + phases + shifts
    _, _, errors = tdc.fit_turn(counts, phases, targets)
    assert np.max(np.abs(errors)) == pytest.approx(0.45, abs=2e-3)


def test_fit_refuses_garbled_input():
    with pytest.raises(MeasureError):
        tdc.fit_turn([0, 1, 2], [1, 2], [1.0, 19.0, 36.0])
    with pytest.raises(MeasureError):
        tdc.fit_turn([0, 1, 2], [1, 2, float("nan")], [1.0, 19.0, 36.0])
    with pytest.raises(MeasureError):
        tdc.fit_turn([1, 1, 1], [1, 2, 3], [18.0, 19.0, 20.0])


def test_fit_refuses_a_turn_outside_the_search():
    counts = np.array([0, 1, 2, 3])
    with pytest.raises(MeasureError, match="search limit"):
        tdc.fit_turn(counts, np.zeros(4), 25.0 * counts)


# COARSE STEP

def ramp_clock(t, delay, rise_delay, fall_delay, period=4e-9):
    """A square wave whose rising edges come rise_delay late and falling edges fall_delay late."""
    phase = np.mod(t - delay, period)
    high = (phase > rise_delay) & (phase < period / 2 + fall_delay)
    return np.where(high, 1.2, 0.0)


def test_coarse_step_averages_rise_and_fall():
    t = np.linspace(0, 12e-9, 120001)
    waves = {"time": t, "v(c2)": ramp_clock(t, 0.5e-9, 0, 0),
             f"v(c{2 + 4})": ramp_clock(t, 0.5e-9, 380e-12, 420e-12)}
    assert tdc.coarse_step(waves, 1.2, 4) == pytest.approx(100e-12, rel=1e-3)


def test_coarse_step_refuses_a_flat_chain():
    t = np.linspace(0, 12e-9, 1001)
    waves = {"time": t, "v(c2)": np.zeros_like(t), "v(c6)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        tdc.coarse_step(waves, 1.2, 4)


# EDGE PICKING

def test_last_before_and_first_inside():
    times = np.array([1.0, 2.0, 3.0])
    assert tdc.last_before(times, 2.5, "stop") == 2.0
    assert tdc.first_inside(times, (1.5, 3.5), "run") == 2.0
    with pytest.raises(MeasureError):
        tdc.last_before(times, 0.5, "stop")
    with pytest.raises(MeasureError):
        tdc.first_inside(times, (3.5, 4.0), "run")


# SCHEDULE

def test_schedule_edges_rise_in_order():
    cycles, starts, stops, end = tdc.schedule([(0.05e-9, 0.5e-9), (3.0e-9, tdc.PERIOD)])
    assert len(cycles) == 2
    assert all(later > earlier for earlier, later in zip(sorted(starts), sorted(starts)[1:]))
    rises = sorted(stop for stop, _ in stops)
    assert all(later - earlier > 0.2e-9 for earlier, later in zip(rises, rises[1:]))
    assert end > max(rises) + tdc.PERIOD / 2
    points = tdc.pulse_train(stops, 1.2, end)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
