"""Proportional steps apart, hysteresis, ring walk and supply pushing in the model."""
import dataclasses
import json
import math

import numpy as np
import pytest

from model import eye as model_eye
from model.lane import LaneModel, alexander_votes
from model.parameters import ParameterError, load
from test_model_lane import exact_table, lane, prbs_errors, stream
from test_model_parameters import make


# parameter set

def test_steps_default_to_prop_step():
    print("a set without separate steps takes prop_step for both", flush=True)
    parameters = make(prop_step=0.0008)
    assert parameters.step_up == parameters.step_down == 0.0008


def test_steps_apart_must_have_prop_step_as_mean():
    print("up 0.0019 and down 0.0005 a unit, prop_step 0.0012", flush=True)
    parameters = make(prop_step=0.0012, prop_step_up=0.0019, prop_step_down=0.0005)
    assert (parameters.step_up, parameters.step_down) == (0.0019, 0.0005)
    with pytest.raises(ParameterError):
        make(prop_step=0.0019, prop_step_up=0.0019, prop_step_down=0.0005)
    with pytest.raises(ParameterError):
        make(prop_step=0.0012, prop_step_up=0.0019)
    with pytest.raises(ParameterError):
        make(prop_step=0.0012, prop_step_up="fast", prop_step_down=0.0005)


@pytest.mark.parametrize("changes", [dict(hysteresis=-1e-3), dict(hysteresis=[1e-3] * 7),
                                     dict(hysteresis="4 mV"), dict(ring_walk=-1e-13), dict(ring_walk=float("nan")),
                                     dict(supply_pushing=[[1e7, -1.0], [0, -1.2]]),
                                     dict(supply_pushing=[[0, -1.0, 3]]), dict(supply_pushing=[[-1, 0.1]])])
def test_garbled_additions_fail(changes):
    print(f"garbled additions {changes}", flush=True)
    with pytest.raises(ParameterError):
        make(**changes)


def test_old_files_stay_readable_and_new_fields_round_trip(tmp_path):
    print("a file without the new fields, then one with them", flush=True)
    parameters = make()
    path = tmp_path / "old.json"
    parameters.save(path)
    record = json.loads(path.read_text())
    for name in ("prop_step_up", "prop_step_down", "hysteresis", "ring_walk", "supply_pushing"):
        del record[name]
    path.write_text(json.dumps(record))
    old = load(path)
    assert old.step_up == old.prop_step and old.ring_walk == 0 and old.pushing(1e7) == 0

    newer = make(prop_step=0.0012, prop_step_up=0.0019, prop_step_down=0.0005, hysteresis=[4e-3] * 8,
                 ring_walk=0.3e-12, supply_pushing=[[0, -1.1], [1e7, -1.0], [1e8, -0.4]])
    newer.save(path)
    again = load(path)
    assert again.sampler_hysteresis() == [4e-3] * 8
    assert again.pushing(1e8) == pytest.approx(-0.4)


def test_pushing_interpolates_in_log_frequency():
    print("pushing -1.2 at DC, -1.0 at 10 MHz, -0.4 at 100 MHz", flush=True)
    parameters = make(supply_pushing=[[0, -1.2], [1e7, -1.0], [1e8, -0.4]])
    assert parameters.pushing(0.0) == pytest.approx(-1.2)
    assert parameters.pushing(5e6) == pytest.approx(-1.1)
    assert parameters.pushing(math.sqrt(1e7 * 1e8)) == pytest.approx(-0.7)
    assert parameters.pushing(1e9) == pytest.approx(-0.4)
    with pytest.raises(ParameterError):
        parameters.pushing(-1.0)


# proportional units

def test_votes_count_up_and_down_units_apart():
    print("patterns that switch four up, four dn, and both at once", flush=True)
    assert alexander_votes([1, 0, 1, 0, 0, 1, 0, 1], 0, 1) == (4, 0)
    assert alexander_votes([1, 0, 1, 0, 1, 0, 1, 0], 0, 0) == (0, 4)
    assert alexander_votes([1, 1, 1, 1, 0, 0, 0, 0], 1, 0) == (4, 4)


def test_unequal_units_shift_the_ring_on_both_votes():
    print("a 1010 line sampled mid-bit switches every up and dn unit, 0.19 % up against 0.05 % down", flush=True)
    model = lane(prop_en=True, pattern="1010", prop_step=0.0012, prop_step_up=0.0019, prop_step_down=0.0005,
                 prop_latency_cycles=1.0)
    for _ in range(4):
        model.cycle()
    model.votes = [(4, 4)] * len(model.votes)
    before = model.time
    model.cycle()
    expected = 1 / (4e9 * (1 + 4 * 0.0019 - 4 * 0.0005))
    assert model.time - before == pytest.approx(expected, rel=1e-9)

    # Swap the steps and the ring moves the other way
    swapped = lane(prop_en=True, pattern="1010", prop_step=0.0012, prop_step_up=0.0005, prop_step_down=0.0019,
                   prop_latency_cycles=1.0)
    swapped.votes = [(4, 4)] * len(swapped.votes)
    start = swapped.time
    swapped.cycle()
    assert swapped.time - start == pytest.approx(1 / (4e9 * (1 - 4 * 0.0014)), rel=1e-9)


