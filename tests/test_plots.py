import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plot_loop  # noqa: E402
import plot_noise  # noqa: E402
import run_label  # noqa: E402


def label(**changes):
    values = {"corner": "tt", "source": "schematic", "commit": "abc1234"}
    values.update(changes)
    return argparse.Namespace(**values)


def noise_folder(folder):
    (folder / "jitter.csv").write_text("kind,count,thermal_ps,flicker_ps,shot_ps\n"
                                       "chain stage,64,1.0,2.5,0.1\nfine inverter,2,0.8,1.2,0.05\n")
    (folder / "summary.csv").write_text("rj_rms_ps,edge\n3.75,rising\n")
    return folder


def test_footer_names_run_corner_source_and_commit():
    assert (run_label.footer("loop bench", label())
            == "loop bench, tt, schematic, run of commit abc1234")
    assert run_label.footer("noise bench", label(corner="ss", source="extracted layout", commit="0" * 40)).endswith(
        "ss, extracted layout, run of commit " + "0" * 40)


def test_footer_refuses_a_garbled_label():
    for changes in ({"commit": "abc12"}, {"commit": "main"}, {"commit": ""}, {"corner": " "},
                    {"source": "guess"}):
        with pytest.raises(run_label.LabelError):
            run_label.footer("loop bench", label(**changes))
    with pytest.raises(run_label.LabelError):
        run_label.footer("", label())


def test_noise_plot_carries_its_footer(tmp_path):
    output = tmp_path / "jitter.png"
    figure = plot_noise.main([str(noise_folder(tmp_path)), "--corner", "ss", "--source", "schematic",
                              "--commit", "9c0aa15", "--output", str(output)])
    assert output.stat().st_size > 0
    texts = [text.get_text() for text in figure.texts]
    assert any(text.startswith("noise bench, ss, schematic, run of commit 9c0aa15") for text in texts), texts


def test_noise_plot_beside_the_schematic(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "summary_schematic.csv").write_text("rj_rms_ps,edge\n3.57,fall\n")
    argv = [str(tmp_path), "--corner", "ss", "--source", "extracted layout", "--commit", "9c0aa15",
            "--beside-schematic", "--output", str(tmp_path / "both.png")]
    with pytest.raises(SystemExit, match="jitter_schematic.csv"):
        plot_noise.main(argv)
    (tmp_path / "jitter_schematic.csv").write_text("kind,count,thermal_ps,flicker_ps,shot_ps\n"
                                                  "fine inverter,2,0.6,1.0,0.05\nchain stage,64,1.0,2.5,0.1\n")
    with pytest.raises(SystemExit, match="other gate kinds"):
        plot_noise.main(argv)
    (tmp_path / "jitter_schematic.csv").write_text("kind,count,thermal_ps,flicker_ps,shot_ps\n"
                                                  "chain stage,64,1.0,2.5,0.1\nfine inverter,2,0.6,1.0,0.05\n")
    figure = plot_noise.main(argv)
    bars = [patch.get_width() for patch in figure.axes[0].patches]
    assert len(bars) == 12
    assert bars[1] == pytest.approx(0.8 ** 2) and bars[7] == pytest.approx(0.6 ** 2)
    assert "3.57 ps rms on the fall edge with the schematic fine section" in figure.axes[0].get_title()
    assert "3.75 ps rms on the rising edge\n" in figure.axes[0].get_title()


@pytest.mark.parametrize("script", [plot_loop, plot_noise])
@pytest.mark.parametrize("dropped", ["--corner", "--source", "--commit"])
def test_plots_without_a_label_fail(tmp_path, script, dropped):
    given = {"--corner": "tt", "--source": "schematic", "--commit": "9c0aa15"}
    del given[dropped]
    argv = [str(noise_folder(tmp_path)), "--output", str(tmp_path / "out.png")]
    for option, value in given.items():
        argv += [option, value]
    with pytest.raises(SystemExit):
        script.main(argv)
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("script", [plot_loop, plot_noise])
def test_plots_with_a_garbled_commit_fail(tmp_path, script):
    with pytest.raises(SystemExit):
        script.main([str(noise_folder(tmp_path)), "--corner", "tt", "--source", "schematic", "--commit", "HEAD",
                     "--output", str(tmp_path / "out.png")])
    assert not (tmp_path / "out.png").exists()


# FINE STEPS

def fine_log(path, delays):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: fine", "dnl_lsb             =  5.0e-02"]
    lines += [f"d{code:<18} =  {value:.6e} targ=  1e-09 trig=  0" for code, value in delays.items()]
    path.write_text("\n".join(lines) + "\n")


