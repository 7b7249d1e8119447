"""Sampler offset measurement and trim model."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from revolvingphase import offset

ROOT = Path(__file__).resolve().parent.parent


def latch(rising, falling):
    """Return a decision function of a latch that remembers its last decision."""
    def decide(level, state):
        return int(level > rising) if state == 0 else int(not level < falling)
    return decide


def records_of(decide, levels, state=0):
    records = []
    for level in levels:
        state = decide(level, state)
        records.append((level, state))
    return records


def linear_model(zero, hysteresis, step):
    """Return a model whose edges move by step volts a code."""
    rising, falling = zero + hysteresis / 2, zero - hysteresis / 2
    return offset.TrimModel((rising, falling), positive=(15, rising + 15 * step, falling + 15 * step))


def test_code_bits_are_twos_complement():
    print("codes -64, 63, -1, 5 and 0 in seven bits")
    assert offset.code_bits(-64) == [0, 0, 0, 0, 0, 0, 1]
    assert offset.code_bits(63) == [1, 1, 1, 1, 1, 1, 0]
    assert offset.code_bits(-1) == [1] * 7
    assert offset.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert offset.code_bits(0) == [0] * 7


@pytest.mark.parametrize("code", [64, -65, 1.5, True, "3"])
def test_code_out_of_range_fails(code):
    with pytest.raises(offset.OffsetError):
        offset.code_bits(code)


def test_decisions_read_rails_and_fail_between():
    print("output levels at 0.7 V supply")
    assert list(offset.decisions([0.01, 0.69, 0.0, 0.6], 0.7)) == [0, 1, 0, 1]
    with pytest.raises(offset.OffsetError):
        offset.decisions([0.0, 0.35, 0.7], 0.7)
    with pytest.raises(offset.OffsetError):
        offset.decisions([], 0.7)
    with pytest.raises(offset.OffsetError):
        offset.decisions([0.0, float("nan")], 0.7)


def test_brackets_hold_both_edges_of_a_hysteretic_latch():
    print("latch with rising edge +3 mV and falling edge -2 mV, probed up and down")
    decide = latch(0.003, -0.002)
    levels = [0.0, 0.001, 0.0025, 0.0035, 0.002, -0.001, -0.0015, -0.0025, 0.001, 0.004]
    rising, falling = offset.edge_brackets(records_of(decide, levels))
    assert rising.low == pytest.approx(0.0025) and rising.high == pytest.approx(0.0035)
    assert falling.low == pytest.approx(-0.0025) and falling.high == pytest.approx(-0.0015)
    assert rising.closed and falling.closed
    middle = 0.5 * (rising.middle + falling.middle)
    assert middle == pytest.approx(0.0005, abs=1e-4)


def test_brackets_swap_with_the_hysteresis():
    print("the same probes on a latch whose edges lie the other way round")
    levels = [0.0, 0.001, 0.0025, 0.0035, 0.002, -0.001, -0.0015, -0.0025, 0.001, 0.004]
    rising, falling = offset.edge_brackets(records_of(latch(-0.002, 0.003), levels))
    assert rising.low < -0.002 < rising.high and falling.low < 0.003 < falling.high
    assert rising.high < falling.low


def test_brackets_leave_untested_ends_open():
    print("a latch that stays at 0 never tests its falling edge")
    records = records_of(latch(0.05, 0.04), [0.0, 0.01, 0.02, 0.03])
    rising, falling = offset.edge_brackets(records)
    assert rising.low == pytest.approx(0.03) and rising.open_high
    assert falling.open_low and falling.open_high
    assert offset.edge_value(rising) == (pytest.approx(0.03), True)
    assert offset.edge_value(falling) == (None, True)
    assert offset.edge_values(rising, falling) == (pytest.approx(0.03), pytest.approx(0.03), True)


def test_ordered_brackets_close_an_end_from_the_other_edge():
    print("rising edge +3 mV, falling +2.5 mV; the probes never put a 0 below the rising edge after a 0")
    decide = latch(0.003, 0.0025)
    levels = [0.0, 0.004, 0.0028, 0.0022, 0.0035, 0.0031, 0.0029]
    rising, falling = offset.edge_brackets(records_of(decide, levels))
    assert rising.open_low and rising.high == pytest.approx(0.0035)
    rising, falling = offset.edge_brackets(records_of(decide, levels), ordered=True)
    assert rising.low == pytest.approx(0.0022) and rising.high == pytest.approx(0.0035)
    assert falling.low == pytest.approx(0.0022) and falling.high == pytest.approx(0.0028)
    print("a 1 after a 1 at 4 mV, above the rising edge's 0 after a 0 at 2 mV")
    rising, falling = offset.edge_brackets([(0.0, 0), (0.002, 0), (0.005, 1), (0.004, 1)], ordered=True)
    assert falling.high == pytest.approx(0.004) and falling.open_low
    assert rising.low == pytest.approx(0.002) and rising.high == pytest.approx(0.005)


def test_ordered_brackets_fail_on_edges_the_other_way_round():
    print("rising edge -2 mV, falling +3 mV, the falling edge's upper end never set")
    records = records_of(latch(-0.002, 0.003), [0.0, -0.001, 0.001, 0.0025, 0.002])
    unordered = offset.edge_brackets(records)
    assert unordered[1].open_high
    with pytest.raises(offset.OffsetError):
        offset.edge_brackets(records, ordered=True)


def test_contradicting_decisions_fail_beyond_the_tolerance():
    print("a 1 at 2 mV and a 0 at 3 mV, both after a 0")
    records = [(0.0, 0), (0.002, 1), (0.0, 0), (0.003, 0)]
    with pytest.raises(offset.OffsetError, match="remembers more"):
        offset.edge_brackets(records)
    with pytest.raises(offset.OffsetError, match="remembers more"):
        offset.edge_brackets(records, tolerance=0.0005)
    rising, _ = offset.edge_brackets(records, tolerance=0.002)
    assert (rising.low, rising.high) == (pytest.approx(0.002), pytest.approx(0.003))


@pytest.mark.parametrize("records", [[(0.0, 0)], [(0.0, 0), (0.001, 2)], [(0.0, 0), (float("nan"), 1)],
                                     [(0.0, 0), (0.001, True)]])
def test_garbled_records_fail(records):
    with pytest.raises(offset.OffsetError):
        offset.edge_brackets(records)


def test_edge_values_need_one_tested_edge():
    with pytest.raises(offset.OffsetError):
        offset.edge_values(offset.Bracket(), offset.Bracket())


def test_transfer_refers_through_the_stage_gain():
    print("a stage of gain 0.6 with 2 mV of output offset")
    inputs = np.linspace(-0.4, 0.4, 81)
    transfer = offset.Transfer(inputs, 0.6 * inputs + 0.002)
    assert transfer.referred(0.01) == pytest.approx(0.006)
    assert transfer.referred(-0.02) == pytest.approx(-0.012)
    assert offset.centre_offset(0.012, 0.008, transfer) == pytest.approx(0.006)
    with pytest.raises(offset.OffsetError):
        transfer(0.5)


@pytest.mark.parametrize("inputs, outputs", [
    ([-0.1, 0.1, 0.0], [-0.06, 0.06, 0.0]),
    ([-0.1, 0.0, 0.1], [0.06, 0.0, -0.06]),
    ([0.0, 0.1, 0.2], [0.0, 0.06, 0.12]),
    ([-0.1, 0.1], [-0.06, 0.06]),
    ([-0.1, 0.0, 0.1], [-0.06, float("nan"), 0.06]),
])
def test_garbled_transfer_fails(inputs, outputs):
    with pytest.raises(offset.OffsetError):
        offset.Transfer(inputs, outputs)


def test_model_moves_the_edges_with_the_design_law():
    print("2 mV a code, 4 mV of hysteresis about -10 mV")
    model = linear_model(-0.010, 0.004, 0.002)
    assert offset.TrimModel.units(0) == 1 and offset.TrimModel.units(-1) == -1 and offset.TrimModel.units(63) == 127
    assert model.centre(0) == pytest.approx(-0.010)
    assert model.centre(5) == pytest.approx(0.0)
    assert model.centre(-3) == pytest.approx(-0.016)
    assert model.threshold(5, offset.RISING) == pytest.approx(0.002)
    assert model.threshold(5, offset.FALLING) == pytest.approx(-0.002)


def test_model_decides_with_its_memory():
    print("idle input inside the band keeps the state, outside it sets it")
    model = linear_model(-0.010, 0.004, 0.002)
    assert model.decide(5, 0) == 0 and model.decide(5, 1) == 1
    assert model.decide(0, 0) == 1 and model.decide(0, 1) == 1
    assert model.decide(10, 0) == 0 and model.decide(10, 1) == 0


def test_model_keeps_a_measured_wrong_sign():
    print("a measured point that moved the edges down for a positive code")
    model = offset.TrimModel((0.001, -0.001), positive=(15, -0.059, -0.061))
    assert model.centre(15) < model.centre(0) < model.centre(-5)
    assert model.decide(20, 0) == 1


def test_model_borrows_the_other_side():
    model = offset.TrimModel((0.0, 0.0), negative=(-16, -0.032, -0.032))
    assert model.centre(15) == pytest.approx(0.030)
    assert model.centre(-8) == pytest.approx(-0.016)


@pytest.mark.parametrize("arguments", [
    dict(zero=(0.0, 0.0)),
    dict(zero=(0.0,), positive=(15, 0.03, 0.03)),
    dict(zero=(0.0, 0.0), positive=(-16, 0.03, 0.03)),
    dict(zero=(0.0, 0.0), negative=(0, 0.03, 0.03)),
    dict(zero=(0.0, 0.0), positive=(64, 0.03, 0.03)),
    dict(zero=(0.0, 0.0), positive=(15, 0.03)),
    dict(zero=(0.0, math.nan), positive=(15, 0.03, 0.03)),
])
def test_incomplete_model_fails(arguments):
    with pytest.raises(offset.OffsetError):
        offset.TrimModel(**arguments)


def test_model_round_trip_and_missing_entry():
    model = linear_model(0.004, 0.002, 0.0015)
    again = offset.TrimModel.from_dict(model.as_dict())
    assert [again.centre(code) for code in (-30, 0, 30)] == pytest.approx([model.centre(code) for code in (-30, 0, 30)])
    with pytest.raises(offset.OffsetError):
        offset.TrimModel.from_dict({"positive": [15, 0.03, 0.03]})


def test_largest_step_takes_the_steeper_side():
    print("3 mV a code above 0 and 5 mV below, then the other way, through a stage of gain 0.5")
    model = offset.TrimModel((0.0, 0.0), negative=(-16, -0.080, -0.080), positive=(15, 0.045, 0.045))
    transfer = offset.Transfer(np.linspace(-1, 1, 201), 0.5 * np.linspace(-1, 1, 201))
    assert offset.largest_step(model, transfer) == pytest.approx(0.0025)
    model = offset.TrimModel((0.0, 0.0), negative=(-16, -0.048, -0.048), positive=(15, 0.075, 0.075))
    assert offset.largest_step(model, transfer) == pytest.approx(0.0025)


def test_held_against_reads_how_far_a_code_pushes():
    print("a code that raises the threshold to +40 mV, probed up to 60 mV")
    records = [(0.0, 0), (0.02, 0), (0.05, 1), (0.035, 0), (0.045, 1), (0.06, 1)]
    assert offset.held_against(records, 1) == (pytest.approx(0.035), "within")
    print("the same code with the trim swapped, which lowers the threshold")
    records = [(0.0, 1), (-0.02, 1), (-0.05, 0), (-0.035, 1), (-0.045, 0)]
    assert offset.held_against(records, -1) == (pytest.approx(-0.035), "within")
    assert offset.held_against([(0.0, 0), (0.1, 0), (0.2, 0)], 1) == (pytest.approx(0.2), "beyond")
    assert offset.held_against([(0.0, 0), (-0.1, 1), (-0.2, 1)], 1) == (pytest.approx(-0.2), "short")
    with pytest.raises(offset.OffsetError):
        offset.held_against([(0.0, 0)], 1)
    with pytest.raises(offset.OffsetError):
        offset.held_against([(0.0, 0), (0.1, 0)], 0)


def test_step_spread_reads_the_seeds_in_any_order():
    print("steps of 1, 2 and 3 mV in two orders")
    for steps in ([0.001, 0.002, 0.003], [0.003, 0.001, 0.002]):
        smallest, mean, largest, sigma = offset.step_spread(steps)
        assert (smallest, mean, largest) == pytest.approx((0.001, 0.002, 0.003))
        assert sigma == pytest.approx(math.sqrt(2 / 3) / 2)


@pytest.mark.parametrize("steps", [[], [0.001], [0.001, math.nan], [0.001, -0.0002], [0.001, 0.0]])
def test_step_spread_of_a_missing_or_turned_step_fails(steps):
    with pytest.raises(offset.OffsetError):
        offset.step_spread(steps)


@pytest.mark.parametrize("values, index", [([0.002, -0.009, 0.004], 1), ([-0.009, 0.002, 0.004], 0),
                                           ([0.004, 0.002, -0.009], 2), ([0.009, -0.002], 0), ([-0.002, 0.009], 1)])
def test_worst_picks_the_largest_magnitude_in_any_order(values, index):
    position, value = offset.worst(values)
    assert position == index and value == values[index]


@pytest.mark.parametrize("values", [[], [0.001, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(offset.OffsetError):
        offset.worst(values)


def searcher():
    pytest.importorskip("cocotb_tools.runner")
    sys.path.insert(0, str(ROOT / "tb" / "offset"))
    import search
    return search


def test_logic_search_trims_measured_edges(tmp_path):
    print("rtl/trim_search.sv in Icarus on ten models with 4 mV of hysteresis and 2 mV steps")
    search = searcher()
    zeros = np.linspace(-0.045, 0.045, 10)
    models = [linear_model(zero, 0.004, 0.002) for zero in zeros]
    codes = search.search(models, tmp_path / "build")
    residuals = [model.centre(code) for model, code in zip(models, codes)]
    print("codes", codes)
    print("residuals mV", np.round(np.array(residuals) * 1e3, 2).tolist())
    assert all(abs(residual) <= 0.004 + 1e-9 for residual in residuals)


def test_logic_search_runs_away_from_a_swapped_trim(tmp_path):
    print("the same samplers with the trim's outputs swapped: the search keeps the design's sign")
    search = searcher()
    zeros = np.linspace(-0.045, 0.045, 8)
    models = [linear_model(zero, 0.004, -0.002) for zero in zeros]
    codes = search.search(models, tmp_path / "build")
    print("codes", codes)
    residuals = [abs(model.centre(code)) for model, code in zip(models, codes)]
    assert max(residuals) > 0.05
    assert all(code in (offset.CODE_MIN, offset.CODE_MAX, -1, 0) or abs(zero) < 0.004
               for code, zero in zip(codes, zeros))
