import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model
from model import sim

CASE = json.loads((ROOT / "tests" / "cases" / "model" / "blocks_tt.json").read_text())


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load("model")
logic_bench = load("logic")


# MODEL BENCH

def test_jobs_cover_both_ramps_at_each_frequency():
    jobs = model_bench.jobs_for((300e6, 600e6), CASE["blocks"], {-40.0: {}, 125.0: {}}, 25.0)
    names = [job["name"] for job in jobs]
    assert names == ["lock_300mhz", "ramp_300mhz", "back_300mhz", "lock_600mhz", "ramp_600mhz", "back_600mhz"]
    ramp = jobs[1]
    assert (ramp["from"], ramp["to"], ramp["duration"]) == (-40.0, 125.0, 1e-3)
    assert (jobs[2]["from"], jobs[2]["to"]) == (125.0, -40.0)


def test_figures_of_failed_runs_fail_their_rows():
    assert model_bench.lock_figure({"name": "lock", "lock_cycles": 96}) == 96
    assert model_bench.lock_figure({"name": "lock", "lock_cycles": None}) > 200
    assert model_bench.ramp_figure({"name": "ramp", "losses": 0}) == 0
    assert model_bench.ramp_figure({"name": "ramp", "losses": None, "reason": "no lock"}) == 1


def test_retime_margin_takes_the_hold_off():
    parameters = {"detector_output_s": 450e-12, "retime_clock_s": 180e-12, "retime_hold_s": 45e-12}
    assert model_bench.retime_margin(parameters) == pytest.approx(225e-12)
    assert model_bench.retime_margin({**parameters, "retime_hold_s": -5e-12}) == pytest.approx(275e-12)
    del parameters["retime_hold_s"]
    with pytest.raises(KeyError):
        model_bench.retime_margin(parameters)


def test_block_figures_print_each_section_ratio(capsys):
    parameters = {**CASE["blocks"], "temp": 25.0}
    ratios = {-40.0: {"chain": 0.97, "fine": 0.95, "window": 0.9, "centre_shift_s": -1.5e-12},
              125.0: {"chain": 1.08, "fine": 1.1, "window": 1.2, "centre_shift_s": 2e-12}}
    model_bench.block_figures(parameters, ratios)
    printed = capsys.readouterr().out
    for line in ("fine_ratio_cold = 0.95", "window_ratio_hot = 1.2", "centre_shift_cold_ps = -1.5",
                 "centre_shift_hot_ps = 2", "chain_ratio_hot = 1.08"):
        assert line + "\n" in printed
    del ratios[125.0]["fine"]
    with pytest.raises(KeyError):
        model_bench.block_figures(parameters, ratios)


def test_a_job_that_crashed_stops_the_bench():
    with pytest.raises(model_bench.BenchError, match="lock_300mhz"):
        model_bench.results_by_name([{"name": "lock_300mhz", "error": "PlantError: garbled"}])


# LOGIC BENCH

def test_case_counts_list_every_miss(capsys):
    results = [{"cases": [{"name": "one", "checks": 3, "failures": [], "result": 96},
                          {"name": "two", "checks": 4, "failures": ["a", "b"], "result": None}]}]
    assert logic_bench.count(results) == (2, 2)
    printed = capsys.readouterr().out
    assert "case two: MISS" in printed and "two: b" in printed


def test_case_counts_refuse_garbled_results():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count([{"cases": [{"name": "empty", "checks": 0, "failures": [], "result": None}]}])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count([])


def test_reset_test_line():
    assert logic_bench.UNKNOWN.findall("PASS reset\nunknown_outputs = 0\n") == ["0"]
    assert logic_bench.UNKNOWN.findall("unknown_outputs = \n") == []


# CPU OF A COCOTB RUN

BURN = [ROOT / "tests" / "cases" / "cocotb"]


def test_cocotb_cpu_counts_the_simulator(tmp_path):
    short = sim.run(tmp_path / "short", "cpu_burn", [{"seconds": 0.5}], paths=BURN)[1]
    long = sim.run(tmp_path / "long", "cpu_burn", [{"seconds": 2.0}], paths=BURN)[1]
    assert 0.5 <= short < 2.0
    assert 2.0 <= long < 4.0
    assert 1.3 < long - short < 1.8


def test_cocotb_run_without_results_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="no results"):
        sim.run(tmp_path, "cpu_burn", [{"seconds": 0.1, "write": False}], paths=BURN)


# THE MODEL WITH THE LOGIC IN ICARUS

def test_offset_response_settles_from_four_fine_steps_off(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    job = {"kind": "lock", "name": "lock", "frequency": 600e6, "blocks": CASE["blocks"], "temp": 25.0}
    locked = sim.run(tmp_path / "lock", "model.scenarios", [job])[0][0]
    coarse, fine = locked["coarse"], locked["fine"]
    start = (coarse, fine - 4) if fine >= 4 else (coarse, fine + 4)
    errors = model.offset_response(CASE["blocks"], 1 / 600e6, *start, 80, update_preset=0)
    assert len(errors) == 80
    # the line is drained at the release, so the first edges of the forced codes come a path delay later
    arrived = [value for value in errors if value == value]
    assert 70 <= len(arrived) < 80
    step = CASE["blocks"]["fine_rise_s"][16] / 16
    # four steps early leaves fb, and so the leaf, early: a negative error
    assert (arrived[0] < -2 * step) if fine >= 4 else (arrived[0] > 2 * step)
    assert abs(errors[-1]) < CASE["blocks"]["window_s"] / 2 + abs(CASE["blocks"]["centre_s"]) + 25e-12
    assert abs(errors[-1]) < abs(arrived[0]) - 2 * step


def test_lock_job_from_reset(tmp_path):
    job = {"kind": "lock", "name": "lock", "frequency": 600e6, "blocks": CASE["blocks"], "temp": 25.0}
    results, _ = sim.run(tmp_path, "model.scenarios", [job])
    assert results[0]["lock_cycles"] is not None and results[0]["lock_cycles"] <= 200
    assert results[0]["cal_error"] == 0


def test_ramps_run_with_the_k_correction_on(tmp_path):
    # Fine section scaled to ff's 10.1 fine steps a coarse step, where the reset K of 11 is one too many.
    # The ramp from 125 C makes up hand-offs and the ramp from -40 C down hand-offs.
    blocks = dict(CASE["blocks"])
    step = float(np.mean(np.diff(np.asarray(blocks["line_rise_s"])[8:56])))
    fine = np.asarray(blocks["fine_rise_s"])
    blocks["fine_rise_s"] = [float(value) for value in fine * (1.59 * step / fine[-1])]
    jobs = [{"kind": "ramp", "name": name, "frequency": 600e6, "blocks": blocks, "ratios": CASE["ratios"],
             "from": first, "to": last, "duration": 20e-6}
            for name, first, last in (("cooling", 125.0, -40.0), ("heating", -40.0, 125.0))]
    cooling, heating = sim.run(tmp_path, "model.scenarios", jobs)[0]
    for result in (cooling, heating):
        assert "error" not in result, result
        assert result["losses"] == 0 and result["coarse_changes"] >= 2
    assert (cooling["end_k_up"], cooling["end_k_down"]) == (10, 11)
    assert (heating["end_k_up"], heating["end_k_down"]) == (11, 10)