def test_fine_steps_known_delays(tmp_path):
    import plot_fine_steps
    delays = {code: 1.0e-9 + code * 10e-12 for code in range(17)}
    delays[3] = delays[2]                       # one step missing, the next one double
    fine_log(tmp_path / "run.log", delays)
    added = plot_fine_steps.read_delays(tmp_path / "run.log")
    assert added[0] == 0
    assert added[16] == pytest.approx(160.0)
    assert added[3] - added[2] == pytest.approx(0.0, abs=1e-9)
    assert added[4] - added[3] == pytest.approx(20.0)


def test_fine_steps_refuse_a_missing_code_or_log(tmp_path):
    import plot_fine_steps
    delays = {code: 1.0e-9 + code * 10e-12 for code in range(17)}
    del delays[7]
    fine_log(tmp_path / "run.log", delays)
    with pytest.raises(plot_fine_steps.StepsError, match=r"\[7\]"):
        plot_fine_steps.read_delays(tmp_path / "run.log")
    with pytest.raises(plot_fine_steps.StepsError):
        plot_fine_steps.read_delays(tmp_path / "absent.log")
    with pytest.raises(plot_fine_steps.StepsError):
        plot_fine_steps.read_runs(tmp_path)


def test_fine_steps_plot_from_two_runs(tmp_path):
    import plot_fine_steps
    for source, step in (("schematic", 10e-12), ("extracted", 9e-12)):
        for corner in ("tt", "ss", "ff"):
            fine_log(tmp_path / source / "spec" / "fine" / corner / "run.log",
                     {code: 1.0e-9 + code * step for code in range(17)})
    output = tmp_path / "steps.png"
    plot_fine_steps.main(["--schematic", str(tmp_path / "schematic"), "--extracted", str(tmp_path / "extracted"),
                          "--commit", "abc1234", "--output", str(output)])
    assert output.stat().st_size > 1000
    with pytest.raises(SystemExit):
        plot_fine_steps.main(["--schematic", str(tmp_path / "schematic"), "--extracted",
                              str(tmp_path / "extracted"), "--commit", "main", "--output", str(output)])


# RUN FOLDERS

def test_run_commit_from_a_clean_clone(tmp_path):
    git = ["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@example.com"]
    subprocess.run(git + ["init", "-q"], check=True)
    (tmp_path / "file.txt").write_text("one\n")
    subprocess.run(git + ["add", "file.txt"], check=True)
    subprocess.run(git + ["commit", "-qm", "one"], check=True)
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    (tmp_path / "build" / "signoff").mkdir(parents=True)
    assert run_label.run_commit(tmp_path / "build" / "signoff") == head
    (tmp_path / "file.txt").write_text("two\n")
    with pytest.raises(run_label.LabelError, match="has changes"):
        run_label.run_commit(tmp_path / "build" / "signoff")
    with pytest.raises(run_label.LabelError):
        run_label.run_commit(tmp_path / "absent")


