# ============================================================================
# noise.py  Frequency-noise estimate from one delay cell
# ============================================================================
"""White frequency-noise estimate of the ring from .noise of one biased cell.

The estimate takes the differential output noise of one delay cell at its
crossing and divides it by the ring's differential slew there, which gives
the jitter of one edge. The period jitter holds 2N such edges, and white
frequency noise of one-sided density S_f = 2 f^3 sigma_T^2 gives that period
jitter. ngspice has no periodic noise analysis, so this is an estimate.
"""

import re
from pathlib import Path

import numpy as np

from . import ngspice
from .tune import column
from .waveform import RecordError, crossings, within

STAGES = 11
LEVEL = 0.8
SCHEMATICS = ["ermo_feed.sp", "ermo_delay_cell.sp", "ermo_restorer.sp"]
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
SECTIONS = ("differential", "single-ended")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, root):
    """benches/noise.sp with the corner header, the netlist and the block schematics."""
    title, *body = (root / "benches" / "noise.sp").read_text().splitlines()
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    includes += [f'.include "{root / "spice" / name}"' for name in SCHEMATICS]
    return "\n".join([title, *includes, *body, ""])


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def section(text, name):
    """The lines printed after the marker of one .noise run."""
    parts = re.split(r"(?m)^== (differential|single-ended)\s*$", text)
    for index in range(1, len(parts) - 1, 2):
        if parts[index] == name:
            return parts[index + 1]
    raise RecordError(f"the noise log has no {name} run")


def total(text):
    found = re.search(rf"(?m)^onoise_total\s*=\s*{NUMBER}\s*$", text)
    if not found:
        raise RecordError("the noise log has no onoise_total")
    value = float(found[1])
    if not np.isfinite(value) or value <= 0:
        raise RecordError(f"onoise_total reads {value}")
    return value


def feed_power(text):
    """Output noise power of the feed resistors, summed over their named sources.

    The line that names a resistor alone is left out, because ngspice prints
    a stale number there for OSDI devices.
    """
    values = re.findall(rf"(?m)^onoise_total_n\.xfeed\.\w+\.\w+_[^=]+=\s*{NUMBER}\s*$", text)
    if not values:
        raise RecordError("the noise log lists no source of the feed resistors")
    return float(np.sum(np.square([float(value) for value in values])))


def operating_point(text):
    point = {}
    for name in ("top", "bot", "bias"):
        found = re.search(rf"(?m)^v\({name}\)\s*=\s*{NUMBER}\s*$", text)
        if not found:
            raise RecordError(f"the noise log has no operating point of {name}")
        point[name] = float(found[1])
    return point


def results(text):
    """Output noise (V rms) of both runs, the feed's share of each, and the bias point."""
    found = {"point": operating_point(text)}
    for name in SECTIONS:
        part = section(text, name)
        rms = total(part)
        found[name] = rms
        found[f"{name}_feed_share"] = feed_power(part) / rms ** 2
    return found


def crossing_slew(record, start, stop):
    """Mean differential slew of the first ring stage where p0 crosses n0, in V/s."""
    time = record["time"]
    difference = record[column("p0")] - record[column("n0")]
    slopes = []
    for edge in ("rise", "fall"):
        for moment in within(crossings(time, difference, 0.0, edge), start, stop):
            index = min(max(int(np.searchsorted(time, moment, side="right")), 1), len(time) - 1)
            slopes.append(abs((difference[index] - difference[index - 1]) / (time[index] - time[index - 1])))
    if len(slopes) < 2:
        raise RecordError(f"the ring crosses {len(slopes)} times between {start:.3g} and {stop:.3g} s")
    return float(np.mean(slopes))


def frequency_noise(noise_rms, slew, frequency, stages=STAGES):
    """One-sided white frequency-noise density (Hz^2/Hz), an estimate."""
    if min(noise_rms, slew, frequency) <= 0:
        raise ValueError("noise, slew and frequency must be positive")
    edge_variance = (noise_rms / slew) ** 2
    period_variance = 2 * stages * edge_variance
    return 2 * frequency ** 3 * period_variance


def run(folder, header, netlist, root):
    """Runs the noise deck in folder and returns results() and the CPU seconds used."""
    (folder / "noise.sp").write_text(deck(header, netlist, Path(root)))
    used, _ = ngspice.simulate(folder, "noise")
    return results((folder / "noise.log").read_text(errors="replace")), used
