# ============================================================================
# test_spectrum.py  Droop-corrected spectrum, SNDR and tone bin
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from ermo.spectrum import (CLOCK, FULL_SCALE_V, POINTS, SKIP, WORD_SCALE, cic_response, dynamic_range_db,
                           sndr_db, spectrum, tone_bin)

CASES = Path(__file__).resolve().parent / "cases"
LENGTH = SKIP + POINTS
SPACING = 7
SPAN = 3.5
FULL_SCALE = FULL_SCALE_V * SPAN / 0.4


def bin_frequency(bin, osr):
    return bin * CLOCK / osr / POINTS


def sine(bin, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(LENGTH) / POINTS + phase)


def words(counts):
    return np.round(np.asarray(counts) * WORD_SCALE)


def white(tone, power, osr, seed):
    """Counts of white noise of the given power, as the decimator would pass it.

    The noise is built from random-phase lines on every seventh bin in line
    with the tone, so that the window's seven-bin spread of one line never
    overlaps another, the tone or bins 0 to 3. Its power in band is then
    exact, where a Gaussian record scatters by 0.13 dB (one sigma).
    """
    bins = [bin for bin in range(tone % SPACING, POINTS // 2 - 3, SPACING) if bin >= SPACING and bin != tone]
    amplitude = np.sqrt(2 * power / len(bins))
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    shaped = cic_response(bin_frequency(np.array(bins), osr), osr)
    return sum(sine(bin, amplitude * gain, phase) for bin, gain, phase in zip(bins, shaped, phases))


def tone_and_noise(osr, amplitude, sndr, offset, seed):
    tone = tone_bin(osr)
    power = amplitude ** 2 / 2 / 10 ** (sndr / 10)
    droop = cic_response(bin_frequency(tone, osr), osr)
    return words(offset + sine(tone, amplitude * droop) + white(tone, power, osr, seed)), tone


def tone_power(power, bin):
    return np.sum(power[bin - 3:bin + 4])


# ----------------------------------------------------------------------------
# Known SNDR
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [512, 256])
def test_tone_in_white_noise(osr):
    record, tone = tone_and_noise(osr, amplitude=1.2, sndr=55.0, offset=5.5, seed=3)
    assert sndr_db(record, osr, tone) == pytest.approx(55.0, abs=0.1)


@pytest.mark.parametrize("osr", [512, 256])
def test_small_tone_beside_large_dc(osr):
    # A -60 dBFS tone on 4.4 counts. The window spreads an unsubtracted DC
    # level over bins 0 to 3, which would swamp this tone at OSR 256.
    amplitude = FULL_SCALE * 1e-3
    record, tone = tone_and_noise(osr, amplitude=amplitude, sndr=14.0, offset=4.4, seed=5)
    sndr = sndr_db(record, osr, tone)
    assert sndr == pytest.approx(14.0, abs=0.2)
    assert np.sum(spectrum(record, osr)[1][:4]) < 1e-3 * amplitude ** 2
    assert dynamic_range_db(sndr) == pytest.approx(74.0, abs=0.2)


@pytest.mark.parametrize("osr", [512, 256])
@pytest.mark.parametrize("sndr", [-12.0, 0.0, 3.0])
def test_tone_under_the_noise(osr, sndr):
    # The 0 dB crossing of the curves reads tones at and under the noise.
    amplitude = FULL_SCALE * 10 ** (-88 / 20)
    record, tone = tone_and_noise(osr, amplitude=amplitude, sndr=sndr, offset=4.4, seed=7)
    assert sndr_db(record, osr, tone) == pytest.approx(sndr, abs=0.1)


def test_tone_power_is_half_amplitude_squared():
    tone = tone_bin(512)
    _, power = spectrum(words(5.0 + sine(tone, 0.8 * cic_response(bin_frequency(tone, 512), 512))), 512)
    assert tone_power(power, tone) == pytest.approx(0.32, rel=1e-4)


# ----------------------------------------------------------------------------
# Droop correction
# ----------------------------------------------------------------------------

def cic(counts, osr):
    """Third-order CIC with 31-bit wrap, decimating by osr, one word per osr clocks."""
    modulus = 2 ** 31
    value = np.asarray(counts, dtype=np.int64)
    for _ in range(3):
        value = np.cumsum(value) % modulus
    value = value[osr - 1::osr]
    for _ in range(3):
        value = np.diff(value, prepend=0) % modulus
    if osr == 256:
        value = (value << 3) % modulus
    return value


def ring_counts(level, clocks):
    """Counts of a first-order quantizer of the phase, as the ring readout gives."""
    phase = np.floor(np.cumsum(level))
    return np.diff(phase, prepend=0).astype(np.int64)[:clocks]


@pytest.mark.parametrize("osr", [512, 256])
def test_equal_tones_read_equal(osr):
    clocks = (LENGTH + 1) * osr
    time = np.arange(clocks) / CLOCK
    bins = [tone_bin(osr, 11e3), tone_bin(osr, 22e3)]
    level = 5.5 + sum(np.sin(2 * np.pi * bin_frequency(bin, osr) * time) for bin in bins)
    counts = ring_counts(level, clocks)
    assert counts.min() >= 0 and counts.max() <= 15

    _, power = spectrum(cic(counts, osr), osr)
    low, high = (10 * np.log10(tone_power(power, bin)) for bin in bins)
    assert high == pytest.approx(low, abs=0.1)
    assert low == pytest.approx(10 * np.log10(0.5), abs=0.1)


# ----------------------------------------------------------------------------
# CIC response and tone bin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [512, 256])
@pytest.mark.parametrize("frequency", [1e3, 11e3, 22e3, 40e3])
def test_cic_response_against_sum(osr, frequency):
    taps = np.exp(-2j * np.pi * frequency * np.arange(osr) / CLOCK)
    assert cic_response(frequency, osr) == pytest.approx((abs(taps.sum()) / osr) ** 3, rel=1e-9)


def test_cic_response_landmarks():
    output = CLOCK / 512
    values = cic_response(np.array([0.0, output / 2, output, CLOCK]), 512)
    assert values[0] == 1.0
    assert values[1] == pytest.approx((2 / np.pi) ** 3, rel=1e-5)
    assert values[2] == pytest.approx(0.0, abs=1e-12)
    assert values[3] == 1.0
    assert cic_response(11e3, 256) > cic_response(11e3, 512)


def test_tone_bins():
    # 11 kHz falls on bin 922.75 at OSR 512 (primes 919 and 929) and on
    # bin 461.37 at OSR 256 (461 is prime).
    assert tone_bin(512) == 919
    assert tone_bin(256) == 461
    assert tone_bin(512, 22e3) == 1847


def test_tone_bin_tie_takes_lower():
    assert tone_bin(512, near=bin_frequency(924, 512)) == 919


# ----------------------------------------------------------------------------
# Bad records and arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("spectrum_cut.txt", "fewer than 4104"),
    ("spectrum_nan.txt", "not finite"),
    ("spectrum_fraction.txt", "not a whole number"),
])
def test_bad_records_fail(case, message):
    record = np.loadtxt(CASES / case)
    with pytest.raises(ValueError, match=message):
        spectrum(record, 256)
    with pytest.raises(ValueError, match=message):
        sndr_db(record, 512, 919)


def test_word_out_of_range_fails():
    record = words(5.0 + sine(461, 1.0))
    record[100] = -1
    with pytest.raises(ValueError, match="31-bit"):
        spectrum(record, 256)


def test_bad_arguments_fail():
    record = words(5.0 + sine(461, 1.0))
    with pytest.raises(ValueError, match="256 or 512"):
        spectrum(record, 128)
    with pytest.raises(ValueError, match="256 or 512"):
        tone_bin(1024)
    for bin in (3, POINTS // 2 - 3, 461.5):
        with pytest.raises(ValueError, match="tone bin"):
            sndr_db(record, 256, bin)
    with pytest.raises(ValueError):
        dynamic_range_db(float("nan"))
