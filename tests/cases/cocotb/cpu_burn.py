import json
import os
import time

import cocotb


@cocotb.test()
async def burn(dut):
    """Spins for the CPU seconds of each job inside the simulator, then writes one result a job."""
    with open(os.environ["MODEL_JOBS"]) as source:
        jobs = json.load(source)
    results = []
    for job in jobs:
        start = time.process_time()
        while time.process_time() - start < job["seconds"]:
            pass
        results.append({"burnt": time.process_time() - start})
    if all(job.get("write", True) for job in jobs):
        with open(os.environ["MODEL_RESULTS"], "w") as target:
            json.dump(results, target)
