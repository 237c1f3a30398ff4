import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, timing
from measure import MeasureError

VDD = 1.2
PERIOD = 1 / 600e6
TABLE = "ff=0.30,tt=0.55,ss=1.00"


# CLOCK-TO-OUTPUT FIGURE

def test_clock_to_output_by_corner_then_process():
    assert timing.clock_to_output(TABLE, "tt") == pytest.approx(0.55e-9)
    assert timing.clock_to_output(TABLE, "ss_cold", "ss") == pytest.approx(1.0e-9)
    assert timing.clock_to_output(TABLE, "ff_hot_low", "ff") == pytest.approx(0.3e-9)
    assert timing.clock_to_output("ss=1.0,ss_cold=1.2", "ss_cold", "ss") == pytest.approx(1.2e-9)
    assert timing.output_span(TABLE) == pytest.approx((0.3e-9, 1.0e-9))
    assert timing.output_span(" ss=1.0 , ff=.3 ") == pytest.approx((0.3e-9, 1.0e-9))


@pytest.mark.parametrize("text", ["", None, "tt=0.55ns", "tt:0.55", "tt=", "=0.5", "tt=0.55,tt=0.6", "tt=0",
                                  "tt=50", "tt=0.55;ss=1.0", "TT=0.55", "tt=-0.5"])
def test_clock_to_output_refuses_a_garbled_figure(text):
    with pytest.raises(timing.TimingError):
        timing.clock_to_output(text, "tt", "tt")


def test_clock_to_output_refuses_a_missing_corner():
    with pytest.raises(timing.TimingError, match="nokit"):
        timing.clock_to_output(TABLE, "nokit", "sf")
    with pytest.raises(timing.TimingError):
        timing.clock_to_output(TABLE, None, None)


# CODE MARGINS

def test_code_margins_known_answer():
    # clk_logic 10 ps before cki: the codes land 0.29 to 0.99 ns after a cki rise
    setup_side, hold_side = timing.code_margins(0.24e-9, 0.25e-9, (0.3e-9, 1.0e-9), 30e-12, 20e-12, PERIOD)
    assert setup_side == pytest.approx(PERIOD - 30e-12 - 0.99e-9, abs=1e-15)
    assert hold_side == pytest.approx(0.29e-9 - 20e-12, abs=1e-15)
    slow_setup, slow_hold = timing.code_margins(0.24e-9, 0.25e-9, (0.3e-9, 1.0e-9), 30e-12, 20e-12, 2 * PERIOD)
    assert slow_setup == pytest.approx(setup_side + PERIOD, abs=1e-15)
    assert slow_hold == pytest.approx(hold_side, abs=1e-15)


def test_code_margins_setup_and_hold_not_swapped():
    setup_side, hold_side = timing.code_margins(0.24e-9, 0.25e-9, (0.3e-9, 1.0e-9), 80e-12, 20e-12, PERIOD)
    swapped = timing.code_margins(0.24e-9, 0.25e-9, (0.3e-9, 1.0e-9), 20e-12, 80e-12, PERIOD)
    assert setup_side == pytest.approx(swapped[0] - 60e-12, abs=1e-15)
    assert hold_side == pytest.approx(swapped[1] + 60e-12, abs=1e-15)


def test_code_margins_straddle_and_wrap():
    # the falling-edge divider: clk_logic 1.12 ns after CKIN, the arrival runs over the next cki rise
    setup_side, hold_side = timing.code_margins(1.12e-9, 0.246e-9, (0.3e-9, 1.0e-9), 30e-12, 20e-12, PERIOD)
    assert setup_side == pytest.approx(PERIOD - 30e-12 - 1.874e-9, abs=1e-15)
    assert setup_side < 0 < hold_side
    # an arrival that starts 10 ps after the next cki rise counts from that rise
    _, hold_side = timing.code_margins(0.25e-9 + PERIOD + 10e-12 - 0.3e-9, 0.25e-9, (0.3e-9, 0.5e-9), 0.0,
                                       30e-12, PERIOD)
    assert hold_side == pytest.approx(-20e-12, abs=1e-15)


def test_code_margins_refuse_bad_input():
    for arguments in ((float("nan"), 0.25e-9, (0.3e-9, 1e-9), 0.0, 0.0, PERIOD),
                      (0.24e-9, 0.25e-9, (1e-9, 0.3e-9), 0.0, 0.0, PERIOD),
                      (0.24e-9, 0.25e-9, (0.3e-9, 1e-9), None, 0.0, PERIOD),
                      (0.24e-9, 0.25e-9, (0.3e-9, 1e-9), 0.0, 0.0, 0.0)):
        with pytest.raises(timing.TimingError):
            timing.code_margins(*arguments)


# LATCH SWEEPS

