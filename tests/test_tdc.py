import numpy as np
import pytest

import measure
import tdc
from measure import MeasureError

VDD = 1.2


# REGISTER DEFAULTS

def test_register_defaults_known_answer():
    text = "if (!rst_n) begin\n    tdc_turn   <= 5'd16;\n    tdc_offset <= 3'sd2;   // note\nend\n"
    assert tdc.register_defaults(text) == (16, 2)


def test_register_defaults_negative_offset():
    text = "tdc_turn <= 5'd18;\ntdc_offset <= -3'sd3;\n{tdc_offset, tdc_turn} <= wdata;\n"
    assert tdc.register_defaults(text) == (18, -3)


def test_register_defaults_of_the_register_block():
    turn, offset = tdc.register_defaults(tdc.REGISTERS.read_text())
    assert 14 <= turn <= 20
    assert -4 <= offset <= 3


@pytest.mark.parametrize("text", [
    "tdc_turn <= 5'd17;\n",
    "tdc_turn <= 5'd17;\ntdc_offset <= 3'sd3;\ntdc_offset <= 3'sd1;\n",
    "tdc_turn <= 5'd0;\ntdc_offset <= 3'sd3;\n",
    "tdc_turn <= 5'd17;\ntdc_offset <= 3'sd7;\n",
    "tdc_turn <= TURN;\ntdc_offset <= 3'sd3;\n",
    "",
])
def test_register_defaults_refuse_garbled_text(text):
    with pytest.raises(MeasureError):
        tdc.register_defaults(text)


# PHASE TABLE

def test_phase_table_of_the_logic():
    # codes 9 and 10 share a value, the short code after tap 8 falls
    assert measure.TDC_PHASE_STEPS == (0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 9, 10, 11, 12, 13, 14, 15, 16)
    assert len(measure.TDC_PHASE_STEPS) == tdc.CODES


def table_text(entries):
    return "".join(f"            5'd{code}: phase_steps = 5'd{steps};\n" for code, steps in entries)


def test_phase_table_known_answer():
    entries = [(code, 2 * code) for code in range(18)]
    assert measure.phase_table(table_text(entries[::-1])) == tuple(range(0, 36, 2))


@pytest.mark.parametrize("entries", [
    [(code, code) for code in range(17)],
    [(code, code) for code in range(18)] + [(5, 4)],
    [(code, code) for code in range(1, 19)],
])
def test_phase_table_refuses_garbled_text(entries):
    with pytest.raises(MeasureError):
        measure.phase_table(table_text(entries))


# DECODE WITH FIXED CONSTANTS

def test_decode_errors_known_answer():
    errors = tdc.decode_errors([0, 1, 2], [5, 0, 8], [8.5, 19.2, 44.0], 17, 3)
    assert errors == pytest.approx([-0.5, 0.8, 1.0])


def test_decode_errors_sign_and_constants():
    # A count of 3 read with 16 steps a turn lands 3 steps low, and the offset counts once.
    errors = tdc.decode_errors([3], [4], [55.0], 16, -1)
    assert errors == pytest.approx([-4.0])


@pytest.mark.parametrize("order", [1, -1])
def test_decode_errors_worst_in_both_orders(order):
    counts = np.array([0, 1, 1, 2, 3])[::order]
    phases = np.array([6, 2, 12, 9, 1])[::order]
    shifts = np.array([0.3, -0.7, 0.2, 0.95, -0.1])[::order]
    targets = 17 * counts + phases + 3 - shifts
    errors = tdc.decode_errors(counts, phases, targets, 17, 3)
    assert np.max(np.abs(errors)) == pytest.approx(0.95)


def test_decode_errors_refuse_garbled_input():
    with pytest.raises(MeasureError):
        tdc.decode_errors([0, 1], [3], [6.0, 23.0], 17, 3)
    with pytest.raises(MeasureError):
        tdc.decode_errors([0, 1], [3, float("nan")], [6.0, 23.0], 17, 3)
    with pytest.raises(MeasureError):
        tdc.decode_errors([], [], [], 17, 3)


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


