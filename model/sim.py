import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


def build(folder):
    """Compiles model_top and the logic for Icarus under cocotb, once a folder."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    runner = get_runner("icarus")
    sources = [ROOT / "model" / "model_top.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    runner.build(sources=sources, hdl_toplevel="model_top", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def run(folder, module, jobs, name="jobs", paths=()):
    """Runs a cocotb module's tests on model_top with the jobs in a file; its results, one per job."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder)
    # The runner hands this process's sys.path to the simulator as its PYTHONPATH. The project root goes
    # first, because benches/ holds a model.py that would hide the package.
    saved = list(sys.path)
    first = [str(ROOT), *map(str, paths)]
    sys.path[:] = first + [path for path in saved if path not in first and path != str(ROOT / "benches")]
    sys.path.append(str(ROOT / "benches"))
    job_file = folder / f"{name}.json"
    result_file = folder / f"{name}_results.json"
    job_file.write_text(json.dumps(jobs))
    result_file.unlink(missing_ok=True)
    before = cpu_seconds()
    try:
        runner.test(hdl_toplevel="model_top", test_module=module, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(folder / f"{name}.xml"), log_file=folder / f"{name}.log",
                    extra_env={"MODEL_JOBS": str(job_file), "MODEL_RESULTS": str(result_file)})
    except SystemExit as stopped:
        raise SimulationError(f"the cocotb run in {folder} stopped ({stopped}); see {name}.log") from None
    finally:
        sys.path[:] = saved
    cpu = cpu_seconds() - before
    if not result_file.exists():
        raise SimulationError(f"the cocotb run in {folder} wrote no results (see {name}.log)")
    results = json.loads(result_file.read_text())
    if len(results) != len(jobs):
        raise SimulationError(f"{len(results)} results for {len(jobs)} jobs in {folder}")
    if not cpu > 0:
        raise SimulationError(f"the cocotb run in {folder} was charged {cpu} s of CPU")
    return results, cpu


def cpu_seconds():
    """User and system CPU of this process and of its children that have ended.

    cocotb runs inside the simulator, a child that the runner waits for, so its time shows only
    among the children's."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)
