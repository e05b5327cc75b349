# ============================================================================
# test_agreement.py  Model against transistor mean counts
# ============================================================================
import numpy as np
import pytest

from ermo.tuning import agreement_pct

CLOCK = 25e6
PHASES = 11
COUNTED = 100

# slow_cold mean counts at 1.0, 0.8 and 0.6 V, the smallest span of the corners
MEANS = np.array([4.450, 2.890, 1.317])
RING_HZ = MEANS * CLOCK / (2 * PHASES)


def window_mean(frequency, start):
    """Mean count of one window, as the XOR readout counts a ring started at phase start.

    Phase k changes level where twice the ring phase crosses an integer plus
    k / 11, so the ring makes 22 edges a period. Each clock counts the phases
    whose sampled level differs from the clock before.
    """
    ring = start + frequency * np.arange(COUNTED + 1) / CLOCK
    levels = np.floor(2 * ring[:, None] - np.arange(PHASES) / PHASES) % 2
    return np.sum(levels[1:] != levels[:-1]) / COUNTED


def means(frequencies, start):
    return [window_mean(frequency, start) for frequency in frequencies]


# ----------------------------------------------------------------------------
# Synthetic rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_ring_half_percent_off(sign):
    # The model ring runs 0.5% of the frequency span fast (or slow) at every
    # level, and each of its windows starts from the transistor ring's phase.
    offset = sign * 0.005 * (RING_HZ[0] - RING_HZ[2])
    for start in np.arange(20) / 20 + 0.013:
        transistor = means(RING_HZ, start)
        model = means(RING_HZ + offset, start)
        assert agreement_pct(transistor, model) == pytest.approx(0.5, abs=0.35)


def test_equal_rings_agree():
    for start in np.arange(20) / 20 + 0.013:
        assert agreement_pct(means(RING_HZ, start), means(RING_HZ, start)) == 0.0


def test_window_mean_is_22_edges_a_period():
    assert window_mean(RING_HZ[0], 0.013) == pytest.approx(MEANS[0], abs=1 / COUNTED)


# ----------------------------------------------------------------------------
# Known means
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gaps", [(0.01, -0.02, 0.005), (0.005, -0.02, 0.01), (-0.02, 0.01, 0.005)])
def test_largest_gap_over_span(gaps):
    transistor = [5.0, 3.4, 1.8]
    model = np.add(transistor, gaps)
    assert agreement_pct(transistor, model) == pytest.approx(100 * 0.02 / 3.2, rel=1e-12)


def test_span_is_the_transistor_span():
    narrow, wide = [5.0, 3.4, 1.8], [5.064, 3.432, 1.8]
    assert agreement_pct(narrow, wide) == pytest.approx(2.0, rel=1e-9)
    assert agreement_pct(wide, narrow) == pytest.approx(100 * 0.064 / 3.264, rel=1e-9)


@pytest.mark.parametrize("transistor, model", [
    ([5.0, 3.4], [5.0, 3.4]),
    ([5.0, 3.4, 1.8], [5.0, np.nan, 1.8]),
    ([1.8, 3.4, 5.0], [1.8, 3.4, 5.0]),
    ([5.0, 3.4, 1.8, 0.2], [5.0, 3.4, 1.8, 0.2]),
])
def test_bad_means_fail(transistor, model):
    with pytest.raises(ValueError):
        agreement_pct(transistor, model)
