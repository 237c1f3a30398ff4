import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figure, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAILS = ("VDD", "VSS")
BLOCKS = ("dsk_path.sp", "dsk_fine.sp", "dsk_tree.sp")
KIT_MODELS = r"sg13_(lv|hv)_(n|p)mos|cap_\w+|r(ppd|sil|high)|sg13g2_\w+"
FIRST_FREQUENCY = 10e3
LAST_FREQUENCY = 100e9
POINTS_PER_DECADE = 10
COARSE_STEP = 10e-3      # search for the switching point, then finer steps around it
FINE_STEP = 0.2e-3
BIAS_TOLERANCE = 2e-3    # output against input at the switching point
SLOPE_WINDOW = 0.05      # of vdd, either side of the switching point
SHORT_ENTRY = 4          # entry stage of the slope transient, counted from the line's output
EDGE = 50e-12
PULSE_WIDTH = 0.5 / 600e6
STEP_MAX = "10p"
STOP_LIMIT = 8e-9        # the transient ends at the falling ckout edge, or here

# Noise sources of the PSP model, by the suffix that ngspice gives them
SOURCES = {
    "flicker": "flicker",
    "idid": "thermal", "ididedge": "thermal", "igig": "thermal",
    "rgate": "thermal", "rsource": "thermal", "rdrain": "thermal", "rbulk": "thermal",
    "rwell": "thermal", "rjund": "thermal", "rjuns": "thermal",
    "ibd": "shot", "ibs": "shot", "igd": "shot", "igs": "shot",
}
CATEGORIES = ("thermal", "flicker", "shot")


class BenchError(Exception):
    pass


# NETLIST READING

def parse_value(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def read_subcircuits(text):
    """Subcircuits of a netlist: name -> {"name": ..., "ports": [...], "lines": [...]}"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())

    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"name": words[1], "ports": [word for word in words[2:] if "=" not in word], "lines": []}
            found[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["lines"].append(line)
    return found


def read_library(netlist, blocks):
    """Subcircuits of the cell netlist and of the SPICE blocks, following their includes."""
    library = read_subcircuits(Path(netlist).read_text(errors="replace"))
    pending, seen = [Path(block) for block in blocks], set()
    while pending:
        path = pending.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text()
        found = read_subcircuits(text)
        twice = sorted(set(found) & set(library))
        if twice:
            raise BenchError(f"{path.name} defines {' '.join(twice)} again")
        library.update(found)
        for found in re.finditer(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            pending.append(path.parent / found.group(1).strip("'\""))
    return library


def spice_blocks(netlist_text):
    """The bench's SPICE blocks, less those that the cell netlist defines (a drawn block, extracted)."""
    defined = {name.lower() for name in read_subcircuits(netlist_text)}
    return [ROOT / "spice" / name for name in BLOCKS if Path(name).stem.lower() not in defined]


def without_subcircuit(text, name):
    """A netlist with one subcircuit taken out, so that a SPICE block can stand in for it."""
    kept, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, count = True, count + 1
        elif inside and keyword == ".ends":
            inside = False
        elif not inside:
            kept.append(line)
    if count != 1 or inside:
        raise BenchError(f"the cell netlist holds {count} subcircuits {name}" + (", one not ended" if inside else ""))
    return "\n".join(kept) + "\n"


def netlist_view(name, netlist, blocks):
    """One way of simulating the path: a cell netlist, the SPICE blocks beside it, and what they define."""
    library = read_library(netlist, blocks)
    cells = {cell: flatten(library, cell) for cell in ("dsk_inbuf", "dsk_stage", "dsk_fine", "dsk_outbuf")}
    for cell in ("dsk_handoff", "dsk_path_tap", "dsk_path", "dsk_tree", "dsk_line"):
        if cell not in library:
            raise BenchError(f"no subcircuit {cell}: the bench's cell list or the SPICE blocks lack it")
        cells[cell] = library[cell]
    return {"name": name, "netlist": Path(netlist), "blocks": list(blocks), "library": library, "cells": cells}


def fine_views(folder, netlist):
    """The fine section as the cell netlist gives it (its extraction once drawn) and its schematic."""
    text = Path(netlist).read_text(errors="replace")
    if "dsk_fine" not in read_subcircuits(text):
        raise BenchError("the cell netlist has no dsk_fine: the bench's cell list lacks it")
    schematic = folder / "cells_schematic_fine.spice"
    schematic.write_text(without_subcircuit(text, "dsk_fine"))
    return (netlist_view("netlist", netlist, spice_blocks(text)),
            netlist_view("schematic", schematic, spice_blocks(schematic.read_text())))


def split_element(words):
    """Nets, model and parameters of an element line."""
    kind = words[0][0].lower()
    if kind in "cr":
        return words[1:3], None, words[3:]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]
    raise BenchError(f"element not understood: {' '.join(words)}")


