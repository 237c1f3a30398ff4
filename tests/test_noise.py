import numpy as np
import pytest

import noise
from measure import MeasureError


NAND_CELL = """
.subckt gate a b y VDD VSS
XMPA yb a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB yb b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNA yb a n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNB n1 b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPY y yb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
+ 
XMNY y yb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
cw yb VSS 1f
.ends
"""

HIERARCHY = """
.subckt inv a y VDD VSS
XMP y a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN y a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt pair in out VDD VSS
x1 in mid VDD VSS inv
x2 mid out VDD VSS inv
cmid mid VSS 2f
.ends
"""


def noise_log(devices):
    lines = ["Circuit: * noise", "No. of Data Rows : 71", "inoise_total = 1.0e-03", "onoise_total = 9.9e-03"]
    for device, sources in devices.items():
        model = "nsg13_lv_pmos" if device.startswith("xmp") else "nsg13_lv_nmos"
        lines.append(f"onoise_total_n.xdut.{device}.{model} = 1.2345e-03")
        for source, value in sources:
            lines.append(f"onoise_total_n.xdut.{device}.{model}_{source} = {value:.10e}")
            lines.append(f"inoise_total_n.xdut.{device}.{model}_{source} = {value * 7:.10e}")
    return "\n".join(lines) + "\n"


def bias_log(bias_in=0.55, bias_out=0.551, points=1):
    lines = ["coarse              =  5.600000e-01"]
    lines += [f"switching           =  {bias_in:.6e}"] * points
    lines += [f"v(probe) = {bias_in:.10e}", f"v(xdut.yb) = {bias_out:.10e}"]
    return "\n".join(lines) + "\n"


# NOISE LOG

def test_noise_log_sums_power_by_category():
    log = noise_log({
        "xmpa": [("flicker", 0.0), ("flicker", 3e-3), ("idid", 4e-3), ("igig", 0.0), ("rgate", 0.0)],
        "xmna": [("flicker", 4e-3), ("idid", 3e-3), ("ibd", 1e-6)],
        "xmpy": [("flicker", 50e-3), ("idid", 50e-3)],
    })
    found = noise.read_noise_log(log, "xdut", ["XMPA", "XMNA"])
    assert found["sigma"]["thermal"] == pytest.approx(5e-3, rel=1e-9)
    assert found["sigma"]["flicker"] == pytest.approx(5e-3, rel=1e-9)
    assert found["sigma"]["shot"] == pytest.approx(1e-6, rel=1e-9)


def test_switching_point_is_read_once_and_checked():
    assert noise.read_switching(bias_log(), "xdut.yb") == pytest.approx(0.55)
    with pytest.raises(MeasureError, match="switching point"):
        noise.read_switching(bias_log(bias_in=0.55, bias_out=0.60), "xdut.yb")
    with pytest.raises(MeasureError, match="switching point"):
        noise.read_switching(bias_log(bias_in=0.60, bias_out=0.55), "xdut.yb")
    with pytest.raises(MeasureError):
        noise.read_switching(bias_log(points=0), "xdut.yb")
    with pytest.raises(MeasureError):
        noise.read_switching(bias_log(points=2), "xdut.yb")
    with pytest.raises(MeasureError):
        noise.read_switching(bias_log().replace("v(xdut.yb)", "v(xdut.a)"), "xdut.yb")


def test_noise_log_refuses_a_missing_device():
    log = noise_log({"xmpa": [("idid", 1e-3)]})
    with pytest.raises(MeasureError, match="xmna"):
        noise.read_noise_log(log, "xdut", ["XMPA", "XMNA"])


def test_noise_log_refuses_an_unknown_source():
    log = noise_log({"xmpa": [("idid", 1e-3), ("burst", 1e-3)]})
    with pytest.raises(MeasureError, match="unknown noise source"):
        noise.read_noise_log(log, "xdut", ["XMPA"])


@pytest.mark.parametrize("text", ["", "inoise_total = 1e-3\n", "ngspice aborted\n",
                                  "onoise_total = 1e-3\nonoise_total_n.xdut.xmpa.nsg13_lv_pmos = 1e-3\n"])
def test_noise_log_refuses_an_empty_or_cut_log(text):
    with pytest.raises(MeasureError):
        noise.read_noise_log(text, "xdut", ["XMPA"])


# EDGE SLOPES

def ramp_wave(first_rate, second_rate, vdd=1.2, step=1e-12):
    """Rise at first_rate from 1 ns, then fall at second_rate from 3 ns, in V/s."""
    t = np.arange(0, 5e-9, step)
    v = np.clip((t - 1e-9) * first_rate, 0, vdd) - np.clip((t - 3e-9) * second_rate, 0, vdd)
    return t, v


