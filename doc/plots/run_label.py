import re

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
