"""Latch noise sizing and drawn noise records."""
import numpy as np
import pytest

from revolvingphase import latch_noise
from revolvingphase.beat import MeasurementError

WHITE = 8e-9
CORNER = 1e6
GAIN = 20.0
POLE = 3e9


def spectrum(white=WHITE, corner=CORNER, gain=GAIN, pole=POLE, top=1e11):
    frequency = np.geomspace(1e3, top, 161)
    input_density = white * np.sqrt(1 + corner / frequency)
    output_density = input_density * gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, input_density, output_density


def expected_rms(low, high, white=WHITE, corner=CORNER, pole=POLE):
    """Integrate white^2 (1 + corner / f) / (1 + (f / pole)^2) from low to high in closed form."""
    flat = pole * (np.arctan(high / pole) - np.arctan(low / pole))
    flicker = corner * (np.log(high / low) - 0.5 * np.log((1 + (high / pole) ** 2) / (1 + (low / pole) ** 2)))
    return white * np.sqrt(flat + flicker)


def test_sizing_known_amplifier():
    print("one-pole amplifier, 8 nV/sqrt(Hz), corner 1 MHz, gain 20, pole 3 GHz", flush=True)
    sized = latch_noise.size(*spectrum(), 4e5, 1e11)
    assert sized["white"] == pytest.approx(WHITE, rel=0.02)
    assert sized["corner"] == pytest.approx(CORNER, rel=0.05)
    assert sized["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert sized["bandwidth"] == pytest.approx(POLE * np.arctan(1e11 / POLE), rel=0.02)
    assert sized["rms"] == pytest.approx(expected_rms(4e5, 1e11), rel=0.02)


def test_sizing_follows_density_and_band():
    print("twice the density gives twice the rms; a lower band edge adds flicker", flush=True)
    base = latch_noise.size(*spectrum(), 4e5, 1e11)
    double = latch_noise.size(*spectrum(white=2 * WHITE), 4e5, 1e11)
    assert double["rms"] == pytest.approx(2 * base["rms"], rel=1e-3)
    assert double["white"] == pytest.approx(2 * base["white"], rel=1e-3)
    wide = latch_noise.size(*spectrum(corner=1e9), 1e4, 1e11)
    assert wide["rms"] == pytest.approx(expected_rms(1e4, 1e11, corner=1e9), rel=0.02)
    assert wide["rms"] > 1.5 * base["rms"]


def test_sizing_rms_is_input_referred():
    print("the gain divides out of the rms", flush=True)
    low = latch_noise.size(*spectrum(gain=5.0), 4e5, 1e11)
    high = latch_noise.size(*spectrum(gain=40.0), 4e5, 1e11)
    assert low["rms"] == pytest.approx(high["rms"], rel=1e-6)
    assert high["gain"] == pytest.approx(8 * low["gain"], rel=1e-6)


@pytest.mark.parametrize("case", ["band_outside", "band_reversed", "no_roll_off", "negative", "nan", "short",
                                  "falling_frequency", "ragged"])
def test_bad_spectra_fail(case):
    print(f"bad spectrum: {case}", flush=True)
    frequency, input_density, output_density = spectrum()
    low, high = 4e5, 1e11
    if case == "band_outside":
        high = 1e12
    elif case == "band_reversed":
        low, high = high, low
    elif case == "no_roll_off":
        frequency, input_density, output_density = spectrum(top=1e8)
        high = 1e8
    elif case == "negative":
        output_density = output_density.copy()
        output_density[40] = -1e-9
    elif case == "nan":
        input_density = input_density.copy()
        input_density[10] = np.nan
    elif case == "short":
        frequency, input_density, output_density = frequency[:5], input_density[:5], output_density[:5]
    elif case == "falling_frequency":
        frequency = frequency[::-1].copy()
    elif case == "ragged":
        output_density = output_density[:-1]
    with pytest.raises(MeasurementError):
        latch_noise.size(frequency, input_density, output_density, low, high)


def test_read_spectrum(tmp_path):
    print("wrdata of inoise_spectrum and onoise_spectrum", flush=True)
    frequency, input_density, output_density = spectrum()
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([frequency, input_density, frequency, output_density]))
    read = latch_noise.read_spectrum(path)
    assert np.allclose(read[0], frequency) and np.allclose(read[1], input_density)
    assert np.allclose(read[2], output_density)


