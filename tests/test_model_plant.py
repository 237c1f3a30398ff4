import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import plant
from measure import tdc_code, tdc_steps

PERIOD = 1 / 600e6


def parameters(temp=25.0):
    """A plant with round numbers: 100 ps steps after 500 ps at code 0, 10 ps fine steps."""
    line = [500e-12 + 100e-12 * code for code in range(64)]
    return {"line_rise_s": line, "line_fall_s": line, "fine_rise_s": [10e-12 * code for code in range(17)],
            "fine_fall_s": [10e-12 * code for code in range(17)], "ckd_to_fout_s": 200e-12,
            "pin_to_cki_s": 200e-12, "fout_to_ckout_s": 100e-12, "tree_s": 350e-12, "replica_s": 400e-12,
            "ref_s": 50e-12, "window_s": 20e-12, "centre_s": 0.0, "tdc_turn": 17.0, "tdc_offset": 3.0,
            "vdd": 1.2, "temp": temp, "select_setup_s": 60e-12, "fine_setup_s": 40e-12,
            "detector_output_s": 360e-12, "retime_clock_s": 200e-12, "logic_clock_s": 240e-12,
            "code_output_s": 550e-12}


def uniform(ratio, shift=0.0):
    """Every delay at one ratio, and the detector's centre moved by a shift."""
    return {**dict.fromkeys(plant.SCALED, ratio), **dict.fromkeys(plant.SHIFTED, shift)}


def loop_with(coarse, fine, temperature=None, ratios=None, cycles=80):
    blocks = parameters()
    loop = plant.Loop(blocks, plant.Scaling(25.0, ratios), temperature)
    loop.edges = [index * PERIOD for index in range(4 * cycles)]
    loop.logic_outputs(0, 1 << coarse, (1 << fine) - 1, (1 << fine) - 1, 0)
    loop.final_until = loop.edges[-1]
    return loop


# CODES AND TDC

def test_codes_decode_and_refuse_garbled_buses():
    assert plant.coarse_code(1 << 17) == 17
    assert plant.coarse_code(0) == -1
    assert plant.fine_count(0x07FF) == 11
    with pytest.raises(plant.PlantError):
        plant.coarse_code((1 << 3) | (1 << 9))
    with pytest.raises(plant.PlantError):
        plant.fine_count(0x0101)


@pytest.mark.parametrize("code", range(18))
def test_phase_bits_decode_as_the_logic_does(code):
    bits = plant.phase_bits(code)
    assert tdc_code([(bits >> stage) & 1 for stage in range(9)]) == code


def test_tdc_reading_counts_turns_and_phase():
    step = 100e-12
    count, bits = plant.tdc_reading((3.0 + 17.0 * 2 + 12.0) * step, step, 17.0, 3.0)
    assert count == 2
    assert bits == 0b000001111           # code 13, four taps high on the rising wave
    assert tdc_steps(count, [(bits >> stage) & 1 for stage in range(9)], 17, 3) == 3 + 34 + 12
    assert plant.tdc_reading(3.2 * step, step, 17.0, 3.0) == (0, plant.IDLE_PHASE)


# TEMPERATURE

def test_scaling_is_linear_between_runs_and_refuses_outside():
    scaling = plant.Scaling(25.0, {-40.0: uniform(0.9), 125.0: uniform(1.2)})
    assert scaling.ratio("chain", 25.0) == 1.0
    assert scaling.ratio("chain", -7.5) == pytest.approx(0.95)
    assert scaling.ratio("chain", 75.0) == pytest.approx(1.1)
    with pytest.raises(plant.PlantError):
        scaling.ratio("chain", 130.0)
    with pytest.raises(plant.PlantError):
        plant.Scaling(25.0).ratio("chain", -40.0)


def test_scaling_shifts_the_centre_linearly():
    scaling = plant.Scaling(25.0, {-40.0: uniform(0.9, -2.6e-12), 125.0: uniform(1.2, 4e-12)})
    assert scaling.shift("centre_shift_s", 25.0) == 0.0
    assert scaling.shift("centre_shift_s", -7.5) == pytest.approx(-1.3e-12)
    assert scaling.shift("centre_shift_s", 75.0) == pytest.approx(2e-12)
    assert scaling.shift("centre_shift_s", np.array([-40.0, 125.0])) == pytest.approx([-2.6e-12, 4e-12])