# READINGS AND THEIR VERDICT

def levels(count, phase_bits):
    return [VDD * ((count >> bit) & 1) for bit in range(4)] + [VDD * bit for bit in phase_bits]


CODE_0 = [1, 1, 1, 1, 1, 1, 1, 1, 1]
CODE_8 = [0, 0, 0, 0, 0, 0, 0, 0, 1]
CODE_9 = [0, 0, 0, 0, 0, 0, 0, 0, 0]
CODE_17 = [1, 1, 1, 1, 1, 1, 1, 1, 0]
EDGES = [{"before": (0, 8), "after": (0, 9)}, {"before": (0, 17), "after": (1, 0)}]


def test_decode_count_and_code():
    assert tdc.decode(levels(5, CODE_17), VDD) == (5, 17)
    assert tdc.decode(levels(2, [0, 0, 0, 1, 1, 1, 1, 1, 1]), VDD) == (2, 3)
    assert tdc.decode(levels(1, [1, 1, 1, 1, 1, 0, 0, 0, 0]), VDD) == (1, 14)
    assert tdc.decode(levels(0, [0, 1, 1, 1, 1, 1, 1, 1, 1]), VDD) == (0, 1)


def test_decode_known_answer_in_steps():
    # count 2 and code 5 with the register values: 17 x 2 + 5 + 3
    count, code = tdc.decode(levels(2, [0, 0, 0, 0, 0, 1, 1, 1, 1]), VDD)
    table = measure.TDC_PHASE_STEPS
    assert tdc.decode_errors([count], [table[code]], [42.0], 17, 3) == pytest.approx([0.0])


@pytest.mark.parametrize("bits", [
    [0, 0, 0, 0, 1, 0, 1, 1, 1],     # two neighbours swapped
    [1, 0, 1, 1, 1, 1, 1, 1, 1],     # gating stage bit on the wrong side
    [0, 0, 0, 1, 1, 1, 1, 1],        # eight bits
])
def test_decode_refuses_garbled_phase(bits):
    with pytest.raises(MeasureError):
        tdc.decode(levels(1, bits), VDD)


@pytest.mark.parametrize("count, bits, group, verdict", [
    (0, CODE_17, (1, 1), "before"),
    (1, CODE_0, (1, 1), "after"),
    (0, CODE_0, (1, 1), "wrong"),           # old count with the new phase, 17 steps low
    (1, CODE_17, (2, 1), "wrong"),          # new count with the old phase, 17 steps high
    (3, CODE_0, (1, 1), "wrong"),           # bits of both counters mixed
    (0, CODE_8, (2, 0), "before"),
    (0, CODE_9, (2, 0), "after"),
    (1, CODE_9, (2, 0), "wrong"),
    (1, [0, 1, 1, 1, 1, 1, 1, 1, 1], (1, 1), "after"),    # one code past the change
    (1, [0, 0, 1, 1, 1, 1, 1, 1, 1], (1, 1), "after"),    # two codes past
    (1, [0, 0, 0, 1, 1, 1, 1, 1, 1], (1, 1), "wrong"),    # three codes past
    (0, [1, 1, 1, 1, 1, 1, 1, 0, 0], (1, 1), "before"),   # one code before
    (0, [1, 1, 1, 1, 1, 1, 0, 0, 0], (1, 1), "before"),   # two codes before
    (0, [1, 1, 1, 1, 1, 0, 0, 0, 0], (1, 1), "wrong"),    # three codes before
    (0, CODE_17, (2, 0), "wrong"),          # a turn from the switch of count 0
    (0, [1, 1, 1, 0, 1, 1, 1, 1, 0], (1, 1), "wrong"),
    (2, [0, 0, 0, 1, 1, 1, 1, 1, 1], None, "plain"),
])
def test_classify(count, bits, group, verdict):
    assert tdc.classify({"levels": levels(count, bits)}, group, EDGES, VDD) == verdict


