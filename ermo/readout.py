# ============================================================================
# readout.py  Readout and adder count check on seeded phases
# ============================================================================
"""Drives ermo_readout and ermo_adder with a seeded phase pattern and counts the clocks they decode wrong."""

import os
import sys
from pathlib import Path

import numpy as np

from . import clocked, ngspice
from .waveform import RecordError, read_record, supply

# ----------------------------------------------------------------------------
# Schedule, in clocks of clocked.CLOCK
# ----------------------------------------------------------------------------
# Reset is released half a clock after edge 2, so clock 3 is the first that
# samples. Clocks 3 to 29 are checked, 1.2 us of simulated time.
SEED = 11
FIRST = 3
LAST = 30
GUARD = 5e-9
PHASES = clocked.PHASES
BITS = clocked.BITS

# ----------------------------------------------------------------------------
# Phase drive
# ----------------------------------------------------------------------------
# Each phase stands for the restorer's output inverter. Its 0.15/0.13 um
# PMOS is the weaker side, 40.7 uA at half supply and tt (about 15 kOhm),
# and the output rises 10 to 90% in 0.33 ns in the circuit of
# benches/restorer.sp at tt. Both edges take that resistance and a 0.3 ns
# ramp.
DRIVE = 15e3
EDGE = 0.3e-9
WIRE = "5f"

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
RECORD = "readout.dat"
EDGES = [f"v(d{phase})" for phase in range(PHASES)]
COLUMNS = clocked.OUTPUTS + EDGES


class PatternError(ValueError):
    """A phase pattern that no ring can produce or that the readout cannot sample."""


def sample_time(clock):
    return clocked.edge(clock) + clocked.SAMPLE_AFTER


def stop_time(last):
    return sample_time(last - 1) + 5e-9


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def pattern(seed=SEED, first=FIRST, last=LAST):
    """Initial phase levels and the toggle times of each phase.

    The phases hold still up to clock first. Each later clock toggles a count
    of phases taken from a shuffled 0 to 11, then 0, 11 and 0, then random
    counts, each toggle at least GUARD from both clock edges.
    """
    rng = np.random.default_rng(seed)
    initial = [int(level) for level in rng.integers(0, 2, PHASES)]
    sizes = list(rng.permutation(PHASES + 1)) + [0, PHASES, 0]
    sizes += list(rng.integers(0, PHASES + 1, last - first - 1 - len(sizes)))

    toggles = [[] for _ in range(PHASES)]
    for clock, size in zip(range(first + 1, last), sizes):
        for phase in rng.choice(PHASES, size, replace=False):
            offset = rng.uniform(GUARD, clocked.CLOCK - GUARD - EDGE)
            toggles[phase].append(round(clocked.edge(clock - 1) + offset, 12))
    return initial, [sorted(times) for times in toggles]


def toggled(initial, toggles, first, last):
    """Phases whose sampled level differs from the clock before, for clocks first to last - 1.

    Reset holds both flip-flops of every phase low until clock first, so that
    clock compares each phase with a low level.
    """
    levels = np.zeros((last - first + 1, PHASES), dtype=int)
    for phase, times in enumerate(toggles):
        times = np.asarray(times, dtype=float)
        slots = np.floor((times - clocked.FIRST_EDGE) / clocked.CLOCK).astype(int)
        offsets = times - clocked.edge(slots)
        close = (offsets < GUARD - 1e-12) | (offsets > clocked.CLOCK - GUARD - EDGE + 1e-12)
        if np.any(close):
            raise PatternError(f"ph{phase} toggles at {times[close][0] * 1e9:.2f} ns, within {GUARD * 1e9:g} ns of a clock edge")
        if len(set(slots)) < len(slots):
            raise PatternError(f"ph{phase} toggles twice in one clock, faster than any ring phase")
        for row, clock in enumerate(range(first, last), start=1):
            levels[row, phase] = (initial[phase] + np.count_nonzero(times < clocked.edge(clock))) % 2
    changed = levels[1:] != levels[:-1]
    return [tuple(int(phase) for phase in np.nonzero(row)[0]) for row in changed]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def drive(level, times):
    """PWL of one restored phase from its initial level and toggle times."""
    rails = ["0", "{vdd}"]
    points = [f"0 {rails[level]}"]
    for time in times:
        points += [f"{time:.9g} {rails[level]}", f"{time + EDGE:.9g} {rails[1 - level]}"]
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, initial, toggles, last=LAST):
    phases = " ".join(f"ph{phase}" for phase in range(PHASES))
    edges = " ".join(f"d{phase}" for phase in range(PHASES))
    outputs = " ".join(f"y{bit}" for bit in range(BITS))
    lines = [
        "ERMO readout: edge detection and count of a seeded phase pattern",
        f'.include "{header}"',
        f'.include "{netlist}"',
        clocked.OPTIONS,
        "",
        "* supply, clock and reset",
        "Vdd vdd 0 {vdd}",
        *clocked.clock_and_reset(),
        "",
        "* restored phases and their wires",
    ]
    for phase, (level, times) in enumerate(zip(initial, toggles)):
        lines += [
            f"Vph{phase} phsrc{phase} 0 {drive(level, times)}",
            f"Rph{phase} phsrc{phase} ph{phase} {DRIVE:g}",
            f"XCph{phase} ph{phase} 0 cparasitic c={WIRE}",
        ]
    lines += [
        "",
        "* readout and adder",
        f"Xreadout {phases} clk rst_n {edges} vdd 0 ermo_readout",
        f"Xadder {edges} {outputs} vdd 0 ermo_adder",
        "",
        *clocked.register_loads(),
    ]
    lines += ["", f".tran {clocked.TRAN_STEP:.6g} {stop_time(last):.6g} 0 {clocked.MAX_STEP:.6g}", ""]
    lines += clocked.control(COLUMNS, RECORD)
    lines += [".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def results(record, vdd, expected, first=FIRST):
    """Lines describing each clock whose decoded count is wrong or unreadable."""
    last = first + len(expected)
    if record["time"][-1] < sample_time(last - 1):
        raise RecordError(f"the record ends at {record['time'][-1] * 1e6:.3f} us, before the sample of clock {last - 1}")

    wrong = []
    for clock, phases in zip(range(first, last), expected):
        moment = sample_time(clock)
        seen = [phase for phase, name in enumerate(EDGES) if np.interp(moment, record["time"], record[name]) > vdd / 2]
        detail = f"edges expected at {list(phases)}, seen at {seen}"
        try:
            found = clocked.counts(record, vdd, clock, clock + 1)[0]
        except RecordError as error:
            wrong.append(f"clock {clock}: {error}, {len(phases)} expected, {detail}")
            continue
        if found != len(phases):
            wrong.append(f"clock {clock} at {moment * 1e6:.4f} us: read {found}, expected {len(phases)}, {detail}")
    return wrong


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(last=LAST):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    initial, toggles = pattern()
    expected = toggled(initial, toggles, FIRST, last)

    try:
        vdd = supply()
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], initial, toggles, last)
        (folder / "readout.sp").write_text(text)
        used, waited = ngspice.simulate(folder, "readout")
        record = read_record(folder / RECORD, COLUMNS, until=stop_time(last))
        wrong = results(record, vdd, expected)
    except (RecordError, KeyError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    print(f"readout: ngspice used {used / 60:.1f} CPU minutes in {waited / 60:.1f} minutes")
    for line in wrong:
        print(f"readout: {line}")
    print(f"count_errors = {len(wrong)}")
    print(f"counts_checked = {len(expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
