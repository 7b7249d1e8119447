"""Ring supply pushing, ripple transfer and code-step kick."""
import numpy as np
import pytest

from revolvingphase import ring

STEP = 1e-12


def modulated(depth, ripple, stop, frequency=4e9, quadrature=False):
    """Return a phase pair whose frequency is frequency x (1 + depth x sin(2 pi ripple t)), or cos."""
    time = np.arange(0, stop + 1e-9, STEP)
    angle = 2 * np.pi * ripple * time
    integral = np.sin(angle) if quadrature else -np.cos(angle)
    cycles = frequency * time + frequency * depth * integral / (2 * np.pi * ripple)
    positive = 0.55 + 0.15 * np.sin(2 * np.pi * cycles)
    return time, positive, 1.1 - positive


def stepped(before, after, step, stop, delay=0.0):
    """Return a phase pair that runs at before, then at after from step, with every later edge delay late."""
    time = np.arange(0, stop, STEP)
    cycles = np.where(time < step, before * time, before * step + after * (time - step - delay))
    positive = 0.55 + 0.15 * np.sin(2 * np.pi * cycles)
    return time, positive, 1.1 - positive


# pushing from three fixed-code runs

def test_pushing_slopes_of_known_points():
    print("pushing: -0.01 %/mV up, -0.02 %/mV down", flush=True)
    up, down = ring.pushing(4e9, 4e9 * (1 - 0.0005), 4e9 * (1 + 0.001), 5)
    assert up == pytest.approx(-0.01, rel=1e-6)
    assert down == pytest.approx(-0.02, rel=1e-6)


def test_pushing_sign_follows_the_frequency():
    print("pushing: a ring that speeds up with vdd reads positive", flush=True)
    up, down = ring.pushing(4e9, 4.002e9, 3.998e9, 5)
    assert up == pytest.approx(0.01, rel=1e-6)
    assert down == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("order", [(-0.02, 0.015), (0.015, -0.02)])
def test_worst_keeps_sign_in_both_orders(order):
    print(f"worst of {order}", flush=True)
    assert ring.worst(order) == -0.02


@pytest.mark.parametrize("points", [(0, 4e9, 4e9, 5), (4e9, float("nan"), 4e9, 5), (4e9, 4e9, -1, 5),
                                    (4e9, 4e9, 4e9, 0), (4e9, 4e9, 4e9, float("nan"))])
def test_pushing_needs_good_points(points):
    print(f"pushing from {points}", flush=True)
    with pytest.raises(ring.RingError):
        ring.pushing(*points)


@pytest.mark.parametrize("values", [[], [float("nan")]])
def test_worst_needs_values(values):
    print(f"worst of {values}", flush=True)
    with pytest.raises(ring.RingError):
        ring.worst(values)


# ripple transfer

@pytest.mark.parametrize("ripple, stop", [(100e6, 20e-9), (10e6, 102e-9)])
def test_ripple_transfer_of_a_known_depth(ripple, stop):
    print(f"ripple at {ripple / 1e6:.0f} MHz: 0.05 % of frequency on 5 mV is 0.01 %/mV", flush=True)
    time, positive, negative = modulated(0.0005, ripple, stop)
    value = ring.ripple_transfer(time, positive, negative, 1e-9, stop, ripple, 5)
    assert value == pytest.approx(0.01, rel=0.03)


def test_ripple_transfer_sign():
    print("a ring that slows as the supply rises reads negative", flush=True)
    time, positive, negative = modulated(-0.0005, 100e6, 20e-9)
    assert ring.ripple_transfer(time, positive, negative, 0, 20e-9, 100e6, 5) == pytest.approx(-0.01, rel=0.03)


def test_ripple_transfer_counts_a_lagging_response():
    print("a response a quarter period late keeps its depth", flush=True)
    time, positive, negative = modulated(0.0005, 100e6, 20e-9, quadrature=True)
    assert abs(ring.ripple_transfer(time, positive, negative, 0, 20e-9, 100e6, 5)) == pytest.approx(0.01, rel=0.03)


def test_ripple_transfer_of_a_quiet_ring_is_small():
    print("an unmodulated ring", flush=True)
    time, positive, negative = modulated(0.0, 100e6, 20e-9)
    assert abs(ring.ripple_transfer(time, positive, negative, 0, 20e-9, 100e6, 5)) < 1e-4


def test_ripple_transfer_needs_a_whole_period():
    print("a record shorter than one ripple period", flush=True)
    time, positive, negative = modulated(0.0005, 10e6, 50e-9)
    with pytest.raises(ring.RingError):
        ring.ripple_transfer(time, positive, negative, 0, 50e-9, 10e6, 5)


@pytest.mark.parametrize("case", ["nan", "stopped", "amplitude", "ripple"])
def test_ripple_transfer_rejects_garbled_input(case):
    print(f"ripple transfer with a {case} input", flush=True)
    time, positive, negative = modulated(0.0005, 100e6, 20e-9)
    ripple, amplitude = 100e6, 5
    if case == "nan":
        positive[500] = np.nan
    elif case == "stopped":
        positive[time > 5e-9] = 0.55
        negative[time > 5e-9] = 0.55
    elif case == "amplitude":
        amplitude = 0
    else:
        ripple = -1
    with pytest.raises(ring.RingError):
        ring.ripple_transfer(time, positive, negative, 0, 20e-9, ripple, amplitude)


# code step across the carry

def test_kick_of_a_late_step():
    print("a step of +0.1 % that leaves every later edge 1.5 ps late", flush=True)
    time, positive, negative = stepped(4e9, 4.004e9, 3.1e-9, 8e-9, delay=1.5e-12)
    change, kick = ring.code_step_kick(time, positive, negative, 1e-9, 3.1e-9, 1e-9, 7.9e-9)
    assert change == pytest.approx(0.001, rel=0.01)
    assert kick == pytest.approx(1.5e-12, abs=0.02e-12)


def test_kick_of_an_early_step_is_negative():
    print("a step of -0.05 % that leaves every later edge 0.7 ps early", flush=True)
    time, positive, negative = stepped(4e9, 3.998e9, 3.1e-9, 8e-9, delay=-0.7e-12)
    change, kick = ring.code_step_kick(time, positive, negative, 1e-9, 3.1e-9, 1e-9, 7.9e-9)
    assert change == pytest.approx(-0.0005, rel=0.02)
    assert kick == pytest.approx(-0.7e-12, abs=0.02e-12)


def test_clean_step_has_no_kick():
    print("a step with no phase kick", flush=True)
    time, positive, negative = stepped(4e9, 4.004e9, 3.1e-9, 8e-9)
    _, kick = ring.code_step_kick(time, positive, negative, 1e-9, 3.1e-9, 1e-9, 7.9e-9)
    assert abs(kick) < 0.02e-12


@pytest.mark.parametrize("window", [(1e-9, 7.5e-9, 1e-9, 7.9e-9), (3e-9, 1e-9, 1e-9, 7.9e-9), (1e-9, 3.1e-9, 1e-9, 9e-9)])
def test_kick_needs_edges_on_both_sides(window):
    print(f"code step window {window}", flush=True)
    time, positive, negative = stepped(4e9, 4.004e9, 3.1e-9, 8e-9)
    with pytest.raises(ring.RingError):
        ring.code_step_kick(time, positive, negative, *window)
