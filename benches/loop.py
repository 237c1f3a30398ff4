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
BLOCKS = ["dsk_path", "dsk_tree", "dsk_div4", "dsk_tdc", "dsk_core"]
FREQUENCY = 600e6
POINTS_PER_CYCLE = 200
PRESET_OFFSET = 4        # fine steps from the estimated centre: 3 outside a window of +-1
FIRST_EDGE = 0.2e-9      # first CKIN rising edge at the source
CODE_DELAY = 1.1e-9      # codes change this long after a CKIN edge, as the logic's do
PROBE_CHANGES = (2, 9, 16)   # cycles at which the probe codes change
PROBE_CYCLES = 23
SEED_CYCLES = 60         # upper bounds, the logic ends each run earlier
PRESET_CYCLES = 220      # release at 71 ns, SETTLE_LIMIT and the window fit inside
SAVED = ["ckin", "leaf", "xcore.ref", "xcore.fb", "lock", "window", "done", "i(vsupply)"]
PROBED = ["ckin", "leaf", "ref", "fb"]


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


def common(title):
    """Models, cells, supplies and CKIN, shared by every deck of the bench."""
    period = 1 / FREQUENCY
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {pdk}{STDCELLS}",
        *[f".include {ROOT / 'spice' / name}.sp" for name in BLOCKS],
        "",
        "* SUPPLIES",
        "vsupply supply_source 0 {vdd}",
        "rsupply supply_source supply 0.5",
        "xdecap supply 0 dsk_decap",
        "vtree supply_tree 0 {vdd}",
        "vbench supply_bench 0 {vdd}",
        "",
        "* CKIN THROUGH A KIT BUFFER",
        f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        "xdriver ckin clock supply_bench 0 sg13g2_buf_8",
        "",
    ]


def transient(stop_time, saved, vdd, stop_when=None):
    period = 1 / FREQUENCY
    return [
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        *([f"stop when v({stop_when}) > {vdd / 2:.4g}"] if stop_when else []),
        f"tran {period / POINTS_PER_CYCLE:.4g} {stop_time:.4g}",
        "wrdata waves.txt " + " ".join(name if name.startswith("i(") else f"v({name})" for name in saved),
        "quit",
        ".endc",
        ".end",
    ]


def probe_deck(folder, vdd):
    """Open-loop path and replica with codes from sources: (4, 0), then (8, 0), then (8, 16)."""
    period = 1 / FREQUENCY
    change = [FIRST_EDGE + (cycle * period) + CODE_DELAY for cycle in PROBE_CHANGES]

    def level(name, intervals):
        points = ["0 0"]
        for start, end in intervals:
            points += [f"{start:.6g} 0", f"{start + 50e-12:.6g} {vdd:.4g}"]
            if end is not None:
                points += [f"{end:.6g} {vdd:.4g}", f"{end + 50e-12:.6g} 0"]
        return f"v{name} {name} 0 pwl({' '.join(points)})"

    selects = {4: [(change[0], change[1])], 8: [(change[1], None)]}
    lines = common("deskew DLL open-loop code probes") + [
        "* CODES AS THE LOGIC WOULD DRIVE THEM",
        f"vtagreset tagreset 0 pwl(0 {vdd:.4g} {change[0]:.6g} {vdd:.4g} {change[0] + 50e-12:.6g} 0)",
        "vhandoff handoff 0 0",
        *[level(f"sel{index}", selects[index]) if index in selects else f"vsel{index} sel{index} 0 0"
          for index in range(64)],
        *[level(f"fine{index}", [(change[2], None)]) for index in range(16)],
        "",
        "* PATH, TREES AND THE DETECTOR INPUTS",
        "xrefbuf ckin ref supply 0 dsk_refbuf",
        "xpath ckin " + " ".join(bus("sel", 64)) + " " + " ".join(bus("fine", 16)) + " "
        + " ".join(bus("fine", 16)) + " handoff tagreset cki ckout supply 0 dsk_path",
        "xreplica ckout replica_leaf supply 0 dsk_tree",
        "xfbbuf replica_leaf fb supply 0 dsk_refbuf",
        "xpd ref fb pd_early pd_late supply 0 dsk_pd",
        "xrefload ref ref_load supply 0 dsk_clock_inv",
        "xfbload fb fb_load supply 0 dsk_clock_inv",
        "xtree ckout leaf supply_tree 0 dsk_tree",
        "",
    ] + transient(PROBE_CYCLES * period, PROBED, vdd)
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def deck(folder, vvp, stop_time, vdd):
    inputs, outputs = logic_inputs(), logic_outputs()
    lines = common(f"deskew DLL closed loop at {FREQUENCY / 1e6:g} MHz") + [
        "* IP AND RECEIVE TREE",
        "xcore " + " ".join(core_ports()) + " supply 0 dsk_core",
        "xtree ckout leaf supply_tree 0 dsk_tree",
        "",
        "* LOGIC",
        "* One threshold: a band between in_low and in_high reads as unknown, and Verilog takes 0 to x and",
        "* x to 1 as two rising edges of the logic clock.",
        f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        "input_load=1e-15 t_rise=50p t_fall=50p",
        f'.model controller d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}"]',
        "aread [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_digital",
        "* d_cosim takes the top bit of each vector first",
        "alogic [" + " ".join(f"d_{name}" for name in reversed(inputs)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(outputs)) + "] controller",
        "adrive [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] to_analog",
        "",
    ] + transient(stop_time, SAVED, vdd, stop_when="done")
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def compile_logic(folder, name, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{name}.vvp"
    flags = [f"-Ploop_top.{key}={value}" for key, value in parameters.items()]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_top", *flags,
                    str(ROOT / "benches" / "cosim" / "loop_top.sv"), *sources],
                   check=True, capture_output=True, text=True)
    return vvp


