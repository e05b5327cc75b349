# ============================================================================
# spectrum.py  Decimated-word spectrum, SNDR and dynamic range
# ============================================================================
"""Spectrum of the decimator's words, corrected for the CIC droop."""

import numpy as np

POINTS       = 4096
SKIP         = 8
CLOCK        = 25e6
WORD_SCALE   = 2 ** 27
FULL_SCALE_V = 0.2

RATIOS       = (256, 512)
WORD_LIMIT   = 2 ** 31
DC_BINS      = 4
TONE_SIDE    = 3

# Periodic 4-term Blackman-Harris, so that a tone on a bin spreads over
# exactly seven bins and a DC level over bins 0 to 3.
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_ratio(osr):
    if osr not in RATIOS:
        raise ValueError(f"the oversampling ratio must be 256 or 512, not {osr}")


def check_bin(bin):
    if isinstance(bin, bool) or not float(bin).is_integer():
        raise ValueError(f"the tone bin must be a whole number, not {bin}")
    if not DC_BINS <= bin <= POINTS // 2 - DC_BINS:
        raise ValueError(f"the tone bin {bin} lies outside {DC_BINS} to {POINTS // 2 - DC_BINS}")


def record(words):
    """The POINTS words after SKIP, checked, as floats."""
    try:
        words = np.asarray(words, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the record holds a word that is not a number") from None
    if words.ndim != 1:
        raise ValueError("the record must be one sequence of words")
    if len(words) < SKIP + POINTS:
        raise ValueError(f"the record holds {len(words)} words, fewer than {SKIP + POINTS}")
    words = words[SKIP:SKIP + POINTS]
    bad = np.nonzero(~np.isfinite(words))[0]
    if len(bad):
        raise ValueError(f"word {SKIP + bad[0]} is not finite")
    bad = np.nonzero(words != np.floor(words))[0]
    if len(bad):
        raise ValueError(f"word {SKIP + bad[0]} reads {words[bad[0]]!r}, not a whole number")
    bad = np.nonzero((words < 0) | (words >= WORD_LIMIT))[0]
    if len(bad):
        raise ValueError(f"word {SKIP + bad[0]} reads {words[bad[0]]:.0f}, outside the 31-bit range")
    return words


# ----------------------------------------------------------------------------
# Decimator and tone
# ----------------------------------------------------------------------------

def cic_response(frequency, osr, clock=CLOCK):
    """Magnitude of the third-order CIC (delay 1) at frequency, 1 at DC."""
    check_ratio(osr)
    frequency = np.asarray(frequency, dtype=float)
    angle = np.pi * frequency / clock
    numerator = np.sin(osr * angle)
    denominator = osr * np.sin(angle)

    # At multiples of the clock both sines vanish and the limit is 1.
    aliased = np.isclose(denominator, 0.0, atol=1e-12)
    ratio = np.divide(numerator, denominator, out=np.ones_like(angle), where=~aliased)
    return np.abs(ratio) ** 3


def resolution(osr):
    return CLOCK / osr / POINTS


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def tone_bin(osr, near=11e3):
    """The prime FFT bin nearest to near at the output rate (the lower on a tie)."""
    check_ratio(osr)
    target = near / resolution(osr)
    candidates = [number for number in range(DC_BINS, POINTS // 2 - DC_BINS + 1) if is_prime(number)]
    bin = min(candidates, key=lambda number: (abs(number - target), number))
    check_bin(bin)
    return bin


# ----------------------------------------------------------------------------
# Spectrum and figures
# ----------------------------------------------------------------------------

def window(points=POINTS):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** order * term * np.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def spectrum(words, osr):
    """(frequency_hz, power) of bins 0 to POINTS/2, power in counts squared.

    The power is scaled so that a sine of amplitude A counts sums to A^2 / 2
    over its bins, and white noise to its variance over the band.
    """
    check_ratio(osr)
    counts = record(words) / WORD_SCALE
    counts = counts - counts.mean()

    taper = window()
    power = np.abs(np.fft.rfft(counts * taper)) ** 2 / (POINTS * np.sum(taper ** 2))
    power[1:-1] *= 2

    frequency = np.arange(len(power)) * resolution(osr)
    return frequency, power / cic_response(frequency, osr) ** 2


def sndr_db(words, osr, bin):
    """Tone power in bin-3 to bin+3 over all else from bin 4 up to the output Nyquist."""
    check_bin(bin)
    _, power = spectrum(words, osr)
    index = np.arange(len(power))
    tone = (np.abs(index - bin) <= TONE_SIDE) & (index >= DC_BINS)
    rest = ~tone & (index >= DC_BINS)
    signal, noise = np.sum(power[tone]), np.sum(power[rest])
    if noise <= 0 or signal <= 0:
        raise ValueError("the record has no tone or no noise in band")
    return 10 * np.log10(signal / noise)


def dynamic_range_db(sndr_of_minus_60_dbfs):
    value = float(sndr_of_minus_60_dbfs)
    if not np.isfinite(value):
        raise ValueError("the SNDR of the -60 dBFS tone is not finite")
    return 60.0 + value
