#------------------------------------------------------------------------------
# test_headroom.py  netlist flattening and operating margins
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

from pomrix import headroom
from pomrix.netlist import Mosfet, NetlistError, flatten, plain, read_subcircuits

NETLIST = """
.subckt pair VDD VSS INP INN OUTP OUTN BIAS
x1 OUTN INP s VSS sky130_fd_pr__nfet_01v8 w=1 l=2
x2 OUTP INN s VSS sky130_fd_pr__nfet_01v8 w=1 l=2
x3 s BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=8
.ends pair
.subckt top VDD VSS A B
xamp VDD VSS A B outp outn VSS pair
r1 outp VDD 1meg
.ends top
"""


def test_flatten_names_devices_and_nets_as_ngspice_does():
    devices = flatten(read_subcircuits(NETLIST), "xdut", "top", ["vdd", "0", "a", "b"])
    assert [device.path for device in devices] == ["xdut.xamp.x1", "xdut.xamp.x2", "xdut.xamp.x3"]
    first, _, tail = devices
    assert (first.drain, first.gate, first.source, first.body) == ("xdut.outn", "a", "xdut.xamp.s", "0")
    assert tail.gate == "0"
    assert first.vector("vdsat") == "@m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8[vdsat]"


def test_plain_matches_an_extracted_cell():
    assert plain("xdut.xres.xgm2.s1") == "xdut.xres.xgm2_s1"
    assert plain("xdut.xres.itp") == "xdut.xres.itp"


def test_broken_netlists_are_refused():
    with pytest.raises(NetlistError):
        read_subcircuits(".subckt a x\nx1 x y sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(NetlistError):
        flatten(read_subcircuits(NETLIST), "xdut", "top", ["vdd", "0"])
    with pytest.raises(NetlistError):
        flatten(read_subcircuits(NETLIST), "xdut", "missing", [])


def test_margins_of_each_kind():
    values = {"vds": -0.30, "vdsat": -0.12, "vgs": -0.70, "vth": -0.55}
    assert headroom.margin("saturated", values, 27) == pytest.approx(0.18)
    assert headroom.margin("pair", values, 27) == pytest.approx(0.30 - 4 * 0.025852 * 300.15 / 300.15, abs=1e-4)
    assert headroom.margin("pair", values, 70) < headroom.margin("pair", values, 0)
    triode = {"vds": 0.02, "vdsat": 0.10, "vgs": 0.90, "vth": 0.60}
    assert headroom.margin("triode", triode, 27) == pytest.approx(0.08)
    assert headroom.margin("triode", dict(triode, vgs=0.65), 27) == pytest.approx(0.05)


def test_worst_picks_the_smallest_in_either_order():
    assert headroom.worst([0.2, -0.1, 0.3]) == (-0.1, 1)
    assert headroom.worst([0.3, 0.2, -0.1]) == (-0.1, 2)
    assert headroom.worst([-0.1, 0.3, 0.2]) == (-0.1, 0)
    with pytest.raises(headroom.HeadroomError):
        headroom.worst([])


def test_a_switch_passes_through_its_better_device():
    on_n = Mosfet("xdut.xchout.xn", "sky130_fd_pr__nfet_01v8", "xdut.bpp", "xdut.xchout.clkd", "xdut.dmp", "0")
    on_p = Mosfet("xdut.xchout.xp", "sky130_fd_pr__pfet_01v8", "xdut.bpp", "xdut.xchout.clkb", "xdut.dmp", "vdd")
    values = {on_n.path: {"vgs": 0.90, "vth": 0.70}, on_p.path: {"vgs": -0.90, "vth": -0.85}}
    assert headroom.switch_margins([on_n, on_p], values)[0][0] == pytest.approx(0.20)
    values[on_p.path]["vth"] = -0.60
    assert headroom.switch_margins([on_n, on_p], values)[0][0] == pytest.approx(0.30)


def test_missing_or_garbled_values_fail(tmp_path):
    device = Mosfet("xdut.xgm1.x1", "sky130_fd_pr__nfet_01v8", "a", "b", "c", "0")
    printed = tmp_path / "case_0.txt"
    printed.write_text(f"{device.vector('vds')} = 1.0e-01\n{device.vector('vdsat')} = 5.0e-02\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_values([printed], [device])
    lines = "".join(f"{device.vector(parameter)} = 1.0e-01\n" for parameter in headroom.PARAMETERS)
    printed.write_text(lines)
    assert headroom.read_values([printed], [device])[device.path]["vth"] == pytest.approx(0.1)
    printed.write_text(lines.replace("1.0e-01", "nonsense", 1))
    with pytest.raises(headroom.HeadroomError):
        headroom.read_values([printed], [device])
    with pytest.raises(headroom.HeadroomError):
        headroom.read_values([], [device])


def test_a_reversed_triode_device_reads_its_gate_to_the_lower_end():
    named = {"vds": 0.024, "vdsat": 0.10, "vgs": 0.60, "vth": 0.55}
    reversed_names = {"vds": -0.024, "vdsat": 0.10, "vgs": 0.576, "vth": 0.55}
    assert headroom.margin("triode", named, 27) == pytest.approx(0.05)
    assert headroom.margin("triode", reversed_names, 27) == pytest.approx(0.05)
    pfet = {"vds": 0.024, "vdsat": -0.10, "vgs": -0.576, "vth": -0.55}
    assert headroom.margin("triode", pfet, 27, pfet=True) == pytest.approx(0.05)


STACKED = """
.subckt unit D G S B
x1 D G m B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
x2 D G m B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
x3 m G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
x4 m G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
.ends unit
.subckt top VDD VSS A BIAS
x1 out A s VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
xt1 s BIAS VSS VSS unit
xt2 VSS BIAS s VSS unit
.ends top
"""


def test_stack_tops_keep_the_device_at_each_stack_top_in_either_naming():
    devices = flatten(read_subcircuits(STACKED), "xdut", "top", ["vdd", "0", "a", "bias"])
    tails = [device for device in devices if device.gate == "bias"]
    tops = headroom._stack_tops(tails, devices)
    assert sorted(device.path for device in tops) == ["xdut.xt1.x1", "xdut.xt1.x2", "xdut.xt2.x3", "xdut.xt2.x4"]
    assert headroom._stack_tops([], devices) == []


def test_power_on_switch_halves_are_left_out_of_the_outputs():
    model_n, model_p = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
    devices = [Mosfet("xdut.xres.xsg2p", model_n, "xdut.bpp", "xdut.pon", "xdut.xres.g2p", "0"),
               Mosfet("xdut.xres.xsp2p", model_p, "xdut.bpp", "xdut.ponb", "xdut.xres.g2p", "vdd"),
               Mosfet("xdut.xres.xload", model_p, "xdut.bpp", "xdut.xres.vbl", "vdd", "vdd")]
    assert [device.path for device in devices if headroom._resonator_output(device)] == ["xdut.xres.xload"]


def test_a_transient_operating_point_fails():
    log = (Path(__file__).parent / "cases" / "transient_op.log").read_text()
    with pytest.raises(headroom.HeadroomError):
        headroom.operating_points_solved(log)
    headroom.operating_points_solved("Note: Dynamic gmin stepping completed\n")
