import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from measure import TDC_PHASE_STEPS  # noqa: E402

LEAF_LIMIT = 40e-12        # the specification's static phase error
SCALED = ("pin_to_cki_s", "entry", "chain", "fout_to_ckout_s", "tree_s", "replica_s", "ref_s", "fine", "window")
SHIFTED = ("centre_shift_s",)


class PlantError(Exception):
    pass


# TEMPERATURE

class Scaling:
    """Each delay at a temperature, as a ratio to the corner run, linear between the block runs.

    The detector's centre moves by a shift in seconds instead, since it lies close to zero."""

    def __init__(self, corner_temp, runs=None):
        """runs maps a temperature to the ratios and shifts of its short block runs against the corner's."""
        self.corner_temp = float(corner_temp)
        self.points = {name: [(self.corner_temp, 1.0)] for name in SCALED}
        self.points.update({name: [(self.corner_temp, 0.0)] for name in SHIFTED})
        for temp, ratios in (runs or {}).items():
            if abs(float(temp) - self.corner_temp) < 1e-9:
                continue
            for name in SCALED + SHIFTED:
                value = ratios.get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise PlantError(f"no ratio for {name} at {temp} C")
                if name in SCALED and not value > 0:
                    raise PlantError(f"the ratio for {name} at {temp} C is {value}")
                self.points[name].append((float(temp), float(value)))
        for name in SCALED + SHIFTED:
            self.points[name].sort()

    def shift(self, name, temp):
        return self.ratio(name, temp)

    def ratio(self, name, temp):
        points = self.points[name]
        temps = [point[0] for point in points]
        low, high = np.min(temp), np.max(temp)
        if len(points) == 1 and (abs(low - temps[0]) > 1e-9 or abs(high - temps[0]) > 1e-9):
            raise PlantError(f"no block run to scale {name} to {low:g} C")
        if low < temps[0] - 1e-9 or high > temps[-1] + 1e-9:
            raise PlantError(f"{low:g} to {high:g} C is outside the block runs {temps[0]:g} to {temps[-1]:g} C")
        found = np.interp(temp, temps, [point[1] for point in points])
        return found if np.ndim(temp) else float(found)


class Profile:
    """Temperature against time, linear between breakpoints and flat outside them; takes arrays."""

    def __init__(self, points):
        self.times = [float(time) for time, _ in points]
        self.temps = [float(temp) for _, temp in points]

    def __call__(self, time):
        if np.ndim(time):
            return np.interp(time, self.times, self.temps)
        return float(np.interp(time, self.times, self.temps))


# DELAYS AT ONE TEMPERATURE

@dataclass
class Delays:
    cki: float
    line: np.ndarray          # cki to fout at fine 0, by coarse code
    ckd: np.ndarray           # cki to ckd, by coarse code
    fine: np.ndarray          # added at fine code 0..16
    out: float
    tree: float
    replica: float
    ref: float
    window: float
    centre: float
    step: float               # mean coarse step, the TDC's unit


def line_delays(blocks, entry, chain):
    """cki to fout at fine 0 by coarse code: the entry gate and last stage, then the chain stages."""
    line = np.asarray(blocks["line_rise_s"])
    first = np.minimum(np.arange(line.size), 1)
    return line[first] * entry + (line - line[first]) * chain


def delays_at(blocks, scaling, temp):
    entry = scaling.ratio("entry", temp)
    chain = scaling.ratio("chain", temp)
    line = line_delays(blocks, entry, chain)
    middle = np.asarray(blocks["line_rise_s"][8:56])
    return Delays(
        cki=blocks["pin_to_cki_s"] * scaling.ratio("pin_to_cki_s", temp),
        line=line,
        ckd=line - blocks["ckd_to_fout_s"] * entry,
        fine=np.asarray(blocks["fine_rise_s"]) * scaling.ratio("fine", temp),
        out=blocks["fout_to_ckout_s"] * scaling.ratio("fout_to_ckout_s", temp),
        tree=blocks["tree_s"] * scaling.ratio("tree_s", temp),
        replica=blocks["replica_s"] * scaling.ratio("replica_s", temp),
        ref=blocks["ref_s"] * scaling.ratio("ref_s", temp),
        window=blocks["window_s"] * scaling.ratio("window", temp),
        centre=blocks["centre_s"] + scaling.shift("centre_shift_s", temp),
        step=float(np.mean(np.diff(middle))) * chain,
    )


