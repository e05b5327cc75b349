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
    floor   S               V^2/Hz    one-sided white input noise, an estimate from .noise
    flicker K               V^2       one-sided 1/f input noise K / f, an estimate from .noise
"""

import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from . import ngspice, noise, spectrum, tune
from .sweep import bracketed_peak, zero_crossing
from .tuning import fit_line, polynomial
from .waveform import RecordError, read_numbers, read_record

CLOCK = spectrum.CLOCK
WORDS = spectrum.SKIP + spectrum.POINTS
OFFSET_V = 0.8
SEED = 1
RATIOS = {512: 0, 256: 1}

# Amplitudes in dBFS. The -60 dBFS tone gives the dynamic range at both
# ratios, and the grid the peak SNDR at OSR 512, which must lie inside it.
# The datasheet's curves from -100 to 0 dBFS at both ratios are run only where
# ERMO_CURVES is set, because they would triple the simulator time of every
# sign-off run.
AMPLITUDES = [float(dbfs) for dbfs in range(-30, -2, 3)] + [-0.5]
SMALL = -60.0
CURVE = sorted({*map(float, range(-100, -30, 5)), *AMPLITUDES, 0.0} - {SMALL})

SOURCES = ["benches/model_tb.sv", "rtl/ermo_ring_model.sv", "rtl/ermo_input_noise.sv", "rtl/ermo_cic.sv"]
SWEEP_COLUMNS = ["v(vin)", *map(tune.column, tune.PHASES + tune.RING)]


def amplitudes_at(osr):
    """Amplitudes of one ratio's run, the -60 dBFS tone first, so that its
    channel and noise seed are the same with or without the curves."""
    if os.environ.get("ERMO_CURVES"):
        return [SMALL] + CURVE
    if osr == 512:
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


def window_at(level, spans=None):
    """(start, stop) of the window at level, in spans or the tune bench's windows."""
    for value, start, stop in (spans or tune.windows()):
        if abs(value - level) < 1e-9:
            return start, stop
    raise ValueError(f"the sweep has no window at {level} V")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, poly, rise, fall, sf, start=0.0, seed=SEED, floor=0.0, flicker=0.0):
    poly, rise, fall = (np.asarray(values, float) for values in (poly, rise, fall))
    if poly.shape != (6,) or rise.shape != (11,) or fall.shape != (11,):
        raise ValueError("the model takes 6 polynomial terms and 11 rising and 11 falling offsets")
    if not all(np.all(np.isfinite(values)) for values in (poly, rise, fall, [sf, start, floor, flicker])):
        raise ValueError("a model parameter is not finite")
    if floor < 0 or flicker < 0:
        raise ValueError("the input noise floor and flicker term must not be negative")
    lines = [
        "# ermo_ring_model parameters",
        "poly " + " ".join(f"{value:.12e}" for value in poly),
        "rise " + " ".join(f"{value:.9f}" for value in rise),
        "fall " + " ".join(f"{value:.9f}" for value in fall),
        f"sf {sf:.6e}",
        f"start {start:.9f}",
        f"seed {int(seed)}",
        f"floor {floor:.6e}",
        f"flicker {flicker:.6e}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Verilator
# ----------------------------------------------------------------------------
# Programs already built in this process, by channel count and sources, so
# that a test session or a bench running in many folders builds each once
BUILT = {}
BUILD_CPU = {"seconds": 0.0}
FAILURE = re.compile(r"%Error|%Fatal|\bERROR\b|\bFATAL\b")


def source_digest(root, sources=SOURCES):
    digest = hashlib.sha256()
    for name in sources:
        path = Path(root) / name
        if not path.is_file():
            raise RecordError(f"no model source {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def compile_bench(folder, root, channels):
    """Builds model_tb with the given channel count in Verilator and returns the program."""
    return build(folder, root, "model_tb", SOURCES, {"CHANNELS": int(channels)}, f"model_tb_{channels}")


def build(folder, root, top, sources, parameters, name):
    """Builds a testbench in Verilator under folder/name and returns the program.

    A folder keeps its build, and a process reuses any build of the same top,
    parameters and sources. The CPU seconds of every build are added to
    BUILD_CPU.
    """
    key = (top, tuple(sorted(parameters.items())), source_digest(root, sources))
    program = BUILT.get(key)
    if program is not None and program.is_file():
        return program
    folder = Path(folder).resolve()
    target = folder / name
    program = target / top
    stamp = target / "sources.sha256"
    if program.is_file() and stamp.is_file() and stamp.read_text() == key[2]:
        BUILT[key] = program
        return program

    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", top,
               *(f"-G{parameter}={value}" for parameter, value in parameters.items()),
               "-Mdir", str(target), "-o", top]
    command += [str(Path(root) / source) for source in sources]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    BUILD_CPU["seconds"] += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise RecordError(f"verilator failed ({done.returncode}): {done.stderr.strip()[:400]}")

    # The precompiled headers take about 150 MB at 12 channels and serve no later run
    for header in target.glob("*.gch"):
        header.unlink()
    stamp.write_text(key[2])
    BUILT[key] = program
    return program


def run_bench(folder, program, arguments, name):
    """Runs a built bench and returns its CPU seconds.

    A run that ends other than by $finish, or that prints an error, fails.
    """
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(program), *arguments], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0 or FAILURE.search(text) or "Verilog $finish" not in text:
        raise RecordError(f"{Path(program).name} failed ({code}), see {log_path}: {text.strip()[:300]}")
    return usage.ru_utime + usage.ru_stime


