"""Threshold mismatch drawn from seed and instance path."""
import re

import numpy as np
import pytest

from revolvingphase import mismatch

CELLS = """* cells
.subckt pair inp inn outp outn tail vss
Nleft outn inp tail vss nmos_lvt nfin=4 l=21n
Nright outp inn tail vss nmos_lvt
+ nfin=16 l=21n
.ends
.subckt stage inp inn outp outn vdd vss
Xpair inp inn outp outn tail vss pair
Ntail tail vdd vss vss nmos_lvt nfin=1 l=21n
Rload vdd outp 1k
.ends
"""

DECK = """* two stages
.include {cells}
Vdd vdd 0 0.7
Xfirst a b c d vdd 0 stage
Xsecond c d e f vdd 0 stage m=4
Nbench e a 0 0 nmos_lvt nfin=2 l=21n
.control
tran 1p 10p
.endc
.end
"""


def seeded(tmp_path, seed=3, **options):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    return mismatch.seeded_deck(DECK.format(cells=cells), [cells], seed, **options)


def offsets(devices):
    return {path: volts for path, _, volts in devices}


# drawing

def test_draw_scales_with_fins():
    print("one fin against four fins, same path", flush=True)
    one = mismatch.threshold_offset(7, "xa.nleft", 1)
    four = mismatch.threshold_offset(7, "xa.nleft", 4)
    assert four == pytest.approx(one / 2, rel=1e-12)
    assert one != 0


def test_draw_has_the_sigma_of_one_fin():
    print("4000 paths at one fin: mean near 0, sigma near 20 mV", flush=True)
    values = np.array([mismatch.threshold_offset(1, f"x{index}.n1", 1) for index in range(4000)])
    assert abs(values.mean()) < 0.0015
    assert values.std() == pytest.approx(0.020, rel=0.05)


def test_draw_depends_on_seed_and_path():
    print("other seed and other path give other values", flush=True)
    base = mismatch.threshold_offset(1, "xa.n1", 2)
    assert mismatch.threshold_offset(1, "XA.N1", 2) == base
    assert mismatch.threshold_offset(2, "xa.n1", 2) != base
    assert mismatch.threshold_offset(1, "xb.n1", 2) != base


def test_draw_rejects_no_fins():
    print("zero fins must fail", flush=True)
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_offset(1, "xa.n1", 0)


# seeding a deck

def test_every_finfet_gets_its_own_value(tmp_path):
    print("two instances of a stage, six FinFETs and a bench device", flush=True)
    text, devices = seeded(tmp_path)
    values = offsets(devices)
    assert sorted(values) == ["nbench", "xfirst.ntail", "xfirst.xpair.nleft", "xfirst.xpair.nright",
                              "xsecond.ntail", "xsecond.xpair.nleft", "xsecond.xpair.nright"]
    assert len(set(values.values())) == len(values)
    assert len(re.findall(r"delvtrand=", text)) == 7
    assert text.count(".subckt") == 4
    assert "cells.spice" not in text


def test_values_follow_path_fins_and_multiplier(tmp_path):
    print("delvtrand equals the draw for the path, with m=4 on the second stage", flush=True)
    _, devices = seeded(tmp_path)
    for path, fins, volts in devices:
        assert volts == pytest.approx(mismatch.threshold_offset(3, path, fins), rel=1e-12)
    fins = {path: fins for path, fins, _ in devices}
    assert fins["xfirst.xpair.nright"] == 16
    assert fins["xsecond.xpair.nright"] == 64
    assert fins["xsecond.ntail"] == 4


def test_same_device_same_value_in_another_deck(tmp_path):
    print("a device keeps its value when the deck around it changes", flush=True)
    _, devices = seeded(tmp_path)
    cells = tmp_path / "cells.spice"
    alone = f"* one stage\n.include {cells}\nXfirst a b c d vdd 0 stage\n.end\n"
    _, other = mismatch.seeded_deck(alone, [cells], 3)
    assert offsets(other)["xfirst.xpair.nleft"] == offsets(devices)["xfirst.xpair.nleft"]


def test_instance_seeds(tmp_path):
    print("instance xsecond on seed 9, xfirst on the deck's seed", flush=True)
    _, devices = seeded(tmp_path, instance_seeds={"Xsecond": 9})
    values = offsets(devices)
    assert values["xsecond.xpair.nleft"] == pytest.approx(mismatch.threshold_offset(9, "xsecond.xpair.nleft", 16))
    assert values["xfirst.xpair.nleft"] == pytest.approx(mismatch.threshold_offset(3, "xfirst.xpair.nleft", 4))


def test_deck_keeps_control_and_end(tmp_path):
    print("title first, control block kept, .end last", flush=True)
    text, _ = seeded(tmp_path)
    lines = text.strip().splitlines()
    assert lines[0] == "* two stages"
    assert lines[-1] == ".end"
    assert "tran 1p 10p" in text
    assert text.index(".endc") < text.index("\n.end\n") + 1


# bad input

def test_unknown_include_fails(tmp_path):
    print("a source the deck does not include must fail", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    other = tmp_path / "other.spice"
    other.write_text(".subckt unused a\n.ends\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_deck(DECK.format(cells=cells), [cells, other], 1)


def test_missing_source_fails(tmp_path):
    print("a missing netlist must fail", flush=True)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_deck("* t\n.end\n", [tmp_path / "none.spice"], 1)


@pytest.mark.parametrize("garbled", [
    ".subckt bad a\nN1 a a a a nmos_lvt l=21n\n.ends\n",
    ".subckt bad a\nN1 a a a a nmos_lvt nfin={n} l=21n\n.ends\n",
    ".subckt bad a\nN1 a a a a nmos_lvt nfin=2 delvtrand=0.01\n.ends\n",
    ".subckt bad a\nN1 a a a a nmos_lvt nfin=2\n",
])
def test_garbled_cell_fails(tmp_path, garbled):
    print("a FinFET without a plain fin count, seeded twice, or a cell without .ends must fail", flush=True)
    cells = tmp_path / "bad.spice"
    cells.write_text(garbled)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_deck(f"* t\n.include {cells}\nX1 n bad\n.end\n", [cells], 1)


def test_deck_without_finfets_fails(tmp_path):
    print("nothing to seed must fail", flush=True)
    cells = tmp_path / "passive.spice"
    cells.write_text(".subckt passive a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_deck(f"* t\n.include {cells}\nX1 n passive\n.end\n", [cells], 1)
