import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "logic"

LOOP_CASES = [
    "cold600",
    "cold300",
    "cold300ff",
    "drift",
    "retune",
    "restart",
    "nofb",
    "range",
    "dither",
    "fine16",
    "force",
    "force_during_cal",
    "force_drop",
    "update_clamp",
    "kratio",
    "kcorrect",
    "firstzero",
    "firstzero_range",
    "kslow",
]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

UNKNOWN_LINE = re.compile(r"unknown_outputs = (\d+)")


def compile_bench(top, out_dir):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be installed"
    assert RTL, "no RTL found in rtl/"
    image = out_dir / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, str(BENCHES / f"{top}.sv")]
        + [str(path) for path in RTL],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, f"compile of {top} failed:\n{result.stdout}{result.stderr}"
    return image


def run_bench(image, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(image), *plusargs],
        capture_output=True, text=True, timeout=60,
    )
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def unknown_outputs(output):
    # The reset testbench ends with exactly one line giving the count of unknown output bits.
    lines = [line for line in output.splitlines() if line.startswith("unknown_outputs")]
    if len(lines) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(lines)}")
    match = UNKNOWN_LINE.fullmatch(lines[0].strip())
    if not match:
        raise ValueError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def verdict(output, case):
    # A case passes only on its own PASS line, with no FAIL and no simulator error.
    lines = output.splitlines()
    assert not any(line.startswith("FAIL") for line in lines), output
    assert not any("ERROR" in line or "error:" in line for line in lines), output
    assert f"PASS {case}" in lines or any(line.startswith(f"PASS {case}:") for line in lines), output


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("logic")
    return {top: compile_bench(top, out_dir) for top in ("tb_reset", "tb_loop", "tb_decode")}


def test_reset_outputs_known(images):
    code, output = run_bench(images["tb_reset"])
    assert code == 0, output
    verdict(output, "reset")
    assert unknown_outputs(output) == 0, output


def test_reset_counts_unknown_bits_while_reset_is_held(tmp_path):
    # rdata left unknown under reset: its 8 bits count although every read after release is right
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == "dll_regs.sv":
            assert text.count("rdata <= 8'd0;") == 1
            text = text.replace("rdata <= 8'd0;", "rdata <= 8'bx;")
        (rtl / path.name).write_text(text)
    image = tmp_path / "tb_reset.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", str(BENCHES / "tb_reset.sv"),
                             *sorted(str(path) for path in rtl.glob("*.sv"))], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    code, output = run_bench(image)
    assert unknown_outputs(output) == 8
    with pytest.raises(logic_bench.BenchError, match="FAIL reset"):
        logic_bench.unknown_count(output, code)


def test_reset_bench_fails_on_any_fail_line():
    assert logic_bench.unknown_count("PASS reset: 9 checks\nunknown_outputs = 0\n") == 0
    for text in ("FAIL reset: CTRL reads 01, expected 21\nunknown_outputs = 0\n",
                 "PASS reset: 9 checks\n",
                 "unknown_outputs = 0\nunknown_outputs = 0\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.unknown_count(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_count("PASS reset: 9 checks\nunknown_outputs = 0\n", 1)


def test_tdc_decode_known_answers(images):
    code, output = run_bench(images["tb_decode"])
    assert code == 0, output
    verdict(output, "decode")
    assert "PASS decode: 72 checks" in output, output


def test_unknown_outputs_parse():
    assert unknown_outputs("PASS reset: 9 checks\nunknown_outputs = 0\n") == 0
    assert unknown_outputs("FAIL reset: x\nunknown_outputs = 16\n") == 16
    for text in ("PASS reset: 9 checks\n",
                 "unknown_outputs = 0\nunknown_outputs = 0\n",
                 "unknown_outputs = none\n",
                 "unknown_outputs = -1\n",
                 "unknown_outputs=3\n"):
        with pytest.raises(ValueError):
            unknown_outputs(text)


@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_case(images, case):
    code, output = run_bench(images["tb_loop"], f"+case={case}")
    assert code == 0, output
    verdict(output, case)


def test_unknown_case_fails(images):
    code, output = run_bench(images["tb_loop"], "+case=no_such_case")
    assert "FAIL no_such_case" in output
