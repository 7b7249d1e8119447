"""PRBS7 and preamble."""
import pytest

from revolvingphase import prbs


def test_period_follows_recurrence():
    print("checking PRBS7 against b[n] = b[n-6] ^ b[n-7]", flush=True)
    bits = prbs.prbs7()
    assert len(bits) == 127
    for n in range(127):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_period_has_64_ones_and_no_shorter_period():
    print("checking PRBS7 balance and period", flush=True)
    bits = prbs.prbs7(254)
    assert sum(bits[:127]) == 64
    assert bits[127:] == bits[:127]
    for period in range(1, 127):
        assert bits[period:period + 127] != bits[:127]


def test_longest_runs_are_seven_ones_and_six_zeros():
    print("checking PRBS7 run lengths", flush=True)
    text = "".join(map(str, prbs.prbs7(254)))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_fixed_seed_start():
    print("checking the fixed seed's first bits", flush=True)
    assert prbs.prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_preamble():
    print("checking the 1010 preamble", flush=True)
    assert prbs.preamble(5) == [1, 0, 1, 0, 1]
    assert prbs.preamble(0) == []


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_fails(seed):
    print(f"checking that seed {seed} fails", flush=True)
    with pytest.raises(ValueError):
        prbs.prbs7(seed=seed)


def test_negative_lengths_fail():
    print("checking negative lengths", flush=True)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(ValueError):
        prbs.preamble(-2)
