"""Offset bench start with the clock at its low extreme"""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from revolvingphase import spice  # noqa: E402

found = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
bench = importlib.util.module_from_spec(found)
found.loader.exec_module(bench)

NETLIST = """.subckt other a b
.param hold_skew=0.5
.ends
.subckt cml_latch dp dn ckp ckn qp qn vb vdd vss
Rdivider_mid bias_hold bias_track {26k*hold_skew*res_scale} m=1
.param hold_skew=0.142308
.ends
"""
SAMPLER = """.subckt sampler dp dn ckp ckn q vb vdd vss
Xmaster dp dn ckn ckp master_p master_n vb vdd vss cml_latch
Xslave master_p master_n ckp ckn slave_p slave_n vb vdd vss cml_latch hold_skew=0.24
.ends
"""


def gates(card):
    """Return the node voltages of an .ic card."""
    items = " ".join(line.lstrip("+") for line in card.splitlines()[1:]).split()
    return {item.split("=")[0][2:-1]: float(item.split("=")[1]) for item in items}


def test_skews_are_read_from_the_cell_and_the_slave():
    print("offset start: master at the cell's default skew, slave at its own", flush=True)
    assert bench.hold_skews(NETLIST, SAMPLER) == (pytest.approx(0.142308), pytest.approx(0.24))
    plain = SAMPLER.replace(" hold_skew=0.24", "")
    assert bench.hold_skews(NETLIST, plain) == (pytest.approx(0.142308), pytest.approx(0.142308))


@pytest.mark.parametrize("netlist, sampler", [
    (NETLIST.replace(".param hold_skew=0.142308\n", ""), SAMPLER),
    (NETLIST, SAMPLER.replace("Xslave", "Xother")),
    (NETLIST, SAMPLER + "Xmaster a b c d e f g h i cml_latch\n"),
    (NETLIST, SAMPLER.replace("hold_skew=0.24", "hold_skew=wide")),
    (NETLIST.replace(".param hold_skew=0.142308\n", "") + ".subckt after a\n.param hold_skew=0.3\n.ends\n", SAMPLER),
])
def test_missing_or_garbled_skew_fails(netlist, sampler):
    print("offset start: a skew that cannot be read fails", flush=True)
    with pytest.raises((spice.SimulationError, ValueError)):
        bench.hold_skews(netlist, sampler)


def test_masters_track_and_slaves_open_at_the_start():
    print("offset start: master tracks and slave is open at t = 0", flush=True)
    found = gates(bench.clock_gates(0.7, (0.142308, 0.24), seeds=(1, 2)))
    assert len(found) == 8
    swing = bench.GATE_COUPLING * bench.CLOCK_AMPLITUDE
    master_track, master_hold = found["xslice1.xsampler.xmaster.clock_track"], found["xslice1.xsampler.xmaster.clock_hold"]
    slave_track, slave_hold = found["xslice2.xsampler.xslave.clock_track"], found["xslice2.xsampler.xslave.clock_hold"]
    assert master_track - master_hold == pytest.approx(2 * swing - 0.142308 * 0.7, abs=2e-6)
    assert (master_track + master_hold) / 2 == pytest.approx(0.7 * 10 / 13, abs=2e-6)
    assert slave_track == pytest.approx(0.7 * (10 / 13 - 0.12) + swing, abs=2e-6)
    assert slave_hold == 0


def test_slave_hold_gate_recovers_before_the_first_edge():
    print("offset start: the forced hold gate is within 25 mV of its bias at the first edge", flush=True)
    assert 0.7 * math.exp(-bench.edge_time(0) / (20e3 * 22e-15)) < 0.025


def test_first_edge_is_a_rising_crossing():
    print("offset start: the clock starts low and rises through zero at every edge", flush=True)
    for cycle in (0, 1, 7):
        phase = 2 * math.pi * bench.FCK * bench.edge_time(cycle) + math.radians(bench.CLOCK_PHASE)
        assert math.sin(phase) == pytest.approx(0, abs=1e-9)
        assert math.cos(phase) > 0
    assert math.sin(math.radians(bench.CLOCK_PHASE)) == pytest.approx(-1)
