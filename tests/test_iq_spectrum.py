# ============================================================================
# test_iq_spectrum.py  Complex spectrum and image rejection
# ============================================================================
import numpy as np
import pytest

from ermo.iq_spectrum import complex_spectrum, image_rejection_db, peak_bin
from ermo.spectrum import CLOCK, POINTS, SKIP, WORD_SCALE, cic_response, tone_bin

LENGTH = SKIP + POINTS
OFFSET = 5.0


def pair(osr, gain_i=1.0, gain_q=1.0, phase_q=0.0, bin=None, amplitude=1.0):
    """Words of a complex tone, I a cosine and Q a sine, each with its own gain and DC level.

    The tone is shaped by the CIC droop, which the spectrum takes out again.
    """
    bin = tone_bin(osr) if bin is None else bin
    angle = 2 * np.pi * bin * np.arange(LENGTH) / POINTS
    droop = cic_response(abs(bin) * CLOCK / osr / POINTS, osr)
    scale = amplitude * droop
    words_i = np.round((OFFSET + gain_i * scale * np.cos(angle)) * WORD_SCALE)
    words_q = np.round((OFFSET + 0.3 + gain_q * scale * np.sin(angle + phase_q)) * WORD_SCALE)
    return words_i, words_q


# ----------------------------------------------------------------------------
# Known images
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [256, 512])
@pytest.mark.parametrize("error", [0.002, 0.01])
def test_gain_error_puts_the_image_at_half_the_error(osr, error):
    words_i, words_q = pair(osr, gain_i=1 + error)
    image_db = -image_rejection_db(words_i, words_q, osr, tone_bin(osr))
    assert image_db == pytest.approx(20 * np.log10(error / 2), abs=0.1)


def test_large_gain_error_follows_the_exact_ratio():
    # I = (1 + e) cos and Q = sin hold (1 + e/2) at +f and e/2 at -f.
    error = 0.2
    words_i, words_q = pair(512, gain_i=1 + error)
    expected = 20 * np.log10((1 + error / 2) / (error / 2))
    assert image_rejection_db(words_i, words_q, 512, tone_bin(512)) == pytest.approx(expected, abs=0.01)


def test_phase_error_gives_tan_of_half_the_angle():
    angle = np.radians(1.0)
    words_i, words_q = pair(512, phase_q=angle)
    expected = -20 * np.log10(np.tan(angle / 2))
    assert image_rejection_db(words_i, words_q, 512, tone_bin(512)) == pytest.approx(expected, abs=0.05)


def test_complex_tone_power_is_amplitude_squared():
    words_i, words_q = pair(512, amplitude=0.5)
    bins, frequency, power = complex_spectrum(words_i, words_q, 512)
    bin = tone_bin(512)
    assert np.sum(power[np.abs(bins - bin) <= 3]) == pytest.approx(0.25, rel=1e-3)
    assert frequency[bins == bin][0] == pytest.approx(bin * CLOCK / 512 / POINTS)
    assert bins[0] == -POINTS // 2 and bins[-1] == POINTS // 2 - 1


# ----------------------------------------------------------------------------
# Sign of the frequency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [256, 512])
def test_swapped_channels_put_the_tone_below_zero(osr):
    bin = tone_bin(osr)
    words_i, words_q = pair(osr, gain_i=1.01)
    assert peak_bin(words_i, words_q, osr) == bin
    assert peak_bin(words_q, words_i, osr) == -bin
    rejection = image_rejection_db(words_i, words_q, osr, bin)
    assert rejection > 40
    assert image_rejection_db(words_q, words_i, osr, bin) == pytest.approx(-rejection, abs=1e-6)


def test_negative_frequency_reads_negative():
    bin = tone_bin(512)
    words_i, words_q = pair(512, gain_q=1.01, bin=-bin)
    assert peak_bin(words_i, words_q, 512) == -bin
    assert image_rejection_db(words_i, words_q, 512, bin) == pytest.approx(-20 * np.log10(2.01 / 0.01), abs=0.01)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_truncated_record_fails():
    words_i, words_q = pair(512, gain_i=1.01)
    with pytest.raises(ValueError, match="fewer than"):
        image_rejection_db(words_i[:LENGTH - 1], words_q, 512, tone_bin(512))
    with pytest.raises(ValueError, match="fewer than"):
        image_rejection_db(words_i, words_q[:100], 512, tone_bin(512))


@pytest.mark.parametrize("bad, message", [(np.nan, "not finite"), (0.5, "not a whole number"), (-1.0, "31-bit")])
def test_garbled_record_fails(bad, message):
    words_i, words_q = pair(512, gain_i=1.01)
    words_q[SKIP + 17] = bad if bad != 0.5 else words_q[SKIP + 17] + bad
    with pytest.raises(ValueError, match=message):
        image_rejection_db(words_i, words_q, 512, tone_bin(512))


def test_text_in_a_record_fails():
    words_i, words_q = pair(512)
    with pytest.raises(ValueError):
        image_rejection_db(list(words_i[:-1]) + ["x"], words_q, 512, tone_bin(512))


def test_bad_arguments_fail():
    words_i, words_q = pair(512)
    with pytest.raises(ValueError, match="256 or 512"):
        complex_spectrum(words_i, words_q, 128)
    for bin in (3, POINTS // 2 - 3, 461.5):
        with pytest.raises(ValueError, match="tone bin"):
            image_rejection_db(words_i, words_q, 512, bin)
