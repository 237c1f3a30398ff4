import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
from measure import MeasureError, crossings, edge_times, logic_bits, read_wrdata, tdc_steps  # noqa: E402

STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STAGES = 64
FINE_CODES = 17
FREQUENCY = 600e6
EDGE = 60e-12
POINTS_PER_CYCLE = 200     # largest step of the loop bench's transistor runs, a period over this
STEP_MAX = 1 / (FREQUENCY * POINTS_PER_CYCLE)
PULSE_START = 0.4e-9       # latches settle from uic before the first edge
PULSE_WIDTH = 0.5 / FREQUENCY   # the high phase at 600 MHz; a shorter pulse let a slow tree fail where the loop would not
PATH_WARMUP = 2            # launches before the measured one; a lone edge from uic ran 6 ps fast at ss
SUPPLY_OHMS = 0.5          # source resistance of the IP's supply in the loop deck, with dsk_decap behind it
PATH_TAIL = 0.8e-9         # run on after fb rises, for the fall at fout
SHORT_ENTRY = 4            # entry point of the direct run and of the short runs for the temperature scaling
FINE_ENTRY = 2             # entry point of the fine section's own chain
FINE_WARMUP = 2            # launches at fine 0 before the code steps
PD_STEP = 0.5e-12          # fb walks through ref by this much a cycle; 2 ps left the window's edges 1 ps unsure
PD_SPAN = 26e-12
PD_PERIOD = 1 / 600e6      # the loop rate; at 1 GHz the detector stopped resolving at ss
PD_MARGIN = 5e-12          # the temperature runs walk this far past the corner's window edges
TDC_INTERVALS = (0.6e-9, 2.4e-9)  # stop edge after the start edge that starts the ring
TDC_SPACING = 0.9e-9       # second stop edge after the first
SELECT_GUESS = 0.25e-9     # cki rise after the CKIN source edge, roughly; the select sweep reaches SELECT_SPAN either side
SELECT_SPAN = 0.45e-9
SELECT_PASSES = 2          # passes a data direction, the second shifting the 64 offsets by half their spacing
FINE_SPAN = 0.35e-9        # the fine sweep's reach either side of its centre
FINE_CENTRE = 0.1e-9       # after the ckd rise; the fine latches close well after ckd rises
FINE_PASSES = 8
LATCH_WARMUP = 2           # cycles before the first data change
DATA_EDGE = 50e-12         # the logic's outputs through the loop deck's dac bridges
CLEAN = 0.1                # a latch output within this share of the supply of a rail holds that level
# The temperature runs of the fine section launch fine 0, then fine 16 twice. The first launch after
# the code change came out 11 ps short at ss, so the second one is measured.
SCALING_CODES = (FINE_CODES - 1, FINE_CODES - 1)
HOLD_FIRST = -40e-12       # retime data changes from here to HOLD_LAST after the clk_logic rise
HOLD_LAST = 80e-12
HOLD_STEP = 10e-12         # per flop and data direction; the two flops sit half a step apart
TDC_COUNTS = [[f"cnt{reading}_{bit}" for bit in range(4)] for reading in (1, 2)]
TDC_PHASES = [[f"ph{reading}_{stage}" for stage in range(9)] for reading in (1, 2)]

PD_SAVED = ["ref", "fb", "early", "late", "clk_logic"]
PATH_NODES = ["ckin", "cki", "xpath.ckd", "xpath.fout", "ckout", "leaf", "fb", "ref"]
RISE_ONLY = ("ckin", "ckout", "leaf", "fb", "ref")   # the run ends before these fall
CHAIN_NODES = [f"xpath.xline.c{stage}" for stage in range(1, STAGES)]


CPU_SECONDS = {}           # ngspice CPU time of every run, by deck
RUN_TEMPS = {}             # temperature of every run, from its log


class BlockError(Exception):
    pass


# DECKS

def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set (signoff sets it; for a hand run take the pair "
                         "from a signoff sim run folder)") from None


