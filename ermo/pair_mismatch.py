# ============================================================================
# pair_mismatch.py  Gain match of the pair over mismatch samples
# ============================================================================
"""Reads the pair_sweep runs of make pair-mismatch and prints the gain error and image rejection at 3 sigma."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import RecordError, read_figures

RUN = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<sample>\d+)$")
NEEDED = ("slope_i_hz_per_v", "slope_q_hz_per_v", "iq_gain_mismatch_pct")


def read_runs(folders):
    """{corner: [(sample, gain error)]} from every sampled pair_sweep run under the folders.

    The gain error keeps its sign, slope_i / slope_q - 1, so that a shift
    common to every sample shows in the mean.
    """
    found = {}
    for folder in folders:
        runs = sorted(Path(folder).glob("spec/pair_sweep/*"))
        if not runs:
            raise RecordError(f"{folder}: no pair_sweep run")
        for run in runs:
            match = RUN.match(run.name)
            if not match:
                continue
            log = run / "command.log"
            if not log.is_file():
                raise RecordError(f"{run}: no command.log")
            figures = read_figures(log.read_text(errors="replace"))
            missing = [name for name in NEEDED if name not in figures]
            if missing:
                raise RecordError(f"{log}: no {', '.join(missing)}")
            error = figures["slope_i_hz_per_v"] / figures["slope_q_hz_per_v"] - 1
            if abs(100 * abs(error) - figures["iq_gain_mismatch_pct"]) > 1e-3 + 1e-3 * figures["iq_gain_mismatch_pct"]:
                raise RecordError(f"{log}: the slopes and the printed gain mismatch disagree")
            found.setdefault(match["corner"], []).append((int(match["sample"]), error))
    if not found:
        raise RecordError("no sampled pair_sweep run in " + ", ".join(map(str, folders)))
    return {corner: sorted(samples) for corner, samples in found.items()}


def image_rejection_db(error):
    """Image rejection of a pair with gain error e and no phase error, 20 log10(2 / e) for small e."""
    error = abs(error)
    if error == 0:
        return math.inf
    return -20 * math.log10(error / (2 + error))


def summary(samples):
    """Mean, sigma and worst gain error of one corner's samples, and the image rejection at mean plus 3 sigma."""
    errors = np.array([error for _, error in samples])
    if len(errors) < 2:
        raise RecordError(f"{len(errors)} sample, at least two are needed for a sigma")
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1))
    worst = float(errors[np.argmax(np.abs(errors))])
    return {
        "samples": len(errors),
        "mean_pct": 100 * mean,
        "sigma_pct": 100 * sigma,
        "worst_pct": 100 * worst,
        "three_sigma_pct": 100 * (abs(mean) + 3 * sigma),
        "image_rejection_3sigma_db": image_rejection_db(abs(mean) + 3 * sigma),
        "image_rejection_worst_db": image_rejection_db(worst),
    }


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("usage: python3 -m ermo.pair_mismatch FOLDER ...", file=sys.stderr)
        return 2
    try:
        runs = read_runs(folders)
        table = {corner: summary(samples) for corner, samples in runs.items()}
    except RecordError as error:
        print(f"pair_mismatch: {error}", file=sys.stderr)
        return 1
    print("| Corner | Samples | Mean gain error (%) | Sigma (%) | Largest (%) | abs(mean) + 3 sigma (%) "
          "| Image rejection at 3 sigma (dB) | At the largest (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, row in table.items():
        print(f"| {corner} | {row['samples']} | {row['mean_pct']:+.4f} | {row['sigma_pct']:.4f} | {row['worst_pct']:+.4f} "
              f"| {row['three_sigma_pct']:.4f} | {row['image_rejection_3sigma_db']:.1f} "
              f"| {row['image_rejection_worst_db']:.1f} |")
    for corner, samples in runs.items():
        print(f"{corner}: " + ", ".join(f"sample {sample} {100 * error:+.4f}%" for sample, error in samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
