import copy
import json
import math
import os
import traceback

import cocotb
import numpy as np

from model.harness import Harness
from model.plant import IDLE_PHASE, Loop, Scaling, coarse_code, fine_count

CTRL, STATUS, COARSE, FINE, UPDATE, KRATIO, TDC, TDCCFG = range(8)
ENABLE, RESTART, FORCE, PAGE, K_CORRECT = 0x01, 0x02, 0x08, 0x10, 0x20
RUN = ENABLE | K_CORRECT   # CTRL as it reads after reset
ST_RESET, ST_TDC, ST_COARSE, ST_FINE, ST_TRACK, ST_FORCE, ST_HALT = range(7)
LOCK_LIMIT = 200           # input cycles, the specification's start-up limit
DRAIN_CYCLES = 2
FF_FINE_COVER = 1.59       # fine span in coarse steps at ff, line bench
FF_SLEWS = (0.3e-12, 0.08e-12)   # period change a logic cycle, a sixth and a twentieth of a fine step a decision


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.notes = []

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures.append(message)
        return bool(condition)


# PLANT AND HARNESS

def harness_for(dut, data, frequency, **changes):
    blocks = copy.deepcopy(data["blocks"])
    blocks.update(changes)
    ratios = {float(temp): values for temp, values in data["ratios"].items()}
    return Harness(dut, Loop(blocks, Scaling(blocks["temp"], ratios)), 1 / frequency)


def state(harness):
    """Sequencer state from STATUS, which the read port shows while reg_addr rests on it."""
    return (harness.outputs["reg_rdata"] >> 4) & 0x7


def codes(outputs):
    return coarse_code(outputs["coarse_sel"]), fine_count(outputs["fine_code"])


def fine_step(harness):
    return harness.loop.blocks["fine_rise_s"][16] / 16


async def start(harness, case, limit=LOCK_LIMIT):
    """Reset and start-up; checks lock within the limit and returns the cycles taken."""
    harness.dut.reg_addr.value = STATUS
    released = await harness.reset() + 1
    taken = await harness.until(lambda outputs: outputs["lock"] or outputs["cal_error"], 1000)
    cycles = 4 * (harness.cycle - released) if taken else None
    case.check(cycles is not None and harness.outputs["lock"] and cycles <= limit,
               f"lock from reset took {cycles} input cycles (at most {limit}), cal_error {harness.outputs['cal_error']}")
    return cycles


async def hold(harness, case, cycles, what):
    falls = len(harness.lock_falls)
    lost = False
    for _ in range(cycles):
        outputs = await harness.step()
        lost = lost or bool(outputs["lost"])
    case.check(len(harness.lock_falls) == falls and not lost, f"lock dropped or lost raised {what}")


async def force(harness, coarse, fine):
    await harness.write(COARSE, coarse)
    await harness.write(FINE, fine)
    await harness.write(CTRL, RUN | FORCE)


def fb_jumps(harness, first_edge, last_edge):
    """Largest change of the fb edge, against its pin edge, between consecutive launches."""
    times = []
    for index in range(first_edge, last_edge):
        launch = harness.loop.launch(index)
        if launch is not None:
            times.append(launch.fb - launch.pin)
    return float(np.max(np.abs(np.diff(times)))) if len(times) > 1 else math.inf


# CASES

async def startup_600(dut, data, case):
    harness = harness_for(dut, data, 600e6)
    cycles = await start(harness, case)
    case.result = cycles
    await hold(harness, case, 100, "in the 100 logic cycles after lock")


async def startup_300(dut, data, case):
    harness = harness_for(dut, data, 300e6)
    cycles = await start(harness, case)
    case.result = cycles
    await hold(harness, case, 100, "in the 100 logic cycles after lock")


