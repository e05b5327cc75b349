# ============================================================================
# pair.py  I/Q pair bench: sweep, pull, noise and coupled model
# ============================================================================
"""Measures the I/Q pair on transistors and runs its coupled model with ermo_cic_iq."""

import os
import sys
from pathlib import Path
from time import monotonic

from . import iq_spectrum, model, ngspice, noise, pair_sweep, pull, spectrum
from .tune import column
from .waveform import RecordError

CHANNELS = ("i", "q")
OSR = 512
LARGE = -6.0
SMALL = -60.0
OFFSET_V = model.OFFSET_V
WORDS = model.WORDS

# The sweep and the beat run are raised this many nice levels where the
# system allows it (as root), so that in CI they keep their cores beside
# the main configuration's short runs, and stay under the steps and
# pair_counts transients, which are raised ten.
AHEAD = 5

# Q takes the seed that a second model_tb channel would, so the two rings
# draw independent noise.
SEEDS = {"i": model.SEED, "q": model.SEED + 7919}

SOURCES = ["benches/model_iq_tb.sv", "rtl/ermo_ring_model.sv", "rtl/ermo_input_noise.sv", "rtl/ermo_cic_iq.sv"]


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def frequency_noise(channel, cell_noise):
    """S_f of one channel (Hz^2/Hz) from its own sweep and the cell's .noise, an estimate."""
    start, stop = model.window_at(noise.LEVEL, pair_sweep.windows())
    missing = [name for name in (column("p0"), column("n0")) if name not in channel["record"]]
    if missing:
        raise RecordError(f"the pair sweep keeps no {', '.join(missing)}, so the crossing slew is unknown")
    ring = dict(channel["table"])[noise.LEVEL]
    slew = noise.crossing_slew(channel["record"], start, stop)
    return noise.frequency_noise(cell_noise["differential"], slew, ring)


def write_channel(path, channel, sf, band, seed):
    """One ermo_ring_model parameter file from a channel of the pair sweep and the noise run."""
    model.write_parameters(path, channel["poly"], channel["rise"], channel["fall"], sf, seed=seed,
                           floor=band["floor"], flicker=band["flicker"])


def compile_pair(folder, root):
    """model_iq_tb built in Verilator, reused for the same sources."""
    return model.build(folder, root, "model_iq_tb", SOURCES, {}, "model_iq_tb")


def stimulus_line(osr, offset_v, amplitude_v, frequency_hz, words, pull_i_hz, pull_q_hz):
    return (f"{model.RATIOS[osr]} {offset_v:.9f} {amplitude_v:.9e} {frequency_hz:.9e} {int(words)} "
            f"{pull_i_hz:.9e} {pull_q_hz:.9e}\n")


def read_words(path, wanted=WORDS):
    """data_i and data_q of every line of the pair bench's record, as two lists."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no words")
    words_i, words_q = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not two words")
        words_i.append(int(fields[0]))
        words_q.append(int(fields[1]))
    if len(words_i) < wanted:
        raise RecordError(f"{path}: {len(words_i)} word pairs, fewer than {wanted}")
    return words_i, words_q


def convert(folder, root, name, parameters, osr, amplitude_v, frequency_hz, pulls, offset_v=OFFSET_V, words=WORDS):
    """Runs the pair model once and returns (words_i, words_q) and its CPU seconds.

    parameters and pulls map "i" and "q" to a parameter file and a pull in Hz.
    """
    folder = Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text(stimulus_line(osr, offset_v, amplitude_v, frequency_hz, words, pulls["i"], pulls["q"]))
    program = compile_pair(folder, root)
    arguments = [f"+model_{channel}={Path(parameters[channel]).resolve()}" for channel in CHANNELS]
    used = model.run_bench(folder, program, [*arguments, f"+stimulus={stimulus}", f"+out={name}"], name)
    return read_words(folder / f"{name}.txt", words), used


def model_figures(folder, root, parameters, pulls):
    """Image rejection of the -6 dBFS complex tone and each channel's dynamic range, with CPU seconds."""
    frequency, bin = model.tone_frequency(OSR), spectrum.tone_bin(OSR)
    (large_i, large_q), large_cpu = convert(folder, root, "iq_large", parameters, OSR, model.amplitude_v(LARGE),
                                            frequency, pulls)
    (small_i, small_q), small_cpu = convert(folder, root, "iq_small", parameters, OSR, model.amplitude_v(SMALL),
                                            frequency, pulls)
    found = {"image_rejection_db": iq_spectrum.image_rejection_db(large_i, large_q, OSR, bin)}
    for channel, words in zip(CHANNELS, (small_i, small_q)):
        found[f"iq_dr_{channel}_db"] = spectrum.dynamic_range_db(spectrum.sndr_db(words, OSR, bin))
    return found, large_cpu + small_cpu


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def finish(folder, run):
    """ngspice.finish for a run started by another module, named by the deck it runs."""
    return ngspice.finish(folder, run, Path(run[0].args[-1]).stem)


