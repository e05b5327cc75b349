# ============================================================================
# pull.py  Beat run of the I/Q pair and the rings' pull
# ============================================================================
"""Holds Q a little above I and reads how far each ring's frequency wobbles at the beat."""

import numpy as np

from . import ngspice, spectrum
from .clocked import control
from .pair_sweep import CHANNELS, SOURCE_OHMS, STAGES, pair, phase_columns, readout_loads, supply
from .waveform import RecordError, crossings, read_record

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# Q sits 20 mV above I, a beat of about 210 kHz at tt. That is the widest
# split the pull rule allows, so three beats fit in the shortest run. Far
# from lock the wobble is half the lock range whatever the split, so a
# narrower split would only lengthen the run. I sits at 0.8 V, the mid-scale
# level at which the specification's rows are read.
LEVEL_I = 0.8
LEVEL_Q = 0.82
RISE = 50e-9

# The start limit and three beats of 177 kHz. The slowest beat measured was
# 194.7 kHz at slow_cold, and a ring offset of 30 kHz toward I at tt (212.6
# kHz nominal) still leaves three whole beats.
STOP = 18e-6
BEATS = 3
RISES = 3
HARMONICS = 3

# The iq_pull row's bound. A mismatch sample's model couples its rings by
# this pull, above every corner's measured pull, in place of a beat run.
BOUND_DBFS = -84.0

# A 0.2 ns step holds the turn frequency's numerical jitter to about 7 ppm rms,
# against 35 ppm at the tune bench's 0.5 ns, for 15% more CPU time.
OPTIONS = ".option method=gear reltol=1e-3"
TRAN_STEP = 0.1e-9
MAX_STEP = 0.2e-9
RECORD = "pull.dat"
COLUMNS = [f"v(vin_{channel})" for channel in CHANNELS] + phase_columns("i") + phase_columns("q")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, levels=(LEVEL_I, LEVEL_Q), stop=STOP, options=OPTIONS, max_step=MAX_STEP):
    lines = [
        "ERMO pull: I/Q pair held apart for three beats",
        f'.include "{header}"',
        f'.include "{netlist}"',
        options,
        "",
        *supply(),
        "",
        "* inputs, each through its own source",
    ]
    for channel, level in zip(CHANNELS, levels):
        lines += [f"Vsrc_{channel} src_{channel} 0 pwl(0 0 {RISE:.6g} {level:g})",
                  f"Rsrc_{channel} src_{channel} vin_{channel} {SOURCE_OHMS:g}"]
    lines += ["", *pair(), "", *readout_loads(), ""]
    lines += [f".tran {TRAN_STEP:.6g} {stop:.6g} 0 {max_step:.6g}", ""]
    lines += control(COLUMNS, RECORD)
    lines += [".end", ""]
    return "\n".join(lines)


def start(folder, header, netlist, root, ahead=0):
    """Writes the deck in folder and starts ngspice on it, raised ahead nice levels where allowed.

    root is the project, kept for the benches' common call.
    """
    (folder / "pull.sp").write_text(deck(header, netlist))
    return ngspice.start(folder, "pull", ahead=ahead)


# ----------------------------------------------------------------------------
# Ring edges
# ----------------------------------------------------------------------------

class RingMiss(RecordError):
    """The beat run's record is whole, but its rings do not give the beat figures.

    start_us holds the start when the rings started at all, so that the bench
    can print it. The pair_start row judges it against the start limit.
    """

    def __init__(self, message, start_us=None):
        super().__init__(message)
        self.start_us = start_us


def start_time(record, channel, threshold):
    """Third rising edge of the slowest restored phase of one ring."""
    latest = 0.0
    for name in phase_columns(channel):
        rises = crossings(record["time"], record[name], threshold, "rise")
        if len(rises) < RISES:
            raise RingMiss(f"{name} rose {len(rises)} times in the whole beat run, fewer than {RISES}")
        latest = max(latest, rises[RISES - 1])
    return latest


def ring_edges(record, channel, threshold, after):
    """Times of every restored edge of one ring after a moment, in ring order.

    Phase k rises k/22 of a turn after phase 0 and falls half a turn later,
    so consecutive edges of the fundamental mode lie 1/22 of a turn apart.
    """
    times, places = [], []
    for index, name in enumerate(phase_columns(channel)):
        for edge, half in (("rise", 0.0), ("fall", 0.5)):
            found = crossings(record["time"], record[name], threshold, edge)
            found = found[found >= after]
            times += list(found)
            places += [index / 22 + half] * len(found)
    order = np.argsort(times)
    times, places = np.asarray(times)[order], np.asarray(places)[order]
    steps = (np.diff(places) + 0.5) % 1.0 - 0.5
    if len(times) < 2 * 2 * STAGES or np.any(np.abs(steps - 1 / 22) > 0.5 / 22):
        raise RingMiss(f"the restored edges of ring {channel.upper()} are missing or out of ring order")
    return times


def turns(edges):
    """(moments, frequencies) of a ring, one a turn.

    Each turn's period is the mean of 22 edge-to-edge intervals, every edge
    against the same edge one turn later, so that the fixed offsets of the
    restorers cancel and one period is read from 22 edges.
    """
    whole = len(edges) // (2 * STAGES)
    centres = np.asarray(edges[:whole * 2 * STAGES]).reshape(whole, 2 * STAGES).mean(axis=1)
    return (centres[1:] + centres[:-1]) / 2, 1.0 / np.diff(centres)