class Run:
    """One ngspice run in its own folder, started in the background; with no parameters, the probe deck."""

    def __init__(self, folder, vdd, parameters=None, cycles=0):
        self.folder = folder
        self.logic = parameters is not None
        folder.mkdir(parents=True, exist_ok=True)
        if self.logic:
            deck(folder, compile_logic(folder, "logic", parameters), cycles / FREQUENCY, vdd)
        else:
            probe_deck(folder, vdd)
        self.log = open(folder / "loop.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def finish(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.log.close()
        self.cpu = usage.ru_utime + usage.ru_stime
        return self.load(os.waitstatus_to_exitcode(status))

    @classmethod
    def existing(cls, folder, logic):
        """A run already in its folder, read again without ngspice; its CPU time is unknown."""
        run = cls.__new__(cls)
        run.folder, run.logic, run.cpu = folder, logic, None
        return run.load(0)

    def load(self, exit_code):
        # ngspice's progress lines end in a carriage return, so the logic's lines can start mid-line
        self.text = (self.folder / "loop.log").read_text(errors="replace").replace("\r", "\n")
        found = log_error(self.text)
        if found:
            raise LoopError(f"ngspice failed in {self.folder}: {found!r}")
        if exit_code != 0:
            raise LoopError(f"ngspice exited with {exit_code} in {self.folder}")
        if self.logic:
            self.marks = marks(self.text)
            if "done" not in self.marks:
                raise LoopError(f"the run in {self.folder} ended before its sequence was done")
            if "not_forced" in self.marks:
                raise LoopError(f"the preset codes never reached the line in {self.folder}")
            self.waves = saved(self.folder / "waves.txt", SAVED)
        else:
            self.waves = saved(self.folder / "waves.txt", PROBED)
        return self


REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")


def time_reversals(text):
    """How far back, in seconds, ngspice stepped each time the Icarus shim reported a time reversal.

    The shim cannot roll the logic back when ngspice rejects a step, so the logic may run ahead of
    the analog time by less than one analog step; the shim reports this as an error all the same."""
    return [step_back(found) for found in REVERSAL.finditer(text)]


def step_back(found):
    try:
        return float(found.group(1)) - float(found.group(2))
    except ValueError:
        raise LoopError(f"garbled time reversal line: {found.group(0)!r}") from None


def log_error(text):
    """The first line of an ngspice log that voids the run, or None.

    A time reversal passes only when the logic ran ahead by more than nothing and less than the
    largest analog step, a period over POINTS_PER_CYCLE; any other error line voids the run."""
    largest = 1 / (FREQUENCY * POINTS_PER_CYCLE)
    checked = REVERSAL.sub(lambda found: "" if 0 < step_back(found) <= largest else found.group(0), text)
    for pattern in (r"^\s*Error.*", r".*Timestep too small.*", r".*simulation\(s\) aborted.*",
                    r".*fatal.*", r".*Unable to open.*"):
        found = re.search(pattern, checked, re.M | re.I)
        if found:
            return found.group(0).strip()
    return None


def saved(path, names):
    """The waveforms that wrdata wrote, keyed by node name."""
    columns = [name if name.startswith("i(") else f"v({name})" for name in names]
    waves = read_wrdata(path, columns)
    return {"time": waves["time"], **{name: waves[column] for name, column in zip(names, columns)}}


# LOG OF THE LOGIC

def marks(text):
    found = {}
    for time, name in re.findall(r"^MARK (\d+) (\w+)", text, re.M):
        found.setdefault(name, []).append(int(time) * 1e-12)
    return found


CODE_FIELDS = ("coarse", "fine", "lock", "early", "late", "handoff", "cal_error")


def codes(text):
    rows = []
    for line in re.findall(r"^CODE\b.*$", text, re.M):
        found = re.fullmatch(r"CODE (\d+)((?: \w+=-?\d+)+)", line.strip())
        fields = dict(re.findall(r"(\w+)=(-?\d+)", found.group(2))) if found else {}
        if not found or set(fields) != set(CODE_FIELDS):
            raise LoopError(f"garbled code line from the logic: {line!r}")
        rows.append((int(found.group(1)) * 1e-12, {key: int(value) for key, value in fields.items()}))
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


def probe_errors(run, vdd):
    """Mean fb-to-ref error of each probe over its last three cycles, as the detector sees it."""
    period = 1 / FREQUENCY
    ref = edge_times(run.waves["time"], run.waves["ref"], vdd)
    fb = edge_times(run.waves["time"], run.waves["fb"], vdd)
    results = []
    for change in PROBE_CHANGES[1:] + (PROBE_CYCLES,):
        start = FIRST_EDGE + (change - 3.5) * period
        chosen = ref[(ref >= start) & (ref < start + 3 * period)]
        if chosen.size != 3:
            raise MeasureError(f"expected three reference edges after {start:.4g} s, found {chosen.size}")
        results.append(float(np.mean(phase_errors(chosen, fb, period))))
    return results


def wrap(value):
    period = 1 / FREQUENCY
    return value - period * np.ceil(value / period - 0.5)


def lock_estimate(probes):
    """Coarse and fine codes whose predicted error is zero, from probes at (4, 0), (8, 0) and (8, 16)."""
    period = 1 / FREQUENCY
    first, second, span = probes
    coarse_step = wrap(second - first) / 4
    fine_step = wrap(span - second) / 16
    if coarse_step <= 0 or fine_step <= 0:
        raise LoopError(f"probes give a step of {coarse_step:.3g} s and a fine step of {fine_step:.3g} s")
    needed = (-second + 4 * coarse_step) % period - 4 * coarse_step
    coarse = 8 + round((needed - 8 * fine_step) / coarse_step)
    if coarse < 1:
        needed += period
        coarse = 8 + round((needed - 8 * fine_step) / coarse_step)
    fine = (needed - (coarse - 8) * coarse_step) / fine_step
    return coarse, fine, coarse_step, fine_step


def seed_error(seed, locked_code, period_steps):
    """Distance of the TDC seed from the locked code, in coarse steps, and the whole periods between them.

    The seed may point at a lock one period of delay further on (N + 1), which is as good a lock, so the
    distance is taken to the nearest lock point."""
    if period_steps <= 0:
        raise LoopError(f"a period of {period_steps:.3g} steps")
    periods = round((seed - locked_code) / period_steps)
    return abs(seed - locked_code - periods * period_steps), periods


def window_check(run, start, end, width, vdd):
    rows = [row for time, row in codes(run.text) if start < time <= end]
    if not rows:
        raise LoopError("no logic cycle inside the measurement window")
    decisions = all(row["lock"] == 1 and row["early"] == 0 and row["late"] == 0 for row in rows)
    return decisions and peak_to_peak(errors_between(run.waves, vdd, start, end)) <= width


def trajectory(run, vdd, start, end):
    rows = []
    for time, row in codes(run.text):
        if start <= time <= end:
            error = float(np.mean(errors_between(run.waves, vdd, time - 1 / FREQUENCY, time)))
            rows.append((time, row["coarse"], row["fine"], error))
    return rows


def timing_slice(folder, vdd, cycles):
    run = Run(folder / "slice", vdd, {"MODE": 0}, cycles)
    _, status, usage = os.wait4(run.process.pid, 0)
    run.log.close()
    if os.waitstatus_to_exitcode(status) != 0 or not (folder / "slice" / "waves.txt").exists():
        raise LoopError("the timing slice did not finish")
    print_figure("slice_cycles", cycles)
    print_figure("slice_cpu_s", usage.ru_utime + usage.ru_stime)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=0, help="input cycles of a timing slice, no figures")
    parser.add_argument("--again", action="store_true",
                        help="read the run folders of an earlier run again and print its figures, without ngspice")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    if arguments.slice:
        timing_slice(folder, vdd, arguments.slice)
        return
    if arguments.again:
        report(vdd, Run.existing(folder / "seed", True), Run.existing(folder / "probe", False),
               [Run.existing(folder / f"preset_{name}", True) for name in ("late", "early")])
        return

    # The whole loop runs at the typical corner only; elsewhere the bench fails at once to spare CI's cores.
    # A timing slice at another corner is run by hand with --slice.
    if corner != "tt":
        raise LoopError(f"the whole loop is not run at corner {corner or 'unnamed'} yet")

    # TDC seed from reset, and open-loop probes, side by side
    seed_run = Run(folder / "seed", vdd, {"MODE": 0}, SEED_CYCLES)
    probe_run = Run(folder / "probe", vdd).finish()
    coarse, fine, coarse_step, fine_step = lock_estimate(probe_errors(probe_run, vdd))

    # preset 3 fine steps outside the window, once on each side
    runs = []
    for side in (1, -1):
        # a code off the fine range moves one coarse step, worth the measured number of fine steps
        preset_coarse, preset_fine = coarse, int(round(fine + side * PRESET_OFFSET))
        ratio = coarse_step / fine_step
        if preset_fine > 16:
            preset_coarse, preset_fine = preset_coarse + 1, int(round(fine + side * PRESET_OFFSET - ratio))
        elif preset_fine < 0:
            preset_coarse, preset_fine = preset_coarse - 1, int(round(fine + side * PRESET_OFFSET + ratio))
        name = "late" if side > 0 else "early"
        print_figure(f"preset_{name}_coarse", preset_coarse)
        print_figure(f"preset_{name}_fine", preset_fine)
        runs.append(Run(folder / f"preset_{name}", vdd, {"MODE": 1, "PRESET_COARSE": preset_coarse,
                                                          "PRESET_FINE": preset_fine}, PRESET_CYCLES))

    seed_run.finish()
    for run in runs:
        run.finish()
    report(vdd, seed_run, probe_run, runs)


