import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import (MeasureError, average_power, edge_rate, edge_times, peak_to_peak, phase_errors,
                     print_figure, read_wrdata, static_phase_error)
from model.blocks import POINTS_PER_CYCLE, supplies  # the block runs share the step and supplies
from model.timing import TimingError, clock_to_output

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "benches" / "cosim"
STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREQUENCY = 600e6
FULL_POINTS_PER_CYCLE = 200
FIRST_EDGE = 0.2e-9      # first CKIN rising edge at the source
JOBS = 3                 # ngspice runs at once

# two-run form
SETTLE_OFFSET = 4        # fine steps each settling run starts from the predicted centre
START_OFFSET = 3         # mean fine steps outside the window edge that each transistor run starts from
COUNTER_PRESET = 1       # logic cycles from TRACK to the first decision, as loop_top and settle_top default
SETTLE_CYCLES = 180      # upper bounds, the logic ends each run earlier
START_CYCLES = 120
LOCK_DECISIONS = 1       # decisions each transistor run takes in lock
BRIDGE = 27e-12          # adc delay 1 ps, d_cosim delay 1 ps, half of the dac's 50 ps edge
RAMP_START = 1e-9
MIN_LOCK_CYCLES = 10
MAX_JITTER_STEPS = 2

# whole transistor loop (--full)
PRESET_OFFSET = 4        # fine steps from the estimated centre: 3 outside a window of +-1
CODE_DELAY = 1.1e-9      # codes change this long after a CKIN edge, as the logic's do
PROBE_CHANGES = (2, 9, 16)   # cycles at which the probe codes change
PROBE_CYCLES = 23
SEED_CYCLES = 60
PRESET_CYCLES = 220      # release at 71 ns, SETTLE_LIMIT and the window fit inside

SAVED = ["ckin", "leaf", "xcore.ref", "xcore.fb", "clk_logic", "lock", "window", "done", "i(vsupply)"]
SETTLE_SAVED = ["ckin", "leaf", "ref", "fb", "pd_early", "pd_late", "clk_logic", "lock", "window", "done"]
PROBED = ["ckin", "leaf", "ref", "fb"]
CODE_OUTPUT = None       # the logic's clock-to-output at the line's latches at this corner, from --code-output


class LoopError(Exception):
    pass


# DECK PIECES

def bus(name, width, first=0):
    return [f"{name}{index}" for index in range(first, first + width)]


def core_ports():
    return (["ckin"] + bus("sel", 64) + bus("fine", 16) + bus("next", 16)
            + ["handoff", "tagreset", "arm", "clk_logic", "early", "late"]
            + bus("cnt1_", 4) + bus("cnt2_", 4) + bus("ph1_", 9) + bus("ph2_", 9) + ["ckout"])


def logic_inputs():
    return (["clk_logic", "early", "late"] + bus("cnt1_", 4) + bus("cnt2_", 4)
            + bus("ph1_", 9) + bus("ph2_", 9))


def logic_outputs():
    return (bus("sel", 64) + bus("fine", 16) + bus("next", 16)
            + ["handoff", "tagreset", "arm", "lock", "lost", "cal_error", "window", "done"])


def spice_blocks(folder=ROOT / "spice", netlist=None):
    """Every block of spice/ that no other block includes and the leaf netlist does not define.

    A block that moves from an xschem leaf into spice/ is picked up once the cell list drops it."""
    if netlist is None:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I))
    files = sorted(folder.glob("*.sp"))
    included = {Path(name).stem for path in files
                for name in re.findall(r"^\s*\.include\s+(\S+)", path.read_text(), re.M | re.I)}
    return [f".include {path}" for path in files if path.stem not in included and path.stem not in defined]


def common(title):
    """Models, cells, supplies and CKIN, shared by every deck of the bench."""
    period = 1 / FREQUENCY
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {pdk}{STDCELLS}",
        *spice_blocks(),
        "",
        "* SUPPLIES",
        *supplies(),
        "",
        "* CKIN THROUGH A KIT BUFFER",
        f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        "xdriver ckin clock supply_bench 0 sg13g2_buf_8",
        "",
    ]


def bridges(vdd, vvp):
    return [
        "* One threshold: a band between in_low and in_high reads as unknown, and Verilog takes 0 to x and",
        "* x to 1 as two rising edges of the logic clock.",
        f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        "input_load=1e-15 t_rise=50p t_fall=50p",
        f'.model controller d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}"]',
    ]