def flatten(library, name):
    """A subcircuit with every project subcircuit inside it expanded, so its transistors can be traced.
    Inner nets and elements take the instance path joined by underscores, and "where" keeps the dotted
    name under which ngspice knows each net."""
    if name not in library:
        raise BenchError(f"no subcircuit {name}: the bench's cell list or the SPICE blocks lack it")
    top = library[name]
    flat = {"name": name, "ports": list(top["ports"]), "devices": [], "lines": [], "where": {}}

    def expand(cell, nets, prefix, path):
        for line in cell["lines"]:
            words = line.split()
            element_nets, model, params = split_element(words)
            mapped = []
            for net in element_nets:
                if net in nets:
                    mapped.append(nets[net])
                else:
                    mapped.append(prefix + net)
                    flat["where"][prefix + net] = ".".join(path + [net])
            if model and model not in library and not re.fullmatch(KIT_MODELS, model.lower()):
                raise BenchError(f"no subcircuit {model} for {words[0]} in {cell['name']}: "
                                 "the bench's cell list or the SPICE blocks lack it")
            if model in library:
                inner = library[model]
                if len(inner["ports"]) != len(mapped):
                    raise BenchError(f"{words[0]} in {cell['name']}: {len(mapped)} nets for {len(inner['ports'])} ports")
                expand(inner, dict(zip(inner["ports"], mapped)), f"{prefix}{words[0]}_", path + [words[0]])
                continue
            element = words[0][0] + prefix + words[0][1:] if prefix else words[0]
            flat["lines"].append(" ".join([element] + mapped + ([model] if model else []) + params))
            if model and re.fullmatch(r"sg13_(lv|hv)_(n|p)mos", model.lower()):
                if len(mapped) != 4:
                    raise BenchError(f"{cell['name']}: transistor line not understood: {line}")
                sizes = dict(param.lower().split("=", 1) for param in params)
                if "w" not in sizes or "l" not in sizes:
                    raise BenchError(f"{cell['name']}: transistor without w and l: {line}")
                flat["devices"].append({"name": element, "drain": mapped[0], "gate": mapped[1],
                                        "source": mapped[2], "bulk": mapped[3], "model": model.lower(),
                                        "w": parse_value(sizes["w"]), "l": parse_value(sizes["l"]),
                                        "m": parse_value(sizes.get("m", "1"))})

    expand(top, {port: port for port in top["ports"]}, "", [])
    return flat


def driver(cell, net):
    """Transistors that drive a net: those on it by drain or source, and those of their stacks."""
    ports = set(cell["ports"])
    gated = {device["gate"] for device in cell["devices"]}
    group, frontier, seen = [], [net], {net}
    while frontier:
        node = frontier.pop()
        for device in cell["devices"]:
            if device in group or node not in (device["drain"], device["source"]):
                continue
            group.append(device)
            other = device["source"] if device["drain"] == node else device["drain"]
            if other not in seen and other not in RAILS and other not in ports and other not in gated:
                seen.add(other)
                frontier.append(other)
    if not group:
        raise BenchError(f"{cell['name']}: nothing drives {net}")
    return group


def gate_path(cell, start, end):
    """Nets from an input to an output through gates, the shortest way."""
    inputs = {}
    for net in {device["drain"] for device in cell["devices"]} | {device["source"] for device in cell["devices"]}:
        if net in RAILS:
            continue
        try:
            group = driver(cell, net)
        except BenchError:
            continue
        inputs[net] = {device["gate"] for device in group} - set(RAILS)
    previous = {start: None}
    frontier = [start]
    while frontier and end not in previous:
        following = []
        for net in frontier:
            for output, gates in sorted(inputs.items()):
                if net in gates and output not in previous:
                    previous[output] = net
                    following.append(output)
        frontier = following
    if end not in previous:
        raise BenchError(f"{cell['name']}: no path through gates from {start} to {end}")
    path = [end]
    while previous[path[-1]] is not None:
        path.append(previous[path[-1]])
    return path[::-1]


def split_input(cell, output, switching, name):
    """A copy of the cell in which the gates under test take their switching input from a new port, probe."""
    group = {device["name"] for device in driver(cell, output)}
    moved = [device["name"] for device in cell["devices"]
             if device["name"] in group and device["gate"] == switching]
    if not moved:
        raise BenchError(f"{cell['name']}: no transistor of the gate driving {output} has its gate on {switching}")
    lines = [f".subckt {name} {' '.join(cell['ports'])} probe"]
    for line in cell["lines"]:
        words = line.split()
        if words[0] in moved:
            words[2] = "probe"
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines), sorted(group)


def instance(name, cell, nets):
    missing = [port for port in cell["ports"] if port not in nets]
    if missing:
        raise BenchError(f"{cell['name']}: no net given for {' '.join(missing)}")
    extra = ["probe"] if "probe" in nets else []
    return f"{name} {' '.join(nets[port] for port in cell['ports'] + extra)} {cell['name']}"


# PATH STRUCTURE

