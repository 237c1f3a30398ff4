import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {path.stem for path in (ROOT / "cells").glob("*.sch")}


def spice_blocks():
    """Subcircuit name to the names it instantiates, for every block of spice/."""
    blocks = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        text = re.sub(r"\n\+", " ", path.read_text())
        current = None
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = blocks.setdefault(words[1], set())
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                current.add(words[-1])
    return blocks


def instance_count(block, cell):
    text = (ROOT / "spice" / f"{block}.sp").read_text()
    return len(re.findall(rf"^x\S+ .* {cell}\b", text, re.M))


def leaves_under(name, blocks):
    if name in LEAVES:
        return {name}
    found = set()
    for child in blocks.get(name, ()):
        found |= leaves_under(child, blocks)
    return found


def listed_cells(config):
    names = set(config.get("library", {}).get("cells", []))
    names |= {cell["name"] for cell in config.get("cell", []) if "schematic" not in cell}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        names |= {cells} if isinstance(cells, str) else set(cells)
    return names


def configurations():
    return {path.name: tomllib.loads(path.read_text()) for path in sorted((ROOT / "signoff").glob("*.toml"))}


# LEAVES AND BLOCKS

def test_no_name_is_both_a_leaf_and_a_spice_block():
    assert LEAVES & set(spice_blocks()) == set()


def test_every_instance_in_a_block_is_defined():
    blocks = spice_blocks()
    known = LEAVES | set(blocks)
    missing = {(name, child) for name, children in blocks.items() for child in children if child not in known}
    assert missing == set()


def test_retime_is_two_flops_behind_one_clock_pair():
    assert spice_blocks()["dsk_retime"] == {"dsk_clock_inv", "dsk_retime_flop"}
    assert instance_count("dsk_retime", "dsk_retime_flop") == 2
    assert instance_count("dsk_retime", "dsk_clock_inv") == 2


def test_tdc_pick_is_four_bits_behind_one_select_inverter():
    assert spice_blocks()["dsk_tdc_pick"] == {"dsk_tdc_inv", "dsk_tdc_pick_bit"}
    assert instance_count("dsk_tdc_pick", "dsk_tdc_pick_bit") == 4
    assert instance_count("dsk_tdc_pick", "dsk_tdc_inv") == 1


# CELL LISTS

def drawn_blocks():
    """Blocks above the leaves that a configuration lists as a cell of its own, with their SPICE schematic."""
    return {cell["name"] for config in configurations().values() for cell in config.get("cell", [])
            if cell.get("schematic", "").startswith("spice/")}


def test_listed_cells_are_leaves_or_drawn_blocks():
    assert drawn_blocks() == {"dsk_fine"}
    for name, config in configurations().items():
        assert listed_cells(config) - LEAVES - drawn_blocks() == set(), name


def test_every_leaf_is_listed():
    listed = set().union(*(listed_cells(config) for config in configurations().values()))
    assert LEAVES - listed == set()


def test_loop_bench_lists_every_leaf_of_the_core():
    blocks = spice_blocks()
    loop = next(bench for bench in configurations()["loop.toml"]["bench"] if bench["name"] == "loop")
    assert leaves_under("dsk_core", blocks) - set(loop["cell"]) == set()
