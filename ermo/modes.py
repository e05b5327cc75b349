# ============================================================================
# modes.py  Seeded-mode bench post-processing
# ============================================================================
"""Reads the modes bench's records and prints the ring mode each seed leaves."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .startup import mode_ratio, ring_columns
from .waveform import RecordError, crossings, period, read_record, supply


# ----------------------------------------------------------------------------
# Runs and seeds, as in benches/modes.sp
# ----------------------------------------------------------------------------
class Seed(NamedTuple):
    instance: str
    vin: str
    phase: str
    name: str
    waves: int


# name, input level (V), stop time (s)
RUNS = [
    ("0v6", 0.6, 3.3e-6),
    ("1v0", 1.0, 1.2e-6),
]
SEEDS = [
    Seed("xdut3", "v(vin3)", "v(ph3_0)", "three", 3),
    Seed("xdut5", "v(vin5)", "v(ph5_0)", "five",  5),
]

# The mode is read from the last period of the restored phase and the last
# whole turn of the ring, and the wave count must have held over both.
PERIODS = 1
HELD_PERIODS = 2.5
STOPPED_PERIODS = 1.5
INPUT_TOLERANCE = 0.03


def columns():
    names = []
    for seed in SEEDS:
        positives, negatives = ring_columns(seed.instance)
        names += [seed.vin, seed.phase, *positives, *negatives]
    return names


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def wave_counts(record, instance):
    """Sign changes of the differential stage outputs around the twisted ring, at each sample."""
    positives, negatives = ring_columns(instance)
    differential = np.array([record[positive] - record[negative] for positive, negative in zip(positives, negatives)])
    around = np.vstack([differential, -differential[:1]])
    return np.sum(np.signbit(around[1:]) != np.signbit(around[:-1]), axis=0)


def seeded_mode(record, seed, level, threshold):
    """Mode ratio, wave count at the end and settling time of one seeded ring."""
    time = record["time"]
    seen = np.mean(record[seed.vin])
    if abs(seen - level) > INPUT_TOLERANCE:
        raise RecordError(f"{seed.instance} input reads {seen:.3f} V in the run meant for {level:.1f} V")

    counts = wave_counts(record, seed.instance)
    if counts[0] != seed.waves:
        raise RecordError(f"{seed.instance} starts with {counts[0]} waves, not the {seed.waves} seeded")

    ratio = mode_ratio(record, threshold, seed.instance, seed.phase, PERIODS)
    rises = crossings(time, record[seed.phase], threshold, "rise")
    ring_period = period(rises[-2:])
    if time[-1] - rises[-1] > STOPPED_PERIODS * ring_period:
        raise RecordError(f"{seed.instance} stopped, {seed.phase} last rose at {rises[-1] * 1e6:.3f} us")

    changes = np.nonzero(counts != counts[-1])[0]
    settled = time[changes[-1] + 1] if len(changes) else time[0]
    if settled > time[-1] - HELD_PERIODS * ring_period:
        raise RecordError(f"{seed.instance} wave count changed at {settled * 1e6:.3f} us, too late to read the mode")
    return ratio, int(counts[-1]), settled


def measure(folder, threshold):
    results = []
    for run, level, stop in RUNS:
        record = read_record(folder / f"modes_{run}.dat", columns(), until=stop)
        for seed in SEEDS:
            results.append((f"{seed.name}_{run}", *seeded_mode(record, seed, level, threshold)))
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = measure(folder, supply() / 2)
    except RecordError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for label, ratio, waves, settled in results:
        print(f"mode_ratio = {ratio:.6g}")
        print(f"waves_{label} = {waves}")
        print(f"settled_{label}_us = {settled * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