@pytest.mark.parametrize("name,value", [("fine", None), ("window", 0.0), ("fine", -1.1), ("window", "1.1"),
                                        ("centre_shift_s", None), ("centre_shift_s", float("nan")),
                                        ("fine", True)])
def test_scaling_refuses_a_missing_or_garbled_section_ratio(name, value):
    ratios = uniform(0.9)
    if value is None:
        del ratios[name]
    else:
        ratios[name] = value
    with pytest.raises(plant.PlantError, match=name):
        plant.Scaling(25.0, {-40.0: ratios})


def test_fine_window_and_centre_scale_apart_from_the_chain():
    ratios = {**uniform(1.0), "chain": 1.1, "fine": 0.9, "window": 1.25, "centre_shift_s": -2e-12}
    delays = plant.delays_at(parameters(), plant.Scaling(25.0, {125.0: ratios}), 125.0)
    assert delays.fine[16] == pytest.approx(160e-12 * 0.9)
    assert delays.line[5] - delays.line[4] == pytest.approx(100e-12 * 1.1)
    assert delays.window == pytest.approx(25e-12)
    assert delays.centre == pytest.approx(-2e-12)
    # swapped, the chain's ratio must not reach the fine section
    swapped = {**ratios, "chain": 0.9, "fine": 1.1}
    delays = plant.delays_at(parameters(), plant.Scaling(25.0, {125.0: swapped}), 125.0)
    assert delays.fine[16] == pytest.approx(160e-12 * 1.1)
    assert delays.line[5] - delays.line[4] == pytest.approx(100e-12 * 0.9)


def test_decision_reads_the_window_at_its_own_temperature():
    # at (5, 3) fb comes 13.3 ps late of the centre: outside the 20 ps corner window, inside 1.5 of it
    ratios = {**uniform(1.0), "window": 1.5}
    hot = loop_with(5, 3, lambda time: 125.0, {125.0: ratios}).decide(60)
    corner = loop_with(5, 3, lambda time: 25.0, {125.0: ratios}).decide(60)
    assert hot.offset == pytest.approx(corner.offset) and corner.offset == pytest.approx(13.33e-12, abs=0.01e-12)
    assert corner.late and not hot.late and not hot.early
    # the centre moved 3 ps early puts the same edge 16.3 ps late, outside the wider window as well
    shifted = loop_with(5, 3, lambda time: 125.0, {125.0: {**ratios, "centre_shift_s": -3e-12}}).decide(60)
    assert shifted.late and not shifted.early


def test_profile_ramps_and_holds():
    profile = plant.Profile([(1e-6, -40.0), (2e-6, 125.0)])
    assert profile(0.0) == -40.0
    assert profile(1.5e-6) == pytest.approx(42.5)
    assert profile(np.array([1e-6, 3e-6])) == pytest.approx([-40.0, 125.0])


# EDGES AND DECISIONS

def test_launch_adds_the_path_delays():
    loop = loop_with(10, 4)
    launch = loop.launch(40)
    fout = loop.edges[40] + 200e-12 + 1500e-12 + 40e-12
    assert launch.fb == pytest.approx(fout + 100e-12 + 400e-12)
    assert launch.leaf == pytest.approx(fout + 100e-12 + 350e-12)


def test_decision_signs():
    # fb comes 1200 ps + 100 ps a coarse step + 10 ps a fine step after its pin edge; ref 50 ps after the next
    early = loop_with(5, 0).decide(60)
    assert early.early and not early.late
    assert early.offset == pytest.approx(1700e-12 - PERIOD - 50e-12)
    inside = loop_with(5, 2).decide(60)
    assert not inside.early and not inside.late
    late = loop_with(5, 4).decide(60)
    assert late.late and not late.early
    # the receive tree is 50 ps faster than replica and fbbuf, which is what ref adds
    assert inside.error == pytest.approx(inside.offset, abs=1e-15)


def test_leaf_error_is_wrapped_to_half_a_period():
    assert plant.wrap(0.9 * PERIOD, PERIOD) == pytest.approx(-0.1 * PERIOD)
    assert plant.wrap(-0.6 * PERIOD, PERIOD) == pytest.approx(0.4 * PERIOD)


