"""Tests of the expression reader shared by the floorplan and the logic timing estimate."""
import pytest

from revolvingphase import arithmetic


def test_known_answers():
    print("numbers, names, precedence and signs", flush=True)
    assert arithmetic.evaluate("4000.0 / (5.908 * 1.05)", {}) == pytest.approx(644.8077, rel=1e-6)
    assert arithmetic.evaluate("2 - 6 / 3", {}) == pytest.approx(0.0)
    assert arithmetic.evaluate("6 / 3 - 2", {}) == pytest.approx(0.0)
    assert arithmetic.evaluate("-wire * +cap", {"wire": 2, "cap": 1.15}) == pytest.approx(-2.3)


@pytest.mark.parametrize("text", ["2 * unknown", "2 *", "2 ** 3", "abs(2)", "1 / (2 - 2)", ""])
def test_unreadable_expressions_fail(text):
    print(f"{text!r} is refused", flush=True)
    with pytest.raises(arithmetic.ExpressionError):
        arithmetic.evaluate(text, {})
