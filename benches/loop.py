import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, average_power, edge_rate, edge_times, peak_to_peak, phase_errors,
                     print_figure, read_wrdata, static_phase_error)

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ["dsk_line", "dsk_path", "dsk_tree", "dsk_div4", "dsk_tdc", "dsk_core"]
FREQUENCY = 600e6
POINTS_PER_CYCLE = 200
PRESET_OFFSET = 4        # fine steps from the estimated centre: 3 outside a window of +-1
FORCED_STEP = 3          # fine steps off the locked code, to the other side
KRATIO = 11              # the logic's reset value of K
SAVED = ["ckin", "leaf", "xcore.ref", "xcore.fb", "lock", "window", "done", "i(vsupply)"]


class LoopError(Exception):
    pass


# DECK

def bus(name, width, first=0):
    return [f"{name}{index}" for index in range(first, first + width)]


def core_ports():
    return (["ckin"] + bus("sel", 64) + bus("fine", 16) + bus("next", 16)
            + ["handoff", "tagreset", "arm", "clk_logic", "early", "late"]
            + bus("cnt1_", 4) + bus("cnt2_", 4) + bus("ph1_", 8, 1) + bus("ph2_", 8, 1) + ["ckout"])


def logic_inputs():
    return (["clk_logic", "early", "late"] + bus("cnt1_", 4) + bus("cnt2_", 4)
            + bus("ph1_", 8, 1) + bus("ph2_", 8, 1))


def logic_outputs():
    return (bus("sel", 64) + bus("fine", 16) + bus("next", 16)
            + ["handoff", "tagreset", "arm", "lock", "lost", "cal_error", "window", "done"])


def deck(folder, vvp, stop_time, vdd):
    period = 1 / FREQUENCY
    inputs, outputs = logic_inputs(), logic_outputs()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* deskew DLL closed loop at {FREQUENCY / 1e6:g} MHz",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {pdk}{STDCELLS}",
        *[f".include {ROOT / 'spice' / name}.sp" for name in BLOCKS],
        "",
        "* SUPPLIES",
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.5",
        "xdecap vdd 0 dsk_decap",
        "vtree vddt 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
        "* CKIN THROUGH A KIT BUFFER",
        f"vclock clock 0 pulse(0 {{vdd}} 0.2n 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        "xdriver ckin clock vddb 0 sg13g2_buf_8",
        "",
        "* IP AND RECEIVE TREE",
        "xcore " + " ".join(core_ports()) + " vdd 0 dsk_core",
        "xtree ckout leaf vddt 0 dsk_tree",
        "",
        "* LOGIC",
        f".model to_digital adc_bridge in_low={0.3 * vdd:.4g} in_high={0.7 * vdd:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        "input_load=1e-15 t_rise=50p t_fall=50p",
        f'.model controller d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}"]',
        "aread [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_digital",
        "* d_cosim takes the top bit of each vector first",
        "alogic [" + " ".join(f"d_{name}" for name in reversed(inputs)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(outputs)) + "] controller",
        "adrive [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] to_analog",
        "",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "stop when v(done) > " + f"{vdd / 2:.4g}",
        f"tran {period / POINTS_PER_CYCLE:.4g} {stop_time:.4g}",
        "wrdata waves.txt " + " ".join(name if name.startswith("i(") else f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def compile_logic(folder, name, parameters):
    vvp = folder / f"{name}.vvp"
    flags = [f"-Ploop_top.{key}={value}" for key, value in parameters.items()]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_top", *flags,
                    str(ROOT / "benches" / "cosim" / "loop_top.sv"), *sources],
                   check=True, capture_output=True, text=True)
    return vvp


def simulate(folder, vvp, stop_time, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck(folder, vvp, stop_time, vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "loop.log", "w") as log:
        subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / "loop.log").read_text(errors="replace")
    for pattern in (r"^\s*Error", r"^\s*ERROR", r"Timestep too small", r"simulation\(s\) aborted",
                    r"fatal", r"Unable to open"):
        found = re.search(pattern, text, re.M | re.I)
        if found:
            raise LoopError(f"ngspice failed in {folder}: {text[found.start():found.start() + 200]!r}")
    if "MARK" not in text:
        raise LoopError(f"the logic printed nothing in {folder}; d_cosim did not run")
    waves = read_wrdata(folder / "waves.txt", SAVED)
    return text, waves, cpu