def report(vdd, seed_run, probe_run, runs):
    """The figures of a finished loop run: the probe, the seed run and the two preset runs."""
    _, _, coarse_step, fine_step = lock_estimate(probe_errors(probe_run, vdd))
    seed_line = re.search(r"^SEED \d+ (-?\d+) cal_error=(\d)", seed_run.text, re.M)
    if not seed_line or int(seed_line.group(1)) <= 0 or seed_line.group(2) != "0":
        raise LoopError("the start-up run gave no TDC seed" + (" (cal_error)" if seed_line else ""))
    seed = int(seed_line.group(1))

    width = 2 * fine_step
    windows = [(one_mark(run.marks, "window_start"), one_mark(run.marks, "window_end")) for run in runs]
    errors = [errors_between(run.waves, vdd, *window) for run, window in zip(runs, windows)]
    held = all(window_check(run, *window, width, vdd) for run, window in zip(runs, windows))

    locked = re.search(r"^LOCKED \d+ coarse=(\d+) fine=(\d+)", runs[0].text, re.M)
    if not locked:
        raise LoopError("the loop never reported its locked codes")
    locked_code = int(locked.group(1)) + int(locked.group(2)) * fine_step / coarse_step

    print_figure("locked", 1 if held else 0)
    print_figure("phase_error_ps", max(static_phase_error(one) for one in errors) * 1e12)
    print_figure("phase_error_from_late_ps", float(np.mean(errors[0])) * 1e12)
    print_figure("phase_error_from_early_ps", float(np.mean(errors[1])) * 1e12)
    print_figure("jitter_pp_ps", max(peak_to_peak(one) for one in errors) * 1e12)
    print_figure("power_mw", average_power(runs[0].waves["time"], runs[0].waves["i(vsupply)"],
                                           vdd, *windows[0]) * 1e3)
    print_figure("tdc_seed", seed)
    error, periods = seed_error(seed, locked_code, (1 / FREQUENCY) / coarse_step)
    print_figure("tdc_seed_error_steps", error)
    print_figure("tdc_seed_periods_off", periods)
    print_figure("coarse_step_ps", coarse_step * 1e12)
    print_figure("fine_step_ps", fine_step * 1e12)
    for name, run in zip(("late", "early"), runs):
        print_figure(f"settle_cycles_from_{name}",
                     (one_mark(run.marks, "settled") - one_mark(run.marks, "released")) * FREQUENCY)
    print_figure("leaf_edge_ps", float(np.mean(edge_rate(runs[0].waves["time"], runs[0].waves["leaf"], vdd))) * 1e12)
    print_figure("ckin_edge_ps", float(np.mean(edge_rate(runs[0].waves["time"], runs[0].waves["ckin"], vdd))) * 1e12)
    for name, run in (("seed", seed_run), ("probe", probe_run), ("late", runs[0]), ("early", runs[1])):
        if run.cpu is not None:
            print_figure(f"cpu_{name}_s", run.cpu)
    reversals = [step for run in (seed_run, *runs) for step in time_reversals(run.text)]
    print_figure("logic_time_reversals", len(reversals))
    print_figure("logic_time_reversal_max_ps", max(reversals, default=0.0) * 1e12)

    for name, run, window in zip(("late", "early"), runs, windows):
        release = one_mark(run.marks, "released")
        for index, (time, coarse_code, fine_code, error) in enumerate(trajectory(run, vdd, release, window[0])):
            print(f"settle from {name} {index}: t {time * 1e9:.3f} ns, coarse {coarse_code}, "
                  f"fine {fine_code}, error {error * 1e12:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
