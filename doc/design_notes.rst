.. ============================================================================
.. design_notes.rst  Design failures met in ERMO and their fixes
.. ============================================================================

==================
ERMO design notes
==================

Each note gives a failure met while the blocks were designed, its cause and
the fix. Figures come from schematic simulations in ngspice with the kit's
models, run by ``signoff sim`` on the deck and corner named.

1. Level restorer
=================

1.1 Bare cross-coupled loads never flip
---------------------------------------

The first cut loaded the PMOS pair with a cross-coupled NMOS pair only. At tt
with 0.4 V common mode the output stayed at 1.2 V through every input edge,
with x at 0.01 to 0.04 V and y at the tail voltage. The high node had no path
to discharge, so the stage held whatever state it started in. A
diode-connected NMOS now sits beside each cross-coupled device, which is twice
the diode's width. The small hysteresis left keeps the stage from resting
balanced, even at power-up with equal inputs.

1.2 Output inverter on the first stage
--------------------------------------

The first-stage nodes reach only the tail voltage (about 0.4 V at fast_hot),
so an inverter driven from them would leave its PMOS partly on. A level
shifter was added: two NMOS mirror five times the tail current against a weak
cross-coupled PMOS pair to vdd, which draws no static current.

1.3 Tail current at slow_cold
-----------------------------

A tail of W/L = 0.3/1.8 um gave 1.48 uA with 0.1 V across it at slow_cold,
short of 1.5 uA. L = 1.6 um gives 1.65 uA there and about 5 uA at tt.

1.4 Rise and fall delays apart
------------------------------

A level-shifter PMOS of L = 1.8 um left rise and fall delays 1.5 to 1.8 ns
apart. L = 0.9 um brings the gap to 0.6 ns, about 0.7% of duty cycle at
11 MHz. Level-shifter NMOS widths of 1.0 and 2.4 um were slower or more
lopsided than 1.5 um.

1.5 Slow input edges
--------------------

The delay follows the input edge time. With 36 ns input edges at 2.5 MHz the
delay reaches 10.4 ns at slow_cold and 11.1 ns at ss and 85 C, because the
first stage runs on about 2 uA. With the 5 to 20 ns edges expected from the
ring the worst delay is 8.8 ns. The tune bench holds the delay measured on
the real ring as a row.

2. Feed and ring
================

