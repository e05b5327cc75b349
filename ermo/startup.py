# ============================================================================
# startup.py  Start-up bench post-processing
# ============================================================================
"""Reads the startup bench's record and prints start time and mode ratio."""

import os
import sys
from pathlib import Path


from .waveform import RecordError, crossings, period, read_record, supply

STAGES = 11
STOP = 10e-6
PHASES = [f"v(ph{index})" for index in range(STAGES)]


def ring_columns(instance):
    """Record columns of the positive and negative ring nodes of one ermo_vco."""
    return [f"v({instance}.p{index})" for index in range(STAGES)], [f"v({instance}.n{index})" for index in range(STAGES)]


POSITIVE, NEGATIVE = ring_columns("xdut")


def start_time(record, threshold):
    """Time of the third rising edge of the slowest restored phase."""
    latest = 0.0
    for name in PHASES:
        rises = crossings(record["time"], record[name], threshold, "rise")
        if len(rises) < 3:
            raise RecordError(f"{name} rose {len(rises)} times, fewer than three")
        latest = max(latest, rises[2])
    return latest


def mode_ratio(record, threshold, instance="xdut", phase=PHASES[0], periods=3):
    """Ring period over twice the summed stage delays, from the last whole turn of the record.

    The period is fitted to the last periods of the restored phase, and one
    earlier rising edge must precede them. A stage delay runs from a rising
    differential crossing at one stage to the next rising crossing at the
    stage after it. The ring is twisted between the last stage and the first,
    so the turn closes on a falling crossing.
    """
    time = record["time"]
    rises = crossings(time, record[phase], threshold, "rise")
    if len(rises) < periods + 2:
        raise RecordError("too few periods after start-up for a mode ratio")
    ring_period = period(rises[-periods - 1:])

    positives, negatives = ring_columns(instance)
    differential = [record[positive] - record[negative] for positive, negative in zip(positives, negatives)]
    edges = [crossings(time, stage, 0.0, "rise") for stage in differential]
    first_falls = crossings(time, differential[0], 0.0, "fall")

    for start in reversed(edges[0][:-1]):
        moment, complete = start, True
        for stage in range(1, STAGES):
            later = edges[stage][edges[stage] > moment]
            if len(later) == 0:
                complete = False
                break
            moment = later[0]
        closing = first_falls[first_falls > moment]
        if complete and len(closing):
            return ring_period / (2.0 * (closing[0] - start))
    raise RecordError("no whole turn of the ring in the record")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_record(folder / "startup.dat", PHASES + POSITIVE + NEGATIVE, until=STOP)
        threshold = supply() / 2
        figures = {"start_us": start_time(record, threshold) * 1e6, "mode_ratio": mode_ratio(record, threshold)}
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
