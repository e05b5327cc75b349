# ============================================================================
# density.py  Noise density of a sampled record against a target
# ============================================================================
"""One-sided noise density of a record, averaged in log-spaced bands, and its
worst departure from a target density."""

import numpy as np

from .waveform import RecordError, read_numbers

SEGMENT = 2 ** 15
PER_DECADE = 3


def read_samples(path, count):
    """Exactly count finite samples, one a line."""
    samples = np.array(read_numbers(path, float, "sample"))
    if len(samples) != count:
        raise RecordError(f"{path}: {len(samples)} samples, not {count}")
    if not np.all(np.isfinite(samples)):
        raise RecordError(f"{path}: a sample is not finite")
    return samples


def welch(samples, clock, length=SEGMENT):
    """Frequencies and one-sided density, Hann segments overlapping by half.

    Each segment loses its best-fit line first, because the sources with
    corners far below the segment's own resolution would otherwise leak
    through the window into the lowest bands.
    """
    samples = np.asarray(samples, float)
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    starts = range(0, len(samples) - length + 1, length // 2)
    if len(starts) < 4:
        raise ValueError(f"{len(samples)} samples give fewer than 4 segments of {length}")
    window = np.hanning(length)
    ramp = np.linspace(-1.0, 1.0, length)
    power = np.zeros(length // 2 + 1)
    for start in starts:
        segment = samples[start:start + length]
        segment = segment - np.polyval(np.polyfit(ramp, segment, 1), ramp)
        power += np.abs(np.fft.rfft(segment * window)) ** 2
    density = 2 * power / len(starts) / (clock * np.sum(window ** 2))
    density[0] /= 2
    return np.fft.rfftfreq(length, 1 / clock), density


def band_errors(samples, clock, target, low, high, per_decade=PER_DECADE, length=SEGMENT):
    """(low, high, dB) of each log-spaced band from low to high.

    The measured density and target(frequency) are both averaged over the
    FFT bins of a band, so a steep target is compared bin for bin.
    """
    if not 0 < low < high <= clock / 2:
        raise ValueError(f"bands from {low} to {high} Hz do not fit below {clock / 2} Hz")
    frequency, density = welch(samples, clock, length)
    bands = int(round(per_decade * np.log10(high / low)))
    edges = np.geomspace(low, high, bands + 1)
    errors = []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (frequency >= lower) & (frequency < upper)
        if not np.any(inside):
            raise ValueError(f"the band {lower:.0f} to {upper:.0f} Hz holds no bin of {length} samples")
        expected = np.mean(target(frequency[inside]))
        if not expected > 0:
            raise ValueError(f"the target is not positive from {lower:.0f} to {upper:.0f} Hz")
        errors.append((lower, upper, 10 * np.log10(np.mean(density[inside]) / expected)))
    return errors


def worst_error_db(samples, clock, target, low, high, per_decade=PER_DECADE, length=SEGMENT):
    """Largest departure in dB, either sign, of any band from the target."""
    return max(abs(error) for _, _, error in band_errors(samples, clock, target, low, high, per_decade, length))