def cosim(inputs, outputs):
    """Bridges and the d_cosim instance; digital nodes are named apart, since clk_logic can be both."""
    return [
        "aread [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_digital",
        "* d_cosim takes the top bit of each vector first",
        "alogic [" + " ".join(f"d_{name}" for name in reversed(inputs)) + "] ["
        + " ".join(f"q_{name}" for name in reversed(outputs)) + "] controller",
        "adrive [" + " ".join(f"q_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] to_analog",
    ]


def transient(stop_time, saved, vdd, stop_when=None, points=POINTS_PER_CYCLE, uic=True):
    """Transient control; every closed-loop deck starts from uic, the open-loop probe from an operating point.

    With the tag and detector cells of the dsk_pd_* and dsk_tag_* leaves, the operating point of the
    whole IP needs source stepping and takes minutes, and with the present cells it fails. From uic
    every node starts at 0 V, the supply comes up through 0.5 ohm in tens of picoseconds, and the
    logic holds reset and an empty line for the first logic cycles anyway."""
    period = 1 / FREQUENCY
    start = " uic" if uic else ""
    return [
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        *([f"stop when v({stop_when}) > {vdd / 2:.4g}"] if stop_when else []),
        f"tran {period / points:.4g} {stop_time:.4g}{start}",
        "rusage all",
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
        "xtree ckout leaf supply_tree 0 dsk_rxtree",
        "",
    ] + transient(PROBE_CYCLES * period, PROBED, vdd, points=FULL_POINTS_PER_CYCLE, uic=False)
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def loop_deck(folder, vvp, stop_time, vdd, full=False):
    """The whole IP on transistors with the logic in d_cosim."""
    lines = common(f"deskew DLL closed loop at {FREQUENCY / 1e6:g} MHz") + [
        "* IP AND RECEIVE TREE",
        "xcore " + " ".join(core_ports()) + " supply 0 dsk_core",
        "xtree ckout leaf supply_tree 0 dsk_rxtree",
        "",
        "* LOGIC",
        *bridges(vdd, vvp),
        *cosim(logic_inputs(), logic_outputs()),
        "",
    ] + transient(stop_time, SAVED, vdd, stop_when="done",
                  points=FULL_POINTS_PER_CYCLE if full else POINTS_PER_CYCLE)
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def settle_deck(folder, vvp, stop_time, vdd):
    """dsk_core's blocks on transistors around a behavioural line, fine section and divider."""
    lines = common(f"deskew DLL settling run at {FREQUENCY / 1e6:g} MHz, behavioural line") + [
        "* INPUT AND OUTPUT BUFFERS",
        "xinbuf ckin cki ckib supply 0 dsk_inbuf",
        "* wire estimate of the line's cki and ckib broadcast, as in dsk_line",
        "cwcki cki 0 64f",
        "cwckib ckib 0 64f",
        "xoutbuf fout ckout supply 0 dsk_outbuf",
        "cwfout fout 0 2f",
        "",
        "* REFERENCE, REPLICA AND DETECTOR AS IN DSK_CORE",
        "xrefbuf ckin ref supply 0 dsk_refbuf",
        "xreplica ckout replica_leaf supply 0 dsk_tree",
        "xfbbuf replica_leaf fb supply 0 dsk_refbuf",
        "xfbdummy fb fb_dummy supply 0 dsk_clock_inv",
        "xpd ref fb pd_early pd_late supply 0 dsk_pd",
        "xretime clk_logic pd_early pd_late early late supply 0 dsk_retime",
        "* input gate of the divider, and the TDC's start and stop flops, idle with arm low",
        "xdivload ref divider_in supply 0 dsk_clock_inv",
        "xstart1 0 fb 0 start1 start1b supply 0 dsk_tdc_dff",
        "xstart2 0 fb 0 start2 start2b supply 0 dsk_tdc_dff",
        "xstop1 0 ref 0 stop1 stop1b supply 0 dsk_tdc_dff",
        "xstop2 0 ref 0 stop2 stop2b supply 0 dsk_tdc_dff",
        "",
        "* RECEIVE TREE",
        "xtree ckout leaf supply_tree 0 dsk_rxtree",
        "",
        "* LOGIC WITH THE LINE, FINE SECTION AND DIVIDER",
        *bridges(vdd, vvp),
        *cosim(["clk_logic", "early", "late", "cki", "ckin", "ref"],
               ["fout", "clk_logic", "lock", "window", "done"]),
        "",
    ] + transient(stop_time, SETTLE_SAVED, vdd, stop_when="done")
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def ramp_deck(folder, vdd):
    """outbuf with its two trees, driven by a 50 ps ramp as the behavioural line drives it."""
    period = 1 / FREQUENCY
    rise, fall = RAMP_START, RAMP_START + period / 2
    lines = [
        "* deskew DLL outbuf from a 50 ps ramp",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *spice_blocks(),
        "",
        "vsupply supply 0 {vdd}",
        f"vfout fout 0 pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {vdd:.4g} {fall:.6g} {vdd:.4g} "
        f"{fall + 50e-12:.6g} 0)",
        "cwfout fout 0 2f",
        "xoutbuf fout ckout supply 0 dsk_outbuf",
        "xreplica ckout replica_leaf supply 0 dsk_tree",
        "xtree ckout leaf supply 0 dsk_rxtree",
        "",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {fall + 1e-9:.6g} 0 2p",
        "wrdata waves.txt v(fout) v(ckout)",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")


def ramp_delays(waves, vdd):
    """outbuf's rise and fall delay from the ramp, one edge each."""
    found = []
    for edge in ("rise", "fall"):
        source = edge_times(waves["time"], waves["fout"], vdd, edge)
        output = edge_times(waves["time"], waves["ckout"], vdd, edge)
        if source.size != 1 or output.size != 1 or not 0 < output[0] - source[0] < 1e-9:
            raise MeasureError(f"outbuf ramp run: {source.size} fout and {output.size} ckout {edge} edges")
        found.append(float(output[0] - source[0]))
    return tuple(found)


def configure_code_output(text):
    """Takes this corner's clock-to-output of the logic's codes from the configuration's figure."""
    global CODE_OUTPUT
    try:
        CODE_OUTPUT = clock_to_output(text, os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS"))
    except TimingError as error:
        raise LoopError(str(error)) from None


def code_output():
    if CODE_OUTPUT is None:
        raise LoopError("the logic's clock-to-output is not configured")
    return CODE_OUTPUT


def output_delay(top):
    """Delay of the logic's code outputs in the top, in ps, so that they reach the latches
    code_output() after clk_logic. The transistor decks' dac bridges add BRIDGE of it; in the
    settling runs the behavioural line reads the codes and cki both through an adc bridge."""
    delay = code_output() - (BRIDGE if top == "loop_top" else 0.0)
    if delay <= 0:
        raise LoopError(f"a clock-to-output of {code_output() * 1e12:.0f} ps is shorter than the bridges")
    return round(delay * 1e12)


def compile_logic(folder, top, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{top}.vvp"
    parameters = {**parameters, "OUTPUT_DELAY": output_delay(top)}
    flags = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    sources = [COSIM / f"{top}.sv"] + ([COSIM / "loop_line.sv"] if top == "settle_top" else [])
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, "-I", str(COSIM), *flags,
                    *map(str, sources)], check=True, capture_output=True, text=True)
    return vvp


# RUNS

class Run:
    """One ngspice run in its own folder, started in the background."""

    def __init__(self, folder, write_deck, saved, logic=True, points=POINTS_PER_CYCLE):
        self.folder, self.saved, self.logic, self.points = folder, saved, logic, points
        folder.mkdir(parents=True, exist_ok=True)
        write_deck(folder)
        self.log = open(folder / "loop.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def wait(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.log.close()
        self.cpu = usage.ru_utime + usage.ru_stime
        return os.waitstatus_to_exitcode(status)

    def finish(self):
        return self.load(self.wait())

    @classmethod
    def existing(cls, folder, saved, logic=True, points=POINTS_PER_CYCLE):
        """A run already in its folder, read again without ngspice; its CPU time is unknown."""
        run = cls.__new__(cls)
        run.folder, run.saved, run.logic, run.points, run.cpu = folder, saved, logic, points, None
        return run.load(0)

    def load(self, exit_code):
        # ngspice's progress lines end in a carriage return, so the logic's lines can start mid-line
        self.text = (self.folder / "loop.log").read_text(errors="replace").replace("\r", "\n")
        found = log_error(self.text, 1 / (FREQUENCY * self.points))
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
        self.waves = saved(self.folder / "waves.txt", self.saved)
        return self


def finish_all(runs):
    """Waits for every run before reading any, so that a failed run leaves no other one behind."""
    codes = [run.wait() for run in runs]
    return [run.load(code) for run, code in zip(runs, codes)]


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


def log_error(text, largest):
    """The first line of an ngspice log that voids the run, or None.

    A time reversal passes only when the logic ran ahead by more than nothing and at most the
    largest analog step; any other error line voids the run."""
    checked = REVERSAL.sub(lambda found: "" if 0 < step_back(found) <= largest else found.group(0), text)
    for pattern in (r"^\s*Error.*", r".*Timestep too small.*", r".*simulation\(s\) aborted.*",
                    r".*fatal.*", r".*Unable to open.*", r".*redefinition of \.subckt.*"):
        found = re.search(pattern, checked, re.M | re.I)
        if found:
            return found.group(0).strip()
    return None


def saved(path, names):
    """The waveforms that wrdata wrote, keyed by node name."""
    columns = [name if name.startswith("i(") else f"v({name})" for name in names]
    waves = read_wrdata(path, columns)
    return {"time": waves["time"], **{name.split(".")[-1]: waves[column] for name, column in zip(names, columns)}}


# LOG OF THE LOGIC

def marks(text):
    found = {}
    for time, name in re.findall(r"^MARK (\d+) (\w+)", text, re.M):
        found.setdefault(name, []).append(int(time) * 1e-12)
    return found


CODE_FIELDS = ("coarse", "fine", "next", "lock", "early", "late", "handoff", "cal_error")
DECIDE_FIELDS = ("coarse", "fine", "early", "late", "lock")


def logic_lines(text, tag, names):
    """(time, fields) of every line of the logic that starts with the tag; each must hold exactly the names."""
    rows = []
    for line in re.findall(rf"^{tag}\b.*$", text, re.M):
        found = re.fullmatch(rf"{tag} (\d+)((?: \w+=-?\d+)+)", line.strip())
        fields = dict(re.findall(r"(\w+)=(-?\d+)", found.group(2))) if found else {}
        if not found or set(fields) != set(names):
            raise LoopError(f"garbled {tag} line from the logic: {line!r}")
        rows.append((int(found.group(1)) * 1e-12, {key: int(value) for key, value in fields.items()}))
    return rows


def codes(text):
    rows = logic_lines(text, "CODE", CODE_FIELDS)
    if not rows:
        raise LoopError("no code lines from the logic")
    return rows


def decided(text):
    """Decisions of TRACK, with the detector sample that each decision used."""
    return logic_lines(text, "DECIDE", DECIDE_FIELDS)


def end_line(text):
    found = re.findall(r"^END (\d+) coarse=(-?\d+) fine=(\d+) lock=(\w)\s*$", text, re.M)
    if len(found) != 1 or found[0][3] not in "01":
        raise LoopError("the logic printed no single END line with its codes and lock")
    time, coarse, fine, lock = found[0]
    return int(time) * 1e-12, int(coarse), int(fine), int(lock)


def one_mark(found, name):
    if name not in found:
        raise LoopError(f"the run never reached '{name}'")
    return found[name][0]


def effective(row):
    """The code pair that an edge launched now gets: under a hand-off the tag gives it fine_next."""
    return row["coarse"], row["next"] if row["handoff"] else row["fine"]


def decisions(rows, after):
    """Code moves after a time: (time, code before, code after, early, late) at each logic edge that moved it.

    A CODE line shows the state before its own edge, so the move made at an edge is seen in the next line."""
    moves = []
    for (time, row), (_, following) in zip(rows, rows[1:]):
        if time > after and effective(row) != effective(following):
            moves.append((time, effective(row), effective(following), row["early"], row["late"]))
    return moves


# BLOCK FIGURES

BLOCK_LISTS = {"line_rise_s": 64, "line_fall_s": 64, "fine_rise_s": 17, "fine_fall_s": 17}
BLOCK_VALUES = ("pin_to_cki_s", "fout_to_ckout_s", "tree_s", "replica_s", "ref_s", "window_s", "centre_s")


def check_blocks(blocks):
    """The block figures that the bench uses, checked for presence, length and sense."""
    if not isinstance(blocks, dict):
        raise LoopError("the block figures are not a dictionary")
    for name, length in BLOCK_LISTS.items():
        values = blocks.get(name)
        if not isinstance(values, (list, tuple)) or len(values) != length:
            raise LoopError(f"block figure {name} is not a list of {length}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise LoopError(f"block figure {name} holds a value that is not a finite number")
    for name in BLOCK_VALUES:
        value = blocks.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"block figure {name} is missing or not a finite number")
    for name in ("line_rise_s", "line_fall_s"):
        if not all(second > first for first, second in zip(blocks[name], blocks[name][1:])):
            raise LoopError(f"{name} does not grow with the coarse code")
        if blocks[name][0] <= 0:
            raise LoopError(f"{name} starts at {blocks[name][0]:.3g} s")
    for name in ("fine_rise_s", "fine_fall_s"):
        if blocks[name][0] != 0 or blocks[name][-1] <= 0:
            raise LoopError(f"{name} must start at 0 and end above it")
    if blocks["window_s"] <= 0:
        raise LoopError(f"a detector window of {blocks['window_s']:.3g} s")
    return blocks


def fine_step(blocks):
    return blocks["fine_rise_s"][-1] / 16


def delay_table(blocks, outbuf_extra=0.0):
    """The behavioural line's table, in femtoseconds, as loop_line.sv reads it.

    outbuf_extra is outbuf's delay from the fine section's own edge less its delay from the 50 ps ramp
    of the dac_bridge, added to every edge."""
    def femto(value):
        return int(round(value * 1e15))
    lines = [f"{femto(blocks['pin_to_cki_s'])} {femto(BRIDGE)} {femto(outbuf_extra)}"]
    lines += [f"{femto(rise)} {femto(fall)}" for rise, fall in zip(blocks["line_rise_s"], blocks["line_fall_s"])]
    lines += [f"{femto(rise)} {femto(fall)}" for rise, fall in zip(blocks["fine_rise_s"], blocks["fine_fall_s"])]
    return "\n".join(lines) + "\n"


def wrap(value, period=1 / FREQUENCY):
    return value - period * np.ceil(value / period - 0.5)


def path_delay(blocks, coarse, fine):
    """Rising-edge delay from ref to fb at the detector, unwrapped, for the code pair."""
    return (blocks["pin_to_cki_s"] + blocks["line_rise_s"][coarse] + blocks["fine_rise_s"][fine]
            + blocks["fout_to_ckout_s"] + blocks["replica_s"] - blocks["ref_s"])


def period_count(blocks, code, period=1 / FREQUENCY):
    """Whole periods of delay from ref to fb at the lock point nearest the code pair."""
    return round((path_delay(blocks, *code) - blocks["centre_s"]) / period)


def predicted_error(blocks, code, periods, period=1 / FREQUENCY):
    """fb against ref at the detector for a code pair, on the given number of periods."""
    return path_delay(blocks, *code) - periods * period


def settle_presets(blocks, period, steps, reset):
    """Code pairs whose fb edge is predicted the given number of fine steps late and early of the
    detector's centre, on the period count of the model's reset code; returns (late, early)."""
    offset = steps * fine_step(blocks)
    table = [(path_delay(blocks, coarse, fine), coarse, fine) for coarse in range(64) for fine in range(17)]
    shortest, longest = min(entry[0] for entry in table), max(entry[0] for entry in table)
    centre = period_count(blocks, reset, period) * period + blocks["centre_s"]
    if centre - offset < shortest or centre + offset > longest:
        raise LoopError(f"the line cannot reach {steps} fine steps either side of the lock point of "
                        f"the reset code {tuple(reset)}")

    def nearest(target):
        return min(table, key=lambda entry: (round(abs(entry[0] - target) * 1e15), abs(entry[2] - 8)))[1:]

    return nearest(centre + offset), nearest(centre - offset)


def forced_start(blocks, settled_code, side, period=1 / FREQUENCY, steps=START_OFFSET):
    """The code that a transistor run is forced to, its predicted error and its offset outside the window.

    The code is the one whose predicted error lies nearest the window edge of its side plus the given
    number of mean fine steps, on the settled code's period count. A code on the settled coarse code is
    taken when it lies within half a step of that target, since the loop then returns by fine steps alone."""
    if side not in ("late", "early"):
        raise LoopError(f"no side named {side!r}")
    sense = 1 if side == "late" else -1
    step = fine_step(blocks)
    periods = period_count(blocks, settled_code, period)
    edge = blocks["centre_s"] + sense * blocks["window_s"] / 2
    target = edge + sense * steps * step

    def distance(code):
        return abs(predicted_error(blocks, code, periods, period) - target)

    coarse = settled_code[0]
    chosen = min(((coarse, fine) for fine in range(17)), key=distance)
    if distance(chosen) > step / 2:
        nearby = [(other, fine) for other in (coarse - 1, coarse + 1) if 0 <= other < 64 for fine in range(17)]
        chosen = min([chosen, *nearby], key=distance)
    if distance(chosen) > step:
        raise LoopError(f"no code lies within a fine step of {steps} steps outside the {side} window edge "
                        f"near {tuple(settled_code)}")
    error = predicted_error(blocks, chosen, periods, period)
    return chosen, error, sense * (error - edge)


def reset_code(result):
    """The code pair and lock cycles of the model's start-up from reset; a start-up without lock fails."""
    if not isinstance(result, dict) or "error" in result:
        found = result.get("error") if isinstance(result, dict) else result
        raise LoopError(f"the model's start-up from reset failed: {found!r}")
    if result.get("lock_cycles") is None:
        raise LoopError(f"the model's start-up from reset did not lock (cal_error {result.get('cal_error')})")
    coarse, fine = result.get("coarse"), result.get("fine")
    if not isinstance(coarse, int) or not isinstance(fine, int) or not 0 <= coarse < 64 or not 0 <= fine <= 16:
        raise LoopError(f"the model's start-up from reset gave the code ({coarse!r}, {fine!r})")
    return (coarse, fine), result["lock_cycles"]


def model_reset(folder, blocks):
    """The model bench's start-up from reset at 600 MHz, with this corner's block figures."""
    sys.path.insert(0, str(ROOT))
    from model import sim
    job = {"kind": "lock", "name": "lock_600mhz", "frequency": FREQUENCY, "blocks": blocks,
           "temp": blocks["temp"], "code_settle": code_settle(blocks)}
    try:
        results, cpu = sim.run(folder, "model.scenarios", [job])
    except Exception as error:   # the model's SimulationError, or a crash in cocotb
        raise LoopError(f"the model's start-up from reset did not run: {type(error).__name__}: {error}") from error
    return (*reset_code(results[0]), cpu)


# TRANSISTOR RUN MEASUREMENTS

def errors_between(waves, vdd, t0, t1):
    period = 1 / FREQUENCY
    reference = edge_times(waves["time"], waves["ckin"], vdd)
    reference = reference[(reference >= t0) & (reference < t1)]
    leaf = edge_times(waves["time"], waves["leaf"], vdd)
    if reference.size == 0:
        raise MeasureError(f"no CKIN edge between {t0:.4g} and {t1:.4g} s")
    return phase_errors(reference, leaf, period)


def logic_clock_counts(waves, vdd, t0, t1):
    """Input cycles in each whole clk_logic period between two times."""
    period = 1 / FREQUENCY
    clock = edge_times(waves["time"], waves["clk_logic"], vdd)
    clock = clock[(clock >= t0) & (clock <= t1)]
    if clock.size < 3:
        raise MeasureError(f"{clock.size} clk_logic edges between {t0:.4g} and {t1:.4g} s, at least 3 needed")
    return np.diff(clock) / period


def start_result(run, blocks, side, start, vdd):
    """Figures of one transistor run from its start code, checked against the side it comes from."""
    released = one_mark(run.marks, "released")
    preset = one_mark(run.marks, "counter_preset")
    done = one_mark(run.marks, "done")
    rows = codes(run.text)
    _, end_coarse, end_fine, end_lock = end_line(run.text)

    # the first decision comes COUNTER_PRESET logic cycles after the preset
    choices = decided(run.text)
    first = [time for time, _ in choices if time > preset]
    if not first:
        raise LoopError(f"the {side} run has no decision after the counter preset")
    first_time = first[0]
    row = next((row for time, row in rows if time == first_time), None)
    if row is None:
        raise LoopError(f"the {side} run printed no code line with its first decision at {first_time:.4g} s")
    if effective(row) != tuple(start):
        raise LoopError(f"the {side} run decided first at {effective(row)}, not at its start code {tuple(start)}")
    early, late = row["early"], row["late"]
    moves = decisions(rows, preset)
    after = moves[0][2] if moves and moves[0][0] == first_time else None
    wanted = late if side == "late" else early
    right_sign = False
    if after is not None and wanted and not (early and late):
        moved = path_delay(blocks, *after) - path_delay(blocks, *start)
        right_sign = moved < 0 if side == "late" else moved > 0

    if "lock_asserted" not in run.marks:
        lock_time = None
    else:
        lock_time = [time for time in run.marks["lock_asserted"] if time > preset]
        lock_time = lock_time[0] if lock_time else None
    dropped = [time for time in run.marks.get("lock_dropped", []) if lock_time is not None and time > lock_time]
    period = 1 / FREQUENCY
    counts = logic_clock_counts(run.waves, vdd, released, done)
    in_lock = [(time, row) for time, row in choices if lock_time is not None and time > lock_time]
    result = {
        "side": side, "start": tuple(start), "first_decision": "late" if late else "early" if early else "window",
        "corrected_to": after, "right_sign": right_sign, "end_code": (end_coarse, end_fine),
        "logic_clock_counts": counts, "lock_time": lock_time, "lock_decisions": in_lock,
        "held": (lock_time is not None and not dropped and end_lock == 1 and len(in_lock) >= LOCK_DECISIONS
                 and all(row["lock"] for _, row in in_lock)),
    }

    before_errors = errors_between(run.waves, vdd, first_time - 2 * period, first_time)
    result["error_before"] = float(np.mean(before_errors))
    if lock_time is None:
        result.update(errors=None, cycles_in_lock=0, state="no lock", samples=[])
        return result
    errors = errors_between(run.waves, vdd, lock_time, done)
    result["errors"] = errors
    result["cycles_in_lock"] = int(errors.size)
    result["samples"] = [(time, effective(row), row["early"], row["late"]) for time, row in rows if time > lock_time]
    result["state"] = rest_state(rows, choices, lock_time)
    result["error_moved"] = float(np.mean(errors)) - result["error_before"]
    return result


def sense(row):
    if row["early"] and row["late"]:
        return "both"
    return "early" if row["early"] else "late" if row["late"] else "window"


def rest_state(rows, choices, lock_time):
    """How the loop sat in lock: 'rested', 'dithered' or 'unsettled'.

    It rested when every detector sample after lock is in the window. It dithered when some decision
    from the one that asserted lock on was out of the window and each such decision after that one
    went against the decision just before it."""
    after = [row for time, row in rows if time > lock_time]
    if not after:
        raise LoopError("no code line after the logic asserted lock")
    if all(sense(row) == "window" for row in after):
        return "rested"
    senses = [sense(row) for time, row in choices if time >= lock_time]
    if not senses:
        raise LoopError("no decision from the one that asserted lock on")
    outside = any(found in ("early", "late") for found in senses)
    alternating = all(found == "window" or {before, found} == {"early", "late"}
                      for before, found in zip(senses, senses[1:]))
    return "dithered" if outside and alternating and "both" not in senses else "unsettled"


def lock_lines(result):
    """Each detector sample after lock, with the decisions marked, as printed by the bench."""
    decision_times = {time for time, _ in result["lock_decisions"]}
    return [f"{result['side']} run in lock: t {time * 1e9:.3f} ns, code {code}, early {early}, late {late}"
            + (", decision" if time in decision_times else "")
            for time, code, early, late in result["samples"]]


def locked_figure(results, step):
    """1 when every side corrected the right way, reached the logic's own lock after it, held it through
    its decisions in lock and for the cycles needed, rested or dithered, kept its error within two fine
    steps peak to peak, and counted four input cycles a logic cycle."""
    for result in results:
        if not result["right_sign"] or not result["held"] or result["errors"] is None:
            return 0
        if result["state"] not in ("rested", "dithered"):
            return 0
        if result["cycles_in_lock"] < MIN_LOCK_CYCLES:
            return 0
        if peak_to_peak(result["errors"]) > MAX_JITTER_STEPS * step:
            return 0
        if np.any(np.abs(result["logic_clock_counts"] - 4) > 0.05):
            return 0
        moved = result["error_moved"]
        if (moved >= 0) if result["side"] == "late" else (moved <= 0):
            return 0
    return 1


def detector_errors(waves, vdd, t0, t1):
    """fb against ref at the detector for each ref edge between two times."""
    ref = edge_times(waves["time"], waves["ref"], vdd)
    ref = ref[(ref >= t0) & (ref < t1)]
    if ref.size == 0:
        raise MeasureError(f"no ref edge between {t0:.4g} and {t1:.4g} s")
    return phase_errors(ref, edge_times(waves["time"], waves["fb"], vdd), 1 / FREQUENCY)


def rest_bound(blocks, leaf_errors, detector_errors):
    """Where the receive leaf can rest against the CKIN pin, and the path offset that places it.

    The loop holds fb within the detector's window around its centre. The leaf sits the path offset
    (the mean leaf error less the mean detector error, refbuf against fbbuf and tree against replica)
    from that, so the window's two edges plus the offset bound the resting error."""
    leaf = np.asarray(leaf_errors, dtype=float)
    detector = np.asarray(detector_errors, dtype=float)
    if leaf.size == 0 or detector.size == 0 or not (np.isfinite(leaf).all() and np.isfinite(detector).all()):
        raise LoopError("the resting bound needs finite leaf and detector errors")
    offset = float(np.mean(leaf) - np.mean(detector))
    half = blocks["window_s"] / 2
    return blocks["centre_s"] - half + offset, blocks["centre_s"] + half + offset, offset


def worst_error(results):
    """The side whose mean error in lock has the larger magnitude, and that magnitude."""
    if not results or any(result["errors"] is None for result in results):
        raise LoopError("a side has no cycles in lock to measure")
    magnitudes = [static_phase_error(result["errors"]) for result in results]
    worst = int(np.argmax(magnitudes))
    return results[worst]["side"], magnitudes[worst]


def worst_jitter(results):
    if not results or any(result["errors"] is None for result in results):
        raise LoopError("a side has no cycles in lock to measure")
    spans = [peak_to_peak(result["errors"]) for result in results]
    worst = int(np.argmax(spans))
    return results[worst]["side"], spans[worst]


# MODEL AGREEMENT

def release_edge(waves, vdd, released, blocks, period=1 / FREQUENCY):
    """The CKIN rise of the release, where the model's offset response starts.

    The force is released in the logic edge before the mark, and that edge belongs to CKIN edge 4k,
    which clk_logic follows by logic_clock_s. The divider steps on the ref rise, so that CKIN edge
    comes before the mark, and the first CKIN edge after the mark is already edge 4k + 1."""
    clock = edge_times(waves["time"], waves["clk_logic"], vdd)
    clock = clock[clock <= released]
    if clock.size == 0:
        raise MeasureError(f"no clk_logic rise before the release at {released:.4g} s")
    pins = edge_times(waves["time"], waves["ckin"], vdd)
    wanted = clock[-1] - logic_clock(blocks, period)
    nearest = pins[np.argmin(np.abs(pins - wanted))]
    if abs(nearest - wanted) > period / 4:
        raise MeasureError(f"no CKIN rise near {wanted:.4g} s, logic_clock_s before the release's clk_logic rise")
    return float(nearest)


def trajectory_errors(waves, vdd, start, end):
    """Phase error at each CKIN cycle from the CKIN edge at start to end, as the model gives it."""
    return errors_between(waves, vdd, start - 1 / (4 * FREQUENCY), end)


def model_error(model, transistor, offset):
    """RMS difference of the two trajectories over the transistor run, as a percentage of the offset.

    Both start at the release. The model has no leaf edge until the first edge launched with the
    forced codes arrives, so its leading NaN values and the transistor values beside them are left out."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size == 0:
        raise LoopError("an empty transistor trajectory")
    if model.size < transistor.size:
        raise LoopError(f"the model gave {model.size} cycles for a transistor run of {transistor.size}")
    finite = np.isfinite(model[:transistor.size])
    if not finite.any():
        raise LoopError("the model's trajectory holds no finite value")
    first = int(np.argmax(finite))
    if not finite[first:].all() or not np.isnan(model[:first]).all():
        raise LoopError("the model's trajectory holds a value that is not finite after its first edge")
    if not offset > 0:
        raise LoopError(f"an offset of {offset:.3g} s")
    difference = model[first:transistor.size] - transistor[first:]
    return 100 * float(np.sqrt(np.mean(difference ** 2))) / offset


# TIMING SLICE

def timing_slice(folder, vdd, cycles):
    """A slice of the transistor run's deck, from reset with a mid code forced."""
    vvp = compile_logic(folder / "slice", "loop_top", {"MODE": 2, "PRESET_COARSE": 8, "PRESET_FINE": 8})
    run = Run(folder / "slice", lambda where: loop_deck(where, vvp, cycles / FREQUENCY, vdd, full=True), SAVED,
              points=FULL_POINTS_PER_CYCLE)
    code = run.wait()
    if code != 0 or not (folder / "slice" / "waves.txt").exists():
        raise LoopError("the timing slice did not finish")
    print_figure("slice_cycles", cycles)
    print_figure("slice_cpu_s", run.cpu)


# WHOLE TRANSISTOR LOOP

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
    held = all(row["lock"] == 1 for row in rows)
    return held and peak_to_peak(errors_between(run.waves, vdd, start, end)) <= width


def trajectory(run, vdd, start, end):
    rows = []
    for time, row in codes(run.text):
        if start <= time <= end:
            error = float(np.mean(errors_between(run.waves, vdd, time - 1 / FREQUENCY, time)))
            rows.append((time, row["coarse"], row["fine"], error))
    return rows


def full_loop(folder, vdd):
    def logic_run(name, parameters, cycles):
        vvp = compile_logic(folder / name, "loop_top", parameters)
        return Run(folder / name, lambda where: loop_deck(where, vvp, cycles / FREQUENCY, vdd, full=True),
                   SAVED, points=FULL_POINTS_PER_CYCLE)

    # TDC seed from reset, and open-loop probes, side by side
    seed_run = logic_run("seed", {"MODE": 0}, SEED_CYCLES)
    probe_run = Run(folder / "probe", lambda where: probe_deck(where, vdd), PROBED, logic=False,
                    points=FULL_POINTS_PER_CYCLE).finish()
    coarse, fine, coarse_step, step = lock_estimate(probe_errors(probe_run, vdd))

    # preset 3 fine steps outside the window, once on each side
    runs = []
    for side in (1, -1):
        # a code off the fine range moves one coarse step, worth the measured number of fine steps
        preset_coarse, preset_fine = coarse, int(round(fine + side * PRESET_OFFSET))
        ratio = coarse_step / step
        if preset_fine > 16:
            preset_coarse, preset_fine = preset_coarse + 1, int(round(fine + side * PRESET_OFFSET - ratio))
        elif preset_fine < 0:
            preset_coarse, preset_fine = preset_coarse - 1, int(round(fine + side * PRESET_OFFSET + ratio))
        name = "late" if side > 0 else "early"
        print_figure(f"preset_{name}_coarse", preset_coarse)
        print_figure(f"preset_{name}_fine", preset_fine)
        runs.append(logic_run(f"preset_{name}", {"MODE": 1, "PRESET_COARSE": preset_coarse,
                                                 "PRESET_FINE": preset_fine}, PRESET_CYCLES))
    seed_run, *runs = finish_all([seed_run, *runs])
    report_full(vdd, seed_run, probe_run, runs)


def report_full(vdd, seed_run, probe_run, runs):
    """The figures of a finished whole loop: the probe, the seed run and the two preset runs."""
    _, _, coarse_step, step = lock_estimate(probe_errors(probe_run, vdd))
    seed_line = re.search(r"^SEED \d+ (-?\d+) cal_error=(\d)", seed_run.text, re.M)
    if not seed_line or int(seed_line.group(1)) <= 0 or seed_line.group(2) != "0":
        raise LoopError("the start-up run gave no TDC seed" + (" (cal_error)" if seed_line else ""))
    seed = int(seed_line.group(1))

    width = 2 * step
    windows = [(one_mark(run.marks, "window_start"), one_mark(run.marks, "window_end")) for run in runs]
    errors = [errors_between(run.waves, vdd, *window) for run, window in zip(runs, windows)]
    held = all(window_check(run, *window, width, vdd) for run, window in zip(runs, windows))

    locked = re.search(r"^LOCKED \d+ coarse=(\d+) fine=(\d+)", runs[0].text, re.M)
    if not locked:
        raise LoopError("the loop never reported its locked codes")
    locked_code = int(locked.group(1)) + int(locked.group(2)) * step / coarse_step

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
    print_figure("fine_step_ps", step * 1e12)
    for name, run in zip(("late", "early"), runs):
        print_figure(f"settle_cycles_from_{name}",
                     (one_mark(run.marks, "settled") - one_mark(run.marks, "released")) * FREQUENCY)
    # edges over the measurement window, since from uic the driver's output can twitch at t = 0
    time = runs[0].waves["time"]
    inside = (time >= windows[0][0]) & (time <= windows[0][1])
    for name in ("leaf", "ckin"):
        rate = edge_rate(time[inside], runs[0].waves[name][inside], vdd)
        print_figure(f"{name}_edge_ps", float(np.mean(rate)) * 1e12)
    for name, run in (("seed", seed_run), ("probe", probe_run), ("late", runs[0]), ("early", runs[1])):
        if run.cpu is not None:
            print_figure(f"cpu_{name}_s", run.cpu)
    print_reversals([seed_run, *runs])

    for name, run, window in zip(("late", "early"), runs, windows):
        release = one_mark(run.marks, "released")
        for index, (time, coarse_code, fine_code, error) in enumerate(trajectory(run, vdd, release, window[0])):
            print(f"settle from {name} {index}: t {time * 1e9:.3f} ns, coarse {coarse_code}, "
                  f"fine {fine_code}, error {error * 1e12:.1f} ps")


def print_reversals(runs):
    reversals = [step for run in runs for step in time_reversals(run.text)]
    print_figure("logic_time_reversals", len(reversals))
    print_figure("logic_time_reversal_max_ps", max(reversals, default=0.0) * 1e12)


# TWO-RUN FORM

def measure_blocks(folder, vdd):
    """Block figures at this corner from model/blocks.py, with the CPU time of its runs.

    The decks run at the header's temperature, the corner's, as the model bench's do, so that the two
    benches write the same decks and one takes the other's runs."""
    sys.path.insert(0, str(ROOT))
    from model.blocks import measure
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        blocks = measure(folder, vdd, None, jobs=JOBS)
    except Exception as error:   # the model's own BlockError and MeasureError, or a crash in it
        raise LoopError(f"the block runs failed: {type(error).__name__}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return check_blocks(blocks), (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def divider_setting(blocks, period=1 / FREQUENCY):
    """The settling runs' divider delay, so that their clk_logic crosses where the transistors' does.

    dsk_div4 puts clk_logic divider_s after a ref rise. The behavioural divider reads ref through an
    adc bridge and drives clk_logic out through d_cosim and a dac bridge, which add BRIDGE."""
    value = blocks.get("divider_s") if isinstance(blocks, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not BRIDGE < value < period / 2:
        raise LoopError(f"block figure divider_s is missing or not a delay between the bridges' "
                        f"{BRIDGE * 1e12:g} ps and half a period: {value!r}")
    return value - BRIDGE


def settle_run(folder, side, code, blocks, vdd, outbuf_extra):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line_delays.txt").write_text(delay_table(blocks, outbuf_extra))
    vvp = compile_logic(folder, "settle_top", {"PRESET_COARSE": code[0], "PRESET_FINE": code[1],
                                               "DIVIDER_DELAY": round(divider_setting(blocks) * 1e12),
                                               "COUNTER_PRESET": COUNTER_PRESET})
    return Run(folder, lambda where: settle_deck(where, vvp, SETTLE_CYCLES / FREQUENCY, vdd), SETTLE_SAVED)


def start_run(folder, code, vdd):
    vvp = compile_logic(folder, "loop_top", {"MODE": 2, "PRESET_COARSE": code[0], "PRESET_FINE": code[1],
                                             "LOCK_DECISIONS": LOCK_DECISIONS, "COUNTER_PRESET": COUNTER_PRESET})
    return Run(folder, lambda where: loop_deck(where, vvp, START_CYCLES / FREQUENCY, vdd, full=True), SAVED,
               points=FULL_POINTS_PER_CYCLE)


def settled(run, side):
    """The settled code pair of a settling run."""
    if "settled" not in run.marks:
        raise LoopError(f"the settling run from the {side} side never reached lock")
    if "lock_dropped" in run.marks and run.marks["lock_dropped"][-1] > one_mark(run.marks, "settled"):
        raise LoopError(f"the settling run from the {side} side lost lock in its 16 cycles")
    locked = re.search(r"^LOCKED \d+ coarse=(\d+) fine=(\d+)", run.text, re.M)
    if not locked:
        raise LoopError(f"the settling run from the {side} side printed no locked codes")
    return int(locked.group(1)), int(locked.group(2))


def logic_clock(blocks, period=1 / FREQUENCY):
    """clk_logic's rise after CKIN edge 4k of its logic clock edge k, from the block runs."""
    value = blocks.get("logic_clock_s") if isinstance(blocks, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0 < value < period:
        raise LoopError(f"block figure logic_clock_s is missing or not a delay within a period: {value!r}")
    return value


def code_settle(blocks, period=1 / FREQUENCY):
    """When the transistor run's codes reach the line, against CKIN edge 4k of their logic clock edge k.

    The codes follow clk_logic by code_output(), as the chip's would. The model takes the same figure."""
    return logic_clock(blocks, period) + code_output()


def model_trajectory(blocks, start, cycles):
    sys.path.insert(0, str(ROOT))
    from model import offset_response
    return offset_response(blocks, 1 / FREQUENCY, start[0], start[1], cycles, update_preset=COUNTER_PRESET,
                           code_settle=code_settle(blocks))


def two_runs(folder, vdd, again=False):
    period = 1 / FREQUENCY
    sides = ("late", "early")
    cpu = {}

    # BLOCK RUNS AT THIS CORNER
    if again:
        blocks = check_blocks(json.loads((folder / "blocks" / "blocks.json").read_text()))
    else:
        blocks, cpu["blocks"] = measure_blocks(folder / "blocks", vdd)
    step = fine_step(blocks)
    print_figure("fine_step_ps", step * 1e12)
    print_figure("window_ps", blocks["window_s"] * 1e12)
    print_figure("centre_ps", blocks["centre_s"] * 1e12)
    print_figure("settle_divider_ps", divider_setting(blocks) * 1e12)

    # OUTBUF FROM THE DAC'S RAMP
    if again:
        ramp = Run.existing(folder / "ramp", ["fout", "ckout"], logic=False)
    else:
        ramp = Run(folder / "ramp", lambda where: ramp_deck(where, vdd), ["fout", "ckout"], logic=False).finish()
        cpu["ramp"] = ramp.cpu
    ramp_rise, _ = ramp_delays(ramp.waves, vdd)
    outbuf_extra = blocks["fout_to_ckout_s"] - ramp_rise
    print_figure("outbuf_extra_ps", outbuf_extra * 1e12)

    # MODEL START-UP FROM RESET
    reset, reset_cycles, cpu["model_reset"] = model_reset(folder / "model_reset", blocks)
    print_figure("model_reset_coarse", reset[0])
    print_figure("model_reset_fine", reset[1])
    print_figure("model_reset_lock_cycles", reset_cycles)

    # SETTLING RUNS, BEHAVIOURAL LINE
    presets = dict(zip(sides, settle_presets(blocks, period, SETTLE_OFFSET, reset)))
    for side in sides:
        print_figure(f"settle_{side}_preset_coarse", presets[side][0])
        print_figure(f"settle_{side}_preset_fine", presets[side][1])
    if again:
        settles = [Run.existing(folder / f"settle_{side}", SETTLE_SAVED) for side in sides]
    else:
        settles = finish_all([settle_run(folder / f"settle_{side}", side, presets[side], blocks, vdd, outbuf_extra)
                              for side in sides])
    starts, offsets, settled_codes = {}, {}, {}
    for side, run in zip(sides, settles):
        code = settled_codes[side] = settled(run, side)
        starts[side], error, offsets[side] = forced_start(blocks, code, side, period)
        print_figure(f"settled_{side}_coarse", code[0])
        print_figure(f"settled_{side}_fine", code[1])
        print_figure(f"start_{side}_coarse", starts[side][0])
        print_figure(f"start_{side}_fine", starts[side][1])
        print_figure(f"start_{side}_error_ps", error * 1e12)
        print_figure(f"start_{side}_offset_ps", offsets[side] * 1e12)
        print_figure(f"settle_{side}_cycles",
                     (one_mark(run.marks, "settled") - one_mark(run.marks, "released")) * FREQUENCY)
        if run.cpu is not None:
            cpu[f"settle_{side}"] = run.cpu

    # TRANSISTOR RUNS, AND THE MODEL BESIDE THEM
    model = {}

    def run_model():
        for side in sides:
            try:
                model[side] = model_trajectory(blocks, starts[side], START_CYCLES)
            except Exception as error:   # the comparison waits; the transistor figures still stand
                model["error"] = f"{type(error).__name__}: {error}"
                return

    before = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    modelling = threading.Thread(target=run_model)
    modelling.start()
    if again:
        runs = [Run.existing(folder / f"start_{side}", SAVED) for side in sides]
    else:
        runs = finish_all([start_run(folder / f"start_{side}", starts[side], vdd) for side in sides])
    modelling.join()
    after = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    for side, run in zip(sides, runs):
        if run.cpu is not None:
            cpu[f"start_{side}"] = run.cpu
    if not again:
        spent = sum(now.ru_utime + now.ru_stime - then.ru_utime - then.ru_stime for now, then in zip(after, before))
        cpu["model"] = spent - sum(run.cpu for run in runs)

    # FIGURES OF THE TRANSISTOR RUNS
    results = [start_result(run, blocks, side, starts[side], vdd) for side, run in zip(sides, runs)]
    print_figure("locked", locked_figure(results, step))
    unlocked = [result["side"] for result in results if result["errors"] is None]
    if unlocked:
        print(f"phase_error_ps, jitter_pp_ps and power_mw not given: no lock in the {' and '.join(unlocked)} run")
    else:
        side, error = worst_error(results)
        print_figure("phase_error_ps", error * 1e12)
        print(f"phase_error_ps from the {side} transistor run ({folder / ('start_' + side)})")
        side, span = worst_jitter(results)
        print_figure("jitter_pp_ps", span * 1e12)
        print(f"jitter_pp_ps from the {side} transistor run ({folder / ('start_' + side)})")
        window = (results[0]["lock_time"], one_mark(runs[0].marks, "done"))
        print_figure("power_mw", average_power(runs[0].waves["time"], runs[0].waves["i(vsupply)"], vdd,
                                               *window) * 1e3)
        print(f"power_mw from the late transistor run ({folder / 'start_late'}), VDD over its cycles in lock")
        bounds = []
        for result, run in zip(results, runs):
            span = (result["lock_time"], one_mark(run.marks, "done"))
            low, high, offset = rest_bound(blocks, result["errors"], detector_errors(run.waves, vdd, *span))
            print_figure(f"path_offset_{result['side']}_ps", offset * 1e12)
            bounds.append((low, high))
        print_figure("rest_bound_low_ps", min(low for low, _ in bounds) * 1e12)
        print_figure("rest_bound_high_ps", max(high for _, high in bounds) * 1e12)
    for result in results:
        name = result["side"]
        if result["errors"] is not None:
            print_figure(f"phase_error_{name}_ps", float(np.mean(result["errors"])) * 1e12)
            print_figure(f"jitter_pp_{name}_ps", peak_to_peak(result["errors"]) * 1e12)
        print_figure(f"cycles_in_lock_{name}", result["cycles_in_lock"])
        print_figure(f"decisions_in_lock_{name}", len(result["lock_decisions"]))
        print_figure(f"right_sign_{name}", int(result["right_sign"]))
        print_figure(f"rested_{name}", int(result["state"] == "rested"))
        print_figure(f"dithered_{name}", int(result["state"] == "dithered"))
        print_figure(f"error_before_{name}_ps", result["error_before"] * 1e12)
        print_figure(f"logic_clock_count_{name}", float(np.median(result["logic_clock_counts"])))
        print(f"{name} run: start {result['start']}, first decision {result['first_decision']}, "
              f"corrected to {result['corrected_to']}, lock {'held' if result['held'] else 'not held'}, "
              f"{result['state']}, end code {result['end_code']}")
        for line in lock_lines(result):
            print(line)
    print(f"codes: model reset {reset}, settled late {settled_codes['late']} and early {settled_codes['early']}, "
          f"start late {starts['late']} and early {starts['early']}, end late {results[0]['end_code']} and "
          f"early {results[1]['end_code']}")
    print_reversals([*settles, *runs])

    # MODEL AGREEMENT
    if "error" in model:
        print(f"model_error_pct not given: the model did not run ({model['error']})")
    else:
        worst = 0.0
        for side, run in zip(sides, runs):
            start = release_edge(run.waves, vdd, one_mark(run.marks, "released"), blocks)
            transistor = trajectory_errors(run.waves, vdd, start, one_mark(run.marks, "done"))
            figure = model_error(model[side], transistor, offsets[side])
            print_figure(f"model_error_{side}_pct", figure)
            worst = max(worst, figure)
        print_figure("model_error_pct", worst)

    for name, seconds in cpu.items():
        print_figure(f"cpu_{name}_s", seconds)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", type=int, default=0, help="input cycles of a timing slice, no figures")
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors (make loop-full)")
    parser.add_argument("--again", action="store_true",
                        help="read the run folders of an earlier run again and print its figures, without ngspice")
    parser.add_argument("--code-output", required=True, metavar="NS",
                        help="the logic's clock-to-output at the line's latches by corner, as ff=0.30,tt=0.55,ss=1.00")
    arguments = parser.parse_args()
    configure_code_output(arguments.code_output)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    if arguments.slice:
        timing_slice(folder, vdd, arguments.slice)
    elif arguments.full and arguments.again:
        full = FULL_POINTS_PER_CYCLE
        report_full(vdd, Run.existing(folder / "seed", SAVED, points=full),
                    Run.existing(folder / "probe", PROBED, logic=False, points=full),
                    [Run.existing(folder / f"preset_{name}", SAVED, points=full) for name in ("late", "early")])
    elif arguments.full:
        full_loop(folder, vdd)
    else:
        two_runs(folder, vdd, again=arguments.again)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError, subprocess.CalledProcessError, KeyError, OSError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