def wobble(moments, frequencies, beat_hz, begin, end):
    """Largest deviation of a ring's turn frequency from its mean between two moments, in Hz, and the mean.

    The turn frequencies are fitted with the beat and its first harmonics,
    and the largest deviation is read from the fit over one beat. The
    simulator's step leaves each edge a few ps off, about 7 ppm rms of turn
    frequency at a 0.2 ns step, and a raw maximum over a hundred turns would
    read some 120 Hz of that as pull. The fit keeps the wobble at the beat
    and rejects the jitter.
    """
    inside = (moments >= begin) & (moments <= end)
    if np.count_nonzero(inside) < 4 * HARMONICS + 2:
        raise RingMiss(f"{np.count_nonzero(inside)} ring turns between {begin * 1e6:.3f} and {end * 1e6:.3f} us, "
                       "too few for the beat")
    time, values = moments[inside] - begin, frequencies[inside]

    def basis(moment):
        angles = [2 * np.pi * order * beat_hz * moment for order in range(1, HARMONICS + 1)]
        return np.column_stack([*map(np.cos, angles), *map(np.sin, angles)])

    design = np.column_stack([np.ones_like(time), basis(time)])
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    one_beat = np.linspace(0.0, 1.0 / beat_hz, 720, endpoint=False)
    return float(np.max(np.abs(basis(one_beat) @ coefficients[1:]))), float(coefficients[0])


def mode_ratio(record, channel, threshold):
    """Ring period over twice the summed stage delays, from the restored phases.

    A stage delay runs from a rising edge of phase k to the next rising edge
    of phase k + 1, and the twist closes the turn on a falling edge of phase 0.
    The restorer delays cancel along the chain, so this reads as the ring's
    own ratio does: 1 in the fundamental mode, 1/3 with three waves.
    """
    time = record["time"]
    columns = phase_columns(channel)
    rises = [crossings(time, record[name], threshold, "rise") for name in columns]
    falls = crossings(time, record[columns[0]], threshold, "fall")
    if len(rises[0]) < 3:
        raise RingMiss(f"ring {channel.upper()} has too few turns for a mode ratio")
    ring_period = float(np.mean(np.diff(rises[0][-3:])))
    for begin in reversed(rises[0][:-1]):
        moment, complete = begin, True
        for stage in range(1, STAGES):
            later = rises[stage][rises[stage] > moment]
            if len(later) == 0:
                complete = False
                break
            moment = later[0]
        closing = falls[falls > moment]
        if complete and len(closing):
            return ring_period / (2.0 * (closing[0] - begin))
    raise RingMiss(f"no whole turn of ring {channel.upper()} in the record")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def dbfs(pull_hz, slope):
    """A frequency wobble referred to the input through the tuning slope, against the full-scale sine."""
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"a tuning slope of {slope:.4g} Hz/V cannot refer the pull to the input")
    return float(20 * np.log10(max(pull_hz, 1e-12) / slope / spectrum.FULL_SCALE_V))


def bound_hz(slope):
    """The pull at the row's bound, in Hz of a ring with this tuning slope; dbfs() inverted."""
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"a tuning slope of {slope:.4g} Hz/V gives no pull in Hz")
    return float(slope * spectrum.FULL_SCALE_V * 10 ** (BOUND_DBFS / 20))


def measure(record, vdd, slope_i, slope_q):
    threshold = vdd / 2
    start = max(start_time(record, channel, threshold) for channel in CHANNELS)
    try:
        return {**beat_figures(record, threshold, start, slope_i, slope_q), "start_us": start * 1e6}
    except RingMiss as miss:
        miss.start_us = start * 1e6
        raise


def beat_figures(record, threshold, start, slope_i, slope_q):
    """Pull, beat and mode figures of the rings from their start on."""
    rings = {channel: turns(ring_edges(record, channel, threshold, start)) for channel in CHANNELS}
    last = min(moments[-1] for moments, _ in rings.values())
    means = [np.mean(frequencies[moments >= start]) for moments, frequencies in rings.values()]
    beat_hz = abs(means[1] - means[0])
    beats = (last - start) * beat_hz
    if beats < BEATS:
        raise RingMiss(f"{beats:.2f} beats of {beat_hz / 1e3:.1f} kHz follow the start, fewer than {BEATS}")
    end = start + np.floor(beats) / beat_hz

    # The means over whole beats hold no part of the wobble
    means = [wobble(*rings[channel], beat_hz, start, end)[1] for channel in CHANNELS]
    beat_hz = abs(means[1] - means[0])
    beats = (last - start) * beat_hz

    found = {}
    for channel, slope in zip(CHANNELS, (slope_i, slope_q)):
        pull_hz, _ = wobble(*rings[channel], beat_hz, start, end)
        found[f"pull_hz_{channel}"] = pull_hz
        found[f"pull_dbfs_{channel}"] = dbfs(pull_hz, slope)
        found[f"mode_ratio_{channel}"] = mode_ratio(record, channel, threshold)
    return {
        "pull_hz_i": found["pull_hz_i"],
        "pull_hz_q": found["pull_hz_q"],
        "iq_pull_dbfs": max(found["pull_dbfs_i"], found["pull_dbfs_q"]),
        "beat_hz": beat_hz,
        "beats": beats,
        "mode_ratio_i": found["mode_ratio_i"],
        "mode_ratio_q": found["mode_ratio_q"],
    }


def results(folder, vdd, slope_i, slope_q):
    record = read_record(folder / RECORD, COLUMNS, until=STOP)
    return measure(record, vdd, slope_i, slope_q)
