# ============================================================================
# test_tuning.py  Tuning fit and worst-corner pick
# ============================================================================
import numpy as np
import pytest

from ermo.tuning import count_span, fit_line, nonlinearity_pct, polynomial, worst

VIN = 0.6 + 0.025 * np.arange(17)


def test_straight_line_is_zero():
    assert nonlinearity_pct(VIN, 2e6 + 9e6 * VIN) == pytest.approx(0.0, abs=1e-9)


def test_one_raised_midpoint():
    # The middle point has no leverage on the slope, so the line rises by
    # delta / 17 and the point stands 16 delta / 17 above it.
    frequency = VIN.copy()
    frequency[8] += 0.004
    assert nonlinearity_pct(VIN, frequency) == pytest.approx(100 * (16 * 0.004 / 17) / 0.4, rel=1e-9)


@pytest.mark.parametrize("bow, expected", [(1.0, 0.631010), (-1.0, 0.683594)])
def test_line_plus_cubic(bow, expected):
    # With m = -8..8 the residual of a cubic is bow h^3 (m^3 - 43 m), largest at
    # the ends (168 h^3), and the span is 0.4 + 0.016 bow.
    frequency = VIN + bow * (VIN - 0.8) ** 3
    assert nonlinearity_pct(VIN, frequency) == pytest.approx(expected, abs=1e-5)


def test_scale_free():
    frequency = VIN + (VIN - 0.8) ** 3
    assert nonlinearity_pct(VIN, 7e6 * frequency) == pytest.approx(nonlinearity_pct(VIN, frequency))


def test_fit_line_recovers_coefficients():
    offset, slope = fit_line(VIN, 1.5e6 + 8e6 * VIN)
    assert offset == pytest.approx(1.5e6)
    assert slope == pytest.approx(8e6)


def test_count_span():
    assert count_span(2.5e6, 6.3e6) == pytest.approx(22 * 3.8e6 / 25e6)


def test_polynomial_needs_points():
    with pytest.raises(ValueError):
        polynomial(VIN[:5], VIN[:5])


@pytest.mark.parametrize("bad", [[1.0] * 16 + [np.nan], [1.0] * 16])
def test_bad_curves_fail(bad):
    with pytest.raises(ValueError):
        nonlinearity_pct(VIN, bad)


FIGURES = {"tt": 0.21, "slow_cold": 0.44, "fast_hot": 0.30}


@pytest.mark.parametrize("order", [list(FIGURES), list(reversed(FIGURES))])
def test_worst_in_both_orders(order):
    figures = {name: FIGURES[name] for name in order}
    assert worst(figures, "max") == ("slow_cold", 0.44)
    assert worst(figures, "min") == ("tt", 0.21)


def test_worst_tie_does_not_follow_order():
    assert worst({"b": 1.0, "a": 1.0}, "max") == worst({"a": 1.0, "b": 1.0}, "max") == ("a", 1.0)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(ValueError):
        worst({"tt": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst({}, "min")
