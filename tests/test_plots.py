import argparse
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