def test_classify_undecided_bit_is_wrong():
    reading = {"levels": levels(1, CODE_0)}
    reading["levels"][12] = 0.55
    assert tdc.classify(reading, (1, 1), EDGES, VDD) == "wrong"
    assert tdc.classify(reading, None, EDGES, VDD) == "wrong"


# RING EDGES

def square(t, edges, start_high):
    """A logic wave that toggles at each of the given times."""
    level = np.full_like(t, VDD if start_high else 0.0)
    for time in edges:
        level = np.where(t >= time, VDD - level, level)
    return level


def ring_waves(edge_times, taps=None, span=5e-9):
    """Tap waves of a ring whose edge i switches tap i mod 9, and the snapshot latches' inner nodes."""
    taps = taps or tdc.TAPS
    t = np.linspace(0, span, int(round(span / 1e-13)) + 1)
    waves = {"time": t}
    for bit, tap in enumerate(taps):
        mine = np.array(edge_times[bit::len(taps)])
        inner = mine + np.where(np.arange(mine.size) % 2 == 0, 60e-12, 40e-12)
        waves[f"v(xdut.{tap})"] = square(t, mine, True)
        waves[f"v(xdut.xph2_{bit}.x)"] = square(t, inner, False)
    return waves


RING = [0.5e-9 + 0.1e-9 * index for index in range(40)]


def test_ring_edges_order_and_readings():
    edges = tdc.ring_edges(ring_waves(RING), 0.4e-9, 4.35e-9, VDD)
    assert len(edges) == 39
    assert [edge["time"] for edge in edges[:3]] == pytest.approx([0.1e-9, 0.2e-9, 0.3e-9], abs=2e-13)
    assert [(edge["bit"], edge["kind"]) for edge in (edges[0], edges[8], edges[9], edges[17], edges[18])] == \
        [(0, "fall"), (8, "fall"), (0, "rise"), (8, "rise"), (0, "fall")]
    # ph_8 falling is the switch to code 9, ph_8 rising the count change
    assert (edges[8]["before"], edges[8]["after"]) == ((0, 8), (0, 9))
    assert (edges[17]["before"], edges[17]["after"]) == ((0, 17), (1, 0))
    assert (edges[35]["before"], edges[35]["after"]) == ((1, 17), (2, 0))
    assert (edges[38]["before"], edges[38]["after"]) == ((2, 2), (2, 3))
    assert [edge["inner"] for edge in edges[:2]] == pytest.approx([60e-12, 60e-12], abs=2e-13)
    assert edges[9]["inner"] == pytest.approx(40e-12, abs=2e-13)


def test_ring_edges_leave_an_edge_the_latch_has_not_followed():
    edges = tdc.ring_edges(ring_waves(RING), 0.4e-9, 4.33e-9, VDD)
    assert edges[-1]["inner"] is None
    assert edges[-2]["inner"] is not None


def test_ring_edges_refuse_swapped_taps():
    taps = list(tdc.TAPS)
    taps[3], taps[4] = taps[4], taps[3]
    with pytest.raises(MeasureError, match="order"):
        tdc.ring_edges(ring_waves(RING, taps), 0.4e-9, 4.35e-9, VDD)


def test_ring_edges_refuse_an_inverted_tap():
    waves = ring_waves(RING)
    waves["v(xdut.tap5)"] = VDD - waves["v(xdut.tap5)"]
    with pytest.raises(MeasureError, match="order"):
        tdc.ring_edges(waves, 0.4e-9, 4.35e-9, VDD)


def test_ring_edges_refuse_a_missing_tap():
    waves = ring_waves(RING)
    del waves["v(xdut.tap2)"]
    with pytest.raises(MeasureError, match="tap2"):
        tdc.ring_edges(waves, 0.4e-9, 4.35e-9, VDD)


