"""Ring noise sizing and random walk."""
import sys
from pathlib import Path

import numpy as np
import pytest

from revolvingphase import ring_noise

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_noise as bench  # noqa: E402

PERIOD = 250e-12
KAPPA = 0.3e-12


def record(kappa, cycles=400, seed=7, duty=2e-12, edge_noise=0.02e-12):
    """Return alternating crossing times of a ring whose phase walks kappa a root cycle."""
    random = np.random.default_rng(seed)
    count = 2 * cycles + 1
    steps = random.normal(0.0, kappa / np.sqrt(2), count)
    steps[0] = 0.0
    index = np.arange(count)
    return 1e-9 + index * PERIOD / 2 + duty * (index % 2) + np.cumsum(steps) + random.normal(0, edge_noise, count)


def waveform(kappa, cycles=120, step=1e-12, seed=3):
    """Return a differential phase sampled every step whose phase walks kappa a root cycle."""
    random = np.random.default_rng(seed)
    time = np.arange(0, cycles * PERIOD, step)
    per_sample = kappa * np.sqrt(step / PERIOD)
    delay = np.cumsum(random.normal(0.0, per_sample, time.size)) if kappa else np.zeros(time.size)
    return time, 0.3 * np.sin(2 * np.pi * (time - delay) / PERIOD + 0.4)


# walk of known records

def test_known_walk_read_within_ten_percent():
    print("400 cycles walking 0.3 ps a root cycle", flush=True)
    fit = ring_noise.walk(record(KAPPA))
    kappa = np.sqrt(fit["kappa2"])
    print(f"read {kappa * 1e12:.4f} ps, error {0.5 * fit['kappa2_error'] / fit['kappa2']:.1%}", flush=True)
    assert kappa == pytest.approx(KAPPA, rel=0.1)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert fit["cycles"] == 400
    assert 0.02 < 0.5 * fit["kappa2_error"] / fit["kappa2"] < 0.1


def test_twice_the_walk_reads_twice_not_the_same():
    print("0.6 ps against 0.3 ps on the same draws", flush=True)
    small = np.sqrt(ring_noise.walk(record(KAPPA, edge_noise=0))["kappa2"])
    large = np.sqrt(ring_noise.walk(record(2 * KAPPA, edge_noise=0))["kappa2"])
    assert large / small == pytest.approx(2.0, rel=1e-6)
    assert large == pytest.approx(2 * KAPPA, rel=0.1)
    assert abs(small - 2 * KAPPA) > 0.2e-12


def test_error_tracks_the_spread_over_seeds():
    print("100-cycle records over 40 seeds: spread against the stated error", flush=True)
    reads = [ring_noise.walk(record(KAPPA, cycles=100, seed=seed)) for seed in range(40)]
    kappas = np.sqrt([fit["kappa2"] for fit in reads])
    stated = np.mean([0.5 * fit["kappa2_error"] / fit["kappa2"] for fit in reads])
    spread = np.std(kappas) / np.mean(kappas)
    print(f"spread {spread:.3f}, stated {stated:.3f}", flush=True)
    assert 0.6 < stated / spread < 1.6


def test_waveform_walk_through_its_crossings():
    print("sine at 4 GHz walking 0.3 ps a root cycle, crossings in both directions", flush=True)
    time, difference = waveform(KAPPA, cycles=300)
    crossings = ring_noise.edges(time, difference)
    fit = ring_noise.walk(crossings)
    assert np.sqrt(fit["kappa2"]) == pytest.approx(KAPPA, rel=0.15)
    assert np.allclose(ring_noise.edges(time, -difference), crossings)


def test_quiet_waveform_reads_near_zero():
    print("sine at 4 GHz with no walk", flush=True)
    time, difference = waveform(0.0)
    fit = ring_noise.walk(ring_noise.edges(time, difference))
    assert abs(fit["kappa2"]) < (0.005e-12) ** 2
    assert max(fit["variances"].values()) < (0.01e-12) ** 2


def test_periodic_record_with_duty_offset_reads_zero():
    print("exact crossings with a 2 ps duty offset", flush=True)
    fit = ring_noise.walk(record(0.0, edge_noise=0))
    assert abs(fit["kappa2"]) < 1e-36