@pytest.mark.parametrize("case", ["missing", "one_vector", "text", "mismatched"])
def test_bad_spectrum_files_fail(tmp_path, case):
    print(f"bad spectrum file: {case}", flush=True)
    frequency, input_density, output_density = spectrum()
    path = tmp_path / "noise.txt"
    if case == "one_vector":
        np.savetxt(path, np.column_stack([frequency, input_density]))
    elif case == "text":
        path.write_text("No. of Data Rows : 161\nfrequency inoise\n")
    elif case == "mismatched":
        np.savetxt(path, np.column_stack([frequency, input_density, 2 * frequency, output_density]))
    with pytest.raises(MeasurementError):
        latch_noise.read_spectrum(path)


def test_drawn_density():
    print("drawn white noise at 8 nV/sqrt(Hz), 10 ps samples", flush=True)
    samples = latch_noise.draw(WHITE, 0.0, 10e-12, 400_000, 7)
    assert latch_noise.density(samples, 10e-12, 1e9, 2e10) == pytest.approx(WHITE, rel=0.05)
    assert np.std(samples) == pytest.approx(WHITE / np.sqrt(2 * 10e-12), rel=0.02)
    assert abs(np.mean(samples)) < 1e-12


def test_drawn_flicker():
    print("flicker corner at 100 MHz raises the density below it as 1 + corner / f", flush=True)
    samples = latch_noise.draw(WHITE, 1e8, 10e-12, 400_000, 7)
    low = latch_noise.density(samples, 10e-12, 4e6, 1.2e7)
    high = latch_noise.density(samples, 10e-12, 5e9, 4e10)
    assert high == pytest.approx(WHITE, rel=0.05)
    assert low / high == pytest.approx(np.sqrt(1 + 1e8 / 7e6), rel=0.25)


def test_drawn_noise_is_seeded():
    print("one seed gives one record, another a different one", flush=True)
    first = latch_noise.draw(WHITE, 1e6, 10e-12, 1000, 7)
    assert np.array_equal(first, latch_noise.draw(WHITE, 1e6, 10e-12, 1000, 7))
    assert not np.allclose(first, latch_noise.draw(WHITE, 1e6, 10e-12, 1000, 8))
    assert np.allclose(4 * first, latch_noise.draw(4 * WHITE, 1e6, 10e-12, 1000, 7))
    assert not np.any(latch_noise.draw(0.0, 1e6, 10e-12, 1000, 7))


@pytest.mark.parametrize("arguments", [(-WHITE, 0, 1e-11, 100), (WHITE, 0, 0, 100), (WHITE, 0, 1e-11, 8),
                                       (WHITE, -1, 1e-11, 100), (np.nan, 0, 1e-11, 100), (WHITE, 0, 1e-11, 100.5)])
def test_bad_draws_fail(arguments):
    print(f"bad draw: {arguments}", flush=True)
    with pytest.raises(MeasurementError):
        latch_noise.draw(*arguments, 7)


def test_joined_fraction():
    print("linear joins of 10 ps samples over a flat band up to their Nyquist frequency", flush=True)
    frequency = np.geomspace(1e3, 5e10, 200)
    flat = np.full(frequency.size, 1e-7)
    grid = np.linspace(0, 0.5, 100_001)
    expected = np.mean(np.sinc(grid) ** 4)
    assert latch_noise.joined_fraction(frequency, flat, 10e-12, 1e3, 5e10) == pytest.approx(expected, rel=0.01)
    assert latch_noise.joined_fraction(frequency, flat, 1e-15, 1e3, 5e10) == pytest.approx(1, abs=1e-3)
    _, _, output_density = spectrum()
    kept = latch_noise.joined_fraction(np.geomspace(1e3, 1e11, 161), output_density, 10e-12, 4e5, 1e11)
    assert 0.9 < kept < 0.99
