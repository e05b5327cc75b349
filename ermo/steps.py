# ============================================================================
# steps.py  Stepped-input transient of the whole modulator
# ============================================================================
"""Runs ermo_modulator at 1.0, 0.8 and 0.6 V input and prints mean counts and power."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice
from .clocked import (CLOCK, FIRST_EDGE, MAX_STEP, OPTIONS, OUTPUTS, PHASES, TRAN_STEP, clock_and_reset, control,
                      counts, edge, register_loads)
from .tuning import agreement_pct
from .waveform import RecordError, crossings, read_record

# ----------------------------------------------------------------------------
# Schedule, in clocks
# ----------------------------------------------------------------------------
LEVELS = [1.0, 0.8, 0.6]
RAMP = 5e-9
SETTLE = 10

# Fifty clocks a level. The model starts each window from the record's ring
# phase, so the agreement does not hang on the window's length, and the
# 100-clock windows of the first schedule cost CI 20 CPU minutes a corner.
COUNTED = 50

# The count takes its new level in the first whole clock after an input
# step (extracted core, tt), so three clocks between windows are enough.
GAP = 3
RISES = 3

# Every phase had risen three times by 0.60 us at every corner on the
# extracted core, so a 1 us limit leaves 0.4 us of margin and saves 25
# clocks of the run.
START_LIMIT = 1e-6

# Nice levels by which the transient is raised above the bench
AHEAD = 10

# ----------------------------------------------------------------------------
# Record columns
# ----------------------------------------------------------------------------
RESTORED = [f"v(xdut.ph{phase})" for phase in range(PHASES)]
SUPPLY = ["i(vdd)", "v(vin)", "v(src)"]
COLUMNS = OUTPUTS + RESTORED + SUPPLY
SOURCE_RESISTANCE = 100.0


def windows(opening):
    """(level, first clock, last clock + 1) of each counting window."""
    found = []
    for index, level in enumerate(LEVELS):
        first = opening + index * (COUNTED + GAP)
        found.append((level, first, first + COUNTED))
    return found


def stop_clock(opening):
    return windows(opening)[-1][2]


def steps_at(opening):
    """Times at which the input starts to leave each level but the last."""
    return [edge(first + COUNTED) - CLOCK / 2 for _, first, _ in windows(opening)[:-1]]


# The schedule is fixed. The first window opens SETTLE clocks after the latest
# start that the bench accepts, and the start is read back from the record.
OPENING = math.ceil((START_LIMIT + SETTLE * CLOCK - FIRST_EDGE) / CLOCK - 1e-9)
STOP = edge(stop_clock(OPENING))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def modulator(root):
    """ermo_modulator's own lines, without the includes that the netlist already holds."""
    text = (root / "spice" / "ermo_modulator.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def source():
    """Input PWL: up to the first level at 50 ns, then a step after each window."""
    points = ["0 0", f"50e-9 {LEVELS[0]:g}"]
    for moment, before, after in zip(steps_at(OPENING), LEVELS, LEVELS[1:]):
        points += [f"{moment:.6g} {before:g}", f"{moment + RAMP:.6g} {after:g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, root):
    lines = [
        "ERMO steps: whole modulator at three input levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        modulator(root),
        OPTIONS,
        "",
        "* supply, input, clock and reset",
        "Vdd vdd 0 {vdd}",
        f"Vsrc src 0 {source()}",
        f"Rsrc src vin {SOURCE_RESISTANCE:g}",
        *clock_and_reset(),
        "",
        "* modulator",
        "Xdut vin vdd 0 clk rst_n y0 y1 y2 y3 ermo_modulator",
        "",
        *register_loads(),
    ]
    lines += ["", f".tran {TRAN_STEP:.6g} {STOP:.6g} 0 {MAX_STEP:.6g}", ""]
    lines += control(COLUMNS, "steps.dat")
    lines += [".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def start_time(record, threshold, names=RESTORED):
    """Time of the third rising edge of the slowest restored phase."""
    latest = 0.0
    for name in names:
        rises = crossings(record["time"], record[name], threshold, "rise")
        if len(rises) < RISES:
            raise RecordError(f"{name} rose {len(rises)} times, fewer than {RISES}")
        latest = max(latest, rises[RISES - 1])
    return latest


def opening(record):
    """First clock of the 1.0 V window, read back from the input's first step."""
    time, source = record["time"], record["v(src)"]
    middle = (LEVELS[0] + LEVELS[1]) / 2
    falls = crossings(time, source, middle, "fall")
    if len(falls) == 0:
        raise RecordError(f"the input never leaves {LEVELS[0]:g} V")
    leave = falls[0] - RAMP / 2
    clock = round((leave - steps_at(0)[0]) / CLOCK)
    if abs(leave - steps_at(clock)[0]) > 0.5e-9:
        raise RecordError(f"the input leaves {LEVELS[0]:g} V at {leave * 1e9:.2f} ns, off the clock grid")
    return clock


def check_levels(record, first_clock):
    """Every window must see its own input level at the source while its counted edges fall."""
    for level, first, last in windows(first_clock):
        held = average(record["time"], record["v(src)"], edge(first - 1), edge(last - 1))
        if abs(held - level) > 1e-3:
            raise RecordError(f"the input reads {held:.4f} V in the {level:g} V window")


def average(time, values, start, stop):
    """Time average of a sampled signal from start to stop, trapezoidal."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([np.interp([start], time, values), values[inside], np.interp([stop], time, values)])
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def power(record, vdd, start, stop):
    """Supply and input power, the input taken after the source resistor."""
    supply_current = average(record["time"], record["i(vdd)"], start, stop)
    delivered = record["v(vin)"] * (record["v(src)"] - record["v(vin)"]) / SOURCE_RESISTANCE
    return -supply_current * vdd + average(record["time"], delivered, start, stop)


def results(record, vdd):
    start = start_time(record, vdd / 2)
    if start > START_LIMIT:
        raise RecordError(f"the ring had not started at {START_LIMIT * 1e6:g} us (last phase at {start * 1e6:.3f} us)")
    first_clock = opening(record)
    if edge(first_clock) < start + SETTLE * CLOCK:
        raise RecordError(f"the first window opens at clock {first_clock}, less than {SETTLE} clocks after start-up")
    if record["time"][-1] < edge(stop_clock(first_clock)) * (1 - 1e-6):
        raise RecordError(f"the record ends at {record['time'][-1] * 1e6:.3f} us, before the last window closes")
    check_levels(record, first_clock)

    means, samples = {}, {}
    for level, first, last in windows(first_clock):
        samples[level] = counts(record, vdd, first, last)
        means[level] = float(np.mean(samples[level]))

    _, first, last = windows(first_clock)[0]
    return {
        "start_us": start * 1e6,
        "count_1v0": means[1.0],
        "count_0v8": means[0.8],
        "count_0v6": means[0.6],
        "span_counts": means[1.0] - means[0.6],
        "power_uw": power(record, vdd, edge(first), edge(last)) * 1e6,
    }, samples, first_clock


# ----------------------------------------------------------------------------
# Model on the same levels
# ----------------------------------------------------------------------------
# The model starts each window from the transistor ring's phase at the clock
# before it, so that both means share one quantization and only a frequency
# error remains between them.

def ring_phase(record, moment, frequency, rise, fall, threshold, names=RESTORED):
    """Ring phase in cycles at moment, from the restored phases' last edges before it.

    The latest edge of all fixes the phase, advanced by the time since it, and
    the result is held short of the next edge position, so that the model's
    levels at moment are those of the record.
    """
    time = record["time"]
    positions = np.concatenate([np.arange(PHASES) / 22 + rise, 0.5 + np.arange(PHASES) / 22 + fall]) % 1.0
    latest, position = -np.inf, None
    for index, name in enumerate(names):
        found = False
        for direction, place in (("rise", positions[index]), ("fall", positions[PHASES + index])):
            edges = crossings(time, record[name], threshold, direction)
            edges = edges[edges <= moment]
            if len(edges):
                found = True
                if edges[-1] > latest:
                    latest, position = edges[-1], place
        if not found:
            raise RecordError(f"{name} has no edge before {moment * 1e6:.3f} us")
    ahead = (positions - position) % 1.0
    room = np.min(ahead[ahead > 1e-9])
    return (position + min((moment - latest) * frequency, room * (1 - 1e-6))) % 1.0


def model_counts(folder, root, sweep, level, start, clocks, name):
    """Counts of the noiseless model at one input level from a given ring phase."""
    parameters = folder / f"{name}.txt"
    model.write_parameters(parameters, sweep["poly"], sweep["rise"], sweep["fall"], 0.0, start=start)
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text(f"0 {level:.6f} 0 0 0\n")
    program = model.compile_bench(folder, root, 1)
    model.run_bench(folder, program, [f"+model={parameters}", f"+stimulus={stimulus}",
                                      f"+counts={name}_counts.txt", f"+clocks={clocks}"], name)
    lines = (folder / f"{name}_counts.txt").read_text().split()
    if len(lines) != clocks:
        raise RecordError(f"the model wrote {len(lines)} counts, not {clocks}")
    return [int(value) for value in lines]


def model_means(record, vdd, first_clock, sweep, folder, root):
    """Mean model count of each window, started from the record's ring phase.

    The model's first count holds its reset state, and each later count
    compares two samples as the readout does, so the run starts one clock
    before the window and its first count is dropped.
    """
    means = {}
    for level, first, last in windows(first_clock):
        frequency = float(np.polyval(sweep["poly"], level))
        start = ring_phase(record, edge(first - 1), frequency, sweep["rise"], sweep["fall"], vdd / 2)
        counts = model_counts(folder, root, sweep, level, start, last - first + 1, f"model_{level:g}v")
        means[level] = float(np.mean(counts[1:]))
    return means


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    try:
        vdd, header, netlist = ngspice.bench_inputs()
    except RecordError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    # The model's tune sweep runs beside the transient, so that it adds no
    # wall time to the longest run of the sign-off. The transient is that run,
    # so it is raised above every other run of the sign-off where the system
    # allows it, and the sweep is not.
    (folder / "steps.sp").write_text(deck(header, netlist, root))
    sweep_run = None
    try:
        sweep_run = model.start_sweep(folder, header, netlist, root)
        run = ngspice.start(folder, "steps", ahead=AHEAD)
        priority = ngspice.niceness(run)
        used, waited = ngspice.finish(folder, run, "steps")
        sweep_used, _ = ngspice.finish(folder, sweep_run, "tune")
        sweep_run = None
        record = read_record(folder / "steps.dat", COLUMNS)
        figures, samples, first_clock = results(record, vdd)
        sweep = model.sweep_results(folder, vdd)
        means = model_means(record, vdd, first_clock, sweep, folder, root)
        transistor = [figures[f"count_{level:.1f}".replace(".", "v")] for level in LEVELS]
        figures["model_error_pct"] = agreement_pct(transistor, [means[level] for level in LEVELS])
    except (RecordError, ValueError) as error:
        ngspice.stop(sweep_run)
        print(f"steps: {error}", file=sys.stderr)
        return 1

    with open(folder / "steps.csv", "w") as out:
        out.write("level_v,clock,count\n")
        for (level, first, _), values in zip(windows(first_clock), samples.values()):
            out.writelines(f"{level},{first + index},{value}\n" for index, value in enumerate(values))
    print(f"steps: ngspice used {used / 60:.1f} CPU minutes in {waited / 60:.1f} minutes at nice {priority}")
    print(f"steps: the model's tune sweep used {sweep_used / 60:.1f} CPU minutes beside it")
    print("steps: model means " + ", ".join(f"{means[level]:.4f} at {level:g} V" for level in LEVELS))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
