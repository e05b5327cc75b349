# ============================================================================
# sweep.py  Bracketed SNDR peak and 0 dB crossing
# ============================================================================
"""Figures of an amplitude sweep, from {amplitude_dbfs: sndr_db}."""

import numpy as np


def points(sndr, grid=None):
    """(amplitudes, values) in rising amplitude, checked.

    With grid, every amplitude of it must have a value and no other may be
    used, so that a channel lost from the run cannot shift the pick.
    """
    if grid is None:
        grid = list(sndr)
    try:
        amplitudes = np.array([float(value) for value in grid])
    except (TypeError, ValueError):
        raise ValueError("an amplitude of the sweep is not a number") from None
    if len(amplitudes) != len(set(amplitudes.tolist())):
        raise ValueError("the sweep holds an amplitude twice")
    if not np.all(np.isfinite(amplitudes)):
        raise ValueError("an amplitude of the sweep is not finite")

    values = []
    for dbfs in sorted(grid, key=float):
        if dbfs not in sndr:
            raise ValueError(f"the sweep has no SNDR at {float(dbfs):g} dBFS")
        try:
            value = float(sndr[dbfs])
        except (TypeError, ValueError):
            raise ValueError(f"the SNDR at {float(dbfs):g} dBFS is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"the SNDR at {float(dbfs):g} dBFS is not finite")
        values.append(value)
    return np.sort(amplitudes), np.array(values)


# ----------------------------------------------------------------------------
# Peak
# ----------------------------------------------------------------------------

def bracketed_peak(sndr, grid):
    """(amplitude_dbfs, sndr_db) of the best point, which must lie inside the grid.

    A best value shared with an end point counts as lying at that end,
    because the sweep then does not show the fall beyond it. Of equal
    interior best points the lowest amplitude is taken.
    """
    amplitudes, values = points(sndr, grid)
    if len(values) < 3:
        raise ValueError(f"a bracketed peak needs at least 3 amplitudes, the sweep has {len(values)}")

    best = values.max()
    for end, name, beside in ((0, "low", 1), (-1, "high", -2)):
        if values[end] == best:
            raise ValueError(
                f"the best SNDR, {best:.2f} dB, lies at the {name} end of the grid ({amplitudes[end]:g} dBFS), "
                f"against {values[beside]:.2f} dB at {amplitudes[beside]:g} dBFS, so the peak is not bracketed")
    index = int(np.argmax(values))
    return float(amplitudes[index]), float(values[index])


# ----------------------------------------------------------------------------
# 0 dB crossing
# ----------------------------------------------------------------------------

def zero_crossing(sndr):
    """Amplitude in dBFS where SNDR first rises through 0 dB, from the low end.

    The crossing is interpolated linearly between the two points that bracket
    it. Where noise makes the record cross more than once, the lowest rising
    crossing is taken.
    """
    amplitudes, values = points(sndr)
    if len(values) < 2:
        raise ValueError(f"a crossing needs at least 2 amplitudes, the sweep has {len(values)}")

    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if low < 0.0 <= high:
            share = -low / (high - low)
            return float(amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index]))

    if values[0] >= 0.0:
        raise ValueError(f"SNDR is already {values[0]:.2f} dB at the lowest amplitude ({amplitudes[0]:g} dBFS), "
                         "so no 0 dB crossing is bracketed")
    raise ValueError(f"SNDR never reaches 0 dB (best {values.max():.2f} dB), so no 0 dB crossing is bracketed")
