import numpy as np
import pytest

import loop
from measure import MeasureError

PERIOD = 1 / loop.FREQUENCY
VDD = 1.2


def clock(edges, stop, step=5e-12, rise=50e-12):
    """A trapezoid clock with rising edges centred at the given times, high for half a period."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1)
                           * np.clip((edge + PERIOD / 2 - time) / rise + 0.5, 0, 1))
    return time, VDD * value


class FakeRun:
    def __init__(self, waves, text=""):
        self.waves = waves
        self.text = text


# CODE ESTIMATE

def probe_values(base, coarse_step, fine_step):
    codes = [(4, 0), (8, 0), (8, 16)]
    return [float(loop.wrap(base + coarse * coarse_step + fine * fine_step)) for coarse, fine in codes]


def predicted(base, coarse_step, fine_step, coarse, fine):
    return float(loop.wrap(base + coarse * coarse_step + fine * fine_step))


def test_lock_estimate_finds_zero_error():
    base, coarse_step, fine_step = -0.3e-9, 100e-12, 9e-12
    coarse, fine, got_coarse, got_fine = loop.lock_estimate(probe_values(base, coarse_step, fine_step))
    assert got_coarse == pytest.approx(coarse_step, rel=1e-6)
    assert got_fine == pytest.approx(fine_step, rel=1e-6)
    assert abs(predicted(base, coarse_step, fine_step, coarse, fine)) < 1e-15
    assert 8 - 6 <= fine <= 8 + 6


def test_lock_estimate_steps_not_halved():
    # a factor of 2 in either step would move the zero by several fine steps
    base, coarse_step, fine_step = 0.2e-9, 150e-12, 14e-12
    coarse, fine, got_coarse, got_fine = loop.lock_estimate(probe_values(base, coarse_step, fine_step))
    assert got_coarse == pytest.approx(150e-12, rel=1e-6)
    assert got_fine == pytest.approx(14e-12, rel=1e-6)
    assert abs(predicted(base, coarse_step, fine_step, coarse, fine)) < 1e-15


def test_lock_estimate_wraps_past_a_period():
    # the needed delay is a little under a full period, so the code is high
    base, coarse_step, fine_step = 0.1e-9, 60e-12, 5e-12
    coarse, fine, _, _ = loop.lock_estimate(probe_values(base, coarse_step, fine_step))
    assert coarse > 8
    assert abs(predicted(base, coarse_step, fine_step, coarse, fine)) < 1e-15


def test_lock_estimate_refuses_a_reversed_step():
    values = probe_values(0.0, 100e-12, 9e-12)
    with pytest.raises(loop.LoopError):
        loop.lock_estimate([values[1], values[0], values[2]])
    with pytest.raises(loop.LoopError):
        loop.lock_estimate([values[0], values[2], values[1]])


# PROBE ERRORS

def probe_waves(offsets):
    """Reference edges every period; the feedback edge trails by the offset of the probe in force."""
    ref_edges = [loop.FIRST_EDGE + 0.1e-9 + cycle * PERIOD for cycle in range(loop.PROBE_CYCLES)]
    fb_edges = []
    for cycle, edge in enumerate(ref_edges):
        probe = sum(cycle >= change + 1 for change in loop.PROBE_CHANGES[1:])
        fb_edges.append(edge + offsets[probe])
    stop = ref_edges[-1] + PERIOD
    time, ref = clock(ref_edges, stop)
    _, fb = clock(fb_edges, stop)
    return {"time": time, "ref": ref, "fb": fb}


def test_probe_errors_known_offsets_and_sign():
    offsets = [23e-12, -41e-12, 130e-12]
    result = loop.probe_errors(FakeRun(probe_waves(offsets)), VDD)
    assert result == pytest.approx(offsets, abs=0.5e-12)


def test_probe_errors_missing_edges_fail():
    waves = probe_waves([0, 0, 0])
    cut = waves["time"] < loop.FIRST_EDGE + 12 * PERIOD
    waves = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        loop.probe_errors(FakeRun(waves), VDD)


# LOCK WINDOW

def window_run(leaf_offsets, lines):
    ckin_edges = [0.5e-9 + cycle * PERIOD for cycle in range(len(leaf_offsets))]
    leaf_edges = [edge + offset for edge, offset in zip(ckin_edges, leaf_offsets)]
    stop = ckin_edges[-1] + PERIOD
    time, ckin = clock(ckin_edges, stop)
    _, leaf = clock(leaf_edges, stop)
    return FakeRun({"time": time, "ckin": ckin, "leaf": leaf}, "\n".join(lines))


def code_line(time_ps, lock=1, early=0, late=0):
    return f"CODE {time_ps} coarse=12 fine=7 lock={lock} early={early} late={late} handoff=0 cal_error=0"


def test_window_check_accepts_a_quiet_lock():
    run = window_run([3e-12] * 12, [code_line(3000), code_line(9000), code_line(15000)])
    assert loop.window_check(run, 0, 20e-9, 18e-12, VDD)


def test_window_check_refuses_a_decision_outside():
    run = window_run([3e-12] * 12, [code_line(3000), code_line(9000, early=1), code_line(15000)])
    assert not loop.window_check(run, 0, 20e-9, 18e-12, VDD)
    run = window_run([3e-12] * 12, [code_line(3000), code_line(9000, lock=0), code_line(15000)])
    assert not loop.window_check(run, 0, 20e-9, 18e-12, VDD)


def test_window_check_refuses_jitter_wider_than_the_window():
    offsets = [3e-12] * 12
    offsets[6] = 25e-12
    run = window_run(offsets, [code_line(3000), code_line(9000)])
    assert not loop.window_check(run, 0, 20e-9, 18e-12, VDD)


def test_window_check_without_logic_lines_fails():
    run = window_run([0.0] * 12, ["MARK 100 done"])
    with pytest.raises(loop.LoopError):
        loop.window_check(run, 0, 20e-9, 18e-12, VDD)


def test_errors_between_sign_and_size():
    run = window_run([23e-12] * 8, [])
    errors = loop.errors_between(run.waves, VDD, 0, 20e-9)
    assert np.mean(errors) == pytest.approx(23e-12, abs=0.5e-12)
    run = window_run([-23e-12] * 8, [])
    errors = loop.errors_between(run.waves, VDD, 0, 20e-9)
    assert np.mean(errors) == pytest.approx(-23e-12, abs=0.5e-12)


# LOG PARSING

def test_marks_and_codes():
    text = "MARK 1200 released\nnoise\nMARK 5000 settled\n" + code_line(4000, early=1)
    found = loop.marks(text)
    assert loop.one_mark(found, "released") == pytest.approx(1.2e-9)
    assert loop.one_mark(found, "settled") == pytest.approx(5e-9)
    rows = loop.codes(text)
    assert rows[0][0] == pytest.approx(4e-9)
    assert rows[0][1]["early"] == 1 and rows[0][1]["late"] == 0
    with pytest.raises(loop.LoopError):
        loop.one_mark(found, "window_start")
    with pytest.raises(loop.LoopError):
        loop.codes("MARK 1 done\nCODE garbled")


# TDC SEED

def test_seed_error_to_the_nearest_lock():
    error, periods = loop.seed_error(18, 4.2, 14.8)
    assert periods == 1
    assert error == pytest.approx(1.0)
    error, periods = loop.seed_error(5, 4.2, 14.8)
    assert periods == 0
    assert error == pytest.approx(0.8)
    error, periods = loop.seed_error(3, 18.6, 14.8)
    assert periods == -1
    assert error == pytest.approx(0.8)


def test_seed_error_refuses_a_bad_period():
    with pytest.raises(loop.LoopError):
        loop.seed_error(18, 4.2, 0)


# LOG CHECK

def test_log_error_passes_a_small_time_reversal_anywhere():
    stop = ("MARK 58140 done\nError: time reversal (5.814e-08->5.813533607e-08) in Icarus Shim VPI!\n"
            "1 : condition met: stop  when v(done) > 0.6\ntran simulation interrupted\n")
    assert loop.log_error(stop) is None
    middle = "CODE 1\nError: time reversal (1.5814e-07->1.581386295e-07) in Icarus Shim VPI!\nCODE 2\n"
    assert loop.log_error(middle) is None


def test_log_error_refuses_a_reversal_past_one_step_or_forward():
    # 100 ps back is twelve of the largest steps (8.3 ps); 9 ps is just past one
    assert loop.log_error("Error: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!\nCODE 1\n")
    assert loop.log_error("Error: time reversal (1.009e-9->1e-9) in Icarus Shim VPI!\n")
    assert loop.log_error("Error: time reversal (0.9e-9->1e-9) in Icarus Shim VPI!\n")


def test_log_error_other_errors():
    assert "Timestep too small" in loop.log_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert loop.log_error("Error: unknown subckt: dsk_core\n").startswith("Error")
    assert loop.log_error("Error: time reversal (nan->1e-9) in Icarus Shim VPI!\n")


def test_time_reversals_sizes_in_order():
    text = ("Error: time reversal (2e-9->1.999e-9) in Icarus Shim VPI!\n"
            "Error: time reversal (3e-9->2.996e-9) in Icarus Shim VPI!\n")
    assert loop.time_reversals(text) == pytest.approx([1e-12, 4e-12], rel=1e-6)
    assert loop.time_reversals("CODE 1\n") == []


def test_time_reversal_garbled_number_fails():
    with pytest.raises(loop.LoopError):
        loop.log_error("Error: time reversal (1e-9->e) in Icarus Shim VPI!\n")
