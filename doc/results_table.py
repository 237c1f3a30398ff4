import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
from run_label import LabelError, fine_netlist  # noqa: E402

CONFIGURATION = ROOT / "signoff"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"([A-Za-z0-9_]+)(?: sample (\d+))?")
STRETCH_NOTE = re.compile(r"stretch row ([\w.+-]+), ([a-z ]+?): ")
MODEL_BENCHES = ("model", "logic")     # the loop model and the logic around it, no transistor in the loop
FLOW_BENCHES = ("flow",)                # the routed logic, timed on Liberty


class TableError(Exception):
    pass


@dataclass
class Row:
    configuration: str
    name: str
    bench: str
    own: bool
    corners: list
    unit: str = ""
    low: float = None
    high: float = None
    samples: int = 0
    stretch: bool = False
    values: dict = field(default_factory=dict)     # corner: [(value, where, netlist)]
    state: str = ""


# CONFIGURATION

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def includes(data):
    found = data.get("include", [])
    return [found] if isinstance(found, str) else list(found)


def configurations(folder):
    """Top configurations of a folder (those no other file includes), each with its files in include order."""
    folder = Path(folder)
    files = {path.name: read_toml(path) for path in sorted(folder.glob("*.toml"))}
    if not files:
        raise TableError(f"no configuration in {folder}")
    included = {Path(name).name for data in files.values() for name in includes(data)}
    tops = {}
    for name, data in files.items():
        if name in included or name.endswith(".limits.toml"):
            continue
        order = [name]
        for child in includes(data):
            if Path(child).name not in files:
                raise TableError(f"{name} includes {child}, which is not in {folder}")
            order.append(Path(child).name)
        tops[data.get("name", Path(name).stem)] = [(entry, files[entry]) for entry in order]
    return tops


def typical(corners):
    for corner in corners:
        if corner.get("process") == "tt" and not {"res", "cap", "hbt"} & corner.keys():
            return corner["name"]
    raise TableError("no typical corner among " + ", ".join(corner["name"] for corner in corners))


def configured_rows(folder):
    """Every [[spec]] row of every top configuration, the corners it is judged at, and whether it is our own."""
    rows = []
    for configuration, files in configurations(folder).items():
        corners = [corner for _, data in files for corner in data.get("corner", [])]
        if not corners:
            raise TableError(f"configuration {configuration} has no [[corner]]")
        names = [corner["name"] for corner in corners]
        for path, data in files:
            for entry in data.get("spec", []):
                figure = entry.get("figure", "")
                if "." not in figure:
                    raise TableError(f"row {entry.get('name')} of {path} names no BENCH.FIGURE")
                samples = int(entry.get("samples", 0))
                judged = entry.get("corners") or ([typical(corners)] if samples else names)
                rows.append(Row(configuration, entry["name"], figure.split(".")[0], not path.endswith(".limits.toml"),
                                list(judged), entry.get("unit", ""), entry.get("min"), entry.get("max"), samples,
                                bool(entry.get("stretch", False))))
    return rows


# RUN

def read_values(run, configuration, rows):
    path = Path(run) / configuration / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    by_name = {row.name: row for row in rows if row.configuration == configuration}
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not begin with {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path} line {number} has {len(line)} fields")
        name, where, text, _, netlist = line
        found = WHERE.fullmatch(where)
        if name not in by_name or not found or netlist not in ("schematic", "layout", "configured"):
            raise TableError(f"{path} line {number} is not understood: {','.join(line)}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} holds no number: {text!r}")
        by_name[name].values.setdefault(found.group(1), []).append((value, where, netlist))


def read_report(run, configuration):
    path = Path(run) / configuration / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
        if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
            raise TypeError("items are not a list of named entries")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} has no spec check: {type(error).__name__} {error}") from None
    return {item["name"]: item for item in items}, notes


def state(row, items, notes):
    """met, missed, pending or stretch, as the run's report.json judged the row."""
    measured = any(row.values.values())
    if row.stretch:
        for note in notes:
            found = STRETCH_NOTE.match(note)
            if found and found.group(1) == row.name:
                status = found.group(2)
                if status.startswith("met"):
                    return "stretch, met"
                if status.startswith("missed"):
                    return "stretch, missed"
                return "stretch, no figure" if not measured else "stretch"
        raise TableError(f"the report has no note on stretch row {row.name}")
    item = items.get(row.name)
    if item is None:
        raise TableError(f"the report judges no row {row.name}")
    if item.get("status") == "pass":
        missing = [corner for corner in row.corners if not row.values.get(corner)]
        if missing:
            raise TableError(f"row {row.name} is met in the report but values.csv has no figure at "
                             f"{', '.join(missing)}")
        return "met"
    if item.get("status") != "fail":
        raise TableError(f"row {row.name} has status {item.get('status')!r} in the report")
    word = "missed" if measured else "no figure"
    return f"{word}, pending" if item.get("pending") else word


def source(run, row):
    """Where the row's figures come from: the bench, and the model or the netlist it simulated."""
    if not any(row.values.values()):
        return f"{row.bench} bench, no run"
    kinds = []
    for value, where, netlist in (entry for entries in row.values.values() for entry in entries):
        if netlist == "layout":
            kind = "extracted"
        elif row.bench in FLOW_BENCHES:
            kind = "routed layout, Liberty timing"
        else:
            folder = Path(run) / row.configuration / "spec" / row.bench / where.replace(" ", "_")
            try:
                fine = fine_netlist(folder)
            except LabelError as error:
                raise TableError(str(error)) from None
            kind = "model" if row.bench in MODEL_BENCHES else netlist
            if fine == "extracted":
                kind += ", dsk_fine extracted"
        if kind not in kinds:
            kinds.append(kind)
    return f"{row.bench} bench, {' and '.join(kinds)}"


# TABLE

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 1e-3:
        return f"{value:#.3g}"
    return f"{value:.2g}"


def cell(row, corner):
    if corner not in row.corners and corner not in row.values:
        return "-"
    values = [value for value, _, _ in row.values.get(corner, [])]
    if not values:
        return "no figure"
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f">= {row.low:g}"
    if row.high is not None:
        return f"<= {row.high:g}"
    return "none"


def title(row):
    details = [row.unit] if row.unit else []
    if row.samples:
        details.append(f"{row.samples} mismatch samples")
    return f"{row.name} ({', '.join(details)})" if details else row.name


def table(run, rows, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source | State |", "|---" * (len(corners) + 4) + "|"]
    for row in rows:
        cells = [title(row), limit(row), *(cell(row, corner) for corner in corners), source(run, row), row.state]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def results(run, folder=CONFIGURATION):
    rows = configured_rows(folder)
    for configuration in dict.fromkeys(row.configuration for row in rows):
        read_values(run, configuration, rows)
        items, notes = read_report(run, configuration)
        for row in rows:
            if row.configuration == configuration:
                row.state = state(row, items, notes)
    corners = list(dict.fromkeys(corner for row in rows for corner in [*row.corners, *row.values]))
    lines = table(run, [row for row in rows if not row.own], corners)
    own = [row for row in rows if row.own]
    if own:
        lines += ["", "Rows of our own from the same run:", "", *table(run, own, corners)]
    lines += ["", "A dash marks a corner at which the row is not judged."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the results table of a signoff run folder as markdown.")
    parser.add_argument("run", type=Path, help="signoff run folder, for example build/signoff")
    parser.add_argument("--configuration", type=Path, default=CONFIGURATION, help="folder of the signoff files")
    arguments = parser.parse_args(argv)
    try:
        text = results(arguments.run, arguments.configuration)
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
