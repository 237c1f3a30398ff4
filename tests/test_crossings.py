from pathlib import Path

import pytest

import crossings
from crossings import TableError

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
ROWS = [
    {"name": "range", "figure": "line.range_ns", "min": 3.4, "unit": "ns"},
    {"name": "duty_corners", "figure": "duty.duty_pct", "min": 45, "max": 55, "unit": "%"},
    {"name": "duty", "figure": "duty.duty_pct", "min": 45, "max": 55, "samples": 20},
    {"name": "lock", "figure": "loop.locked", "min": 1},
]


def test_table_marks_misses_and_missing_figures():
    values = crossings.read_values(CASES / "values.csv")
    text, misses = crossings.table(ROWS, values, {"line", "duty"})
    lines = text.splitlines()
    assert len(lines) == 4                   # the sampled row and the loop row are left out
    assert lines[2].startswith("| range | at least 3.4 | ns | 9.8 | **3.1** (missed) | 10.1 | 5.2 |")
    assert lines[3] == "| duty_corners | 45 to 55 | % | **56.2** (missed) | **44** (missed) | 50 | no figure |"
    assert misses == 4


def test_table_in_both_orders_of_rows():
    values = crossings.read_values(CASES / "values.csv")
    forward, misses = crossings.table(ROWS[:2], values, {"line", "duty"})
    backward, again = crossings.table(ROWS[1::-1], values, {"line", "duty"})
    assert misses == again == 4
    assert sorted(forward.splitlines()[2:]) == sorted(backward.splitlines()[2:])


def test_rows_follow_the_includes():
    rows = crossings.spec_rows("tests/cases/crossings/top.toml")
    assert [row["name"] for row in rows] == ["range", "tdc_error", "tdc_count_sweep"]


def test_rows_refuse_a_missing_include():
    with pytest.raises(TableError):
        crossings.spec_rows("tests/cases/crossings/nothing.toml")


@pytest.mark.parametrize("name", ["garbled.csv", "missing.csv"])
def test_refuses_a_garbled_or_missing_file(name):
    with pytest.raises(TableError):
        crossings.read_values(CASES / name)


def test_refuses_a_missing_run_folder(tmp_path):
    with pytest.raises(TableError):
        crossings.main(["benches/crossings.toml", "line", str(tmp_path)])


def test_log_figures_fill_a_row_left_out_of_the_values():
    printed = crossings.read_log(CASES / "run.log", crossings.CORNERS)
    assert printed == {("refbuf", "ff_hot_low"): {"sharp_rise": 3.6137e-11, "mismatch_ps": 13.778, "delay_ps": 31.782},
                       ("refbuf", "ff_wcs"): {"mismatch_ps": 2.2409}}
    rows = [{"name": "refbuf_match", "figure": "refbuf.mismatch_ps", "max": 8, "unit": "ps"}]
    text, misses = crossings.table(rows, {}, {"refbuf"}, printed=printed)
    assert text.splitlines()[2] == "| refbuf_match | at most 8 | ps | no figure | **13.78** (missed) | no figure | 2.241 |"
    assert misses == 3
