# ============================================================================
# pair_sweep.py  Tuning sweep of both cores of ermo_vco_iq
# ============================================================================
"""Sweeps the I and Q cores of ermo_vco_iq together over the tune bench's 17 levels."""

import numpy as np

from . import ngspice, tune
from .clocked import control
from .tuning import fit_line, polynomial
from .waveform import RecordError, crossings, read_record, within

CHANNELS = ["i", "q"]
STAGES = 11
SOURCE_OHMS = 100.0
RAMP = 5e-9
# The beat run's 0.2 ns step. At the tune bench's 0.5 ns the pair behind its
# bond wires stopped with "timestep too small" at vdd_wire in two of five
# sweeps (fast_hot and a mismatch sample at tt), and no run at 0.2 ns has;
# it also holds the turn frequency's jitter to about 7 ppm against 35.
OPTIONS = ".option method=gear reltol=1e-3"
TRAN_STEP = 0.1e-9
MAX_STEP = 0.2e-9
RECORD = "pair_sweep.dat"

# The tune bench's 17 levels with windows of 1.8 periods of its slowest
# ring, against 2.4, and 0.15 us of settling after each step, against 0.3:
# 16.9 us of two cores in place of 23.9. The phase fit needs a period of
# edges, so a window still reads a ring down to 0.55 of that slowest ring,
# as a Q core with four times its feed resistance is (0.72 of it at 1.0 V),
# and the input route settles in a few ns.
PERIODS = 1.8
SETTLE = 0.15e-6


def windows():
    """(level, start, stop) of each of the pair sweep's windows."""
    return tune.windows(PERIODS, SETTLE)


def phase(channel, index):
    return f"ph_{channel}{index}"


def inputs():
    return [f"v(vin_{channel})" for channel in CHANNELS]


def phase_columns(channel):
    return [f"v({phase(channel, index)})" for index in range(STAGES)]


def ring_columns(channel):
    """The first stage's ring nodes, whose crossing slew gives the model's frequency noise."""
    core = "xi" if channel == "i" else "xq"
    return [f"v(xdut.{core}.{node})" for node in tune.RING]


COLUMNS = inputs() + phase_columns("i") + phase_columns("q") + ring_columns("i") + ring_columns("q")


# ----------------------------------------------------------------------------
# Deck parts shared with the pull bench
# ----------------------------------------------------------------------------

def supply():
    """vdd and vss each through 1 ohm and 1 nH, a bond wire and its route."""
    return [
        "* supply through its bond wires",
        "Vdd supply 0 {vdd}",
        "Rvdd supply vdd_wire 1",
        "Lvdd vdd_wire vdd 1n",
        "Lvss vss vss_wire 1n",
        "Rvss vss_wire 0 1",
    ]


def pair():
    ports = " ".join(phase(channel, index) for channel in CHANNELS for index in range(STAGES))
    return ["* device under test", f"Xdut vin_i vin_q vdd vss {ports} ermo_vco_iq"]


def readout_loads():
    """The tune bench's readout loads on all 22 phases, on the pair's own supply."""
    lines = [
        "* readout flip-flop D inputs and phase wires as loads",
        "* Each phase drives only the D-input pair of a kit sg13g2_dfrbp_1 (0.42/0.13 um",
        "* each), since D reaches no other device.",
    ]
    for channel in CHANNELS:
        for index in range(STAGES):
            name, load = phase(channel, index), f"{channel}{index}"
            lines += [
                f"XMloadn_{load} db_{load} {name} vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1",
                f"XMloadp_{load} db_{load} {name} vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1",
                f"XCwire_{load} {name} vss cparasitic c=5f",
            ]
    return lines


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

def schedule():
    """Input PWL as in benches/tune.sp on the shorter schedule: the first level from 50 ns, then a 5 ns step at each level start."""
    points = [(0.0, 0.0), (50e-9, tune.LEVELS[0])]
    for begin, before, after in zip(tune.level_starts(PERIODS, SETTLE)[1:], tune.LEVELS, tune.LEVELS[1:]):
        points += [(begin, before), (begin + RAMP, after)]
    return "pwl(" + " ".join(f"{moment:.6g} {level:.4f}" for moment, level in points) + ")"