def test_fine_netlist_of_a_bench_run(tmp_path):
    with pytest.raises(run_label.LabelError):
        run_label.fine_netlist(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench line\n* dsk_fine, extracted by Magic\n.subckt dsk_fine a b\n.ends\n")
    assert run_label.fine_netlist(tmp_path) == "extracted"
    cells.write_text("* The cells of bench line\n* dsk_fine\n.subckt dsk_fine a b\n.ends\n")
    assert run_label.fine_netlist(tmp_path) == "schematic"
    cells.write_text("* The cells of bench tree\n* dsk_tbuf2\n.subckt dsk_tbuf2 a y\n.ends\n")
    assert run_label.fine_netlist(tmp_path) is None


# DELAY AGAINST CODE

def blocks_run(folder, step=100e-12, fine_step=10e-12, sources=("extracted",) * 3):
    """A run folder whose line steps by `step` and whose fine section by `fine_step` at every corner."""
    import plot_delay_codes
    header = {"extracted": "* dsk_fine, extracted by Magic\n", "schematic": "* dsk_fine\n"}
    for (corner, scale), source in zip({"tt": 1.0, "ss": 1.4, "ff": 0.75}.items(), sources):
        run = plot_delay_codes.model_run(folder, corner)
        (run / "blocks").mkdir(parents=True)
        line = [0.6e-9 * scale + code * step * scale for code in range(64)]
        fine = [code * fine_step * scale for code in range(17)]
        blocks = {"line_rise_s": line, "line_fall_s": [value - 40e-12 for value in line], "fine_rise_s": fine,
                  "fine_fall_s": [value * 1.1 for value in fine], "vdd": 1.2, "temp": 25.0}
        (run / "blocks" / "blocks.json").write_text(json.dumps(blocks))
        (run / "cells.spice").write_text(f"* The cells of bench model\n{header[source]}.subckt dsk_fine a b\n.ends\n")
    return folder


def test_delay_codes_known_steps(tmp_path):
    import plot_delay_codes
    blocks = plot_delay_codes.read_blocks(blocks_run(tmp_path), "ss")
    assert plot_delay_codes.coarse_step(blocks["line_rise_s"]) == pytest.approx(140e-12)
    output = tmp_path / "codes.png"
    figure = plot_delay_codes.main([str(tmp_path), "--commit", "abc1234", "--output", str(output)])
    assert output.stat().st_size > 1000
    coarse, fine = figure.axes
    labels = [text.get_text() for text in coarse.get_legend().get_texts()]
    assert labels[1] == "ss, 1.2 V, 25 C, 140.0 ps a step"
    labels = [text.get_text() for text in fine.get_legend().get_texts()]
    assert labels[0] == "tt, 10.00 ps a step, 1.60 coarse steps"
    assert list(fine.lines[0].get_ydata())[16] == pytest.approx(160.0)
    assert list(coarse.lines[2].get_ydata())[63] == pytest.approx((0.6e-9 + 6.3e-9) * 1.4 * 1e9)
    texts = [text.get_text() for text in figure.texts]
    assert any("fine section extracted" in text and "commit abc1234" in text for text in texts), texts


def test_delay_codes_refuse_a_bad_run(tmp_path):
    import plot_delay_codes
    blocks_run(tmp_path / "mixed", sources=("extracted", "schematic", "extracted"))
    with pytest.raises(plot_delay_codes.DelayError, match="different corners"):
        plot_delay_codes.netlists(tmp_path / "mixed")
    folder = blocks_run(tmp_path / "short")
    path = plot_delay_codes.model_run(folder, "ff") / "blocks" / "blocks.json"
    blocks = json.loads(path.read_text())
    blocks["fine_rise_s"] = blocks["fine_rise_s"][:16]
    path.write_text(json.dumps(blocks))
    with pytest.raises(plot_delay_codes.DelayError, match="fine_rise_s"):
        plot_delay_codes.read_blocks(folder, "ff")
    path.write_text(path.read_text()[:100])
    with pytest.raises(plot_delay_codes.DelayError, match="not JSON"):
        plot_delay_codes.read_blocks(folder, "ff")
    path.unlink()
    with pytest.raises(SystemExit):
        plot_delay_codes.main([str(folder), "--commit", "abc1234", "--output", str(tmp_path / "out.png")])
    assert not (tmp_path / "out.png").exists()


# MODEL LOCK

MODEL_RUN = ROOT / "tests" / "cases" / "model_lock"


def test_model_lock_is_the_model_benchs_own(tmp_path):
    """The tt blocks of the CI run of 8dc781e lock in 76 input cycles at both frequencies, coarse 18 fine 12."""
    import plot_model_lock
    traces = plot_model_lock.trace(MODEL_RUN, tmp_path / "sim", corners=("tt",))
    for frequency in (300e6, 600e6):
        result = traces[("tt", frequency)]
        assert result["lock_cycles"] == 76
        assert (result["end_coarse"], result["end_fine"]) == (18, 12)
        lock = result["cycles"].index(76)
        errors = [error for error in result["errors"][lock:] if error is not None]
        assert max(abs(error) for error in errors) < 40e-12
        assert result["coarse"][lock:] == [18] * len(result["coarse"][lock:])
    output = tmp_path / "lock.png"
    figure = plot_model_lock.draw(traces, plot_model_lock.LOCK_LIMIT)
    figure.savefig(output)
    assert output.stat().st_size > 1000


def test_model_lock_refuses_another_runs_figures(tmp_path):
    import plot_model_lock
    run = tmp_path / "run"
    shutil.copytree(MODEL_RUN, run)
    log = run / "deskew" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("lock_cycles_600mhz = 76", "lock_cycles_600mhz = 88"))
    with pytest.raises(plot_model_lock.LockError, match="differs from the run's commit"):
        plot_model_lock.trace(run, tmp_path / "sim", corners=("tt",))
    log.write_text(log.read_text().replace("code_output_ps = 550\n", ""))
    with pytest.raises(plot_model_lock.LockError, match="code_output_ps"):
        plot_model_lock.trace(run, tmp_path / "sim", corners=("tt",))