def test_flicker_shows_at_long_lags():
    print("a slow frequency wander raises the variance per cycle at long lags", flush=True)
    crossings = record(KAPPA, cycles=400, edge_noise=0)
    index = np.arange(crossings.size)
    wandered = crossings + 3e-12 * np.sin(2 * np.pi * index / 400)
    fit = ring_noise.walk(wandered)
    plain = ring_noise.walk(crossings)
    assert fit["variances"][32] / 32 > 2 * plain["variances"][32] / 32
    assert np.sqrt(fit["kappa2"]) == pytest.approx(np.sqrt(plain["kappa2"]), rel=0.05)


# floor

def test_floor_is_taken_off_in_power():
    print("walk 0.5 ps over a floor of 0.3 ps", flush=True)
    noisy = {"kappa2": 0.25e-24, "kappa2_error": 0.01e-24}
    floor = {"kappa2": 0.09e-24, "kappa2_error": 0.01e-24}
    result = ring_noise.net_walk(noisy, floor)
    assert result["kappa"] == pytest.approx(0.4e-12)
    assert result["floor"] == pytest.approx(0.3e-12)
    assert result["relative_error"] == pytest.approx(0.5 * np.hypot(0.01, 0.01) / 0.16)


def test_negative_floor_counts_as_zero():
    print("floor slope below zero", flush=True)
    result = ring_noise.net_walk({"kappa2": 0.25e-24, "kappa2_error": 0.01e-24},
                                 {"kappa2": -0.01e-24, "kappa2_error": 0.02e-24})
    assert result["kappa"] == pytest.approx(0.5e-12)
    assert result["floor"] == 0.0


def test_walk_under_its_floor_fails():
    print("walk no larger than its floor", flush=True)
    with pytest.raises(ring_noise.WalkError):
        ring_noise.net_walk({"kappa2": 0.09e-24, "kappa2_error": 0.01e-24},
                            {"kappa2": 0.1e-24, "kappa2_error": 0.01e-24})


# broken records

def test_missing_crossing_fails():
    print("one crossing dropped", flush=True)
    crossings = record(KAPPA)
    with pytest.raises(ring_noise.WalkError, match="missing or extra"):
        ring_noise.walk(np.delete(crossings, 100))


def test_crossings_that_do_not_alternate_fail():
    print("a glitch adds two rising crossings in a row", flush=True)
    time, difference = waveform(0.0, cycles=20)
    glitched = difference.copy()
    glitched[(time > 1.0e-9) & (time < 1.003e-9)] *= -1
    with pytest.raises(ring_noise.WalkError):
        ring_noise.walk(ring_noise.edges(time, glitched))


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "empty"])
def test_garbled_records_fail(case):
    print(f"garbled record: {case}", flush=True)
    crossings = record(KAPPA, cycles=40)
    if case == "nan":
        crossings[10] = np.nan
    elif case == "short":
        crossings = crossings[:9]
    elif case == "backwards":
        crossings = crossings[::-1]
    else:
        crossings = np.array([])
    with pytest.raises(ring_noise.WalkError):
        ring_noise.walk(crossings)


def test_garbled_waveform_fails():
    print("waveform with a value that is not finite, and time that stalls", flush=True)
    time, difference = waveform(0.0, cycles=20)
    broken = difference.copy()
    broken[50] = np.inf
    with pytest.raises(ring_noise.WalkError):
        ring_noise.edges(time, broken)
    stalled = time.copy()
    stalled[60] = stalled[59]
    with pytest.raises(ring_noise.WalkError):
        ring_noise.edges(stalled, difference)


# noise sizing

def listing(tmp_path, white=1.1e-23, flicker=1.5e-18, lines=None):
    frequency = np.logspace(3, 11, 81)
    density = np.sqrt(white + flicker / frequency)
    path = tmp_path / "stage_noise.txt"
    text = "".join(f" {f:.6e}\t{d:.6e}\n" for f, d in zip(frequency, density))
    path.write_text(text if lines is None else lines(text))
    return path


