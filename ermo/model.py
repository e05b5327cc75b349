# ============================================================================
# model.py  Model bench: sweep, noise estimate, model and decimator
# ============================================================================
"""Sweeps ermo_vco, estimates its frequency noise, and runs the model with ermo_cic.

rtl/ermo_ring_model.sv reads its parameters from the file named by +model=FILE,
one key a line, every key once. Lines that start with # are comments.

    key     values          unit      meaning
    poly    c5 c4 ... c0    Hz, V     tuning polynomial against the source voltage, highest power first
    rise    r0 ... r10      cycles    rising-edge offset of each restored phase against k/22
    fall    f0 ... f10      cycles    falling-edge offset against 1/2 + k/22
    sf      S               Hz^2/Hz   one-sided white frequency noise, an estimate from .noise
    start   phi             cycles    ring phase at the first clock after reset
    seed    N               -         noise seed
"""

import os
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from . import ngspice, noise, spectrum, tune
from .tuning import fit_line, polynomial
from .waveform import RecordError, read_record

CLOCK = spectrum.CLOCK
WORDS = spectrum.SKIP + spectrum.POINTS
OFFSET_V = 0.8
SEED = 1
RATIOS = {512: 0, 256: 1}

# Amplitudes in dBFS. The -60 dBFS tone gives the dynamic range at both
# ratios, and the others the peak SNDR at OSR 512. The SNDR curve at OSR 256
# is run only where ERMO_CURVES is set, because it adds over a third to the
# Icarus time of every sign-off run.
AMPLITUDES = [-12.0, -6.0, -3.0, -1.0, -0.5]
SMALL = -60.0

SOURCES = ["benches/model_tb.sv", "rtl/ermo_ring_model.sv", "rtl/ermo_cic.sv"]
SWEEP_COLUMNS = ["v(vin)", *map(tune.column, tune.PHASES + tune.RING)]


def amplitudes_at(osr):
    """Amplitudes of one ratio's run, the -60 dBFS tone first, so that its
    channel and noise seed are the same with or without the curve."""
    if osr == 512 or os.environ.get("ERMO_CURVES"):
        return [SMALL] + AMPLITUDES
    return [SMALL]


# ----------------------------------------------------------------------------
# Tune sweep
# ----------------------------------------------------------------------------

def sweep_deck(header, netlist, root):
    """benches/tune.sp under the corner header and the netlist."""
    title, *body = (Path(root) / "benches" / "tune.sp").read_text().splitlines()
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ""])


def start_sweep(folder, header, netlist, root):
    (folder / "tune.sp").write_text(sweep_deck(header, netlist, root))
    return ngspice.start(folder, "tune")


def sweep_results(folder, vdd):
    """Tuning table, polynomial, edge offsets and the record of the sweep.

    The frequency is taken from all edges together, so that a ring too slow
    for the tune bench's windows (a planted feed fault) is still measured.
    """
    record = read_record(folder / "tune.dat", SWEEP_COLUMNS, until=tune.windows()[-1][2])
    table = [(level, tune.phase_frequency(record, start, stop, vdd / 2)) for level, start, stop in tune.windows()]
    vin, ring = np.array(table).T
    rising, falling = tune.edge_offsets(record, vdd / 2)
    return {
        "table": table,
        "poly": polynomial(vin, ring),
        "rise": rising,
        "fall": falling,
        "record": record,
    }