def ramp_wave(time, edges, start=0.0, width=20e-12):
    """Levels (as shares of VDD) that move along 20 ps ramps centred on the given times."""
    points = [(0.0, start * VDD)]
    level = start
    for when, new in sorted(edges):
        points += [(when - width / 2, level * VDD), (when + width / 2, new * VDD)]
        level = new
    points.append((time[-1] + 1e-9, level * VDD))
    times, values = zip(*points)
    return np.interp(time, times, values)


def latch_waves(count, guess, span, passes, setup, hold, inverted=False, close_at=None):
    """A clock that rises guess after each CKIN edge and latches whose setup and hold are given by the
    data direction: cleanly new before -setup, cleanly old after +hold, half the supply in between."""
    changes, _ = blocks.latch_schedule(count, guess, span, passes, VDD)
    cycles = blocks.LATCH_WARMUP + 2 * passes + 1
    time = np.arange(0, blocks.PULSE_START + (cycles + 1) * PERIOD, 1e-12)
    rises = [blocks.PULSE_START + cycle * PERIOD + (close_at if close_at is not None else guess)
             for cycle in range(cycles)]
    clock = [edge for rise in rises for edge in ((rise, 1), (rise + PERIOD / 2, 0))]
    waves = {"time": time, "v(ck)": ramp_wave(time, clock)}
    outputs = {latch: [] for latch in range(count)}
    for latch, when, level in changes:
        close = min(rises, key=lambda rise: abs(rise - when))
        offset = when - close
        value = level if not inverted else 1 - level
        if offset < -setup[level]:
            outputs[latch].append((when + 10e-12, value))
        elif offset > hold[level]:
            outputs[latch].append((close + PERIOD / 2 + 30e-12, value))
        else:
            outputs[latch] += [(close + 5e-12, 0.5), (close + PERIOD / 2 + 30e-12, value)]
    for latch, edges in outputs.items():
        waves[f"v(q{latch})"] = ramp_wave(time, edges, start=1.0 if inverted else 0.0)
    return waves, changes, [f"q{latch}" for latch in range(count)]


def test_latch_window_known_setup_and_hold():
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 40e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12})
    samples = blocks.latch_samples(waves, VDD, "ck", nodes, changes)
    setup, hold = blocks.latch_window(samples)
    resolution = 2 * 0.2e-9 / 16 / 8
    assert 40e-12 <= setup <= 40e-12 + resolution + 1e-15
    assert 15e-12 <= hold <= 15e-12 + resolution + 1e-15


@pytest.mark.parametrize("rising,falling", [((40e-12, 5e-12), (20e-12, 30e-12)), ((20e-12, 30e-12), (40e-12, 5e-12))])
def test_latch_window_takes_the_worse_direction_in_both_orders(rising, falling):
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: rising[0], 0: falling[0]},
                                        {1: rising[1], 0: falling[1]})
    setup, hold = blocks.latch_window(blocks.latch_samples(waves, VDD, "ck", nodes, changes))
    assert setup == pytest.approx(40e-12, abs=3.2e-12)
    assert hold == pytest.approx(30e-12, abs=3.2e-12)


def test_latch_window_of_an_inverting_latch():
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 40e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12},
                                        inverted=True)
    setup, hold = blocks.latch_window(blocks.latch_samples(waves, VDD, "ck", nodes, changes, inverted=True))
    assert setup == pytest.approx(40e-12, abs=3.2e-12)
    assert hold == pytest.approx(15e-12, abs=3.2e-12)
    # read as a plain latch, every sample is the wrong way round
    with pytest.raises(MeasureError):
        blocks.latch_window(blocks.latch_samples(waves, VDD, "ck", nodes, changes))


def test_latch_window_refuses_a_sweep_that_misses_an_end():
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 250e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12})
    with pytest.raises(MeasureError, match="rising latch sweep"):
        blocks.latch_window(blocks.latch_samples(waves, VDD, "ck", nodes, changes))


def test_latch_samples_refuse_a_clock_that_stops():
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 40e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12})
    stopped = waves["time"] > blocks.PULSE_START + 6 * PERIOD
    waves["v(ck)"][stopped] = 0.0
    with pytest.raises(MeasureError, match="half a period"):
        blocks.latch_samples(waves, VDD, "ck", nodes, changes)


def test_latch_samples_refuse_a_missing_output():
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 40e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12})
    del waves["v(q3)"]
    with pytest.raises(MeasureError, match="q3"):
        blocks.latch_samples(waves, VDD, "ck", nodes, changes)
    with pytest.raises(MeasureError):
        blocks.latch_window([])


