# ============================================================================
# tune.py  Tuning bench post-processing
# ============================================================================
"""Reads the tune bench's record and prints the tuning figures."""

import os
import sys
from pathlib import Path

import numpy as np

from .tuning import count_span, nonlinearity_pct
from .waveform import RecordError, crossings, period, read_record, supply, within

# ----------------------------------------------------------------------------
# Input schedule, as in benches/tune.sp
# ----------------------------------------------------------------------------
# Each level is counted over 2.4 periods of a ring 20% slower than slow_cold,
# so slow levels get long windows and fast levels short ones. Uniform windows
# long enough for 0.6 V at slow_cold cost a third more CPU time.
LEVELS = [0.6 + 0.025 * step for step in range(17)]
LEAD = 1.0e-6
SETTLE = 0.3e-6
PERIODS = 2.4
FLOOR_HZ = 1.2e6
FLOOR_HZ_PER_V = 7.0e6
EDGES_PER_PHASE = 2
PHASES = [f"ph{index}" for index in range(11)]
RING = ["p0", "n0"]


def window_length(level):
    return round(PERIODS / (FLOOR_HZ + FLOOR_HZ_PER_V * (level - 0.6)) * 1e8) / 1e8


def level_starts():
    """Moment at which the input reaches each level (the first is held from 50 ns)."""
    starts = [LEAD]
    for level in LEVELS[:-1]:
        starts.append(round((starts[-1] + SETTLE + window_length(level)) * 1e8) / 1e8)
    return starts


def windows():
    """(level, start, stop) of each counting window."""
    return [(level, begin + SETTLE, begin + SETTLE + window_length(level)) for level, begin in zip(LEVELS, level_starts())]


def column(name):
    return f"v(xdut.{name})" if name in RING else f"v({name})"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def frequency(record, start, stop, threshold):
    """Ring frequency from every edge of every restored phase in the window."""
    periods = []
    for phase in PHASES:
        for edge in ("rise", "fall"):
            edges = within(crossings(record["time"], record[column(phase)], threshold, edge), start, stop)
            if len(edges) < EDGES_PER_PHASE:
                raise RecordError(f"{phase} has {len(edges)} {edge} edges between {start:.3g} and {stop:.3g} s")
            periods.append(period(edges))
    spread = (max(periods) - min(periods)) / np.mean(periods)
    if spread > 0.01:
        raise RecordError(f"phase periods differ by {100 * spread:.2f}% between {start:.3g} and {stop:.3g} s")
    return 1.0 / np.mean(periods)


def shortest_half_period(record, start, stop, threshold):
    shortest = np.inf
    for phase in PHASES:
        time, signal = record["time"], record[column(phase)]
        edges = np.sort(np.concatenate([crossings(time, signal, threshold, "rise"), crossings(time, signal, threshold, "fall")]))
        edges = within(edges, start, stop)
        if len(edges) < 3:
            raise RecordError(f"{phase} has too few edges for a half-period")
        shortest = min(shortest, np.min(np.diff(edges)))
    return shortest


def restorer_delays(record, start, stop, threshold):
    """Delays from each differential crossing of the first ring stage to the restored edge after it."""
    time = record["time"]
    ring = record[column("p0")] - record[column("n0")]
    delays = []
    for edge in ("rise", "fall"):
        inputs = within(crossings(time, ring, 0.0, edge), start, stop)
        outputs = crossings(time, record[column("ph0")], threshold, edge)
        for moment in inputs:
            later = outputs[outputs > moment]
            if len(later) == 0:
                continue
            delays.append(later[0] - moment)
    if not delays:
        raise RecordError(f"no restorer edge between {start:.3g} and {stop:.3g} s")
    return delays


def duty_cycles(record, start, stop, threshold):
    """High time over period of every restored phase in the window, in percent."""
    duties = []
    for phase in PHASES:
        time, signal = record["time"], record[column(phase)]
        rises = within(crossings(time, signal, threshold, "rise"), start, stop)
        falls = crossings(time, signal, threshold, "fall")
        if len(rises) < 2:
            raise RecordError(f"{phase} has too few rising edges for a duty cycle")
        high = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
        duties.append(100.0 * np.mean(high) / np.mean(np.diff(rises)))
    return duties


def measure(record, threshold):
    table, delays, duties = [], [], []
    for level, start, stop in windows():
        seen = np.mean(record["v(vin)"][(record["time"] >= start) & (record["time"] < stop)])
        if abs(seen - level) > 0.03:
            raise RecordError(f"input reads {seen:.3f} V in the window meant for {level:.3f} V")
        table.append((level, frequency(record, start, stop, threshold)))
        delays += restorer_delays(record, start, stop, threshold)
        duties += duty_cycles(record, start, stop, threshold)

    vin, ring = np.array(table).T
    last = windows()[-1]
    figures = {
        "nonlinearity_pct": nonlinearity_pct(vin, ring),
        "f_0v6_mhz": ring[0] / 1e6,
        "f_1v0_mhz": ring[-1] / 1e6,
        "span_counts": count_span(ring[0], ring[-1]),
        "half_period_min_ns": shortest_half_period(record, last[1], last[2], threshold) * 1e9,
        "restorer_delay_ns": max(delays) * 1e9,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
    }
    return figures, table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_record(folder / "tune.dat", ["v(vin)", *map(column, PHASES + RING)], until=windows()[-1][2])
        figures, table = measure(record, supply() / 2)
    except RecordError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    with open(folder / "tune.csv", "w") as out:
        out.write("vin_v,frequency_hz\n")
        out.writelines(f"{level:.4f},{value:.6e}\n" for level, value in table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
