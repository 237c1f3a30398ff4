import math

import cocotb

from model.harness import Harness
from model.plant import coarse_code, fine_count
from model.scenarios import lock_from_reset, make_loop, run_job_file

# The last decisions need codes of logic cycles not run yet, so the trace stops this many cycles short.
TAIL = 4


async def lock_trace(dut, job):
    """The model bench's lock job, then every CKIN edge's leaf error and launched codes."""
    harness = Harness(dut, make_loop(job), 1 / job["frequency"])
    cycles = await lock_from_reset(harness)
    if cycles is None:
        return {"lock_cycles": None, "cal_error": harness.outputs["cal_error"]}
    origin = 4 * harness.cycle - cycles
    await harness.run(job.get("hold", 64))

    loop = harness.loop
    edges = range(max(0, origin - 8), 4 * (harness.cycle - TAIL))
    errors, coarse, fine = [], [], []
    for index in edges:
        errors.append(loop.decide(index).error)
        launch = loop.launch(index)
        coarse.append(launch.coarse if launch else None)
        fine.append(launch.fine if launch else None)
    return {"lock_cycles": cycles, "cycles": [index - origin for index in edges],
            "errors": [None if math.isnan(error) else error for error in errors], "coarse": coarse, "fine": fine,
            "lock_falls": [4 * cycle - origin for cycle in harness.lock_falls],
            "end_coarse": coarse_code(harness.outputs["coarse_sel"]),
            "end_fine": fine_count(harness.outputs["fine_code"])}


@cocotb.test()
async def run_jobs(dut):
    """Runs every lock job of MODEL_JOBS in turn and writes their traces to MODEL_RESULTS."""
    await run_job_file(dut, {"lock": lock_trace})
