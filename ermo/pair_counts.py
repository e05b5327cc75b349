# ============================================================================
# pair_counts.py  Whole I/Q pair on transistors: counts and power
# ============================================================================
"""Runs ermo_iq at 0.7 V on I and 0.9 V on Q, then 1.0 V on both, and prints count checks and power."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice, pair_sweep, steps
from .clocked import CLOCK, FIRST_EDGE, MAX_STEP, OPTIONS, PHASES, SAMPLE_AFTER, TRAN_STEP, control, edge
from .tuning import count_span
from .waveform import RecordError, crossings, read_record

# ----------------------------------------------------------------------------
# Schedule, in clocks
# ----------------------------------------------------------------------------
# The first window holds the inputs apart, so that a count taken from the
# wrong channel shows, and the second gives the power at 1.0 V on both.
CHANNELS = ("i", "q")
LEVELS = [{"i": 0.7, "q": 0.9}, {"i": 1.0, "q": 1.0}]
COUNTED = [50, 25]
SETTLE = steps.SETTLE
GAP = steps.GAP
RAMP = steps.RAMP
START_LIMIT = steps.START_LIMIT

# A restored edge this close to the clock may be sampled in either clock,
# so the two clocks around it are judged on their sum.
GUARD = 0.5e-9

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# Supply and ground each come through a bond wire and its route, and each
# input through its own source resistance.
SOURCE_RESISTANCE = 100.0
WIRE_R = 1.0
WIRE_L = 1e-9

RESTORED = {channel: [f"v(xdut.ph_{channel}{phase})" for phase in range(PHASES)] for channel in CHANNELS}
OUTPUTS = {channel: [f"v(y_{channel}{bit})" for bit in range(4)] for channel in CHANNELS}
SUPPLY = ["i(vdd)", "v(clk)", "v(vin_i)", "v(vin_q)", "v(src_i)", "v(src_q)"]
COLUMNS = [*OUTPUTS["i"], *OUTPUTS["q"], *RESTORED["i"], *RESTORED["q"], *SUPPLY]


def windows(opening):
    """(levels, first clock, last clock + 1) of each window."""
    found, first = [], opening
    for levels, counted in zip(LEVELS, COUNTED):
        found.append((levels, first, first + counted))
        first += counted + GAP
    return found


OPENING = math.ceil((START_LIMIT + SETTLE * CLOCK - FIRST_EDGE) / CLOCK - 1e-9)
STOP = edge(windows(OPENING)[-1][2])


def step_time(opening):
    """Time at which both inputs start to leave their first levels."""
    return edge(windows(opening)[0][2]) - CLOCK / 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def source(channel):
    moment = step_time(OPENING)
    first, second = LEVELS[0][channel], LEVELS[1][channel]
    return f"pwl(0 0 50e-9 {first:g} {moment:.6g} {first:g} {moment + RAMP:.6g} {second:g})"


def loads(channel):
    """D-input pairs of the decimator's input register on one channel's count."""
    lines = []
    for bit in range(4):
        lines += [
            f"XMload{channel}n{bit} db{channel}{bit} y_{channel}{bit} 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1",
            f"XMload{channel}p{bit} db{channel}{bit} y_{channel}{bit} vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1",
        ]
    return lines


def deck(header, netlist):
    outputs = " ".join(f"y_{channel}{bit}" for channel in CHANNELS for bit in range(4))
    release = edge(2) + CLOCK / 2
    lines = [
        "ERMO pair counts: the I/Q pair at 0.7 and 0.9 V, then 1.0 V on both",
        f'.include "{header}"',
        f'.include "{netlist}"',
        OPTIONS,
        "",
        "* supply and ground through bond wires",
        "Vdd vddsrc 0 {vdd}",
        f"Rvdd vddsrc vddwire {WIRE_R:g}",
        f"Lvdd vddwire vdd {WIRE_L:g}",
        f"Rvss vss vsswire {WIRE_R:g}",
        f"Lvss vsswire 0 {WIRE_L:g}",
        "",
        "* inputs, each through its own source",
    ]
    for channel in CHANNELS:
        lines += [f"Vsrc_{channel} src_{channel} 0 {source(channel)}",
                  f"Rsrc_{channel} src_{channel} vin_{channel} {SOURCE_RESISTANCE:g}"]
    lines += [
        "",
        "* clock and reset",
        f"Vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 0.5n 0.5n {CLOCK / 2 - 0.5e-9:.6g} {CLOCK:.6g})",
        "Rclk clksrc clk 50",
        f"Vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + 0.5e-9:.6g} {{vdd}})",
        "Rrst rstsrc rst_n 1k",
        "",
        "* pair",
        f"Xdut vin_i vin_q vdd vss clk rst_n {outputs} ermo_iq",
        "",
        *loads("i"),
        *loads("q"),
        "",
        f".tran {TRAN_STEP:.6g} {STOP:.6g} 0 {MAX_STEP:.6g}",
        "",
        *control(COLUMNS, "pair_counts.dat"),
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def decoded(record, vdd, channel, first, last):
    """Counts of one channel read from its adder bits in clocks first to last - 1."""
    moments = np.array([edge(clock) + SAMPLE_AFTER for clock in range(first, last)])
    if moments[-1] > record["time"][-1]:
        raise RecordError(f"the record ends before the sample of clock {last - 1}")
    found = np.zeros(len(moments), dtype=int)
    for bit, name in enumerate(OUTPUTS[channel]):
        level = np.interp(moments, record["time"], record[name]) / vdd
        unsure = np.nonzero((level > 0.2) & (level < 0.8))[0]
        if len(unsure):
            raise RecordError(f"y_{channel}{bit} reads {level[unsure[0]] * vdd:.3f} V at clock {first + unsure[0]}, "
                              "between the logic levels")
        found += (level >= 0.5).astype(int) << bit
    return found


def sampling_edges(record, vdd, first, last):
    """Rising clock crossings at the readout's clock pin for clocks first - 1 to last - 1."""
    rises = crossings(record["time"], record["v(clk)"], vdd / 2, "rise")
    found = []
    for clock in range(first - 1, last):
        near = rises[np.abs(rises - edge(clock)) < CLOCK / 4]
        if len(near) != 1:
            raise RecordError(f"clock {clock} has {len(near)} rising crossings near {edge(clock) * 1e9:.1f} ns")
        found.append(near[0])
    return np.array(found)