async def calibration_fails(dut, data, case):
    """At 100 MHz the line can't reach a period: the reading is over 63, so cal_error and held codes."""
    harness = harness_for(dut, data, 100e6)
    harness.dut.reg_addr.value = STATUS
    await harness.reset()
    taken = await harness.until(lambda outputs: outputs["cal_error"], 40)
    if not case.check(taken is not None, "cal_error never rose with the line too short for the period"):
        return
    held = codes(harness.outputs)
    moved = False
    for _ in range(60):
        outputs = await harness.step()
        moved = moved or codes(outputs) != held or outputs["tdc_arm"] or outputs["lock"]
    case.check(not moved, "codes, tdc_arm or lock moved after cal_error")
    case.check(harness.outputs["cal_error"] == 1, "cal_error fell by itself")
    case.check(state(harness) == ST_HALT, f"state {state(harness)} after cal_error, not HALT")


async def retune(dut, data, case):
    """600 to 580 MHz in lock: lost rises and the loop locks again."""
    harness = harness_for(dut, data, 600e6)
    await start(harness, case)
    await harness.run(40)
    harness.set_period(1 / 580e6)
    lost = await harness.until(lambda outputs: outputs["lost"], 400)
    if not case.check(lost is not None, "lost never rose after the retune"):
        return
    again = await harness.until(lambda outputs: outputs["lock"], 1000)
    case.check(again is not None, "no lock after the retune")
    case.check(not harness.outputs["cal_error"], "cal_error after the retune")
    await hold(harness, case, 60, "after relocking at 580 MHz")


async def restart_high(dut, data, case):
    """Tracking at coarse 51 at 300 MHz, then a restart: drain, tag reset, TDC, lock at a low code."""
    harness = harness_for(dut, data, 300e6)
    await start(harness, case)
    await force(harness, 51, 8)
    await harness.until(lambda outputs: codes(outputs) == (51, 8), 12)
    await harness.write(CTRL, RUN)
    await harness.run(40)
    high = codes(harness.outputs)[0]
    case.check(high >= 45, f"the loop left the high code for {high} before the restart")
    await harness.write(CTRL, RUN | RESTART)
    drained, tagged, armed = 0, False, False
    for _ in range(20):
        outputs = await harness.step()
        drained += outputs["coarse_sel"] == 0
        tagged = tagged or (outputs["tag_reset"] and outputs["coarse_sel"] == 0)
        armed = armed or outputs["tdc_arm"]
    case.check(drained >= DRAIN_CYCLES, f"coarse_sel all zero for {drained} cycles, not {DRAIN_CYCLES}")
    case.check(tagged, "no tag reset with the line drained")
    case.check(armed, "no TDC pass after the restart")
    again = await harness.until(lambda outputs: outputs["lock"], 400)
    case.check(again is not None and codes(harness.outputs)[0] < high,
               f"relock at {codes(harness.outputs)} from {high}")


async def search_to_16(dut, data, case):
    """A reading 4 steps short: the search ends at fine 16 without cal_error and the loop locks."""
    harness = harness_for(dut, data, 600e6, tdc_offset=data["blocks"]["tdc_offset"] + 4)
    harness.dut.reg_addr.value = STATUS
    await harness.reset()
    ended = None
    previous = None
    for _ in range(120):
        outputs = await harness.step()
        now = state(harness)
        if previous == ST_FINE and now == ST_TRACK and ended is None:
            ended = codes(outputs)[1]
        previous = now
        if outputs["lock"] or outputs["cal_error"]:
            break
    case.check(ended == 16, f"the search ended at fine {ended}, not 16")
    case.check(not harness.outputs["cal_error"], "cal_error after a search that ended at fine 16")
    again = harness.outputs["lock"] or await harness.until(lambda outputs: outputs["lock"], 600)
    case.check(bool(again), "no lock after the search ended at fine 16")


async def handoffs(dut, data, case):
    """Forced two coarse steps below and above the lock: an up and a down hand-off, each a small move."""
    harness = harness_for(dut, data, 600e6)
    await start(harness, case)
    await harness.run(24)
    coarse, fine = codes(harness.outputs)
    for name, forced, sign in (("up", (coarse - 2, 15), 1), ("down", (coarse + 2, 1), -1)):
        await force(harness, *forced)
        await harness.until(lambda outputs: codes(outputs) == forced and not outputs["handoff"], 16)
        await harness.run(4)
        await harness.write(CTRL, RUN)
        first_edge = 4 * harness.cycle
        seen = False
        for _ in range(200):
            before = coarse_code(harness.outputs["coarse_sel"])
            outputs = await harness.step()
            if outputs["handoff"] and coarse_code(outputs["coarse_sel"]) == before + sign:
                seen = True
            if seen and outputs["lock"]:
                break
        case.check(seen, f"no {name} hand-off from {forced}")
        await harness.run(8)
        jump = fb_jumps(harness, first_edge, 4 * harness.cycle)
        case.check(jump <= 2.5 * fine_step(harness), f"an edge moved {jump * 1e12:.1f} ps in the {name} hand-off")
        case.check(harness.outputs["lock"] == 1, f"no lock after the {name} hand-off")


