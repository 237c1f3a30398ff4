import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from cpu_report import ReportError, bench_seconds, main  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "cpu"


def write(folder, relative, seconds):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(f"Total analysis time (seconds) = {value}" for value in seconds) + "\n")


def test_sums_each_bench_and_nested_runs(tmp_path):
    write(tmp_path, "spec/line/tt/run.log", [120.0])
    write(tmp_path, "spec/line/ss/run.log", [60.0])
    write(tmp_path, "spec/loop/tt/seed/loop.log", [30.0, 6.0])
    write(tmp_path, "faults/slip/spec/run.log", [12.0])
    found = bench_seconds(tmp_path)
    assert found["line"] == pytest.approx(180.0)
    assert found["loop"] == pytest.approx(36.0)
    assert found["faults/slip"] == pytest.approx(12.0)


def test_prints_minutes(tmp_path, capsys):
    write(tmp_path, "spec/line/tt/run.log", [90.0])
    main([str(tmp_path)])
    out = capsys.readouterr().out
    assert f"analysis_minutes {tmp_path.name} line 1.5" in out
    assert "analysis_minutes_sum 1.5" in out


def test_garbled_time_fails(tmp_path):
    (tmp_path / "spec" / "line" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "line" / "tt" / "run.log").write_text((CASES / "garbled.log").read_text())
    with pytest.raises(ReportError):
        bench_seconds(tmp_path)


def test_ngspice_log_without_time_fails(tmp_path):
    (tmp_path / "spec" / "pd" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "pd" / "tt" / "run.log").write_text("Circuit: detector window\nwindow_ps = 24.8\n")
    with pytest.raises(ReportError):
        bench_seconds(tmp_path)


def test_log_of_another_tool_counts_nothing(tmp_path):
    write(tmp_path, "spec/line/tt/run.log", [60.0])
    (tmp_path / "spec" / "logic" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "logic" / "tt" / "command.log").write_text("cases_run = 13\n")
    found = bench_seconds(tmp_path)
    assert found["logic"] == 0.0 and found["line"] == pytest.approx(60.0)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ReportError):
        bench_seconds(tmp_path / "absent")
