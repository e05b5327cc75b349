# ============================================================================
# ring_modes.py  Ring sweeps and seeded ring modes, outside sign-off
# ============================================================================
"""Tuning sweep or seeded-mode run of the feed and ring cells in a folder.

Usage: python3 benches/ring_modes.py sweep FOLDER CORNER CELLS [SEED]
       python3 benches/ring_modes.py seed  FOLDER CORNER CELLS VIN PATTERN [SEED [STOP_US]]

CELLS holds ermo_feed.sp, ermo_ring.sp and ermo_delay_cell.sp (spice/ or an
edited copy). The deck loads each phase pair with a restorer's input pair, as
ring_sweep.py does. SEED draws mismatch with the kit's mismatch libraries.
PATTERN sets the initial state: h1, h3 or h5 waves with the two loops in
antiphase, inphase, or rotR with the second loop turned by R positions.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ring_sweep import CLOCK_HZ, DWELL, LEAD, LEVELS, SETTLE, STAGES

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":        ("tt", "typ", 1.20, 27),
    "slow_cold": ("ss", "wcs", 1.08, -40),
    "fast_hot":  ("ff", "bcs", 1.32, 85),
}
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def header(corner, seed):
    mos, passive, vdd, temp = CORNERS[corner]
    suffix = "_mismatch" if seed else ""
    lines = [
        f".lib {KIT}/models/cornerMOSlv.lib mos_{mos}{suffix}",
        f".lib {KIT}/models/cornerRES.lib res_{passive}{suffix}",
        f".lib {KIT}/models/cornerCAP.lib cap_{passive}{suffix}",
    ]
    if seed:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {temp}", ".option method=gear reltol=1e-3", f"Vdd vdd 0 {vdd}"]


def ring(cells):
    folder = Path(cells).resolve()
    phases = " ".join(f"p{stage}" for stage in range(STAGES)) + " " + " ".join(f"n{stage}" for stage in range(STAGES))
    lines = [
        f".include {folder}/ermo_feed.sp",
        f".include {folder}/ermo_ring.sp",
        "Xfeed vin top bot 0 ermo_feed",
        f"Xring top bot 0 {phases} ermo_ring",
    ]
    for stage in range(STAGES):
        lines += [
            f"XLp{stage} x{stage} p{stage} tail{stage} vdd sg13_lv_pmos w=2u l=1u ng=1",
            f"XLn{stage} y{stage} n{stage} tail{stage} vdd sg13_lv_pmos w=2u l=1u ng=1",
            f"Vt{stage} vdd tail{stage} 0",
            f"Rx{stage} x{stage} 0 100k",
            f"Ry{stage} y{stage} 0 100k",
        ]
    return lines


def loop_states(waves):
    """Logic levels along one eleven-inverter loop with the given number of waves."""
    breaks = {round(index * STAGES / waves) % STAGES for index in range(waves)} if waves > 1 else {STAGES - 1}
    states = [1]
    for position in range(STAGES - 1):
        states.append(states[-1] if position in breaks else 1 - states[-1])
    return states


def initial_state(pattern, high, low):
    # Loop A runs p0, n1, p2 ... p10 and loop B n0, p1, n2 ... n10.
    first = loop_states(int(pattern[1:]) if pattern.startswith("h") else 1)
    if pattern.startswith("h"):
        second = [1 - state for state in first]
    elif pattern == "inphase":
        second = list(first)
    elif pattern.startswith("rot"):
        turn = int(pattern[3:])
        second = [first[(position + turn) % STAGES] for position in range(STAGES)]
    else:
        raise SystemExit(f"ring_modes: unknown pattern {pattern}")
    nodes = {}
    for position in range(STAGES):
        nodes[f"p{position}" if position % 2 == 0 else f"n{position}"] = first[position]
        nodes[f"n{position}" if position % 2 == 0 else f"p{position}"] = second[position]
    return ".ic " + " ".join(f"v({node})={high if state else low}" for node, state in nodes.items())


def simulate(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT}/osdi/psp103.osdi\nosdi {KIT}/osdi/r3_cmc.osdi\n")
    (folder / "modes.sp").write_text("ring modes\n" + "\n".join(lines) + "\n.end\n")
    subprocess.run(["ngspice", "-b", "modes.sp"], cwd=folder, capture_output=True, text=True)
    if not (folder / "modes.dat").exists():
        raise SystemExit(f"ring_modes: ngspice failed in {folder}")
    return np.loadtxt(folder / "modes.dat")


def rising(time, signal):
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep(folder, corner, cells, seed):
    points = ["0 0", f"50n {LEVELS[0]}"]
    for step in range(1, len(LEVELS)):
        moment = LEAD + step * DWELL
        points += [f"{moment:.6g} {LEVELS[step - 1]:.4f}", f"{moment + 5e-9:.6g} {LEVELS[step]:.4f}"]
    stop = LEAD + len(LEVELS) * DWELL
    lines = header(corner, seed) + [f"Vsrc src 0 pwl({' '.join(points)})", "Rsrc src vin 100"] + ring(cells) + [
        ".ic v(p0)=0.7 v(n0)=0.3",
        f".tran 0.2n {stop:.6g} 0 1n",
        ".control", "run", "set wr_singlescale",
        "wrdata modes.dat v(p0) v(n0) v(top) v(bot) i(vsrc)",
        ".endc",
    ]
    record = simulate(folder, lines)

    time, differential = record[:, 0], record[:, 1] - record[:, 2]
    frequency, current, voltage = [], [], []
    for step in range(len(LEVELS)):
        inside = (time >= LEAD + step * DWELL + SETTLE) & (time <= LEAD + (step + 1) * DWELL)
        edges = rising(time[inside], differential[inside])
        frequency.append((len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else np.nan)
        current.append(-np.mean(record[inside, 5]))
        voltage.append(np.mean(record[inside, 3] - record[inside, 4]))
    frequency = np.array(frequency)
    fit = np.polyfit(LEVELS, frequency, 1)
    span = frequency[-1] - frequency[0]
    return {
        "nonlinearity_pct": round(float(np.max(np.abs(frequency - np.polyval(fit, LEVELS))) / span * 100), 3),
        "f_0v6_mhz": round(frequency[0] / 1e6, 3),
        "f_1v0_mhz": round(frequency[-1] / 1e6, 3),
        "span_counts": round(2 * STAGES * span / CLOCK_HZ, 3),
        "current_1v0_ua": round(current[-1] * 1e6, 1),
        "ring_voltage_0v6": round(voltage[0], 3),
        "ring_voltage_1v0": round(voltage[-1], 3),
    }


def seeded(folder, corner, cells, level, pattern, seed, stop_us):
    lines = header(corner, seed) + [f"Vsrc vin 0 {level}"] + ring(cells) + [
        initial_state(pattern, 0.8 * level, 0.1 * level),
        f".tran 0.2n {stop_us}u 0 1n",
        ".control", "run", "set wr_singlescale",
        "wrdata modes.dat " + " ".join(f"v(p{stage}) v(n{stage})" for stage in range(STAGES)),
        ".endc",
    ]
    record = simulate(folder, lines)

    # The last 40% of the run is read. Waves are the sign changes of the
    # differential stage outputs around the twisted ring.
    time = record[:, 0]
    late = time >= 0.6 * time[-1]
    differential = np.array([record[:, 1 + 2 * stage] - record[:, 2 + 2 * stage] for stage in range(STAGES)])
    common = record[:, 1] + record[:, 2]
    around = np.vstack([differential, -differential[:1]])[:, late]
    waves = np.mean(np.sum(np.signbit(around[1:]) != np.signbit(around[:-1]), axis=0))
    edges = rising(time[late], differential[0][late])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else 0.0
    return {
        "waves": round(float(waves), 2),
        "f_mhz": round(frequency / 1e6, 3),
        "common_over_differential": round(float(np.std(common[late]) / max(np.std(differential[0][late]), 1e-9)), 3),
    }


def main():
    arguments = sys.argv[1:]
    if len(arguments) >= 4 and arguments[0] == "sweep":
        found = sweep(Path(arguments[1]), arguments[2], arguments[3], int(arguments[4]) if len(arguments) > 4 else 0)
    elif len(arguments) >= 6 and arguments[0] == "seed":
        seed = int(arguments[6]) if len(arguments) > 6 else 0
        stop_us = float(arguments[7]) if len(arguments) > 7 else 4.0
        found = seeded(Path(arguments[1]), arguments[2], arguments[3], float(arguments[4]), arguments[5], seed, stop_us)
        found.update(level=float(arguments[4]), pattern=arguments[5], seed=seed)
    else:
        raise SystemExit(__doc__)
    found.update(corner=arguments[2], cells=arguments[3])
    print(json.dumps(found))


if __name__ == "__main__":
    main()