def tone_frequency(osr):
    return spectrum.tone_bin(osr) * CLOCK / osr / spectrum.POINTS


def amplitude_v(dbfs):
    return spectrum.FULL_SCALE_V * 10 ** (dbfs / 20)


def stimulus_line(osr, offset_v, dbfs):
    """One channel of model_tb: a tone near 11 kHz on a DC level, WORDS words long."""
    return f"{RATIOS[osr]} {offset_v:.9f} {amplitude_v(dbfs):.9e} {tone_frequency(osr):.9e} {WORDS}\n"


def convert(folder, root, osr, amplitudes, name, parameters="model.txt"):
    """Runs one channel per amplitude at one ratio and returns {dbfs: words} and CPU seconds."""
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(stimulus_line(osr, OFFSET_V, dbfs) for dbfs in amplitudes))
    program = compile_bench(folder, root, len(amplitudes))
    used = run_bench(folder, program, [f"+model={folder / parameters}", f"+stimulus={stimulus}", f"+out={name}"], name)
    words = {}
    for channel, dbfs in enumerate(amplitudes):
        words[dbfs] = read_words(folder / f"{name}_{channel}.txt")
    return words, used


def read_words(path):
    words = read_numbers(path, int, "word")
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


def sndr_table(runs):
    """(osr, dbfs, sndr_db) of every channel of {osr: {dbfs: words}}."""
    table = []
    for osr, words in runs.items():
        bin = spectrum.tone_bin(osr)
        for dbfs, record in words.items():
            table.append((osr, dbfs, spectrum.sndr_db(record, osr, bin)))
    return table


def figures(runs, table, curves=False):
    """Figures from {osr: {dbfs: words}} and their SNDR table.

    The peak is picked from the sign-off grid alone, so that the curves'
    extra points never change it. With curves, each ratio's 0 dB crossing
    is added.
    """
    sndr = {osr: {dbfs: value for ratio, dbfs, value in table if ratio == osr} for osr in runs}

    peak_dbfs, peak_db = bracketed_peak(sndr[512], AMPLITUDES)
    largest = max(AMPLITUDES)
    gain = tone_gain(runs[512][largest], 512, largest)
    offset = float(np.mean(spectrum.record(runs[512][SMALL]))) / spectrum.WORD_SCALE
    found = {
        "sndr_peak_db": peak_db,
        "sndr_peak_amplitude_dbfs": peak_dbfs,
        "dr_osr512_db": spectrum.dynamic_range_db(sndr[512][SMALL]),
        "dr_osr256_db": spectrum.dynamic_range_db(sndr[256][SMALL]),
        "offset_counts_untrimmed": offset,
        "gain_counts_per_v_untrimmed": gain,
    }
    if curves:
        for osr in RATIOS:
            found[f"sndr_zero_osr{osr}_dbfs"] = zero_crossing(sndr[osr])
    return found


