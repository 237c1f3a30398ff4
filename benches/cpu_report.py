import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
CIRCUIT = re.compile(r"^Circuit: ", re.M)


class ReportError(Exception):
    pass


def analysis_seconds(text, name):
    """The analysis times of one log; a log of an ngspice run that gives none fails, rather than count as 0."""
    seconds = []
    for found in ANALYSIS.finditer(text):
        try:
            seconds.append(float(found.group(1)))
        except ValueError:
            raise ReportError(f"garbled analysis time in {name}: {found.group(0)!r}") from None
    if CIRCUIT.search(text) and not seconds:
        raise ReportError(f"no analysis time in the ngspice log {name}")
    return seconds


def bench_seconds(folder):
    """ngspice's own analysis seconds, summed for each bench (and each fault) of one signoff run folder.

    ngspice times its analyses by the clock, so on a loaded machine they run above the CPU time."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"no signoff run folder {folder}")
    totals = defaultdict(float)
    for log in sorted(folder.rglob("*.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 3:
            continue
        group = parts[1] if parts[0] == "spec" else "/".join(parts[:2])
        totals[group] += sum(analysis_seconds(log.read_text(errors="replace"), log))
    if not totals:
        raise ReportError(f"no logs under {folder}")
    return dict(totals)


def main(folders):
    if not folders:
        raise ReportError("usage: cpu_report.py RUN_FOLDER...")
    grand = 0.0
    for folder in folders:
        for bench, seconds in sorted(bench_seconds(folder).items()):
            print(f"analysis_minutes {Path(folder).name} {bench} {seconds / 60:.1f}")
            grand += seconds
    print(f"analysis_minutes_sum {grand / 60:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, OSError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        sys.exit(1)
