import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks
from measure import MeasureError

VDD = 1.2
RAMP = 20e-12


def wave(time, edges):
    """A logic waveform with 20 ps ramps whose 50% crossings fall exactly at the given (time, level) edges."""
    values = np.zeros_like(time)
    level = 0.0
    points = [(0.0, 0.0)]
    for when, new in sorted(edges):
        points += [(when - RAMP / 2, level * VDD), (when + RAMP / 2, new * VDD)]
        level = new
    points.append((time[-1] + 1e-9, level * VDD))
    times, levels = zip(*points)
    values = np.interp(time, times, levels)
    return values


# PATH

def path_waves(entry, swap=False, first_late=0.0):
    """A running CKIN through a line entered at `entry`: entry gate 100 ps, chain stages 50 ps, the
    stage into ckd 80 ps, fine 0 30 ps; falling edges 2 ps a stage slower than rising ones. The
    launches before the measured one come `first_late` later at every node after the pin."""
    time = np.arange(0, 12e-9, 1e-12)
    width = blocks.PULSE_WIDTH
    period = 1 / blocks.FREQUENCY
    names = ["ckin", "cki", "xpath.ckd", "xpath.fout", "ckout", "leaf", "fb", "ref"]
    names += [f"xpath.xline.c{stage}" for stage in range(1, entry + 1)]
    edges = {name: [] for name in names}
    for launch in range(blocks.PATH_WARMUP + 1):
        pin = blocks.PULSE_START + 30e-12 + launch * period
        late = first_late if launch < blocks.PATH_WARMUP else 0.0
        cki = pin + 200e-12 + late
        rise, fall = {}, {}
        rise[entry], fall[entry] = cki + 100e-12, cki + width + 100e-12
        for stage in range(entry - 1, -1, -1):
            step = 80e-12 if stage == 0 else 50e-12
            rise[stage] = rise[stage + 1] + step
            fall[stage] = fall[stage + 1] + step + 2e-12
        if swap:
            rise[3], rise[4] = rise[4], rise[3]
        fout = (rise[0] + 30e-12, fall[0] + 30e-12)
        ckout = fout[0] + 90e-12
        times = {"ckin": (pin, pin + width), "cki": (cki, cki + width), "xpath.ckd": (rise[0], fall[0]),
                 "xpath.fout": fout, "ckout": (ckout, ckout + width), "leaf": (ckout + 350e-12, ckout + 350e-12 + width),
                 "fb": (ckout + 400e-12, ckout + 400e-12 + width), "ref": (pin + 40e-12 + late, pin + 40e-12 + late + width)}
        times.update({f"xpath.xline.c{stage}": (rise[stage], fall[stage]) for stage in range(1, entry + 1)})
        for name, (up, down) in times.items():
            edges[name] += [(up, 1), (down, 0)]
    return {"time": time, **{f"v({name})": wave(time, found) for name, found in edges.items()}}


def test_path_delays_known_line():
    found = blocks.path_delays(path_waves(8), VDD, 8)
    rise, fall = np.array(found["line_rise_s"]), np.array(found["line_fall_s"])
    # code c: entry 100, c - 1 stages of 50, the last stage 80, fine 0 30
    assert rise[5] == pytest.approx(100e-12 + 4 * 50e-12 + 80e-12 + 30e-12, abs=0.3e-12)
    assert np.diff(rise[1:]) == pytest.approx([50e-12] * 7, abs=0.3e-12)
    assert np.diff(fall[1:]) == pytest.approx([52e-12] * 7, abs=0.3e-12)
    # code 0: the entry gate drives ckd, which is 30 ps slower than a chain node
    assert rise[0] == pytest.approx(100e-12 + 30e-12 + 30e-12, abs=0.3e-12)
    assert found["pin_to_cki_s"] == pytest.approx(200e-12, abs=0.3e-12)
    assert found["fout_to_ckout_s"] == pytest.approx(90e-12, abs=0.3e-12)
    assert found["tree_s"] == pytest.approx(350e-12, abs=0.3e-12)
    assert found["replica_s"] == pytest.approx(400e-12, abs=0.3e-12)
    assert found["ref_s"] == pytest.approx(40e-12, abs=0.3e-12)