def write_tables(folder, runs, table, tuning, gain, found):
    with open(folder / "sndr.csv", "w") as out:
        out.write("osr,amplitude_dbfs,sndr_db\n")
        out.writelines(f"{osr},{dbfs:g},{value:.3f}\n" for osr, dbfs, value in sorted(table, key=lambda row: row[:2]))
    if "sndr_zero_osr512_dbfs" in found:
        with open(folder / "curves.csv", "w") as out:
            out.write("osr,dynamic_range_db,zero_crossing_dbfs\n")
            out.writelines(f"{osr},{found[f'dr_osr{osr}_db']:.3f},{found[f'sndr_zero_osr{osr}_dbfs']:.3f}\n"
                           for osr in RATIOS)

    # the -0.5 dBFS tone where the run has it, so the curves leave the spectra as they are
    for osr, words in runs.items():
        shown = max(dbfs for dbfs in words if dbfs <= max(AMPLITUDES))
        write_spectrum(folder / f"spectrum_{osr}.csv", words[shown], osr, gain)
    with open(folder / "tuning.csv", "w") as out:
        out.write("vin_v,frequency_hz\n")
        out.writelines(f"{level:.4f},{value:.6e}\n" for level, value in tuning)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def progress(text):
    """A line while the bench runs, so that make sim shows where it is."""
    print(f"# model: {text}", flush=True)


