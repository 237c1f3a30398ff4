import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import draw


OLD = """** sch_path: old
.subckt cell a y VDD VSS
*.PININFO a:I y:O VDD:B VSS:B
XMP1 mid a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 mid a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 y mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


def test_equal_netlists_and_renamed_inner_nets_pass():
    assert draw.equivalent(OLD, OLD) is None
    assert draw.equivalent(OLD, OLD.replace("mid", "net1")) is None


@pytest.mark.parametrize("old, new", [
    ("XMP2 y mid", "XMP2 y a"),                       # inner net joined to a port
    (".subckt cell a y VDD VSS", ".subckt cell y a VDD VSS"),
    ("w=0.6u", "w=1.2u"),
    ("XMN2 y mid VSS VSS sg13_lv_nmos", "XMN2 y mid VSS VSS sg13_lv_pmos"),
    ("XMN1 mid a VSS", "XMN1 net9 a VSS"),          # one inner net split in two
    ("XMN2 y mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n", ""),
])
def test_changed_netlists_fail(old, new):
    changed = OLD.replace(old, new)
    assert changed != OLD
    assert draw.equivalent(OLD, changed) is not None


def test_every_drawn_cell_keeps_its_table():
    table = draw.read_table(draw.TABLE)
    for name, cell in table.items():
        text = (Path(draw.CELLS_DIR) / f"{name}.sch").read_text()
        assert draw.GENERATED in text
        for device in cell["devices"]:
            assert f"name={device['name']}\n" in text
