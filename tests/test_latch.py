import re
from pathlib import Path

import numpy as np
import pytest

import latch
from measure import MeasureError, read_wrdata
from test_line_deck import deck_ratios, reset_ratios

CASES = Path(__file__).resolve().parent / "cases" / "latch"
VDD = 1.2
PERIOD = latch.PERIOD
PS = 1e-12
EDGE = 60 * PS
START = 0.4e-9


# SYNTHETIC WAVEFORMS

def corners(rises, falls, edge=EDGE):
    """Corner points of a clock with its half-supply crossings at the given times."""
    times = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    t, v = [0.0], [0.0]
    for when, level in times:
        t += [when - edge / 2, when + edge / 2]
        v += [VDD * (1 - level), VDD * level]
    t.append(times[-1][0] + PERIOD)
    v.append(v[-1])
    return np.array(t), np.array(v)


def sample(t, v, times):
    return np.interp(times, t, v)


def run(rise_delays, fall_delays, cycles=12, extra=(), missing=(), runt=None):
    """ckd and fout on one time axis; fout's edges follow ckd's by the delays, cycle by cycle."""
    rises = START + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    out_rises = [when + rise_delays[index % len(rise_delays)] for index, when in enumerate(rises)
                 if index not in missing]
    out_falls = [when + fall_delays[index % len(fall_delays)] for index, when in enumerate(falls)
                 if index not in missing]
    for when in extra:
        out_rises.append(when)
        out_falls.append(when + 100 * PS)
    times = np.arange(0, START + PERIOD * (cycles + 1), 2 * PS)
    clock = sample(*corners(rises, falls), times)
    output = sample(*corners(out_rises, out_falls), times)
    if runt is not None:
        output += 0.5 * VDD * np.clip(1 - np.abs(times - runt) / (40 * PS), 0, None)
    return {"time": times, "v(ckd)": clock, "v(fout)": output}


OLD = {"rise": 460 * PS, "fall": 447 * PS}
NEW = {"rise": 470 * PS, "fall": 457 * PS}


# EDGES

def test_edges_known_times():
    waves = run([460 * PS], [447 * PS], cycles=4)
    rises, falls, runts = latch.edges(waves["time"], waves["v(fout)"], VDD)
    assert rises == pytest.approx(START + PERIOD * np.arange(4) + 460 * PS, abs=0.01 * PS)
    assert falls == pytest.approx(START + PERIOD * (np.arange(4) + 0.5) + 447 * PS, abs=0.01 * PS)
    assert runts == 0


def test_edges_count_a_runt_and_a_bumpy_edge():
    waves = run([460 * PS], [447 * PS], cycles=4, runt=START + 0.2e-9)
    assert latch.edges(waves["time"], waves["v(fout)"], VDD)[2] == 1

    t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    v = np.array([0, 0, 0.7, 0.5, 0.7, 1.2, 1.2])
    rises, falls, runts = latch.edges(t, v, VDD)
    assert runts == 1 and falls.size == 0
    assert rises[0] == pytest.approx(3.5e-10)


def test_edges_refuse_a_flat_waveform():
    with pytest.raises(MeasureError):
        latch.edges(np.arange(10.0), np.full(10, 0.6), VDD)


# PAIRING AND EXCURSION

def test_pair_counts_extra_and_missing():
    delays, extra, missing = latch.pair([0.0, 1.0, 2.0], [0.4, 0.5, 2.4], 3.0)
    assert extra == 1 and missing == 1
    assert delays[0] == pytest.approx(0.4) and np.isnan(delays[1]) and delays[2] == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        latch.pair([], [0.4], 1.0)
    with pytest.raises(MeasureError):
        latch.pair([0.0, 1.0], [0.4], 0.5)


def test_excursion_known_answer_both_signs():
    found = latch.excursion([455e-12, 465e-12, 473e-12, 466e-12], 460e-12, 470e-12)
    assert found == pytest.approx([5e-12, 0, 3e-12, 0], abs=1e-16)
    # the interval is the same whichever code is old
    assert latch.excursion([455e-12], 470e-12, 460e-12) == pytest.approx([5e-12])


def test_sweep_known_answer_on_the_falling_edge():
    # Cycle 5 falls 3 ps after the later settled fall; its rise is inside the interval.
    falls = [450 * PS] * 5 + [460 * PS] + [455 * PS] * 6
    figures = latch.sweep_edges(run([465 * PS], falls), VDD, OLD, NEW)
    assert figures["excursion"] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert figures["fall"] == pytest.approx(3 * PS, abs=0.02 * PS) and figures["rise"] == 0
    assert figures["runts"] == figures["extra"] == figures["missing"] == 0
    # with the settled rise and fall swapped the falls at 450 ps lie 10 ps below their interval
    swapped = latch.sweep_edges(run([465 * PS], falls), VDD, {"rise": 447 * PS, "fall": 460 * PS},
                                {"rise": 457 * PS, "fall": 470 * PS})
    assert swapped["excursion"] == pytest.approx(10 * PS, abs=0.02 * PS)


def test_sweep_takes_the_worst_in_either_order():
    early = [465 * PS] * 4 + [458 * PS] + [465 * PS] * 2 + [475 * PS] + [465 * PS] * 4
    late = [465 * PS] * 4 + [475 * PS] + [465 * PS] * 2 + [458 * PS] + [465 * PS] * 4
    for rises in (early, late):
        figures = latch.sweep_edges(run(rises, [450 * PS]), VDD, OLD, NEW)
        assert figures["excursion"] == pytest.approx(5 * PS, abs=0.02 * PS)