def deck(header, netlist):
    stop = windows()[-1][2]
    lines = [
        "ERMO pair_sweep: both cores of ermo_vco_iq over 17 input levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        OPTIONS,
        "",
        *supply(),
        "",
        "* inputs, each through its own source",
    ]
    for channel in CHANNELS:
        lines += [f"Vsrc_{channel} src_{channel} 0 {schedule()}",
                  f"Rsrc_{channel} src_{channel} vin_{channel} {SOURCE_OHMS:g}"]
    lines += ["", *pair(), "", *readout_loads(), ""]
    lines += [f".tran {TRAN_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}", ""]
    lines += control(COLUMNS, RECORD)
    lines += [".end", ""]
    return "\n".join(lines)


def start(folder, header, netlist, root, ahead=0):
    """Writes the deck in folder and starts ngspice on it, raised ahead nice levels where allowed.

    root is the project, kept for the benches' common call.
    """
    (folder / "pair_sweep.sp").write_text(deck(header, netlist))
    return ngspice.start(folder, "pair_sweep", ahead=ahead)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def channel_record(record, channel):
    """One core's columns under the tune bench's names, so that tune's measurements apply."""
    named = {"time": record["time"], "v(vin)": record[f"v(vin_{channel})"]}
    for index in range(STAGES):
        named[tune.column(f"ph{index}")] = record[f"v({phase(channel, index)})"]
    for node, name in zip(tune.RING, ring_columns(channel)):
        named[tune.column(node)] = record[name]
    return named


def frequency(record, start, stop, threshold):
    """Ring frequency from the whole periods of every restored phase in a window.

    Each phase and edge kind is its own group, so a fixed offset of one
    phase's restorer, which mismatch gives, shifts its edges alike and
    leaves the slope of edge time against turn count alone. A single line
    through all the edges of a window that is not a whole number of
    periods long would lean on such offsets. A group with one edge in the
    window adds nothing, and two groups of two edges are the least.
    """
    lag, turn = [], []
    for phase in tune.PHASES:
        for edge in ("rise", "fall"):
            edges = within(crossings(record["time"], record[tune.column(phase)], threshold, edge), start, stop)
            if len(edges) >= 2:
                lag += list(edges - np.mean(edges))
                turn += list(np.arange(len(edges)) - (len(edges) - 1) / 2)
    if len(lag) < 4:
        raise RecordError(f"fewer than two whole periods of any phase between {start:.3g} and {stop:.3g} s")
    lag, turn = np.asarray(lag), np.asarray(turn)
    return float(np.sum(turn * turn) / np.sum(turn * lag))


def channel_results(record, vdd):
    table = []
    for level, begin, end in windows():
        inside = (record["time"] >= begin) & (record["time"] < end)
        seen = float(np.mean(record["v(vin)"][inside]))
        if abs(seen - level) > 0.03:
            raise RecordError(f"input reads {seen:.3f} V in the window meant for {level:.3f} V")
        table.append((level, frequency(record, begin, end, vdd / 2)))
    vin, ring = np.array(table).T
    rising, falling = tune.edge_offsets(record, vdd / 2, windows())
    return {"table": table, "poly": polynomial(vin, ring), "rise": rising, "fall": falling, "record": record}


def gain_mismatch_pct(slope_i, slope_q):
    if not (np.isfinite(slope_i) and np.isfinite(slope_q)) or slope_i <= 0 or slope_q <= 0:
        raise ValueError(f"tuning slopes of {slope_i:.4g} and {slope_q:.4g} Hz/V are not both positive")
    return 100.0 * abs(slope_i / slope_q - 1.0)


def results(folder, vdd):
    record = read_record(folder / RECORD, COLUMNS, until=windows()[-1][2])
    found = {channel: channel_results(channel_record(record, channel), vdd) for channel in CHANNELS}
    for channel in CHANNELS:
        vin, ring = np.array(found[channel]["table"]).T
        found[f"slope_{channel}"] = float(fit_line(vin, ring)[1])
    found["gain_mismatch_pct"] = gain_mismatch_pct(found["slope_i"], found["slope_q"])
    return found