def test_ring_edges_refuse_a_still_ring():
    waves = ring_waves(RING)
    for tap in tdc.TAPS:
        waves[f"v(xdut.{tap})"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError, match="never switched"):
        tdc.ring_edges(waves, 0.4e-9, 4.35e-9, VDD)


def test_sweep_refuses_a_latch_that_does_not_follow():
    waves = ring_waves(RING)
    for bit in range(len(tdc.TAPS)):
        waves[f"v(xdut.xph2_{bit}.x)"] = np.zeros_like(waves["time"])
    edges = tdc.ring_edges(waves, 0.4e-9, 4.35e-9, VDD)
    assert all(edge["inner"] is None for edge in edges)
    with pytest.raises(MeasureError, match="did not follow"):
        tdc.sweep_groups(edges, DELAYS, STEP)


# SWEEP PLAN

STEP = 100e-12
DELAYS = [0.2e-9, 0.25e-9]


def plan_edges():
    return [{"time": time, "bit": 8, "kind": "fall" if index % 2 == 0 else "rise", "inner": 50e-12}
            for index, time in enumerate([1.0e-9, 1.9e-9, 2.8e-9, 3.7e-9, 6.0e-9, 7.0e-9])]


def test_aperture_leads_the_inner_node_by_kind():
    assert tdc.aperture({"kind": "rise", "bit": 3, "inner": 40e-12}, STEP) == \
        pytest.approx(0.4 + tdc.LATCH_LEAD["rise", False])
    assert tdc.aperture({"kind": "fall", "bit": 3, "inner": 60e-12}, 2 * STEP) == \
        pytest.approx(0.3 + tdc.LATCH_LEAD["fall", False])
    # the ph_8 latch also drives the count select and takes a falling edge later
    assert tdc.aperture({"kind": "fall", "bit": 8, "inner": 60e-12}, 2 * STEP) == \
        pytest.approx(0.3 + tdc.LATCH_LEAD["fall", True])
    assert tdc.LATCH_LEAD["fall", True] > tdc.LATCH_LEAD["fall", False]


def test_sweep_groups_follow_each_snapshot_range():
    groups = tdc.sweep_groups(plan_edges(), DELAYS, STEP)
    # The first snapshot meets the edges of its first period, the second those from half a period
    # to two periods.
    assert groups == [(1, 0), (1, 1), (1, 2), (2, 1), (2, 2), (2, 3), (2, 4)]


def test_sweep_groups_take_the_snapshot_delay_of_each_snapshot():
    groups = tdc.sweep_groups(plan_edges(), [0.2e-9, 1.5e-9], STEP)
    assert groups == [(1, 0), (1, 1), (1, 2), (2, 3), (2, 4), (2, 5)]


def test_stop_time_closes_the_snapshot_after_the_edge():
    edge = {"time": 2.0e-9}
    assert tdc.stop_time(edge, 0.2e-9, STEP, 0.9) == pytest.approx(1.89e-9)
    assert tdc.stop_time(edge, 0.2e-9, 2 * STEP, 0.9) == pytest.approx(1.98e-9)


def test_sweep_groups_refuse_when_a_snapshot_has_nothing_in_range():
    with pytest.raises(MeasureError, match="snapshot 1"):
        tdc.sweep_groups([{"time": 6e-9, "bit": 8, "kind": "fall", "inner": 50e-12}], DELAYS, STEP)
    with pytest.raises(MeasureError, match="snapshot 2"):
        tdc.sweep_groups([{"time": 1e-9, "bit": 8, "kind": "fall", "inner": 50e-12}], DELAYS, STEP)


def plan_targets():
    edges = plan_edges()
    return {group: [(tdc.stop_time(edges[group[1]], DELAYS[group[0] - 1], STEP, point), point)
                    for point in (0.8, 0.9, 1.0)]
            for group in tdc.sweep_groups(edges, DELAYS, STEP)}