def without_flicker(folder, root):
    """Dynamic range at both ratios with the flicker term left out, same seed."""
    found, used = {}, 0.0
    for osr in RATIOS:
        words, cpu = convert(folder, root, osr, [SMALL], f"white{osr}", "model_white.txt")
        used += cpu
        found[f"dr_osr{osr}_without_flicker_db"] = spectrum.dynamic_range_db(
            spectrum.sndr_db(words[SMALL], osr, spectrum.tone_bin(osr)))
    return found, used


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    began = monotonic()
    sweep_run, table = None, None
    try:
        vdd, header, netlist = ngspice.bench_inputs()
        sweep_run = start_sweep(folder, header, netlist, root)
        cell_noise, noise_cpu = noise.run(folder, header, netlist, root)
        band = cell_noise["input"]
        progress(f"noise run done in {noise_cpu:.1f} CPU s, {band['density_1khz'] * 1e9:.1f} nV/rtHz at 1 kHz "
                 "(input-referred estimate from .noise)")
        sweep_cpu, _ = ngspice.finish(folder, sweep_run, "tune")
        sweep_run = None
        sweep = sweep_results(folder, vdd)
        progress(f"tune sweep done in {sweep_cpu:.0f} CPU s, {monotonic() - began:.0f} s in")

        start, stop = window_at(noise.LEVEL)
        ring = dict(sweep["table"])[noise.LEVEL]
        slew = noise.crossing_slew(sweep["record"], start, stop)
        sf = noise.frequency_noise(cell_noise["differential"], slew, ring)
        write_parameters(folder / "model.txt", sweep["poly"], sweep["rise"], sweep["fall"], sf,
                         floor=band["floor"], flicker=band["flicker"])
        write_parameters(folder / "model_white.txt", sweep["poly"], sweep["rise"], sweep["fall"], sf,
                         floor=band["floor"], flicker=0.0)

        runs, model_cpu = {}, 0.0
        for osr in RATIOS:
            runs[osr], used = convert(folder, root, osr, amplitudes_at(osr), f"osr{osr}")
            model_cpu += used
            progress(f"OSR {osr} done, {len(runs[osr])} tones in {used:.0f} CPU s, {monotonic() - began:.0f} s in")
        table = sndr_table(runs)
        found = figures(runs, table, curves=bool(os.environ.get("ERMO_CURVES")))
        white, used = without_flicker(folder, root)
        model_cpu += used
        write_tables(folder, runs, table, sweep["table"], found["gain_counts_per_v_untrimmed"], found)
    except (RecordError, ValueError) as error:
        ngspice.stop(sweep_run)
        for osr, dbfs, value in table or []:
            print(f"# model: OSR {osr}, {dbfs:g} dBFS: SNDR {value:.2f} dB")
        print(f"model: {error}", file=sys.stderr)
        return 1

    vin, ring_hz = np.array(sweep["table"]).T
    _, slope = fit_line(vin, ring_hz)
    point = cell_noise["point"]
    print(f"# model: CPU seconds: sweep {sweep_cpu:.0f}, noise {noise_cpu:.1f}, Verilator builds "
          f"{BUILD_CPU['seconds']:.0f} and runs {model_cpu:.0f}; {monotonic() - began:.0f} s in all")
    print(f"# model: ring {ring / 1e6:.4f} MHz at {noise.LEVEL} V, differential slew {slew / 1e6:.1f} V/us at the crossing")
    print(f"# model: noise of one cell {cell_noise['differential'] * 1e3:.4f} mV rms differential, "
          f"{cell_noise['single-ended'] * 1e3:.4f} mV rms at outp; rails {point['top']:.4f} / {point['bot']:.4f} V, "
          f"crossing {point['bias']:.4f} V")
    print(f"# model: feed rppd share of the output noise power: {cell_noise['differential_feed_share']:.3e} "
          f"differential, {cell_noise['single-ended_feed_share']:.3e} at outp")
    print("# model: sf_estimate_hz2_per_hz is an estimate from .noise of one biased delay cell")
    for line in noise.band_report(band):
        print(f"# model: rail noise, {line}")
    print(f"# model: without the flicker term the dynamic range reads {white['dr_osr512_without_flicker_db']:.2f} dB "
          f"at OSR 512 and {white['dr_osr256_without_flicker_db']:.2f} dB at OSR 256, with the same draws")
    print(f"# model: offset and gain are untrimmed; the sweep's line gives {22 * slope / CLOCK:.4f} counts per volt")
    print(f"# model: edge offsets, cycles: rise {' '.join(f'{value:+.4f}' for value in sweep['rise'])}")
    print(f"# model: edge offsets, cycles: fall {' '.join(f'{value:+.4f}' for value in sweep['fall'])}")
    for osr, dbfs, value in table:
        print(f"# model: OSR {osr}, {dbfs:g} dBFS: SNDR {value:.2f} dB")
    print(f"# model: peak SNDR {found['sndr_peak_db']:.2f} dB at {found['sndr_peak_amplitude_dbfs']:g} dBFS, "
          f"inside the grid of {min(AMPLITUDES):g} to {max(AMPLITUDES):g} dBFS")
    for osr in RATIOS:
        if f"sndr_zero_osr{osr}_dbfs" in found:
            print(f"# model: OSR {osr}: SNDR rises through 0 dB at {found[f'sndr_zero_osr{osr}_dbfs']:.2f} dBFS "
                  f"(lowest rising crossing, interpolated), against a dynamic range of {found[f'dr_osr{osr}_db']:.2f} dB "
                  "from the -60 dBFS tone")
    print(f"sf_estimate_hz2_per_hz = {sf:.6g}")
    print(f"floor_estimate_v2_per_hz = {band['floor']:.6g}")
    print(f"flicker_estimate_v2 = {band['flicker']:.6g}")
    print(f"noise_10hz_estimate_nv_per_rthz = {band['density_10hz'] * 1e9:.6g}")
    print(f"noise_1khz_estimate_nv_per_rthz = {band['density_1khz'] * 1e9:.6g}")
    for osr in RATIOS:
        print(f"noise_rms_osr{osr}_estimate_uv = {band[f'rms_{osr}'] * 1e6:.6g}")
    for name, value in white.items():
        print(f"{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
