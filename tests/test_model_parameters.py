"""Model parameter sets."""
import dataclasses
import json

import numpy as np
import pytest

from model import measure
from model.parameters import LaneParameters, ParameterError, load


def pulse(height=0.2, step=0.5e-12, edge=20e-12, ui=62.5e-12, delay=100e-12):
    """Return a clean trapezoidal pulse response: edges of full duration edge centred on each boundary."""
    times = np.arange(0, delay + ui + 200e-12, step)
    values = np.interp(times, [delay - edge / 2, delay + edge / 2, delay + ui - edge / 2, delay + ui + edge / 2],
                       [0, height, height, 0], left=0, right=0)
    return times, values


def make(**changes):
    """Return a parameter set whose ring reaches 4 GHz at mid code of band 3."""
    times, values = pulse()
    figures = dict(
        generated="test set", corner="tt", wire_scale=1.0, dac_bits=10, band_codes=[0, 512, 1023],
        band_table=[[4e9 * (1 + 0.03 * (3 - band)) * scale for scale in (0.97, 1.0, 1.03)] for band in range(8)],
        prop_step=0.001, prop_latency_cycles=2.5, phase_errors=[0.0] * 8, activity_shift=0.0, ui=62.5e-12,
        pulse_start=float(times[0]), pulse_step=0.5e-12, pulse_response=list(values), noise_rms=0.0,
        aperture=0.0, offsets=[0.0] * 8, trim_step=2e-3, clock_to_output=30e-12)
    figures.update(changes)
    return LaneParameters(**figures)


# ring table

def test_band_centres_at_mid_code():
    print("band centres of a table with band 3 at 4 GHz mid code", flush=True)
    centres = make().band_centres()
    assert centres[3] == pytest.approx(4e9)
    assert centres[0] == pytest.approx(4.36e9)
    assert centres[7] < centres[0]


def test_frequency_interpolates_between_codes():
    print("DAC code 256 lies halfway between codes 0 and 512", flush=True)
    parameters = make()
    assert parameters.frequency(3, 256) == pytest.approx(4e9 * 0.985)
    assert parameters.dac_slope(3) == pytest.approx(4e9 * 0.06 / 1023)
    with pytest.raises(ParameterError):
        parameters.frequency(3, 1024)
    with pytest.raises(ParameterError):
        parameters.frequency(8, 0)


def test_ring_scale_moves_every_band():
    print("ring scale 1.01", flush=True)
    parameters = make()
    scaled = parameters.with_ring_scale(1.01)
    assert np.allclose(scaled.band_centres(), np.array(parameters.band_centres()) * 1.01)
    assert parameters.band_centres()[3] == pytest.approx(4e9)
    with pytest.raises(ParameterError):
        parameters.with_ring_scale(0)


# files

def test_save_and_load_keep_the_figures(tmp_path):
    print("save and load a set", flush=True)
    parameters = make()
    path = tmp_path / "set.json"
    parameters.save(path)
    assert list(json.loads(path.read_text()))[0] == "generated"
    again = load(path)
    assert again.band_centres() == pytest.approx(parameters.band_centres(), rel=1e-6)
    assert again.pulse_response == pytest.approx(parameters.pulse_response, rel=1e-6, abs=1e-12)
    assert LaneParameters.load(path).trim_step == pytest.approx(2e-3)


def test_missing_field_fails(tmp_path):
    print("a set without its aperture", flush=True)
    record = json.loads(json.dumps(dataclasses.asdict(make())))
    del record["aperture"]
    path = tmp_path / "set.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParameterError, match="aperture"):
        load(path)


@pytest.mark.parametrize("name, value", [("band_table", "fast"), ("offsets", [0.0] * 7), ("noise_rms", None),
                                         ("pulse_response", [0.0] * 40), ("band_codes", [0, 600, 512]),
                                         ("trim_step", -1e-3), ("aperture", float("nan"))])
def test_garbled_field_fails(name, value):
    print(f"a set with {name} = {value!r}", flush=True)
    with pytest.raises(ParameterError):
        make(**{name: value})


def test_falling_band_fails():
    print("a band whose frequency falls with its code", flush=True)
    table = make().band_table
    table[2] = table[2][::-1]
    with pytest.raises(ParameterError, match="rise"):
        make(band_table=table)


def test_unknown_field_and_missing_file_fail(tmp_path):
    print("an extra field, a file that is not JSON, and no file", flush=True)
    record = dataclasses.asdict(make())
    record["speed"] = 1
    path = tmp_path / "set.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParameterError, match="speed"):
        load(path)
    path.write_text("{ band_table: ")
    with pytest.raises(ParameterError, match="JSON"):
        load(path)
    with pytest.raises(ParameterError):
        load(tmp_path / "none.json")


# package

def test_dac_bits_read_from_the_package(tmp_path):
    print("DAC_BITS from a package, then from garbled ones", flush=True)
    path = tmp_path / "pkg.sv"
    path.write_text("package revolvingphase_pkg;\n  localparam int DAC_BITS = 9;\nendpackage\n")
    assert measure.dac_bits(path) == 9
    path.write_text("package revolvingphase_pkg;\n  localparam int DAC_WIDTH = 9;\nendpackage\n")
    with pytest.raises(measure.MeasurementError):
        measure.dac_bits(path)
    path.write_text("localparam int DAC_BITS = 9;\nlocalparam int DAC_BITS = 10;\n")
    with pytest.raises(measure.MeasurementError):
        measure.dac_bits(path)
    with pytest.raises(measure.MeasurementError):
        measure.dac_bits(tmp_path / "none.sv")
    assert 8 <= measure.dac_bits() <= 10
