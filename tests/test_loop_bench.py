import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop
from measure import MeasureError

PERIOD = 1 / loop.FREQUENCY
VDD = 1.2
LARGEST = PERIOD / 200       # largest step of the whole loop's decks, 8.3 ps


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


def decide_line(time_ps, code, early=0, late=0, lock=0):
    return f"DECIDE {time_ps} coarse={code[0]} fine={code[1]} early={early} late={late} lock={lock}"


def code_line(time_ps, lock=1, early=0, late=0, coarse=12, fine=7, following=None, handoff=0):
    following = fine if following is None else following
    return (f"CODE {time_ps} coarse={coarse} fine={fine} next={following} lock={lock} early={early} late={late} "
            f"handoff={handoff} cal_error=0")


def test_window_check_accepts_a_quiet_lock():
    run = window_run([3e-12] * 12, [code_line(3000), code_line(9000), code_line(15000)])
    assert loop.window_check(run, 0, 20e-9, 18e-12, VDD)


def test_window_check_takes_the_logic_lock():
    # a dither decides outside the window and keeps lock
    run = window_run([3e-12] * 12, [code_line(3000), code_line(9000, early=1), code_line(15000)])
    assert loop.window_check(run, 0, 20e-9, 18e-12, VDD)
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
    assert loop.log_error(stop, LARGEST) is None
    middle = "CODE 1\nError: time reversal (1.5814e-07->1.581386295e-07) in Icarus Shim VPI!\nCODE 2\n"
    assert loop.log_error(middle, LARGEST) is None


def test_log_error_refuses_a_reversal_past_one_step_or_forward():
    # 100 ps back is twelve of the largest steps (8.3 ps); 9 ps is just past one
    assert loop.log_error("Error: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!\nCODE 1\n", LARGEST)
    assert loop.log_error("Error: time reversal (1.009e-9->1e-9) in Icarus Shim VPI!\n", LARGEST)
    assert loop.log_error("Error: time reversal (0.9e-9->1e-9) in Icarus Shim VPI!\n", LARGEST)


def test_log_error_other_errors():
    assert "Timestep too small" in loop.log_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", LARGEST)
    assert loop.log_error("Error: unknown subckt: dsk_core\n", LARGEST).startswith("Error")
    assert loop.log_error("Error: time reversal (nan->1e-9) in Icarus Shim VPI!\n", LARGEST)


def test_time_reversals_sizes_in_order():
    text = ("Error: time reversal (2e-9->1.999e-9) in Icarus Shim VPI!\n"
            "Error: time reversal (3e-9->2.996e-9) in Icarus Shim VPI!\n")
    assert loop.time_reversals(text) == pytest.approx([1e-12, 4e-12], rel=1e-6)
    assert loop.time_reversals("CODE 1\n") == []


def test_time_reversal_garbled_number_fails():
    with pytest.raises(loop.LoopError):
        loop.log_error("Error: time reversal (1e-9->e) in Icarus Shim VPI!\n", LARGEST)


# BLOCK FIGURES

def linear_blocks(coarse_step=112e-12, step=10e-12, centre=1e-12):
    return {
        "line_rise_s": [600e-12 + coarse_step * code for code in range(64)],
        "line_fall_s": [610e-12 + coarse_step * code for code in range(64)],
        "fine_rise_s": [step * code for code in range(17)],
        "fine_fall_s": [0.9 * step * code for code in range(17)],
        "pin_to_cki_s": 90e-12, "fout_to_ckout_s": 70e-12, "tree_s": 420e-12, "replica_s": 500e-12,
        "ref_s": 100e-12, "window_s": 2 * step, "centre_s": centre,
    }


def test_check_blocks_accepts_and_refuses():
    assert loop.check_blocks(linear_blocks())
    for change in ({"line_rise_s": [1e-9] * 63}, {"fine_rise_s": [float("nan")] * 17},
                   {"window_s": 0.0}, {"centre_s": None}, {"line_fall_s": list(reversed(linear_blocks()["line_fall_s"]))},
                   {"fine_fall_s": [1e-12] * 17}):
        with pytest.raises(loop.LoopError):
            loop.check_blocks({**linear_blocks(), **change})
    broken = linear_blocks()
    del broken["replica_s"]
    with pytest.raises(loop.LoopError):
        loop.check_blocks(broken)
    with pytest.raises(loop.LoopError):
        loop.check_blocks([1, 2])


