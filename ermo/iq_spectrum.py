# ============================================================================
# iq_spectrum.py  Complex spectrum of the I/Q words, image rejection
# ============================================================================
"""Spectrum of data_i + j data_q, corrected for the CIC droop, and the image rejection."""

import numpy as np

from . import spectrum
from .spectrum import DC_BINS, POINTS, TONE_SIDE, WORD_SCALE


def counts(words):
    """Counts of one channel's record after the skip, its mean taken out."""
    values = spectrum.record(words) / WORD_SCALE
    return values - values.mean()


def complex_spectrum(words_i, words_q, osr):
    """(bins, frequency_hz, power) from -POINTS/2 to POINTS/2 - 1, power in counts squared.

    The window and scale are those of spectrum.spectrum, so a complex tone of
    amplitude A counts (I = A cos, Q = A sin) sums to A^2 over its bins.
    """
    spectrum.check_ratio(osr)
    signal = counts(words_i) + 1j * counts(words_q)
    taper = spectrum.window()
    power = np.abs(np.fft.fft(signal * taper)) ** 2 / (POINTS * np.sum(taper ** 2))
    bins = np.fft.fftfreq(POINTS, 1.0 / POINTS).astype(int)

    order = np.argsort(bins)
    bins, power = bins[order], power[order]
    frequency = bins * spectrum.resolution(osr)
    return bins, frequency, power / spectrum.cic_response(frequency, osr) ** 2


def band_power(bins, power, centre):
    return float(np.sum(power[np.abs(bins - centre) <= TONE_SIDE]))


def image_rejection_db(words_i, words_q, osr, bin):
    """Power in bin-3 to bin+3 over the power in -bin-3 to -bin+3, in dB.

    A tone at -bin (I and Q swapped, or a negative frequency) reads negative.
    """
    spectrum.check_bin(bin)
    bins, _, power = complex_spectrum(words_i, words_q, osr)
    tone, image = band_power(bins, power, bin), band_power(bins, power, -bin)
    if tone <= 0 or image <= 0:
        raise ValueError("the record has no power at the tone or at its image")
    return 10 * np.log10(tone / image)


def peak_bin(words_i, words_q, osr):
    """The bin of the largest power outside bins -3 to 3."""
    bins, _, power = complex_spectrum(words_i, words_q, osr)
    outside = np.abs(bins) >= DC_BINS
    return int(bins[outside][np.argmax(power[outside])])
