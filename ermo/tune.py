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
SOURCE_OHMS = 100.0
RING = ["p0", "n0"]


def window_length(level, periods=PERIODS):
    return round(periods / (FLOOR_HZ + FLOOR_HZ_PER_V * (level - 0.6)) * 1e8) / 1e8


def level_starts(periods=PERIODS, settle=SETTLE):
    """Moment at which the input reaches each level (the first is held from 50 ns).

    periods and settle give another bench's shorter schedule over the same levels.
    """
    starts = [LEAD]
    for level in LEVELS[:-1]:
        starts.append(round((starts[-1] + settle + window_length(level, periods)) * 1e8) / 1e8)
    return starts


def windows(periods=PERIODS, settle=SETTLE):
    """(level, start, stop) of each counting window."""
    return [(level, begin + settle, begin + settle + window_length(level, periods))
            for level, begin in zip(LEVELS, level_starts(periods, settle))]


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


def input_current(record, level, start, stop):
    """Mean current that the ring draws from the source in a window, from the drop across Rsrc."""
    inside = (record["time"] >= start) & (record["time"] <= stop)
    time, vin = record["time"][inside], record["v(vin)"][inside]
    if len(time) < 2:
        raise RecordError(f"no input samples between {start:.3g} and {stop:.3g} s")
    mean = np.sum(0.5 * (vin[1:] + vin[:-1]) * np.diff(time)) / (time[-1] - time[0])
    return (level - mean) / SOURCE_OHMS


def measure(record, threshold):
    table, delays, duties, currents = [], [], [], {}
    for level, start, stop in windows():
        seen = np.mean(record["v(vin)"][(record["time"] >= start) & (record["time"] < stop)])
        if abs(seen - level) > 0.03:
            raise RecordError(f"input reads {seen:.3f} V in the window meant for {level:.3f} V")
        currents[level] = input_current(record, level, start, stop)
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
        "input_current_0v6_ua": currents[LEVELS[0]] * 1e6,
        "input_current_1v0_ua": currents[LEVELS[-1]] * 1e6,
    }
    return figures, table


# ----------------------------------------------------------------------------
# Edge offsets for the model
# ----------------------------------------------------------------------------
# Offsets larger than this mean a phase out of order, not mismatch.
OFFSET_LIMIT = 0.1


def circular_mean(cycles):
    """Mean of positions in cycles on the unit circle, in -0.5 to 0.5."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(cycles))))
    return angle / (2 * np.pi)


def window_offsets(record, start, stop, threshold):
    """Rising and falling offsets of each restored phase in one window, in cycles.

    Phase k ideally rises k/22 of a period after phase 0 and falls half a
    period after that. The offsets are taken against that spacing, with the
    mean rising offset as the origin.
    """
    ring = phase_frequency(record, start, stop, threshold)
    rising, falling = [], []
    for index, phase in enumerate(PHASES):
        for edge, found in (("rise", rising), ("fall", falling)):
            edges = within(crossings(record["time"], record[column(phase)], threshold, edge), start, stop)
            ideal = index / 22 + (0.5 if edge == "fall" else 0.0)
            found.append(circular_mean((edges - start) * ring - ideal))
    origin = circular_mean(rising)
    rising = (np.array(rising) - origin + 0.5) % 1.0 - 0.5
    falling = (np.array(falling) - origin + 0.5) % 1.0 - 0.5
    return rising, falling


def edge_offsets(record, threshold, spans=None):
    """(rising, falling) offsets of the 11 phases, averaged over every window (spans, or the tune bench's)."""
    found = [window_offsets(record, start, stop, threshold) for _, start, stop in (spans or windows())]
    rising = np.mean([pair[0] for pair in found], axis=0)
    falling = np.mean([pair[1] for pair in found], axis=0)
    worst = max(np.max(np.abs(rising)), np.max(np.abs(falling)))
    if worst > OFFSET_LIMIT:
        raise RecordError(f"an edge lies {worst:.3f} cycles from its place, so the phases are out of order")
    return rising, falling


def phase_frequency(record, start, stop, threshold):
    """Ring frequency from the edges of all restored phases together.

    Successive edges of the ring lie 1/22 of a period apart, so the ring
    phase can be followed from edge to edge and fitted against time. It
    needs only a few edges, where frequency() needs two of each kind.
    """
    times, places = [], []
    for index, phase in enumerate(PHASES):
        for edge, half in (("rise", 0.0), ("fall", 0.5)):
            edges = within(crossings(record["time"], record[column(phase)], threshold, edge), start, stop)
            times += list(edges)
            places += [index / 22 + half] * len(edges)
    if len(times) < 23:
        raise RecordError(f"{len(times)} edges between {start:.3g} and {stop:.3g} s, fewer than a period")
    order = np.argsort(times)
    times, places = np.asarray(times)[order], np.asarray(places)[order]
    steps = (np.diff(places) + 0.5) % 1.0 - 0.5
    if np.any(np.abs(steps - 1 / 22) > 0.5 / 22):
        raise RecordError(f"the restored edges between {start:.3g} and {stop:.3g} s are out of ring order")
    cycles = places[0] + np.concatenate([[0.0], np.cumsum(steps)])
    slope, _ = np.polyfit(times, cycles, 1)
    return slope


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