def test_code_settle_from_the_logic_clock_and_the_configured_output(monkeypatch):
    monkeypatch.setattr(loop, "CODE_OUTPUT", None)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    loop.configure_code_output("ff=0.30,tt=0.55,ss=1.00")
    # clk_logic 0.24 ns after CKIN edge 4k, and the slow corner's 1.0 ns to the latches
    found = loop.code_settle({**linear_blocks(), "logic_clock_s": 0.24e-9})
    assert found == pytest.approx(1.24e-9, abs=0.01e-12)
    for value in (None, float("nan"), -0.2e-9, 1.2 * PERIOD):
        with pytest.raises(loop.LoopError, match="logic_clock_s"):
            loop.code_settle({**linear_blocks(), "logic_clock_s": value})
    with pytest.raises(loop.LoopError, match="logic_clock_s"):
        loop.code_settle(linear_blocks())


def test_code_output_needs_a_configured_corner(monkeypatch):
    monkeypatch.setattr(loop, "CODE_OUTPUT", None)
    with pytest.raises(loop.LoopError, match="not configured"):
        loop.code_settle({**linear_blocks(), "logic_clock_s": 0.24e-9})
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    for text in ("ff=0.30,tt=0.55,ss=1.00", "ff=0.3;tt=0.5", "", "tt=0.55ns"):
        with pytest.raises(loop.LoopError):
            loop.configure_code_output(text)


def test_output_delay_less_the_bridges_in_the_transistor_decks(monkeypatch):
    monkeypatch.setattr(loop, "CODE_OUTPUT", 1.0e-9)
    assert loop.output_delay("loop_top") == 1000 - round(loop.BRIDGE * 1e12)
    assert loop.output_delay("settle_top") == 1000
    monkeypatch.setattr(loop, "CODE_OUTPUT", 20e-12)
    with pytest.raises(loop.LoopError, match="bridges"):
        loop.output_delay("loop_top")


def test_divider_setting_less_the_bridges():
    # 128 ps of dsk_div4 after a ref rise, less the 27 ps of the adc, d_cosim and the dac's half edge
    found = loop.divider_setting({**linear_blocks(), "divider_s": 128e-12})
    assert found == pytest.approx(128e-12 - loop.BRIDGE, abs=1e-16)
    assert found == pytest.approx(101e-12, abs=0.01e-12)
    for value in (None, float("nan"), -50e-12, 20e-12, 0.6 * PERIOD):
        with pytest.raises(loop.LoopError, match="divider_s"):
            loop.divider_setting({**linear_blocks(), "divider_s": value})
    with pytest.raises(loop.LoopError, match="divider_s"):
        loop.divider_setting(linear_blocks())


def test_delay_table_femtoseconds_rise_before_fall():
    lines = loop.delay_table(linear_blocks(), 12.5e-12).splitlines()
    assert len(lines) == 1 + 64 + 17
    assert lines[0] == f"90000 {round(loop.BRIDGE * 1e15)} 12500"
    assert lines[1] == "600000 610000"
    assert lines[64] == f"{600000 + 63 * 112000} {610000 + 63 * 112000}"
    assert lines[65 + 16] == "160000 144000"


def test_fine_step_is_the_mean_step():
    assert loop.fine_step(linear_blocks(step=7e-12)) == pytest.approx(7e-12)


def test_settle_presets_either_side_of_the_centre():
    blocks = linear_blocks(centre=3e-12)
    # (19, 4) lies near the lock point of two periods of delay, (4, 6) near that of one
    for reset, periods in (((19, 4), 2), ((4, 6), 1)):
        assert loop.period_count(blocks, reset) == periods
        late, early = loop.settle_presets(blocks, PERIOD, 4, reset)
        late_error = loop.path_delay(blocks, *late) - periods * PERIOD
        early_error = loop.path_delay(blocks, *early) - periods * PERIOD
        assert late_error - 3e-12 == pytest.approx(40e-12, abs=5e-12)
        assert early_error - 3e-12 == pytest.approx(-40e-12, abs=5e-12)
        assert abs(late[0] - reset[0]) <= 1 and abs(early[0] - reset[0]) <= 1


