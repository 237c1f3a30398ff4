import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"]


class TableError(Exception):
    pass


def spec_rows(config):
    """Every row of a configuration and of the files it includes, in order."""
    found = []

    def load(path):
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for item in [includes] if isinstance(includes, str) else includes:
            load(item)
        found.extend(data.get("spec", []))

    load(config)
    return found


def read_values(path):
    """Figures of a signoff run by row and corner."""
    values = {}
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not table:
        raise TableError(f"{path} holds no figures")
    for line in table:
        try:
            values[(line["row"], line["where"])] = float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: garbled line {line}") from None
    return values


def read_log(path, corners):
    """Figures that signoff printed for each bench and corner, as {(bench, corner): {name: value}}."""
    found = {}
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    for line in lines:
        head, _, rest = line.partition(": ")
        parts = head.split()
        if len(parts) != 2 or parts[1] not in corners or "=" not in rest:
            continue
        figures = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures = None
                break
        if figures:
            found[tuple(parts)] = figures
    return found


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def table(rows, values, benches, corners=CORNERS, printed=None):
    """Markdown table of every row of the given benches at each crossing, and the number of misses.
    A figure missing from the values file is taken from the printed log where the run gave one."""
    printed = printed or {}
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = 0
    for row in rows:
        if row["figure"].split(".")[0] not in benches or "samples" in row or row.get("stretch"):
            continue
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is None:
                bench, name = row["figure"].split(".", 1)
                value = printed.get((bench, corner), {}).get(name)
            if value is None:
                cells.append("no figure")
                misses += 1
            elif missed(row, value):
                cells.append(f"**{value:.4g}** (missed)")
                misses += 1
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def main(arguments):
    if len(arguments) < 3:
        raise TableError("usage: crossings.py CONFIG BENCH,BENCH... RUN_FOLDER...")
    # A row with one failed run is left out of values.csv, so its other figures come from the
    # signoff log beside the run folder (RUN_FOLDER.log).
    config, benches = arguments[0], set(arguments[1].split(","))
    values, printed = {}, {}
    for folder in arguments[2:]:
        values.update(read_values(Path(folder) / "spec" / "values.csv"))
        log = Path(f"{folder}.log")
        if log.exists():
            printed.update(read_log(log, CORNERS))
    text, misses = table(spec_rows(config), values, benches, printed=printed)
    print(text, end="")
    print(f"\n{misses} missed or missing figures at the crossings.")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"crossing table failed: {error}", file=sys.stderr)
        sys.exit(1)