The figures in this section come from schematic runs of
``benches/ring_sweep.py``, which steps the feed and ring (with the
restorers' input pairs as loads) over the 17 input levels at one corner. The
unit rppd segment is 2 um wide, and four in series give about
518 ohm per um of segment length plus 140 ohm per side at tt.

2.1 First ring far too fast
---------------------------

The first cut had main devices of 2 um (NMOS) and 4 um (PMOS) at
L = 1 um, a half-width latch and 1.95 kOhm per side. At tt it ran at
22.5 MHz at 1.0 V input, above the specification's 12.5 MHz, with 1.7%
nonlinearity, 56 uA and a ring voltage of 0.54 to 0.78 V. Each node needs
about 1.9 pF to reach 6 MHz on 100 uA, so the devices were widened about
fourteen times.

2.2 Width and length with a half-width latch
--------------------------------------------

With a half-width latch, main NMOS widths of 16 to 40 um at L = 1 um gave 3.5
to 8.6 MHz, but the nonlinearity stayed between 1.0 and 1.5%. The curve is
concave because frequency follows the ring current over the ring voltage, and
the ring voltage rises by a quarter over the input range. L = 2 um and 3 um
only slowed the ring (3.2 MHz at 20 um and L = 2 um). Feed resistance of 1.0
to 3.0 kOhm per side at 24 um moved the nonlinearity between 0.99 and 1.14%
only.

2.3 Latch width
---------------

The latch width is the strongest lever. The table below gives the
nonlinearity at tt with 24 um main NMOS, PMOS twice as wide and 2.0 kOhm per
side, for latch widths as a share of the main widths.

=========== ==================== ================
Latch share Nonlinearity (%)     f at 1.0 V (MHz)
=========== ==================== ================
0.15        0.53                 8.12
0.20        0.35                 7.68
0.25        0.33                 7.32
0.30        0.37                 7.02
0.50        0.99                 5.86
0.75        1.55                 4.71
=========== ==================== ================

A weaker latch bends the curve the other way at tt, but it bends it further
at fast_hot (0.96% at 0.20 against 0.87% at 0.25), so the latch stays at a
quarter of the main widths.

2.4 Nonlinearity at fast_hot
----------------------------

With 28 um main NMOS and a quarter-width latch, the curve is convex at
slow_cold and concave at fast_hot. The table below gives the three recorded
attempts to bring fast_hot within the specification's 0.5%.

======= ================================ ============ ============ ============
Attempt Change                           tt (%)       slow_cold    fast_hot
======= ================================ ============ ============ ============
1       PMOS twice NMOS, 2.0 kOhm        0.12         0.25         0.87
2       PMOS 2.5 times NMOS, 1.8 kOhm    0.20         0.14         0.60
3       PMOS 3 times NMOS, 2.0 kOhm      0.05         (too slow)   0.49
======= ================================ ============ ============ ============

Attempt 3 drops the typical span to 2.73 counts, below the specification's
3.0 counts for function_typical, and at 2.5 kOhm it reaches 0.41% at
fast_hot with only 2.54 counts there. Raising the feed to 2.5 kOhm with
PMOS 2.5 times NMOS gave 0.54% at fast_hot and 3.0 counts at tt. The design
takes attempt 2, and fast_hot stays on the pending list with its best
figure. A straighter fast_hot curve needs a ring voltage that rises less
with current, which the NMOS body effect works against, because rail_bot
sits at I times R (about 0.2 V at 1.0 V input).

2.5 Chosen sizes
----------------

The table below gives the sweep's figures for the chosen sizes: main NMOS
28 um and PMOS 70 um at L = 1 um, latch a quarter of those, and four 3.2 um
segments per resistor (about 1.8 kOhm per side).

=================== ======== ========= ========
Figure              tt       slow_cold fast_hot
=================== ======== ========= ========
f at 1.0 V (MHz)    6.04     5.01      7.25
f at 0.6 V (MHz)    2.36     1.49      3.34
Span (counts)       3.24     3.10      3.44
Nonlinearity (%)    0.20     0.14      0.60
Current at 1.0 V    107 uA   87 uA     133 uA
Ring voltage 1.0 V  0.60 V   0.65 V    0.55 V
=================== ======== ========= ========

The ring voltage at 1.0 V input is 0.60 V at tt, above the plan's 0.35 to
0.55 V, because the NMOS thresholds at L = 1 um carry the body effect of
rail_bot. The restorers were checked at 0.5 V common mode, and the tune
bench holds their delay as a row at every corner.

2.6 Fingered devices make another ring
--------------------------------------

The sweep drew every device as one finger. The first cells split the main
devices into 7 um fingers (ng = 4 and 10), and the tune bench at tt then gave
12.1 MHz at 1.0 V, 5.97 MHz at 0.6 V and 2.5% nonlinearity (schematic,
``signoff sim`` tune at tt). A sweep with 7 um fingers confirmed it (2.0 to
2.6% at 28 to 84 um). An operating point at 0.3 V on gate and drain shows the
cause. The kit's model gives a 28 um single finger 65 uA, and four 7 um
fingers or ng = 4 only 38 uA. The cells therefore keep single fingers, as
swept, and the layout must draw each device as one finger.

2.7 One mismatch sample in a wrong mode
---------------------------------------

Each diagonal of the ring (p0, n1, p2 and so on, and its complement) is an
inverting loop of eleven inverters, and only the latches hold the two loops
in antiphase. With the latch at a quarter of the main widths, mismatch
sample 1 of 10 at tt locked into a mode with pairs of nearly coincident
phase edges and a period about 1.6 times shorter (201 ns at 0.675 V against
327 ns nominal). Its tune post stops at the 1% check on phase periods, so
tuning_nonlinearity_mismatch and ring_frequency_mismatch have no value for
that sample. The other nine samples read 0.15 to 0.16% and 6.02 to
6.06 MHz (schematic, ``signoff sim`` tune at tt with its 10 samples). The
cause is the weak latch that the tuning curve asked for, and the rows stay
on the pending list. A fix must hold the antiphase lock with a stronger
latch or a start-up aid without giving back the nonlinearity of section 2.3.

3. Start-up and planted faults
==============================

3.1 Power-up order
------------------

The startup bench ramps the supply first and the input 300 ns later. With
the order swapped (input first, supply 300 ns later) the ring started at
1.39 us with a mode ratio of 1.000, against 1.14 us and 1.000 in the usual
order (schematic, ``signoff sim`` startup at tt, run once outside CI).

3.2 Auxiliary inverter as a buffer
----------------------------------

The planted fault ``tests/faults/aux_buffer.patch`` swaps the devices of one
auxiliary inverter in stage 5, so that it follows its input. At tt the ring
still starts at 1.16 us in the fundamental mode (mode ratio 1.026), within
the startup_mode row (schematic, ``signoff sim`` startup at tt on a patched
copy). The tuning_nonlinearity row already misses at fast_hot without the
fault, so no row of the specification goes from pass to fail. The fault is
therefore not entered in the sign-off configuration, and it stays on the
pending list.

4. Whole-modulator transient
============================

4.1 Steps bench aborts at the sized ring
----------------------------------------

With the sized ring, the steps bench stops with "timestep too small" before
the first counting window, at 0.56 us (tt), 1.09 us (slow_cold) and 0.53 us
(fast_hot) in the whole sign-off run.
Shortened copies of its deck (1.2 us, schematic, tt, one ngspice thread)
gave the results below.

================================================ ============================
Options                                          Result
================================================ ============================
gear, KLU (the bench's own)                      aborts at 0.43 us (vin)
gear, reltol = 1e-3                              aborts at 0.28 us (rst_n)
gear, KLU, clock through an sg13g2_buf_2         aborts at 0.62 us (driver)
gear, KLU, clock through 1 kOhm and 200 fF       aborts at 0.38 us (clk)
gear, KLU, cshunt = 1e-16                        aborts at 0.14 us (clk)
gear, KLU, reltol = 3e-4                         aborts at 0.20 us (clk)
gear, KLU, gmin = 1e-10                          aborts at 0.43 us (vin)
gear, KLU, abstol 1e-10, vntol 1e-5              aborts at 0.25 us (clk)
gear, reltol = 1e-4                              runs, 800 CPU s per us
gear, KLU, reltol = 1e-4                         runs, 730 CPU s per us
gear, maxord = 1                                 short of 1.2 us after 450 CPU s
gear, KLU, maxstep = 0.1 ns (whole 15.25 us)     past start-up, stopped at the 60-minute limit
================================================ ============================

At 730 CPU s per simulated microsecond the 14 us of the bench would take
about three hours a corner, against the bench's 60 minutes. The rows
function_typical, function and power therefore have no value yet and stand
on the pending list. The earlier ring of 2 um devices ran the same bench at
about 300 CPU s per us, so the large ring nodes (about 1.9 pF each) next to
the fast kit cells are the likely cause.

4.2 Where the abort comes from
------------------------------

The same shortened deck was cut down to find the part that the abort needs
(gear, KLU, tt, 1.2 us). The table below gives the results.

========================================================= ===================
Deck                                                      Result
========================================================= ===================
ermo_vco alone, supply ramped in 20 ns                    runs, 139 CPU s
ermo_vco alone, supply on from the start                  runs, 103 CPU s
ermo_vco and ermo_readout, no adder, no load flip-flops   aborts at 0.19 us
whole modulator without the adder                         aborts at 0.34 us
whole modulator with the clock held low                   aborts at 0.33 us
========================================================= ===================

The abort needs the readout beside the ring but no clock edge, so the
flip-flops' data path (open while the clock is low) next to the large ring
nodes is the next place to look.

4.3 Fixed schedule with a short step
------------------------------------

The deck's pause at every clock until the ring had started stalled at a
0.1 ns maximum step. The steps deck now runs without pauses on a fixed
schedule. The supply is on from the operating point, the input reaches 1.0 V
at 50 ns, and the first window opens at clock 60 (2.41 us), ten clocks after
the latest start that the bench accepts. The start is read back from the
record, and the bench fails if a phase has not risen three times by 2 us.
The run ends at 15.21 us, with gear, KLU and a 0.1 ns maximum step.

The table below gives the runs of this deck on the schematic, three corners
side by side on eight cores, each through ``signoff sim`` steps. The
shortened copies stop at 0.8 us and give no figures.

============================ ============================================
Run                          Result
============================ ============================================
0.8 us, tt                   no abort, 6.3 minutes, every phase
                             started by 0.57 us
0.8 us, slow_cold            no abort, 6.3 minutes, started by 0.57 us
0.8 us, fast_hot             no abort, 6.3 minutes, started by 0.35 us
15.21 us, every corner       no abort, but not finished when the 100-minute
                             limit of the bench ended it
============================ ============================================

Each run kept one core busy, so its wall-clock time is its CPU time. The
shortened runs cost about 470 CPU s per simulated microsecond, and the
whole runs more than 390 s per microsecond, against about 240 s in the
review run of the same circuit recorded in the tool notes. The cause of the
difference is taken up in section 4.4. A whole steps run needed more than
100 minutes a corner on the machine of these runs, which the sign-off run
could not hold inside its time budget, since the three steps runs start
only after the tune runs.

4.4 Cost of a time point
------------------------

A profile of a 0.1 us copy of the steps deck at tt (``perf record`` on
ngspice, run alone) puts 59% of the samples in the PSP model's compiled code
(its evaluation, Jacobian and right-hand side) and a further 12% in the
power, logarithm and exponential functions of the C library. Part of the
rest is the reading of the netlist, which weighs heavily in so short a run.
In ngspice's own accounting of a 0.3 us copy, the matrix load took 92% of
the transient analysis and the factor and solve 4%. One Newton iteration of
the whole modulator costs about 10 ms on one core, so the run time follows
the number of Newton iterations.

That number changes little with the maximum step. A longer step gives fewer
time points but more iterations at each. The table below gives
1.5 us copies of the deck at fast_hot through ``signoff sim`` steps, each on
one core with four to seven runs side by side, with ngspice's transient
analysis time. The iteration counts are comparable between runs, and the
seconds only roughly.

=================================================== ========== ========= =======
Settings (all with KLU)                             Iterations Points    Seconds
=================================================== ========== ========= =======
gear, 0.1 ns                                        60,736     16,343    572
gear, 0.1 ns, vntol 1e-5, abstol 1e-11              59,374     16,330    568
trap, 0.1 ns                                        55,045     15,568    512
gear, 0.1 ns, reltol 2e-3                           55,992     15,740    593
gear, 0.1 ns, reltol 2e-3, vntol 1e-5, abstol 1e-11 53,809     15,739    499
gear, 0.11 ns                                       55,675     14,928    584
gear, 0.125 ns                                      52,540     13,420    557
gear, 0.14 ns                                       51,008     12,277    541
=================================================== ========== ========= =======

None of these runs aborted, but a step over 0.1 ns saves at most a sixth of
the iterations, and 0.15 ns stopped at fast_hot after 0.53 us in the runs
of the tool notes (section on the whole-modulator transient). Only the
0.1 ns step has gone through whole runs at every corner. The bench keeps it
and gear, and takes reltol 2e-3, vntol 1e-5 and abstol 1e-11, which cut
the iterations by about a tenth. Whole 15.21 us runs with these tolerances,
six side by side on eight cores, each on one core, gave the figures below.
They ran through ``signoff sim`` steps on a copy of the bench that added
ngspice's ``rusage`` report and a 150-minute limit. The trap runs used the
same tolerances.

=============== ========== ============ ======== ===================== ====== =====
Run             Iterations CPU minutes  Start us Counts 1.0/0.8/0.6 V  Span   uW
=============== ========== ============ ======== ===================== ====== =====
gear, tt        482,158    69.1         0.570    5.33 / 3.72 / 2.09    3.24   210
gear, slow_cold 447,231    64.3         0.568    4.44 / 2.89 / 1.32    3.12   159
gear, fast_hot  519,300    72.8         0.355    6.39 / 4.70 / 2.95    3.44   278
trap, tt        486,396    69.0         0.570    5.33 / 3.71 / 2.09    3.24   210
trap, slow_cold 463,921    66.9         0.568    4.44 / 2.88 / 1.31    3.13   159
trap, fast_hot  503,573    70.9         0.355    6.39 / 4.70 / 2.95    3.44   280
=============== ========== ============ ======== ===================== ====== =====

The counts agree to 0.02 with those of the review run at the default
tolerances in the tool notes. Every phase had risen three times by 0.57 us,
well inside the bench's 2 us. The bench's limit is raised to 90 minutes, a
quarter above the slowest run, so that the sign-off run still ends inside
the CI time budget.
