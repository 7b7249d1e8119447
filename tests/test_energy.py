"""Energy per bit."""
import numpy as np
import pytest

from revolvingphase import energy


def test_constant_current():
    print("checking 21 mA at 0.7 V", flush=True)
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 21e-3)
    assert energy.energy_per_bit(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.91875, rel=1e-9)


def test_window_excludes_current_outside_it():
    print("checking a step of current at the window's edge", flush=True)
    time = np.array([0, 1e-9, 1e-9, 3e-9, 3e-9, 5e-9])
    current = np.array([1.0, 1.0, 10e-3, 10e-3, 1.0, 1.0])
    assert energy.mean_current(time, current, 1e-9, 3e-9) == pytest.approx(10e-3, rel=1e-9)


def test_mean_weights_uneven_steps():
    print("checking a ramp on an uneven grid", flush=True)
    time = np.array([0, 0.1e-9, 0.3e-9, 1.7e-9, 2e-9])
    current = time * 1e7
    assert energy.mean_current(time, current, 0.5e-9, 1.5e-9) == pytest.approx(10e-3, rel=1e-9)
    assert energy.mean_current(time, current, 0.0, 1.0e-9) == pytest.approx(5e-3, rel=1e-9)


def test_wrong_sign_fails():
    print("checking a negative supply current", flush=True)
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, np.full_like(time, -5e-3), 0.7, 0, 1e-9)


def test_garbled_input_fails():
    print("checking empty, NaN, short and misplaced windows", flush=True)
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, 5e-3)
    with pytest.raises(ValueError):
        energy.energy_per_bit([], [], 0.7, 0, 1e-9)
    broken = current.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, broken, 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, current[:-1], 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, current, 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, current, 0.7, 0.6e-9, 0.4e-9)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, current, 0.0, 0, 1e-9)
