# ============================================================================
# ring_sweep.py  Feed and ring sizing sweep, outside sign-off
# ============================================================================
"""Tuning curve of a feed and ring of given sizes, at one corner.

Usage: python3 benches/ring_sweep.py FOLDER CORNER SEGMENT_L WN [AUX_RATIO PN_RATIO [FINGER_W]]

The deck holds the feed and the eleven delay cells with the restorers' input
pairs as loads, but no restorer, so it runs in about two CPU minutes. The
frequency comes from the zero crossings of p0 - n0.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Corners and schedule
# ----------------------------------------------------------------------------
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}
LEVELS = [0.6 + 0.025 * step for step in range(17)]
LEAD = 0.6e-6
DWELL = 1.4e-6
SETTLE = 0.3e-6
SEGMENTS = 4
SEGMENT_W = 2.0
STAGES = 11
CLOCK_HZ = 25e6


def cell(wn, aux, pn, finger):
    def size(width):
        return f"w={width:.4g}u l=1u ng={max(1, math.ceil(width / finger - 1e-9))}"
    wp = pn * wn
    return "\n".join([
        ".subckt stage inp inn outp outn top bot vss",
        f"XMp1 outn inp  top top sg13_lv_pmos {size(wp)}",
        f"XMn1 outn inp  bot vss sg13_lv_nmos {size(wn)}",
        f"XMp2 outp inn  top top sg13_lv_pmos {size(wp)}",
        f"XMn2 outp inn  bot vss sg13_lv_nmos {size(wn)}",
        f"XMp3 outn outp top top sg13_lv_pmos {size(aux * wp)}",
        f"XMn3 outn outp bot vss sg13_lv_nmos {size(aux * wn)}",
        f"XMp4 outp outn top top sg13_lv_pmos {size(aux * wp)}",
        f"XMn4 outp outn bot vss sg13_lv_nmos {size(aux * wn)}",
        ".ends stage",
    ])


def deck(corner, length, wn, aux, pn, finger):
    mos, res, cap, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    points = ["0 0", f"50n {LEVELS[0]}"]
    for step in range(1, len(LEVELS)):
        moment = LEAD + step * DWELL
        points += [f"{moment:.6g} {LEVELS[step - 1]:.4f}", f"{moment + 5e-9:.6g} {LEVELS[step]:.4f}"]

    lines = [
        "ring sweep",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
        ".option method=gear reltol=1e-3",
        cell(wn, aux, pn, finger),
        "",
        "* supply and input",
        f"Vdd vdd 0 {vdd}",
        f"Vsrc src 0 pwl({' '.join(points)})",
        "Rsrc src vin 100",
        "",
        "* feed",
    ]
    top = ["vin"] + [f"rt{index}" for index in range(1, SEGMENTS)] + ["top"]
    bottom = ["bot"] + [f"rb{index}" for index in range(1, SEGMENTS)] + ["0"]
    for index in range(SEGMENTS):
        lines.append(f"XRt{index} {top[index]} {top[index + 1]} 0 rppd w={SEGMENT_W}u l={length}u")
        lines.append(f"XRb{index} {bottom[index]} {bottom[index + 1]} 0 rppd w={SEGMENT_W}u l={length}u")

    lines += ["", "* ring and restorer input pairs"]
    for stage in range(STAGES):
        inputs = f"n{STAGES - 1} p{STAGES - 1}" if stage == 0 else f"p{stage - 1} n{stage - 1}"
        lines += [
            f"Xs{stage} {inputs} p{stage} n{stage} top bot 0 stage",
            f"XLp{stage} x{stage} p{stage} tail{stage} vdd sg13_lv_pmos w=2u l=1u ng=1",
            f"XLn{stage} y{stage} n{stage} tail{stage} vdd sg13_lv_pmos w=2u l=1u ng=1",
            f"Vt{stage} vdd tail{stage} 0",
            f"Rx{stage} x{stage} 0 100k",
            f"Ry{stage} y{stage} 0 100k",
        ]

    stop = LEAD + len(LEVELS) * DWELL
    lines += [
        "",
        ".ic v(p0)=0.7 v(n0)=0.3",
        f".tran 0.2n {stop:.6g} 0 1n",
        ".control",
        "save v(p0) v(n0) v(top) v(bot) i(vsrc)",
        "run",
        "set wr_singlescale",
        "wrdata sweep.dat v(p0) v(n0) v(top) v(bot) i(vsrc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(record):
    time, ring = record[:, 0], record[:, 1] - record[:, 2]
    frequency, current, voltage = [], [], []
    for step in range(len(LEVELS)):
        inside = (time >= LEAD + step * DWELL + SETTLE) & (time <= LEAD + (step + 1) * DWELL)
        moments, values = time[inside], ring[inside]
        rising = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
        if len(rising) < 2:
            raise SystemExit(f"ring_sweep: fewer than two rising crossings at {LEVELS[step]:.3f} V")
        edges = moments[rising] - values[rising] * (moments[rising + 1] - moments[rising]) / (values[rising + 1] - values[rising])
        frequency.append((len(edges) - 1) / (edges[-1] - edges[0]))
        current.append(-np.mean(record[inside, 5]))
        voltage.append(np.mean(record[inside, 3] - record[inside, 4]))

    frequency = np.array(frequency)
    fit = np.polyfit(LEVELS, frequency, 1)
    span = frequency[-1] - frequency[0]
    return {
        "nonlinearity_pct": float(np.max(np.abs(frequency - np.polyval(fit, LEVELS))) / span * 100),
        "f_0v6_mhz": frequency[0] / 1e6,
        "f_1v0_mhz": frequency[-1] / 1e6,
        "span_counts": 2 * STAGES * span / CLOCK_HZ,
        "current_1v0_ua": current[-1] * 1e6,
        "ring_voltage_0v6": voltage[0],
        "ring_voltage_1v0": voltage[-1],
    }


def main():
    if len(sys.argv) not in (5, 7, 8):
        raise SystemExit(__doc__)
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    length, wn = float(sys.argv[3]), float(sys.argv[4])
    aux, pn = (float(sys.argv[5]), float(sys.argv[6])) if len(sys.argv) >= 7 else (0.5, 2.0)
    finger = float(sys.argv[7]) if len(sys.argv) == 8 else math.inf

    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")
    (folder / "sweep.sp").write_text(deck(corner, length, wn, aux, pn, finger))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "sweep.dat").exists():
        raise SystemExit(f"ring_sweep: ngspice failed in {folder}")

    found = figures(np.loadtxt(folder / "sweep.dat"))
    found.update(corner=corner, segment_l_um=length, wn_um=wn, aux_ratio=aux, pn_ratio=pn, finger_w_um=finger)
    print(json.dumps(found))


if __name__ == "__main__":
    main()