def block_files(names, netlist=""):
    """The spice/ files that define the named blocks, leaving out those that another of them includes.

    A block that the signoff netlist defines (a drawn block, extracted) is taken from there."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I))
    files = [ROOT / "spice" / f"{name}.sp" for name in names if name not in defined]
    files = [path for path in files if path.exists()]
    included = set()
    for path in files:
        for line in path.read_text().splitlines():
            if line.lower().startswith(".include"):
                included.add((path.parent / line.split()[1]).resolve())
    return [path for path in files if path.resolve() not in included]


def preamble(title, temp, blocks=()):
    header, netlist = environment()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {pdk}{STDCELLS}",
        *[f".include {path}" for path in block_files(blocks, netlist.read_text(errors="replace"))],
    ]
    # A second .temp card overrides the header's; .option temp does not.
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return lines + [".option klu", ""]


def supplies():
    """The IP's supply as the loop deck has it, with ideal ones for the bench's drivers and the receive tree."""
    return [
        "vsupply supply_source 0 {vdd}",
        f"rsupply supply_source supply {SUPPLY_OHMS:g}",
        "xdecap supply 0 dsk_decap",
        "vtree supply_tree 0 {vdd}",
        "vbench supply_bench 0 {vdd}",
    ]


def control(stop, saved, data):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop:.6g} 0 {STEP_MAX:.4g} uic",
        f"wrdata {data} " + " ".join(f"v({name})" for name in saved),
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]


def temperature_control(runs, stop, saved):
    """One transient a (temperature, data file), in order, the first at the preamble's temperature."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (temp, data) in enumerate(runs):
        if number:
            if temp is None:
                raise BlockError("a run at the header's temperature must come first")
            lines += ["destroy all", f"option temp={temp:g}"]
        lines += [f"tran 5p {stop:.6g} 0 {STEP_MAX:.4g} uic",
                  f"wrdata {data} " + " ".join(f"v({name})" for name in saved)]
    return lines + ["rusage all", "quit", ".endc", ".end"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def path_clock(vdd):
    """CKIN at 600 MHz from PULSE_START on; the launch after PATH_WARMUP others is measured."""
    return (f"pulse(0 {vdd:.4g} {PULSE_START:.6g} {EDGE:.3g} {EDGE:.3g} {PULSE_WIDTH - EDGE:.6g} "
            f"{1 / FREQUENCY:.6g})")


def path_deck(vdd, runs):
    """Path, trees and detector inputs on a running CKIN, the line entered at one stage a run.

    runs holds (temperature, entry, data file); None is the temperature of the header, and the runs go in
    order in one ngspice process to parse the deck once, with the temperature set where it changes."""
    entries = sorted({entry for _, entry, _ in runs})
    first_temp, first_entry, _ = runs[0]
    selects = [f"sel{stage}" if stage in entries else "0" for stage in range(STAGES)]
    lines = preamble(f"deskew DLL path delays, entries {' '.join(map(str, entries))}", first_temp,
                     ["dsk_path", "dsk_fine", "dsk_tree", "dsk_div4", "dsk_pd", "dsk_handoff", "dsk_line"]) + [
        *supplies(),
        f"vclock clock 0 {path_clock(vdd)}",
        "xdriver ckin clock supply_bench 0 sg13g2_buf_8",
        *[f"vsel{entry} sel{entry} 0 " + ("{vdd}" if entry == first_entry else "0") for entry in entries],
        f"vtagreset tagreset 0 {pwl([(0, vdd), (PULSE_START / 2, vdd), (PULSE_START / 2 + EDGE, 0)])}",
        "",
        "* PATH AND BOTH TREES",
        f"xpath ckin {' '.join(selects + ['0'] * 32)} 0 tagreset cki ckout supply 0 dsk_path",
        "xtree ckout leaf supply_tree 0 dsk_rxtree",
        "xreplica ckout replica_leaf supply 0 dsk_tree",
        "xfbbuf replica_leaf fb supply 0 dsk_refbuf",
        "xrefbuf ckin ref supply 0 dsk_refbuf",
        "",
        "* DETECTOR, DIVIDER AND TDC INPUTS AS LOADS",
        "xpd ref fb early late supply 0 dsk_pd",
        "xdivider ref clk_logic supply 0 dsk_div4",
        "xstop1 ref supply 0 dsk_clock_tdcpin",
        "xstop2 ref supply 0 dsk_clock_tdcpin",
        "xstart1 fb supply 0 dsk_clock_tdcpin",
        "xstart2 fb supply 0 dsk_clock_tdcpin",
        "xfbdummy fb fb_dummy supply 0 dsk_clock_inv",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    active = first_entry
    for number, (temp, entry, data) in enumerate(runs):
        if number:
            if entry != active:
                lines += [f"alter vsel{active} dc=0", f"alter vsel{entry} dc={vdd:.4g}"]
                active = entry
            if temp != runs[number - 1][0]:
                if temp is None:
                    raise BlockError("a run at the header's temperature must come before the others")
                lines.append(f"option temp={temp:g}")
        lines += [
            f"stop when v(fb) > {vdd / 2:.4g} when time > {PULSE_START + 0.5e-9:.6g}",
            f"tran 5p {path_stop(entry):.6g} 0 {STEP_MAX:.4g} uic",
            "delete all",
        ]
        # fb rises once a launch, so the run counts its rises up to the measured launch
        for _ in range(PATH_WARMUP):
            lines += [f"stop when v(fb) < {vdd / 2:.4g}", "resume", "delete all",
                      f"stop when v(fb) > {vdd / 2:.4g}", "resume", "delete all"]
        lines += [
            "* a receive leaf with slow edges can rise after fb",
            f"stop when v(leaf) > {vdd / 2:.4g}",
            "resume",
            "delete all",
            f"let until = time[length(time) - 1] + {PATH_TAIL:.6g}",
            "stop when time > $&until",
            "resume",
            "delete all",
            f"wrdata {data} " + " ".join(f"v({name})" for name in PATH_NODES + CHAIN_NODES[:entry] + ["clk_logic"]),
        ]
    return "\n".join(lines + ["rusage all", "quit", ".endc", ".end"]) + "\n"


def fine_schedule(vdd, settle, codes=tuple(range(1, FINE_CODES))):
    """Launch times and the fine code's bit levels: code 0 for the first launches, then the given codes.

    Each code lands in the low phase of ckd before its launch, well after the fall of the previous
    launch has left the loaded nodes, because the latches open as ckd falls."""
    period = 1 / FREQUENCY
    if list(codes) != sorted(codes) or not 0 < codes[0] or codes[-1] >= FINE_CODES:
        raise BlockError(f"fine codes {codes} do not rise from 1 to at most {FINE_CODES - 1}")
    launches = [PULSE_START + index * period for index in range(FINE_WARMUP + len(codes))]
    changes = [launches[FINE_WARMUP + number] + settle - 0.225 * period for number in range(len(codes))]
    bits = []
    for bit in range(16):
        change = next(when for code, when in zip(codes, changes) if code > bit) if bit < codes[-1] else None
        points = [(0, 0)] if change is None else [(0, 0), (change, 0), (change + 50e-12, vdd)]
        bits.append(pwl(points))
    return launches, changes, bits


def fine_deck(vdd, temp, settle, stop, data, bits=None, saved=("ckin", "ckd", "fout")):
    """The fine section behind a short chain of line stages, loaded as in dsk_path."""
    return "\n".join(fine_netlist(vdd, temp, settle, bits) + control(stop, list(saved), data)) + "\n"


def fine_scaling_deck(vdd, settle, runs):
    """Fine 0, then fine 16 twice, at the corner and at other temperatures in one process; runs holds (temp, data)."""
    _, _, bits = fine_schedule(vdd, settle, SCALING_CODES)
    stop = fine_stop(settle, SCALING_CODES)
    return "\n".join(fine_netlist(vdd, None, settle, bits)
                     + temperature_control(runs, stop, ["ckin", "ckd", "fout"])) + "\n"


def fine_stop(settle, codes=tuple(range(1, FINE_CODES))):
    """The last fall at the last code must reach fout inside the run: fine_delays allows it half a period after ckd."""
    launches, _, _ = fine_schedule(1.0, settle, codes)
    return launches[-1] + 1 / FREQUENCY + settle + 0.2e-9


def fine_netlist(vdd, temp, settle, bits=None):
    period = 1 / FREQUENCY
    if bits is None:
        _, _, bits = fine_schedule(vdd, settle)
    clock = f"pulse(0 {vdd:.4g} {PULSE_START:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})"
    chain = []
    for stage in range(FINE_ENTRY, -1, -1):
        node_in = "0" if stage == FINE_ENTRY else f"c{stage + 1}"
        node_out = "ckd" if stage == 0 else f"c{stage}"
        select = "supply" if stage == FINE_ENTRY else "0"
        chain += [f"x{stage} cki ckib {select} {node_in} {node_out} supply 0 dsk_stage",
                  f"xtap{stage} {node_out} supply 0 dsk_path_tap",
                  f"cw{stage} {node_out} 0 1f"]
    codes = " ".join(f"fine{bit}" for bit in range(16))
    return preamble("deskew DLL fine section, one code a launch", temp, ["dsk_fine"]) + [
        *supplies(),
        f"vclock clock 0 {clock}",
        "xdriver ckin clock supply_bench 0 sg13g2_buf_8",
        *[f"vfine{bit} fine{bit} 0 {level}" for bit, level in enumerate(bits)],
        "",
        "* INPUT BUFFER AND CHAIN",
        "* wire estimate of the cki broadcast, as in dsk_line",
        "xin ckin cki ckib supply 0 dsk_inbuf",
        "cwcki cki 0 64f",
        "cwckib ckib 0 64f",
        *chain,
        "",
        "* FINE SECTION AND OUTPUT BUFFER",
        "* fine and next carry the same code, so the tag is tied low and of the tag FIFO only its",
        "* read clock buffer is kept, as the load on ckd",
        f"xfine ckd 0 {codes} {codes} fout supply 0 dsk_fine",
        "xtagload ckd tag_rdb tag_rd supply 0 dsk_tag_clock",
        "xout fout ckout supply 0 dsk_outbuf",
        "cwckd ckd 0 4f",
        "cwfout fout 0 2f",
        "* first buffers of the receive and replica trees",
        "xload1 ckout tree1 supply 0 dsk_tbuf2",
        "xload2 ckout tree2 supply 0 dsk_tbuf2",
        "",
    ]


def latch_schedule(count, guess, span, passes, vdd):
    """Data changes of `count` latches, one a latch each cycle, rising and falling in turn.

    In each cycle latch i changes guess - span + i x spacing after the CKIN edge, and every second
    cycle shifts the offsets by a 1/passes share of the spacing. Returns the changes as
    (latch, time, new level) and each latch's data source."""
    period = 1 / FREQUENCY
    spacing = 2 * span / count
    changes = []
    for number in range(2 * passes):
        pin = PULSE_START + (LATCH_WARMUP + number) * period
        shift = (number // 2) * spacing / passes
        for latch in range(count):
            changes.append((latch, pin + guess - span + latch * spacing + shift, 1 - number % 2))
    sources = []
    for latch in range(count):
        points = [(0.0, 0.0)]
        for index, when, level in changes:
            if index == latch:
                points += [(when - DATA_EDGE / 2, (1 - level) * vdd), (when + DATA_EDGE / 2, level * vdd)]
        sources.append(pwl(points))
    return changes, sources


def latch_stop(passes):
    return PULSE_START + (LATCH_WARMUP + 2 * passes + 1) / FREQUENCY


def select_latch_deck(vdd, temp, data):
    """dsk_path with every stage's select changing at its own offset from the cki rise."""
    _, sources = latch_schedule(STAGES, SELECT_GUESS, SELECT_SPAN, SELECT_PASSES, vdd)
    selects = " ".join(f"sel{stage}" for stage in range(STAGES))
    saved = ["ckin", "cki"] + [f"xpath.xline.x{stage}.selq" for stage in range(STAGES)]
    return "\n".join(preamble("deskew DLL select latch sweep", temp, ["dsk_path", "dsk_fine"]) + [
        *supplies(),
        f"vclock clock 0 {path_clock(vdd)}",
        "xdriver ckin clock supply_bench 0 sg13g2_buf_8",
        f"vtagreset tagreset 0 {pwl([(0, vdd), (PULSE_START / 2, vdd), (PULSE_START / 2 + EDGE, 0)])}",
        *[f"vsel{stage} sel{stage} 0 {source}" for stage, source in enumerate(sources)],
        "",
        "* PATH",
        "* Many stages are entered at once, which leaves ckd meaningless but loads cki as in service.",
        f"xpath ckin {selects} {' '.join(['0'] * 32)} 0 tagreset cki ckout supply 0 dsk_path",
        "",
    ] + control(latch_stop(SELECT_PASSES), saved, data)) + "\n"


def pd_deck(vdd, temp, stop, data):
    """fb walks through ref one step a cycle, both through their buffers, loaded as in dsk_core."""
    return "\n".join(pd_netlist(vdd, temp) + control(stop, PD_SAVED, data)) + "\n"


def pd_scaling_deck(vdd, runs, start, stop):
    """The detector deck at other temperatures in one process; runs holds (temp, data)."""
    return "\n".join(pd_netlist(vdd, runs[0][0], start=start) + temperature_control(runs, stop, PD_SAVED)) + "\n"


def pd_netlist(vdd, temp, retime_inputs="early late", walk=True, start=-PD_SPAN):
    fb_source = (f"pulse(0 {vdd:.4g} {0.5e-9 + start:.6g} {EDGE:.3g} {EDGE:.3g} "
                 f"{(PD_PERIOD + PD_STEP) / 2 - EDGE:.6g} {PD_PERIOD + PD_STEP:.6g})") if walk else "0"
    return preamble("deskew DLL detector window", temp, ["dsk_div4", "dsk_pd", "dsk_retime"]) + [
        *supplies(),
        f"vref pulse_ref 0 pulse(0 {vdd:.4g} 0.5n {EDGE:.3g} {EDGE:.3g} {PD_PERIOD / 2 - EDGE:.6g} {PD_PERIOD:.6g})",
        f"vfb pulse_fb 0 {fb_source}",
        "xdriver_ref ckin pulse_ref supply_bench 0 sg13g2_buf_8",
        "xdriver_fb leaf pulse_fb supply_bench 0 sg13g2_buf_8",
        "xrefbuf ckin ref supply 0 dsk_refbuf",
        "xfbbuf leaf fb supply 0 dsk_refbuf",
        "xdivider ref clk_logic supply 0 dsk_div4",
        "xstop1 ref supply 0 dsk_clock_tdcpin",
        "xstop2 ref supply 0 dsk_clock_tdcpin",
        "xstart1 fb supply 0 dsk_clock_tdcpin",
        "xstart2 fb supply 0 dsk_clock_tdcpin",
        "xfbdummy fb fb_dummy supply 0 dsk_clock_inv",
        "xpd ref fb early late supply 0 dsk_pd",
        f"xretime clk_logic {retime_inputs} early_logic late_logic supply 0 dsk_retime",
        "",
    ]


def hold_schedule(first_rise, vdd):
    """Data changes of both retime flops, one a flop each clk_logic cycle, rising and falling in turn.

    Offsets run from HOLD_FIRST to HOLD_LAST after the clk_logic rise, each offset once rising and once
    falling, with the late flop half a step after the early one. Returns the changes as
    (flop, time, new level) and each flop's data source."""
    clock_period = 4 * PD_PERIOD
    offsets = np.arange(HOLD_FIRST, HOLD_LAST + HOLD_STEP / 2, HOLD_STEP)
    changes = []
    for number in range(2 * offsets.size):
        rise = first_rise + number * clock_period
        for flop in (0, 1):
            changes.append((flop, float(rise + offsets[number // 2] + flop * HOLD_STEP / 2), 1 - number % 2))
    sources = []
    for flop in (0, 1):
        points = [(0.0, 0.0)]
        for index, when, level in changes:
            if index == flop:
                points += [(when - DATA_EDGE / 2, (1 - level) * vdd), (when + DATA_EDGE / 2, level * vdd)]
        sources.append(pwl(points))
    return changes, sources, first_rise + (2 * offsets.size + 0.5) * clock_period


def retime_hold_deck(vdd, temp, first_rise, data):
    """dsk_retime clocked by clk_logic as in the detector deck, with its data from sources; fb stands low."""
    _, sources, stop = hold_schedule(first_rise, vdd)
    return "\n".join(pd_netlist(vdd, temp, "early_data late_data", walk=False) + [
        f"vearly early_data 0 {sources[0]}",
        f"vlate late_data 0 {sources[1]}",
        "",
    ] + control(stop, ["clk_logic", "early_data", "late_data", "early_logic", "late_logic"], data)) + "\n"


def tdc_schedule():
    """Arm, start and stop edges of one pass a stop interval; each pass takes both snapshots."""
    passes, starts, stops, arms = [], [], [], []
    time = 0.3e-9
    for interval in TDC_INTERVALS:
        sample = time + 0.3e-9
        begin = sample + 0.6e-9
        first = begin + interval
        read = first + TDC_SPACING + 0.8e-9
        arms.append((time, read + 0.1e-9))
        starts += [sample, begin]
        stops += [first, first + TDC_SPACING]
        passes.append({"begin": begin, "read": read, "window": (time, read + 0.1e-9)})
        time = read + 0.4e-9
    return passes, starts, stops, arms, time + 0.2e-9


def tdc_deck(vdd, temp, data):
    passes, starts, stops, arms, stop_time = tdc_schedule()

    def train(edges, width):
        points = [(0, 0)]
        for rise in edges:
            points += [(rise, 0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0)]
        return pwl(points)

    outputs = TDC_COUNTS[0] + TDC_COUNTS[1] + TDC_PHASES[0] + TDC_PHASES[1]
    text = "\n".join(preamble("deskew DLL TDC readings", temp, ["dsk_tdc"]) + [
        *supplies(),
        f"vstart start_source 0 {train(starts, 0.3e-9)}",
        f"vstop stop_source 0 {train(stops, 0.25e-9)}",
        f"varm arm 0 {pwl(arm_levels(arms, vdd))}",
        "xstart start start_source supply_bench 0 sg13g2_buf_8",
        "xstop stop stop_source supply_bench 0 sg13g2_buf_8",
        "xdut arm start stop " + " ".join(outputs) + " supply 0 dsk_tdc",
        "* logic input pins and wire estimate",
        *[f"cload_{name} {name} 0 3f" for name in outputs],
        "",
    ] + control(stop_time, ["start", "stop"] + outputs, data)) + "\n"
    return text, passes


def arm_levels(arms, vdd):
    points = [(0, 0)]
    for rise, fall in arms:
        points += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    return points


# RUNS

def spice_environment(folder):
    """ngspice finds the kit's OSDI models through signoff's init folder, or through our own."""
    environment_copy = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment_copy:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        environment_copy["SPICE_USERINIT_DIR"] = str(folder)
    return environment_copy


LOG_ERRORS = (r"^\s*Error.*", r".*Timestep too small.*", r".*simulation\(s\) aborted.*", r".*fatal.*",
              r".*Unable to open.*", r".*could not be found.*", r".*interrupted due to error.*")


def log_error(text):
    for pattern in LOG_ERRORS:
        found = re.search(pattern, text, re.M | re.I)
        if found:
            return found.group(0).strip()
    return None


def run_deck(folder, name, text, temp):
    """Runs a deck in folder, or takes the outputs of a run of the same deck (see DONE RUNS)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    key = deck_key(folder, text)
    store = own_store(folder)
    with key_lock(store, key):
        done = find_done(folder, key)
        if done is not None:
            log_text = take_done(done, folder, name, text)
            CPU_SECONDS[str(folder / name)] = 0.0
        else:
            log_text = simulate(folder, name)
            keep_done(store, key, folder, name, text)
    RUN_TEMPS[str(folder / name)] = check_temperature(log_text, temp, folder / f"{name}.log")
    return log_text


def simulate(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=spice_environment(folder))
        _, wait_status, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(wait_status)
    CPU_SECONDS[str(folder / name)] = usage.ru_utime + usage.ru_stime
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    found = log_error(log_text)
    if found:
        raise BlockError(f"ngspice failed in {folder / name}.sp: {found!r}")
    if status != 0:
        raise BlockError(f"ngspice exited with {status} in {folder / name}.sp")
    return log_text


# DONE RUNS
# The model bench and the loop bench run the same block decks at a corner, and a fault that changes
# one block changes only the decks that include it. A deck whose text, with every .include file
# read in (kit libraries under .lib by path and section) and comment lines left out, is that of a
# deck already run in the same signoff run is not
# run again: its output files and ngspice log are copied from that run. The runs are kept in
# "block-runs" beside "spec" in the signoff run folder, which signoff empties before each run; a
# fault's run, which lies inside the folder of the run that started it, also reads those of that run.
# A kept log is named ngspice-log, not .log, so that the CPU report counts the run once.

STORE = "block-runs"


def expanded(text, base, seen=()):
    """The deck's lines that ngspice reads, with each .include replaced by its file's lines."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) >= 2:
            path = (base / words[1].strip("'\"")).resolve()
            if path in seen:
                raise BlockError(f"{path} includes itself")
            try:
                inner = path.read_text(errors="replace")
            except OSError as error:
                raise BlockError(f"cannot read the included file {path}: {error}") from None
            lines += expanded(inner, path.parent, seen + (path,))
        else:
            lines.append(line)
    return lines


def deck_key(folder, text):
    """A name for what ngspice would simulate: the expanded deck and the ngspice set-up beside it."""
    digest = hashlib.sha256()
    for line in expanded(text, folder) + spice_setup(folder):
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:32]


def spice_setup(folder):
    """The init file's lines, but for its search path, which holds the project's root: the decks name
    every file by its whole path, and expanded() has read them all."""
    init = Path(spice_environment(folder)["SPICE_USERINIT_DIR"]) / ".spiceinit"
    try:
        lines = init.read_text(errors="replace").splitlines()
    except OSError:
        return ["SPICEINIT missing"]
    return ["SPICEINIT"] + [line for line in lines if not line.strip().startswith("setcs sourcepath")]


def run_top(folder):
    """The signoff run folder that holds a block folder SIGNOFF_DIR/blocks (SIGNOFF_DIR is RUN/spec/BENCH/CORNER)."""
    folder = Path(folder).resolve()
    for parent in folder.parents:
        if parent.name == "spec":
            return parent.parent
    return None


def own_store(folder):
    top = run_top(folder)
    store = (top / STORE) if top is not None else (Path(folder).resolve() / STORE)
    store.mkdir(parents=True, exist_ok=True)
    return store


class key_lock:
    """One process at a time runs or waits for a deck of one key in a store."""

    def __init__(self, store, key):
        self.path = store / f"{key}.lock"

    def __enter__(self):
        self.file = open(self.path, "w")
        fcntl.flock(self.file, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.file, fcntl.LOCK_UN)
        self.file.close()
        return False


def find_done(folder, key):
    """The kept run of this key: in this signoff run's store first, then in those of the runs around it."""
    top = run_top(folder)
    if top is None:
        places = [Path(folder).resolve() / STORE]
    else:
        places = [top / STORE]
        # a fault's run lies in RUN/faults/NAME/run
        if len(top.parents) > 2 and top.parents[1].name == "faults":
            places.append(top.parents[2] / STORE)
    for store in places:
        entry = store / key
        if (entry / "done.json").is_file():
            return entry
    return None


def outputs(text):
    return re.findall(r"^\s*wrdata\s+(\S+)", text, re.M | re.I)


def keep_done(store, key, folder, name, text):
    entry = store / key
    if entry.exists():
        return
    staging = store / f"{key}.part"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for data in outputs(text):
        shutil.copyfile(folder / data, staging / data)
    shutil.copyfile(folder / f"{name}.log", staging / "ngspice-log")
    (staging / "done.json").write_text(json.dumps({"run": str(folder / name), "outputs": outputs(text)}) + "\n")
    os.rename(staging, entry)


def take_done(entry, folder, name, text):
    """Copies a kept run's outputs into folder; its log goes to NAME.copied-log with a line on where it ran."""
    done = json.loads((entry / "done.json").read_text())
    if sorted(done["outputs"]) != sorted(outputs(text)):
        raise BlockError(f"the kept run {entry} wrote {done['outputs']}, the deck {name}.sp writes {outputs(text)}")
    for data in done["outputs"]:
        shutil.copyfile(entry / data, folder / data)
    log_text = (entry / "ngspice-log").read_text(errors="replace")
    note = (f"# ngspice did not run this deck here: the same deck ran as {done['run']}.sp in this signoff "
            f"run, and its outputs and this log were copied from there (key {entry.name}).\n")
    (folder / f"{name}.copied-log").write_text(note + log_text)
    found = log_error(log_text)
    if found:
        raise BlockError(f"the kept run {entry} failed: {found!r}")
    return log_text


def check_temperature(text, temps, where):
    """The temperatures of the runs in a log, in order, each the one asked for (None: the corner's)."""
    if not isinstance(temps, (list, tuple)):
        temps = [temps]
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+.\deE]+)", text)]
    if not found:
        raise BlockError(f"{where}: no analysis temperature in the log")
    distinct = [value for index, value in enumerate(found) if index == 0 or value != found[index - 1]]
    corner = float(os.environ.get("SIGNOFF_TEMP", distinct[0]))
    wanted = [corner if temp is None else float(temp) for temp in temps]
    collapsed = [value for index, value in enumerate(wanted) if index == 0 or value != wanted[index - 1]]
    if len(distinct) != len(collapsed) or any(abs(a - b) > 1e-6 for a, b in zip(distinct, collapsed)):
        raise BlockError(f"{where}: ran at {distinct} C, not {collapsed} C")
    return wanted


# MEASUREMENTS

def launch_edges(waves, node, vdd, after, edges=("rise", "fall")):
    """The crossings of each kind of a node that belong to the measured launch, as (rise, fall).

    A node passes one edge of each kind a period, so the measured launch's is the one after
    PATH_WARMUP others; any other spacing is a glitch or a lost edge."""
    period = 1 / FREQUENCY
    found = []
    for edge in edges:
        times = edge_times(waves["time"], waves[f"v({node})"], vdd, edge)
        times = times[times > after]
        if times.size <= PATH_WARMUP:
            raise MeasureError(f"{node}: {times.size} {edge} edges after {after:.4g} s, "
                               f"expected {PATH_WARMUP + 1} or more")
        spacing = np.diff(times[:PATH_WARMUP + 2])
        if np.any(np.abs(spacing - period) > period / 4):
            raise MeasureError(f"{node}: {edge} edges after {after:.4g} s are not one a period")
        found.append(float(times[PATH_WARMUP]))
    return tuple(found)


def path_delays(waves, vdd, entry):
    """Per-code line delays up to the entry stage, and the fixed delays, from the measured launch."""
    start = PULSE_START - EDGE
    edges = {node: launch_edges(waves, node, vdd, start, ("rise",) if node in RISE_ONLY else ("rise", "fall"))
             for node in PATH_NODES}
    chain = {0: edges["xpath.ckd"]}
    for stage in range(1, entry + 1):
        chain[stage] = launch_edges(waves, f"xpath.xline.c{stage}", vdd, start)

    result = {}
    for index, name in enumerate(("rise", "fall")):
        cki = edges["cki"][index]
        ckd = edges["xpath.ckd"][index]
        fine_zero = edges["xpath.fout"][index] - ckd
        entry_delay = chain[entry][index] - cki
        times = [chain[stage][index] for stage in range(entry + 1)]
        if any(nearer <= farther for nearer, farther in zip(times[:-1], times[1:])) or entry_delay <= 0:
            raise MeasureError(f"{name} edges do not run down the line in order")
        delays = [entry_delay + ckd - chain[stage][index] + fine_zero for stage in range(entry + 1)]
        # Entered at stage 0, the entry gate drives ckd itself, which carries the fine section and the tag
        # FIFO. It is taken as the far entry plus what that load adds to the last chain stage.
        delays[0] += (ckd - chain[1][index]) - (chain[1][index] - chain[2][index])
        result[f"line_{name}_s"] = delays
    rise = {node: times[0] for node, times in edges.items()}
    result.update({
        "ckd_to_fout_s": rise["xpath.fout"] - rise["xpath.ckd"],
        "pin_to_cki_s": rise["cki"] - rise["ckin"],
        "fout_to_ckout_s": rise["ckout"] - rise["xpath.fout"],
        "tree_s": rise["leaf"] - rise["ckout"],
        "replica_s": rise["fb"] - rise["ckout"],
        "ref_s": rise["ref"] - rise["ckin"],
    })
    for key in ("ckd_to_fout_s", "pin_to_cki_s", "fout_to_ckout_s", "tree_s", "replica_s", "ref_s"):
        if result[key] <= 0:
            raise MeasureError(f"{key} of {result[key]:.4g} s is not a delay")
    return result


def clock_edges(waves, vdd):
    """clk_logic's last rise, the ref rise that clocked it through the divider, and that ref edge's CKIN rise."""
    period = 1 / FREQUENCY
    time = waves["time"]
    ckin = edge_times(time, waves["v(ckin)"], vdd, "rise")
    ref_rises = edge_times(time, waves["v(ref)"], vdd, "rise")
    clock = edge_times(time, waves["v(clk_logic)"], vdd, "rise")
    clock = clock[clock > PULSE_START + PATH_WARMUP * period]
    if clock.size == 0:
        raise MeasureError(f"clk_logic does not rise after {PULSE_START + PATH_WARMUP * period:.4g} s")
    rise = float(clock[-1])
    rises = ref_rises[ref_rises < rise]
    if rises.size == 0 or rise - rises[-1] > period / 2:
        raise MeasureError(f"no ref rise within half a period before the clk_logic rise at {rise:.4g} s")
    pins = ckin[ckin < rises[-1]]
    if pins.size == 0 or rises[-1] - pins[-1] > period / 2:
        raise MeasureError(f"no CKIN rise within half a period before the ref rise at {rises[-1]:.4g} s")
    return rise, float(rises[-1]), float(pins[-1])


def logic_clock(waves, vdd):
    """clk_logic's last rise against the CKIN rise whose ref rise clocked it through the divider."""
    rise, _, pin = clock_edges(waves, vdd)
    return rise - pin


def divider_delay(waves, vdd):
    """clk_logic's last rise against the ref rise that clocked it: the divider's own delay."""
    rise, clocked, _ = clock_edges(waves, vdd)
    return rise - clocked


def fine_settle(waves, vdd):
    """Time from the CKIN pin to ckd of the short chain, from its first launch."""
    ckin = edge_times(waves["time"], waves["v(ckin)"], vdd, "rise")
    ckd = edge_times(waves["time"], waves["v(ckd)"], vdd, "rise")
    ckin = ckin[ckin > PULSE_START - EDGE]
    if ckin.size == 0:
        raise MeasureError("no CKIN edge in the fine section's run")
    later = ckd[ckd > ckin[0]]
    if later.size == 0:
        raise MeasureError("no ckd edge after the first CKIN edge")
    return float(later[0] - ckin[0])


def steady_settle(waves, vdd):
    """Median time from a CKIN rise to the ckd rise after it, over every launch but the first."""
    ckin = edge_times(waves["time"], waves["v(ckin)"], vdd, "rise")
    ckd = edge_times(waves["time"], waves["v(ckd)"], vdd, "rise")
    delays = []
    for pin in ckin[ckin > PULSE_START - EDGE][1:]:
        later = ckd[ckd > pin]
        if later.size:
            delays.append(later[0] - pin)
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} ckd rises after CKIN rises, at least 2 needed")
    return float(np.median(delays))


def fine_delays(waves, vdd, settle, codes=tuple(range(1, FINE_CODES))):
    """Added delay of fine 0 and each code of the schedule, rising and falling, against fine 0."""
    period = 1 / FREQUENCY
    launches, _, _ = fine_schedule(vdd, settle, codes)
    result = {}
    for edge, shift in (("rise", 0.0), ("fall", period / 2)):
        ckd = edge_times(waves["time"], waves["v(ckd)"], vdd, edge)
        fout = edge_times(waves["time"], waves["v(fout)"], vdd, edge)
        delays = []
        for launch in launches[FINE_WARMUP - 1:]:
            expected = launch + shift + settle
            near = ckd[np.abs(ckd - expected) < period / 4]
            if near.size != 1:
                raise MeasureError(f"{near.size} ckd {edge} edges near {expected:.4g} s, expected one")
            later = fout[fout > near[0]]
            if later.size == 0 or later[0] - near[0] > period / 2:
                raise MeasureError(f"no fout {edge} edge after ckd at {near[0]:.4g} s")
            delays.append(float(later[0] - near[0]))
        added = [delay - delays[0] for delay in delays]
        if len(added) != len(codes) + 1:
            raise MeasureError(f"{len(added)} fine codes measured, expected {len(codes) + 1}")
        if added[-1] <= 0 or min(np.diff(added)) < -0.5 * added[-1] / 16:
            raise MeasureError(f"fine {edge} delays are not rising with the code: {added}")
        result[f"fine_{edge}_s"] = added
    return result


def detector_window(waves, vdd, start=-PD_SPAN):
    """Full width and centre of the offsets of fb against ref that leave both outputs low.

    Each cycle's offset is its measured fb edge less its ref edge, the measure that the path
    figures and the loop bench use. At the transistor runs' time step the fb edge moves away from
    the walk by up to 1.3 ps as it passes the step grid, and the detector decides on the edge that
    was simulated, so the walk's own offsets would misplace an edge by as much. Each window edge
    lies halfway between the nearest offsets on its two sides. The decision on a ref edge is read
    just before the next one, so it is settled. A positive centre means fb may come that much
    after ref and still read inside the window."""
    ref = edge_times(waves["time"], waves["v(ref)"], vdd, "rise")
    fb = edge_times(waves["time"], waves["v(fb)"], vdd, "rise")
    rows, shifts = [], []
    for first, second in zip(ref[:-1], ref[1:]):
        cycle = int(round((first - ref[0]) / PD_PERIOD))
        near = fb[np.abs(fb - first) < PD_PERIOD / 2]
        if cycle == 0 or near.size != 1:
            continue
        offset = float(near[0] - first)
        shifts.append(offset - (start + cycle * PD_STEP))
        sample = second - 0.05 * PD_PERIOD
        early = float(np.interp(sample, waves["time"], waves["v(early)"])) > vdd / 2
        late = float(np.interp(sample, waves["time"], waves["v(late)"])) > vdd / 2
        rows.append((offset, early, late))
    if len(rows) < 10:
        raise MeasureError(f"only {len(rows)} detector decisions found")
    if max(shifts) - min(shifts) > 10e-12:
        raise MeasureError("fb does not follow the walk through ref")
    if any(early and late for _, early, late in rows):
        raise MeasureError("both detector outputs high at once")
    inside = [offset for offset, early, late in rows if not early and not late]
    before = [offset for offset, early, _ in rows if early]
    after = [offset for offset, _, late in rows if late]
    if not inside:
        raise MeasureError("no offset left both detector outputs low")
    if not before or not after:
        raise MeasureError("the walk did not reach both sides of the window")
    if max(before) >= min(inside) or min(after) <= max(inside):
        raise MeasureError("the window is not one interval of offsets, or early and late are swapped")
    low = (max(before) + min(inside)) / 2
    high = (max(inside) + min(after)) / 2
    return {"window_s": high - low, "centre_s": (low + high) / 2}


def retime_timing(waves, vdd):
    """When the detector's outputs change and when clk_logic rises, each after the ref rise before it.

    The retime flops take the decision of the ref edge before the one that clocks the divider, so
    clk_logic must rise before the earliest output change. Everything before the second ref rise is
    left out, since the run starts from uic, and clk_logic's first four periods with it."""
    period = 1 / FREQUENCY
    time = waves["time"]
    refs = edge_times(time, waves["v(ref)"], vdd, "rise")
    if refs.size < 3:
        raise MeasureError(f"{refs.size} ref rises in the detector run, at least 3 needed")
    start = refs[1]

    def after_ref(times, what):
        delays = []
        for when in times[times > start]:
            before = refs[refs < when]
            if when - before[-1] > period:
                raise MeasureError(f"{what} at {when:.4g} s comes over a period after a ref rise")
            delays.append(float(when - before[-1]))
        if not delays:
            raise MeasureError(f"no {what} after a ref rise")
        return delays

    changes = []
    for name in ("early", "late"):
        for edge in ("rise", "fall"):
            try:
                changes += list(edge_times(time, waves[f"v({name})"], vdd, edge))
            except MeasureError:
                continue
    clock = edge_times(time, waves["v(clk_logic)"], vdd, "rise")
    return {"detector_output_s": min(after_ref(np.array(changes), "detector output change")),
            "retime_clock_s": max(after_ref(clock[clock > start + 4 * period], "clk_logic rise"))}


def latch_samples(waves, vdd, clock, nodes, changes, inverted=False):
    """(offset, new level, verdict) of every data change against the closing clock rise nearest to it.

    The offset is the data's 50% point less the clock's. The verdict reads the latch output while the
    latch holds, from the clock's 50% rise until it falls below 1 - CLEAN of the supply, where the
    latch begins to open: "new" or "old" when the output stays within CLEAN of that level's rail
    throughout, else None. An inverting latch's output rails are swapped."""
    period = 1 / FREQUENCY
    time = waves["time"]
    rises = edge_times(time, waves[f"v({clock})"], vdd, "rise")
    falls = crossings(time, waves[f"v({clock})"], (1 - CLEAN) * vdd, "fall")
    found = []
    for latch, when, level in changes:
        output = waves.get(f"v({nodes[latch]})")
        if output is None:
            raise MeasureError(f"no waveform of the latch output {nodes[latch]}")
        close = rises[np.argmin(np.abs(rises - when))]
        if abs(close - when) > period / 2:
            raise MeasureError(f"no {clock} rise within half a period of the data change at {when:.4g} s")
        opens = falls[falls > close]
        if opens.size == 0 or opens[0] - close > period:
            raise MeasureError(f"no {clock} fall after its rise at {close:.4g} s")
        inside = (time > close) & (time < opens[0])
        held = np.concatenate(([np.interp(close, time, output)], output[inside],
                               [np.interp(opens[0], time, output)]))
        found.append((when - close, level, verdict(held, (level ^ int(inverted)) * vdd, vdd)))
    return found


def verdict(held, new, vdd):
    """"new" or "old" when every held sample lies within CLEAN of that level's rail, else None."""
    if np.all(np.abs(held - new) <= CLEAN * vdd):
        return "new"
    if np.all(np.abs(held - (vdd - new)) <= CLEAN * vdd):
        return "old"
    return None


def flop_samples(waves, vdd, clock, nodes, changes):
    """(offset, new level, verdict) of every data change of a rising-edge flop against the clock rise nearest to it.

    The offset is the data's 50% point less the clock's. The verdict reads the flop output from the
    clock's next fall to its next rise, where the slave holds what the edge took."""
    time = waves["time"]
    rises = edge_times(time, waves[f"v({clock})"], vdd, "rise")
    falls = edge_times(time, waves[f"v({clock})"], vdd, "fall")
    reach = max(abs(HOLD_FIRST), abs(HOLD_LAST)) + HOLD_STEP
    found = []
    for flop, when, level in changes:
        output = waves.get(f"v({nodes[flop]})")
        if output is None:
            raise MeasureError(f"no waveform of the flop output {nodes[flop]}")
        if rises.size == 0:
            raise MeasureError(f"no {clock} rise")
        close = rises[np.argmin(np.abs(rises - when))]
        if abs(close - when) > reach:
            raise MeasureError(f"no {clock} rise within {reach * 1e12:.0f} ps of the data change at {when:.4g} s")
        after = falls[falls > close]
        following = rises[rises > close]
        if after.size == 0 or following.size == 0 or after[0] > following[0]:
            raise MeasureError(f"no whole {clock} cycle after its rise at {close:.4g} s")
        inside = (time > after[0]) & (time < following[0])
        held = output[inside]
        if held.size == 0:
            raise MeasureError(f"no {nodes[flop]} sample while the flop holds after {close:.4g} s")
        found.append((when - close, level, verdict(held, level * vdd, vdd)))
    return found


def latch_window(samples):
    """Setup and hold of a latch, the worse of rising and falling data, from latch_samples().

    Setup is how long before the closing edge the last cleanly new sample changed, before the first
    that is not; hold is how long after it the first cleanly old sample changed, after the last that
    is not. The sweep must start cleanly new and end cleanly old in both directions."""
    setups, holds = [], []
    for level in (1, 0):
        rows = sorted((offset, verdict) for offset, new, verdict in samples if new == level)
        name = "rising" if level else "falling"
        if len(rows) < 4:
            raise MeasureError(f"{len(rows)} {name} data changes in the latch sweep, at least 4 needed")
        if rows[0][1] != "new" or rows[-1][1] != "old":
            raise MeasureError(f"the {name} latch sweep does not run from cleanly new to cleanly old")
        first_other = next(index for index, (_, verdict) in enumerate(rows) if verdict != "new")
        last_other = max(index for index, (_, verdict) in enumerate(rows) if verdict != "old")
        first_old = next(index for index, (_, verdict) in enumerate(rows) if verdict == "old")
        if any(verdict == "new" for _, verdict in rows[first_old:]):
            raise MeasureError(f"the {name} latch sweep reads old before new")
        setups.append(-float(rows[first_other - 1][0]))
        holds.append(float(rows[last_other + 1][0]))
    setup, hold = max(setups), max(holds)
    if setup + hold <= 0:
        raise MeasureError(f"a latch window of {(setup + hold) * 1e12:.3g} ps")
    return setup, hold


def tdc_readings(waves, passes, vdd):
    """Raw count, phase and interval of both snapshots of every pass."""
    start = edge_times(waves["time"], waves["v(start)"], vdd, "rise")
    stop = edge_times(waves["time"], waves["v(stop)"], vdd, "rise")
    found = []
    for one in passes:
        began = start[np.abs(start - one["begin"]) < 0.25e-9]
        ends = stop[(stop > one["begin"]) & (stop < one["read"])]
        if began.size != 1 or ends.size != 2:
            raise MeasureError(f"pass at {one['begin']:.4g} s has {began.size} start and {ends.size} stop edges")
        for reading in (0, 1):
            levels = [float(np.interp(one["read"], waves["time"], waves[f"v({name})"]))
                      for name in TDC_COUNTS[reading] + TDC_PHASES[reading]]
            bits = logic_bits(levels, vdd)
            count = sum(bit << index for index, bit in enumerate(bits[:4]))
            phase = tdc_steps(count, bits[4:], steps_per_turn=0)
            found.append((count, phase, float(ends[reading] - began[0])))
    return found


def fit_turn(readings, step, resolution=1e-3):
    """Steps a turn and offset that minimise the worst error of P x count + phase + offset in line steps.

    A snapshot taken as the turn counter changes can read a whole turn low. When the fit leaves more
    than three steps of spread, the one reading whose removal leaves the least spread is dropped."""
    counts = np.array([count for count, _, _ in readings], dtype=float)
    phases = np.array([phase for _, phase, _ in readings], dtype=float)
    targets = np.array([interval for _, _, interval in readings]) / step
    if counts.size < 4 or np.ptp(counts) == 0:
        raise MeasureError("the TDC fit needs four readings or more over more than one count")
    candidates = np.arange(12.0, 22.0 + resolution / 2, resolution)

    def fit(keep):
        residues = targets[None, keep] - phases[None, keep] - candidates[:, None] * counts[None, keep]
        spans = residues.max(axis=1) - residues.min(axis=1)
        best = int(np.argmin(spans))
        return spans[best], best, residues[best]

    keep = np.ones(counts.size, dtype=bool)
    span, best, residues = fit(keep)
    if span > 3:
        trials = []
        for dropped in range(counts.size):
            trial = keep.copy()
            trial[dropped] = False
            if np.ptp(counts[trial]) > 0:
                trials.append((fit(trial), trial))
        (span, best, residues), keep = min(trials, key=lambda item: item[0][0])
        if span > 3:
            raise MeasureError(f"the TDC readings leave {span:.2f} steps of spread after dropping one")
    if best in (0, candidates.size - 1):
        raise MeasureError(f"the fitted steps a turn sit at the search limit {candidates[best]:g}")
    return {"tdc_turn": float(candidates[best]), "tdc_offset": float((residues.max() + residues.min()) / 2)}


def mean_step(delays):
    """Mean coarse step over the middle of the line, the unit of the TDC fit."""
    middle = np.asarray(delays[8:56])
    return float(np.mean(np.diff(middle)))


# ENTRY POINTS

def path_stop(entry):
    """A bound for the run; it ends PATH_TAIL after the measured launch's fb rises."""
    return PULSE_START + PATH_WARMUP / FREQUENCY + PULSE_WIDTH + 2e-9 + (entry + 1) * 0.3e-9


def run_path(folder, vdd, runs, name="path"):
    """Path delays of each (temperature, entry) run, in the order given."""
    files = [(temp, entry, f"path_{entry}_{'corner' if temp is None else f'{temp:g}'}.txt") for temp, entry in runs]
    run_deck(folder, name, path_deck(vdd, files), [temp for temp, _ in runs])
    found = []
    for _, entry, data in files:
        nodes = PATH_NODES + CHAIN_NODES[:entry] + ["clk_logic"]
        waves = read_wrdata(folder / data, [f"v({node})" for node in nodes])
        found.append(path_delays(waves, vdd, entry))
        # only the long run lasts long enough for the divider to leave its uic state
        if entry == STAGES - 1:
            found[-1]["logic_clock_s"] = logic_clock(waves, vdd)
            found[-1]["divider_s"] = divider_delay(waves, vdd)
    return found


def run_fine(folder, vdd, temp):
    period = 1 / FREQUENCY
    probe_stop = PULSE_START + 1.5e-9
    run_deck(folder, "fine_probe", fine_deck(vdd, temp, 0.4e-9, probe_stop, "fine_probe.txt"), temp)
    settle = fine_settle(read_wrdata(folder / "fine_probe.txt", ["v(ckin)", "v(ckd)"]), vdd)
    launches, _, _ = fine_schedule(vdd, settle)
    # The last fall at code 16 must reach fout inside the run: fine_delays allows it half a period after ckd.
    stop = launches[-1] + period + settle + 0.2e-9
    run_deck(folder, "fine", fine_deck(vdd, temp, settle, stop, "fine.txt"), temp)
    return fine_delays(read_wrdata(folder / "fine.txt", ["v(ckin)", "v(ckd)", "v(fout)"]), vdd, settle)


def run_fine_scaling(folder, vdd, others):
    """The added delay of fine 16 at the corner and at each other temperature, after run_fine."""
    settle = steady_settle(read_wrdata(folder / "fine.txt", ["v(ckin)", "v(ckd)"]), vdd)
    runs = [(None, "fine_scaling_corner.txt")] + [(float(other), f"fine_scaling_{other:g}.txt") for other in others]
    run_deck(folder, "fine_scaling", fine_scaling_deck(vdd, settle, runs), [temp for temp, _ in runs])
    found = {}
    for temp, data in runs:
        waves = read_wrdata(folder / data, ["v(ckin)", "v(ckd)", "v(fout)"])
        found[temp] = fine_delays(waves, vdd, settle, SCALING_CODES)["fine_rise_s"][-1]
    return found


def run_select_latch(folder, vdd, temp):
    """Setup and hold of dsk_stage's select latch against the cki rise."""
    run_deck(folder, "select_latch", select_latch_deck(vdd, temp, "select_latch.txt"), temp)
    nodes = [f"xpath.xline.x{stage}.selq" for stage in range(STAGES)]
    waves = read_wrdata(folder / "select_latch.txt", [f"v({name})" for name in ["ckin", "cki"] + nodes])
    changes, _ = latch_schedule(STAGES, SELECT_GUESS, SELECT_SPAN, SELECT_PASSES, vdd)
    setup, hold = latch_window(latch_samples(waves, vdd, "cki", nodes, changes))
    return {"select_setup_s": setup, "select_hold_s": hold}


def run_fine_latch(folder, vdd, temp):
    """Setup and hold of the fine code latch against the ckd rise, after run_fine."""
    settle = steady_settle(read_wrdata(folder / "fine.txt", ["v(ckin)", "v(ckd)"]), vdd)
    changes, bits = latch_schedule(16, settle + FINE_CENTRE, FINE_SPAN, FINE_PASSES, vdd)
    nodes = [f"xfine.sb{bit}" for bit in range(16)]
    deck = fine_deck(vdd, temp, settle, latch_stop(FINE_PASSES), "fine_latch.txt", bits, ["ckin", "ckd"] + nodes)
    run_deck(folder, "fine_latch", deck, temp)
    waves = read_wrdata(folder / "fine_latch.txt", [f"v({name})" for name in ["ckin", "ckd"] + nodes])
    # sb is the inverse of the latched bit
    setup, hold = latch_window(latch_samples(waves, vdd, "ckd", nodes, changes, inverted=True))
    return {"fine_setup_s": setup, "fine_hold_s": hold}


def run_detector(folder, vdd, temp):
    run_deck(folder, "pd", pd_deck(vdd, temp, detector_stop(), "pd.txt"), temp)
    waves = read_wrdata(folder / "pd.txt", [f"v({name})" for name in PD_SAVED])
    return {**detector_window(waves, vdd), **retime_timing(waves, vdd)}


def run_retime_hold(folder, vdd, temp):
    """Setup and hold of the retime flops against the clk_logic rise, after run_detector.

    The data changes are placed on the clk_logic rises of the detector run, whose deck starts the
    divider the same way; flop_samples() fails if a change lands far from a rise."""
    waves = read_wrdata(folder / "pd.txt", [f"v({name})" for name in PD_SAVED])
    start = edge_times(waves["time"], waves["v(ref)"], vdd, "rise")
    if start.size < 2:
        raise MeasureError("fewer than two ref rises in the detector run")
    clock = edge_times(waves["time"], waves["v(clk_logic)"], vdd, "rise")
    clock = clock[clock > start[1] + 4 * PD_PERIOD]
    if clock.size == 0:
        raise MeasureError("no clk_logic rise in the detector run to place the retime data on")
    run_deck(folder, "retime_hold", retime_hold_deck(vdd, temp, float(clock[0]), "retime_hold.txt"), temp)
    nodes = ["early_logic", "late_logic"]
    waves = read_wrdata(folder / "retime_hold.txt", [f"v({name})" for name in ["clk_logic"] + nodes])
    changes, _, _ = hold_schedule(float(clock[0]), vdd)
    setup, hold = latch_window(flop_samples(waves, vdd, "clk_logic", nodes, changes))
    return {"retime_setup_s": setup, "retime_hold_s": hold}


def detector_stop(start=-PD_SPAN, end=PD_SPAN):
    return 0.5e-9 + (int(round((end - start) / PD_STEP)) + 2.5) * PD_PERIOD


def run_detector_scaling(folder, vdd, others, corner):
    """Window and centre of the detector at each other temperature, in one process.

    The walk covers the corner's window and PD_MARGIN either side of it, 60 to 80 % of the corner's walk."""
    low = corner["centre_s"] - corner["window_s"] / 2 - PD_MARGIN
    high = corner["centre_s"] + corner["window_s"] / 2 + PD_MARGIN
    start, end = PD_STEP * np.floor(low / PD_STEP), PD_STEP * np.ceil(high / PD_STEP)
    runs = [(float(other), f"pd_{other:g}.txt") for other in others]
    run_deck(folder, "pd_scaling", pd_scaling_deck(vdd, runs, start, detector_stop(start, end)),
             [temp for temp, _ in runs])
    return {temp: detector_window(read_wrdata(folder / data, [f"v({name})" for name in PD_SAVED]), vdd, start)
            for temp, data in runs}


def run_tdc(folder, vdd, temp):
    text, passes = tdc_deck(vdd, temp, "tdc.txt")
    run_deck(folder, "tdc", text, temp)
    names = ["start", "stop"] + TDC_COUNTS[0] + TDC_COUNTS[1] + TDC_PHASES[0] + TDC_PHASES[1]
    return tdc_readings(read_wrdata(folder / "tdc.txt", [f"v({name})" for name in names]), passes, vdd)


def measure(folder: Path, vdd: float, temp: float | None = None, jobs: int = 1) -> dict:
    """Block delays of the path, fine section, trees, detector and TDC at one temperature, in seconds."""
    return measure_with_scaling(folder, vdd, temp, [], jobs)[0]


def measure_with_scaling(folder, vdd, temp, others, jobs=1, retime_hold=False):
    """measure() at one temperature, plus short runs at others for the temperature ratios.

    The path runs at the other temperatures share an ngspice process, and the two at this one another,
    which is the deck that measure() runs: the loop bench and the model bench then run the same deck at
    a corner, and one of them takes the other's run (see DONE RUNS). The fine section and the detector
    have temperature runs of their own. Returns the blocks, with the retime flops' setup and hold when
    asked, and for every other temperature the ratios of section_ratios() and temperature_ratios()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment()
    runs = [(temp, STAGES - 1), (temp, SHORT_ENTRY)]
    scaling_runs = [(float(other), SHORT_ENTRY) for other in others]
    # The short decks go first: when another run has done them (the loop bench's, or the spec run
    # around a fault's), the two path decks then run side by side.
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        rest = pool.submit(lambda: (run_fine(folder, vdd, temp), run_fine_latch(folder, vdd, temp),
                                    run_detector(folder, vdd, temp), run_tdc(folder, vdd, temp)))
        select = pool.submit(run_select_latch, folder, vdd, temp)
        path = pool.submit(run_path, folder, vdd, runs)
        scaling = pool.submit(run_path, folder, vdd, scaling_runs, "path_scaling") if scaling_runs else None
        long, direct = path.result()
        shorts = scaling.result() if scaling else []
        fine, fine_latch, window, readings = rest.result()
        select_latch = select.result()
    result = entered_directly(long, direct, SHORT_ENTRY)
    result["logic_clock_s"] = long["logic_clock_s"]
    result["divider_s"] = long["divider_s"]
    result.update(fine)
    result.update(fine_latch)
    result.update(window)
    result.update(select_latch)
    result.update(fit_turn(readings, mean_step(result["line_rise_s"])))
    result["vdd"] = float(vdd)
    result["temp"] = RUN_TEMPS[str(folder / "path")][0]
    check(result)

    # FINE SECTION, DETECTOR AND RETIME FLOPS
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        fine_runs = pool.submit(run_fine_scaling, folder, vdd, others) if others else None
        windows = pool.submit(run_detector_scaling, folder, vdd, others, window) if others else None
        hold = pool.submit(run_retime_hold, folder, vdd, temp) if retime_hold else None
        if hold:
            result.update(hold.result())
        scaling = {}
        for other, short in zip(others, shorts):
            scaling[float(other)] = {**temperature_ratios(direct, short),
                                     **section_ratios(fine_runs.result(), windows.result(), window, float(other))}
    (folder / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    return result, scaling


def entered_directly(long, direct, entry):
    """The long run's line moved onto the run entered at `entry` itself, with that run's fixed delays.

    The loop enters the line at the stage of the code it holds, where the long run reaches that stage
    on its chain input. Entered at its own stage, a code came out 4 to 6 ps slower at tt and ss, by
    about the same amount from code 3 to 24, so every code from 1 on is moved by the difference at
    `entry`. Code 0 has no chain stage after its entry gate and keeps its own estimate."""
    result = dict(direct)
    for name in ("line_rise_s", "line_fall_s"):
        shift = direct[name][entry] - long[name][entry]
        result[name] = [long[name][0]] + [delay + shift for delay in long[name][1:]]
    return result


def temperature_ratios(corner, short):
    """Ratios of a short run's delays to the same delays of the short run at the corner."""
    last = len(short["line_rise_s"]) - 1
    found = {key: short[key] / corner[key]
             for key in ("pin_to_cki_s", "fout_to_ckout_s", "tree_s", "replica_s", "ref_s")}
    found["entry"] = short["line_rise_s"][1] / corner["line_rise_s"][1]
    found["chain"] = ((short["line_rise_s"][last] - short["line_rise_s"][1])
                      / (corner["line_rise_s"][last] - corner["line_rise_s"][1]))
    for key, value in found.items():
        if not (np.isfinite(value) and 0.5 < value < 2):
            raise MeasureError(f"temperature ratio of {key} is {value:.4g}")
    return found


def section_ratios(fine_runs, windows, corner, other):
    """The fine section's and the detector window's ratios at another temperature, and the centre's shift.

    fine_runs holds fine 16's added delay by temperature (None for the corner), windows the detector
    window by temperature. The centre lies within a few ps of zero and can change sign, so it moves
    by a shift in seconds rather than by a ratio."""
    try:
        found = {"fine": fine_runs[other] / fine_runs[None],
                 "window": windows[other]["window_s"] / corner["window_s"],
                 "centre_shift_s": windows[other]["centre_s"] - corner["centre_s"]}
    except KeyError as missing:
        raise MeasureError(f"no fine or detector run for {missing.args[0]} at {other:g} C") from None
    for key in ("fine", "window"):
        if not (np.isfinite(found[key]) and 0.5 < found[key] < 2):
            raise MeasureError(f"temperature ratio of {key} is {found[key]:.4g}")
    if not (np.isfinite(found["centre_shift_s"]) and abs(found["centre_shift_s"]) < corner["window_s"] / 2):
        raise MeasureError(f"the detector centre moves by {found['centre_shift_s'] * 1e12:.4g} ps at {other:g} C")
    return found


KEYS = {"line_rise_s": STAGES, "line_fall_s": STAGES, "fine_rise_s": FINE_CODES, "fine_fall_s": FINE_CODES,
        "ckd_to_fout_s": None, "pin_to_cki_s": None, "fout_to_ckout_s": None, "tree_s": None, "replica_s": None, "ref_s": None,
        "logic_clock_s": None, "divider_s": None, "select_setup_s": None, "select_hold_s": None,
        "fine_setup_s": None, "fine_hold_s": None, "detector_output_s": None, "retime_clock_s": None,
        "window_s": None, "centre_s": None, "tdc_turn": None, "tdc_offset": None, "vdd": None, "temp": None}


def check(result):
    """Every figure of the contract is there, finite and of the right length."""
    for key, length in KEYS.items():
        if key not in result:
            raise BlockError(f"figure {key} is missing")
        values = result[key] if length else [result[key]]
        if length and len(values) != length:
            raise BlockError(f"{key} has {len(values)} values, expected {length}")
        if not all(isinstance(value, float) and np.isfinite(value) for value in values):
            raise BlockError(f"{key} holds a value that is not a finite number")
    return result
