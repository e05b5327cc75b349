# ============================================================================
# steps.py  Stepped-input transient of the whole modulator
# ============================================================================
"""Runs ermo_modulator at 1.0, 0.8 and 0.6 V input and prints mean counts and power."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .waveform import RecordError, read_figures, supply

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


def deck(header, netlist, root):
    stop = edge(STOP_CLOCK)
    lines = [
        "ERMO steps: whole modulator at three input levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        modulator(root),
        ".option method=gear",
        "",
        "* supply, input, clock and reset",
        "Vdd vdd 0 pwl(0 0 20n {vdd})",
        f"Vsrc src 0 pwl({source_points()})",
        "Rsrc src vin 100",
        f"Vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 0.5n 0.5n {CLOCK / 2 - 0.5e-9:.6g} {CLOCK:.6g})",
        "Rclk clksrc clk 50",
        f"Vrst rstsrc 0 pwl(0 0 {edge(2) + CLOCK / 2:.6g} 0 {edge(2) + CLOCK / 2 + 0.5e-9:.6g} {{vdd}})",
        "Rrst rstsrc rst_n 1k",
        "",
        "* modulator and decimator input register as load",
        "Xdut vin vdd 0 clk rst_n y0 y1 y2 y3 ermo_modulator",
    ]
    lines += [f"Xload{bit} q{bit} qb{bit} clk y{bit} rst_n vdd 0 sg13g2_dfrbp_1" for bit in range(BITS)]
    lines += ["", f".tran 0.2n {stop:.6g} 0 1n", ""]

    lines += ["* start-up"]
    lines += [f".meas tran rise3_{phase} when v(xdut.ph{phase})={{vdd/2}} rise=3" for phase in range(PHASES)]

    lines += ["", "* count samples"]
    for _, first, last in windows():
        for clock in range(first, last):
            moment = edge(clock) + SAMPLE_AFTER
            lines += [f".meas tran y{bit}_{clock} find v(y{bit}) at={moment:.6g}" for bit in range(BITS)]

    level, first, last = windows()[0]
    lines += ["", "* power over the 1.0 V window"]
    lines += [f".meas tran supply_current avg i(vdd) from={edge(first):.6g} to={edge(last):.6g}"]
    lines += [f".meas tran input_power avg par('v(vin)*(v(src)-v(vin))/100') from={edge(first):.6g} to={edge(last):.6g}"]
    lines += [".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def counts(figures, vdd, first, last):
    """Counts decoded from the sampled adder bits of clocks first to last - 1."""
    found = []
    for clock in range(first, last):
        value = 0
        for bit in range(BITS):
            name = f"y{bit}_{clock}"
            if name not in figures:
                raise RecordError(f"sample {name} is missing")
            level = figures[name] / vdd
            if 0.2 < level < 0.8:
                raise RecordError(f"sample {name} reads {figures[name]:.3f} V, between the logic levels")
            value += (level >= 0.5) << bit
        found.append(value)
    return found


def results(figures, vdd):
    starts = []
    for phase in range(PHASES):
        name = f"rise3_{phase}"
        if name not in figures:
            raise RecordError(f"ph{phase} did not rise three times")
        starts.append(figures[name])
    if max(starts) > START_LIMIT:
        raise RecordError(f"the ring had not started at {START_LIMIT * 1e6:g} us (last phase at {max(starts) * 1e6:.3f} us)")
    if max(starts) + SETTLE * CLOCK > edge(FIRST_WINDOW):
        raise RecordError("the first window opens less than ten clocks after start-up")

    means, samples = {}, {}
    for level, first, last in windows():
        samples[level] = counts(figures, vdd, first, last)
        means[level] = float(np.mean(samples[level]))

    for name in ("supply_current", "input_power"):
        if name not in figures:
            raise RecordError(f"measure {name} is missing")
    power = -figures["supply_current"] * vdd + figures["input_power"]
    return {
        "start_us": max(starts) * 1e6,
        "count_1v0": means[1.0],
        "count_0v8": means[0.8],
        "count_0v6": means[0.6],
        "span_counts": means[1.0] - means[0.6],
        "power_uw": power * 1e6,
    }, samples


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
    began = time.process_time()
    with open(folder / "steps.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    used = time.process_time() - began + sum(os.times()[2:4])
    text = (folder / "steps.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:error|timestep too small|aborted).*$", text)
    trouble = [line for line in trouble if not line.lower().startswith("error: measure")]
    if done.returncode != 0 or trouble:
        print(f"steps: ngspice failed ({done.returncode}): {trouble[:2]}, see {folder}/steps.log", file=sys.stderr)
        return 1

    try:
        figures, samples = results(read_figures(text), vdd)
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