def read_line(library):
    """Stages of the coarse line from its far end to ckd, with the wire loads on every net."""
    line, stage = library.get("dsk_line"), library.get("dsk_stage")
    if line is None or stage is None:
        raise BenchError("no subcircuit dsk_line or dsk_stage")
    stages = {}
    capacitance, taps = {}, {}
    for entry in line["lines"]:
        words = entry.split()
        if words[-1] == "dsk_stage":
            nets = dict(zip(stage["ports"], words[1:-1]))
            stages[nets["chin"]] = {"instance": words[0], "sel": nets["sel"], "chin": nets["chin"],
                                    "chout": nets["chout"]}
        elif words[-1] == "dsk_path_tap":
            taps[words[1]] = taps.get(words[1], 0) + 1
        elif words[0].lower().startswith("c") and words[2] == "VSS":
            capacitance[words[1]] = capacitance.get(words[1], 0.0) + parse_value(words[3])
    far = [stage for stage in stages.values() if stage["chin"] == "VSS"]
    if len(far) != 1:
        raise BenchError(f"dsk_line has {len(far)} stages with the chain input tied low, expected one")
    order = [far[0]]
    while order[-1]["chout"] in stages:
        order.append(stages[order[-1]["chout"]])
    if order[-1]["chout"] != "ckd" or len(order) != len(stages):
        raise BenchError("dsk_line: the stages do not form one chain from the far end to ckd")
    return order, capacitance, taps


def wire_load(library, name, net):
    cell = library.get(name)
    if cell is None:
        raise BenchError(f"no subcircuit {name}")
    return sum(parse_value(entry.split()[3]) for entry in cell["lines"]
               if entry.lower().startswith("c") and entry.split()[1] == net and entry.split()[2] == "VSS")


# FINE SECTION ON BOTH NETLISTS

def device_key(device):
    return (device["model"], device["gate"], tuple(sorted((device["drain"], device["source"]))), device["bulk"],
            round(device["w"] * 1e9), round(device["l"] * 1e9), device["m"])


def match_sources(schematic, drawn, output):
    """Pairs every transistor of the schematic's gate driving output with one of the drawn cell, by model,
    nets and size, since the extraction names its devices otherwise."""
    free = list(driver(drawn, output))
    pairs = []
    for device in driver(schematic, output):
        match = next((other for other in free if device_key(other) == device_key(device)), None)
        if match is None:
            model, gate, channel, _, width, length, _ = device_key(device)
            raise BenchError(f"the netlist's {drawn['name']} has no transistor for {device['name']} of the "
                             f"schematic ({model}, gate {gate}, {' to '.join(channel)}, w {width} nm, l {length} nm)")
        free.remove(match)
        pairs.append((device["name"], match["name"]))
    if free:
        raise BenchError(f"the netlist's {drawn['name']} drives {output} with "
                         f"{' '.join(device['name'] for device in free)}, which the schematic lacks")
    return pairs


def same_gates(kinds, schematic_kinds, schematic_fine, drawn_fine):
    """Checks that both netlists give the same gates, and finds every fine section transistor of the schematic
    in the netlist's dsk_fine."""
    def outline(found):
        return [(kind["name"], kind["cell"], kind["input"], kind["output"], kind["count"]) for kind in found]

    if outline(kinds) != outline(schematic_kinds):
        raise BenchError(f"the gates differ between the netlist and the schematic: {outline(kinds)} against "
                         f"{outline(schematic_kinds)}")
    return {kind["name"]: match_sources(schematic_fine, drawn_fine, kind["output"])
            for kind in kinds if kind["cell"] == "dsk_fine"}


def holds_fine(kind, place):
    return kind["cell"] == "dsk_fine" or any(line.split()[-1] == "dsk_fine" for line in place["loads"])


def net_capacitance(cell, net):
    return sum(parse_value(entry.split()[3]) for entry in cell["lines"]
               if entry[0].lower() == "c" and net in entry.split()[1:3])


# NOISE DECKS

def stage_nets(select, chin, chout, probe=None):
    # The latch is held transparent, so its output simply follows sel.
    nets = {"cki": "0", "ckib": "supply", "sel": select, "chin": chin, "chout": chout,
            "VDD": "supply", "VSS": "0"}
    if probe:
        nets["probe"] = probe
    return nets


def chain_loads(cells, start, loads, count=2):
    """Unselected stages after a chain net, each with the line's tap and wire estimate."""
    stage = cells["dsk_stage"]
    capacitance, taps = loads
    lines, net = [], start
    for index in range(count + 1):
        lines += [f"xtap{index}_{number} {net} supply 0 dsk_path_tap" for number in range(taps)]
        lines.append(f"cwire{index} {net} 0 {capacitance:.4g}")
        if index < count:
            following = f"load{index}"
            lines.append(instance(f"xload{index}", stage, stage_nets("0", net, following)))
            net = following
    return lines


def tree_loads(start):
    # ckout drives the receive tree and the replica tree
    return [f"xtree_rx {start} leaf_rx supply 0 dsk_tree",
            f"xtree_replica {start} leaf_replica supply 0 dsk_tree"]


def fine_nets(cell, ckd, out, probe=None):
    nets = {"ckd": ckd, "tag": "0", "out": out, "VDD": "supply", "VSS": "0"}
    for port in cell["ports"]:
        if re.fullmatch(r"fine\d+", port):
            nets[port] = "supply"
        elif re.fullmatch(r"next\d+", port):
            nets[port] = "0"
    if probe:
        nets["probe"] = probe
    return nets


