# ============================================================================
# clocked.py  Clock schedule and deck parts of the kit-cell benches
# ============================================================================
"""Clock, reset, simulator settings and count decoding shared by the readout and steps benches."""

import numpy as np

from .waveform import RecordError

# ----------------------------------------------------------------------------
# Schedule, in clocks of 40 ns
# ----------------------------------------------------------------------------
CLOCK = 40e-9
FIRST_EDGE = 10e-9
SAMPLE_AFTER = 35e-9
PHASES = 11
BITS = 4
OUTPUTS = [f"v(y{bit})" for bit in range(BITS)]

# ----------------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------------
# The step is held at 0.1 ns and the supply is on from the operating point.
# With longer steps, or with a supply ramp, the kit cells' switching edges
# end the run in "timestep too small". The looser tolerances save about a
# tenth of the Newton iterations.
OPTIONS = ".option method=gear klu reltol=2e-3 vntol=1e-5 abstol=1e-11"
TRAN_STEP = 0.2e-9
MAX_STEP = 0.1e-9


def edge(clock):
    return FIRST_EDGE + clock * CLOCK


def control(columns, record):
    names = " ".join(columns)
    return [
        ".control",
        f"save {names}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {record} {names}",
        "quit",
        ".endc",
    ]


def clock_and_reset():
    """Clock through 50 ohm, and reset released half a clock after edge 2."""
    release = edge(2) + CLOCK / 2
    return [
        f"Vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 0.5n 0.5n {CLOCK / 2 - 0.5e-9:.6g} {CLOCK:.6g})",
        "Rclk clksrc clk 50",
        f"Vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + 0.5e-9:.6g} {{vdd}})",
        "Rrst rstsrc rst_n 1k",
    ]


def register_loads():
    lines = [
        "* decimator input register D pins as load",
        "* Each adder output drives only the D-input pair of a kit sg13g2_dfrbp_1",
        "* (0.42/0.13 um each), since D reaches no other device. Whole flip-flops",
        "* would add their clocked internals to every time step.",
    ]
    for bit in range(BITS):
        lines += [
            f"XMloadn{bit} db{bit} y{bit} 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1",
            f"XMloadp{bit} db{bit} y{bit} vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1",
        ]
    return lines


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