def test_sweep_passes_carry_every_target_once():
    targets = plan_targets()
    passes = tdc.sweep_passes(targets, [0.45e-9, 1e-9])
    carried = {}
    for item in passes:
        for stop, point, group in zip(item["stops"], item["points"], item["groups"]):
            if group is not None:
                carried.setdefault(group, []).append((stop, point))
    assert {group: sorted(items) for group, items in carried.items()} == \
        {group: pytest.approx(sorted(items)) for group, items in targets.items()}


def test_sweep_passes_are_runnable():
    passes = tdc.sweep_passes(plan_targets(), [0.45e-9, 1e-9])
    for item in passes:
        first, second = item["stops"]
        assert first >= tdc.FIRST_TAKEN - 1e-15
        assert second - first >= tdc.MIN_SPACING - 1e-15
    tdc.schedule([item["stops"] for item in passes])


def test_sweep_passes_pair_first_snapshot_targets_into_second_snapshot_passes():
    # Every first snapshot target lies at least half a nanosecond before some second one, so no pass
    # is spent on a first snapshot alone.
    targets = plan_targets()
    passes = tdc.sweep_passes(targets, [])
    seconds = sum(len(items) for group, items in targets.items() if group[0] == 2)
    assert len(passes) == seconds


@pytest.mark.parametrize("history, split, expected", [
    ([(0.8, "before"), (1.0, "after")], False, []),
    ([(0.8, "before"), (1.0, "after")], True, [0.9]),
    ([(0.8, "before"), (0.9, "before"), (0.95, "after"), (1.0, "after")], True, []),
    ([(0.8, "wrong"), (1.0, "before")], True, []),
    ([(0.8, "after"), (1.0, "after")], False, [0.8 - tdc.SWEEP_STEP]),
    ([(0.8, "before"), (1.0, "before")], True, [1.0 + tdc.SWEEP_STEP]),
])
def test_next_points(history, split, expected):
    assert tdc.next_points(history, split) == pytest.approx(expected)


def test_next_points_split_between_the_closest_readings_in_either_order():
    history = [(1.2, "after"), (0.6, "before"), (1.0, "after"), (0.8, "before")]
    assert tdc.next_points(history, True) == pytest.approx([0.9])
    assert tdc.next_points(history[::-1], True) == pytest.approx([0.9])


@pytest.mark.parametrize("order", [1, -1])
def test_worth_splitting_takes_the_bounds_that_can_set_the_figure(order):
    items = [((1, 0), 0.62), ((1, 1), 0.97), ((2, 5), 0.85), ((2, 6), 0.75), ((2, 7), 0.79)][::order]
    assert tdc.worth_splitting(dict(items), 0.7) == {(1, 1), (2, 5), (2, 7)}
    assert tdc.worth_splitting(dict(items), 0.9) == {(1, 1)}
    assert tdc.worth_splitting({}, 0.5) == set()


def test_crossed():
    assert tdc.crossed([(0.8, "before"), (1.0, "after")])
    assert tdc.crossed([(0.8, "wrong")])
    assert not tdc.crossed([(0.8, "before"), (1.0, "before")])
    assert not tdc.crossed([])


def test_split_keeps_every_pass_and_balances():
    passes = [{"stops": [0.5e-9, stop * 1e-9]} for stop in (6, 5, 4, 3, 2, 1)]
    decks = tdc.split(passes, 2)
    assert sorted(item["stops"][1] for deck in decks for item in deck) == sorted(p["stops"][1] for p in passes)
    loads = [sum(item["stops"][1] for item in deck) for deck in decks]
    assert abs(loads[0] - loads[1]) <= 1.5e-9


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
    cycles, starts, stops, end = tdc.schedule([[0.05e-9, 0.05e-9 + tdc.PERIOD, 0.05e-9 + 2 * tdc.PERIOD],
                                                [3.0e-9, 3.5e-9]])
    assert len(cycles) == 2
    rises = [stop for stop, _ in stops]
    assert len(rises) == 5
    assert all(later - earlier >= tdc.MIN_SPACING - 1e-15 for earlier, later in zip(rises, rises[1:]))
    assert end > max(rises)
    for pulses in (starts, stops):
        points = tdc.pulse_train(pulses, 1.2, end)
        assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    assert all(cycle["window"][0] < cycle["read"] < cycle["window"][1] for cycle in cycles)