# LOG OF THE LOGIC

def marks(text):
    found = {}
    for time, name in re.findall(r"^MARK (\d+) (\w+)", text, re.M):
        found.setdefault(name, []).append(int(time) * 1e-12)
    return found


def codes(text):
    rows = []
    for line in re.findall(r"^CODE .*$", text, re.M):
        fields = dict(re.findall(r"(\w+)=(-?\d+)", line))
        time = int(line.split()[1]) * 1e-12
        rows.append((time, {key: int(value) for key, value in fields.items()}))
    if not rows:
        raise LoopError("no code lines from the logic")
    return rows


def one_mark(found, name):
    if name not in found:
        raise LoopError(f"the run never reached '{name}'")
    return found[name][0]


# MEASUREMENTS

def errors_between(waves, vdd, t0, t1):
    period = 1 / FREQUENCY
    reference = edge_times(waves["time"], waves["ckin"], vdd)
    reference = reference[(reference >= t0) & (reference < t1)]
    leaf = edge_times(waves["time"], waves["leaf"], vdd)
    if reference.size == 0:
        raise MeasureError(f"no CKIN edge between {t0:.4g} and {t1:.4g} s")
    return phase_errors(reference, leaf, period)


def probe_errors(text, waves, vdd):
    found = marks(text)
    ends = found.get("probe_end", [])
    if len(ends) != 3:
        raise LoopError(f"expected three probes, saw {len(ends)}")
    period = 1 / FREQUENCY
    results = []
    for end in ends:
        errors = errors_between(waves, vdd, end - 4 * period, end)
        results.append(float(np.mean(errors)))
    return results


def wrap(value):
    period = 1 / FREQUENCY
    return value - period * np.ceil(value / period - 0.5)


def lock_estimate(seed, probes):
    """Codes whose predicted error is zero, from the three open-loop probes."""
    period = 1 / FREQUENCY
    base, fine_span, coarse = probes
    coarse_step = wrap(coarse - base)
    fine_step = wrap(fine_span - base) / 16
    if coarse_step <= 0 or fine_step <= 0:
        raise LoopError(f"probes give a step of {coarse_step:.3g} s and a fine step of {fine_step:.3g} s")
    needed = (-base) % period
    start = max(seed - 1, 0)
    offset = round((needed - 8 * fine_step) / coarse_step)
    fine = (needed - offset * coarse_step) / fine_step
    return start + offset, fine, coarse_step, fine_step


def run_startup(folder, vdd):
    vvp = compile_logic(folder, "startup", {"MODE": 0, "PROBE_HOLD": 3})
    stop = 90 / FREQUENCY
    text, waves, cpu = simulate(folder, vvp, stop, vdd)
    seed_line = re.search(r"^SEED \d+ (-?\d+)", text, re.M)
    if not seed_line:
        raise LoopError("the start-up run gave no TDC seed")
    seed = int(seed_line.group(1))
    if "cal_error=1" in text.split("SEED")[0]:
        raise LoopError("cal_error was raised during the TDC start-up")
    probes = probe_errors(text, waves, vdd)
    return seed, probes, cpu


def run_loop(folder, vdd, coarse, fine):
    vvp = compile_logic(folder, "loop", {
        "MODE": 1, "PRESET_COARSE": coarse, "PRESET_FINE": fine,
        "STEP_FINE": FORCED_STEP if fine < 8 else -FORCED_STEP})
    stop = 260 / FREQUENCY
    text, waves, cpu = simulate(folder, vvp, stop, vdd)
    return text, waves, cpu


def settle_trajectory(text, waves, vdd, start, end):
    rows = [(time, row) for time, row in codes(text) if start <= time <= end]
    trajectory = []
    for time, row in rows:
        errors = errors_between(waves, vdd, time - 1 / FREQUENCY, time)
        trajectory.append((time, row["coarse"], row["fine"], float(np.mean(errors))))
    return trajectory