async def dither(dut, data, case):
    """A window far narrower than a fine step: lock on alternating decisions, and it holds."""
    harness = harness_for(dut, data, 600e6, window_s=0.1e-12)
    cycles = await start(harness, case, limit=4 * 1000)
    if cycles is None:
        return
    seen = []
    lost = False
    for _ in range(300):
        outputs = await harness.step()
        seen.append(harness.loop.code_delay(outputs["coarse_sel"], outputs["fine_code"]))
        lost = lost or bool(outputs["lost"])
    case.check(not lost and not harness.lock_falls, "lost raised or lock dropped while dithering")
    case.check(max(seen) - min(seen) <= 2.5 * fine_step(harness),
               f"the code wandered {(max(seen) - min(seen)) * 1e12:.1f} ps while dithering")


async def reset_running(dut, data, case):
    harness = harness_for(dut, data, 600e6)
    await start(harness, case)
    await harness.run(30)
    harness.dut.rst_n.value = 0
    await harness.run(3)
    outputs = harness.outputs
    case.check(outputs["coarse_sel"] == 0 and outputs["lock"] == 0 and outputs["tdc_arm"] == 0
               and outputs["fine_code"] == 0 and outputs["handoff"] == 0,
               "outputs not at their reset values with rst_n low")
    cycles = await start(harness, case)
    case.result = cycles


async def registers(dut, data, case):
    harness = harness_for(dut, data, 600e6)
    await start(harness, case)
    await harness.run(20)

    expected = {CTRL: 0x21, UPDATE: 0x83, KRATIO: 11, TDCCFG: 0x71}
    for address, value in expected.items():
        found = await harness.read(address)
        case.check(found == value, f"register {address} reads {found:#04x} after reset, not {value:#04x}")
    found = await harness.read(STATUS)
    case.check(found & 1 == harness.outputs["lock"] and (found >> 4) & 7 == ST_TRACK,
               f"STATUS reads {found:#04x} in lock")
    coarse, fine = codes(harness.outputs)
    case.check(await harness.read(COARSE) == coarse, "COARSE does not read the live code")
    case.check(await harness.read(FINE) == fine, "FINE does not read the live code")
    reading = await harness.read(TDC)
    case.check(0 < reading < 64, f"TDC reads {reading}")

    # page 1: second reading, minimum start code, K for down hand-offs
    await harness.write(CTRL, RUN | PAGE)
    case.check(await harness.read(CTRL) == RUN | PAGE, "CTRL does not read back the page bit")
    case.check(await harness.read(TDCCFG) == 0x0C, "TDCCFG page 1 does not read the minimum start code 12")
    case.check(await harness.read(TDC) > reading, "the second TDC reading is not above the first")
    case.check(await harness.read(KRATIO) == 11, "K_down does not read 11 after reset")
    await harness.write(KRATIO, 12)
    await harness.write(CTRL, RUN)
    await harness.write(KRATIO, 10)
    case.check(await harness.read(KRATIO) == 10, "K_up does not read back 10")
    await harness.write(CTRL, RUN | PAGE)
    case.check(await harness.read(KRATIO) == 12, "K_down does not read back 12")
    await harness.write(CTRL, RUN)

    # U below 3 is clamped at the write
    for written, read in ((0x85, 0x85), (0x81, 0x83), (0x80, 0x83), (0x82, 0x83), (0x83, 0x83)):
        await harness.write(UPDATE, written)
        found = await harness.read(UPDATE)
        case.check(found == read, f"UPDATE written {written:#04x} reads {found:#04x}, not {read:#04x}")
    await harness.write(TDCCFG, 0x70)
    case.check(await harness.read(TDCCFG) == 0x70, "TDCCFG page 0 does not read back")
    await harness.write(TDCCFG, 0x71)