def test_sizing_reads_white_level_and_corner(tmp_path):
    print("listing of 1.1e-23 A^2/Hz with a 1/f corner at 136 kHz", flush=True)
    sizing = ring_noise.size_noise(*ring_noise.read_listing(listing(tmp_path)))
    assert sizing["white"] == pytest.approx(1.1e-23, rel=0.01)
    assert sizing["corner"] == pytest.approx(1.5e-18 / 1.1e-23, rel=0.02)


def test_sizing_keeps_power_not_amplitude(tmp_path):
    print("four times the power reads four times the white level", flush=True)
    one = ring_noise.size_noise(*ring_noise.read_listing(listing(tmp_path)))
    four = ring_noise.size_noise(*ring_noise.read_listing(listing(tmp_path, white=4.4e-23, flicker=6e-18)))
    assert four["white"] / one["white"] == pytest.approx(4.0, rel=0.01)
    assert four["corner"] == pytest.approx(one["corner"], rel=0.01)


def test_sizing_without_flicker():
    print("flat density", flush=True)
    frequency = np.logspace(3, 9, 61)
    sizing = ring_noise.size_noise(frequency, np.full(frequency.size, 3e-12))
    assert sizing["white"] == pytest.approx(9e-24, rel=1e-6)
    assert sizing["corner"] < 1.0


def test_density_that_is_not_white_plus_flicker_fails():
    print("density rising with frequency", flush=True)
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ring_noise.WalkError):
        ring_noise.size_noise(frequency, 1e-12 * (frequency / 1e3) ** 0.5)


@pytest.mark.parametrize("case", ["missing", "word", "columns", "short", "negative"])
def test_broken_listing_fails(tmp_path, case):
    print(f"broken noise listing: {case}", flush=True)
    if case == "missing":
        path = tmp_path / "none.txt"
    elif case == "word":
        path = listing(tmp_path, lines=lambda text: text.replace("\n", "\nnan?\n", 1))
    elif case == "columns":
        path = listing(tmp_path, lines=lambda text: text.replace("\t", " 1.0\t", 1))
    elif case == "short":
        path = listing(tmp_path, lines=lambda text: "".join(text.splitlines(True)[:5]))
    else:
        path = listing(tmp_path, lines=lambda text: text.replace("\t", "\t-", 1))
    with pytest.raises(ring_noise.WalkError):
        ring_noise.size_noise(*ring_noise.read_listing(path))


# seeded noise records

def periodogram(samples, step, pieces=64):
    length = samples.size // pieces
    blocks = samples[:pieces * length].reshape(pieces, length)
    spectra = np.abs(np.fft.rfft(blocks, axis=1)) ** 2 * 2 * step / length
    return np.fft.rfftfreq(length, step), spectra.mean(axis=0)


def test_white_record_holds_its_density():
    print("white record at 1.1e-23 A^2/Hz, 2 ps samples", flush=True)
    samples = ring_noise.draw_noise(1.1e-23, 0.0, 2e-12, 2 ** 16, seed=1)
    frequency, power = periodogram(samples, 2e-12)
    band = (frequency > 1e9) & (frequency < 50e9)
    assert np.mean(power[band]) == pytest.approx(1.1e-23, rel=0.05)
    assert np.std(samples) == pytest.approx(ring_noise.white_sigma(1.1e-23, 2e-12), rel=0.02)


def test_flicker_record_holds_its_slope():
    print("1/f record with its corner at 10 GHz", flush=True)
    samples = ring_noise.draw_noise(1e-30, 1e-13, 2e-12, 2 ** 16, seed=2)
    frequency, power = periodogram(samples, 2e-12, pieces=16)
    low = (frequency > 0.5e9) & (frequency < 1e9)
    high = (frequency > 50e9) & (frequency < 100e9)
    assert np.mean(power[low] * frequency[low]) == pytest.approx(1e-13, rel=0.15)
    assert np.mean(power[high] * frequency[high]) == pytest.approx(1e-13, rel=0.15)


