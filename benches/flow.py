import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import timing  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
SDC = ROOT / "flow" / "dll_ctrl.sdc"
RESULTS = Path("results") / "ihp-sg13g2" / "dll_ctrl" / "base"
ROUTE_METRICS = Path("logs") / "ihp-sg13g2" / "dll_ctrl" / "base" / "5_2_route.json"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

# Liberty corner, its file and the configuration's corner of the same process
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ss"),
    "typical": ("sg13g2_stdcell_typ_1p20V_25C.lib", "tt"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "ff"),
}
FIGURES = ("setup_slack", "hold_slack", "clock_latency", "retime_setup_slack", "retime_hold_slack",
           "line_setup_slack", "line_hold_slack", "code_output_latest", "code_output_earliest", "cells", "power",
           "power_quiet")
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# REPORTS

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"garbled {what}: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not a finite number: {text!r}")
    return value


def corner_figures(text, corner):
    """Figures of one STA session's output; any figure missing, repeated or garbled fails."""
    found = {}
    for line in text.splitlines():
        if line.startswith("figure"):
            match = FIGURE.match(line)
            if not match:
                raise FlowError(f"unparsed figure line at {corner}: {line!r}")
            name, value = match.groups()
            if name not in FIGURES or name in found:
                raise FlowError(f"unexpected or repeated figure {name} at {corner}")
            found[name] = number(value, f"{name} at {corner}")
        elif line.startswith("Design area"):
            match = AREA.match(line)
            if not match or "area_um2" in found:
                raise FlowError(f"unparsed or repeated area line at {corner}: {line!r}")
            found["area_um2"] = number(match.group(1), f"area at {corner}")
            found["utilisation_pct"] = number(match.group(2), f"utilisation at {corner}")
        elif line.startswith("Error") or "[ERROR" in line:
            raise FlowError(f"openroad failed at {corner}: {line}")
    missing = [name for name in FIGURES + ("area_um2",) if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the STA output at {corner}")
    if found["code_output_earliest"] > found["code_output_latest"] or found["code_output_earliest"] <= 0:
        raise FlowError(f"clock-to-output at {corner} is not a rising pair of delays: "
                        f"{found['code_output_earliest']}, {found['code_output_latest']}")
    return found


def route_violations(text):
    """Violations left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled route metrics: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"no count {ROUTE_KEY} in the route metrics: {value!r}")
    return value


def summary(figures, configured):
    """The bench's figures from the STA of each corner and the configured clock-to-output text.

    Slack is the worse of the slow and fast corners. The difference is the configured clock-to-output
    less the flow's latest arrival at the corner of the same process, in ns."""
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise FlowError(f"no STA of the {', '.join(missing)} corner")
    table = timing.output_table(configured)
    out = {}
    for kind in ("setup", "hold"):
        out[f"{kind}_slack_ns"] = min(figures["slow"][f"{kind}_slack"], figures["fast"][f"{kind}_slack"])
        for corner in CORNERS:
            out[f"{kind}_slack_{corner}_ns"] = figures[corner][f"{kind}_slack"]
    for corner, (_, process) in CORNERS.items():
        if process not in table:
            raise FlowError(f"no configured clock-to-output for {process} in {configured!r}")
        found = figures[corner]
        out[f"code_output_latest_{corner}_ns"] = found["code_output_latest"]
        out[f"code_output_earliest_{corner}_ns"] = found["code_output_earliest"]
        out[f"code_output_difference_{process}_ns"] = table[process] * 1e9 - found["code_output_latest"]
        for name in ("clock_latency", "retime_setup_slack", "retime_hold_slack", "line_setup_slack",
                     "line_hold_slack"):
            out[f"{name}_{corner}_ns"] = found[name]
        out[f"power_{corner}_mw"] = found["power"] * 1e3
        out[f"power_quiet_{corner}_mw"] = found["power_quiet"] * 1e3
    typical = figures["typical"]
    out["cells"] = typical["cells"]
    out["area_um2"] = typical["area_um2"]
    out["utilisation_pct"] = typical["utilisation_pct"]
    return out


# RUNS

def run_flow(work):
    ran = subprocess.run([str(FLOW_SCRIPT), str(work)], capture_output=True, text=True)
    (work / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise FlowError(f"the flow script failed ({ran.returncode}), see {work / 'flow.log'}:\n{ran.stdout[-3000:]}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")


def run_sta(work, corner):
    """One openroad session with the corner's Liberty alone and the corner's figures in the SDC."""
    environment = dict(os.environ, DLL_RESULTS=str(work / RESULTS), DLL_LIBERTY=str(LIBERTY / CORNERS[corner][0]),
                       DLL_SDC=str(SDC), DLL_CORNER=corner)
    ran = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=work,
                         env=environment, capture_output=True, text=True, timeout=600)
    (work / f"sta_{corner}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise FlowError(f"openroad failed at {corner} ({ran.returncode}):\n{(ran.stdout + ran.stderr)[-3000:]}")
    return corner_figures(ran.stdout, corner)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--code-output", required=True, metavar="NS",
                        help="the configured clock-to-output at the line's latches, as ff=0.30,tt=0.55,ss=1.00")
    parser.add_argument("--work", type=Path, help="flow folder (default: flow in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    timing.output_table(arguments.code_output)
    work = arguments.work or Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    start = time.monotonic()
    run_flow(work)
    figures = {corner: run_sta(work, corner) for corner in CORNERS}
    out = {"route_violations": route_violations((work / ROUTE_METRICS).read_text())}
    out.update(summary(figures, arguments.code_output))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["bench_wall_minutes"] = (time.monotonic() - start) / 60
    out["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, timing.TimingError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