def test_schedule_refuses_stop_edges_too_close():
    with pytest.raises(tdc.BenchError):
        tdc.schedule([[1.0e-9, 1.2e-9]])
    with pytest.raises(tdc.BenchError):
        tdc.schedule([[1.0e-9]])


# ERROR AT A COUNT CHANGE

TABLE = tuple(range(10)) + tuple(range(9, 17))


def change_entries():
    return [{"group": (1, 1), "verdict": "before", "value": (0, 17), "target": 18.95},
            {"group": (1, 1), "verdict": "before", "value": (0, 17), "target": 19.009},
            {"group": (1, 1), "verdict": "after", "value": (1, 0), "target": 19.071},
            {"group": (1, 1), "verdict": "after", "value": (1, 0), "target": 19.2},
            {"group": (2, 0), "verdict": "before", "value": (0, 8), "target": 11.4},
            {"group": (2, 0), "verdict": "after", "value": (0, 9), "target": 11.6}]


@pytest.mark.parametrize("order", [1, -1])
def test_change_error_takes_each_side_at_the_other(order):
    # 17 x 1 + 0 + 3 = 20 against 19.009 is the worst; the switch after code 8 gives at most 0.6.
    assert tdc.change_error(change_entries()[::order], 17, 3, TABLE) == pytest.approx(0.991)


def test_change_error_reads_the_table():
    # With code 0 one step lower the count change gives at most 0.071, so the switch's 0.6 is the worst.
    table = (-1,) + TABLE[1:]
    assert tdc.change_error(change_entries(), 17, 3, table) == pytest.approx(0.6)


def test_change_error_skips_an_edge_read_on_one_side():
    entries = change_entries()[4:] + [{"group": (1, 2), "verdict": "before", "value": (1, 8), "target": 40.0}]
    assert tdc.change_error(entries, 17, 3, TABLE) == pytest.approx(0.6)


def test_change_error_refuses_when_no_edge_has_both_sides():
    with pytest.raises(MeasureError):
        tdc.change_error(change_entries()[:2], 17, 3, TABLE)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_bounds_worst_of_each_edge_in_both_orders(order):
    bounds = tdc.edge_bounds(change_entries()[::order], 17, 3, TABLE)
    assert bounds == pytest.approx({(1, 1): 0.991, (2, 0): 0.6})


# ENDS OF THE RANGES

def range_entries():
    return [{"group": (1, 2), "verdict": "before", "value": (0, 2)},
            {"group": (1, 2), "verdict": "after", "value": (0, 3)},
            {"group": (1, 9), "verdict": "after", "value": (1, 14)},
            {"group": (2, 4), "verdict": "before", "value": (0, 15)},
            {"group": (2, 20), "verdict": "before", "value": (3, 12)},
            {"group": (2, 20), "verdict": "after", "value": (3, 13)}]


@pytest.mark.parametrize("order", [1, -1])
def test_range_error_known_answer_in_both_orders(order):
    # 100 ps steps: the first snapshot's range is 4.5 to 33.3 steps, the second's 16.7 to 66.7.
    # Code 2 of count 0 gives 5 at 4.5 (+0.5), code 14 of count 1 gives 33 (-0.33), code 15 of
    # count 0 gives 17 at 16.7 (+0.33) and code 13 of count 3 gives 66 at 66.7 (-0.67).
    assert tdc.range_error(range_entries()[::order], 100e-12, 17, 3, TABLE) == pytest.approx(2 / 3, abs=1e-3)