def edge_counts(record, vdd, channel, first, last):
    """Restored edges of one channel around the clock crossings of clocks first - 1 to last - 1.

    Returns the edges of each clock first to last - 1 that lie clear of its
    two crossings, and the edges within GUARD of each crossing, one more than
    there are clocks, which the flip-flops may sample on either side.
    """
    sampling = sampling_edges(record, vdd, first, last)
    clear = np.zeros(last - first, dtype=int)
    close = np.zeros(last - first + 1, dtype=int)
    for name in RESTORED[channel]:
        moments = np.concatenate([crossings(record["time"], record[name], vdd / 2, direction)
                                  for direction in ("rise", "fall")])
        for index, crossing in enumerate(sampling):
            close[index] += np.count_nonzero(np.abs(moments - crossing) < GUARD)
        for index in range(last - first):
            clear[index] += np.count_nonzero((moments >= sampling[index] + GUARD)
                                             & (moments <= sampling[index + 1] - GUARD))
    return clear, close


def count_errors(found, clear, close):
    """Indices of the clocks whose count no sampling of the restored edges explains.

    The edges close to a crossing go to the clock before it or the one after,
    in any split. Each clock's count fixes how many of its closing crossing's
    edges it took, given the split of its opening one, so the splits that
    remain possible are carried from clock to clock. Where none remains, the
    clock is wrong and the next one starts afresh.
    """
    found, clear, close = (np.asarray(values, int) for values in (found, clear, close))
    if len(found) != len(clear) or len(close) != len(found) + 1:
        raise ValueError(f"{len(found)} counts, {len(clear)} clear edge counts and {len(close)} crossings")
    wrong = []
    before = set(range(close[0] + 1))
    for index in range(len(found)):
        taken = {found[index] - clear[index] - (close[index] - previous) for previous in before}
        after = {value for value in taken if 0 <= value <= close[index + 1]}
        if not after:
            wrong.append(index)
            after = set(range(close[index + 1] + 1))
        before = after
    return wrong


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def check_levels(record, first_window):
    """Every window must see its own input levels while its counted edges fall."""
    for levels, first, last in windows(first_window):
        for channel in CHANNELS:
            held = steps.average(record["time"], record[f"v(src_{channel})"], edge(first - 1), edge(last - 1))
            if abs(held - levels[channel]) > 1e-3:
                raise RecordError(f"input {channel.upper()} reads {held:.4f} V in its {levels[channel]:g} V window")


def opening(record):
    """First clock of the first window, read back from the inputs' step."""
    time = record["time"]
    rises = crossings(time, record["v(src_q)"], (LEVELS[0]["q"] + LEVELS[1]["q"]) / 2, "rise")
    if len(rises) == 0:
        raise RecordError("the Q input never leaves its first level")
    leave = rises[0] - RAMP / 2
    clock = round((leave - step_time(0)) / CLOCK)
    if abs(leave - step_time(clock)) > 0.5e-9:
        raise RecordError(f"the inputs step at {leave * 1e9:.2f} ns, off the clock grid")
    return clock


def power(record, vdd, start, stop):
    """Supply power and the power that both inputs deliver after their sources."""
    total = -steps.average(record["time"], record["i(vdd)"], start, stop) * vdd
    for channel in CHANNELS:
        vin, src = record[f"v(vin_{channel})"], record[f"v(src_{channel})"]
        total += steps.average(record["time"], vin * (src - vin) / SOURCE_RESISTANCE, start, stop)
    return total


