# ============================================================================
# plots.py  Generates the datasheet's tuning, SNDR and spectrum plots
# ============================================================================
"""Datasheet PNG files from the CSV files that tune and model runs leave."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .spectrum import CLOCK, POINTS, dynamic_range_db
from .sweep import zero_crossing
from .tune import LEVELS
from .tuning import fit_line, nonlinearity_pct

CORNERS = ["tt", "slow_cold", "fast_hot"]
VIEWS   = ["schematic", "extracted"]
RATIOS  = [512, 256]
SIZE    = (6.4, 3.6)
DPI     = 110


class PlotError(ValueError):
    """A run's file that is missing or garbled."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, header, rows=2):
    """Columns of a CSV file whose first line must be header, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].strip() != header:
        raise PlotError(f"{path}: first line is not '{header}'")

    names = header.split(",")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(names) or not np.all(np.isfinite(row)):
            raise PlotError(f"{path}:{number}: unreadable line '{line.strip()}'")
        values.append(row)
    if len(values) < rows:
        raise PlotError(f"{path}: {len(values)} lines of values, fewer than {rows}")
    return dict(zip(names, np.array(values).T))


def tuning_curves(folders):
    """{corner: (vin, frequency)} from the tune.csv files below folders."""
    found = {}
    for folder in folders:
        for path in sorted(Path(folder).rglob("tune.csv")):
            corner = path.parent.name
            if corner in found:
                raise PlotError(f"{path}: a second tune.csv for {corner}")
            table = read_table(path, "vin_v,frequency_hz", rows=len(LEVELS))
            if not np.allclose(table["vin_v"], LEVELS, atol=1e-4):
                raise PlotError(f"{path}: input levels differ from the tune bench's")
            found[corner] = (table["vin_v"], table["frequency_hz"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no tune.csv for {', '.join(missing)} below {', '.join(map(str, folders))}")
    return found


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_tuning(curves, path):
    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(SIZE[0], SIZE[1] * 1.5))
    for column, view in enumerate(VIEWS):
        top, bottom = axes[0, column], axes[1, column]
        for corner in CORNERS:
            vin, frequency = curves[view][corner]
            offset, slope = fit_line(vin, frequency)
            residual = 100 * (frequency - offset - slope * vin) / (frequency.max() - frequency.min())
            label = f"{corner} ({nonlinearity_pct(vin, frequency):.2f}%)"
            top.plot(vin, frequency / 1e6, marker=".", label=label)
            bottom.plot(vin, residual, marker=".", label=label)
        top.set_title(view)
        top.legend(fontsize="small")
        bottom.set_xlabel("input (V)")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("ring frequency (MHz)")
    axes[1, 0].set_ylabel("residual (% of span)")
    save(figure, path)


def curve_figures(amplitudes, values):
    """(dynamic range from the -60 dBFS point, 0 dB crossing) of one ratio's curve."""
    points = dict(zip(amplitudes, values))
    if len(points) != len(amplitudes):
        raise PlotError("sndr.csv holds an amplitude twice at one ratio")
    if -60.0 not in points:
        raise PlotError("sndr.csv holds no -60 dBFS point")
    try:
        return dynamic_range_db(points[-60.0]), zero_crossing(points)
    except ValueError as error:
        raise PlotError(f"sndr.csv: {error}") from None


def plot_sndr(table, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for ratio in RATIOS:
        chosen = table["osr"] == ratio
        if np.count_nonzero(chosen) < 2:
            raise PlotError(f"sndr.csv holds {np.count_nonzero(chosen)} runs at OSR {ratio}, fewer than 2")
        order = np.argsort(table["amplitude_dbfs"][chosen])
        amplitudes, values = table["amplitude_dbfs"][chosen][order], table["sndr_db"][chosen][order]
        dynamic_range, crossing = curve_figures(amplitudes, values)
        band = CLOCK / ratio / 2e3
        axis.plot(amplitudes, values, marker="o", markersize=3,
                  label=f"OSR {ratio}, {band:.1f} kHz band: DR {dynamic_range:.1f} dB, 0 dB at {crossing:.1f} dBFS")
    axis.axhline(0.0, color="gray", linewidth=0.7)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, path)


