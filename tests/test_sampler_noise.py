"""Sampler bench's noise deck and noisy scan."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402
from revolvingphase import beat  # noqa: E402


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(key, str(path))


def test_noise_deck_holds_the_master_in_track(signoff_files):
    print("noise deck: master's gates held, data sources noiseless, noise referred to the differential input",
          flush=True)
    text = sampler.noise_deck("noise", 0.557, 0.46)
    assert re.search(r"^Vtrack_gate xsampler\.xmaster\.clock_track 0 0\.55700$", text, re.M)
    assert re.search(r"^Vhold_gate xsampler\.xmaster\.clock_hold 0 0\.46000$", text, re.M)
    assert re.search(r"^Rdata_p data_source_p dp 50 noisy=0$", text, re.M)
    assert re.search(r"^Edata_p data_source_p 0 vol='vdd-0\.15\+0\.5\*v\(input\)'$", text, re.M)
    assert re.search(r"^Edata_n data_source_n 0 vol='vdd-0\.15-0\.5\*v\(input\)'$", text, re.M)
    assert re.search(r"^noise v\(xsampler\.master_p,xsampler\.master_n\) vinput dec ", text, re.M)


def test_noise_record_is_split_across_the_sides(signoff_files):
    print("a noise record of +1 mV and -2 mV puts half on each side, opposite in sign", flush=True)
    text = sampler.deck("noisy", sampler.period(), 0.0, None, 2e-9, noise=[(0.0, 1e-3), (1e-11, -2e-3)])
    positive = re.search(r"^Voffset_p data_offset_p 0 PWL\(\n\+ (.*)\)$", text, re.M).group(1)
    negative = re.search(r"^Voffset_n data_offset_n 0 PWL\(\n\+ (.*)\)$", text, re.M).group(1)
    assert [float(value) for value in positive.split()] == pytest.approx([0, 5e-4, 1e-11, -1e-3])
    assert [float(value) for value in negative.split()] == pytest.approx([0, -5e-4, 1e-11, 1e-3])


def test_deck_takes_a_ramp_or_noise(signoff_files):
    print("a deck with an offset ramp and a noise record fails", flush=True)
    with pytest.raises(beat.MeasurementError):
        sampler.deck("both", sampler.period(), 0.0, [(0, 0), (1e-9, 0.01)], 2e-9, noise=[(0.0, 0.0), (1e-11, 0.0)])


def test_noisy_record_grows_with_the_noise():
    print("record length: window, five sigma either side, margin and guard at 0.1 ps a cycle", flush=True)
    step = sampler.edge_step(sampler.NOISE_DF)
    assert step == pytest.approx(0.1e-12, rel=1e-3)
    quiet = sampler.noise_cycles(1e-12, 0.0)
    assert quiet == 2 * (sampler.NOISE_GUARD + sampler.NOISE_MARGIN) + 10
    assert sampler.noise_cycles(1e-12, 0.1e-12) == quiet + 2 * sampler.NOISE_SIGMAS
    assert sampler.noise_cycles(1e-12, 0.4e-12) == quiet + 8 * sampler.NOISE_SIGMAS


def test_timing_sigma_through_the_master():
    print("0.5 mV rms on a 5 mV/ps edge: 0.1 ps through a wide master, 0.158 ps through a 20 ps pole", flush=True)
    assert sampler.timing_sigma(0.5e-3, 1e16) == pytest.approx(0.1e-12, rel=1e-3)
    bandwidth = np.pi / 2 / (2 * np.pi * sampler.EDGE)
    assert sampler.timing_sigma(0.5e-3, bandwidth) == pytest.approx(0.1e-12 / (1 - np.exp(-1)), rel=1e-6)
    assert sampler.timing_sigma(1e-3, bandwidth) == pytest.approx(2 * sampler.timing_sigma(0.5e-3, bandwidth))


def test_track_gates_read_in_the_middle_of_the_track_phase(tmp_path, monkeypatch):
    print("the clock run's crossings lie 37 ps after clock_edge; the track gate peaks a quarter cycle before them",
          flush=True)
    lag = 37e-12
    monkeypatch.setattr(sampler, "clock_lead", lambda folder: lag)
    time = np.linspace(0, sampler.clock_edge(sampler.SETTLE_CYCLES + sampler.LEAD_CYCLES) + sampler.period(), 20001)
    phase = 2 * np.pi * sampler.FCK * (time - sampler.clock_edge(0) - lag)
    columns = {name: np.zeros(time.size) for name in sampler.COLUMNS}
    columns["track_gate"] = 0.5 - 0.1 * np.sin(phase)
    columns["hold_gate"] = 0.5 + 0.1 * np.sin(phase)
    data = np.column_stack([value for name in sampler.COLUMNS for value in (time, columns[name])])
    np.savetxt(tmp_path / "clock.txt", data)
    track, hold = sampler.track_gates(tmp_path)
    assert track == pytest.approx(0.6, abs=1e-3)
    assert hold == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("falling", [False, True])
def test_each_passing_takes_its_own_noise(monkeypatch, falling):
    print(f"passing of beat 1, {'falling' if falling else 'rising'}: its noise starts at its own time", flush=True)
    captured = {}

    def fake_pattern(folder, name, bit, edge_time, edge_cycle, cycles, falling, swing=None, noise=None):
        captured.update(name=name, bit=bit, edge_cycle=edge_cycle, noise=noise)
        stop = sampler.clock_edge(sampler.SETTLE_CYCLES + cycles) + sampler.period()
        return {"time": np.array([0.0, stop]), "q": np.array([0.7, 0.7])}

    monkeypatch.setattr(sampler, "run_pattern", fake_pattern)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    noise = np.arange(400_000, dtype=float)
    sampler.run_noisy(".", falling, 1, -22e-12, 40, noise)
    passing = 3 if falling else 2
    first = int(round(passing / (2 * sampler.NOISE_DF) / sampler.NOISE_STEP))
    assert captured["noise"][0] == (0.0, noise[first])
    assert captured["noise"][1][0] == pytest.approx(sampler.NOISE_STEP)
    assert captured["bit"] == pytest.approx(1 / (sampler.FCK + 2 * sampler.NOISE_DF))
    assert captured["edge_cycle"] == sampler.SETTLE_CYCLES + 20 - 220


def test_noise_record_must_cover_every_passing(monkeypatch):
    print("a noise record shorter than the scan fails", flush=True)
    with pytest.raises(beat.MeasurementError):
        sampler.run_noisy(".", True, 1, -22e-12, 40, np.zeros(1000))


@pytest.mark.parametrize("text, scale", [(None, 1.0), ("4", 4.0), ("0", 0.0)])
def test_noise_scale(monkeypatch, text, scale):
    print(f"noise_scale {text}", flush=True)
    if text is None:
        monkeypatch.delenv("SIGNOFF_NOISE_SCALE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NOISE_SCALE", text)
    assert sampler.noise_scale() == scale


@pytest.mark.parametrize("text", ["four", "-1", "nan", ""])
def test_bad_noise_scale_fails(monkeypatch, text):
    print(f"bad noise_scale {text!r}", flush=True)
    monkeypatch.setenv("SIGNOFF_NOISE_SCALE", text)
    with pytest.raises(beat.MeasurementError):
        sampler.noise_scale()