def test_records_repeat_by_seed():
    print("same seed, same record; next seed, another", flush=True)
    first = ring_noise.draw_noise(1e-23, 1e-18, 2e-12, 1000, seed=4)
    assert np.array_equal(first, ring_noise.draw_noise(1e-23, 1e-18, 2e-12, 1000, seed=4))
    assert not np.allclose(first, ring_noise.draw_noise(1e-23, 1e-18, 2e-12, 1000, seed=5))


# stage deck

RING = """.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2
+ vb_ring vdd vss
Xstage0 ph0 ph4 ph1 ph5 band0 band1 band2 vtail vbp cm vdd vss ring_stage
Xstage1 ph1 ph5 ph2 ph6 band0 band1 band2 vtail vbp cm vdd vss ring_stage
Xreplica sink cm vbp vtail vdd vss ring_replica
.ends ring
"""
STAGE_PORTS = ["inp", "inn", "outp", "outn", "band0", "band1", "band2", "vtail", "vbp", "cm", "vdd", "vss"]
OUTER = ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "band0", "band1", "band2", "vb_ring",
         "vdd_ring", "0"]


def nodes(ph4=0.55):
    return {"ph0": 0.55, "ph4": ph4, "band0": 0.7, "band1": 0.7, "band2": 0.0, "xring.vtail": 0.548,
            "xring.vbp": 0.407, "xring.cm": 0.549, "vdd_ring": 0.7}


def test_ring_parsing_joins_continuation_lines():
    print("ring ports over two lines, and its stages", flush=True)
    ports = ring_noise.subckt_ports(RING, "ring")
    assert ports[-3:] == ["vb_ring", "vdd", "vss"] and len(ports) == 14
    stages = ring_noise.instances(RING, "Xstage", "ring_stage")
    assert list(stages) == ["Xstage0", "Xstage1"]
    assert stages["Xstage1"][2:4] == ["ph2", "ph6"]
    with pytest.raises(ring_noise.WalkError):
        ring_noise.instances(RING, "Xbuffer", "clock_buffer")


def test_stage_deck_biases_from_the_ring(monkeypatch):
    print("stage deck: inputs at the ring's common mode, bias ports on the ring's voltages", flush=True)
    monkeypatch.setattr(bench.spice, "corner_includes", lambda: "* corner")
    mapping = dict(zip(ring_noise.subckt_ports(RING, "ring"), OUTER))
    nets = ring_noise.instances(RING, "Xstage", "ring_stage")["Xstage0"]
    deck = bench.stage_deck(STAGE_PORTS, nets, mapping, nodes())
    assert "Xstage input input outp outn bias_band0 bias_band1 bias_band2 bias_vtail bias_vbp bias_cm " \
           "bias_vdd 0 ring_stage" in deck
    assert "Vbias_vbp bias_vbp 0 0.407" in deck
    assert "Vbias_vdd bias_vdd 0 0.7" in deck
    assert "Vinput input 0 dc 0.55 ac 1" in deck
    assert "Vshort outp outn 0" in deck


def test_unbalanced_or_unnamed_operating_point_fails(monkeypatch):
    print("stage deck from an unbalanced ring, and from a print missing the load gate", flush=True)
    monkeypatch.setattr(bench.spice, "corner_includes", lambda: "* corner")
    mapping = dict(zip(ring_noise.subckt_ports(RING, "ring"), OUTER))
    nets = ring_noise.instances(RING, "Xstage", "ring_stage")["Xstage0"]
    with pytest.raises(ring_noise.WalkError, match="not balanced"):
        bench.stage_deck(STAGE_PORTS, nets, mapping, nodes(ph4=0.45))
    missing = nodes()
    del missing["xring.vbp"]
    with pytest.raises(ring_noise.WalkError, match="vbp"):
        bench.stage_deck(STAGE_PORTS, nets, mapping, missing)


def test_windows_split_floor_and_noise():
    print("floor before the noise starts, then exactly the counted cycles", flush=True)
    crossings = record(0.0, cycles=60, edge_noise=0)
    floor, noisy = bench.windows(crossings, 1e-9 + 3 * PERIOD, 1e-9 + 15.5 * PERIOD, 40)
    assert floor.size == 25 and noisy.size == 81
    assert floor[-1] < noisy[0]