def test_slopes_of_a_rise_and_a_fall():
    t, v = ramp_wave(10e9, 5e9)
    rise, fall = noise.edge_slopes(t, v, 0.6, 1.2)
    assert rise == pytest.approx(10e9, rel=1e-3)
    assert fall == pytest.approx(-5e9, rel=1e-3)


def test_slopes_keep_the_order_of_the_edges():
    t, v = ramp_wave(10e9, 5e9)
    first, second = noise.edge_slopes(t, 1.2 - v, 0.6, 1.2)
    assert first == pytest.approx(-10e9, rel=1e-3)
    assert second == pytest.approx(5e9, rel=1e-3)


def test_slopes_refuse_a_wave_without_two_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        noise.edge_slopes(t, np.zeros_like(t), 0.6, 1.2)
    t, v = ramp_wave(10e9, 5e9)
    with pytest.raises(MeasureError):
        noise.edge_slopes(t[t < 2e-9], v[t < 2e-9], 0.6, 1.2)


# SUM OVER THE PATH

def test_jitter_sums_gates_in_quadrature():
    gates = [("chain", 4, {"thermal": 2e-3, "flicker": 0.0}, 10e9),
             ("out", 1, {"thermal": 0.0, "flicker": 3e-3}, -10e9)]
    total, by_kind, by_category = noise.jitter(gates)
    assert total == pytest.approx(0.5e-12, rel=1e-9)
    assert by_kind["chain"] == pytest.approx(0.4e-12, rel=1e-9)
    assert by_kind["out"] == pytest.approx(0.3e-12, rel=1e-9)
    assert by_category["thermal"] == pytest.approx(0.4e-12, rel=1e-9)
    assert noise.jitter(gates[::-1])[0] == pytest.approx(total, rel=1e-12)


def test_jitter_refuses_a_flat_edge():
    with pytest.raises(MeasureError):
        noise.jitter([("chain", 1, {"thermal": 1e-3}, 0.0)])
    with pytest.raises(MeasureError):
        noise.jitter([])


# NETLIST TRACING

def test_gate_path_and_split_copy():
    cell = noise.flatten(noise.read_subcircuits(NAND_CELL), "gate")
    assert noise.gate_path(cell, "a", "y") == ["a", "yb", "y"]
    copy, group = noise.split_input(cell, "yb", "b", "gate_copy")
    assert group == ["XMNA", "XMNB", "XMPA", "XMPB"]
    assert ".subckt gate_copy a b y VDD VSS probe" in copy
    assert "XMPB yb probe VDD VDD" in copy and "XMNB n1 probe VSS VSS" in copy
    assert "XMPA yb a VDD VDD" in copy and "cw yb VSS 1f" in copy


def test_flatten_keeps_names_that_ngspice_knows():
    cell = noise.flatten(noise.read_subcircuits(HIERARCHY), "pair")
    assert sorted(device["name"] for device in cell["devices"]) == ["Xx1_MN", "Xx1_MP", "Xx2_MN", "Xx2_MP"]
    assert cell["where"]["mid"] == "mid"
    assert noise.gate_path(cell, "in", "out") == ["in", "mid", "out"]
    assert "cmid mid VSS 2f" in cell["lines"]


def test_flatten_refuses_a_missing_cell():
    with pytest.raises(noise.BenchError):
        noise.flatten(noise.read_subcircuits(HIERARCHY), "dsk_fine")


@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("64f", 64e-15), ("13.33f", 13.33e-15),
                                         ("2.5meg", 2.5e6), ("4e-15", 4e-15)])
def test_spice_values(text, value):
    assert noise.parse_value(text) == pytest.approx(value)


def test_spice_value_refuses_garbage():
    with pytest.raises(noise.BenchError):
        noise.parse_value("{cw}")


def test_flatten_refuses_an_unknown_subcircuit():
    library = noise.read_subcircuits(HIERARCHY.replace("x2 mid out VDD VSS inv", "x2 mid out VDD VSS inv_lost"))
    with pytest.raises(noise.BenchError, match="inv_lost"):
        noise.flatten(library, "pair")


# FINE SECTION ON BOTH NETLISTS

FINE_SCHEMATIC = """
.subckt fine_inv in out VDD VSS
XMP out in VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN out in VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
.subckt dsk_fine ckd out VDD VSS
x1a ckd n1 VDD VSS fine_inv
x1b ckd n1 VDD VSS fine_inv
x2 n1 out VDD VSS fine_inv
XMA sb n1 sb VSS sg13_lv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
"""