def test_settle_presets_refuse_a_line_too_short():
    blocks = linear_blocks(coarse_step=1e-12, step=0.1e-12)
    blocks["line_rise_s"] = [10e-12 + 1e-12 * code for code in range(64)]
    with pytest.raises(loop.LoopError):
        loop.settle_presets(blocks, PERIOD, 4, (8, 8))
    # the reset code rests 6.7 ps early of the first lock point, and the early preset lies below the line
    blocks = linear_blocks()
    blocks["line_rise_s"] = [1100e-12 + 112e-12 * code for code in range(64)]
    assert loop.predicted_error(blocks, (0, 0), 1) == pytest.approx(-6.7e-12, abs=0.1e-12)
    with pytest.raises(loop.LoopError):
        loop.settle_presets(blocks, PERIOD, 4, (0, 0))


# SETTLED CODES

def settle_rows(moves, lock_after):
    """CODE lines of a settling run: each entry is (code, early, late) for one logic edge."""
    lines = []
    for index, ((coarse, fine), early, late) in enumerate(moves):
        lines.append(code_line(10000 + 6667 * index, lock=int(index > lock_after), early=early, late=late,
                               coarse=coarse, fine=fine))
    return loop.codes("\n".join(lines))


def test_forced_start_three_steps_outside_each_edge():
    # window +-10 ps about a centre of 1 ps, so the edges lie at +11 and -9 ps, and steps of 10 ps
    # (19, 4) rests 5.3 ps early, two periods of delay from ref to fb
    blocks = linear_blocks(step=10e-12, centre=1e-12)
    settled = (19, 4)
    periods = loop.period_count(blocks, settled)
    assert periods == 2
    code, error, offset = loop.forced_start(blocks, settled, "late")
    assert code[0] == 19 and code[1] > settled[1]
    assert error == pytest.approx(loop.path_delay(blocks, *code) - periods * PERIOD)
    assert error == pytest.approx(11e-12 + 30e-12, abs=5e-12)
    assert offset == pytest.approx(error - 11e-12)
    assert offset == pytest.approx(30e-12, abs=5e-12)
    code, error, offset = loop.forced_start(blocks, settled, "early")
    assert code[1] < settled[1]
    assert error == pytest.approx(-9e-12 - 30e-12, abs=5e-12)
    assert offset == pytest.approx(-9e-12 - error)
    assert offset == pytest.approx(30e-12, abs=5e-12)


def test_forced_start_crosses_to_the_next_coarse_code():
    # (18, 16) rests 2.7 ps late, and with the centre at -40 ps (19, 0) rests 5.3 ps early
    code, _, offset = loop.forced_start(linear_blocks(step=10e-12, centre=1e-12), (18, 16), "late")
    assert code == (19, 9)
    assert offset == pytest.approx(30e-12, abs=5e-12)
    code, _, offset = loop.forced_start(linear_blocks(step=10e-12, centre=-40e-12), (19, 0), "early")
    assert code == (18, 8)
    assert offset == pytest.approx(30e-12, abs=5e-12)


def test_forced_start_refuses_a_bad_side_or_an_unreachable_code():
    with pytest.raises(loop.LoopError):
        loop.forced_start(linear_blocks(), (20, 4), "centre")
    with pytest.raises(loop.LoopError):
        loop.forced_start(linear_blocks(), (0, 0), "early")


def test_reset_code_from_the_model():
    assert loop.reset_code({"lock_cycles": 76, "coarse": 20, "fine": 3, "cal_error": 0}) == ((20, 3), 76)
    for result in ({"lock_cycles": None, "coarse": 20, "fine": 3, "cal_error": 0},
                   {"error": "RuntimeError: boom"}, {"lock_cycles": 76, "coarse": -1, "fine": 3},
                   {"lock_cycles": 76, "coarse": 20, "fine": 17}, {"lock_cycles": 76, "coarse": 20}, None):
        with pytest.raises(loop.LoopError):
            loop.reset_code(result)


def test_decisions_follow_the_tag_under_a_hand_off():
    lines = [code_line(1000, coarse=5, fine=16, early=1), code_line(2000, coarse=6, fine=16, following=5, handoff=1),
             code_line(3000, coarse=6, fine=16, following=5, handoff=1), code_line(4000, coarse=6, fine=5)]
    moves = loop.decisions(loop.codes("\n".join(lines)), 0)
    assert moves == [(1e-9, (5, 16), (6, 5), 1, 0)]


def test_end_line_parse_and_refusals():
    assert loop.end_line("x\nEND 51000 coarse=5 fine=7 lock=1\n") == (pytest.approx(51e-9), 5, 7, 1)
    for text in ("", "END 51000 coarse=5 fine=7 lock=x\n",
                 "END 1 coarse=5 fine=7 lock=1\nEND 2 coarse=5 fine=7 lock=1\n"):
        with pytest.raises(loop.LoopError):
            loop.end_line(text)