async def force_through_reset(dut, data, case):
    """Forced 13 steps down from tracking: drain, tag reset, then the codes, then a hand-off."""
    harness = harness_for(dut, data, 600e6)
    await start(harness, case)
    await harness.run(24)
    coarse, _ = codes(harness.outputs)
    target = (coarse - 13, 15)
    if not case.check(target[0] >= 0, f"lock at coarse {coarse} leaves no room 13 steps down"):
        return
    await force(harness, *target)
    drained, tagged, arrived, clean = 0, False, None, False
    for cycle in range(24):
        outputs = await harness.step()
        if arrived is None:
            if outputs["coarse_sel"] == 0:
                drained += 1
                tagged = tagged or bool(outputs["tag_reset"])
            elif codes(outputs) == target:
                arrived = cycle
                clean = not outputs["handoff"]
            else:
                case.check(False, f"codes {codes(outputs)} on the way to {target}")
                break
    case.check(drained >= DRAIN_CYCLES, f"coarse_sel all zero for {drained} cycles before the forced codes")
    case.check(tagged, "no tag reset while the line was drained")
    case.check(arrived is not None and clean, "the forced codes did not arrive with handoff low")
    await harness.write(CTRL, RUN)
    seen = False
    for _ in range(160):
        before = coarse_code(harness.outputs["coarse_sel"])
        outputs = await harness.step()
        seen = seen or (outputs["handoff"] and abs(coarse_code(outputs["coarse_sel"]) - before) == 1)
        if seen:
            break
    case.check(seen, "no hand-off after the release of the forced codes")


async def update_clamp(dut, data, case):
    """U written as 1 reads 3, and the loop then tracks without a limit cycle."""
    harness = harness_for(dut, data, 600e6)
    harness.dut.reg_addr.value = STATUS
    await harness.reset()
    await harness.write(UPDATE, 0x81)
    found = await harness.read(UPDATE)
    case.check(found == 0x83, f"UPDATE written 0x81 reads {found:#04x}, not 0x83")
    harness.dut.reg_addr.value = STATUS
    taken = await harness.until(lambda outputs: outputs["lock"] or outputs["cal_error"], 400)
    if not case.check(taken is not None and harness.outputs["lock"], "no lock with U written as 1"):
        return
    await harness.run(40)
    seen = []
    lost = False
    for _ in range(300):
        outputs = await harness.step()
        seen.append(harness.loop.code_delay(outputs["coarse_sel"], outputs["fine_code"]))
        lost = lost or bool(outputs["lost"])
    span = max(seen) - min(seen)
    case.check(not lost and span <= 2.5 * fine_step(harness),
               f"limit cycle with U written as 1: the path moved over {span * 1e12:.1f} ps, lost {lost}")


async def first_snapshot_zero(dut, data, case):
    """At 125 C and 585 MHz the first ref edge comes within half a step of the ring start: lock on the second."""
    blocks = copy.deepcopy(data["blocks"])
    ratios = {float(temp): values for temp, values in data["ratios"].items()}
    loop = Loop(blocks, Scaling(blocks["temp"], ratios), temperature=lambda time: 125.0)
    harness = Harness(dut, loop, 1 / 585e6)
    cycles = await start(harness, case)
    case.result = cycles
    first = (int(dut.tdc_count1.value), int(dut.tdc_phase1.value))
    second = (int(dut.tdc_count2.value), int(dut.tdc_phase2.value))
    case.check(first == (0, IDLE_PHASE) and second != (0, IDLE_PHASE),
               f"snapshots read {first} and {second}, not a zero first and a valid second")
    case.check(not harness.outputs["cal_error"], "cal_error with a valid second snapshot")
    await hold(harness, case, 100, "in the 100 logic cycles after lock")


def ff_ratio(data):
    """The tt blocks with the fine section scaled to ff's 16 / 1.59 = 10.1 fine steps a coarse step."""
    line = np.asarray(data["blocks"]["line_rise_s"])
    coarse_step = float(np.mean(np.diff(line[8:56])))
    fine = np.asarray(data["blocks"]["fine_rise_s"])
    scale = FF_FINE_COVER * coarse_step / fine[-1]
    return [float(value) for value in fine * scale]


