import json
import math
import os
import traceback

import cocotb

from model.harness import Harness
from model.plant import Loop, Profile, Scaling, coarse_code, fine_count

CTRL, STATUS, COARSE, FINE, UPDATE = 0, 1, 2, 3, 4
ENABLE, FORCE, K_CORRECT = 0x01, 0x09, 0x20
TRACK = 4
LOCK_LIMIT = 1000          # logic cycles allowed for lock from reset
RAMP_SETTLE = 64           # logic cycles in lock before a ramp starts
COAST_LIMIT = 4000


def make_loop(job, profile=None):
    scaling = Scaling(job["blocks"]["temp"], {float(temp): ratios for temp, ratios in job.get("ratios", {}).items()})
    temperature = profile or Profile([(0.0, job.get("temp", job["blocks"]["temp"]))])
    return Loop(job["blocks"], scaling, temperature, job.get("code_settle"))


async def lock_from_reset(harness):
    """CKIN cycles from the release of rst_n to the first lock, or None."""
    released = await harness.reset() + 1
    taken = await harness.until(lambda outputs: outputs["lock"] or outputs["cal_error"], LOCK_LIMIT)
    outputs = harness.outputs
    if taken is None or not outputs["lock"]:
        return None
    return 4 * (harness.cycle - released)


# JOBS

async def lock_job(dut, job):
    harness = Harness(dut, make_loop(job), 1 / job["frequency"])
    cycles = await lock_from_reset(harness)
    locked_at = harness.cycle
    await harness.run(job.get("hold", 64))
    return {"lock_cycles": cycles, "cal_error": harness.outputs["cal_error"],
            "coarse": coarse_code(harness.outputs["coarse_sel"]), "fine": fine_count(harness.outputs["fine_code"]),
            "falls_after_lock": len([cycle for cycle in harness.lock_falls if cycle > locked_at])}


async def ramp_job(dut, job):
    """Lock at the first temperature, then ramp to the second over the given time."""
    period = 1 / job["frequency"]
    profile = Profile([(0.0, job["from"]), (0.0, job["from"])])
    harness = Harness(dut, make_loop(job, profile), period)
    cycles = await lock_from_reset(harness)
    if cycles is None:
        return {"lock_cycles": None, "losses": None, "reason": "no lock before the ramp"}
    await harness.run(RAMP_SETTLE)
    if not int(dut.controller.regs.k_correct.value):
        raise RuntimeError("K correction is off at the start of the ramp")

    start = harness.time() + period
    profile.times = [start, start + job["duration"]]
    profile.temps = [job["from"], job["to"]]
    falls_before = len(harness.lock_falls)
    update = job.get("update", 3)
    coasted = 0
    while harness.time() < start + job["duration"]:
        skipped = await harness.coast(COAST_LIMIT, update)
        if skipped:
            coasted += skipped
            continue
        await harness.step()
        harness.check_decision()
    falls = len(harness.lock_falls) - falls_before
    codes = harness.loop.codes
    return {"lock_cycles": cycles, "losses": falls + len(harness.wide), "lock_falls": falls,
            "wide_decisions": len(harness.wide), "decisions": harness.checked,
            "worst_error": harness.worst,
            "coarse_changes": len({code.coarse for code in codes if code.time >= start}),
            "coasted_cycles": coasted, "coasts": harness.coasts, "cycles": harness.cycle,
            "end_coarse": coarse_code(harness.outputs["coarse_sel"]),
            "end_fine": fine_count(harness.outputs["fine_code"]),
            "end_k_up": int(dut.controller.seq.k_up_used.value),
            "end_k_down": int(dut.controller.seq.k_down_used.value)}


async def offset_job(dut, job):
    """Phase error at the receive leaf, one value a CKIN cycle, from forced codes released into TRACK.

    The sequence is the loop bench's: force from reset, release once the tag FIFO has been reset, wait
    for TRACK and preset the update counter. The errors count from the release, as the bench's do."""
    harness = Harness(dut, make_loop(job), 1 / job["frequency"])
    await harness.reset()
    await harness.write(COARSE, job["coarse"])
    await harness.write(FINE, job["fine"])
    # CTRL carries K_CORRECT on every write, because a write of the bare bits would clear it.
    await harness.write(CTRL, FORCE | K_CORRECT)
    if await harness.until(lambda outputs: outputs["tag_reset"], 8) is None:
        return {"errors": None, "reason": "no tag reset after the force"}
    await harness.write(CTRL, ENABLE | K_CORRECT)
    first = 4 * harness.cycle
    seq = harness.dut.controller.seq
    for _ in range(4):
        if int(seq.state_q.value) == TRACK:
            break
        await harness.step()
    if int(seq.state_q.value) != TRACK:
        return {"errors": None, "reason": "the sequencer never reached TRACK after the release"}
    if job.get("update_preset") is not None:
        seq.timer_q.value = job["update_preset"]
    await harness.run(math.ceil(job["cycles"] / 4) + 6)
    errors = [harness.loop.decide(index).error for index in range(first, first + job["cycles"])]
    return {"errors": errors, "coarse": coarse_code(harness.outputs["coarse_sel"]),
            "fine": fine_count(harness.outputs["fine_code"])}


JOBS = {"lock": lock_job, "ramp": ramp_job, "offset": offset_job}


async def run_job_file(dut, runners):
    """Runs every job of MODEL_JOBS with the runner of its kind and writes the results to MODEL_RESULTS.
    A job that fails, or whose kind has no runner, gets its error in place of a result."""
    with open(os.environ["MODEL_JOBS"]) as source:
        jobs = json.load(source)
    results = []
    for job in jobs:
        try:
            if job["kind"] not in runners:
                raise ValueError(f"job {job.get('name')} is a {job['kind']} job, which this run does not take")
            result = await runners[job["kind"]](dut, job)
        except Exception as error:
            result = {"error": f"{type(error).__name__}: {error}", "trace": traceback.format_exc()}
        results.append({"name": job.get("name", job["kind"]), **result})
    with open(os.environ["MODEL_RESULTS"], "w") as target:
        json.dump(results, target, indent=1)


@cocotb.test()
async def run_jobs(dut):
    """Runs every job of MODEL_JOBS in turn and writes their results to MODEL_RESULTS."""
    await run_job_file(dut, JOBS)