# Drawn pairs as an extraction gives them: other names, drain and source swapped, wiring on the nets.
FINE_EXTRACTED = """
* dsk_fine, extracted
.subckt dsk_fine ckd out VDD VSS
X0 VSS ckd n1 VSS sg13_lv_nmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X1 n1 ckd VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u pre_layout=0
X2 VDD ckd n1 VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X3 n1 ckd VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X4 out n1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u pre_layout=0
X5 VSS n1 out VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X6 sb n1 sb VSS sg13_lv_nmos w=0.5u l=0.45u pre_layout=0
Cw0 n1 VSS 9.0e-15
Cw1 out n1 3.0e-15
Cw2 VSS n1 2.0f
Cw3 out VSS 4.0e-15
.ends dsk_fine
"""


def fine_cells(extracted=FINE_EXTRACTED):
    schematic = noise.flatten(noise.read_subcircuits(FINE_SCHEMATIC), "dsk_fine")
    drawn = noise.flatten(noise.read_subcircuits(FINE_SCHEMATIC + extracted), "dsk_fine")
    return schematic, drawn


def test_drawn_pairs_are_found_by_nets_and_size():
    schematic, drawn = fine_cells()
    assert sorted(noise.match_sources(schematic, drawn, "n1")) == [
        ("Xx1a_MN", "X0"), ("Xx1a_MP", "X2"), ("Xx1b_MN", "X1"), ("Xx1b_MP", "X3")]
    assert sorted(noise.match_sources(schematic, drawn, "out")) == [("Xx2_MN", "X5"), ("Xx2_MP", "X4")]


@pytest.mark.parametrize("change, named", [
    (("X3 n1 ckd VDD VDD sg13_lv_pmos", "X3 n1 ckd nx VDD sg13_lv_pmos"), "Xx1b_MP"),
    (("X1 n1 ckd VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u", "X1 n1 ckd VSS VSS sg13_lv_nmos "
      "ad=0.136p pd=1.48u as=76f ps=0.78u w=0.8u"), "Xx1b_MN"),
    (("X0 VSS ckd n1 VSS sg13_lv_nmos", "X0 VSS ckd n1 VSS sg13_lv_pmos"), "Xx1[ab]_MN"),
    (("X5 VSS n1 out VSS", "X5 VSS n1 VSS VSS"), "Xx2_MN"),
])
def test_a_missing_or_changed_transistor_fails(change, named):
    schematic, drawn = fine_cells(FINE_EXTRACTED.replace(*change))
    output = "out" if named.startswith("Xx2") else "n1"
    with pytest.raises(noise.BenchError, match=named):
        noise.match_sources(schematic, drawn, output)


def test_an_extra_transistor_on_the_output_fails():
    extra = FINE_EXTRACTED.replace("Cw0", "X7 n1 ckd VDD VDD sg13_lv_pmos w=0.8u l=0.13u\nCw0")
    schematic, drawn = fine_cells(extra)
    with pytest.raises(noise.BenchError, match="X7"):
        noise.match_sources(schematic, drawn, "n1")


def test_a_transistor_without_size_fails():
    with pytest.raises(noise.BenchError, match="w and l"):
        fine_cells(FINE_EXTRACTED.replace(" w=0.8u l=0.13u pre_layout=0\nX5", " pre_layout=0\nX5"))


def test_wiring_on_a_net_counts_every_capacitor_once():
    _, drawn = fine_cells()
    assert noise.net_capacitance(drawn, "n1") == pytest.approx(14e-15, rel=1e-9)
    assert noise.net_capacitance(drawn, "out") == pytest.approx(7e-15, rel=1e-9)
    schematic, _ = fine_cells()
    assert noise.net_capacitance(schematic, "n1") == 0
    _, garbled = fine_cells(FINE_EXTRACTED.replace("9.0e-15", "{cw}"))
    with pytest.raises(noise.BenchError):
        noise.net_capacitance(garbled, "n1")


def test_gates_must_agree_between_the_netlists():
    schematic, drawn = fine_cells()
    kinds = [{"name": "fine1", "cell": "dsk_fine", "input": "ckd", "output": "n1", "count": 1},
             {"name": "fine2", "cell": "dsk_fine", "input": "n1", "output": "out", "count": 1}]
    pairs = noise.same_gates(kinds, [dict(kind) for kind in kinds], schematic, drawn)
    assert sorted(pairs) == ["fine1", "fine2"] and len(pairs["fine1"]) == 4
    with pytest.raises(noise.BenchError, match="gates differ"):
        noise.same_gates(kinds, kinds[:1], schematic, drawn)
    with pytest.raises(noise.BenchError, match="gates differ"):
        noise.same_gates(kinds, [kinds[0], dict(kinds[1], output="n2")], schematic, drawn)


def test_only_decks_that_hold_the_fine_section_are_rerun():
    last = {"cell": "dsk_stage"}
    assert noise.holds_fine(last, {"loads": ["cwckd ckd 0 1f", "xfine ckd 0 supply fout supply 0 dsk_fine"]})
    assert not noise.holds_fine(last, {"loads": ["xload0 chain 0 supply dsk_stage", "xtree ckout leaf dsk_tree"]})
    assert noise.holds_fine({"cell": "dsk_fine"}, {"loads": []})