def test_negative_steps_turn_the_feedback_positive():
    print("up units that slow the ring, as with up and dn exchanged, against the same steps with their signs", flush=True)
    for up, down, tracks in ((0.0006, 0.0010, True), (-0.0006, -0.0010, False)):
        model = lane(ppm=300, ring_ppm=0, prop_en=True, pattern="1010", prop_step=(up + down) / 2,
                     prop_step_up=up, prop_step_down=down)
        stream(model, 20)
        model.set_line("prbs7", 300)
        data, _, _ = stream(model, 400)
        assert (prbs_errors(data[-2000:]) == 0) == tracks


# hysteresis

def test_hysteresis_keeps_the_last_decision():
    print("8 mV of hysteresis on a 3 mV offset, idle line, no noise", flush=True)
    sticky = lane(pattern="idle", hysteresis=8e-3, offsets=[3e-3] * 8)
    sticky.noise = 0.0
    sticky.previous = [0] * 8
    assert sticky.cycle() == [0] * 8
    sticky.previous = [1] * 8
    assert sticky.cycle() == [1] * 8

    # A 3 mV offset beats 4 mV of hysteresis, whose half is 2 mV
    loose = lane(pattern="idle", hysteresis=4e-3, offsets=[3e-3] * 8)
    loose.noise = 0.0
    loose.previous = [0] * 8
    assert loose.cycle() == [1] * 8
    loose = lane(pattern="idle", hysteresis=4e-3, offsets=[-3e-3] * 8)
    loose.noise = 0.0
    loose.previous = [1] * 8
    assert loose.cycle() == [0] * 8


def test_hysteresis_for_one_sampler_only():
    print("hysteresis on e3 alone", flush=True)
    model = lane(pattern="idle", hysteresis=[0.0] * 7 + [8e-3], offsets=[-1e-3] * 8)
    model.noise = 0.0
    model.previous = [1] * 8
    assert model.cycle() == [0] * 7 + [1]


def test_tracked_eye_narrows_with_hysteresis():
    print("tracked eye with 0 and 40 mV of hysteresis, 4000 bits", flush=True)
    parameters = make(band_table=exact_table(4e9))
    plain = model_eye.tracked_eye(parameters, 0.0, bits=4000)
    sticky = model_eye.tracked_eye(dataclasses.replace(parameters, hysteresis=40e-3), 0.0, bits=4000)
    assert sticky.height < plain.height - 30e-3
    assert sticky.width_ui < plain.width_ui


# ring walk

def open_walk(walk, cycles, runs, seed):
    """Return the phase (s) of free-running rings against an ideal clock after cycles, one a run."""
    parameters = make(band_table=exact_table(4e9), ring_walk=walk)
    found = []
    for run in range(runs):
        model = LaneModel(parameters, seed=seed + run)
        model.set_controls(3, 512, [0] * 8, False)
        for _ in range(cycles):
            model.cycle()
        found.append(model.time - cycles * 250e-12)
    return np.array(found)


def test_open_loop_walk_variance_grows_with_cycles():
    print("open loop, 0.3 ps per root cycle, 200 rings of 100 cycles", flush=True)
    walk, cycles, runs = 0.3e-12, 100, 200
    phases = open_walk(walk, cycles, runs, seed=11)
    expected = cycles * walk ** 2
    # The variance of 200 Gaussian draws has a relative error of sqrt(2 / 200), 0.1
    assert np.var(phases) == pytest.approx(expected, rel=0.35)
    assert abs(np.mean(phases)) < 4 * math.sqrt(expected / runs)
    assert np.all(open_walk(0.0, cycles, 2, seed=11) == pytest.approx(0.0, abs=1e-18))


def tracked_rms(walk, bits=8000):
    parameters = make(band_table=exact_table(4e9), ring_walk=walk)
    return model_eye.tracked_eye(parameters, 0.0, bits=bits).phase_rms


def test_closed_loop_tracks_part_of_the_walk():
    print("closed loop, walk 0, 0.3 and 0.9 ps per root cycle", flush=True)
    quiet, some, more = (tracked_rms(walk) for walk in (0.0, 0.3e-12, 0.9e-12))
    assert quiet < some < more

    # Over the tracked run of 2000 cycles the open walk would reach 0.9 ps x sqrt(2000)
    assert more < 0.9e-12 * math.sqrt(2000) / 10


# supply

def test_ripple_moves_the_ring_by_its_pushing():
    print("10 mVpp at 10 MHz on a ring pushed -1.0 a volt there", flush=True)
    model = lane(supply_pushing=[[0, -1.2], [1e7, -1.0], [1e8, -0.4]])
    model.set_supply_ripple(0.01, 1e7)
    model.time = 25e-9
    assert model.ring_frequency() == pytest.approx(4e9 * (1 - 0.005))
    model.time = 75e-9
    assert model.ring_frequency() == pytest.approx(4e9 * (1 + 0.005))
    model.set_supply_ripple(0.0, 1e7)
    assert model.ring_frequency() == pytest.approx(4e9)


def test_supply_step_takes_the_dc_pushing():
    print("a 5 mV step on a ring pushed -1.2 a volt at DC", flush=True)
    model = lane(supply_pushing=[[0, -1.2], [1e7, -1.0]])
    model.set_supply_step(0.005)
    assert model.ring_frequency() == pytest.approx(4e9 * (1 - 0.006))
    with pytest.raises(ValueError):
        model.set_supply_step(float("nan"))
    with pytest.raises(ValueError):
        model.set_supply_ripple(0.01, 0)
    with pytest.raises(ValueError):
        model.set_supply_ripple(-0.01, 1e7)