def stop_all(runs):
    for run in runs:
        ngspice.stop(run)


def sweep_only(folder, root):
    run = None
    try:
        vdd, header, netlist = ngspice.bench_inputs()
        run = pair_sweep.start(folder, header, netlist, root)
        used, _ = finish(folder, run)
        run = None
        sweep = pair_sweep.results(folder, vdd)
    except (RecordError, ValueError, OSError) as error:
        ngspice.stop(run)
        print(f"pair: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"# pair: CPU seconds: sweep {used:.0f}")
    print_sweep(sweep)
    return 0


def print_sweep(sweep):
    print(f"iq_gain_mismatch_pct = {sweep['gain_mismatch_pct']:.6g}")
    print(f"slope_i_hz_per_v = {sweep['slope_i']:.6g}")
    print(f"slope_q_hz_per_v = {sweep['slope_q']:.6g}")


def without_beat(miss):
    """The end of a bench whose simulations ran but whose rings gave no beat.

    The sweep's rows are printed already and the start is printed when the
    rings started at all. The pull, mode and model rows get no line, so they
    fail, and the exit status stays 0 because no simulation failed.
    """
    print(f"pair: the beat run gives no beat figures: {miss}", file=sys.stderr)
    print(f"# pair: the beat run gives no pull, mode or model figures: {miss}")
    if miss.start_us is not None:
        print(f"start_us = {miss.start_us:.6g}")
    return 0


def mismatch_sample():
    """signoff sets SIGNOFF_SEED for a mismatch sample and leaves it empty at the nominal corners."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def whole(folder, root):
    """Sweep, beat run and noise side by side, then the coupled model.

    A mismatch sample runs no beat run: the pull, start and mode rows hold
    the nominal corners, and its model couples the rings by the pull at the
    iq_pull row's bound, which no corner's measured pull reaches.
    """
    began = monotonic()
    sample = mismatch_sample()
    runs = []
    pull_cpu = 0.0
    try:
        vdd, header, netlist = ngspice.bench_inputs()
        runs.append(pair_sweep.start(folder, header, netlist, root, ahead=AHEAD))
        if not sample:
            runs.append(pull.start(folder, header, netlist, root, ahead=AHEAD))
        cell_noise, noise_cpu = noise.run(folder, header, netlist, root)
        band = cell_noise["input"]

        sweep_cpu, _ = finish(folder, runs[0])
        sweep = pair_sweep.results(folder, vdd)
        print(f"# pair: sweep done in {sweep_cpu:.0f} CPU s, {monotonic() - began:.0f} s in")
        print_sweep(sweep)
        parameters = {}
        for channel in CHANNELS:
            parameters[channel] = folder / f"model_{channel}.txt"
            write_channel(parameters[channel], sweep[channel], frequency_noise(sweep[channel], cell_noise), band,
                          SEEDS[channel])

        if sample:
            runs = []
            pulls = {channel: pull.bound_hz(sweep[f"slope_{channel}"]) for channel in CHANNELS}
            print(f"# pair: mismatch sample: no beat run; the model couples the rings by the iq_pull bound, "
                  f"{pull.BOUND_DBFS:g} dBFS, {pulls['i']:.1f} Hz on I and {pulls['q']:.1f} Hz on Q", flush=True)
            coupling = None
        else:
            pull_cpu, _ = finish(folder, runs[1])
            runs = []
            print(f"# pair: beat run done in {pull_cpu:.0f} CPU s, {monotonic() - began:.0f} s in", flush=True)
            try:
                coupling = pull.results(folder, vdd, sweep["slope_i"], sweep["slope_q"])
            except pull.RingMiss as miss:
                return without_beat(miss)
            pulls = {channel: coupling[f"pull_hz_{channel}"] for channel in CHANNELS}

        found, model_cpu = model_figures(folder, root, parameters, pulls)
    except (RecordError, ValueError, OSError) as error:
        stop_all(runs)
        print(f"pair: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"# pair: CPU seconds: sweep {sweep_cpu:.0f}, beat run {pull_cpu:.0f}, noise {noise_cpu:.1f}, "
          f"Verilator build {model.BUILD_CPU['seconds']:.0f} and runs {model_cpu:.0f}; {monotonic() - began:.0f} s in all")
    print("# pair: the model's noise is an estimate from .noise of one biased delay cell")
    if coupling is not None:
        print(f"# pair: beat {coupling['beat_hz'] / 1e3:.1f} kHz, {coupling['beats']:g} beats after the start")
        print(f"iq_pull_dbfs = {coupling['iq_pull_dbfs']:.6g}")
        for name in ("pull_hz_i", "pull_hz_q", "start_us", "mode_ratio_i", "mode_ratio_q"):
            print(f"{name} = {coupling[name]:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    if argv == ["sweep"]:
        return sweep_only(folder, root)
    if argv:
        print("usage: python3 -m ermo.pair [sweep]", file=sys.stderr)
        return 2
    return whole(folder, root)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