def window_at(level):
    for value, start, stop in tune.windows():
        if abs(value - level) < 1e-9:
            return start, stop
    raise ValueError(f"the sweep has no window at {level} V")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, poly, rise, fall, sf, start=0.0, seed=SEED):
    poly, rise, fall = (np.asarray(values, float) for values in (poly, rise, fall))
    if poly.shape != (6,) or rise.shape != (11,) or fall.shape != (11,):
        raise ValueError("the model takes 6 polynomial terms and 11 rising and 11 falling offsets")
    if not all(np.all(np.isfinite(values)) for values in (poly, rise, fall, [sf, start])):
        raise ValueError("a model parameter is not finite")
    lines = [
        "# ermo_ring_model parameters",
        "poly " + " ".join(f"{value:.12e}" for value in poly),
        "rise " + " ".join(f"{value:.9f}" for value in rise),
        "fall " + " ".join(f"{value:.9f}" for value in fall),
        f"sf {sf:.6e}",
        f"start {start:.9f}",
        f"seed {int(seed)}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_bench(folder, root, channels):
    """Builds model_tb with the given channel count, once a folder, and returns the vvp file."""
    output = folder / f"model_tb_{channels}.vvp"
    if output.is_file():
        return output
    command = ["iverilog", "-g2012", f"-Pmodel_tb.CHANNELS={channels}", "-o", str(output)]
    command += [str(Path(root) / name) for name in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return output


def run_bench(folder, program, arguments, name):
    """Runs vvp and returns its CPU seconds. A run that ends other than by $finish fails."""
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(program), *arguments], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0 or "FATAL" in text or "ERROR" in text or "$finish called" not in text:
        raise RecordError(f"vvp failed ({code}), see {log_path}: {text.strip()[:300]}")
    return usage.ru_utime + usage.ru_stime


def tone_frequency(osr):
    return spectrum.tone_bin(osr) * CLOCK / osr / spectrum.POINTS


def amplitude_v(dbfs):
    return spectrum.FULL_SCALE_V * 10 ** (dbfs / 20)


def convert(folder, root, osr, amplitudes, name):
    """Runs one channel per amplitude at one ratio and returns {dbfs: words} and CPU seconds."""
    stimulus = folder / f"{name}_stimulus.txt"
    frequency = tone_frequency(osr)
    stimulus.write_text("".join(
        f"{RATIOS[osr]} {OFFSET_V:.6f} {amplitude_v(dbfs):.9e} {frequency:.9e} {WORDS}\n" for dbfs in amplitudes))
    program = compile_bench(folder, root, len(amplitudes))
    used = run_bench(folder, program, [f"+model={folder / 'model.txt'}", f"+stimulus={stimulus}", f"+out={name}"], name)
    words = {}
    for channel, dbfs in enumerate(amplitudes):
        words[dbfs] = read_words(folder / f"{name}_{channel}.txt")
    return words, used


def read_words(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no words")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            words.append(int(line))
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not a word") from None
    if len(words) < WORDS:
        raise RecordError(f"{path}: {len(words)} words, fewer than {WORDS}")
    return words


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tone_gain(words, osr, dbfs):
    """Counts per volt from the tone's power, a sine of A counts summing to A^2 / 2."""
    _, power = spectrum.spectrum(words, osr)
    bin = spectrum.tone_bin(osr)
    tone = np.sum(power[bin - spectrum.TONE_SIDE:bin + spectrum.TONE_SIDE + 1])
    return np.sqrt(2 * tone) / amplitude_v(dbfs)


def write_spectrum(path, words, osr, gain):
    """Corrected spectrum in dB against a full-scale sine at the measured gain."""
    frequency, power = spectrum.spectrum(words, osr)
    full_scale = (gain * spectrum.FULL_SCALE_V) ** 2 / 2
    with open(path, "w") as out:
        out.write("frequency_hz,power_dbfs\n")
        for hertz, value in zip(frequency, power):
            out.write(f"{hertz:.4f},{10 * np.log10(max(value / full_scale, 1e-30)):.3f}\n")


def figures(runs):
    """Figures from {osr: {dbfs: words}}, and the SNDR table."""
    table = []
    for osr, words in runs.items():
        bin = spectrum.tone_bin(osr)
        for dbfs, record in words.items():
            table.append((osr, dbfs, spectrum.sndr_db(record, osr, bin)))
    sndr = {(osr, dbfs): value for osr, dbfs, value in table}
    largest = max(AMPLITUDES)
    gain = tone_gain(runs[512][largest], 512, largest)
    offset = float(np.mean(spectrum.record(runs[512][SMALL]))) / spectrum.WORD_SCALE
    found = {
        "sndr_peak_db": max(sndr[(512, dbfs)] for dbfs in AMPLITUDES),
        "dr_osr512_db": spectrum.dynamic_range_db(sndr[(512, SMALL)]),
        "dr_osr256_db": spectrum.dynamic_range_db(sndr[(256, SMALL)]),
        "offset_counts_untrimmed": offset,
        "gain_counts_per_v_untrimmed": gain,
    }
    return found, table


def write_tables(folder, runs, table, tuning, gain):
    with open(folder / "sndr.csv", "w") as out:
        out.write("osr,amplitude_dbfs,sndr_db\n")
        out.writelines(f"{osr},{dbfs:g},{value:.3f}\n" for osr, dbfs, value in table)
    for osr, words in runs.items():
        write_spectrum(folder / f"spectrum_{osr}.csv", words[max(words)], osr, gain)
    with open(folder / "tuning.csv", "w") as out:
        out.write("vin_v,frequency_hz\n")
        out.writelines(f"{level:.4f},{value:.6e}\n" for level, value in tuning)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    began = monotonic()
    sweep_run = None
    try:
        vdd, header, netlist = ngspice.bench_inputs()
        sweep_run = start_sweep(folder, header, netlist, root)
        cell_noise, noise_cpu = noise.run(folder, header, netlist, root)
        sweep_cpu, _ = ngspice.finish(folder, sweep_run, "tune")
        sweep_run = None
        sweep = sweep_results(folder, vdd)

        start, stop = window_at(noise.LEVEL)
        ring = dict(sweep["table"])[noise.LEVEL]
        slew = noise.crossing_slew(sweep["record"], start, stop)
        sf = noise.frequency_noise(cell_noise["differential"], slew, ring)
        write_parameters(folder / "model.txt", sweep["poly"], sweep["rise"], sweep["fall"], sf)

        runs, icarus_cpu = {}, 0.0
        for osr in RATIOS:
            runs[osr], used = convert(folder, root, osr, amplitudes_at(osr), f"osr{osr}")
            icarus_cpu += used
        found, table = figures(runs)
        write_tables(folder, runs, table, sweep["table"], found["gain_counts_per_v_untrimmed"])
    except (RecordError, ValueError) as error:
        ngspice.stop(sweep_run)
        print(f"model: {error}", file=sys.stderr)
        return 1

    vin, ring_hz = np.array(sweep["table"]).T
    _, slope = fit_line(vin, ring_hz)
    point = cell_noise["point"]
    print(f"# model: CPU seconds: sweep {sweep_cpu:.0f}, noise {noise_cpu:.1f}, Icarus {icarus_cpu:.0f}; "
          f"{monotonic() - began:.0f} s in all")
    print(f"# model: ring {ring / 1e6:.4f} MHz at {noise.LEVEL} V, differential slew {slew / 1e6:.1f} V/us at the crossing")
    print(f"# model: noise of one cell {cell_noise['differential'] * 1e3:.4f} mV rms differential, "
          f"{cell_noise['single-ended'] * 1e3:.4f} mV rms at outp; rails {point['top']:.4f} / {point['bot']:.4f} V, "
          f"crossing {point['bias']:.4f} V")
    print(f"# model: feed rppd share of the output noise power: {cell_noise['differential_feed_share']:.3e} "
          f"differential, {cell_noise['single-ended_feed_share']:.3e} at outp")
    print("# model: sf_estimate_hz2_per_hz is an estimate from .noise of one biased delay cell")
    print(f"# model: offset and gain are untrimmed; the sweep's line gives {22 * slope / CLOCK:.4f} counts per volt")
    print(f"# model: edge offsets, cycles: rise {' '.join(f'{value:+.4f}' for value in sweep['rise'])}")
    print(f"# model: edge offsets, cycles: fall {' '.join(f'{value:+.4f}' for value in sweep['fall'])}")
    for osr, dbfs, value in table:
        print(f"# model: OSR {osr}, {dbfs:g} dBFS: SNDR {value:.2f} dB")
    print(f"sf_estimate_hz2_per_hz = {sf:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