def test_steady_decisions_agree_with_decide_through_a_ramp():
    ratios = {-40.0: {**uniform(0.8, -2e-12), "fine": 0.85, "window": 0.7},
              125.0: {**uniform(1.2, 3e-12), "fine": 1.1, "window": 1.3}}
    profile = plant.Profile([(0.0, -40.0), (60 * 4 * PERIOD, 125.0)])
    loop = loop_with(5, 2, profile, ratios, cycles=80)
    steady = loop.steady_decisions(4, 70)
    for row, cycle in enumerate(range(4, 70)):
        decision = loop.decide(4 * cycle - 1)
        assert steady["early"][row] == decision.early
        assert steady["late"][row] == decision.late
        assert steady["offset"][row] == pytest.approx(decision.offset, abs=1e-15)
        assert steady["error"][row] == pytest.approx(decision.error, abs=1e-15)
    assert steady["early"].any() and steady["late"].any()


def test_missing_fb_reads_late():
    loop = loop_with(10, 4)
    loop.codes[-1].coarse = -1
    loop.launches.clear()
    decision = loop.decide(60)
    assert decision.late and not decision.early and math.isnan(decision.error)


def switched(settle, change=40):
    """A plant whose codes move from (10, 4) to (11, 6) at logic edge `change`, reaching the latches
    settle after CKIN edge `change`."""
    loop = plant.Loop(parameters(), plant.Scaling(25.0), code_settle=settle)
    loop.edges = [index * PERIOD for index in range(320)]
    loop.logic_outputs(0, 1 << 10, (1 << 4) - 1, (1 << 4) - 1, 0)
    loop.logic_outputs(change, 1 << 11, (1 << 6) - 1, (1 << 6) - 1, 0)
    loop.final_until = loop.edges[-1]
    return loop


def test_select_latch_closes_its_setup_before_the_cki_rise():
    # CKIN edge 44's cki rises 200 ps after it, so codes from edge 40 must settle by 4 periods + 140 ps
    assert switched(4 * PERIOD + 139e-12).launch(44).coarse == 11
    late = switched(4 * PERIOD + 141e-12)
    assert late.launch(44).coarse == 10 and late.launch(45).coarse == 11


def test_fine_latch_closes_its_setup_before_the_ckd_rise():
    # ckd of coarse 10 rises 200 + 1300 ps after its CKIN edge; the fine code needs 40 ps before that
    ckd = 200e-12 + 1300e-12
    early = switched(4 * PERIOD + ckd - 41e-12, change=40)
    assert (early.launch(44).coarse, early.launch(44).fine) == (10, 6)
    late = switched(4 * PERIOD + ckd - 39e-12, change=40)
    assert (late.launch(44).coarse, late.launch(44).fine) == (10, 4)


def test_code_settle_defaults_to_the_logic_clock_and_the_output_delay():
    assert plant.Loop(parameters()).code_settle == pytest.approx(790e-12)
    assert plant.Loop(parameters(), code_settle=-0.5e-9).code_settle == pytest.approx(-0.5e-9)


@pytest.mark.parametrize("name", ["select_setup_s", "fine_setup_s", "detector_output_s", "retime_clock_s",
                                  "logic_clock_s", "code_output_s"])
def test_loop_refuses_a_missing_timing_figure(name):
    blocks = parameters()
    del blocks[name]
    with pytest.raises(plant.PlantError, match=name):
        plant.Loop(blocks)
    blocks[name] = float("nan")
    with pytest.raises(plant.PlantError, match=name):
        plant.Loop(blocks)


def test_loop_refuses_a_retime_clock_after_the_detector_output():
    blocks = {**parameters(), "retime_clock_s": 370e-12}
    with pytest.raises(plant.PlantError, match="retime"):
        plant.Loop(blocks)


def test_tag_takes_the_next_code():
    loop = loop_with(10, 4)
    loop.logic_outputs(40, 1 << 11, (1 << 16) - 1, (1 << 5) - 1, 1)
    loop.final_until = loop.edges[-1]
    tagged = loop.launch(44)
    assert (tagged.coarse, tagged.fine, tagged.tag) == (11, 5, True)
    assert loop.launch(30).coarse == 10
