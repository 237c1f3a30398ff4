import math

import numpy as np
from cocotb.triggers import FallingEdge, Timer

from model.plant import LEAF_LIMIT, PlantError

HALF_PERIOD_PS = 3333      # model_top's logic clock; the logic counts cycles, so its period is free
CLOCK_PS = 2 * HALF_PERIOD_PS
OUTPUTS = ("coarse_sel", "fine_code", "fine_next", "handoff", "tag_reset", "tdc_arm", "lock", "lost",
           "cal_error", "reg_rdata")


class UnknownOutput(Exception):
    pass


class Harness:
    """Closes the loop between the logic in Icarus and the analog side in Python, one logic cycle a step.

    Logic clock edge k belongs to CKIN edge 4k. Each step waits for the falling clock edge, reads what
    the rising edge set, hands it to the loop, and drives the retimed detector decision and the TDC
    snapshots for the next rising edge."""

    def __init__(self, dut, loop, period):
        self.dut = dut
        self.loop = loop
        self.period = period
        self.cycle = -1
        self.outputs = None
        self.driven = (None, None)
        self.armed = False
        self.tdc_ready = None
        self.readings = None
        self.lock_rises = []
        self.lock_falls = []
        self.checked = 0
        self.worst = 0.0         # largest leaf error of a decision taken in tracking
        self.coasts = 0
        self.wide = []           # decisions taken on an error over the limit: (cycle, error)
        self.unknown = 0

    # TIME

    def set_period(self, period):
        self.period = period

    def add_edges(self, last):
        edges = self.loop.edges
        while len(edges) <= last:
            edges.append(edges[-1] + self.period if edges else 0.0)

    def time(self, cycle=None):
        return self.loop.edges[4 * (self.cycle if cycle is None else cycle)]

    # ONE LOGIC CYCLE

    async def step(self):
        await FallingEdge(self.dut.clk_logic)
        self.cycle += 1
        self.add_edges(4 * self.cycle + 12)
        previous = self.outputs
        self.outputs = self.read_outputs()
        outputs = self.outputs
        self.loop.logic_outputs(4 * self.cycle, outputs["coarse_sel"], outputs["fine_code"], outputs["fine_next"],
                                outputs["handoff"])
        # a logic clock ahead of its CKIN edge brings the next codes before edge 4k + 4
        self.loop.final_until = self.time() + 4 * self.period + min(self.loop.code_settle, 0.0)

        early, late = self.loop.retimed(self.cycle)
        self.drive_detector(early, late)
        self.drive_tdc(outputs)

        if previous is not None and outputs["lock"] != previous["lock"]:
            (self.lock_rises if outputs["lock"] else self.lock_falls).append(self.cycle)
        return outputs

    def read_outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += 1
                raise UnknownOutput(f"{name} is {value} in logic cycle {self.cycle}")
            values[name] = int(value)
        return values

    def drive_detector(self, early, late):
        if (early, late) != self.driven:
            self.dut.pd_early.value = int(early)
            self.dut.pd_late.value = int(late)
            self.driven = (early, late)

    def drive_tdc(self, outputs):
        if outputs["tdc_arm"] and not self.armed:
            first, second, frozen = self.loop.tdc_pass(4 * self.cycle)
            self.readings = (first, second)
            self.tdc_ready = frozen
        self.armed = bool(outputs["tdc_arm"])
        if self.readings is not None and (self.tdc_ready is None or self.tdc_ready < self.time()):
            (count1, phase1), (count2, phase2) = self.readings
            self.dut.tdc_count1.value = count1
            self.dut.tdc_phase1.value = phase1
            self.dut.tdc_count2.value = count2
            self.dut.tdc_phase2.value = phase2
            self.readings = None

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        """Steps until condition(outputs) holds; the number of steps taken, or None after the limit."""
        for taken in range(1, limit + 1):
            if condition(await self.step()):
                return taken
        return None

    # RESET AND REGISTERS

    async def reset(self, cycles=2):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        return self.cycle

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await self.step()
        self.dut.reg_write.value = 0

    async def read(self, address):
        """A register through the read port, which shows the address of the previous rising edge."""
        self.dut.reg_addr.value = address
        await self.step()
        await self.step()
        return self.outputs["reg_rdata"]

    # DECISIONS IN TRACKING

    def check_decision(self):
        """Counts a decision taken on a leaf error over the limit; call once a step."""
        seq = self.dut.controller.seq
        if int(seq.decide.value) and int(seq.state_q.value) == 4:
            error = self.loop.decide(4 * self.cycle - 1).error
            self.checked += 1
            if math.isnan(error) or abs(error) > LEAF_LIMIT:
                self.wide.append((self.cycle, error))
            if not math.isnan(error):
                self.worst = max(self.worst, abs(error))

    # FAST FORWARD

    async def coast(self, limit, update):
        """Lets the logic run alone while the detector stays inside its window and the codes stand still.

        The loop predicts, for constant codes, the decision on every sampled ref edge ahead; the logic
        then sees in-window decisions only and changes nothing. Returns the cycles skipped."""
        if not self.outputs["lock"] or self.driven != (False, False):
            return 0
        settled_since = self.loop.code_times[-1]
        if self.time() - settled_since < 16 * self.period:
            return 0
        first = self.cycle + 1
        self.add_edges(4 * (first + limit) + 12)
        decisions = self.loop.steady_decisions(first, first + limit)
        outside = np.flatnonzero(decisions["early"] | decisions["late"])
        span = (int(outside[0]) if outside.size else limit) - 2
        if span < 8:
            return 0
        errors = decisions["error"][:span]
        self.worst = max(self.worst, float(np.max(np.abs(errors))))
        wide = np.flatnonzero(np.abs(errors) > LEAF_LIMIT)
        for index in wide[::update]:
            self.wide.append((first + int(index), float(errors[index])))
        self.checked += span // update

        self.coasts += 1
        await Timer(span * CLOCK_PS - CLOCK_PS // 4, unit="ps")
        before = self.outputs
        self.cycle += span - 1
        after = await self.step()
        for name in ("coarse_sel", "fine_code", "fine_next", "handoff", "lock", "lost"):
            if after[name] != before[name]:
                raise PlantError(f"{name} changed while the loop coasted to cycle {self.cycle}")
        return span
