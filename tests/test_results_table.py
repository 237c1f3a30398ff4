import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results_table"
CONFIGURATION = CASES / "signoff"
BENCH_RUNS = {"line": ["tt", "ss", "ff"], "duty": ["tt_sample_1", "tt_sample_2", "tt_sample_3"], "noise": ["ss"],
              "model": ["tt", "ss", "ff"], "pd": ["tt", "ss", "ff"], "refbuf": ["tt", "ss", "ff"]}
SCHEMATIC_ONLY = ("refbuf",)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "run", folder)
    for bench, runs in BENCH_RUNS.items():
        cells = CASES / ("cells_schematic.spice" if bench in SCHEMATIC_ONLY else "cells_extracted.spice")
        for name in runs:
            (folder / "demo" / "spec" / bench / name).mkdir(parents=True)
            shutil.copy(cells, folder / "demo" / "spec" / bench / name / "cells.spice")
    return folder


def table(run):
    return results_table.results(run, CONFIGURATION)


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER

def test_known_table(run):
    lines = table(run).splitlines()
    assert lines[:2] == ["| Row | Limit | tt | ss | ff | Source | State |", "|---|---|---|---|---|---|---|"]
    assert lines[2:8] == [
        "| range (ns) | >= 3.4 | 6.64 | 9.25 | 4.92 | line bench, schematic, dsk_fine extracted | met |",
        "| duty (%, 3 mismatch samples) | 45 to 55 | 47.5 to 53.3 | - | - | duty bench, schematic, dsk_fine extracted "
        "| met |",
        "| jitter_stretch (ps) | <= 2 | - | 3.64 | - | noise bench, schematic, dsk_fine extracted | stretch, missed |",
        "| lock_time (cycles) | <= 200 | 76 | 52 | 64 | model bench, model, dsk_fine extracted | met |",
        "| route_violations (violations) | <= 0 | no figure | - | - | flow bench, no run | no figure, pending |",
        "| fine_dnl (fine steps) | <= 0.5 | 0.0907 | 0.221 | 0.0819 | fine bench, extracted | met |",
    ]
    own = lines.index("Rows of our own from the same run:")
    assert lines[own + 4:own + 6] == [
        "| refbuf_match (ps) | <= 8 | 7.72 | 9.73 | 2.10 | refbuf bench, schematic | missed, pending |",
        "| pd_center (ps) | -3 to 3 | -2.50 | 0.0703 | 1.25 | pd bench, schematic, dsk_fine extracted | met |",
    ]
    assert lines[-1] == "A dash marks a corner at which the row is not judged."


def test_numbers_keep_sign_and_scale():
    assert results_table.number(-2.5) == "-2.50"
    assert results_table.number(76.0) == "76"
    assert results_table.number(319.6345) == "320"
    assert results_table.number(0.0906703) == "0.0907"
    assert results_table.number(2.91e-05) == "2.9e-05"


def test_sample_range_in_both_orders(run):
    values = run / "demo" / "spec" / "values.csv"
    rewrite(values, "duty,tt sample 1,53.2939", "duty,tt sample 1,47.466")
    rewrite(values, "duty,tt sample 2,47.466", "duty,tt sample 2,53.2939")
    assert "| duty (%, 3 mismatch samples) | 45 to 55 | 47.5 to 53.3 |" in table(run)
    rows = {row.name: row for row in results_table.configured_rows(CONFIGURATION)}
    for values in ([(-4.0, "", ""), (1.0, "", "")], [(1.0, "", ""), (-4.0, "", "")]):
        rows["pd_center"].values = {"tt": values}
        assert results_table.cell(rows["pd_center"], "tt") == "-4 to 1"


# MISSING FIGURES

def test_row_without_figures_shows_no_figure(run):
    values = run / "demo" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("range,")))
    report = run / "demo" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"][0] = {"name": "range", "status": "fail", "text": "no value"}
    report.write_text(json.dumps(data))
    assert ("| range (ns) | >= 3.4 | no figure | no figure | no figure | line bench, no run | no figure |"
            in table(run))


def test_met_row_with_a_corner_missing_fails(run):
    values = run / "demo" / "spec" / "values.csv"
    rewrite(values, "range,ss,9.24939,ns,schematic\n", "")
    with pytest.raises(results_table.TableError, match="no figure at ss"):
        table(run)


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("range,tt,6.64348,ns,schematic", "range,tt,6.64 ns,ns,schematic"),
    ("range,tt,6.64348,ns,schematic", "range,tt,nan,ns,schematic"),
    ("range,tt,6.64348,ns,schematic", "range,tt at 1.0 V,6.64348,ns,schematic"),
    ("range,tt,6.64348,ns,schematic", "range,tt,6.64348,ns"),
    ("range,tt,6.64348,ns,schematic", "rang,tt,6.64348,ns,schematic"),
    ("range,tt,6.64348,ns,schematic", "range,tt,6.64348,ns,drawn"),
])
def test_garbled_values_fail(run, old, new):
    rewrite(run / "demo" / "spec" / "values.csv", old, new)
    with pytest.raises(results_table.TableError):
        table(run)


@pytest.mark.parametrize("change", ["missing", "not json", "no spec check", "row left out", "odd status",
                                    "no stretch note"])
def test_garbled_report_fails(run, change):
    report = run / "demo" / "report.json"
    data = json.loads(report.read_text())
    if change == "missing":
        report.unlink()
    elif change == "not json":
        report.write_text(report.read_text()[:200])
    else:
        spec = data["checks"]["spec"]
        if change == "no spec check":
            del data["checks"]["spec"]
        elif change == "row left out":
            spec["items"] = [item for item in spec["items"] if item["name"] != "lock_time"]
        elif change == "odd status":
            spec["items"][0]["status"] = "maybe"
        else:
            spec["notes"] = spec["notes"][1:]
        report.write_text(json.dumps(data))
    with pytest.raises(results_table.TableError):
        table(run)


def test_missing_values_or_cells_fail(run):
    shutil.rmtree(run / "demo" / "spec" / "refbuf" / "ss")
    with pytest.raises(results_table.TableError, match="cells.spice"):
        table(run)
    (run / "fine" / "spec" / "values.csv").unlink()
    with pytest.raises(results_table.TableError, match="values.csv"):
        table(run)


def test_command_exits_non_zero_on_a_garbled_run(run):
    command = [sys.executable, str(ROOT / "doc" / "results_table.py"), str(run), "--configuration", str(CONFIGURATION)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| range (ns) |" in done.stdout
    rewrite(run / "demo" / "spec" / "values.csv", "range,tt,6.64348", "range,tt,six")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no number" in done.stderr


def test_flow_source(run):
    values = run / "demo" / "spec" / "values.csv"
    values.write_text(values.read_text() + "route_violations,tt,0,violations,configured\n")
    (run / "demo" / "spec" / "flow" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "cells_schematic.spice", run / "demo" / "spec" / "flow" / "tt" / "cells.spice")
    line = next(line for line in table(run).splitlines() if line.startswith("| route_violations"))
    assert line.split(" | ")[2:3] == ["0"]
    assert "| flow bench, routed layout, Liberty timing |" in line
