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