def test_latch_schedule_alternates_and_spreads():
    changes, sources = blocks.latch_schedule(4, 0.25e-9, 0.2e-9, 2, VDD)
    assert len(changes) == 4 * 4 and len(sources) == 4
    first = [when for latch, when, level in changes[:4]]
    assert np.diff(first) == pytest.approx([0.1e-9] * 3)
    assert [level for _, _, level in changes[::4]] == [1, 0, 1, 0]
    assert changes[8][1] - changes[0][1] == pytest.approx(2 * PERIOD + 0.05e-9)


# RETIME

def detector_waves(output_delays, clock_delay, period=PERIOD):
    time = np.arange(0, 12e-9, 1e-12)
    refs = [0.5e-9 + cycle * period for cycle in range(7)]
    ref = [edge for rise in refs for edge in ((rise, 1), (rise + period / 2, 0))]
    waves = {"time": time, "v(ref)": ramp_wave(time, ref)}
    for name, (cycle, delay) in output_delays.items():
        waves[f"v({name})"] = ramp_wave(time, [(refs[cycle] + delay, 1)])
    clock = [(refs[cycle] + clock_delay, 1) for cycle in (1, 5)] + [(refs[cycle] + clock_delay, 0) for cycle in (3,)]
    waves["v(clk_logic)"] = ramp_wave(time, clock)
    return waves


@pytest.mark.parametrize("early,late", [(357e-12, 420e-12), (420e-12, 357e-12)])
def test_retime_timing_earliest_output_change(early, late):
    found = blocks.retime_timing(detector_waves({"early": (2, early), "late": (4, late)}, 194e-12), VDD)
    assert found["detector_output_s"] == pytest.approx(357e-12, abs=0.5e-12)
    assert found["retime_clock_s"] == pytest.approx(194e-12, abs=0.5e-12)