def results(record, vdd):
    start = max(steps.start_time(record, vdd / 2, RESTORED[channel]) for channel in CHANNELS)
    if start > START_LIMIT:
        raise RecordError(f"the pair had not started at {START_LIMIT * 1e6:g} us (last phase at {start * 1e6:.3f} us)")
    first_window = opening(record)
    if edge(first_window) < start + SETTLE * CLOCK:
        raise RecordError(f"the first window opens at clock {first_window}, less than {SETTLE} clocks after start-up")
    if record["time"][-1] < edge(windows(first_window)[-1][2]) * (1 - 1e-6):
        raise RecordError(f"the record ends at {record['time'][-1] * 1e6:.3f} us, before the last window closes")
    check_levels(record, first_window)

    found = {"start_us": start * 1e6, "count_errors": 0, "counts_checked": 0}
    means, wrong = {}, []
    for number, (levels, first, last) in enumerate(windows(first_window)):
        for channel in CHANNELS:
            counts = decoded(record, vdd, channel, first, last)
            clear, close = edge_counts(record, vdd, channel, first, last)
            for index in count_errors(counts, clear, close):
                wrong.append(f"{channel.upper()} clock {first + index}: read {counts[index]}, "
                             f"{clear[index]} clear edges, {close[index]} and {close[index + 1]} at its crossings")
            found["counts_checked"] += len(counts)
            means[(number, channel)] = float(np.mean(counts))
    found["count_errors"] = len(wrong)
    _, first, last = windows(first_window)[1]
    found["power_uw"] = power(record, vdd, edge(first), edge(last)) * 1e6
    return found, means, wrong, first_window


def predicted_means(record, vdd, first_window, sweep, folder, root):
    """Each channel's model mean over the first window, started from the record's ring phase."""
    levels, first, last = windows(first_window)[0]
    predicted = {}
    for channel in CHANNELS:
        fit = sweep[channel]
        frequency = float(np.polyval(fit["poly"], levels[channel]))
        start = steps.ring_phase(record, edge(first - 1), frequency, fit["rise"], fit["fall"], vdd / 2,
                                 RESTORED[channel])
        counts = steps.model_counts(folder, root, fit, levels[channel], start, last - first + 1, f"model_{channel}")
        predicted[channel] = float(np.mean(counts[1:]))
    return predicted


def model_error_pct(means, predicted, sweep):
    """Largest gap of a channel's mean from its prediction, in percent of that channel's span."""
    worst = 0.0
    for channel in CHANNELS:
        poly = sweep[channel]["poly"]
        span = count_span(np.polyval(poly, 0.6), np.polyval(poly, 1.0))
        if not span > 0:
            raise ValueError(f"channel {channel.upper()} has a span of {span:.4g} counts")
        worst = max(worst, 100.0 * abs(means[(0, channel)] - predicted[channel]) / span)
    return worst


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    try:
        vdd, header, netlist = ngspice.bench_inputs()
    except RecordError as error:
        print(f"pair_counts: {error}", file=sys.stderr)
        return 1

    # The pair's sweep runs beside the transient, which is raised as steps is.
    (folder / "pair_counts.sp").write_text(deck(header, netlist))
    sweep_run = run = None
    try:
        sweep_run = pair_sweep.start(folder, header, netlist, root)
        run = ngspice.start(folder, "pair_counts", ahead=steps.AHEAD)
        priority = ngspice.niceness(run)
        used, waited = ngspice.finish(folder, run, "pair_counts")
        run = None
        sweep_used, _ = ngspice.finish(folder, sweep_run, "pair_sweep")
        sweep_run = None
        record = read_record(folder / "pair_counts.dat", COLUMNS)
        found, means, wrong, first_window = results(record, vdd)
        sweep = pair_sweep.results(folder, vdd)
        predicted = predicted_means(record, vdd, first_window, sweep, folder, root)
        found["model_error_pct"] = model_error_pct(means, predicted, sweep)
    except (RecordError, ValueError) as error:
        ngspice.stop(run)
        ngspice.stop(sweep_run)
        print(f"pair_counts: {error}", file=sys.stderr)
        return 1

    print(f"pair_counts: ngspice used {used / 60:.1f} CPU minutes in {waited / 60:.1f} minutes at nice {priority}")
    print(f"pair_counts: the pair sweep used {sweep_used / 60:.1f} CPU minutes beside it")
    for line in wrong:
        print(f"pair_counts: {line}")
    for channel in CHANNELS:
        print(f"pair_counts: {channel.upper()} mean {means[(0, channel)]:.4f} at {LEVELS[0][channel]:g} V against "
              f"{predicted[channel]:.4f} predicted, {means[(1, channel)]:.4f} at {LEVELS[1][channel]:g} V")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
