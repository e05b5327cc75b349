# ============================================================================
# noise.py  Frequency noise and band noise from .noise
# ============================================================================
"""Noise estimates of the ring from .noise of one biased cell and its rails.

The white frequency-noise estimate takes the differential output noise of
one delay cell at its crossing and divides it by the ring's differential
slew there, which gives the jitter of one edge. The period jitter holds 2N
such edges, and white frequency noise of one-sided density
S_f = 2 f^3 sigma_T^2 gives that period jitter.

The band noise is the rail voltage v(top,bot) referred to the input from
1 Hz to 100 kHz, fitted as a white floor plus a 1/f term. ngspice has no
periodic noise analysis, so both are estimates.
"""

import re
from pathlib import Path

import numpy as np

from . import ngspice, spectrum
from .tune import column
from .waveform import RecordError, crossings, within

STAGES = 11
LEVEL = 0.8
SCHEMATICS = ["ermo_feed.sp", "ermo_delay_cell.sp", "ermo_restorer.sp"]
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CELL_RUNS = ("differential", "single-ended")
SECTIONS = (*CELL_RUNS, "input")

# band run, as in benches/noise.sp
BAND_START      = 1.0
BAND_STOP       = 1e5
BAND_PER_DECADE = 10
BAND_POINTS     = BAND_PER_DECADE * 5 + 1
BAND_FIT_ERROR  = 0.1

FLICKER_SUFFIXES = ("_flicker", "1/f noise", "_1overf")
CONTRIBUTORS     = 3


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
    parts = re.split(rf"(?m)^== ({'|'.join(SECTIONS)})\s*$", text)
    for index in range(1, len(parts) - 1, 2):
        if parts[index] == name:
            return parts[index + 1]
    raise RecordError(f"the noise log has no {name} run")


def total(text, side="onoise"):
    found = re.search(rf"(?m)^{side}_total\s*=\s*{NUMBER}\s*$", text)
    if not found:
        raise RecordError(f"the noise log has no {side}_total")
    value = float(found[1])
    if not np.isfinite(value) or value <= 0:
        raise RecordError(f"{side}_total reads {value}")
    return value


def feed_power(text, side="onoise"):
    """Noise power of the feed resistors, summed over their named sources.

    The line that names a resistor alone is left out, because ngspice prints
    a stale number there for OSDI devices.
    """
    values = re.findall(rf"(?m)^{side}_total_n\.xfeed\.\w+\.\w+_[^=]+=\s*{NUMBER}\s*$", text)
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
    """Output noise (V rms) of the cell runs, the feed's share of each, the bias point and the band noise."""
    found = {"point": operating_point(text)}
    for name in CELL_RUNS:
        part = section(text, name)
        rms = total(part)
        found[name] = rms
        found[f"{name}_feed_share"] = feed_power(part) / rms ** 2
    found["input"] = band_noise(section(text, "input"))
    return found


# ----------------------------------------------------------------------------
# Band noise
# ----------------------------------------------------------------------------