def test_retime_timing_refuses_a_detector_that_never_decides():
    waves = detector_waves({"early": (2, 357e-12), "late": (4, 420e-12)}, 194e-12)
    waves["v(early)"] = np.zeros_like(waves["time"])
    waves["v(late)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="detector output"):
        blocks.retime_timing(waves, VDD)
    waves = detector_waves({"early": (2, 357e-12), "late": (4, 420e-12)}, 194e-12)
    del waves["v(clk_logic)"]
    with pytest.raises(KeyError):
        blocks.retime_timing(waves, VDD)


def test_steady_settle_leaves_out_the_first_launch():
    time = np.arange(0, 8e-9, 1e-12)
    pins = [blocks.PULSE_START + cycle * PERIOD for cycle in range(4)]
    delays = [0.66e-9, 0.58e-9, 0.58e-9, 0.58e-9]
    waves = {"time": time, "v(ckin)": ramp_wave(time, [edge for pin in pins for edge in ((pin, 1), (pin + PERIOD / 2, 0))]),
             "v(ckd)": ramp_wave(time, [edge for pin, delay in zip(pins, delays)
                                        for edge in ((pin + delay, 1), (pin + delay + PERIOD / 2, 0))])}
    assert blocks.steady_settle(waves, VDD) == pytest.approx(0.58e-9, abs=0.5e-12)
    waves["v(ckd)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        blocks.steady_settle(waves, VDD)


def test_latch_output_moving_once_the_clock_falls_still_held():
    # old outputs that jump 5 ps before the clock's 50% fall, after it has left 90% of the supply
    waves, changes, nodes = latch_waves(16, 0.5e-9, 0.2e-9, 8, {1: 40e-12, 0: 40e-12}, {1: 15e-12, 0: 15e-12})
    held = blocks.latch_samples(waves, VDD, "ck", nodes, changes)
    for latch, when, level in changes[-16:]:
        rise = blocks.PULSE_START + (blocks.LATCH_WARMUP + 15) * PERIOD + 0.5e-9
        if when - rise > 15e-12:
            time = waves["time"]
            moved = (time > rise + PERIOD / 2 - 5e-12) & (time < rise + PERIOD)
            waves[f"v({nodes[latch]})"][moved] = level * VDD
    opened = blocks.latch_samples(waves, VDD, "ck", nodes, changes)
    assert [verdict for _, _, verdict in held[-16:]].count("old") > 4
    assert [verdict for _, _, verdict in opened[-16:]] == [verdict for _, _, verdict in held[-16:]]


def test_retime_timing_leaves_out_the_start_from_uic():
    waves = detector_waves({"early": (2, 357e-12), "late": (4, 420e-12)}, 194e-12)
    start = waves["time"] < 0.2e-9
    waves["v(late)"][start] = VDD * (waves["time"][start] > 0.05e-9)
    found = blocks.retime_timing(waves, VDD)
    assert found["detector_output_s"] == pytest.approx(357e-12, abs=0.5e-12)


# RETIME FLOP SWEEP

def flop_waves(setup, hold, first_rise=20e-9, clock_shift=0.0):
    """Both retime flops on a clk_logic of a quarter of the detector's rate. A flop takes the new level
    when its data changes before -setup of that direction, keeps the old one after +hold, and sits at
    half the supply in between; its output moves 100 ps after the clock rise."""
    changes, _, stop = blocks.hold_schedule(first_rise, VDD)
    clock_period = 4 * blocks.PD_PERIOD
    time = np.arange(0, stop + clock_period, 1e-12)
    rises = first_rise + clock_shift + clock_period * np.arange(-2, int((stop - first_rise) / clock_period) + 2)
    clock = [edge for rise in rises for edge in ((rise, 1), (rise + clock_period / 2, 0))]
    waves = {"time": time, "v(clk_logic)": ramp_wave(time, clock)}
    for flop, node in enumerate(("early_logic", "late_logic")):
        edges, level = [], 0
        for rise in rises:
            near = [(when, new) for index, when, new in changes if index == flop and abs(when - rise) < 1e-9]
            if near:
                when, new = near[0]
                offset = when - rise
                level = new if offset < -setup[new] else 1 - new if offset > hold[new] else 0.5
            edges.append((rise + 100e-12, level))
        waves[f"v({node})"] = ramp_wave(time, edges)
    return waves, changes


def flop_window(waves, changes):
    return blocks.latch_window(blocks.flop_samples(waves, VDD, "clk_logic", ["early_logic", "late_logic"], changes))


def test_flop_window_known_setup_and_hold():
    setup, hold = flop_window(*flop_waves({1: -30e-12, 0: 12e-12}, {1: 45e-12, 0: -2e-12}))
    resolution = blocks.HOLD_STEP / 2
    assert 12e-12 <= setup <= 12e-12 + resolution + 1e-15
    assert 45e-12 <= hold <= 45e-12 + resolution + 1e-15


@pytest.mark.parametrize("rising,falling", [((20e-12, 45e-12), (-10e-12, 5e-12)),
                                            ((-10e-12, 5e-12), (20e-12, 45e-12))])
def test_flop_window_takes_the_worse_direction_in_both_orders(rising, falling):
    setup, hold = flop_window(*flop_waves({1: rising[0], 0: falling[0]}, {1: rising[1], 0: falling[1]}))
    assert setup == pytest.approx(20e-12 + blocks.HOLD_STEP / 4, abs=blocks.HOLD_STEP / 4 + 1e-15)
    assert hold == pytest.approx(45e-12 + blocks.HOLD_STEP / 4, abs=blocks.HOLD_STEP / 4 + 1e-15)


def test_flop_samples_refuse_a_clock_off_the_schedule_or_a_missing_output():
    waves, changes = flop_waves({1: 10e-12, 0: 10e-12}, {1: 20e-12, 0: 20e-12}, clock_shift=blocks.PD_PERIOD)
    with pytest.raises(MeasureError, match="clk_logic rise within"):
        flop_window(waves, changes)
    waves, changes = flop_waves({1: 10e-12, 0: 10e-12}, {1: 20e-12, 0: 20e-12})
    del waves["v(late_logic)"]
    with pytest.raises(MeasureError, match="late_logic"):
        flop_window(waves, changes)


def test_flop_window_refuses_a_sweep_that_never_reads_old():
    waves, changes = flop_waves({1: 10e-12, 0: 10e-12}, {1: 200e-12, 0: 20e-12})
    with pytest.raises(MeasureError, match="rising latch sweep"):
        flop_window(waves, changes)


def test_latch_window_takes_a_clean_step_and_refuses_old_before_new():
    step = [(offset * 1e-12, level, "new" if offset < 0 else "old") for level in (0, 1) for offset in range(-20, 25, 5)]
    assert blocks.latch_window(step) == pytest.approx((5e-12, 0.0))
    crossed = [(offset, level, "old" if offset == -10e-12 and level else verdict) for offset, level, verdict in step]
    with pytest.raises(MeasureError, match="old before new"):
        blocks.latch_window(crossed)


def test_hold_schedule_sweeps_each_flop_both_ways():
    changes, sources, stop = blocks.hold_schedule(10e-9, VDD)
    offsets = np.arange(blocks.HOLD_FIRST, blocks.HOLD_LAST + 1e-15, blocks.HOLD_STEP)
    clock_period = 4 * blocks.PD_PERIOD
    for flop in (0, 1):
        for level in (0, 1):
            found = sorted((when - 10e-9) % clock_period for index, when, new in changes
                           if index == flop and new == level)
            found = [value - clock_period if value > clock_period / 2 else value for value in found]
            assert sorted(found) == pytest.approx(offsets + flop * blocks.HOLD_STEP / 2, abs=1e-15)
    assert len(sources) == 2
    assert stop > max(when for _, when, _ in changes) + clock_period / 2
