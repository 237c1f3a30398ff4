import re
import subprocess
from pathlib import Path

COMMIT = re.compile(r"[0-9a-f]{7,40}")
SOURCES = ("model", "schematic", "extracted layout")


class LabelError(Exception):
    pass


def add_arguments(parser):
    parser.add_argument("--corner", required=True, help="corner of the run, for example tt")
    parser.add_argument("--source", required=True, choices=SOURCES, help="what the figures come from")
    parser.add_argument("--commit", required=True, help="commit the run was made from")


def footer(run, arguments):
    """The line that names the run inside the figure, for example "loop bench, tt, schematic, run of commit abc1234"."""
    corner, commit = arguments.corner.strip(), arguments.commit.strip()
    if not run.strip() or not corner:
        raise LabelError("the run and its corner must be named")
    if not COMMIT.fullmatch(commit):
        raise LabelError(f"{commit!r} is not a commit hash")
    if arguments.source not in SOURCES:
        raise LabelError(f"source {arguments.source!r} is not one of {', '.join(SOURCES)}")
    return f"{run}, {corner}, {arguments.source}, run of commit {commit}"


def sign(figure, text, script):
    """Writes the footer and the script that drew the figure at the bottom left, below the axes."""
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"{text} (drawn by doc/plots/{script})", fontsize=7, color="dimgray",
                ha="left", va="bottom")


def run_commit(folder):
    """Short hash of the clone that holds a run folder, refused while its tracked files differ from it.

    A run made before the clone's last commit would still be labelled with that commit, so a folder
    kept from an older tree needs its commit given by hand."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)

    if not Path(folder).is_dir():
        raise LabelError(f"no run folder {folder}")
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode or not COMMIT.fullmatch(head.stdout.strip()):
        raise LabelError(f"{folder} lies in no git clone, so its commit must be given")
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed.returncode or changed.stdout.strip():
        raise LabelError(f"the clone that holds {folder} has changes, so the run's commit must be given")
    return head.stdout.strip()


def fine_netlist(bench_run):
    """How a bench run held dsk_fine, from the cells signoff wrote for it: extracted, schematic or None."""
    cells = Path(bench_run) / "cells.spice"
    if not cells.is_file():
        raise LabelError(f"no {cells}, so the run's netlist is unknown")
    text = cells.read_text(errors="replace")
    if re.search(r"^\* dsk_fine, extracted\b", text, re.M):
        return "extracted"
    if re.search(r"^\.subckt dsk_fine\s", text, re.M | re.I):
        return "schematic"
    return None


def add_run_arguments(parser, output):
    """The run folder, its commit and the output of a plot drawn from a signoff run folder."""
    parser.add_argument("run", type=Path, help="signoff run folder, for example build/signoff")
    parser.add_argument("--commit", help="commit the run was made from; by default that of the clean clone holding it")
    parser.add_argument("--output", type=Path, default=output)


def given_commit(arguments):
    commit = arguments.commit.strip() if arguments.commit else run_commit(arguments.run)
    if not COMMIT.fullmatch(commit):
        raise LabelError(f"{commit!r} is not a commit hash")
    return commit


def save(figure, text, script, output):
    sign(figure, text, script)
    figure.savefig(output)
    print(f"wrote {output}")