def density_table(text):
    """Frequency (Hz) and input-referred density (V/rtHz) of the band run, checked."""
    rows = []
    header = re.search(r"(?m)^Index\s+frequency\s+inoise_spectrum\s*$", text)
    if not header:
        raise RecordError("the band run prints no inoise_spectrum table")
    for line in text[header.end():].splitlines():
        fields = line.split()
        if not fields or not fields[0].isdigit():
            continue
        if len(fields) != 3:
            raise RecordError(f"the inoise_spectrum row '{line.strip()}' does not hold three fields")
        try:
            index, frequency, density = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise RecordError(f"unreadable inoise_spectrum row '{line.strip()}'") from None
        if index != len(rows):
            raise RecordError(f"inoise_spectrum row {index} follows row {len(rows) - 1}")
        rows.append((frequency, density))
    if len(rows) != BAND_POINTS:
        raise RecordError(f"the inoise_spectrum table holds {len(rows)} points, not {BAND_POINTS}")

    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(rows)):
        raise RecordError("an inoise_spectrum value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the inoise_spectrum frequencies do not increase")
    if not (np.isclose(frequency[0], BAND_START) and np.isclose(frequency[-1], BAND_STOP)):
        raise RecordError(f"the inoise_spectrum table runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise RecordError(f"the inoise_spectrum density reads {density.min():.4g} V/rtHz")
    return frequency, density


def fit_band(frequency, density):
    """Floor (V^2/Hz) and flicker term (V^2) of S(f) = floor + flicker / f.

    The fit minimizes the relative error of S over the table, so that a small
    term is not lost under a large one. A term that would come out negative is
    held at zero and the other one fitted alone, which is the constrained
    optimum of two terms. A fit that then misses a point of the table by more
    than BAND_FIT_ERROR in density fails, because the table is not a floor
    plus a 1/f term.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    power = density ** 2
    basis = np.column_stack([1 / power, 1 / (frequency * power)])
    target = np.ones(len(power))

    # free fit, then each term alone
    scale = np.linalg.norm(basis, axis=0)
    terms = np.linalg.lstsq(basis / scale, target, rcond=None)[0] / scale
    if np.any(terms < 0):
        candidates = []
        for keep in (0, 1):
            column = basis[:, keep]
            single = np.zeros(2)
            single[keep] = column @ target / (column @ column)
            candidates.append((np.sum((basis @ single - target) ** 2), keep, single))
        terms = min(candidates, key=lambda candidate: candidate[:2])[2]

    floor, flicker = (float(value) for value in terms)
    error = fit_error(floor, flicker, frequency, density)
    if error > BAND_FIT_ERROR:
        raise RecordError(f"floor {floor:.4g} V^2/Hz plus {flicker:.4g} V^2 / f misses the table by {error:.1%}")
    return floor, flicker


def fit_density(floor, flicker, frequency):
    """Density (V/rtHz) of the fit at frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("the frequency must be positive")
    return np.sqrt(floor + flicker / frequency)


def fit_error(floor, flicker, frequency, density):
    """Largest relative error of the fit's density against the table."""
    return float(np.max(np.abs(fit_density(floor, flicker, frequency) / density - 1)))


def table_density(frequency, density, at):
    """Density of the table at a frequency inside it, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz lies outside the table's {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def band_edges(osr):
    """Lowest and highest frequency (Hz) of the bins that the SNDR counts."""
    spectrum.check_ratio(osr)
    return spectrum.DC_BINS * spectrum.resolution(osr), spectrum.POINTS // 2 * spectrum.resolution(osr)


def band_rms(floor, flicker, low, high):
    """rms (V) of the fit from low to high."""
    if not 0 < low < high:
        raise ValueError(f"the band must run upward from above 0 Hz, not {low} to {high}")
    if floor < 0 or flicker < 0:
        raise ValueError("the floor and the flicker term must not be negative")
    return float(np.sqrt(floor * (high - low) + flicker * np.log(high / low)))


def below_full_scale_db(rms):
    """dB of rms under a full-scale sine."""
    return float(20 * np.log10(spectrum.FULL_SCALE_V / np.sqrt(2) / rms))


def flicker_powers(text):
    """Input-referred flicker power (V^2 over the run) of every device that has a flicker source.

    Two sources of one device (the kit's PSP card lists _flicker twice) add.
    """
    powers = {}
    for line in re.findall(r"(?m)^inoise_total_.*$", text):
        found = re.fullmatch(rf"inoise_total_(.+?)\s*=\s*{NUMBER}\s*", line)
        if not found:
            raise RecordError(f"unreadable noise source line '{line.strip()}'")
        name, value = found[1], float(found[2])
        if not np.isfinite(value) or value < 0:
            raise RecordError(f"the noise source {name} reads {value}")
        suffix = next((suffix for suffix in FLICKER_SUFFIXES if name.endswith(suffix)), None)
        if suffix is None:
            continue
        device = name[2:].rsplit(".", 1)[0] if name.startswith("n.") else name[:-len(suffix)]
        powers[device] = powers.get(device, 0.0) + value ** 2
    if not powers:
        raise RecordError("the band run lists no flicker source")
    return powers


def largest(powers, whole, count=CONTRIBUTORS):
    """The count largest entries of powers as (name, share of whole), largest first."""
    if whole <= 0:
        raise ValueError("the whole must be positive")
    ranked = sorted(powers.items(), key=lambda item: (-item[1], item[0]))
    return [(name, power / whole) for name, power in ranked[:count]]


def by_cell_device(powers):
    """Flicker powers summed over the cells, by the device's name inside its cell (xmp3)."""
    summed = {}
    for name, power in powers.items():
        device = name.rsplit(".", 1)[-1]
        summed[device] = summed.get(device, 0.0) + power
    return summed


def band_noise(text):
    """Fit, densities, band rms and flicker contributors of the band run, all estimates."""
    frequency, density = density_table(text)
    floor, flicker = fit_band(frequency, density)
    whole = total(text, "inoise") ** 2
    powers = flicker_powers(text)
    feed = feed_power(text, "inoise")
    if feed <= 0:
        raise RecordError("the feed resistors make no noise in the band run")

    found = {"floor": floor, "flicker": flicker, "fit_error": fit_error(floor, flicker, frequency, density),
             "density_10hz": float(fit_density(floor, flicker, 10.0)),
             "density_1khz": float(fit_density(floor, flicker, 1e3)),
             "table_10hz": table_density(frequency, density, 10.0),
             "table_1khz": table_density(frequency, density, 1e3),
             "total": float(np.sqrt(whole)), "flicker_share": sum(powers.values()) / whole,
             "feed_share": feed / whole, "contributors": largest(powers, whole),
             "cell_devices": largest(by_cell_device(powers), whole)}
    for osr in spectrum.RATIOS:
        rms = band_rms(floor, flicker, *band_edges(osr))
        found[f"rms_{osr}"] = rms
        found[f"below_full_scale_{osr}_db"] = below_full_scale_db(rms)
    return found


def band_report(found):
    """Lines that print band_noise(), each marked as an estimate."""
    lines = [f"floor {found['floor']:.4e} V^2/Hz, flicker {found['flicker']:.4e} V^2 "
             f"(fit within {found['fit_error']:.2g} of the table)",
             f"density {found['density_10hz'] * 1e6:.4f} uV/rtHz at 10 Hz, {found['density_1khz'] * 1e9:.2f} nV/rtHz "
             f"at 1 kHz (table {found['table_10hz'] * 1e6:.4f} and {found['table_1khz'] * 1e9:.2f})"]
    for osr in sorted(spectrum.RATIOS, reverse=True):
        low, high = band_edges(osr)
        lines.append(f"OSR {osr}: {found[f'rms_{osr}'] * 1e6:.3f} uV rms from {low:.1f} Hz to {high:.1f} Hz, "
                     f"{found[f'below_full_scale_{osr}_db']:.1f} dB under full scale")
    lines.append(f"{found['total'] * 1e6:.3f} uV rms from 1 Hz to 100 kHz, flicker {found['flicker_share']:.1%} of its power, "
                 f"feed rppd {found['feed_share']:.2%}")
    lines += [f"flicker of {name}: {share:.1%}" for name, share in found["contributors"]]
    lines += [f"flicker of {name} in every cell: {share:.1%}" for name, share in found["cell_devices"]]
    return [f"{line}; input-referred estimate from .noise" for line in lines]


# ----------------------------------------------------------------------------
# Frequency noise
# ----------------------------------------------------------------------------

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