def fine_loads(cells, start, library):
    """What ckd drives: the fine section, the tag FIFO's read clock, then the output buffer and trees."""
    fine, handoff, outbuf = cells["dsk_fine"], cells["dsk_handoff"], cells["dsk_outbuf"]
    return [
        instance("xfine", fine, fine_nets(fine, start, "fout")),
        instance("xhandoff", handoff, {"cki": "0", "ckib": "supply", "ckd": start, "handoff": "0",
                                       "tagreset": "supply", "tag": "tag_unused", "VDD": "supply", "VSS": "0"}),
        f"cwfout fout 0 {wire_load(library, 'dsk_path', 'fout'):.4g}",
        instance("xout", outbuf, {"in": "fout", "ckout": "ckout", "VDD": "supply", "VSS": "0"}),
        *tree_loads("ckout"),
    ]


def clock_loads(cells, line):
    """Every stage on cki and ckib, one of them selected, with the broadcast wires and the tag FIFO."""
    stage, handoff = cells["dsk_stage"], cells["dsk_handoff"]
    order, capacitance, _ = line
    lines = [f"cwcki cki 0 {capacitance.get('cki', 0.0):.4g}",
             f"cwckib ckib 0 {capacitance.get('ckib', 0.0):.4g}"]
    for index in range(len(order)):
        nets = {"cki": "cki", "ckib": "ckib", "sel": "supply" if index == 0 else "0",
                "chin": "0", "chout": f"c{index}", "VDD": "supply", "VSS": "0"}
        lines.append(instance(f"xstage{index}", stage, nets))
    lines.append(instance("xhandoff", handoff, {"cki": "cki", "ckib": "ckib", "ckd": "0", "handoff": "0",
                                                "tagreset": "supply", "tag": "tag_unused",
                                                "VDD": "supply", "VSS": "0"}))
    return lines


def gate_kinds(cells, line):
    """Every kind of gate along the longest setting: name, cell, input, output, count, context."""
    order = line[0]
    inbuf = gate_path(cells["dsk_inbuf"], "in", "cki")
    entry = gate_path(cells["dsk_stage"], "cki", "chout")
    chain = gate_path(cells["dsk_stage"], "chin", "chout")
    fine = gate_path(cells["dsk_fine"], "ckd", "out")
    outbuf = gate_path(cells["dsk_outbuf"], "in", "ckout")
    if len(entry) != 3 or len(chain) != 3:
        raise BenchError(f"dsk_stage: expected two gates from cki and from chin to chout, found {entry} and {chain}")

    kinds = []
    for index in range(len(inbuf) - 1):
        kinds.append({"name": f"inbuf{index + 1}", "cell": "dsk_inbuf", "input": inbuf[index],
                      "output": inbuf[index + 1], "count": 1, "context": "clock"})
    kinds.append({"name": "entry", "cell": "dsk_stage", "input": entry[0], "output": entry[1],
                  "count": 1, "context": "entry"})
    kinds.append({"name": "entry_out", "cell": "dsk_stage", "input": entry[1], "output": entry[2],
                  "count": 1, "context": "chain"})
    kinds.append({"name": "chain_a", "cell": "dsk_stage", "input": chain[0], "output": chain[1],
                  "count": len(order) - 1, "context": "chain"})
    kinds.append({"name": "chain_b", "cell": "dsk_stage", "input": chain[1], "output": chain[2],
                  "count": len(order) - 2, "context": "chain"})
    kinds.append({"name": "chain_last", "cell": "dsk_stage", "input": chain[1], "output": chain[2],
                  "count": 1, "context": "last"})
    for index in range(len(fine) - 1):
        kinds.append({"name": f"fine{index + 1}", "cell": "dsk_fine", "input": fine[index],
                      "output": fine[index + 1], "count": 1, "context": "fine"})
    for index in range(len(outbuf) - 1):
        kinds.append({"name": f"outbuf{index + 1}", "cell": "dsk_outbuf", "input": outbuf[index],
                      "output": outbuf[index + 1], "count": 1, "context": "outbuf"})
    return kinds