# LOGIC OUTPUTS AS THE LINE SEES THEM

@dataclass
class Codes:
    time: float               # when the outputs have settled at the latches
    coarse: int               # -1 while every select is low
    fine: int
    fine_next: int
    handoff: bool


def coarse_code(select):
    if select == 0:
        return -1
    if select & (select - 1):
        raise PlantError(f"coarse_sel {select:#x} is not one-hot")
    return select.bit_length() - 1


def fine_count(code):
    count = bin(code).count("1")
    if code != (1 << count) - 1:
        raise PlantError(f"fine code {code:#06x} is not a thermometer code")
    return count


# TDC

TDC_CODES = len(TDC_PHASE_STEPS)
IDLE_PHASE = 0x1FF             # every tap high


def tdc_reading(interval, step, turn, offset):
    """Count and phase bits of one snapshot of the cyclic TDC, from its fitted turn and offset.

    Within half a step of the zero the snapshot reads count 0 and code 0, which the logic takes
    for a missing feedback edge."""
    raw = max(interval / step - offset, 0.0)
    count = int(raw // turn)
    steps = int(round(raw - count * turn))
    code = next((code for code, value in enumerate(TDC_PHASE_STEPS) if value >= steps), TDC_CODES - 1)
    if count > 15:
        count, code = 15, TDC_CODES - 1
    return count, phase_bits(code)


def phase_bits(code):
    """ph_0..ph_8 for a ring code of 0..17: a falling wave over the gating stage and stages 1..8, then
    a rising one."""
    if code == 0:
        return IDLE_PHASE
    if code <= 9:
        return (IDLE_PHASE << code) & IDLE_PHASE
    return (1 << (code - 9)) - 1


# THE LOOP, ONE SAMPLE A CKIN CYCLE

@dataclass
class Launch:
    index: int
    pin: float                # CKIN pin edge
    coarse: int
    tag: bool
    fb: float = math.nan
    leaf: float = math.nan
    fine: int = -1


@dataclass
class Decision:
    index: int                # CKIN edge whose ref edge decided
    early: bool
    late: bool
    offset: float             # fb against ref at the detector
    error: float              # receive leaf against the CKIN pin, wrapped to a half period
    temp: float


class Loop:
    """The analog side of the loop: line, fine section, buffers, trees, detector and TDC.

    CKIN edges are placed by the caller, four to a logic cycle. The caller reports the logic's outputs
    after each logic clock edge, and reads back the retimed detector decision and the TDC readings.
    code_settle is when the outputs of logic clock edge k reach the latches, after CKIN edge 4k. By
    default it is the divider's logic_clock_s plus the logic's clock-to-output, code_output_s."""

    def __init__(self, blocks, scaling=None, temperature=None, code_settle=None):
        names = ["select_setup_s", "fine_setup_s", "detector_output_s", "retime_clock_s"]
        if code_settle is None:
            names += ["logic_clock_s", "code_output_s"]
        for name in names:
            value = blocks.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlantError(f"block figure {name} is missing or not a finite number")
        if code_settle is None:
            code_settle = blocks["logic_clock_s"] + blocks["code_output_s"]
        if isinstance(code_settle, bool) or not isinstance(code_settle, (int, float)) or not math.isfinite(code_settle):
            raise PlantError(f"code settle time {code_settle!r} is not a finite number")
        # retimed() takes the decision of the ref edge before the one that clocks the divider
        if blocks["retime_clock_s"] >= blocks["detector_output_s"]:
            raise PlantError("clk_logic rises after the detector's outputs change, so the retime flops "
                             "would take the decision of their own ref edge")
        self.blocks = blocks
        self.code_settle = code_settle
        self.select_setup = blocks["select_setup_s"]
        self.fine_setup = blocks["fine_setup_s"]
        self.scaling = scaling or Scaling(blocks["temp"])
        self.temperature = temperature or (lambda time: blocks["temp"])
        self.turn = blocks["tdc_turn"]
        self.offset = blocks["tdc_offset"]
        self.edges = []            # CKIN pin edge times
        self.codes = [Codes(-math.inf, -1, 0, 0, False)]
        self.code_times = [-math.inf]
        self.launches = {}
        self.decisions = {}
        self.cached = (None, None)
        self.final_until = -math.inf   # codes are known up to here, so launches before it are final

    def delays(self, time):
        temp = self.temperature(time)
        if self.cached[0] != temp:
            self.cached = (temp, delays_at(self.blocks, self.scaling, temp))
        return self.cached[1]

    # INPUTS FROM THE CALLER

    def add_edges(self, times):
        for time in times:
            if self.edges and time <= self.edges[-1]:
                raise PlantError("CKIN edges must come in order")
            self.edges.append(time)

    def logic_outputs(self, edge, select, fine_code, fine_next, handoff):
        """Outputs after the logic clock edge that follows CKIN edge `edge`."""
        settled = self.edges[edge] + self.code_settle
        if settled <= self.code_times[-1]:
            raise PlantError("logic outputs must come in order")
        codes = Codes(settled, coarse_code(select), fine_count(fine_code), fine_count(fine_next), bool(handoff))
        last = self.codes[-1]
        if (codes.coarse, codes.fine, codes.fine_next, codes.handoff) != (last.coarse, last.fine, last.fine_next,
                                                                         last.handoff):
            self.codes.append(codes)
            self.code_times.append(settled)

    def code_delay(self, select, fine_code):
        """Line and fine delay of a pair of codes at the temperature of the last CKIN edge."""
        delays = self.delays(self.edges[-1])
        return float(delays.line[coarse_code(select)] + delays.fine[fine_count(fine_code)])

    # EDGES

    def codes_at(self, time):
        return self.codes[bisect.bisect_right(self.code_times, time) - 1]

    def launch(self, index):
        """The edge launched at CKIN edge `index`, or None while every select is low."""
        if index in self.launches:
            return self.launches[index]
        pin = self.edges[index]
        delays = self.delays(pin)
        codes = self.codes_at(pin + delays.cki - self.select_setup)
        if codes.coarse < 0:
            if pin < self.final_until:
                self.launches[index] = None
            return None
        launch = Launch(index, pin, codes.coarse, codes.handoff)
        ckd = pin + delays.cki + delays.ckd[launch.coarse]
        later = self.codes_at(ckd - self.fine_setup)
        launch.fine = later.fine_next if launch.tag else later.fine
        fout = pin + delays.cki + delays.line[launch.coarse] + delays.fine[launch.fine]
        launch.fb = fout + delays.out + delays.replica
        launch.leaf = fout + delays.out + delays.tree
        if ckd < self.final_until:
            self.launches[index] = launch
        return launch

    def nearest(self, index, time):
        """The launched edge whose fb is nearest to a time, looking back over the line's length."""
        best = None
        for candidate in range(index, max(-1, index - 12), -1):
            launch = self.launch(candidate)
            if launch is not None and (best is None or abs(launch.fb - time) < abs(best.fb - time)):
                best = launch
        return best

    def decide(self, index):
        """Detector decision on the ref edge of CKIN edge `index`; a missing fb edge reads late."""
        if index in self.decisions:
            return self.decisions[index]
        pin = self.edges[index]
        delays = self.delays(pin)
        period = self.period(index)
        ref = pin + delays.ref
        launch = self.nearest(index, ref)
        temp = self.temperature(pin)
        if launch is None or abs(launch.fb - ref) > period / 2:
            decision = Decision(index, False, True, math.nan, math.nan, temp)
        elif launch.fb > self.final_until:
            raise PlantError(f"the decision on CKIN edge {index} needs codes not reported yet")
        else:
            offset = launch.fb - ref
            error = wrap(launch.leaf - pin, period)
            low = delays.centre - delays.window / 2
            high = delays.centre + delays.window / 2
            decision = Decision(index, offset < low, offset > high, offset, error, temp)
        self.decisions[index] = decision
        return decision

    def period(self, index):
        if index + 1 < len(self.edges):
            return self.edges[index + 1] - self.edges[index]
        return self.edges[index] - self.edges[index - 1]

    def retimed(self, logic_edge):
        """pd_early and pd_late as the retime flops hold them after logic clock edge `logic_edge`.

        The edge is clocked by the ref rise of CKIN edge 4k and comes before the detector's outputs
        change on it, so it takes the decision of edge 4k - 1."""
        index = 4 * logic_edge - 1
        if index < 0:
            return False, False
        decision = self.decide(index)
        return decision.early, decision.late

    def steady_decisions(self, first, last):
        """Decisions on the ref edges sampled by logic cycles first..last-1 if the codes stay as they are.

        The same equations as decide(), over arrays, for a line that holds its last codes."""
        codes = self.codes[-1]
        if codes.coarse < 0 or codes.handoff:
            raise PlantError("the loop can only coast on standing codes")
        blocks, scaling = self.blocks, self.scaling
        edges = np.asarray(self.edges[max(0, 4 * first - 16):4 * last])
        base = max(0, 4 * first - 16)
        index = 4 * np.arange(first, last) - 1 - base
        pins = edges[index]

        line = np.asarray(blocks["line_rise_s"])
        first = line[min(codes.coarse, 1)]

        def delay_to_fout(temp):
            chain = scaling.ratio("chain", temp)
            return (blocks["pin_to_cki_s"] * scaling.ratio("pin_to_cki_s", temp)
                    + first * scaling.ratio("entry", temp) + (line[codes.coarse] - first) * chain
                    + blocks["fine_rise_s"][codes.fine] * scaling.ratio("fine", temp)
                    + blocks["fout_to_ckout_s"] * scaling.ratio("fout_to_ckout_s", temp))

        temps = self.temperature(pins)
        ref = pins + blocks["ref_s"] * scaling.ratio("ref_s", temps)
        to_fb = delay_to_fout(temps) + blocks["replica_s"] * scaling.ratio("replica_s", temps)
        period = edges[index] - edges[index - 1]
        back = np.rint((to_fb - (ref - pins)) / period).astype(int)
        launched = edges[index - back]
        launch_temps = self.temperature(launched)
        fout = launched + delay_to_fout(launch_temps)
        fb = fout + blocks["replica_s"] * scaling.ratio("replica_s", launch_temps)
        leaf = fout + blocks["tree_s"] * scaling.ratio("tree_s", launch_temps)
        centre = blocks["centre_s"] + scaling.shift("centre_shift_s", temps)
        half = blocks["window_s"] / 2 * scaling.ratio("window", temps)
        low, high = centre - half, centre + half
        offset = fb - ref
        error = leaf - pins
        error = error - period * np.ceil(error / period - 0.5)
        return {"early": offset < low, "late": offset > high, "offset": offset, "error": error, "temp": temps}

    # TDC

    def tdc_pass(self, arm_edge):
        """Readings of a pass armed by the logic clock edge after CKIN edge `arm_edge`, and when they are frozen.

        The ring starts on the second fb edge after arm rises and is read at the next two ref edges."""
        armed = self.edges[arm_edge] + self.code_settle
        fbs = []
        for index in range(max(0, arm_edge - 12), len(self.edges)):
            launch = self.launch(index)
            if launch is not None and launch.fb > armed:
                fbs.append(launch.fb)
            if len(fbs) == 2:
                break
        if len(fbs) < 2:
            return (0, IDLE_PHASE), (0, IDLE_PHASE), None
        start = fbs[1]
        delays = self.delays(start)
        # A stop edge that comes before the decode's zero finds the ring not yet running and is missed.
        begin = start + self.offset * delays.step
        refs = [edge + delays.ref for edge in self.edges if edge + delays.ref > begin][:2]
        if len(refs) < 2:
            return (0, IDLE_PHASE), (0, IDLE_PHASE), None
        first = tdc_reading(refs[0] - start, delays.step, self.turn, self.offset)
        second = tdc_reading(refs[1] - start, delays.step, self.turn, self.offset)
        return first, second, refs[1]


def wrap(value, period):
    return value - period * math.ceil(value / period - 0.5)