# NETLIST VIEWS

def test_subcircuit_is_taken_out_of_the_netlist():
    text = "* cells\n.subckt dsk_fine a b\n+ c\nX0 a b c c sg13_lv_nmos w=1u l=1u\n.ends dsk_fine\n" \
           ".subckt other a\nR1 a 0 1k\n.ends\n"
    kept = noise.without_subcircuit(text, "dsk_fine")
    assert kept == "* cells\n.subckt other a\nR1 a 0 1k\n.ends\n"
    assert noise.read_subcircuits(kept).keys() == {"other"}


@pytest.mark.parametrize("text", ["* no cells\n", ".subckt dsk_fine a\n.ends\n.subckt dsk_fine a\n.ends\n",
                                  ".subckt dsk_fine a\nX0 a a a a sg13_lv_nmos w=1u l=1u\n"])
def test_subcircuit_missing_twice_or_open_fails(text):
    with pytest.raises(noise.BenchError, match="dsk_fine"):
        noise.without_subcircuit(text, "dsk_fine")


def test_a_drawn_block_is_not_taken_from_spice():
    names = [path.name for path in noise.spice_blocks(".subckt dsk_fine ckd out VDD VSS\n.ends\n")]
    assert names == ["dsk_path.sp", "dsk_tree.sp"]
    assert [path.name for path in noise.spice_blocks("")] == ["dsk_path.sp", "dsk_fine.sp", "dsk_tree.sp"]


def test_a_block_that_defines_a_netlist_cell_again_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dsk_fine ckd out VDD VSS\n.ends\n")
    block = tmp_path / "block.sp"
    block.write_text(".subckt dsk_fine ckd out VDD VSS\n.ends\n")
    with pytest.raises(noise.BenchError, match="dsk_fine again"):
        noise.read_library(netlist, [block])


# BOTH EDGES AND BOTH NETLISTS

def two_kinds():
    return [{"name": "chain", "count": 4, "sigma": {"thermal": 2e-3, "flicker": 0.0, "shot": 0.0}},
            {"name": "fine1", "count": 1, "sigma": {"thermal": 0.0, "flicker": 3e-3, "shot": 0.0}}]


@pytest.mark.parametrize("rise, fall, worst", [(10e9, 5e9, "fall"), (5e9, 10e9, "rise")])
def test_path_takes_the_worse_edge(rise, fall, worst):
    slopes = {"chain": [(rise, -fall)], "fine1": [(rise, -fall), (rise, -fall)]}
    found = noise.path_jitter(two_kinds(), slopes)
    assert found["edge"] == worst
    assert found["results"][worst][0] == pytest.approx(1e-12, rel=1e-9)
    assert found["results"]["rise" if worst == "fall" else "fall"][0] == pytest.approx(0.5e-12, rel=1e-9)


def test_path_refuses_a_kind_without_a_node():
    with pytest.raises(MeasureError, match="fine1"):
        noise.path_jitter(two_kinds(), {"chain": [(10e9, -10e9)]})


def test_each_term_is_printed_beside_the_schematic_one(capsys):
    kinds = two_kinds()
    drawn = noise.path_jitter(kinds, {"chain": [(10e9, -10e9)], "fine1": [(5e9, -5e9)]})
    schematic = noise.path_jitter(kinds, {"chain": [(10e9, -10e9)], "fine1": [(10e9, -10e9)]})
    noise.print_figures(kinds, drawn, schematic)
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in printed]
    values = {name: float(value) for name, value in printed}
    assert names.index("rj_fine1_schematic_ps") == names.index("rj_fine1_ps") + 1
    assert values["rj_fine1_ps"] == pytest.approx(0.6, rel=1e-9)
    assert values["rj_fine1_schematic_ps"] == pytest.approx(0.3, rel=1e-9)
    assert values["rj_chain_ps"] == values["rj_chain_schematic_ps"] == pytest.approx(0.4, rel=1e-9)
    assert values["rj_rms_ps"] == pytest.approx(np.hypot(0.4, 0.6), rel=1e-9)
    assert values["rj_rms_schematic_ps"] == pytest.approx(0.5, rel=1e-9)
    noise.print_figures(kinds, drawn)
    assert "schematic" not in capsys.readouterr().out


def test_a_cell_netlist_without_the_fine_section_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dsk_stage cki ckib sel chin chout VDD VSS\n.ends\n")
    with pytest.raises(noise.BenchError, match="no dsk_fine"):
        noise.fine_views(tmp_path, netlist)
    assert not (tmp_path / "cells_schematic_fine.spice").exists()
