"""Tests of the paper floorplan's netlist reading, routing and the kit's layer capacitance."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("floorplan", ROOT / "tools" / "floorplan.py")
floorplan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floorplan)

NETLIST = """* test cells
.subckt pair a b vdd vss
Na x a vss vss nmos_lvt nfin=8 l=21n
Nb y b vss vss nmos_lvt nfin=4 l=21n
Rload vdd x {2k*res_scale} m=1
Cmom x y {20f*cap_scale} m=1
Chold x vss {40f*cap_scale}
Cw_x x 0 {1.5f*wire_scale*cap_scale}
.ends
.subckt top a b vdd vss
X1 a b vdd vss pair
X2 a b vdd vss pair
X3 a b vdd vss pair
Cw_a a 0 {3f*wire_scale*cap_scale}
.ends
"""

RC = """# correlation result
set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 1.9E-01
set_layer_rc -layer M5 -resistance 1.9E-02 -capacitance 1.7E-01
set_wire_rc -signal -resistance 3.2E-02 -capacitance 1.7E-01
"""


def cells(tmp_path, text=NETLIST):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return floorplan.subcircuits([path])


def test_values():
    print("SPICE values and brace expressions", flush=True)
    assert floorplan.value("{15k/20*res_scale}") == pytest.approx(750.0)
    assert floorplan.value("{2.5f*wire_scale*cap_scale}", {"wire_scale": 2}) == pytest.approx(5e-15)
    assert floorplan.value("1.65Meg") == pytest.approx(1.65e6)
    assert floorplan.value("1.5e-13") == pytest.approx(1.5e-13)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.value("{2f*unknown}")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.value("{2f*}")


def test_content_counts_hierarchy_and_leaves_wire_loads_out(tmp_path):
    print("device content of a two-level netlist", flush=True)
    found = floorplan.content(cells(tmp_path), "top")
    assert found.fins == pytest.approx(3 * 12)
    assert found.ohms == pytest.approx(3 * 2e3)
    assert found.mom_f == pytest.approx(3 * 20e-15)
    assert found.mos_f == pytest.approx(3 * 40e-15)
    single = floorplan.content(cells(tmp_path), "pair").area_um2()
    assert floorplan.content(cells(tmp_path), "top").area_um2() == pytest.approx(3 * single)


def test_subcircuit_multiplier_fails(tmp_path):
    print("m on a subcircuit instance fails, since ngspice ignores it on these devices", flush=True)
    with pytest.raises(floorplan.FloorplanError, match="ignores"):
        floorplan.content(cells(tmp_path, NETLIST.replace("X3 a b vdd vss pair", "X3 a b vdd vss pair m=2")), "top")


DIVIDER = """* divider with a parameter
.subckt divider vdd vss
Rtop vdd mid {26k*(3/13-hold_skew/2)*res_scale} m=1
Rmid mid low {26k*hold_skew*res_scale} m=1
Rbottom low vss {26k*(10/13-hold_skew/2)*res_scale} m=1
.param hold_skew=0.142308
.ends
.subckt pair vdd vss
Xfirst vdd vss divider
Xsecond vdd vss divider hold_skew=0.24
.ends
"""


def test_parameters_take_defaults_and_instance_values(tmp_path):
    print("subcircuit parameters: the cell's default and an instance's own value", flush=True)
    found = cells(tmp_path, DIVIDER)
    assert floorplan.content(found, "divider").ohms == pytest.approx(26e3)
    assert floorplan.content(found, "pair").ohms == pytest.approx(52e3)
    assert floorplan.parameters(found, "divider", {"hold_skew": 0.24}) == {"hold_skew": 0.24}
    assert floorplan.parameters(found, "divider")["hold_skew"] == pytest.approx(0.142308)
    halves = DIVIDER.replace("Rmid mid low {26k*hold_skew*res_scale}", "Rmid mid low {1k/hold_skew}")
    assert floorplan.content(cells(tmp_path, halves), "pair").ohms == pytest.approx(
        2 * 26e3 - 26e3 * (0.142308 + 0.24) + 1e3 / 0.142308 + 1e3 / 0.24)


def test_unknown_or_garbled_parameter_fails(tmp_path):
    print("an instance value the cell does not declare, or one without a value, fails", flush=True)
    with pytest.raises(floorplan.FloorplanError, match="no parameter"):
        floorplan.content(cells(tmp_path, DIVIDER.replace("hold_skew=0.24", "skew=0.24")), "pair")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.content(cells(tmp_path, DIVIDER.replace("hold_skew=0.24", "hold_skew=")), "pair")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.content(cells(tmp_path, DIVIDER.replace(".param hold_skew=0.142308\n", "")), "pair")


def test_wire_estimates(tmp_path):
    print("wire loads read at wire_scale 1", flush=True)
    loads = floorplan.wire_estimates(cells(tmp_path))
    assert loads[("pair", "x")] == pytest.approx(1.5e-15)
    assert loads[("top", "a")] == pytest.approx(3e-15)


def test_missing_cell_and_device_fail(tmp_path):
    print("a missing subcircuit and a transistor without fins fail", flush=True)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.content(cells(tmp_path), "absent")
    broken = NETLIST.replace("nfin=4 ", "")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.content(cells(tmp_path, broken), "pair")
    net = floorplan.Net("a", "test", [(0, 0), (1, 1)], ("top", "b"))
    with pytest.raises(floorplan.FloorplanError):
        floorplan.estimate(cells(tmp_path), net)


def test_route_of_a_comb():
    print("one vertical trunk with stubs: known length", flush=True)
    net = floorplan.Net("n", "test", [(0.0, 0.0), (4.0, 10.0), (-2.0, 6.0)], ("x", "y"))
    # trunk at the median x (0) from y 0 to 10, stubs of 4 and 2
    assert net.route() == pytest.approx(16.0)
    flipped = floorplan.Net("n", "test", [(0.0, 0.0), (10.0, 4.0), (6.0, -2.0)], ("x", "y"), trunk="horizontal")
    assert flipped.route() == pytest.approx(16.0)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.Net("n", "test", [(0.0, 0.0)], ("x", "y")).route()


def test_matched_group_takes_its_longest_in_either_order(tmp_path, monkeypatch):
    print("a matched group is costed at its longest member, whichever comes first", flush=True)
    found = cells(tmp_path)
    short = floorplan.Net("ck0", "test", [(0.0, 0.0), (0.0, 2.0)], ("top", "a"), matched="ck")
    long = floorplan.Net("ck1", "test", [(0.0, 0.0), (0.0, 12.0)], ("pair", "x"), matched="ck")
    for order in ([short, long], [long, short]):
        monkeypatch.setattr(floorplan, "nets", lambda blocks, order=order: [
            floorplan.Net(net.name, net.path, net.pins, net.estimate, matched=net.matched) for net in order])
        rows = {row.net.name: row for row in floorplan.table(found, {}, 0.2)}
        assert rows["ck0"].routed == pytest.approx(12.0)
        assert rows["ck0"].figure_f == pytest.approx(2.4e-15)
        assert rows["ck1"].figure_f == pytest.approx(2.4e-15)
        assert not rows["ck1"].covered
        assert rows["ck0"].covered


def test_layer_capacitance(tmp_path):
    print("the kit's layer RC settings: read, and missing or garbled lines fail", flush=True)
    path = tmp_path / "setRC.tcl"
    path.write_text(RC)
    layers = floorplan.layer_capacitance(path)
    assert layers["M4"] == pytest.approx(0.19)
    assert layers["M5"] == pytest.approx(0.17)
    path.write_text(RC.replace("-layer M5", "-layer M6"))
    with pytest.raises(floorplan.FloorplanError):
        floorplan.layer_capacitance(path)
    path.write_text(RC.replace("-capacitance 1.9E-01", "-capacitance"))
    with pytest.raises(floorplan.FloorplanError):
        floorplan.layer_capacitance(path)
    with pytest.raises(FileNotFoundError):
        floorplan.layer_capacitance(tmp_path / "absent.tcl")


def test_every_global_estimate_covers_the_floorplan(tmp_path):
    print("the slice's floorplan against the netlists' estimates, and the committed table", flush=True)
    netlists = ROOT / "build" / "netlist"
    if not list(netlists.glob("*.spice")):
        pytest.fail("no leaf netlists in build/netlist; run make netlists first")
    import subprocess
    import sys
    table, plot = tmp_path / "wire-estimate.md", tmp_path / "floorplan.png"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "floorplan.py"), "--table", str(table),
                             "--plot", str(plot)], capture_output=True, text=True, timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
    assert result.returncode == 0
    assert table.read_text() == (ROOT / "doc" / "wire-estimate.md").read_text()