def test_path_delays_refuse_edges_out_of_order():
    with pytest.raises(MeasureError, match="in order"):
        blocks.path_delays(path_waves(8, swap=True), VDD, 8)


def test_path_delays_refuse_a_missing_edge():
    waves = path_waves(8)
    waves["v(xpath.fout)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        blocks.path_delays(waves, VDD, 8)


def test_path_delays_take_the_measured_launch():
    found = blocks.path_delays(path_waves(8, first_late=7e-12), VDD, 8)
    assert found["line_rise_s"][5] == pytest.approx(100e-12 + 4 * 50e-12 + 80e-12 + 30e-12, abs=0.3e-12)
    assert found["pin_to_cki_s"] == pytest.approx(200e-12, abs=0.3e-12)
    assert found["ref_s"] == pytest.approx(40e-12, abs=0.3e-12)


def test_path_delays_refuse_a_glitch():
    waves = path_waves(8)
    glitch = (waves["time"] > blocks.PULSE_START + 0.05e-9) & (waves["time"] < blocks.PULSE_START + 0.1e-9)
    waves["v(ckout)"][glitch] = VDD
    with pytest.raises(MeasureError, match="one a period"):
        blocks.path_delays(waves, VDD, 8)


def test_entered_directly_moves_the_line_onto_the_direct_run():
    long = {"line_rise_s": [200e-12 + 50e-12 * code for code in range(64)],
            "line_fall_s": [210e-12 + 52e-12 * code for code in range(64)], "tree_s": 350e-12}
    direct = {"line_rise_s": [0.0] * 4 + [455e-12], "line_fall_s": [0.0] * 4 + [416e-12], "tree_s": 352e-12}
    found = blocks.entered_directly(long, direct, 4)
    assert found["line_rise_s"][0] == long["line_rise_s"][0]
    assert found["line_rise_s"][4] == pytest.approx(455e-12)
    assert np.diff(found["line_rise_s"][1:]) == pytest.approx([50e-12] * 62)
    assert found["line_fall_s"][63] == pytest.approx(210e-12 + 52e-12 * 63 - 2e-12)
    assert found["tree_s"] == 352e-12


def divider_waves(clock_rises=True):
    """CKIN at 600 MHz, ref 40 ps behind it, clk_logic rising 200 ps after every fourth ref rise."""
    time = np.arange(0, 12e-9, 1e-12)
    period, width = 1 / blocks.FREQUENCY, blocks.PULSE_WIDTH
    pins = [blocks.PULSE_START + 30e-12 + cycle * period for cycle in range(6)]
    ckin = [edge for pin in pins for edge in ((pin, 1), (pin + width, 0))]
    ref = [(when + 40e-12, level) for when, level in ckin]
    clock = [(pins[index] + 40e-12 + 200e-12, 1) for index in (0, 4)]
    clock += [(when + 2 * period, 0) for when, _ in clock]
    return {"time": time, "v(ckin)": wave(time, ckin), "v(ref)": wave(time, ref),
            "v(clk_logic)": wave(time, clock if clock_rises else [])}


def test_logic_clock_from_the_ckin_rise_before_it():
    found = blocks.logic_clock(divider_waves(), VDD)
    assert found == pytest.approx(40e-12 + 200e-12, abs=0.3e-12)


def test_logic_clock_refuses_a_divider_that_never_rises():
    with pytest.raises(MeasureError):
        blocks.logic_clock(divider_waves(clock_rises=False), VDD)


def test_divider_delay_from_the_ref_rise_before_it():
    # 200 ps from the ref rise: a fall taken in place of the rise would read a half period less
    found = blocks.divider_delay(divider_waves(), VDD)
    assert found == pytest.approx(200e-12, abs=0.3e-12)
    with pytest.raises(MeasureError):
        blocks.divider_delay(divider_waves(clock_rises=False), VDD)
    with pytest.raises(KeyError):
        blocks.divider_delay({key: value for key, value in divider_waves().items() if key != "v(ref)"}, VDD)


def test_path_deck_sets_the_temperature_where_it_changes(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    runs = [(None, 63, "long.txt"), (None, 4, "direct.txt"), (-40.0, 4, "cold.txt"), (125.0, 4, "hot.txt")]
    deck = blocks.path_deck(VDD, runs)
    assert [line for line in deck.splitlines() if line.startswith("option temp")] == \
        ["option temp=-40", "option temp=125"]
    assert deck.count("\ntran ") == 4
    with pytest.raises(blocks.BlockError):
        blocks.path_deck(VDD, [(-40.0, 4, "cold.txt"), (None, 63, "long.txt")])


# FINE SECTION

def fine_waves(settle, rise_steps, fall_steps, codes=tuple(range(1, blocks.FINE_CODES)), first_short=0.0):
    """ckd and fout of the fine deck; the first launch after a code change comes first_short early."""
    period = 1 / blocks.FREQUENCY
    launches, _, _ = blocks.fine_schedule(VDD, settle, codes)
    time = np.arange(0, launches[-1] + 3e-9, 1e-12)
    base = 120e-12
    ckd, fout = [], []
    previous = 0
    for index, launch in enumerate(launches):
        code = ([0] + list(codes))[max(0, index - blocks.FINE_WARMUP + 1)]
        rise, fall = launch + settle, launch + settle + period / 2
        short = first_short if code != previous else 0.0
        previous = code
        ckd += [(rise, 1), (fall, 0)]
        fout += [(rise + base + sum(rise_steps[:code]) - short, 1), (fall + base + sum(fall_steps[:code]) - short, 0)]
    return {"time": time, "v(ckin)": wave(time, [(launch, 1) for launch in launches]),
            "v(ckd)": wave(time, ckd), "v(fout)": wave(time, fout)}


def test_fine_delays_known_steps():
    rise_steps = [14e-12, 8e-12] * 8
    fall_steps = [11e-12] * 16
    found = blocks.fine_delays(fine_waves(0.4e-9, rise_steps, fall_steps), VDD, 0.4e-9)
    assert found["fine_rise_s"][0] == 0
    assert found["fine_rise_s"][1] == pytest.approx(14e-12, abs=0.3e-12)
    assert found["fine_rise_s"][2] == pytest.approx(22e-12, abs=0.3e-12)
    assert found["fine_rise_s"][16] == pytest.approx(176e-12, abs=0.3e-12)
    assert found["fine_fall_s"][16] == pytest.approx(176e-12, abs=0.3e-12)
    assert len(found["fine_fall_s"]) == 17


def test_fine_delays_refuse_a_falling_code():
    steps = [10e-12] * 16
    steps[5] = -40e-12
    with pytest.raises(MeasureError, match="not rising"):
        blocks.fine_delays(fine_waves(0.4e-9, steps, [10e-12] * 16), VDD, 0.4e-9)


def test_fine_delays_refuse_a_missing_launch():
    waves = fine_waves(0.4e-9, [10e-12] * 16, [10e-12] * 16)
    cut = waves["time"] > waves["time"][-1] - 2.5e-9
    waves["v(ckd)"][cut] = 0.0
    with pytest.raises(MeasureError):
        blocks.fine_delays(waves, VDD, 0.4e-9)


def test_fine_schedule_lands_in_the_low_phase():
    period = 1 / blocks.FREQUENCY
    settle = 0.4e-9
    launches, changes, _ = blocks.fine_schedule(VDD, settle)
    for code, change in enumerate(changes, 1):
        rise = launches[blocks.FINE_WARMUP + code - 1] + settle
        assert rise - period / 2 + 0.3e-9 < change < rise - 0.3e-9


def test_fine_schedule_of_the_temperature_runs_sets_every_bit_at_once():
    settle = 0.4e-9
    launches, changes, bits = blocks.fine_schedule(VDD, settle, blocks.SCALING_CODES)
    assert len(launches) == blocks.FINE_WARMUP + 2
    assert len(set(bits)) == 1 and f"{changes[0]:.6e} 0" in bits[0] and f"{changes[1]:.6e}" not in bits[0]
    _, full_changes, full_bits = blocks.fine_schedule(VDD, settle)
    assert f"{full_changes[0]:.6e} 0" in full_bits[0] and f"{full_changes[15]:.6e} 0" in full_bits[15]
    for codes in ((3, 2), (0, 16), (4, 17)):
        with pytest.raises(blocks.BlockError):
            blocks.fine_schedule(VDD, settle, codes)


def test_fine_delays_of_the_temperature_runs_give_fine_16():
    rise_steps = [14e-12, 8e-12] * 8
    waves = fine_waves(0.4e-9, rise_steps, [11e-12] * 16, blocks.SCALING_CODES)
    found = blocks.fine_delays(waves, VDD, 0.4e-9, blocks.SCALING_CODES)
    assert found["fine_rise_s"] == pytest.approx([0.0, 176e-12, 176e-12], abs=0.3e-12)
    assert found["fine_fall_s"] == pytest.approx([0.0, 176e-12, 176e-12], abs=0.3e-12)
    short = fine_waves(0.4e-9, rise_steps, [11e-12] * 16, blocks.SCALING_CODES, first_short=11e-12)
    assert blocks.fine_delays(short, VDD, 0.4e-9, blocks.SCALING_CODES)["fine_rise_s"] == \
        pytest.approx([0.0, 165e-12, 176e-12], abs=0.3e-12)
    # the full schedule finds too few launches in the same run
    with pytest.raises(MeasureError):
        blocks.fine_delays(waves, VDD, 0.4e-9)


def test_temperature_control_runs_in_order(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = blocks.fine_scaling_deck(VDD, 0.4e-9, [(None, "corner.txt"), (-40.0, "cold.txt"), (125.0, "hot.txt")])
    lines = [line for line in deck.splitlines() if line.startswith(("option temp", "tran", "wrdata"))]
    assert [line.split()[0] + " " + line.split()[1] for line in lines] == [
        "tran 5p", "wrdata corner.txt", "option temp=-40", "tran 5p", "wrdata cold.txt",
        "option temp=125", "tran 5p", "wrdata hot.txt"]
    assert ".temp" not in deck
    deck = blocks.pd_scaling_deck(VDD, [(-40.0, "cold.txt")], -20e-12, blocks.detector_stop(-20e-12, 10e-12))
    assert ".temp -40" in deck and "option temp" not in deck
    with pytest.raises(blocks.BlockError):
        blocks.fine_scaling_deck(VDD, 0.4e-9, [(-40.0, "cold.txt"), (None, "corner.txt")])


# TEMPERATURE RATIOS OF THE FINE SECTION AND THE DETECTOR

CORNER_WINDOW = {"window_s": 24e-12, "centre_s": -1.5e-12}


def test_section_ratios_known_answer():
    fine_runs = {None: 160e-12, -40.0: 150e-12, 125.0: 176e-12}
    windows = {-40.0: {"window_s": 22e-12, "centre_s": -2.5e-12}, 125.0: {"window_s": 27e-12, "centre_s": 0.5e-12}}
    cold = blocks.section_ratios(fine_runs, windows, CORNER_WINDOW, -40.0)
    assert cold == pytest.approx({"fine": 0.9375, "window": 22 / 24, "centre_shift_s": -1e-12})
    hot = blocks.section_ratios(fine_runs, windows, CORNER_WINDOW, 125.0)
    assert hot == pytest.approx({"fine": 1.1, "window": 1.125, "centre_shift_s": 2e-12})


def test_section_ratios_refuse_a_missing_or_garbled_run():
    windows = {-40.0: {"window_s": 22e-12, "centre_s": -2.5e-12}}
    with pytest.raises(MeasureError, match="-40"):
        blocks.section_ratios({-40.0: 150e-12}, windows, CORNER_WINDOW, -40.0)
    with pytest.raises(MeasureError, match="125"):
        blocks.section_ratios({None: 160e-12, 125.0: 170e-12}, windows, CORNER_WINDOW, 125.0)
    with pytest.raises(MeasureError, match="fine"):
        blocks.section_ratios({None: 160e-12, -40.0: -150e-12}, windows, CORNER_WINDOW, -40.0)
    with pytest.raises(MeasureError, match="window"):
        blocks.section_ratios({None: 160e-12, -40.0: 150e-12}, {-40.0: {"window_s": float("nan"), "centre_s": 0.0}},
                              CORNER_WINDOW, -40.0)
    with pytest.raises(MeasureError, match="centre"):
        blocks.section_ratios({None: 160e-12, -40.0: 150e-12}, {-40.0: {"window_s": 24e-12, "centre_s": 14e-12}},
                              CORNER_WINDOW, -40.0)


# DETECTOR

def detector_waves(low, high, swap=False, shift=2e-12, scatter=(0.0,), overlap=False, start=-blocks.PD_SPAN,
                   end=blocks.PD_SPAN):
    """fb walks through ref as the deck makes it; both outputs stay low while fb's edge lies in [low, high].

    The fb edges sit `shift` later than the walk, as a buffer difference would put them, and each
    cycle's edge departs from the walk by the next value of `scatter` in turn, as the step grid
    moves it; the detector decides on the edge itself. With `overlap` one edge just inside the low
    end reads early."""
    period = blocks.PD_PERIOD
    cycles = int(round((end - start) / blocks.PD_STEP)) + 2
    offsets = start + np.arange(cycles) * blocks.PD_STEP
    refs = 0.5e-9 + np.arange(cycles + 1) * period
    time = np.arange(0, refs[-1] + period, 0.25e-12)
    early, late, fbs = [], [], []
    flagged = False
    for index, (ref, offset) in enumerate(zip(refs, offsets)):
        seen = offset + shift + scatter[index % len(scatter)]
        is_early, is_late = seen < low - 1e-15, seen > high + 1e-15
        if overlap and not flagged and low + 0.2e-12 < seen < high:
            is_early = flagged = True
        if swap:
            is_early, is_late = is_late, is_early
        early.append((ref + 250e-12, int(is_early)))
        late.append((ref + 250e-12, int(is_late)))
        fbs += [(ref + seen, 1), (ref + seen + period / 2, 0)]
    return {"time": time,
            "v(ref)": wave(time, [item for ref in refs for item in ((ref, 1), (ref + period / 2, 0))]),
            "v(fb)": wave(time, fbs), "v(early)": wave(time, early), "v(late)": wave(time, late)}


@pytest.mark.parametrize("low, high", [(-8e-12, 10e-12), (-12e-12, 4e-12)])
def test_detector_window_and_centre(low, high):
    found = blocks.detector_window(detector_waves(low, high, scatter=(0.7e-12, -0.7e-12, 0.0)), VDD)
    step = blocks.PD_STEP
    assert found["window_s"] == pytest.approx(high - low, abs=step + 0.1e-12)
    assert found["centre_s"] == pytest.approx((low + high) / 2, abs=step / 2 + 0.1e-12)


def test_detector_window_of_a_shorter_walk():
    waves = detector_waves(-12e-12, 9e-12, start=-18e-12, end=15e-12)
    found = blocks.detector_window(waves, VDD, -18e-12)
    assert found["window_s"] == pytest.approx(21e-12, abs=blocks.PD_STEP + 0.1e-12)
    assert found["centre_s"] == pytest.approx(-1.5e-12, abs=blocks.PD_STEP / 2 + 0.1e-12)
    with pytest.raises(MeasureError, match="both sides"):
        blocks.detector_window(detector_waves(-16e-12, 9e-12, start=-14e-12, end=15e-12), VDD, -14e-12)


def test_detector_window_follows_the_fb_edges_off_the_walk():
    # the edges near the low end come 1.2 ps after the walk, those near the high end 1.2 ps before it
    scatter = [1.2e-12] * 3 + [-1.2e-12] * 3
    found = blocks.detector_window(detector_waves(-9.6e-12, 8.7e-12, scatter=scatter), VDD)
    assert found["window_s"] == pytest.approx(18.3e-12, abs=0.6e-12)
    assert found["centre_s"] == pytest.approx(-0.45e-12, abs=0.3e-12)


def test_detector_window_edges_in_both_orders():
    narrow = blocks.detector_window(detector_waves(-4e-12, 6e-12), VDD)
    wide = blocks.detector_window(detector_waves(-14e-12, 6e-12), VDD)
    assert wide["window_s"] - narrow["window_s"] == pytest.approx(10e-12, abs=0.6e-12)
    assert narrow["centre_s"] - wide["centre_s"] == pytest.approx(5e-12, abs=0.3e-12)


def test_detector_refuses_swapped_outputs():
    with pytest.raises(MeasureError):
        blocks.detector_window(detector_waves(-8e-12, 10e-12, swap=True), VDD)


def test_detector_refuses_an_early_edge_inside_the_window():
    with pytest.raises(MeasureError, match="one interval"):
        blocks.detector_window(detector_waves(-8e-12, 10e-12, overlap=True), VDD)


def test_detector_refuses_a_walk_that_stays_inside():
    with pytest.raises(MeasureError, match="both sides"):
        blocks.detector_window(detector_waves(-60e-12, 60e-12), VDD)


def test_detector_refuses_missing_decisions():
    waves = detector_waves(-8e-12, 10e-12)
    waves["v(fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        blocks.detector_window(waves, VDD)


# TDC FIT

def test_fit_turn_recovers_turn_and_offset():
    step = 100e-12
    readings = []
    for interval in np.linspace(0.4e-9, 3.6e-9, 9):
        raw = interval / step - 3.3
        count = int(raw // 16.9)
        readings.append((count, raw - 16.9 * count, interval))
    found = blocks.fit_turn(readings, step)
    assert found["tdc_turn"] == pytest.approx(16.9, abs=2e-3)
    assert found["tdc_offset"] == pytest.approx(3.3, abs=0.01)


def test_fit_turn_refuses_one_count():
    with pytest.raises(MeasureError):
        blocks.fit_turn([(0, 3, 0.6e-9), (0, 8, 1.1e-9), (0, 12, 1.5e-9)], 100e-12)


# LOGS AND RESULTS

def test_log_checks():
    assert blocks.log_error("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n") is None
    assert blocks.log_error("Error on line 12 :\n") is not None
    blocks.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27\n", -40.0, "log")
    two = "Doing analysis at TEMP = 25.000000\nDoing analysis at TEMP = 25.000000\nDoing analysis at TEMP = 125.000000\n"
    assert blocks.check_temperature(two, [25.0, 125.0], "log") == [25.0, 125.0]
    with pytest.raises(blocks.BlockError):
        blocks.check_temperature(two, [25.0, -40.0], "log")
    with pytest.raises(blocks.BlockError):
        blocks.check_temperature("Doing analysis at TEMP = 25.000000 and TNOM = 27\n", 125.0, "log")
    with pytest.raises(blocks.BlockError):
        blocks.check_temperature("no analysis\n", 125.0, "log")


def complete_result():
    result = {key: ([1e-10] * length if length else 1e-10) for key, length in blocks.KEYS.items()}
    return result


def test_check_accepts_a_whole_result_and_refuses_gaps():
    blocks.check(complete_result())
    missing = complete_result()
    del missing["centre_s"]
    with pytest.raises(blocks.BlockError, match="centre_s"):
        blocks.check(missing)
    short = complete_result()
    short["line_rise_s"] = short["line_rise_s"][:63]
    with pytest.raises(blocks.BlockError):
        blocks.check(short)
    broken = complete_result()
    broken["tree_s"] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.check(broken)


def test_measure_needs_the_signoff_pair(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.measure(tmp_path, 1.2)


# DONE RUNS

def deck_files(top, bench, header_text="* tt\n.temp 25\n"):
    """A signoff-like run folder top/spec/BENCH/tt with its header and the block folder."""
    corner = top / "spec" / bench / "tt"
    (corner / "blocks").mkdir(parents=True)
    (corner / "header.spice").write_text(header_text)
    return corner / "blocks", corner / "header.spice"


def block_deck(header, comment="* title"):
    return f"{comment}\n.include {header}\nvsupply vdd 0 1.2\n.control\nwrdata out.txt v(vdd)\n.endc\n.end\n"


@pytest.fixture
def init_folder(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/some/root' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return init


def fake_simulate(calls):
    def simulate(folder, name):
        calls.append(folder)
        (folder / "out.txt").write_text(f"written in {folder}\n")
        log = "Doing analysis at TEMP = 25.000000 and TNOM = 27\nTotal analysis time (seconds) = 1.5\n"
        (folder / f"{name}.log").write_text(log)
        blocks.CPU_SECONDS[str(folder / name)] = 1.5
        return log
    return simulate


def test_deck_key_reads_included_files_and_skips_comments(tmp_path, init_folder):
    model, model_header = deck_files(tmp_path, "model")
    loop, loop_header = deck_files(tmp_path, "loop")
    key = blocks.deck_key(model, block_deck(model_header))
    assert blocks.deck_key(loop, block_deck(loop_header, "* another title")) == key
    loop_header.write_text("* tt\n.temp 125\n")
    assert blocks.deck_key(loop, block_deck(loop_header)) != key
    # the search path holds the project's root, which a fault's copy moves
    (init_folder / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/other' )\n")
    assert blocks.deck_key(model, block_deck(model_header)) == key
    (init_folder / ".spiceinit").write_text("set num_threads=4\n")
    assert blocks.deck_key(model, block_deck(model_header)) != key
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.deck_key(model, block_deck(tmp_path / "missing.spice"))


def test_run_deck_takes_a_done_run_of_the_same_deck(tmp_path, init_folder, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "simulate", fake_simulate(calls))
    model, model_header = deck_files(tmp_path, "model")
    loop, loop_header = deck_files(tmp_path, "loop")
    blocks.run_deck(model, "pd", block_deck(model_header), None)
    log = blocks.run_deck(loop, "pd", block_deck(loop_header), None)
    assert calls == [model]
    assert not list((tmp_path / "block-runs").rglob("*.log"))   # nor a kept copy
    assert (loop / "out.txt").read_text() == f"written in {model}\n"
    assert not (loop / "pd.log").exists()   # the CPU report counts each ngspice log once
    assert (loop / "pd.copied-log").read_text().startswith("# ngspice did not run this deck here")
    assert blocks.CPU_SECONDS[str(loop / "pd")] == 0.0
    assert "TEMP = 25" in log
    # another deck runs
    loop_header.write_text("* tt\n.temp 25\n.param other=1\n")
    blocks.run_deck(loop, "pd", block_deck(loop_header), None)
    assert calls == [model, loop]


def test_a_fault_run_reads_the_done_runs_of_the_run_around_it(tmp_path, init_folder, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "simulate", fake_simulate(calls))
    model, model_header = deck_files(tmp_path / "main", "model")
    blocks.run_deck(model, "pd", block_deck(model_header), None)
    fault, fault_header = deck_files(tmp_path / "main" / "faults" / "one" / "run", "model")
    blocks.run_deck(fault, "pd", block_deck(fault_header), None)
    assert calls == [model]
    # a run beside it, or one that merely lies inside another's folder, is not read
    other, other_header = deck_files(tmp_path / "beside", "model")
    blocks.run_deck(other, "pd", block_deck(other_header), None)
    inner, inner_header = deck_files(tmp_path / "main" / "kept" / "run", "model")
    blocks.run_deck(inner, "pd", block_deck(inner_header), None)
    assert calls == [model, other, inner]


def test_a_done_run_with_other_outputs_or_a_failed_log_is_refused(tmp_path, init_folder, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "simulate", fake_simulate(calls))
    model, model_header = deck_files(tmp_path, "model")
    blocks.run_deck(model, "pd", block_deck(model_header), None)
    key = blocks.deck_key(model, block_deck(model_header))
    entry = tmp_path / "block-runs" / key
    done = json.loads((entry / "done.json").read_text())
    (entry / "done.json").write_text(json.dumps({**done, "outputs": ["other.txt"]}))
    loop, loop_header = deck_files(tmp_path, "loop")
    with pytest.raises(blocks.BlockError, match="wrote"):
        blocks.run_deck(loop, "pd", block_deck(loop_header), None)
    (entry / "done.json").write_text(json.dumps(done))
    (entry / "ngspice-log").write_text("Error on line 3 :\n")
    with pytest.raises(blocks.BlockError, match="failed"):
        blocks.run_deck(loop, "pd", block_deck(loop_header), None)


# BLOCK FILES

def test_block_files_take_a_drawn_block_from_the_netlist():
    names = ["dsk_path", "dsk_fine", "dsk_line"]
    schematic = [path.name for path in blocks.block_files(names)]
    assert schematic == ["dsk_path.sp", "dsk_fine.sp"]
    extracted = [path.name for path in blocks.block_files(names, "* extracted\n.SUBCKT dsk_fine ckd tag\n.ends\n")]
    assert extracted == ["dsk_path.sp"]


def test_block_files_keep_a_block_the_netlist_only_names():
    netlist = "xfine ckd tag dsk_fine\n.subckt dsk_fine_inv in out VDD VSS\n.ends\n"
    assert [path.name for path in blocks.block_files(["dsk_fine"], netlist)] == ["dsk_fine.sp"]
