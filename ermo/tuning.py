# ============================================================================
# tuning.py  Tuning-curve fit and nonlinearity
# ============================================================================
"""Straight-line fit of ring frequency against input, and worst-corner picks."""

import numpy as np


def fit_line(vin, frequency):
    """Least-squares line through the points, as (offset, slope)."""
    vin, frequency = np.asarray(vin, float), np.asarray(frequency, float)
    if vin.shape != frequency.shape or len(vin) < 3:
        raise ValueError("a line fit needs three or more matched points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(frequency))):
        raise ValueError("a tuning point is not finite")
    slope, offset = np.polyfit(vin, frequency, 1)
    return offset, slope


def nonlinearity_pct(vin, frequency):
    """Largest distance from the best-fit line, in percent of the frequency span.

    The span is the largest less the smallest frequency of the curve.
    """
    offset, slope = fit_line(vin, frequency)
    frequency = np.asarray(frequency, float)
    span = frequency.max() - frequency.min()
    if span <= 0:
        raise ValueError("the tuning curve has no span")
    error = frequency - (offset + slope * np.asarray(vin, float))
    return 100.0 * np.max(np.abs(error)) / span


def count_span(frequency_low, frequency_high, clock=25e6):
    """Mean-count span of the modulator between two ring frequencies (22 edges per period)."""
    return 22.0 * (frequency_high - frequency_low) / clock


def polynomial(vin, frequency, order=5):
    """Tuning polynomial, highest power first, in Hz against volts."""
    vin = np.asarray(vin, float)
    if len(vin) < order + 2:
        raise ValueError(f"a polynomial of order {order} needs at least {order + 2} points")
    return np.polyfit(vin, np.asarray(frequency, float), order)


def worst(figures, sense):
    """The worst of {corner: value}: the largest for sense 'max', the smallest for 'min'.

    Returns (corner, value). Ties go to the corner name that sorts first, so the
    answer does not depend on the order of the input.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense}")
    if not figures:
        raise ValueError("no figures to pick from")
    for corner, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{corner}: figure is not finite")
    sign = -1.0 if sense == "max" else 1.0
    corner = min(figures, key=lambda name: (sign * figures[name], name))
    return corner, figures[corner]


def agreement_pct(transistor_means, model_means):
    """Largest gap between model and transistor mean counts, in percent of the transistor span.

    Both lists hold the means at 1.0, 0.8 and 0.6 V, in that order, and the
    span is the transistor mean at 1.0 V less that at 0.6 V.
    """
    transistor, model = np.asarray(transistor_means, float), np.asarray(model_means, float)
    if transistor.shape != (3,) or model.shape != (3,):
        raise ValueError("agreement needs three mean counts from each run, at 1.0, 0.8 and 0.6 V")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a mean count is not finite")
    span = transistor[0] - transistor[2]
    if span <= 0:
        raise ValueError(f"the transistor span is {span:.4g} counts, so the levels are missing or out of order")
    return 100.0 * np.max(np.abs(model - transistor)) / span