def context(kind, cells, line, library):
    """The gate under test as a copy of its cell, and the loads that it drives on the longest setting."""
    cell = cells[kind["cell"]]
    name = f"{kind['cell']}_{kind['name']}"
    copy, group = split_input(cell, kind["output"], kind["input"], name)
    dut = dict(cell, name=name)
    order, capacitance, taps = line
    interior = order[len(order) // 2]["chout"]
    chain = (capacitance.get(interior, 0.0), taps.get(interior, 0))

    if kind["context"] == "clock":
        dut_line = instance("xdut", dut, {"in": "0", "cki": "cki", "ckib": "ckib", "VDD": "supply", "VSS": "0",
                                          "probe": "probe"})
        loads = clock_loads(cells, line)
    elif kind["context"] in ("entry", "chain"):
        select = "supply" if kind["name"].startswith("entry") else "0"
        dut_line = instance("xdut", dut, stage_nets(select, "0", "chain", "probe"))
        loads = chain_loads(cells, "chain", chain)
    elif kind["context"] == "last":
        ckd_wire = capacitance.get("ckd", 0.0) + wire_load(library, "dsk_path", "ckd")
        dut_line = instance("xdut", dut, stage_nets("0", "0", "ckd", "probe"))
        loads = [f"xtap{number} ckd supply 0 dsk_path_tap" for number in range(taps.get("ckd", 0))]
        loads += [f"cwckd ckd 0 {ckd_wire:.4g}"] + fine_loads(cells, "ckd", library)
    elif kind["context"] == "fine":
        dut_line = instance("xdut", dut, fine_nets(cell, "0", "fout", "probe"))
        loads = [f"cwfout fout 0 {wire_load(library, 'dsk_path', 'fout'):.4g}",
                 instance("xout", cells["dsk_outbuf"], {"in": "fout", "ckout": "ckout",
                                                        "VDD": "supply", "VSS": "0"}),
                 *tree_loads("ckout")]
    elif kind["context"] == "outbuf":
        dut_line = instance("xdut", dut, {"in": "0", "ckout": "ckout", "VDD": "supply", "VSS": "0",
                                          "probe": "probe"})
        loads = tree_loads("ckout")
    else:
        raise BenchError(f"unknown context {kind['context']}")

    if kind["output"] in cell["ports"]:
        ports = dut_line.split()[1:-1]
        node = ports[cell["ports"].index(kind["output"])]
    else:
        node = f"xdut.{kind['output']}"
    return {"copy": copy, "group": group, "dut": dut_line, "loads": loads, "node": node}


def deck_head(title, kind, place, view):
    return [
        f"* {title} of {kind['name']}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {view['netlist']}",
        *[f".include {block}" for block in view["blocks"]],
        place["copy"],
        "",
        "vsupply supply 0 {vdd}",
    ]


def bias_deck(kind, place, vdd, view):
    # Every load is a gate or a capacitor, so the switching point is found without them, where it is cheap.
    # The noise deck takes it as it is, because .noise finds its own operating point.
    node = place["node"]
    return "\n".join(deck_head("switching point", kind, place, view) + [
        "vprobe probe 0 dc 0",
        place["dut"],
        "",
        ".control",
        "set num_threads=1",
        f"dc vprobe 0 {vdd:.4g} {COARSE_STEP:.3g}",
        f"meas dc coarse when v({node})=v(probe)",
        f"let low = coarse - {COARSE_STEP:.3g}",
        f"let high = coarse + {COARSE_STEP:.3g}",
        f"dc vprobe $&low $&high {FINE_STEP:.3g}",
        f"meas dc switching when v({node})=v(probe)",
        "alter vprobe dc = $&switching",
        "op",
        f"print v(probe) v({node})",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def noise_deck(kind, place, switching, view):
    node = place["node"]
    return "\n".join(deck_head("noise at the switching point", kind, place, view) + [
        f"vprobe probe 0 dc {switching:.7g} ac 1",
        place["dut"],
        *place["loads"],
        "",
        ".control",
        "set num_threads=1",
        f"noise v({node}) vprobe dec {POINTS_PER_DECADE} {FIRST_FREQUENCY:.4g} {LAST_FREQUENCY:.4g} 1",
        "print all",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_switching(text, node):
    """The switching point of the bias search, checked at its operating point."""
    found = re.findall(r"^switching\s+=\s+(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the bias search printed {len(found)} switching points")
    values = printed_values(text)
    for name in ("v(probe)", f"v({node.lower()})"):
        if name not in values:
            raise MeasureError(f"the bias search printed no {name}")
    bias_in, bias_out = values["v(probe)"][-1], values[f"v({node.lower()})"][-1]
    if abs(bias_out - bias_in) > BIAS_TOLERANCE:
        raise MeasureError(f"not at the switching point: input {bias_in:.4f} V, output {bias_out:.4f} V")
    return bias_in


# SLOPE TRANSIENT

def placed(path, cell):
    """Instance name and port-to-net map of a cell placed in dsk_path."""
    for entry in path["lines"]:
        words = entry.split()
        if words[-1] == cell["name"]:
            if len(words) != len(cell["ports"]) + 2:
                raise BenchError(f"dsk_path: {words[0]} has {len(words) - 2} nets, {cell['name']} {len(cell['ports'])} ports")
            return words[0], dict(zip(cell["ports"], words[1:-1]))
    raise BenchError(f"dsk_path has no {cell['name']}")


def path_nodes(cells, line, path, line_cell, entry_stage):
    """Path nodes of the slope transient in order from cki to ckout, each with its gate kind."""
    order = line[0]

    def top(net):
        # a port of dsk_path keeps the name of the net outside it
        return net if net in path["ports"] else f"xpath.{net}"

    def inside(cell_name, net):
        name, ports = placed(path, cells[cell_name])
        return top(ports[net]) if net in ports else f"xpath.{name}.{cells[cell_name]['where'][net]}"

    entry = gate_path(cells["dsk_stage"], "cki", "chout")
    chain = gate_path(cells["dsk_stage"], "chin", "chout")
    inbuf = gate_path(cells["dsk_inbuf"], "in", "cki")
    fine = gate_path(cells["dsk_fine"], "ckd", "out")
    outbuf = gate_path(cells["dsk_outbuf"], "in", "ckout")
    line_name, _ = placed(path, line_cell)

    def chain_net(net):
        return top("ckd") if net == "ckd" else f"xpath.{line_name}.{net}"

    nodes = [(f"inbuf{index}", inside("dsk_inbuf", net)) for index, net in enumerate(inbuf[1:], 1)]
    start = len(order) - 1 - entry_stage
    if start < 0:
        raise BenchError(f"the line has no stage {entry_stage}")
    first = order[start]
    inner = cells["dsk_stage"]["where"]
    nodes.append(("entry", f"xpath.{line_name}.{first['instance']}.{inner[entry[1]]}"))
    nodes.append(("entry_out", chain_net(first["chout"])))
    for stage in order[start + 1:]:
        last = stage["chout"] == "ckd"
        nodes.append(("chain_a", f"xpath.{line_name}.{stage['instance']}.{inner[chain[1]]}"))
        nodes.append(("chain_last" if last else "chain_b", chain_net(stage["chout"])))
    nodes += [(f"fine{index}", inside("dsk_fine", net)) for index, net in enumerate(fine[1:], 1)]
    nodes += [(f"outbuf{index}", inside("dsk_outbuf", net)) for index, net in enumerate(outbuf[1:], 1)]
    return nodes, first["sel"]


def path_deck(path, nodes, select, vdd, view, data):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    fixed = {"ckin": "ckin", "cki": "cki", "ckout": "ckout", "handoff": "0", "tagreset": "supply",
             "VDD": "supply", "VSS": "0", select: "supply"}
    nets = []
    for port in path["ports"]:
        if port in fixed:
            nets.append(fixed[port])
        elif re.fullmatch(r"(sel|next)\d+", port):
            nets.append("0")
        elif re.fullmatch(r"fine\d+", port):
            nets.append("supply")
        else:
            raise BenchError(f"dsk_path: no level for port {port}")
    saved = ["ckin", "xpath.tag"] + [node for _, node in nodes]
    return "\n".join([
        "* slope transient of the delay path, fine code 16",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {view['netlist']}",
        f".include {pdk}{STDCELLS}",
        *[f".include {block}" for block in view["blocks"]],
        "",
        "vsupply supply 0 {vdd}",
        f"vclock clock 0 pulse(0 {{vdd}} 0.1n {EDGE:.3g} {EDGE:.3g} {PULSE_WIDTH:.3g} 1)",
        "xdriver ckin clock supply 0 sg13g2_buf_8",
        "* the tag FIFO is held in reset, so the fine section takes the fine code",
        "xpath " + " ".join(nets) + " dsk_path",
        *tree_loads("ckout"),
        "",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        "* stop once ckout has risen and fallen again",
        f"stop when v(ckout) > {0.9 * vdd:.4g}",
        f"tran 1p {STOP_LIMIT:.4g} 0 {STEP_MAX}",
        "delete all",
        f"stop when v(ckout) < {0.1 * vdd:.4g}",
        "resume",
        f"wrdata {data} " + " ".join(f"v({node})" for node in saved),
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# MEASUREMENT

def printed_values(text):
    values = {}
    for line in text.splitlines():
        found = re.match(r"^(\S+)\s+=\s+(\S+)\s*$", line.strip())
        if found:
            try:
                number = float(found.group(2))
            except ValueError:
                continue
            values.setdefault(found.group(1).lower(), []).append(number)
    return values


def read_noise_log(text, instance_name, devices):
    """Integrated output noise of the gate under test, in V rms by category."""
    values = printed_values(text)
    if "onoise_total" not in values:
        raise MeasureError("noise log has no onoise_total")

    power = {category: 0.0 for category in CATEGORIES}
    found_devices = set()
    prefix = f"onoise_total_n.{instance_name.lower()}."
    for name, numbers in values.items():
        if not name.startswith(prefix):
            continue
        rest = name[len(prefix):]
        device, _, source = rest.partition(".")
        if device not in {item.lower() for item in devices}:
            continue
        parts = re.fullmatch(r"(.*?mos)(?:_(\w+))?", source)
        if not parts or parts.group(2) is None:
            continue
        suffix = parts.group(2)
        # PSP names two flicker sources alike, so every value printed under a name is summed.
        if suffix not in SOURCES:
            raise MeasureError(f"unknown noise source {name}")
        found_devices.add(device)
        for number in numbers:
            if not np.isfinite(number) or number < 0:
                raise MeasureError(f"noise of {name} is {number}")
            power[SOURCES[suffix]] += number ** 2
    missing = {item.lower() for item in devices} - found_devices
    if missing:
        raise MeasureError(f"no noise printed for {' '.join(sorted(missing))}")
    return {"sigma": {category: np.sqrt(value) for category, value in power.items()},
            "total": values["onoise_total"][-1]}


def edge_slopes(t, v, level, vdd, count=2):
    """Slope in V/s at the first crossings of a level, with the sign of each edge."""
    window = SLOPE_WINDOW * vdd
    rises = crossings(t, v, level, "rise") if np.any(v < level) and np.any(v > level) else np.array([])
    falls = crossings(t, v, level, "fall") if np.any(v < level) and np.any(v > level) else np.array([])
    edges = sorted([(time, "rise") for time in rises] + [(time, "fall") for time in falls])
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} crossings of {level:.4g} V, expected {count}")
    slopes = []
    for time, edge in edges[:count]:
        low, high = level - window, level + window
        before = crossings(t, v, low if edge == "rise" else high, edge)
        after = crossings(t, v, high if edge == "rise" else low, edge)
        start = before[before <= time]
        end = after[after >= time]
        if start.size == 0 or end.size == 0 or end[0] <= start[-1]:
            raise MeasureError(f"the {edge} edge at {time:.6g} s does not pass {low:.4g} to {high:.4g} V")
        rate = 2 * window / (end[0] - start[-1])
        slopes.append(rate if edge == "rise" else -rate)
    return slopes


def jitter(gates):
    """Random jitter of a path in s rms, from gates given as (kind, count, sigma by category, slope)."""
    by_kind, by_category = {}, {category: 0.0 for category in CATEGORIES}
    for kind, count, sigma, slope in gates:
        if count < 0 or slope == 0 or not np.isfinite(slope):
            raise MeasureError(f"{kind}: count {count}, slope {slope}")
        for category, value in sigma.items():
            power = count * (value / abs(slope)) ** 2
            by_kind[kind] = by_kind.get(kind, 0.0) + power
            by_category[category] += power
    if not by_kind:
        raise MeasureError("no gates")
    total = np.sqrt(sum(by_kind.values()))
    return total, {kind: np.sqrt(value) for kind, value in by_kind.items()}, \
        {category: np.sqrt(value) for category, value in by_category.items()}


# RUNS

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "cpu.csv", "a") as table:
        table.write(f"{name},{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}\n")
    output = (folder / f"{name}.log").read_text(errors="replace")
    for pattern in (r"^\s*Error", r"^\s*ERROR", r"Timestep too small", r"simulation\(s\) aborted",
                    r"failed", r"no such vector"):
        found = re.search(pattern, output, re.MULTILINE)
        if found:
            raise BenchError(f"ngspice failed in {name}: {output[found.start():found.start() + 200]!r}")
    if process.returncode:
        raise BenchError(f"ngspice exited with {process.returncode} in {name}")
    return output


def measure_view(view, kinds, vdd, folder, entry, measured=None):
    """Noise of every gate kind and the slopes of one transient, on one netlist view. Gate kinds whose
    decks hold no dsk_fine take their noise from measured, which comes from the other view."""
    cells, library, line = view["cells"], view["library"], read_line(view["library"])
    prefix = "" if measured is None else f"{view['name']}_"

    # NOISE AT THE SWITCHING POINTS
    for kind in kinds:
        place = context(kind, cells, line, library)
        if measured is not None and not holds_fine(kind, place):
            kind.update({key: measured[kind["name"]][key] for key in ("switching", "sigma", "total")})
            continue
        kind["switching"] = read_switching(run(folder, f"{prefix}bias_{kind['name']}",
                                               bias_deck(kind, place, vdd, view)), place["node"])
        log = run(folder, f"{prefix}noise_{kind['name']}", noise_deck(kind, place, kind["switching"], view))
        kind.update(read_noise_log(log, "xdut", place["group"]))

    # EDGE SLOPES
    path = cells["dsk_path"]
    nodes, select = path_nodes(cells, line, path, cells["dsk_line"], entry)
    run(folder, f"{prefix}path", path_deck(path, nodes, select, vdd, view, f"{prefix}path.txt"))
    waves = read_wrdata(folder / f"{prefix}path.txt", ["v(xpath.tag)"] + [f"v({node})" for _, node in nodes])
    if np.max(waves["v(xpath.tag)"]) > 0.3 * vdd:
        raise MeasureError("the tag rose during the slope transient, so the fine code was not the one set")
    bias = {kind["name"]: kind["switching"] for kind in kinds}
    slopes = {}
    for kind, node in nodes:
        slopes.setdefault(kind, []).append(edge_slopes(waves["time"], waves[f"v({node})"], bias[kind], vdd))
    final = slopes[nodes[-1][0]][-1]
    if final[0] <= 0:
        raise MeasureError("ckout fell first, so the path inverts")
    return path_jitter(kinds, slopes)


def path_jitter(kinds, slopes):
    """Jitter of the whole path for each output edge, from the mean slope of every gate kind."""
    # The short transient sees each chain kind at a few stages. Their mean slope stands for every stage of the
    # longest setting, since the stages and their loads are alike.
    results = {}
    for edge, column in (("rise", 0), ("fall", 1)):
        gates = []
        for kind in kinds:
            if kind["name"] not in slopes:
                raise MeasureError(f"the slope transient has no node of {kind['name']}")
            slope = float(np.mean([abs(pair[column]) for pair in slopes[kind["name"]]]))
            kind[f"slope_{edge}"] = slope
            gates.append((kind["name"], kind["count"], kind["sigma"], slope))
        results[edge] = jitter(gates)
    worst = max(results, key=lambda edge: results[edge][0])
    return {"edge": worst, "results": results}


def write_tables(folder, suffix, kinds, found):
    worst = found["edge"]
    total, by_kind, by_category = found["results"][worst]
    with open(folder / f"jitter{suffix}.csv", "w") as table:
        table.write("kind,count,switching_v," + ",".join(f"{category}_mv" for category in CATEGORIES)
                    + ",slope_rise_v_per_ns,slope_fall_v_per_ns,"
                    + ",".join(f"{category}_ps" for category in CATEGORIES) + ",jitter_ps\n")
        for kind in kinds:
            parts = [np.sqrt(kind["count"]) * kind["sigma"][category] / kind[f"slope_{worst}"] * 1e12
                     for category in CATEGORIES]
            table.write(f"{kind['name']},{kind['count']},{kind['switching']:.4f},"
                        + ",".join(f"{kind['sigma'][category] * 1e3:.5f}" for category in CATEGORIES)
                        + f",{kind['slope_rise'] * 1e-9:.4f},{kind['slope_fall'] * 1e-9:.4f},"
                        + ",".join(f"{part:.5f}" for part in parts)
                        + f",{by_kind[kind['name']] * 1e12:.5f}\n")
    with open(folder / f"summary{suffix}.csv", "w") as table:
        table.write("edge,rj_rms_ps," + ",".join(f"{category}_ps" for category in CATEGORIES) + "\n")
        table.write(f"{worst},{total * 1e12:.5f},"
                    + ",".join(f"{by_category[category] * 1e12:.5f}" for category in CATEGORIES) + "\n")


def print_figures(kinds, found, compared=None):
    """The path's figures, each followed by the same figure with the schematic fine section when it was run."""
    views = [("", found)] + ([("_schematic", compared)] if compared else [])

    def both(stem, pick):
        for suffix, view in views:
            print_figure(f"{stem}{suffix}_ps", pick(view) * 1e12)

    both("rj_rms", lambda view: view["results"][view["edge"]][0])
    both("rj_rise", lambda view: view["results"]["rise"][0])
    both("rj_fall", lambda view: view["results"]["fall"][0])
    for category in CATEGORIES:
        both(f"rj_{category}", lambda view: view["results"][view["edge"]][2][category])
    for kind in kinds:
        both(f"rj_{kind['name']}", lambda view: view["results"][view["edge"]][1][kind["name"]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--entry", type=int, default=SHORT_ENTRY,
                        help="entry stage of the slope transient, counted from the line's output")
    parser.add_argument("--compare", default="",
                        help="corners, as ss,tt, at which the schematic fine section is run beside the netlist's")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    compare = corner in [name.strip() for name in arguments.compare.split(",") if name.strip()]
    for name in ("cpu.csv", "jitter_schematic.csv", "summary_schematic.csv"):
        (folder / name).unlink(missing_ok=True)
    drawn, schematic = fine_views(folder, os.environ["SIGNOFF_NETLIST"])
    kinds = gate_kinds(drawn["cells"], read_line(drawn["library"]))
    schematic_kinds = gate_kinds(schematic["cells"], read_line(schematic["library"]))
    pairs = same_gates(kinds, schematic_kinds, schematic["cells"]["dsk_fine"], drawn["cells"]["dsk_fine"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    found = measure_view(drawn, kinds, vdd, folder, arguments.entry)
    write_tables(folder, "", kinds, found)
    compared = None
    if compare:
        measured = {kind["name"]: kind for kind in kinds}
        compared = measure_view(schematic, schematic_kinds, vdd, folder, arguments.entry, measured)
        write_tables(folder, "_schematic", schematic_kinds, compared)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    fine = drawn["cells"]["dsk_fine"]
    print(f"Estimate: .noise at each gate's switching point, integrated from {FIRST_FREQUENCY:.0e} to "
          f"{LAST_FREQUENCY:.0e} Hz, over the edge slope, summed in quadrature over "
          f"{sum(kind['count'] for kind in kinds)} gates. ngspice has no periodic noise analysis.")
    print(f"dsk_fine from the cell netlist: {len(fine['devices'])} transistors, "
          f"{sum(1 for entry in fine['lines'] if entry[0].lower() == 'c')} capacitors. Every other block from "
          "its schematic.")
    for kind, matched in pairs.items():
        print(f"{kind} on the cell netlist: " + ", ".join(f"{mine} as {theirs}" for theirs, mine in matched))
    if compare:
        print("The _schematic figures rerun the gates whose decks hold dsk_fine, and the slope transient, "
              "with spice/dsk_fine.sp.")
    else:
        print(f"The schematic fine section is not run at {corner}.")
    print(f"Worse output edge: {found['edge']}" + (f", {compared['edge']} with the schematic" if compare else ""))
    print_figures(kinds, found, compared)
    print_figure("fine_n1_wire_ff", net_capacitance(fine, "n1") * 1e15)
    print_figure("fine_n2_wire_ff", net_capacitance(fine, "n2") * 1e15)
    print_figure("gates", sum(kind["count"] for kind in kinds))
    print_figure("cpu_s", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
