import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "model" / "blocks_tt.json"
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


class BenchError(Exception):
    pass


def reset_test(folder):
    """Compiles and runs the Icarus reset test; the count on its unknown_outputs line."""
    image = folder / "tb_reset.vvp"
    sources = [str(RESET_BENCH), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "tb_reset.log").write_text(ran.stdout + ran.stderr)
    return unknown_count(ran.stdout, ran.returncode)


def unknown_count(output, code=0):
    """The reset test's count of unknown output bits. Any FAIL line or a missing count fails the bench."""
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    if failed:
        raise BenchError("the reset test failed:\n" + "\n".join(failed))
    found = UNKNOWN.findall(output)
    if code or len(found) != 1:
        raise BenchError(f"the reset test gave {len(found)} unknown_outputs lines and exit code {code}")
    return int(found[0])


def count(results):
    """Cases run and failed checks of the cocotb cases, each miss listed."""
    if len(results) != 1 or "cases" not in results[0]:
        raise BenchError(f"the cocotb cases returned {results!r}")
    cases = results[0]["cases"]
    failed = 0
    for case in cases:
        if case["checks"] == 0:
            raise BenchError(f"case {case['name']} made no check")
        failed += len(case["failures"])
        state = "passed" if not case["failures"] else "MISS"
        extra = f", {case['result']} input cycles to lock" if case.get("result") is not None else ""
        print(f"case {case['name']}: {state}, {case['checks']} checks, {len(case['failures'])} failed{extra}")
        for note in case.get("notes", []):
            print(f"  {case['name']}: {note}")
        for failure in case["failures"]:
            print(f"  {case['name']}: {failure}")
    return len(cases), failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only this case (may be repeated)")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    results, cpu = sim.run(folder / "cocotb", "cases", [{"case_file": str(CASE_FILE), "cases": arguments.case}],
                           paths=[ROOT / "benches" / "logic"])
    cases_run, failed = count(results)
    unknown = reset_test(folder)
    print(f"unknown_outputs = {unknown}")
    print(f"cases_run = {cases_run}")
    print(f"failed_checks = {failed}")
    print(f"cpu_cocotb_s = {cpu:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError, OSError, subprocess.SubprocessError, KeyError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