def test_range_error_takes_the_step():
    # With 50 ps steps the first snapshot's range starts at 9 steps, 4 steps past code 2's value.
    assert tdc.range_error(range_entries(), 50e-12, 17, 3, TABLE) == pytest.approx(
        abs(TABLE[13] + 3 * 17 + 3 - tdc.RANGES[2][1] / 50e-12))


def test_range_error_refuses_a_missing_side_or_snapshot():
    with pytest.raises(MeasureError, match="before"):
        tdc.range_error([entry for entry in range_entries() if entry["group"] != (2, 4)] +
                        [{"group": (2, 4), "verdict": "after", "value": (1, 0)}], 100e-12, 17, 3, TABLE)
    with pytest.raises(MeasureError, match="snapshot 2"):
        tdc.range_error(range_entries()[:3], 100e-12, 17, 3, TABLE)


# ESTIMATE FROM THE LOCATED EDGES

def test_estimate_known_answer():
    # Edges every 100 ps from 0.15 ns after the start, each read 0.5 steps after its tap edge, so
    # edge i changes the code at 2 + i steps.
    waves = ring_waves([0.5e-9 + 0.1e-9 * index for index in range(75)], span=8e-9)
    edges = tdc.ring_edges(waves, 0.35e-9, 7.95e-9, VDD)
    for edge in edges:
        edge["inner"] = (0.5 - tdc.LATCH_LEAD[edge["kind"], edge["bit"] == 8]) * STEP
    rows = tdc.estimate(edges, [0.0, 0.0], STEP, 17, 3, TABLE)
    first = [row for row in rows if row[0] == 1]
    # The range starts at 4.5 steps inside code 3, which decodes as 6.
    assert first[0] == pytest.approx((1, 0, 3, 4.5, 1.5, 1.0), abs=2e-3)
    assert first[1] == pytest.approx((1, 0, 4, 5.0, 2.0, 1.0), abs=2e-3)
    # Code 5 of count 1 starts at edge 22 and decodes as 17 + 5 + 3.
    assert [row for row in first if row[1:3] == (1, 5)][0] == pytest.approx((1, 1, 5, 24.0, 1.0, 0.0), abs=2e-3)
    second = [row for row in rows if row[0] == 2]
    assert second[0][3] == pytest.approx(tdc.RANGES[2][0] / STEP)
    assert second[-1][1:3] == (3, 11)
    assert [row[3] for row in second] == sorted(row[3] for row in second)


# SNAPSHOT ORDER

def pass_waves(close_first, close_second):
    t = np.linspace(0, 4e-9, 40001)
    waves = {"time": t, "v(start)": square(t, [0.3e-9, 0.5e-9, 0.8e-9, 1.0e-9], False),
             "v(stop)": square(t, [1.4e-9, 1.5e-9, 2.0e-9, 2.1e-9], False),
             "v(xdut.run)": square(t, [0.85e-9], False),
             "v(xdut.g1)": square(t, [close_first], True), "v(xdut.g2)": square(t, [close_second], True)}
    for name in tdc.CNT[0] + tdc.CNT[1] + tdc.PH[0] + tdc.PH[1]:
        waves[f"v({name})"] = np.full_like(t, VDD)
    return waves


def test_snapshots_known_answer():
    cycles = [{"window": (0.1e-9, 3.0e-9), "read": 2.8e-9}]
    found = tdc.snapshots(pass_waves(1.6e-9, 2.2e-9), cycles, VDD)
    assert [item["reading"] for item in found] == [1, 2]
    assert [item["interval"] for item in found] == pytest.approx([0.6e-9, 1.2e-9], abs=2e-13)
    assert [item["snapshot_delay"] for item in found] == pytest.approx([0.2e-9, 0.2e-9], abs=2e-13)


def test_snapshots_refuse_swapped_snapshots():
    cycles = [{"window": (0.1e-9, 3.0e-9), "read": 2.8e-9}]
    with pytest.raises(MeasureError, match="second snapshot closed before"):
        tdc.snapshots(pass_waves(2.2e-9, 1.6e-9), cycles, VDD)
