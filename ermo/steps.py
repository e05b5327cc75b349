# ============================================================================
# steps.py  Stepped-input transient of the whole modulator
# ============================================================================
"""Runs ermo_modulator at 1.0, 0.8 and 0.6 V input and prints mean counts and power."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import RecordError, crossings, read_record, supply

# ----------------------------------------------------------------------------
# Schedule, in clocks of 40 ns
# ----------------------------------------------------------------------------
CLOCK = 40e-9
FIRST_EDGE = 10e-9
SAMPLE_AFTER = 35e-9
LEVELS = [(1.0, 0), (0.8, 160), (0.6, 270)]
SETTLE = 10
COUNTED = 100
FIRST_WINDOW = 60
START_LIMIT = 2e-6
STOP_CLOCK = 380
PHASES = 11
BITS = 4
RISES = 3

# ----------------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------------
OPTIONS = ".option method=gear klu"
TRAN_STEP = 0.2e-9
MAX_STEP = 1e-9

# ----------------------------------------------------------------------------
# Record columns
# ----------------------------------------------------------------------------
OUTPUTS = [f"v(y{bit})" for bit in range(BITS)]
RESTORED = [f"v(xdut.ph{phase})" for phase in range(PHASES)]
SUPPLY = ["i(vdd)", "v(vin)", "v(src)"]
COLUMNS = OUTPUTS + RESTORED + SUPPLY
SOURCE_RESISTANCE = 100.0


def edge(clock):
    return FIRST_EDGE + clock * CLOCK


def windows():
    """(level, first clock, last clock + 1) of each counting window."""
    found = []
    for level, first in LEVELS:
        opening = FIRST_WINDOW if first == 0 else first + SETTLE
        found.append((level, opening, opening + COUNTED))
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def modulator(root):
    """ermo_modulator's own lines, without the includes that the netlist already holds."""
    text = (root / "spice" / "ermo_modulator.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def source_points():
    points = [(0.0, 0.0), (50e-9, LEVELS[0][0])]
    for (before, _), (after, first) in zip(LEVELS, LEVELS[1:]):
        moment = edge(first) - CLOCK / 2
        points += [(moment, before), (moment + 5e-9, after)]
    return " ".join(f"{moment:.6g} {value:.4g}" for moment, value in points)


def deck(header, netlist, root, stop_clock=STOP_CLOCK):
    columns = " ".join(COLUMNS)
    lines = [
        "ERMO steps: whole modulator at three input levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        modulator(root),
        OPTIONS,
        "",
        "* supply, input, clock and reset",
        "Vdd vdd 0 pwl(0 0 20n {vdd})",
        f"Vsrc src 0 pwl({source_points()})",
        f"Rsrc src vin {SOURCE_RESISTANCE:g}",
        f"Vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 0.5n 0.5n {CLOCK / 2 - 0.5e-9:.6g} {CLOCK:.6g})",
        "Rclk clksrc clk 50",
        f"Vrst rstsrc 0 pwl(0 0 {edge(2) + CLOCK / 2:.6g} 0 {edge(2) + CLOCK / 2 + 0.5e-9:.6g} {{vdd}})",
        "Rrst rstsrc rst_n 1k",
        "",
        "* modulator and decimator input register as load",
        "Xdut vin vdd 0 clk rst_n y0 y1 y2 y3 ermo_modulator",
    ]
    lines += [f"Xload{bit} q{bit} qb{bit} clk y{bit} rst_n vdd 0 sg13g2_dfrbp_1" for bit in range(BITS)]
    lines += [
        "",
        f".tran {TRAN_STEP:.6g} {edge(stop_clock):.6g} 0 {MAX_STEP:.6g}",
        "",
        "* Only the recorded vectors are kept, because saving every node of a",
        "* 15 us run costs gigabytes and time.",
        ".control",
        f"save {columns}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata steps.dat {columns}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def start_time(record, threshold):
    """Time of the third rising edge of the slowest restored phase."""
    latest = 0.0
    for name in RESTORED:
        rises = crossings(record["time"], record[name], threshold, "rise")
        if len(rises) < RISES:
            raise RecordError(f"{name} rose {len(rises)} times, fewer than {RISES}")
        latest = max(latest, rises[RISES - 1])
    return latest


def counts(record, vdd, first, last):
    """Counts decoded from the adder bits sampled in clocks first to last - 1."""
    moments = np.array([edge(clock) + SAMPLE_AFTER for clock in range(first, last)])
    if moments[-1] > record["time"][-1]:
        raise RecordError(f"the record ends before the sample of clock {last - 1}")
    found = np.zeros(len(moments), dtype=int)
    for bit, name in enumerate(OUTPUTS):
        level = np.interp(moments, record["time"], record[name]) / vdd
        unsure = np.nonzero((level > 0.2) & (level < 0.8))[0]
        if len(unsure):
            clock = first + unsure[0]
            raise RecordError(f"y{bit} reads {level[unsure[0]] * vdd:.3f} V at clock {clock}, between the logic levels")
        found += (level >= 0.5).astype(int) << bit
    return [int(value) for value in found]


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
    if start + SETTLE * CLOCK > edge(FIRST_WINDOW):
        raise RecordError("the first window opens less than ten clocks after start-up")

    means, samples = {}, {}
    for level, first, last in windows():
        samples[level] = counts(record, vdd, first, last)
        means[level] = float(np.mean(samples[level]))

    _, first, last = windows()[0]
    return {
        "start_us": start * 1e6,
        "count_1v0": means[1.0],
        "count_0v8": means[0.8],
        "count_0v6": means[0.6],
        "span_counts": means[1.0] - means[0.6],
        "power_uw": power(record, vdd, edge(first), edge(last)) * 1e6,
    }, samples


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(folder):
    """Runs steps.sp in folder and returns the CPU seconds that ngspice used."""
    began = sum(os.times()[2:4])
    with open(folder / "steps.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    used = sum(os.times()[2:4]) - began
    text = (folder / "steps.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:error|timestep too small|aborted).*$", text)
    if done.returncode != 0 or trouble:
        raise RecordError(f"ngspice failed ({done.returncode}): {trouble[:2]}, see {folder}/steps.log")
    return used


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    try:
        vdd = supply()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (RecordError, KeyError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    (folder / "steps.sp").write_text(deck(header, netlist, root))
    try:
        used = simulate(folder)
        record = read_record(folder / "steps.dat", COLUMNS, until=edge(STOP_CLOCK))
        figures, samples = results(record, vdd)
    except RecordError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    with open(folder / "steps.csv", "w") as out:
        out.write("level_v,clock,count\n")
        for (level, first, _), values in zip(windows(), samples.values()):
            out.writelines(f"{level},{first + index},{value}\n" for index, value in enumerate(values))
    print(f"steps: ngspice used {used / 60:.1f} CPU minutes")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