def window_check(text, start, end):
    rows = [row for time, row in codes(text) if start < time <= end]
    if not rows:
        raise LoopError("no logic cycle inside the measurement window")
    return all(row["lock"] == 1 and row["early"] == 0 and row["late"] == 0 for row in rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=0, help="input cycles of a timing slice, no figures")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    if arguments.slice:
        vvp = compile_logic(folder / "slice", "startup", {"MODE": 0})
        (folder / "slice").mkdir(parents=True, exist_ok=True)
        _, _, cpu = simulate(folder / "slice", vvp, arguments.slice / FREQUENCY, vdd)
        print_figure("slice_cycles", arguments.slice)
        print_figure("slice_cpu_s", cpu)
        return

    # start-up from reset: TDC seed, then open-loop probes
    (folder / "startup").mkdir(parents=True, exist_ok=True)
    seed, probes, cpu_startup = run_startup(folder / "startup", vdd)
    target_coarse, target_fine, coarse_step, fine_step = lock_estimate(seed, probes)
    print_figure("tdc_seed", seed)
    print_figure("coarse_step_ps", coarse_step * 1e12)
    print_figure("fine_step_ps", fine_step * 1e12)
    print_figure("startup_cpu_s", cpu_startup)

    # preset outside the window on the side that keeps both codes in range
    side = 1 if target_fine <= 8 else -1
    preset_fine = int(round(target_fine)) + side * PRESET_OFFSET
    preset_coarse = target_coarse
    if not 0 <= preset_fine <= 16:
        preset_fine -= side * KRATIO
        preset_coarse += side
    print_figure("preset_coarse", preset_coarse)
    print_figure("preset_fine", preset_fine)

    (folder / "loop").mkdir(parents=True, exist_ok=True)
    text, waves, cpu_loop = run_loop(folder / "loop", vdd, preset_coarse, preset_fine)
    print_figure("loop_cpu_s", cpu_loop)
    found = marks(text)

    window_1 = (one_mark(found, "window_1_start"), one_mark(found, "window_1_end"))
    window_2 = (one_mark(found, "window_2_start"), one_mark(found, "window_2_end"))
    errors_1 = errors_between(waves, vdd, *window_1)
    errors_2 = errors_between(waves, vdd, *window_2)
    window_width = 2 * fine_step
    held = (window_check(text, *window_1) and window_check(text, *window_2)
            and peak_to_peak(errors_1) <= window_width and peak_to_peak(errors_2) <= window_width)

    locked = re.search(r"^LOCKED \d+ coarse=(\d+) fine=(\d+)", text, re.M)
    if not locked:
        raise LoopError("the loop never reported its locked codes")
    locked_code = int(locked.group(1)) + int(locked.group(2)) * fine_step / coarse_step

    print_figure("locked", 1 if held else 0)
    print_figure("phase_error_ps", max(static_phase_error(errors_1), static_phase_error(errors_2)) * 1e12)
    print_figure("phase_error_first_ps", float(np.mean(errors_1)) * 1e12)
    print_figure("phase_error_second_ps", float(np.mean(errors_2)) * 1e12)
    print_figure("jitter_pp_ps", max(peak_to_peak(errors_1), peak_to_peak(errors_2)) * 1e12)
    print_figure("power_mw", average_power(waves["time"], waves["i(vsupply)"], vdd, *window_1) * 1e3)
    print_figure("tdc_seed_error_steps", abs(seed - locked_code))
    print_figure("leaf_edge_ps", float(np.mean(edge_rate(waves["time"], waves["leaf"], vdd))) * 1e12)
    print_figure("ckin_edge_ps", float(np.mean(edge_rate(waves["time"], waves["ckin"], vdd))) * 1e12)
    print_figure("lock_cycles_after_release",
                 (one_mark(found, "settled") - one_mark(found, "released_1")) * FREQUENCY)

    release = found["released_2"][0]
    for index, (time, coarse, fine, error) in enumerate(
            settle_trajectory(text, waves, vdd, release, window_2[0])):
        print(f"settle {index}: t {time * 1e9:.3f} ns, coarse {coarse}, fine {fine}, error {error * 1e12:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError, subprocess.CalledProcessError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