# TRANSISTOR RUNS

def start_run(side="late", first=(0, 1), offsets=None, divide=4, lock=True, dropped=False, after=None):
    """A transistor run: forced at (5, 8), decisions at 30, 43.5 and 57 ns, lock at 43.5 ns, done at 72 ns.

    after gives the detector samples (early, late) of the four logic edges after lock."""
    early, late = first
    moved = 7 if late else 9
    cycles = 46
    if offsets is None:
        offsets = [(12e-12 if side == "late" else -12e-12) if cycle < 22 else 2e-12 for cycle in range(cycles)]
    ckin_edges = [0.3e-9 + cycle * PERIOD for cycle in range(cycles)]
    stop = ckin_edges[-1] + PERIOD
    time, ckin = clock(ckin_edges, stop)
    _, leaf = clock([edge + offset for edge, offset in zip(ckin_edges, offsets)], stop)
    _, logic = clock([1.1e-9 + index * divide * PERIOD for index in range(cycles // divide + 1)], stop)
    current = -np.full_like(time, 1e-3)
    after = after or [(0, 0)] * 5
    lines = ["MARK 1000 reset_released", "MARK 12000 released", "MARK 20000 counter_preset"]
    for index in range(9):
        edge = 30000 + index * 4500
        code = (5, 8) if edge <= 30000 else (5, moved)
        row_early, row_late = (early, late) if edge == 30000 else after[index - 4] if index > 3 else (0, 0)
        lines.append(code_line(edge, lock=int(lock and edge > 43500), early=row_early, late=row_late,
                               coarse=code[0], fine=code[1]))
        if index % 3 == 0:
            lines.append(decide_line(edge, code, row_early, row_late, int(lock and edge > 43500)))
    if lock:
        lines.append("MARK 43500 lock_asserted")
    if dropped:
        lines.append("MARK 60000 lock_dropped")
    lines += ["MARK 72000 done", f"END 72100 coarse=5 fine={moved} lock={int(lock and not dropped)}"]
    run = FakeRun({"time": time, "ckin": ckin, "leaf": leaf, "clk_logic": logic, "i(vsupply)": current},
                  "\n".join(lines))
    run.marks = loop.marks(run.text)
    return run


def test_start_result_from_the_late_side():
    result = loop.start_result(start_run(), linear_blocks(), "late", (5, 8), VDD)
    assert result["first_decision"] == "late"
    assert result["corrected_to"] == (5, 7)
    assert result["right_sign"] and result["held"] and result["state"] == "rested"
    assert [time for time, _ in result["lock_decisions"]] == [pytest.approx(57e-9)]
    assert len(result["samples"]) == 5
    assert loop.lock_lines(result)[2] == "late run in lock: t 57.000 ns, code (5, 7), early 0, late 0, decision"
    assert result["cycles_in_lock"] >= 10
    assert np.mean(result["errors"]) == pytest.approx(2e-12, abs=0.5e-12)
    assert result["error_before"] == pytest.approx(12e-12, abs=0.5e-12)
    assert np.all(np.abs(result["logic_clock_counts"] - 4) < 0.01)
    assert loop.locked_figure([result], 10e-12) == 1


def test_start_result_dithered_or_unsettled_in_lock():
    # lock asserted in the window, then a late decision in lock that follows no early one
    late = [(0, 0), (0, 0), (0, 1), (0, 0), (0, 0)]
    result = loop.start_result(start_run(after=late), linear_blocks(), "late", (5, 8), VDD)
    assert result["held"] and result["state"] == "unsettled"
    assert loop.locked_figure([result], 10e-12) == 0
    # a sample outside the window between decisions is no rest either
    result = loop.start_result(start_run(after=[(0, 0), (1, 0), (0, 0), (0, 0), (0, 0)]), linear_blocks(),
                               "late", (5, 8), VDD)
    assert result["state"] == "unsettled"


def test_start_result_needs_a_decision_in_lock():
    run = start_run()
    run.text = "\n".join(line for line in run.text.splitlines() if not line.startswith("DECIDE 57000"))
    result = loop.start_result(run, linear_blocks(), "late", (5, 8), VDD)
    assert result["lock_decisions"] == [] and not result["held"]
    assert loop.locked_figure([result], 10e-12) == 0


def rest_rows(senses):
    """Code and decision lines of a run in lock: one decision a logic edge from 10 ns, lock at the first."""
    flags = {"window": (0, 0), "early": (1, 0), "late": (0, 1), "both": (1, 1)}
    lines = []
    for index, found in enumerate(senses):
        early, late = flags[found]
        lines.append(code_line(10000 + 6667 * index, lock=int(index > 0), early=early, late=late))
        lines.append(decide_line(10000 + 6667 * index, (12, 7), early, late, int(index > 0)))
    text = "\n".join(lines)
    return loop.codes(text), loop.decided(text)


def test_rest_state_rested_dithered_unsettled_in_both_orders():
    assert loop.rest_state(*rest_rows(["window", "window", "window"]), 10e-9) == "rested"
    # lock from a dither, in both orders, and a dither that goes on
    assert loop.rest_state(*rest_rows(["late", "early"]), 10e-9) == "dithered"
    assert loop.rest_state(*rest_rows(["early", "late"]), 10e-9) == "dithered"
    assert loop.rest_state(*rest_rows(["early", "late", "early"]), 10e-9) == "dithered"
    assert loop.rest_state(*rest_rows(["late", "window", "window"]), 10e-9) == "rested"
    for senses in (["late", "late"], ["early", "early"], ["window", "late"], ["window", "early"],
                   ["late", "early", "early"], ["early", "both"]):
        assert loop.rest_state(*rest_rows(senses), 10e-9) == "unsettled", senses


def test_rest_state_needs_lines_after_lock():
    with pytest.raises(loop.LoopError):
        loop.rest_state(*rest_rows(["window"]), 10e-9)
    rows, _ = rest_rows(["late", "early"])
    with pytest.raises(loop.LoopError):
        loop.rest_state(rows, [], 10e-9)


def test_decided_parse_and_refusals():
    text = "x\n" + decide_line(5000, (20, 3), 0, 1, 1) + "\nCODE 1"
    assert loop.decided(text) == [(pytest.approx(5e-9), {"coarse": 20, "fine": 3, "early": 0, "late": 1, "lock": 1})]
    assert loop.decided("CODE 1\n") == []
    for line in ("DECIDE 5000 coarse=20 fine=3 early=0 late=1", "DECIDE 5000 coarse=20 fine=3 early=0 late=x lock=1",
                 "DECIDE garbled"):
        with pytest.raises(loop.LoopError):
            loop.decided(line)


def test_start_result_wrong_sign_fails_lock():
    # the detector calls early from the late side, so the code moves up
    result = loop.start_result(start_run(first=(1, 0)), linear_blocks(), "late", (5, 8), VDD)
    assert not result["right_sign"]
    assert loop.locked_figure([result], 10e-12) == 0
    early = loop.start_result(start_run("early", first=(1, 0)), linear_blocks(), "early", (5, 8), VDD)
    assert early["right_sign"]


def test_start_result_without_a_correction_fails_lock():
    result = loop.start_result(start_run(first=(0, 0)), linear_blocks(), "late", (5, 8), VDD)
    assert result["first_decision"] == "window" and not result["right_sign"]
    assert loop.locked_figure([result], 10e-12) == 0


def test_start_result_error_moving_away_fails_lock():
    offsets = [12e-12 if cycle < 22 else 20e-12 for cycle in range(46)]
    result = loop.start_result(start_run(offsets=offsets), linear_blocks(), "late", (5, 8), VDD)
    assert loop.locked_figure([result], 10e-12) == 0


def test_start_result_lock_dropped_or_missing():
    result = loop.start_result(start_run(dropped=True), linear_blocks(), "late", (5, 8), VDD)
    assert not result["held"]
    assert loop.locked_figure([result], 10e-12) == 0
    result = loop.start_result(start_run(lock=False), linear_blocks(), "late", (5, 8), VDD)
    assert result["errors"] is None
    assert loop.locked_figure([result], 10e-12) == 0
    with pytest.raises(loop.LoopError):
        loop.worst_error([result])


def test_start_result_wide_jitter_or_wrong_count_fails_lock():
    offsets = [12e-12 if cycle < 22 else (2e-12 if cycle % 2 else 25e-12) for cycle in range(46)]
    result = loop.start_result(start_run(offsets=offsets), linear_blocks(), "late", (5, 8), VDD)
    assert loop.locked_figure([result], 10e-12) == 0
    result = loop.start_result(start_run(divide=3), linear_blocks(), "late", (5, 8), VDD)
    assert loop.locked_figure([result], 10e-12) == 0


def test_start_result_from_another_code_fails():
    with pytest.raises(loop.LoopError):
        loop.start_result(start_run(), linear_blocks(), "late", (5, 9), VDD)


def test_logic_clock_counts_known_and_missing():
    time, logic = clock([1e-9 + index * 4 * PERIOD for index in range(5)], 40e-9)
    counts = loop.logic_clock_counts({"time": time, "clk_logic": logic}, VDD, 0, 40e-9)
    assert counts == pytest.approx([4, 4, 4, 4], abs=0.01)
    with pytest.raises(MeasureError):
        loop.logic_clock_counts({"time": time, "clk_logic": logic}, VDD, 0, 5e-9)


def test_worst_error_and_jitter_both_orders():
    small = {"side": "late", "errors": np.array([4e-12, 6e-12])}
    large = {"side": "early", "errors": np.array([-12e-12, -18e-12])}
    for order in ([small, large], [large, small]):
        side, value = loop.worst_error(order)
        assert side == "early" and value == pytest.approx(15e-12)
        side, value = loop.worst_jitter(order)
        assert side == "early" and value == pytest.approx(6e-12)


# MODEL AGREEMENT

def release_waves(logic_clock=140e-12):
    """CKIN from 1 ns, clk_logic rising logic_clock after every fourth CKIN edge, the leaf 5 ps late."""
    pins = [1e-9 + index * PERIOD for index in range(16)]
    time, ckin = clock(pins, 30e-9)
    _, logic = clock([pins[index] + logic_clock for index in (4, 8, 12)], 30e-9)
    _, leaf = clock([pin + 5e-12 for pin in pins], 30e-9)
    return pins, {"time": time, "ckin": ckin, "clk_logic": logic, "leaf": leaf}


def test_release_edge_is_the_ckin_edge_of_the_release():
    pins, waves = release_waves()
    blocks = {"logic_clock_s": 140e-12}
    released = pins[8] + 240e-12
    start = loop.release_edge(waves, VDD, released, blocks)
    assert start == pytest.approx(pins[8], abs=1e-12)
    # counted from the mark, the trajectory would begin one CKIN cycle later
    errors = loop.trajectory_errors(waves, VDD, start, pins[12] + 1e-12)
    assert errors.size == 5 and np.mean(errors) == pytest.approx(5e-12, abs=0.5e-12)
    assert loop.errors_between(waves, VDD, released, pins[12] + 1e-12).size == 4


def test_release_edge_follows_the_logic_clock():
    pins, waves = release_waves(logic_clock=600e-12)
    assert loop.release_edge(waves, VDD, pins[8] + 700e-12, {"logic_clock_s": 600e-12}) == pytest.approx(
        pins[8], abs=1e-12)
    pins, waves = release_waves(logic_clock=140e-12)
    assert loop.release_edge(waves, VDD, pins[4] + 300e-12, {"logic_clock_s": 140e-12}) == pytest.approx(
        pins[4], abs=1e-12)


def test_release_edge_refuses_missing_or_garbled_timing():
    pins, waves = release_waves()
    with pytest.raises(MeasureError):
        loop.release_edge(waves, VDD, pins[2], {"logic_clock_s": 140e-12})
    with pytest.raises(MeasureError, match="no CKIN rise"):
        loop.release_edge(waves, VDD, pins[8] + 240e-12, {"logic_clock_s": 800e-12})
    with pytest.raises(loop.LoopError):
        loop.release_edge(waves, VDD, pins[8] + 240e-12, {})


def test_model_error_known_answer():
    transistor = np.array([20e-12, 20e-12, 10e-12, 10e-12])
    assert loop.model_error(transistor + 2e-12, transistor, 10e-12) == pytest.approx(20.0)
    assert loop.model_error(list(transistor - 4e-12) + [0.0, 0.0], transistor, 10e-12) == pytest.approx(40.0)


def test_model_error_divided_by_the_forced_offset():
    # the same trajectories give half the figure from a start three steps out as from one and a half
    blocks = linear_blocks(step=10e-12, centre=1e-12)
    _, _, offset = loop.forced_start(blocks, (19, 4), "late")
    _, _, shorter = loop.forced_start(blocks, (19, 4), "late", steps=1.5)
    transistor = np.array([40e-12, 40e-12, 30e-12, 20e-12])
    figure = loop.model_error(transistor + 3e-12, transistor, offset)
    assert figure == pytest.approx(100 * 3e-12 / offset)
    assert figure == pytest.approx(10.0, abs=2.0)
    assert shorter == pytest.approx(15e-12, abs=5e-12)
    assert loop.model_error(transistor + 3e-12, transistor, shorter) == pytest.approx(100 * 3e-12 / shorter)


def test_model_error_leaves_out_the_cycles_before_the_first_model_edge():
    transistor = np.array([50e-12, 20e-12, 20e-12, 10e-12])
    model = [float("nan"), 23e-12, 17e-12, 13e-12]
    assert loop.model_error(model, transistor, 10e-12) == pytest.approx(30.0)


def test_model_error_refuses_bad_input():
    transistor = np.array([20e-12, 10e-12, 10e-12])
    with pytest.raises(loop.LoopError):
        loop.model_error([20e-12, 10e-12], transistor, 10e-12)
    with pytest.raises(loop.LoopError):
        loop.model_error([20e-12, float("nan"), 10e-12], transistor, 10e-12)
    with pytest.raises(loop.LoopError):
        loop.model_error([float("nan")] * 3, transistor, 10e-12)
    with pytest.raises(loop.LoopError):
        loop.model_error([float("nan"), float("inf"), 10e-12], transistor, 10e-12)
    with pytest.raises(loop.LoopError):
        loop.model_error(transistor, transistor, 0.0)
    with pytest.raises(loop.LoopError):
        loop.model_error(transistor, [], 10e-12)


# BEHAVIOURAL LINE

def run_plant(folder, table):
    """The settling-run top closed around the Verilog plant of tests/cases/loop, in a folder of its own."""
    root = Path(loop.ROOT)
    (folder / "line_delays.txt").write_text(table)
    sources = [root / "tests" / "cases" / "loop" / "settle_plant.sv", loop.COSIM / "settle_top.sv",
               loop.COSIM / "loop_line.sv", *sorted((root / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-I", str(loop.COSIM), "-o", str(folder / "plant.vvp"),
                    "-s", "settle_plant", *map(str, sources)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", "plant.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)


def test_behavioural_line_delay_from_the_pin_and_lock(tmp_path):
    blocks = linear_blocks(coarse_step=112.7e-12, step=10.2e-12)
    done = run_plant(tmp_path, loop.delay_table(blocks, 12e-12))
    assert done.returncode == 0, done.stderr
    # first edge at the preset (5, 4): inbuf 90 ps + outbuf 12 + line 600 + 5 x 112.7 + 4 x 10.2,
    # less the bridges
    delay = int(re.search(r"^FOUT \d+ (\d+)", done.stdout, re.M).group(1))
    assert delay == pytest.approx(90 + 12 + 600 + 5 * 112.7 + 40.8 - loop.BRIDGE * 1e12, abs=1.5)
    assert "LOCKED" in done.stdout and "TIMEOUT" not in done.stdout
    assert loop.end_line(done.stdout)[3] == 1


def test_loop_top_delays_every_output_change(tmp_path):
    sources = [Path(loop.ROOT) / "tests" / "cases" / "loop" / "output_delay_tb.sv", loop.COSIM / "loop_top.sv",
               *sorted((Path(loop.ROOT) / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-I", str(loop.COSIM), "-o", str(tmp_path / "tb.vvp"), "-s",
                    "output_delay_tb", *map(str, sources)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    raw = [(int(time), value) for time, value in re.findall(r"^RAW (\d+) (\w+)", done.stdout, re.M)]
    out = [(int(time), value) for time, value in re.findall(r"^OUT (\d+) (\w+)", done.stdout, re.M)]
    # the last value at each time leaves exactly 700 ps later; the outputs start low, not unknown
    settled = dict(raw)
    expected, level = [], "0" * 26
    for time, value in sorted(settled.items()):
        if value != level and time + 700 <= out[-1][0]:
            expected.append((time + 700, value))
        level = value
    assert len(expected) > 3
    assert out == expected
    assert all("x" not in value.lower() for _, value in out)


def test_behavioural_line_refuses_a_short_table(tmp_path):
    table = "\n".join(loop.delay_table(linear_blocks()).splitlines()[:70]) + "\n"
    done = run_plant(tmp_path, table)
    assert "fine code" in done.stdout + done.stderr
    assert "LOCKED" not in done.stdout


# DECK

def test_spice_blocks_top_level_only_and_not_twice(tmp_path):
    (tmp_path / "dsk_path.sp").write_text(".include dsk_line.sp\n.include dsk_handoff.sp\n.subckt dsk_path a\n.ends\n")
    for name in ("dsk_line", "dsk_handoff", "dsk_fine", "dsk_core"):
        (tmp_path / f"{name}.sp").write_text(f".subckt {name} a\n.ends\n")
    found = loop.spice_blocks(tmp_path, "* cells\n.subckt dsk_fine ckd tag\n.ends\n")
    assert [Path(line.split()[1]).stem for line in found] == ["dsk_core", "dsk_path"]
    found = loop.spice_blocks(tmp_path, "* cells\n")
    assert [Path(line.split()[1]).stem for line in found] == ["dsk_core", "dsk_fine", "dsk_path"]


def test_log_error_refuses_a_subcircuit_defined_twice():
    assert "redefinition" in loop.log_error("Warning: redefinition of .subckt dsk_pd, ignored\n", LARGEST)


def test_ramp_delays_rise_and_fall():
    time = np.arange(0, 3e-9, 2e-12)
    fout = VDD * np.clip((time - 1e-9) / 50e-12, 0, 1) * np.clip((1.88e-9 - time) / 50e-12, 0, 1)
    ckout = VDD * np.clip((time - 1.075e-9) / 40e-12, 0, 1) * np.clip((1.97e-9 - time) / 40e-12, 0, 1)
    rise, fall = loop.ramp_delays({"time": time, "fout": fout, "ckout": ckout}, VDD)
    assert rise == pytest.approx(70e-12, abs=1e-12)
    assert fall == pytest.approx(95e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        loop.ramp_delays({"time": time, "fout": fout, "ckout": np.zeros_like(time)}, VDD)


# RESTING BOUND

def test_rest_bound_window_moved_by_the_path_offset():
    blocks = {"window_s": 24e-12, "centre_s": -2e-12}
    leaf = np.array([-5e-12, -3e-12])            # mean -4 ps
    detector = np.array([-2e-12, -4e-12])        # mean -3 ps, so the leaf sits 1 ps early of fb's view
    low, high, offset = loop.rest_bound(blocks, leaf, detector)
    assert offset == pytest.approx(-1e-12)
    assert low == pytest.approx(-15e-12)
    assert high == pytest.approx(9e-12)
    # the offset's sign follows the leaf, not the detector
    low, high, offset = loop.rest_bound(blocks, detector, leaf)
    assert offset == pytest.approx(1e-12)
    assert (low, high) == (pytest.approx(-13e-12), pytest.approx(11e-12))


def test_rest_bound_refuses_missing_or_garbled_errors():
    blocks = {"window_s": 24e-12, "centre_s": -2e-12}
    with pytest.raises(loop.LoopError):
        loop.rest_bound(blocks, np.array([]), np.array([1e-12]))
    with pytest.raises(loop.LoopError):
        loop.rest_bound(blocks, np.array([np.nan]), np.array([1e-12]))


def test_detector_errors_fb_against_ref():
    time, ref = clock([1e-9, 1e-9 + PERIOD], 5e-9)
    _, fb = clock([1e-9 + 7e-12, 1e-9 + PERIOD + 7e-12], 5e-9)
    errors = loop.detector_errors({"time": time, "ref": ref, "fb": fb}, VDD, 0, 5e-9)
    assert errors == pytest.approx([7e-12, 7e-12], abs=0.3e-12)
    with pytest.raises(MeasureError):
        loop.detector_errors({"time": time, "ref": ref, "fb": fb}, VDD, 4e-9, 5e-9)


def test_start_result_takes_the_first_decision_after_the_preset():
    # one logic cycle with no decision after the preset, as COUNTER_PRESET = 1 gives
    run = start_run()
    lines = run.text.splitlines()
    lines.insert(lines.index("MARK 20000 counter_preset") + 1,
                 code_line(25500, lock=0, early=0, late=1, coarse=5, fine=8))
    run.text = "\n".join(lines)
    result = loop.start_result(run, linear_blocks(), "late", (5, 8), VDD)
    assert result["corrected_to"] == (5, 7) and result["right_sign"]
    # no decision after the preset at all
    run.text = "\n".join(line for line in lines if not line.startswith("DECIDE"))
    with pytest.raises(loop.LoopError):
        loop.start_result(run, linear_blocks(), "late", (5, 8), VDD)