def test_sweep_counts_runts_and_lost_edges():
    quiet = run([465 * PS], [450 * PS])
    assert latch.sweep_edges(quiet, VDD, OLD, NEW)["edges"] > 10

    figures = latch.sweep_edges(run([465 * PS], [450 * PS], runt=START + 5.2 * PERIOD), VDD, OLD, NEW)
    assert (figures["runts"], figures["extra"], figures["missing"]) == (1, 0, 0)

    figures = latch.sweep_edges(run([465 * PS], [450 * PS], missing=(6,)), VDD, OLD, NEW)
    assert (figures["runts"], figures["extra"], figures["missing"]) == (0, 0, 2)

    figures = latch.sweep_edges(run([465 * PS], [450 * PS], extra=(START + 6.85 * PERIOD,)), VDD, OLD, NEW)
    assert (figures["runts"], figures["extra"], figures["missing"]) == (0, 2, 0)


def test_sweep_refuses_a_dirty_clock():
    waves = run([465 * PS], [450 * PS])
    waves["v(ckd)"] = waves["v(ckd)"] + 0.5 * VDD * np.clip(1 - np.abs(waves["time"] - 3e-9) / 40e-12, 0, None)
    with pytest.raises(MeasureError):
        latch.sweep_edges(waves, VDD, OLD, NEW)


# REFERENCES

def test_settled_delays_from_a_file():
    found = latch.settled_delays(read_wrdata(CASES / "reference.txt", ["v(ckd)", "v(fout)"]), VDD)
    assert found["rise"] == pytest.approx(460 * PS, abs=0.01 * PS)
    assert found["fall"] == pytest.approx(447 * PS, abs=0.01 * PS)


def test_settled_delays_refuse_a_moving_run():
    waves = run([455 * PS, 456 * PS], [447 * PS], cycles=6)
    with pytest.raises(MeasureError):
        latch.settled_delays(waves, VDD)


def test_missing_or_garbled_files_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.txt", ["v(ckd)", "v(fout)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "reference.txt", ["v(ckd)", "v(fout)", "v(xfine.sb8)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "absent.txt", ["v(ckd)"])


# COVERAGE

def test_covers_needs_both_ends_and_no_gap():
    found = np.arange(-297, 298, 9) * PS
    assert latch.covers(found, 200 * PS, 250 * PS) == pytest.approx((-297 * PS, 297 * PS))
    with pytest.raises(MeasureError):
        latch.covers(found, 310 * PS, 250 * PS)
    with pytest.raises(MeasureError):
        latch.covers(found, 200 * PS, 310 * PS)
    with pytest.raises(MeasureError):
        latch.covers(np.delete(found, 30), 200 * PS, 250 * PS)


def test_report_fails_without_its_runs(tmp_path):
    with pytest.raises(MeasureError):
        latch.report(tmp_path, VDD)
    (tmp_path / "latch_track_old.txt").write_text((CASES / "reference.txt").read_text())
    with pytest.raises(MeasureError):
        latch.report(tmp_path, VDD)


def test_latch_deck_hands_off_with_the_reset_ratios():
    root = CASES.parent.parent.parent
    deck = deck_ratios((root / "benches" / "latch.sp").read_text())
    assert deck == reset_ratios((root / "rtl" / "dll_regs.sv").read_text())


def test_covers_takes_the_coarse_step_outside_the_band():
    found = np.concatenate((np.arange(-300, -70, 16), np.arange(-70, 45, 8), np.arange(50, 320, 16))) * PS
    assert latch.covers(found, 200 * PS, 250 * PS) == pytest.approx((-300 * PS, 306 * PS))
    # a gap over the coarse limit outside the band
    with pytest.raises(MeasureError, match="apart"):
        latch.covers(np.delete(found, 3), 200 * PS, 250 * PS)
    # the band must be reached even where the window is narrower
    with pytest.raises(MeasureError, match="out"):
        latch.covers(found[found < 20 * PS], 50 * PS, 10 * PS)


def test_combine_takes_the_worst_and_sums_the_counts():
    first = {"runts": 1, "extra": 0, "missing": 2, "edges": 10, "rise": 3 * PS, "fall": 1 * PS, "excursion": 3 * PS}
    second = {"runts": 0, "extra": 4, "missing": 0, "edges": 7, "rise": 2 * PS, "fall": 5 * PS, "excursion": 5 * PS}
    for order in ([first, second], [second, first]):
        found = latch.combine(order)
        assert (found["runts"], found["extra"], found["missing"], found["edges"]) == (1, 4, 2, 17)
        assert (found["rise"], found["fall"], found["excursion"]) == (3 * PS, 5 * PS, 5 * PS)
    with pytest.raises(MeasureError):
        latch.combine([])


def deck_stretches(text):
    found = {}
    for name in ("starts", "strides", "counts"):
        line = re.search(rf"^compose {name} values (.+)$", text, re.MULTILINE)
        assert line, f"no {name} in the deck"
        found[name] = [int(value) for value in line.group(1).split()]
    return found


def test_latch_deck_stretches_join_on_the_grid():
    root = CASES.parent.parent.parent
    found = deck_stretches((root / "benches" / "latch.sp").read_text())
    assert len(found["starts"]) == len(found["strides"]) == len(found["counts"]) == latch.SEGMENTS
    ends = [(start, start + (count - 1) * stride, stride)
            for start, stride, count in zip(found["starts"], found["strides"], found["counts"])]
    assert ends[0][0] == 0
    for (_, last, stride), (start, _, after) in zip(ends, ends[1:]):
        assert start - last == max(stride, after)
    # steps of 8 ps in the middle stretch, 16 ps on either side
    assert [stride for *_, stride in ends] == [2, 1, 2]