def plot_spectrum(table, ratio, path):
    bins = POINTS // 2 + 1
    if len(table["frequency_hz"]) != bins:
        raise PlotError(f"spectrum_{ratio}.csv holds {len(table['frequency_hz'])} bins, not {bins}")
    shown = table["frequency_hz"] > 0
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(table["frequency_hz"][shown] / 1e3, table["power_dbfs"][shown], linewidth=0.7)
    axis.set_title(f"OSR {ratio}, {POINTS}-point Blackman-Harris, droop corrected")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(alpha=0.3, which="both")
    save(figure, path)


def plot_idle(rows, found, path):
    """Floor against count fraction, whole count and both narrow zones, every corner and amplitude."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    amplitudes = sorted({row["amplitude_dbfs"] for row in rows})
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(SIZE[0] * 1.25, SIZE[1]),
                                gridspec_kw={"width_ratios": [3, 1, 1]})
    views = [(-0.25, 0.75, "whole count"), (-0.02, 0.02, "near 0"), (0.48, 0.52, "near 1/2")]
    styles = ["-", "--", ":", "-."]
    for number, corner in enumerate(corners):
        for style, dbfs in zip(styles, amplitudes):
            chosen = [row for row in rows if row["corner"] == corner and row["amplitude_dbfs"] == dbfs]
            # fractions above 3/4 are drawn below 0, so both zones lie inside the axis
            shifted = sorted(((row["count_fraction"] + 0.25) % 1.0 - 0.25, row["floor_db"]) for row in chosen)
            fraction, floor = np.array(shifted).T
            worst, _, _, width = found[(corner, dbfs)]
            label = f"{corner}, {dbfs:g} dBFS (worst {worst:.1f} dB, {width:.4f} counts under 74 dB)"
            for axis in axes:
                axis.plot(fraction, floor, style, color=f"C{number}", linewidth=0.8, marker=".", markersize=2,
                          label=label if axis is axes[0] else None)
    for axis, (low, high, title) in zip(axes, views):
        axis.axhline(74.0, color="gray", linewidth=0.7)
        axis.set_xlim(low, high)
        axis.set_title(title, fontsize="small")
        axis.set_xlabel("count fraction")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize="x-small")
    axes[0].set_ylabel("in-band floor (dB below full scale)")
    axes[0].legend(fontsize="xx-small", loc="lower center")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ermo.plots", description="Datasheet plots from run folders")
    # signoff leaves tune.csv in a folder named after the corner
    # Without tune folders only the model's plots are drawn (make sim).
    parser.add_argument("--schematic", nargs="+", default=[], help="tune run folders, schematic core")
    parser.add_argument("--extracted", nargs="+", default=[], help="tune run folders, extracted core")
    parser.add_argument("--model", required=True, help="model run holding sndr.csv and the spectra")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    out, model = Path(options.out), Path(options.model)
    try:
        given = [view for view in VIEWS if getattr(options, view)]
        if given and len(given) != len(VIEWS):
            raise PlotError("the tuning plot needs both schematic and extracted tune folders")
        curves = {view: tuning_curves(getattr(options, view)) for view in given}
        sndr = read_table(model / "sndr.csv", "osr,amplitude_dbfs,sndr_db")
        spectra = {ratio: read_table(model / f"spectrum_{ratio}.csv", "frequency_hz,power_dbfs") for ratio in RATIOS}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    try:
        if curves:
            plot_tuning(curves, out / "tuning.png")
        plot_sndr(sndr, out / "sndr.png")
        for ratio, table in spectra.items():
            plot_spectrum(table, ratio, out / f"spectrum_{ratio}.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
