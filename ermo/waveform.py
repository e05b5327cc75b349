# ============================================================================
# waveform.py  ngspice record reader and edge finder
# ============================================================================
"""Records written by ngspice's wrdata, and the threshold crossings in them."""

import math
import os
import re
from pathlib import Path

import numpy as np


FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)")


class RecordError(ValueError):
    """A record that is missing, cut short or garbled."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path, columns, until=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for time and each name in columns. A record that ends
    before the time until is taken as cut short.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: first line is not a header starting with time")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise RecordError(f"{path}: record ends at {time[-1]:.4g} s, before {until:.4g} s")

    record = {"time": time}
    for name in columns:
        record[name] = data[:, names.index(name.lower())]
    return record


def read_numbers(path, parse, what):
    """One number a line, parsed by parse; a missing file or an unreadable line fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no {what}s")
    numbers = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            numbers.append(parse(line))
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not a {what}") from None
    return numbers


def supply():
    """The corner's supply voltage, as signoff gives it to a bench."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise RecordError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_VDD reads '{text}', not a voltage") from None


def read_figures(text):
    """The 'name = number' lines of an ngspice log, as {name: float}.

    A measure that ngspice reports as failed is left out, so the caller sees it
    missing rather than holding a stale value.
    """
    figures = {}
    for line in text.splitlines():
        parts = line.split("=", 1)
        if len(parts) != 2:
            continue
        name, rest = parts[0].strip(), parts[1].split()
        if not name.isidentifier() or not rest:
            continue
        try:
            value = float(rest[0])
        except ValueError:
            continue
        if math.isfinite(value):
            figures[name.lower()] = value
    for match in FAILED_MEASURE.finditer(text):
        figures.pop((match[1] or match[2]).lower(), None)
    return figures


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, signal, level, edge):
    """Linearly interpolated times where signal crosses level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = np.asarray(signal) > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def period(edges):
    """Least-squares period of a run of equally spaced edges."""
    edges = np.asarray(edges)
    if len(edges) < 2:
        raise RecordError(f"{len(edges)} edges are too few for a period")
    count = np.arange(len(edges))
    slope, _ = np.polyfit(count, edges, 1)
    return slope


def within(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]