async def sweep_handoffs(harness, direction, change, limit):
    """Slews the period by `change` a logic cycle until `limit` hand-offs are made, and returns their residues.

    A residue is the move of the edge at the hand-off in fine steps, positive the way the detector
    asked for. A hand-off that fits the line moves it by a fraction of a step."""
    found = []
    step = fine_step(harness)
    for _ in range(3000):
        harness.set_period(harness.period + change)
        before = harness.outputs
        outputs = await harness.step()
        if outputs["handoff"] and not before["handoff"]:
            moved = (harness.loop.code_delay(outputs["coarse_sel"], outputs["fine_next"])
                     - harness.loop.code_delay(before["coarse_sel"], before["fine_code"]))
            found.append({"fine": fine_count(outputs["fine_next"]), "residue": direction * moved / step})
            if len(found) == limit:
                break
    return found


async def k_correction_ff(dut, data, case):
    """At ff's ratio the reset K of 11 is one step too many. The first hand-off each way moves the edge
    about a fine step the wrong way, and once K is corrected the residue is a fraction of a step."""
    for slew in FF_SLEWS:
        harness = harness_for(dut, data, 600e6, fine_rise_s=ff_ratio(data))
        await start(harness, case)
        await harness.run(24)
        falls = len(harness.lock_falls)
        for name, direction, first_fine, last_fine in (("up", 1, 5, 6), ("down", -1, 11, 10)):
            found = await sweep_handoffs(harness, direction, direction * slew, 3)
            where = f"{name} hand-offs at {slew * 1e12:g} ps a cycle"
            if not case.check(len(found) == 3, f"{len(found)} {where}, not 3"):
                return
            first, last = found[0], found[-1]
            case.notes.append(f"{where} moved the edge " + ", ".join(f"{item['residue']:+.2f}" for item in found)
                              + " fine steps, to fine " + ", ".join(str(item["fine"]) for item in found))
            case.check(first["fine"] == first_fine and last["fine"] == last_fine,
                       f"{where} to fine {first['fine']} then {last['fine']}, not {first_fine} then {last_fine}")
            case.check(-1.3 < first["residue"] < -0.5,
                       f"first of the {where} moved the edge {first['residue']:+.2f} fine steps, not about -0.9")
            case.check(abs(last["residue"]) < 0.4,
                       f"last of the {where} moved the edge {last['residue']:+.2f} fine steps, not within 0.4")
            case.check(abs(last["residue"]) < abs(first["residue"]),
                       f"the residue of the {where} grew from {first['residue']:+.2f} to {last['residue']:+.2f}")
        case.check(len(harness.lock_falls) == falls and not harness.outputs["lost"],
                   f"lock dropped during the slews at {slew * 1e12:g} ps a cycle")


CASES = [startup_600, startup_300, calibration_fails, retune, restart_high, search_to_16, handoffs, dither,
         reset_running, registers, force_through_reset, update_clamp, first_snapshot_zero, k_correction_ff]


@cocotb.test()
async def logic_cases(dut):
    """Every case in turn; each starts from reset and writes its checks and failures to MODEL_RESULTS."""
    with open(os.environ["MODEL_JOBS"]) as source:
        jobs = json.load(source)
    data = json.loads(open(jobs[0]["case_file"]).read())
    wanted = jobs[0].get("cases") or [case.__name__ for case in CASES]
    results = []
    for function in CASES:
        if function.__name__ not in wanted:
            continue
        case = Case(function.__name__)
        case.result = None
        try:
            await function(dut, data, case)
        except Exception as error:
            case.checks += 1
            case.failures.append(f"stopped: {type(error).__name__}: {error}")
            dut._log.info(traceback.format_exc())
        dut.reg_write.value = 0
        results.append({"name": case.name, "checks": case.checks, "failures": case.failures, "result": case.result,
                        "notes": case.notes})
    with open(os.environ["MODEL_RESULTS"], "w") as target:
        json.dump([{"cases": results}], target, indent=1)
