"""Sampler bench deck: the buffered ring clock."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(key, str(path))


def ring_start(text):
    found = re.findall(r"^Vring_p .* SIN\(\S+ \S+ \S+ (\S+)\)$", text, re.M)
    assert len(found) == 1
    return float(found[0])


def test_clock_goes_through_a_buffer(signoff_files):
    print("deck: ring stage source, clock buffer, opposite sampler and converters on ckp ckn", flush=True)
    text = sampler.deck("test", sampler.period(), 0.0, None, 2e-9)
    assert re.search(r"^Xbuffer php phn ckp ckn vb_latch vdd_clock 0 clock_buffer$", text, re.M)
    assert re.search(r"^Xsampler dp dn ckp ckn .* sampler$", text, re.M)
    assert re.search(r"^Xload dp dn ckn ckp .* sampler$", text, re.M)
    assert re.search(r"^Xload_convert_p ckp ckn ", text, re.M)
    assert re.search(r"^Xload_convert_n ckn ckp ", text, re.M)
    assert re.search(r"^Rring_p ring_source_p php 2700$", text, re.M)
    assert re.search(r"^Cwire_ckp ckp 0 \{5f\*wire_scale\*cap_scale\}$", text, re.M)
    assert re.search(r"^Cwire_php php 0 \{1f\*wire_scale\*cap_scale\}$", text, re.M)
    assert "Rclock_p" not in text


def test_lead_moves_the_ring_source_earlier(signoff_files):
    print("a lead of 36.7 ps starts the ring source 36.7 ps before the bench's edge", flush=True)
    plain = ring_start(sampler.deck("test", sampler.period(), 0.0, None, 2e-9))
    early = ring_start(sampler.deck("test", sampler.period(), 0.0, None, 2e-9, lead=36.7e-12))
    assert plain == pytest.approx(sampler.clock_edge(0), abs=1e-15)
    assert plain - early == pytest.approx(36.7e-12, abs=1e-15)


def test_lead_past_the_edge_wraps_by_a_period(signoff_files):
    print("a lead longer than the first edge starts the source a period later, still on the grid", flush=True)
    start = ring_start(sampler.deck("test", sampler.period(), 0.0, None, 2e-9, lead=150e-12))
    assert start == pytest.approx(sampler.clock_edge(0) - 150e-12 + sampler.period(), abs=1e-15)
    assert start >= 0
