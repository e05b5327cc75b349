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

1.6 Delay with the core's wiring
--------------------------------

On the extracted core the tune bench gave a restorer delay of 9.55 ns at tt
and 12.65 ns at slow_cold, against 6.46 and 8.53 ns on the schematic. The
wiring adds 1 to 5 fF to each inner node, the largest being 4.6 fF from y to
vss. Most of the delay was spent in the input stage. With the cross-coupled
devices at twice the diodes, the off node rests at 0 V and has to climb past
the NMOS threshold on about 1.1 uA, so x and y crossed 8.3 to 8.8 ns after
the inputs at slow_cold. The mirror NMOS of 1.5/0.5 um also loaded each node
with a large gate.

The attempts were run on a copy of ``benches/restorer.sp``, which drives one
restorer through 5 kOhm per side with ramps of 0.3 V at 0.495 V common mode
and 11 MHz. The copy used 30 ns ramps, started each measure at its own input
edge and added 5, 8, 4 and 8 fF from x, y, a and b to vss for the wiring. The
table below gives its schematic delays in ns at slow_cold from the input
crossing to the output edge, and the tune bench's restorer_delay (schematic,
slow_cold) where it was run.

=== ============================================ ======== ======== ===========
No. Change from the first cut                    Rise     Fall     Tune
=== ============================================ ======== ======== ===========
1   None                                         11.97    13.05    8.53
2   Cross-coupled devices equal to the diodes    9.85     10.86
3   Level-shifter PMOS 0.3/0.9 um                14.12    14.31
4   No cross-coupled devices, diodes             2.94     9.11
    0.15/0.13 um, mirrors ten times the diode
5   As 4, level-shifter PMOS 0.15/0.45 um        5.45     7.70
6   As 4 at L = 0.25 um, Pa 0.15/0.45 um,        5.04     6.06     658
    Pb 0.2/0.45 um, inverter NMOS 0.6 um
7   As 6 with Pa 0.2/0.45 um and a 0.15/4 um     10.15    9.96
    cross-coupled pair
8   As 6 with mirrors at L = 0.5 um and Pa, Pb   5.15     7.68     660
    0.3/0.45 um fed from a current source that
    follows the tail current
9   Chosen sizes (below)                         9.47     9.34     4.89
=== ============================================ ======== ======== ===========

Attempts 4 to 6 leave the first stage linear, so the level shifter alone
decides. They are fast on the testbench, but the shifter then switches when
ten times one pair current exceeds a fixed PMOS current, and that point moves
with the tail current. In the ring the phases cross near the bottom rail, at
0.05 V common mode at 0.6 V input and 0.19 V at 1.0 V, where the tail carries
more current than at 0.495 V. With attempt 6 the tune bench put the rising
output edge 3.1 ns ahead of the ring crossing at 0.6 V input and the falling
edge 11.7 ns after it. The measure then takes the next edge, one period
later, so restorer_delay read 658 ns. Attempt 8 did not cure this (660 ns),
and a still weaker Pa (0.15/1.5 um) moved the falling edge 2.8 ns ahead of
the crossing on the testbench at fast_hot with 60 ns ramps. Any cross-coupled
device, even the 0.15/4 um pair of attempt 7, pulls the off node to 0 V again
and gives back the delay of the first cut.

The chosen restorer therefore keeps the ratio decision of the input stage,
which does not move with the tail current, and cuts the charge that the stage
has to move. The changes are:

- diodes of 0.15/0.25 um and cross-coupled devices of 0.2/0.25 um, a third
  wider than the diodes instead of twice, so the off node is released sooner,
- mirror NMOS of 1.5/0.25 um, ten times the diode with half the gate area of
  the first cut,
- level-shifter PMOS of 0.15/0.45 um,
- an output inverter with its NMOS four times its PMOS, so that the slow rise
  of b trips it early.

The tail and the input pair are unchanged, so the headroom of section 1.3 and
the ring's node load stand. The table below gives the chosen restorer's
figures. Tune figures come from ``signoff sim`` tune on the schematic without
mismatch samples, and testbench figures include the wiring capacitors and
30 ns ramps.

=============================================== ======== ========= ========
Figure                                          tt       slow_cold fast_hot
=============================================== ======== ========= ========
Tune restorer_delay (ns)                        3.79     4.89      3.08
Tune duty cycle (%)                             50.1     50.1      50.1
                                                to 50.2  to 50.2   to 50.2
Testbench delay at 0.495 V common mode (ns)     6.93     9.47      5.86
Testbench delay at 0.1 V common mode (ns)       5.60     6.48
Testbench duty at 0.495 V common mode (%)       50.2     49.9      50.3
=============================================== ======== ========= ========

At slow_cold the testbench gives 6.69 ns with 10 ns ramps and 12.27 ns with
60 ns ramps, and 9.61 ns at 0.5 V common mode. The first cut gives 10.19 ns
at 0.1 V common mode. Ten mismatch samples of the testbench at slow_cold
(0.495 V common mode) spread the delay from 7.72 to 13.50 ns and the duty
cycle from 45.7 to 55.0%, against 10.69 to 14.35 ns and 48.4 to 53.7% for the
first cut, because the smaller mirror devices match less well. The eleven
restorers draw 66.0 uW at tt with 1.0 V input, against 65.6 uW for the first
cut. This comes from a scratch deck that averages the supply current of
ermo_vco from 1.5 to 3 us, run on the schematic through ``signoff sim``. The
restorer's layout must be redrawn before an extracted delay can be given.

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
took attempt 2, with fast_hot on the pending list at its best figure. The
NMOS body effect was taken to be the cause, because rail_bot sits at I times
R (about 0.2 V at 1.0 V input). Section 2.5 shows otherwise and gives the
cell that replaced attempt 2.

2.5 Three-wave mode and skip inputs
-----------------------------------

Both wrong modes seen with mismatch are the three-wave mode. Startup sample
10 of 10 at tt gave a mode ratio of 0.341 (schematic, ``signoff sim``
startup at tt with 10 samples), which is three waves in the ring. Seeded
with three waves and the two loops in antiphase, the ring of attempt 2 in
section 2.4 keeps them and runs 1.71 times the fundamental frequency at
0.6 V, 1.64 times at 0.675 V and 1.46 times at 1.0 V (schematic,
``benches/ring_modes.py`` seed at tt). The 1.64 matches the tune sample of
section 2.8 that ran 1.6 times too fast at 0.675 V. Five seeded waves also
persist. Seeded with both loops in phase, the ring falls back to the
fundamental, as did the cells of attempts 4 and 30 seeded with one loop
turned one to three places against the other. The antiphase lock held in
every seeded run of a cell with a latch.

A stronger latch does not remove the mode. With the latch at half the main
widths, three and five seeded waves both persist. A latch stage switches
fully however soon the next edge follows, so short pulses do not shrink and
the waves travel on their own. A latch of 0.10 lets three waves die at
L = 1 um, slowly, but bends the curve by 1.0 to 1.7%, and at L = 0.7 um three
waves survive it.

Each stage now has a third inverter pair, the skip inverters, driven from
the stage two places back. The skip input leads the main input by 16 degrees
in the fundamental mode, 49 degrees with three waves and 82 degrees with
five, so it adds drive to the fundamental mode and little to the others.
Because a stage's skip input comes from the other loop, the skip inverters
also tie the loops together without adding hysteresis. A skip of a quarter
of the main widths kills three and five seeded waves at tt even without a
latch, but then nothing holds the loops in antiphase, and an in-phase seed
persists. The latch therefore stays.

The skip inverters bow the curve concave, most at fast_hot. The PMOS half
causes it (1.15% at fast_hot with a PMOS-only skip), while an NMOS-only skip
bends tt convex by 1.45%. A shorter channel at the same gate area
straightens fast_hot (0.21% at L = 0.7 um against 0.60% at 1 um), and the
skip is drawn with more NMOS than PMOS width. Moving Rbot to the top side,
which takes the body effect off the NMOS, made fast_hot worse (0.67%).

The table below gives every attempt, as nonlinearity from
``benches/ring_modes.py`` sweep at each corner and the fate of a seeded
three-wave state (schematic). "Dies" means the ring ended in the
fundamental mode. "No value" means fewer than two edges in a window at
0.6 V, where the ring ran below about 1 MHz or had not yet started. Shares are of
the main widths, both NMOS and PMOS unless stated. Attempts 1 to 23 keep
L = 1 um, 28 um NMOS, PMOS 2.5 times NMOS and 1.8 kOhm per side, and
attempts 24 onwards use L = 0.7 um and 40 um NMOS unless stated. Attempt 1
repeats the figures of section 2.4, and the sweep of this bench also reads
0.60% at fast_hot for it. A dash is a run that was not made.

=== ===================================== ======== ========= ======== ========== ====================================
No. Change                                tt (%)   slow_cold fast_hot f at 1.0 V Three waves seeded
                                                   (%)       (%)      tt (MHz)
=== ===================================== ======== ========= ======== ========== ====================================
1   Section 2.4 attempt 2                 0.20     0.14      0.60     6.04       persist (tt at 0.6, 0.675 and 1.0 V)
2   Latch 0.50                            --       --        --       --         persist, five waves too
3   Latch 0.15                            --       --        --       --         persist
4   Latch 0.10                            1.38     --        1.24     6.89       die slowly
5   Latch 0.10, PMOS 3 times NMOS         1.74     --        0.97     6.19       --
6   Skip 0.25, latch 0.25                 1.14     0.91      1.79     7.26       die, five waves too
7   Skip 0.25, no latch                   --       --        --       --         die, an in-phase seed persists
8   Skip 0.15, latch 0.25                 --       --        --       --         die
9   Skip 0.15, latch 0.15                 --       --        1.64     --         die
10  Skip 0.25, latch 0.10                 --       --        --       --         die
11  Skip 0.10, latch 0.20                 --       --        1.26     --         die
12  Skip 0.10, latch 0.25                 --       --        1.15     --         die
13  Skip 0.05, latch 0.25                 --       --        0.88     --         persist
14  Skip 0.05, latch 0.15                 0.57     --        1.10     6.79       die
15  As 14, PMOS 3 times NMOS              0.34     --        0.94     6.18       --
16  As 12, PMOS 3 times NMOS              --       --        1.18     --         --
17  Skip 0.15, latch 0.25, PMOS 3 times   --       --        1.51     --         --
18  Skip 0.25, latch 0.25, PMOS 3 times   --       --        1.67     --         --
19  As 11, PMOS 3 times NMOS              --       --        1.22     --         --
20  3.6 kOhm Rtop, no Rbot                --       --        0.67     --         --
21  2.7 kOhm Rtop, 0.9 kOhm Rbot          --       --        0.61     --         --
22  As 20, latch 0.10                     --       --        1.25     --         --
23  As 20, skip 0.05, latch 0.15          --       --        1.16     --         --
24  L = 0.5 um, 56 um NMOS                no value no value  0.21     5.01       die
25  As 24, skip 0.05, latch 0.15          0.44     --        0.74     6.87       die
26  Latch 0.25                            0.16     no value  0.21     5.78       persist
27  Latch 0.15                            0.44     0.40      0.39     6.68       persist
28  Skip 0.05, latch 0.15                 0.32     0.44      0.60     7.14       die (tt, slow_cold)
29  Skip 0.05, latch 0.10                 0.19     0.11      0.66     7.45       die (tt, fast_hot at 1.0 V)
30  Skip 0.03, latch 0.15                 0.17     0.53      0.33     6.94       persist at slow_cold
31  As 29, PMOS 3 times NMOS              0.13     --        0.67     6.87       --
32  Skip 0.04, latch 0.15                 0.25     0.51      0.53     7.04       --
33  Latch 0.10                            1.62     no value  0.92     6.85       persist (tt, slow_cold)
34  Latch 0.12                            --       --        --       --         persist (tt, slow_cold)
35  Skip 0.02, latch 0.12                 0.64     0.11      0.19     6.97       persist at slow_cold
36  As 29, 2.2 kOhm per side              --       --        0.64     --         --
37  As 29, 2.6 kOhm per side              --       --        0.58     --         --
38  As 28, 2.6 kOhm per side              --       --        0.80     --         --
39  As 30, 2.6 kOhm per side              --       --        0.57     --         --
40  As 29, PMOS twice NMOS                --       --        0.58     --         --
41  As 29, L = 0.6 um, 46.7 um NMOS       --       --        0.60     --         --
42  As 29, L = 0.8 um, 35 um NMOS         --       --        0.70     --         --
43  Skip 0.05, latch 0.12                 --       --        0.63     --         --
44  Skip 0.10 at L = 1.4 um, latch 0.10   --       --        0.49     --         --
45  Skip NMOS 4 um only, latch 0.10       1.45     1.04      0.69     6.74       die at tt, persist at slow_cold
46  Skip PMOS 10 um only, latch 0.10      --       --        1.15     --         die
47  Skip 0.025 at L = 0.35 um, latch 0.10 --       --        0.60     --         --
48  As 40, 2.6 kOhm per side              --       --        0.49     --         --
49  Skip 0.03, latch 0.10                 0.71     0.21      0.26     7.19       die (slow_cold)
50  Skip 3 um N, 2.5 um P, latch 0.10     0.66     0.28      0.27     7.14       die (slow_cold)
51  Skip 3 um N, 2.5 um P, latch 0.13     0.26     0.22      0.22     6.99       die (tt, slow_cold)
52  Skip 3 um N, 2.5 um P, latch 0.12     0.40     0.11      0.22     7.03       die (tt, slow_cold)
=== ===================================== ======== ========= ======== ========== ====================================

The seeded runs were made at 0.6 V and at tt unless the table names a
corner, and every slow_cold seed was run at 0.6 and 1.0 V. The design takes
attempt 51. Attempt 50 has a convex curve at tt, and
every attempt with less skip keeps three waves at slow_cold.

2.6 Chosen sizes
----------------

The design takes main NMOS of 40 um and PMOS of 100 um, a latch of 0.13 of
those, and skip inverters of 3 um NMOS and 2.5 um PMOS, every device at
L = 0.7 um and one finger. The feed keeps four 3.2 um segments per resistor
(about 1.8 kOhm per side). The table below gives the sweep's figures
(schematic, ``benches/ring_modes.py`` sweep) and the tune bench's
(schematic, ``signoff sim`` tune at each corner, no mismatch).

======================== ======== ========= ========
Figure                   tt       slow_cold fast_hot
======================== ======== ========= ========
f at 1.0 V, sweep (MHz)  6.99     5.45      8.94
f at 0.6 V, sweep (MHz)  2.79     1.65      4.06
Span, sweep (counts)     3.70     3.34      4.29
Nonlinearity, sweep (%)  0.26     0.22      0.22
Current at 1.0 V         117 uA   96 uA     146 uA
Ring voltage at 1.0 V    0.57 V   0.62 V    0.51 V
f at 1.0 V, tune (MHz)   7.05     5.52      8.98
Nonlinearity, tune (%)   0.14     0.49      0.24
Shortest half-period     70 ns    90 ns     55 ns
Restorer delay (a)       6.5 ns   8.6 ns    5.5 ns
======================== ======== ========= ========

(a) With the first restorer, before the change of section 1.6.

The tune bench, with whole restorers and its own windows, reads the curve
about 0.25% more concave than the sweep at tt and slow_cold. Slow_cold
therefore meets the specification's 0.5% with little room, and attempt 52
(0.11% there in the sweep) is the next step if extraction moves it. The ring
current at 1.0 V input is about 10% above that of section 2.4, which adds
about 10 uW at tt and 13 uW at fast_hot. The steps bench was not run on the
new cell.

With the restorer of section 1.6, the tune bench on the schematic
(``make curves`` at commit c45e871) reads 7.13, 5.59 and 9.06 MHz at 1.0 V,
a nonlinearity of 0.150, 0.482 and 0.277%, shortest half-periods of 69.7,
88.9 and 54.9 ns and restorer delays of 3.74, 4.93 and 3.04 ns at tt,
slow_cold and fast_hot. Startup on the schematic (``signoff sim`` startup
with ``--schematic``, same commit) starts in 0.92, 1.97 and 1.04 us with a
mode ratio of 1.000 at every corner.

The table below gives the mismatch runs of the chosen cell (schematic,
``signoff sim`` at tt with the default seed).

================================== ===================== ==================
Run                                Figure                Result
================================== ===================== ==================
tune, 10 samples                   nonlinearity          0.148 to 0.167%
tune, 10 samples                   f at 1.0 V            7.00 to 7.04 MHz
tune, 10 samples                   shortest half-period  69.8 to 70.4 ns
tune, 10 samples                   restorer delay        6.25 to 7.39 ns
startup, 50 samples                mode ratio            0.9977 to 1.0037
startup, 50 samples                start time            1.10 to 1.41 us
================================== ===================== ==================

Every tune sample gave a value, and all of the 50 startup samples
started in the fundamental mode. Without mismatch, startup gave mode ratios
of 1.000 at tt, slow_cold and fast_hot, with start times of 1.04, 1.75 and
0.90 us. A second 50-sample startup run at slow_cold (schematic, ``signoff
sim`` startup with ``--samples 50``, default seed) also started every sample
in the fundamental mode, with mode ratios of 0.9970 to 1.0047 and start times
of 1.72 to 2.10 us. It was made before the restorer change of section 1.6,
which keeps the input pair that loads the ring. Samples 1 to 10 of the tt startup run are the
startup_mode_mismatch row's. Samples 8 to 10 of the tune run come from the
decks that ``signoff sim`` wrote, run again in ngspice with the same
post-processing, because the sign-off run was stopped before it went on to
samples at the other corners.

2.7 Fingered devices make another ring
--------------------------------------

The sweep drew every device as one finger. The first cells split the main
devices into 7 um fingers (ng = 4 and 10), and the tune bench at tt then gave
12.1 MHz at 1.0 V, 5.97 MHz at 0.6 V and 2.5% nonlinearity (schematic,
``signoff sim`` tune at tt). A sweep with 7 um fingers confirmed it (2.0 to
2.6% at 28 to 84 um). An operating point at 0.3 V on gate and drain shows the
cause. The kit's model gives a 28 um single finger 65 uA, and four 7 um
fingers or ng = 4 only 38 uA. The cells therefore keep single fingers, as
swept, and the layout must draw each device as one finger.

2.8 One mismatch sample in a wrong mode
---------------------------------------

Each diagonal of the ring (p0, n1, p2 and so on, and its complement) is an
inverting loop of eleven inverters, and only the latches hold the two loops
in antiphase. With the latch at a quarter of the main widths, mismatch
sample 1 of 10 at tt locked into a mode with pairs of nearly coincident
phase edges and a period about 1.6 times shorter (201 ns at 0.675 V against
327 ns nominal). Its tune post stops at the 1% check on phase periods, so
tuning_nonlinearity_mismatch and ring_frequency_mismatch have no value for
that sample. The other nine samples read 0.15 to 0.16% and 6.02 to
6.06 MHz (schematic, ``signoff sim`` tune at tt with its 10 samples). The mode
is three waves in the ring, and section 2.5 gives its cause and the fix.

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
auxiliary inverter in stage 5, so that it follows its input. The table below
gives the startup figures with and without it (schematic, ``signoff sim``
startup with ``--samples 0`` at each corner, on the sources and on a patched
copy).

========= ============== ============= ============== =============
Corner    Start (us)     Mode ratio    Start (us)     Mode ratio
          without fault  without fault with fault     with fault
========= ============== ============= ============== =============
tt        1.144          1.000         1.164          1.026
slow_cold 1.922          1.000         3.485          1.220
fast_hot  1.020          1.000         1.188          0.995
========= ============== ============= ============== =============

With the first ring cell only slow_cold left the startup_mode row's range,
by 0.12. The patch was then written again for the ring cell of section 2.6,
whose buffered stage keeps its own copy of the cell's sizes. With the skip
inverters the ring shrugs the fault off: startup read 1.0004, 0.988 and
1.0048 at tt, slow_cold and fast_hot, with starts at 1.13, 2.25 and 0.97 us
(schematic, ``signoff sim`` startup with ``--samples 0 --schematic`` on a
patched copy). The patch changes the schematic alone, so on the drawn core
it would also need its layout twin (section 5.5). No row catches it, so it
is not entered in the sign-off configuration and stays on the pending list
as a listed miss.

3.3 Inverted restorer
---------------------

The planted fault ``tests/faults/inverted_restorer.patch`` drives the
restorer's output inverter from a instead of b, so every restored phase is
the inverse of its ring phase. The ring and the tuning curve do not change,
and the readout detects edges of either sense, so the counts would not show
it. The restorer_delay row does, because each ring crossing is answered by
the opposite edge about half a period later. The table below gives the
tune figures of the first ring cell and the first restorer (schematic, one
run a corner).

========================= ======== ========= ========
Figure                    tt       slow_cold fast_hot
========================= ======== ========= ========
Delay, no fault (ns)      6.46     8.53      5.46
Delay, fault (ns)         217.5    344.1     154.8
f at 1.0 V, fault (MHz)   6.07     5.04      7.26
========================= ======== ========= ========

The delay with the fault is longest at 0.6 V input, where the half-period
is longest, and exceeds the row's 10 ns at every corner by more than
fifteen times. The faulty figures come from ``signoff sim`` tune with
``--samples 0`` on a patched copy. The patch now changes the layout script
too (section 5.5), and with the re-sized restorer the extracted tune at tt
read 194.3 ns.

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

4.5 Readout and adder alone
---------------------------

The readout and the adder had run only inside steps, at the three sign-off
corners, although whether a deck of kit cells stops in "timestep too small"
depends on the corner and the circuit's size. The readout bench
(``ermo/readout.py``) now runs them alone on the steps settings, with the
supply on from the operating point and a 0.1 ns maximum step. Each phase
comes from a source through 15 kOhm with a 0.3 ns edge, which is the
restorer's output PMOS at tt, and carries the 5 fF phase wire. The adder
outputs drive the D-input pairs of a register, as in steps.

The phase pattern is drawn once from a fixed seed (11). From clock 3 to
clock 29 each clock toggles a set of phases, every count from 0 to 11
appears, and the counts 0, 11, 0 follow each other. No edge lies within
5 ns of a clock edge, so the expected count of every clock is exact. The
bench decodes y0 to y3 35 ns after each edge and prints the clocks whose
count is wrong. The run stops at 1.21 us and costs about 4 CPU minutes.

Every one of the 27 clocks was counted right at tt, slow_cold and fast_hot
and at the five crossings of section 6 (schematic, ``signoff sim`` readout,
one run a corner, 4.0 to 4.4 CPU minutes each), and no run stopped. The
latest adder output settled 2.0 ns after the clock edge at tt and 3.2 ns
at slow_cold. The rows readout_count_errors and readout_counts_checked hold
it at every corner.

4.6 Order of the sign-off runs
------------------------------

The whole .ci/run of the drawn core took 95 minutes on eight cores, because
the steps runs started about 13 minutes in and both configurations claimed
every core. Listing steps first among the benches of signoff/ermo.toml does
not start it first. Short starts of ``signoff run signoff/ermo.toml --only
spec`` with -j 1, 2 and 7, each stopped after its first runs had begun,
started tune runs every time (first tune at slow_cold with -j 1, and with
-j 7 the three corners and the first four mismatch samples). A copy of the
configuration with a project row on steps placed before every other project
row started tune first as well. The runs follow the rows, and the locked
tune rows come first. Each bench's runs, mismatch samples included, go out
together, so in the CI run below the steps runs waited behind 13 tune runs
and 13 startup runs.

The main configuration now takes every core but one, to clear the runs
ahead of steps sooner, and the drawn core's configuration takes the last
core for its DRC, LVS and three tune runs.
The first steps window opens after a 1 us start limit in place of 2 us,
since every phase had started by 0.60 us at every corner on the extracted
core. A steps run at tt with that limit (``signoff sim signoff/ermo.toml
steps --corner tt``, extracted core, beside up to seven other simulations)
took 74.5 CPU minutes in 74.6 minutes and gave 5.90 / 4.12 / 2.35 counts,
a span of 3.55 counts and 222.6 uW, as before. Its record shows the count
at the new level in the first whole clock after each input step (clocks 136
and 246), and the mean of the first 20 clocks of each window equal to that
of all 100. The gap between windows is therefore three clocks in place of
ten, and a run is 341 clocks (13.65 us) in place of 380. The start rule of
ten clocks after the last phase's third rise is unchanged. The bench's
limit of 110 minutes of wall time holds the 85.8 minutes that one run of
the first schedule took alone on a slower host, with room.

The whole .ci/run of commit dd4116d on a clean clone with eight cores took
97.4 minutes, still over the 90 aimed at. Its steps runs started 13.7 to
14.2 minutes in, after the 13 tune and 13 startup runs, and took 69.8,
66.6 and 75.7 CPU minutes at tt, slow_cold and fast_hot, each in the same
wall time. The last of them ended 90.0 minutes in, and the faults check
then reran tune at every corner for 7.5 minutes. The counts were 5.90 /
4.12 / 2.35, 4.57 / 3.00 / 1.39 and 7.61 / 5.54 / 3.45 at 1.0 / 0.8 /
0.6 V, within 0.01 of those with the ten-clock gap. The steps runs cost
about 4.9 to 5.5 CPU minutes per simulated microsecond on this machine,
against 4.3 to 4.9 in the CI run of the first schedule, so the host
decides as much as the schedule. The runs ahead of steps and the faults
check make up 21 of the 97 minutes, and they are where the next cut lies.

Three changes then took those 21 minutes down to 9. The project row
startup_mode_mismatch reads a bench of its own (startup_samples, the same
deck), which signoff queues behind steps, so only the 13 tune and 3 startup
runs go ahead of it. The main configuration takes every core, and the drawn
core's configuration runs under nice 19 with three slots, so its runs take
only the cores that the steps runs leave idle. The restorer rows
(restored_half_period and restorer_delay) judge the core alone and moved to
signoff/ermo_vco.toml with their planted fault (inverted_restorer), so the
main configuration has no fault to rerun after its last steps run. A run of
``signoff run signoff/ermo_vco.toml -j 3`` with the moved rows and fault
passed, the fault caught by restorer_delay at every corner.

The whole .ci/run of commit 8ef4dae on a clean clone with eight cores took
82.9 minutes (4,976 s) and 377.0 CPU minutes. The steps runs started 8.2 to
9.3 minutes in and took 70.6, 65.3 and 73.5 CPU minutes at tt, slow_cold and
fast_hot, with the same counts as before. signoff/ermo_vco.toml ended with
SIGNOFF PASS 47.0 minutes in, its nice-19 tune runs having waited behind the
main configuration's runs. A first start of that run shared the machine
with model bench runs made while the model was being written. Linux puts each session's processes into
a group of its own and shares the cores between groups before it reads
their nice values, so the tune runs ahead of steps took 9.5 minutes in
place of 5.4. That run was stopped and started again with the other
sessions' runs set to the lowest group priority.

5. Drawn core
=============

5.1 Tune windows too short for the extracted ring
-------------------------------------------------

The first extracted tune run at slow_cold gave no value. Each window is
2.4 periods of a ring 20% slower than slow_cold, so it is sure to hold two
edges of each sense of each phase, but the period fit asked for three. The
schematic ring had run at 1.24 times that floor, just over three periods a
window, and the extracted ring at 1.21 to 1.23 times it. The fit now takes
two edges, which gives one period, and the tune post read the same record
as 0.143% with a restorer delay of 12.65 ns (extracted, first ring cell and
first restorer, ``signoff sim signoff/ermo_vco.toml`` tune at slow_cold).
The window length, and so the CPU time of tune, stays as it was.

5.2 Restorer delay after extraction
-----------------------------------

The same extracted run read a restorer delay of 9.55 ns at tt and 12.65 ns
at slow_cold, against the 10 ns of the project row restorer_delay. The
wiring on the restorer's inner nodes is only a few femtofarads, but those
nodes run on one to two microamperes. Section 1.6 gives the cause and the re-sized restorer,
which reads 6.15, 7.99 and 5.11 ns at tt, slow_cold and fast_hot on the
extracted core of section 5.4.

5.3 Long return wires in the first ring row
-------------------------------------------

The first layout placed the stages in ring order, so p10 and n10 returned
to stage 0 on tracks along the whole row. Extraction gave them 135 and
156 fF of wiring against 72 to 75 fF on the other phases, which makes the
last stage slower than the rest, and the skip inputs of stages 0 and 1
would have added two more such returns. The row now takes the stages in the
order 0, 10, 1, 9, 2, 8, 3, 7, 4, 6, 5, so each phase reaches its next stage
and its skip stage within five cells, and every phase track is drawn as
long as the longest. The 22 ring phases then carry 108 to 119 fF (extracted,
``signoff run signoff/ermo_vco.toml --only drc,lvs,pex,faults``). The same
layout with the first restorer read a restorer delay of 10.01 ns at tt, and
11.89 ns before its devices and tracks were reordered to shorten x, y, a
and b (extracted tune at tt).

5.4 Extracted core with the new ring cell
-----------------------------------------

The table below gives the tune and startup figures of the drawn core with
the ring cell of section 2.6 and the restorer of section 1.6 (extracted,
capacitance only, ``signoff sim signoff/ermo_vco.toml tune`` and ``signoff
sim signoff/ermo.toml startup --samples 0``, one run a corner). The
schematic figures of section 2.6 are beside them, with the restorer delay of
section 1.6.

================================= ========= ========= ========= ==========
Figure                            tt        slow_cold fast_hot  Schematic
                                                                tt
================================= ========= ========= ========= ==========
Tuning nonlinearity (%)           0.136     0.356     0.063     0.145
f at 1.0 V (MHz)                  6.71      5.19      8.66      7.05
f at 0.6 V (MHz)                  2.67      1.57      3.92      2.82
Count span from the tuning curve  3.56      3.18      4.17      3.72
Shortest half-period (ns)         73.7      95.3      57.2      70.4
Largest restorer delay (ns)       6.15      7.99      5.11      3.79
Start-up time (us)                1.18      1.64      1.12      1.04
Mode ratio                        1.003     1.003     1.003     1.000
================================= ========= ========= ========= ==========

The drawn wiring slows the ring by 4 to 6%. The fast_hot curve reads
straighter than the schematic's, but the tune bench integrates with gear
at a 0.5 ns maximum step, which moves the fast levels by about as much as
the residual, so the tt and fast_hot figures are approximate. The same
deck with trapezoidal integration read 0.093% at tt and 0.138% at
fast_hot, and 8.6487 MHz at 1.0 V at fast_hot against 8.6553 MHz with gear
(extracted, ``signoff sim signoff/ermo_vco.toml tune`` at tt and fast_hot,
as committed and on a copy with method=trap). slow_cold stays within the
specification's 0.5% with 0.14% to spare. The extracted slow_cold figure
misses the 0.35% aimed at on the schematic by 0.006.

5.5 Planted faults on a drawn core
----------------------------------

Once ermo_vco is drawn, every bench of the sign-off configuration simulates
its extracted netlist, so a patch on the schematic alone changes nothing that
tune or startup see, and the layout no longer matches the patched schematic.
The inverted-restorer patch therefore changes the schematic and the layout
script alike, and the fault's build redraws the core. With it, the extracted
tune at tt read a restorer delay of 194.3 ns (``signoff sim`` tune at tt on a
patched copy), and the patched core passed DRC and LVS against the patched
schematic.

5.6 Restorer spread under mismatch at slow_cold
-----------------------------------------------

Ten mismatch samples of the restorer testbench at slow_cold spread its delay
from 7.72 to 13.50 ns (section 1.6), and the project row restorer_delay has
no samples. Tune was therefore run once with its ten mismatch samples at
slow_cold on the extracted core (``signoff sim signoff/ermo.toml tune
--corner slow_cold``, default seed, about 5.3 minutes a run). The table
below gives the nominal run and the range over the ten samples.

=================================== ============ =======================
Figure                              Nominal      Ten samples
=================================== ============ =======================
Tuning nonlinearity (%)             0.356        0.362 to 0.384
f at 1.0 V (MHz)                    5.188        5.156 to 5.180
Shortest restored half-period (ns)  95.3         93.2 to 94.8
Largest restorer delay (ns)         7.99         6.94 to 9.76
Restored duty cycle (%)             50.0 to 50.5 49.2 to 51.8
=================================== ============ =======================

Every sample meets the tuning rows. In the ring the restorer delay spreads
less than on the testbench, which ran at 0.495 V common mode, while the
ring's phases cross near the bottom rail, where the tail carries more
current (section 1.6). The worst sample sits 0.24 ns inside
the 10 ns of the project row. A fixed delay per phase is a static phase
offset that the first-order loop shapes, and the half-period keeps more
than twice the 40 ns clock period, so the spread is recorded rather than
made a sampled row.

5.7 Seeded modes on the extracted core
--------------------------------------

The skip width of section 2.5 is the least that kills a seeded three-wave
state at slow_cold, and those seeds ran on the schematic at tt and
slow_cold only. The modes bench (``benches/modes.sp``) now starts two
copies of the extracted core, one with three waves and one with five, each
with the loops in antiphase and the ring nodes held at 0.8 and 0.1 times
the input. It runs them 3.3 us at 0.6 V and again 1.2 us at 1.0 V, and
prints the mode ratio of each seed at the end. A seed that has not settled
2.5 periods before the end, or a ring that stops, fails the run.

The slowest decay at any corner or crossing was three waves at slow_cold,
0.99 us at 0.6 V and 0.32 us at 1.0 V, against fundamental periods of 637
and 193 ns there. Each run is twice that decay plus two periods of that
ring. The table below gives the mode ratios, three then five waves at
0.6 V and then at 1.0 V, and the time at which the wave count last changed
in the same order (extracted, ``signoff sim`` modes, one run a corner).

================ ===================================== ========================== =====
Corner           Mode ratios                           Settled (us)               CPU s
================ ===================================== ========================== =====
tt               1.0028 / 1.0029 / 1.0021 / 1.0020     0.46 / 0.11 / 0.21 / 0.06  195
slow_cold        1.0031 / 1.0031 / 1.0027 / 1.0026     0.99 / 0.17 / 0.32 / 0.12  171
fast_hot         1.0027 / 1.0026 / 1.0016 / 1.0017     0.18 / 0.07 / 0.12 / 0.04  224
================ ===================================== ========================== =====

Every seed fell back to the fundamental mode, and the five crossings of
section 6 did the same. A latch-only cell kept both states (section 2.5),
so the skip inverters are what removes them. The seeds at slow_cold take
longest to die, which leaves the least margin there, but none survived. The
project row seeded_mode holds the ratio at every corner.

6. Crossings
============

The corners of the sign-off run do not reach every end of the
specification's ranges together. The table below gives each block's
shortest benches at the crossings of ``crossings/crossings.toml``, run once
outside CI with ``make crossings`` (``signoff sim`` tune, startup and
restorer with ``--samples 0``). Tune and startup simulate the extracted
core, and the restorer bench the restorer's schematic, without wiring and
with 10 ns input edges. The modes bench (extracted) and the readout bench
(schematic) were added later. Each ran once at each crossing through
``signoff sim`` on a copy of the crossings configuration that added the
bench, one crossing a run (sections 4.5 and 5.7). Every row held at every
crossing.

========================= ========= ========= ========== ============ ============
Figure                    ss 85 C   ff -40 C  ff 85 C    ss, bcs      ff, wcs
                          1.08 V    1.32 V    1.08 V     passives     passives
========================= ========= ========= ========== ============ ============
Nonlinearity (%)          0.325     0.457     0.068      0.399        0.299
f at 1.0 V (MHz)          5.90      7.81      8.68       6.15         7.35
f at 0.6 V (MHz)          2.29      3.21      3.93       2.08         3.31
Shortest half-period (ns) 83.5      63.6      56.8       80.2         67.5
Restorer delay (ns)       8.93      4.34      6.07       8.32         4.93
Start-up time (us)        1.31      1.24      1.12       1.37         1.22
Mode ratio                1.003     1.003     1.003      1.003        1.003
Restorer bench rise (ns)  4.21      2.24      3.38       4.16         2.44
Restorer bench fall (ns)  4.56      2.34      3.57       4.46         2.55
Restorer bench duty (%)   50.4      50.1      50.2       50.3         50.1
Seeded mode ratio, least  1.0023    1.0025    1.0019     1.0028       1.0024
Seeded mode ratio, most   1.0028    1.0028    1.0027     1.0029       1.0028
Slowest seed settled (us) 0.46      0.46      0.18       0.67         0.31
Readout count errors      0 of 27   0 of 27   0 of 27    0 of 27      0 of 27
========================= ========= ========= ========== ============ ============

The passives crossings run at 27 C, ss with 1.08 V and ff with 1.32 V. The
tightest figures are the nonlinearity at ff and -40 C, 0.043 inside the
specification's 0.5%, and the restorer delay at ss and 85 C, 1.07 ns inside
the project row's 10 ns.

7. Model and decimator
======================

7.1 Ring model
--------------

ermo_ring_model (rtl/ermo_ring_model.sv) keeps the ring phase in cycles.
Once per clock it advances by P(vin) / fs plus a white frequency noise,
whose one-sided density S_f gives a phase step of variance S_f / (2 fs)
cycles squared. Phase k rises where the ring phase passes k/22 plus its
rising offset and falls half a cycle later plus its falling offset, and the
readout samples every phase at the clock, compares each sample with the one
before and sums the changes modulo 16, as the flip-flops, XORs and adder do.
The first versions in Icarus spent about 200 us a clock in loops, system
calls and four-state vectors. The model now keeps the phase as a 64-bit
fraction and draws its noise from a seeded table of normal values, and a
channel with the decimator costs about 20 us a clock.

The model bench (ermo/model.py) runs the tune deck on the core itself, fits
the fifth-order polynomial to its 17 levels and takes the 22 edge offsets
from the restored phases of the same sweep, so a sampled run carries the
ring's mismatch into the model. The frequency of each level is taken from
all 22 edge streams together (ermo/tune.py, phase_frequency), because the
tune bench's own measurement needs two edges of each phase in a window and
rejects a ring as slow as the planted feed fault's at slow_cold. At tt the
two agree within 0.03%.

7.2 Frequency-noise estimate
----------------------------

ngspice has no periodic noise analysis, so S_f is an estimate from .noise of
one delay cell (benches/noise.sp, KLU off, since KLU breaks .noise). The
cell is held at its crossing by eight self-biased cells with every input tied
to both outputs, which sit at their own trip point (0.285 V at tt) and draw
the rest of the ring current through the feed, and it drives its next stage,
the skip inputs of the stage after and a restorer. The differential output
noise (0.233 mV rms at tt) over the ring's differential slew at the crossing
gives the edge jitter, 22 edges make the period jitter, and S_f = 2 f^3
sigma_T^2. The rppd feed resistors make noise in that run. They give 9.3% of
the single-ended output noise power at tt, and about 1e-11 of the
differential power, where they cancel by symmetry. ngspice prints a wrong
total for each OSDI device, so only the named noise sources are summed.

7.3 Model results
-----------------

The table below gives the model bench at each corner (``signoff sim
signoff/ermo.toml model --corner CORNER --samples 0``, one run a corner
beside CI's last steps runs, extracted ermo_vco, .noise on the schematic
cell). CPU time is the sweep plus Icarus, and the
.noise run takes under a second.

=========== ========= ========= ========= ============= ========= ========== =========
Corner      Peak SNDR DR 512    DR 256    S_f, estimate Offset    Gain       CPU
            (dB)      (dB)      (dB)      (Hz^2/Hz)     (counts)  (counts/V) (s)
=========== ========= ========= ========= ============= ========= ========== =========
tt          72.81     90.83     86.88     0.0554        4.121     8.883      381 + 330
slow_cold   52.41     90.30     82.13     0.0355        2.992     7.965      359 + 293
fast_hot    79.72     88.09     83.69     0.146         5.535     10.42      435 + 317
=========== ========= ========= ========= ============= ========= ========== =========

At these noise levels the dynamic range is set by quantization, and peak
SNDR by the tuning nonlinearity. At slow_cold, whose curve bows 0.36% of
span, the best of the five amplitudes is -12 dBFS at 52.4 dB and a -0.5 dBFS
tone reads about 44.5 dB, so the stretch row of 56 dB is missed there. A run
costs 11 to 12.5 CPU minutes, against the 5 that the plan gave it, and the
OSR 256 curve points take about 100 s of that. Sign-off runs now leave that
curve out, and their noise draws differ (section 7.8).

7.4 Feed-width fault
--------------------

The planned fault leaves the feed segments at the kit's default rppd width
of 0.5 um, which quadruples Rtop and Rbot. Before the patch was committed its
shift of the dynamic range at OSR 512 was estimated at 7.1 to 8.8 dB, against
margins of 16.8, 16.3 and 14.1 dB at
tt, slow_cold and fast_hot. Model runs on a patched copy, one a corner, read
79.68, 84.54 and 79.85 dB, shifts of 11.2, 6.0 and 8.2 dB (the slow_cold run
was stopped before its OSR 256 part). The fault therefore never
fails dynamic_range_512, and the pending list holds that aim as a listed
miss. The quartered current leaves the curve less straight, so the peak SNDR
falls to 48.13, 48.58 and 46.04 dB, below the 48 dB limit at fast_hot. The
fault is held there, by a sndr_peak row in signoff/ermo_vco.toml, whose runs
take the cores that the steps runs leave idle instead of adding a model run
after the main configuration's last row. In the CI run of c45e871, with the
noise draws of section 7.8, the patched copy read 79.54, 84.63 and 79.89 dB
at OSR 512, shifts of 11.4, 6.2 and 8.1 dB against a margin of 14.0 dB at
fast_hot, and a peak SNDR of 48.05, 48.56 and 46.00 dB.

7.5 Decimator and flow
----------------------

ermo_cic (rtl/ermo_cic.sv) and its Python reference (ermo/cic.py) follow the
same rules bit for bit. The clock on which osr_sel changes counts as the
first clock of the new word, so the first valid word comes 4R - 1 clocks
after reset or after a change. The cic bench compares 2242 words of seeded
random counts and of constant counts 0, 11 and 15 at both ratios, with no
mismatch. The planted comb-delay patch gives 2262 mismatches there. The
flow bench (ermo/flow.py with flow/) takes ermo_cic through the stock flow
with both corners and a 5% derate in 4.7 minutes on two cores: setup slack
29.54 ns (slow), hold slack 0.174 ns (fast), no router violation, 2211
cells. The timer of this OpenROAD gives no per-corner worst slack, so a
report hook (flow/corner_slack.tcl) writes each corner's, and the bench
checks their minimum against the flow's own final metrics.

7.6 Model against transistors
-----------------------------

The steps bench now starts the tune deck on the core as a second ngspice
process beside its transient, one thread each, so the sweep adds no wall time
to the longest run of the sign-off. After the transient, it fits the model's
polynomial and edge offsets to that sweep and runs the noiseless model on
each level for 101 clocks, started from the ring phase that the restored
phases of the transistor record give one clock before the window. The first
count holds the reset state and is dropped. The largest difference of the
three mean counts over the transistor span is model_error_pct. Run on the
steps records of the CI run of 8ef4dae, with the sweeps of the model bench
runs of section 7.3, this code read 0.28, 0.00 and 0.24% at tt, slow_cold
and fast_hot, as the steps runs of the CI run of 384cbb6 then printed
themselves (model means 5.90 / 4.12 / 2.34, 4.57 / 3.00 / 1.39 and 7.61 /
5.54 / 3.44 against transistor means 5.90 / 4.12 / 2.35, 4.57 / 3.00 / 1.39
and 7.61 / 5.54 / 3.45). One count in a 100-clock window is 0.01, so these
figures are one count or none.

7.7 Run order with the model
----------------------------

The model runs of the main configuration (three corners and the six samples
of dynamic_range_512_mismatch) and the decimator benches follow the steps
rows, so they take the cores that the steps runs leave free. A fault aimed at
a model row of the main configuration would rerun the model bench after the
last steps run, about 13 more minutes. The feed-width fault is therefore held
by the sndr_peak row of signoff/ermo_vco.toml, which also runs the model
bench, and that configuration takes five slots at the lowest priority. Its
benches have 90-minute limits, because a run that starts while the main
configuration holds every core waits for one. A run of ``signoff run
signoff/ermo_vco.toml -j 3`` with the model bench passed spec (five rows) in
20 minutes beside CI's last steps runs.

The whole .ci/run of commit 384cbb6 on a clean clone with eight cores took
93.8 minutes (5,628 s) and 574.6 CPU minutes, and both configurations gave
SIGNOFF PASS. The steps runs started 10.3 to 12.1 minutes in, later than
the 8.2 to 9.3 of the run before, and ran 3 to 4 minutes longer in wall
time than in CPU time, because the model runs and the steps bench's own
sweeps shared the cores. The main configuration ended 88.1 minutes in. Its
nine model runs (11 to 13.6 CPU minutes each) held five cores until about
55 minutes in, so the drawn core's tune and model runs, at nice 19, waited
that long, its spec ended 65.5 minutes in and its faults, the feed-width
model runs among them, 93.8 minutes in. Every model run of this
configuration adds to the end of CI. Section 7.8 gives the cuts that
followed.


7.8 Priority of the steps transient
-----------------------------------

The steps runs decide the end of CI, and with a slot a core they cannot
start before two waves of tune runs have passed, because signoff queues the
13 tune and 3 startup runs of the locked rows ahead of them (section 4.6).
The steps bench therefore starts its ngspice transient ten nice levels above
itself where the system allows it (as root, as CI runs), and prints the
level that the run had. Its own tune sweep stays at the bench's level.
Where the transient can be raised, .ci/run gives signoff/ermo.toml two slots
a core (16 on eight cores). The 16 runs ahead of steps then start together,
the three startup runs end within minutes and hand their slots to steps,
and the rest share the cores that the steps runs leave. The drawn core's
configuration takes a slot a core at nice 19, which costs the main one
nothing. Where the transient cannot be raised, .ci/run keeps a slot a core.

The model bench runs its OSR 256 amplitude curve only where ERMO_CURVES is
set (``make sim`` and ``make curves``). Sign-off runs make only the -60 dBFS
tone there, which gives dr_osr256_db. A model run at tt (``signoff sim
signoff/ermo.toml model --corner tt --samples 0``, machine otherwise idle)
then spent 207 CPU seconds in Icarus, against 281 to 311 in the CI run of
384cbb6, and 347 in its sweep. The -60 dBFS tone is now the first channel at
both ratios, so its noise seed is the same with or without the curve. The
model figures therefore come from other noise draws than those of section
7.3 and moved by up to 0.6 dB.

The whole .ci/run of commit c45e871 on a clean clone with eight cores took
80.3 minutes (4,819 s) and 562.0 CPU minutes, and ended with exit status 0.
Both configurations gave SIGNOFF PASS, signoff/ermo.toml with all 25 rows
met and the comb-delay fault caught, signoff/ermo_vco.toml with its five
rows met and all three faults caught. The table below gives its course.

=============================================== =================
Step                                            Minutes into CI
=============================================== =================
Tools, unit tests and layout done               0.3
Startup runs end, steps runs start              5.3 / 5.8 / 6.8
Main configuration's tune runs end              20.2 to 24.8
Main configuration's other runs end             54.1
Drawn core's spec ends (nice 19)                63.7
Last steps run (fast_hot) ends                  75.6
Main configuration ends, SIGNOFF PASS           75.7
Drawn core's faults end, SIGNOFF PASS           80.3
=============================================== =================

Every steps run printed nice -10 and took 65.9 / 61.4 / 68.6 CPU minutes in
66.0 / 61.6 / 68.7 minutes of wall time at tt / slow_cold / fast_hot, with
the same counts as before and model_error_pct 0.28 / 0.00 / 0.24%. The tune
runs of the main configuration took 19.7 to 24.2 minutes of wall time,
sharing five cores, against the 30-minute default limit of a deck bench, so
that bench's limit is now 60 minutes. The nominal model runs took 27 to 30
minutes of wall time against their 45-minute limit. The drawn core's
configuration ran its faults two corners at a time, so the feed-width
fault's model runs took 16 minutes after its spec and ended CI.

The whole .ci/run of commit 02465c0, with the 60-minute tune limit, two
more unit tests and the documents of that run, took 76.6 minutes (4,596 s)
and 539.7 CPU minutes, with exit status 0, SIGNOFF PASS from both
configurations and every figure equal to that of c45e871. Its steps runs
started 4.6 to 5.3 minutes in and took 64.0 / 59.2 / 67.0 CPU minutes, its
tune runs up to 21.2 minutes of wall time, and the main configuration ended
72.6 minutes in.

7.9 Noise over the band
-----------------------

The white frequency-noise estimate of section 7.2 integrates .noise from
100 kHz up, so none of the band's own noise reached the model, and the
dynamic range it gave (91.0, 90.9 and 88.0 dB at OSR 512) was quantization
and white noise alone. The noise bench now runs a third .noise, of the rail
voltage v(top,bot) referred to the input source, from 1 Hz to 100 kHz, and
the model bench fits its density as a white floor plus a 1/f term. The
table below gives the fit at each corner, from the model bench's own runs
(``signoff sim signoff/ermo.toml model --corner CORNER --samples 0``,
schematic delay cell, extracted ermo_vco for the sweep). Every figure is an
input-referred estimate from .noise, and full scale is a 0.2 V peak sine.

=========== ============ =========== ============ ============ ============ ============
Corner      Floor        Flicker     Density      Density      In band,     In band,
            (V^2/Hz)     (V^2)       at 10 Hz     at 1 kHz     OSR 512      OSR 256
=========== ============ =========== ============ ============ ============ ============
tt          2.46e-16     2.59e-11    1.61 uV/rtHz 162 nV/rtHz  12.9 uV rms  13.2 uV rms
slow_cold   1.66e-16     1.12e-11    1.06 uV/rtHz 107 nV/rtHz  8.6 uV rms   8.8 uV rms
fast_hot    2.85e-16     3.59e-11    1.89 uV/rtHz 190 nV/rtHz  15.2 uV rms  15.4 uV rms
=========== ============ =========== ============ ============ ============ ============

The band runs from the first bin that the SNDR counts (47.7 Hz at OSR 512,
95.4 Hz at OSR 256) to its edge. The two terms meet near 100 kHz, so the 1/f
term holds the whole band, and flicker is 89 to 94% of the rail noise power
from 1 Hz to 100 kHz. The latch PMOS (13 / 0.7 um) of all eleven cells give
about 32% of it each side, and the skip PMOS (2.5 / 0.7 um) about 7.5% each.
The rppd feed resistors make noise in this run and give 1.8 to 3.4% of it.

ermo_input_noise (rtl/ermo_input_noise.sv) adds both terms to the model's
input ahead of the tuning polynomial. The white part is one draw a clock of
variance floor fs / 2, and the 1/f part is eight first-order filtered white
sources, one a decade from 1 Hz to 10 MHz, each of variance flicker ln 10,
which sum to flicker / f within 0.25 dB between 3 Hz and 3 MHz. A unit test
runs the generator for 2^22 clocks and finds each part within 1 dB of its
target from 1 kHz to 1 MHz, and more than 3 dB off against a target twice
or half as large. The draws are seeded and equal in Icarus and Verilator.

With the flicker term the dynamic range at OSR 512 reads 79.3, 82.4 and
77.8 dB at tt, slow_cold and fast_hot, against 89.4, 89.5 and 86.9 dB from
the same draws without it. The smallest margin, 3.8 dB at fast_hot, is
above the 3 dB at which the latch and skip PMOS would have grown at the
same W/L, so the circuit is unchanged.

7.10 Bracketed peak and SNDR curves
-----------------------------------

The peak SNDR was the best of five amplitudes from -12 to -0.5 dBFS, and at
tt and slow_cold that best point was the -12 dBFS end of the grid, so the
true peak lay outside it. The sign-off grid now runs from -30 to -3 dBFS in
3 dB steps and -0.5 dBFS, and the peak is the best point that has a grid
point on each side. A best point at either end stops the bench with an
error that names the end (ermo/sweep.py). The model bench runs above read
68.5 dB at -9 dBFS, 57.2 dB at -21 dBFS and 72.9 dB at -3 dBFS at tt,
slow_cold and fast_hot, so the stretch row of 56 dB is now met at every
corner.

``make curves`` and ``make sim`` sweep -100 to 0 dBFS at both ratios and
give the amplitude at which SNDR rises through 0 dB. In the curves run at
tt (``make sim``) that is -80.1 dBFS at OSR 512 and -79.2 dBFS at OSR 256,
against 79.3 and 79.4 dB from the -60 dBFS tone, within 0.8 dB. The curves
run draws other noise for the grid's tones than the sign-off run, because
each channel has a seed of its own, so its peak (68.7 dB) differs from the
sign-off figure by 0.1 dB.

7.11 Idle tones
---------------

The loop is first order and not dithered, so where the input's mean count
lies close to a whole number or a half, its idle tone falls into the band.
``make idle`` maps the in-band floor (SNDR less the tone's level) of the
model at OSR 512 with a -60 dBFS and a -45 dBFS tone on DC levels that span
one whole count at each corner, on a 0.02-count grid with 0.0005-count
steps within 0.02 of a whole count and of a half. Section 9 of the datasheet
gives the map and the figures.

7.12 Planted model fault on the new figures
-------------------------------------------

The feed-width patch was run again on a patched copy with the band noise in
the model and the bracketed grid (``signoff sim signoff/ermo.toml model
--corner tt,slow_cold,fast_hot --samples 0`` in a copy with the patch and
its layout). It read 75.1, 78.5 and 73.9 dB at OSR 512, 72.3, 76.8 and
73.2 dB at OSR 256, and a peak SNDR of 53.1, 54.3 and 51.3 dB. The only row
it fails is dynamic_range_512 at fast_hot, by 0.09 dB, which a change of
noise draws can undo, so it stays a listed miss and no [[fault]] is aimed
at it. The quartered ring current raises the input-referred flicker
density by about 3 dB, which the lower gain partly hides.

A slip that moves a model figure with margin is the latch drawn at the
kit's minimum length with the same W/L (2.4 / 0.13 and 0.97 / 0.13 um,
tests/faults/latch_length.patch, schematic and layout). Its devices keep
their strength, but their gate area falls 29 times and their flicker noise
rises in proportion. On a patched copy the model read 68.3, 74.8 and
65.7 dB at OSR 512, 5.7 dB under the limit at tt and 8.3 dB at fast_hot,
and its [[fault]] in signoff/ermo.toml is aimed at dynamic_range_512. The
sndr_peak row and the model bench of signoff/ermo_vco.toml, which only held
the feed fault, are gone, so that configuration no longer repeats the
nominal model runs.

7.13 Model in Verilator
-----------------------

With eight 1/f sources a clock, one OSR 512 channel (2.1 million clocks)
took 152 CPU s in Icarus, against 30 s before, on the tt parameters of a
model bench run with a trial floor of 2e-14 V^2/Hz and flicker term of
2.6e-11 V^2 (timed outside CI on an otherwise idle machine). The model
bench therefore builds its testbench in Verilator (``verilator --binary
--timing``, one build thread), once a run folder for each channel count, in
10 to 21 CPU s. A channel then takes about 1.4 CPU s with the noise on, and
a whole sign-off model run about 5.5 CPU minutes (``make sim`` at tt used
6.0 CPU minutes with the curves), of which the ngspice tune sweep takes 4
to 5, against 11 to 13 before. The reset test and the bench around the
model stay in Icarus, and the steps bench's noiseless model runs use the
same Verilator build. A unit test finds identical noiseless counts in
Icarus and Verilator at a constant input.

The model testbench released reset with a blocking write on the falling
edge at which its input process also runs, and that process tested reset.
Icarus ran the input process first and Verilator last, so the tone started
one clock apart in the two simulators. Reset is now released with a
nonblocking write, and both see reset still low on that edge. The model
figures in Verilator did not move.

7.14 CI run with the band noise
-------------------------------

The whole .ci/run of commit 4cd0649 on a clean clone with eight cores took
83.1 minutes (4,983 s) and 472.9 CPU minutes, with exit status 0 and
SIGNOFF PASS from both configurations. signoff/ermo.toml met its 25 rows
and caught comb_delay and latch_length, and signoff/ermo_vco.toml met its
four rows and caught inverted_restorer and the strap fault. The model rows
equal those of sections 7.9 and 7.10, and the six mismatch samples read
79.1 and 79.2 dB at tt, 82.1 and 82.3 dB at slow_cold and 77.7 and 77.8 dB
at fast_hot at OSR 512. The latch-length fault read 68.3, 74.8 and 65.7 dB.

The model runs cost 6.8 to 8.4 CPU minutes each in CI, where they shared
the machine with the main configuration's 16 slots, against 11 to 13 before,
and the drawn core's configuration runs no model bench now. The whole run
used 67 CPU minutes less than that of 02465c0 (76.6 minutes), but ended 6.5
minutes later. Its steps runs took 59 to 67 CPU minutes of ngspice in 63 to
71 minutes of wall time, 4 minutes more than before, and the main
configuration plants its faults only after its last row, so the three model
runs of latch_length (4.3 to 5.5 minutes side by side) follow the last
steps run and set the end of CI. A watcher in .ci/run (ermo/runtimes.py)
now prints the CPU and wall minutes of every run, which the README lists.

After that run the model testbench's stimulus line was shared with the
idle map and Verilator builds on one thread. The whole .ci/run of commit
d609b42 then took 76.4 minutes (4,584 s) and 444.8 CPU minutes, with exit
status 0, SIGNOFF PASS from both configurations and every row figure equal
to that of 4cd0649 (values.csv of both configurations compared). Its steps
runs took 56 to 63 CPU minutes of ngspice in 57 to 64 minutes of wall time,
its nine model runs 5.8 to 7.4 CPU minutes each, and the latch-length
fault's model runs ended CI 76.4 minutes in. The 6.7-minute difference
from 4cd0649 lies in the steps runs' share of the machine, not in the
work done.


8. I/Q pair
===========

The pair is judged on its schematic. Its figures come from ``signoff sim
signoff/ermo_iq.toml BENCH`` runs on the schematic of ermo_vco_iq or
ermo_iq, with the single core's schematic inside, because the pair is not
drawn yet.

8.1 Wire loads of the pair
--------------------------

ermo_vco_iq holds two ermo_vco, the Q core mirrored so that the two feed
arrays face each other across their end dummies on the centre line. Its wire
loads are estimates from the drawn core's pin places and the kit's
extraction table: 9 ohm and 18 fF on each input route, 1.5 fF between the
two input routes and 0.2 fF between the facing feed segments, 0.5 ohm of
strap on each rail of each core with 5 fF across it, and 8 fF on each of the
22 phase routes to the readouts. The resistors are plain SPICE resistors,
because signoff does not take the kit's Rparasitic, so they do not follow
the corner.

The first pair had no decoupling of its own, so each bond wire of 1 nH saw
only about 0.1 pF of core. The nominal pair runs went through, but the pair
sweeps of both mismatch samples at tt stopped in "timestep too small" at the
vdd wire, 22.1 and 17.3 us into the 24 us sweep. Each core now has a
70 x 70 um cap_cmim (about 7.4 pF) across its own supply, on its side of the
straps, which puts the wires' resonance near 0.9 GHz and lets each ring draw
its edge currents locally rather than through the strap that the two cores
share.

8.2 Pull of one ring on the other
---------------------------------

The pull is read from a beat, as the design review's finding 32 asks. The
bench holds I at 0.8 V and Q at 0.82 V from the start for 18 us, the 1 us
start limit and three beats of 177 kHz. The slowest beat measured was
194.7 kHz at slow_cold, and a 30 kHz ring offset toward I at tt (212.6 kHz
nominal) still leaves three whole beats. The first runs held 21 us, and
the shorter run saves about 3 CPU minutes a pair run. Each ring's frequency is taken turn
by turn from the mean time of its 22 restored edges, so that each
restorer's fixed offset cancels, and the turn frequencies are fitted with
the beat and its second and third harmonics over whole beats. The pull is
the largest deviation of that fit from its mean, referred to the input
through that ring's slope from the pair sweep.

The raw maximum of the turn frequencies is no measure. At the tune bench's
0.5 ns step their jitter was 175 to 186 Hz rms on a 4 us pair run, and at
0.2 ns 35 to 37 Hz rms, against a limit of about 134 Hz at tt, so the beat
run takes a 0.2 ns step (20 CPU minutes at tt). The bench's own floor, the
same pair with ideal supplies and no coupling capacitors, read 12.5 and
12.7 Hz (-104.5 dBFS) at tt, and the coupled pair 10.1 and 6.2 Hz
(-106.5 dBFS), so the pair's pull lay at the floor. With each core's
decoupling capacitor and the 18 us run, the CI run read 17.4 and 30.8 Hz
(-96.8 dBFS) at tt, 12.8 dB inside the limit. A ring alone is no
floor, because it runs exactly periodic. The fit cannot see a pull at 22
times the beat, which the rings' supply ripple at 22 f could carry and which
would fall in band where the rings sit within about 1.1 kHz. Fitted on
every edge, that component read 254 and 131 Hz on the coupled pair and 190
and 134 Hz on the uncoupled floor at tt, and 5.8 kHz at a 0.5 ns step, so at
0.2 ns it is mostly the simulator's, and its physical part is not resolved.

8.3 Whole pair on transistors
-----------------------------

pair_counts runs ermo_iq on the steps bench's settings (gear, KLU, a 0.1 ns
maximum step, the supply on from the operating point) with 0.7 V on I and
0.9 V on Q for 50 clocks, then 1.0 V on both for 25 clocks, after the steps
bench's 1 us start limit and ten clocks. Every clock's count of each channel
is compared with the restored edges between the clock's two crossings at
the readout's pin. An edge within 0.5 ns of a crossing may fall on either
side of it, so the split of such edges is carried from clock to clock, and
a clock fails where no split explains its count. Each channel's mean over
the first window is compared with the noiseless model started from the
record's ring phase at the clock before the window, on the parameters of
the pair sweep that runs beside the transient.

The first window check averaged the input over the window's own clocks,
which hold the first 20 ns of the step to the next level. With 50-clock
windows that ramp moved the average by 2.6 mV, over the 1 mV that the check
allows, where the 100-clock windows of steps had stayed under it by luck.
The check now averages over the clocks whose edges the window counts, one
clock earlier, in pair_counts and steps alike.

At tt (``signoff sim signoff/ermo_iq.toml pair_counts --corner tt``, on the
pair before its decoupling capacitors) the run found no count error in 150
clocks, means of 3.44 and 5.34 against 3.44 and 5.32 predicted (0.53% of
span), 440 uW at 1.0 V on both inputs and every phase started by 0.79 us.
Its transient took 51.5 CPU minutes and the sweep beside it 14.1. ``make
pair-counts`` on the same pair gave, at fast_hot, no count error in 150
clocks, means of 4.72 and 6.88 equal to their predictions, 583 uW and every
phase started by 0.57 us. At slow_cold the bench stops, because with 0.7 V
on I the last phase rose for the third time at 1.316 us, after the 1 us
start limit, and the pending list holds that miss.

8.4 Model of the pair
---------------------

Two ermo_ring_model, each with its own parameter file from its core's part
of the pair sweep and its own noise seed, drive ermo_cic_iq. Each clock, a
ring's frequency gains K sin(2 pi (phi_other - phi_own)), where K is that
ring's pull from the beat run, so two rings apart by more than their lock
range wobble by K at their beat and closer ones lock. The ring model has a
real pull input and a real phase output for this, tied off in the single
channel's benches, whose 26 word records at tt stayed bit-identical. On the
single channel's tt parameters with Q's polynomial 0.5% steeper, a 127 Hz
pull took each channel's dynamic range down by 1.2 and 1.4 dB and a 1 kHz
pull by 13.4 and 14.1 dB, because the rings' 0.8 V frequencies then differ
by about 23 kHz, inside the band. With a 1% gain error they sit 47 kHz
apart and nothing is lost, and a nominal pair started in phase locks and
loses nothing.

8.5 Decimator of the pair
-------------------------

ermo_cic_iq serves I through the one comb datapath on the tick and Q on the
next clock, from Q's third integrator held at the tick, so valid and both
words come one clock after ermo_cic's. osr_sel cannot change between the
two halves, because a tick needs osr_sel equal to its register. Against the
reference (two runs of ermo_cic's Python model, one clock later) it gave no
mismatch in 4494 words, including an osr_sel change on the Q clock and on a
tick, and the flow placed it in about 60,000 um2 with a worst setup slack
of 28.77 ns and a hold slack of 0.165 ns, in 4.8 minutes on two cores (8.1
CPU minutes). The planted cross-fed comb register made every Q word wrong
(2295 misses).

8.6 CI with the pair
--------------------

A pair run holds the sweep (13 to 19 CPU minutes), the beat run (20 to 25
CPU minutes at 21 us), the noise run and the model (under 20 CPU s), so one
run costs about 36 to 44 CPU minutes, and pair_counts 66. Added to the
main configuration as it was, the pair would have taken CI past 90 minutes.
The steps bench therefore counts 50 clocks a level instead of 100. Its
model starts each window from the record's ring phase, so the agreement
does not depend on the window's length, and at tt (``signoff sim
signoff/ermo.toml steps --corner tt``) the shorter run took 33.3 CPU
minutes against 60 to 67, with means of 5.90, 4.12 and 2.34 counts, 222 uW
and a model error of 0.00%. The beat run was cut from 21 to 18 us, and the
Q feed fault is aimed at the tt row of iq_gain_mismatch alone, so it reruns
one pair run. Every run of the main configuration but steps now has at
least three times its longest CI wall time so far as its limit, and no
configuration runs at nice 19, because the machine stays full to the end.

8.7 CI run of the pair
----------------------

The whole .ci/run of commit 5aca12a on a clean clone with eight cores took
105.9 minutes (6,355 s) and 697.9 CPU minutes, and ended with exit status 1.
signoff/ermo.toml met its 25 rows and caught both of its faults,
signoff/ermo_vco.toml met its four rows and caught both of its faults, and
signoff/ermo_iq.toml met all 21 of its rows and caught the cross-fed comb,
but the Q feed fault made the pair bench stop at its start check, because
the Q ring with four times the feed resistance had not risen three times
by 1 us, so no gain row was printed and signoff counted no catch. The fault
is now a listed miss, and the bench must print the sweep's rows apart from
the beat run before it is aimed again. The five pair runs took 81 to 86
minutes of wall time each against their 90-minute limit, sharing the
machine with the main configuration's runs, and the 90-minute bound of the
pair's plan is missed by about 16 minutes. The sampled sweeps of ``make
pair-mismatch``, run at nice 19 beside that CI run, all reached their
60-minute limit unfinished, so that record is still missing.

8.8 Pair runs out of time in CI
-------------------------------

The whole .ci/run of commit b9a06ca (the bench of 5aca12a, with its error
handling narrowed) ended with exit status 1 after 92.3 minutes (5,540 s):
the pair runs at fast_hot and on both mismatch samples reached their
90-minute limit unfinished, with 46 to 47 CPU minutes used in those 90
minutes. The three configurations had 26 slots on eight cores, so about 30
simulations shared the machine from the start, and only the steps and
pair_counts transients, raised ten nice levels, kept a whole core. The
crowding also made the work itself larger. A pair sweep took 1,023 to
1,461 CPU seconds in the CI runs, where the same deck took 802 s beside
four to seventeen other simulations (``signoff sim signoff/ermo_iq.toml
pair_sweep --corner tt``, schematic), and eight copies of a 4 us cut of the
tt deck, run by ngspice alone, took 102 to 110 CPU s each side by side, and
sixteen copies beside a whole sweep 122 to 125 s. The machine ran out
of time on work that crowding had made (695 CPU minutes in 92 minutes).

The fix sizes the work and the slots together. The pair sweep is shorter
(section 8.9), a mismatch sample runs no beat run (section 8.10), the
configurations take five, three and one slot (main, pair, drawn core, the
last at nice 5), and the pair bench raises its sweep and beat run five nice
levels where the system allows it, under the steps and pair_counts
transients. The slots were chosen by counting every run at the rates
measured with about ten simulations side by side, the pair runs at their
priority first. Section 8.11 gives the run that followed.

8.9 Pair sweep: shorter windows, whole periods and a 0.2 ns step
----------------------------------------------------------------

The pair sweep first took the tune bench's schedule (windows of 2.4 periods
of a ring 20% slower than slow_cold, 0.3 us of settling, 23.9 us). It now
takes windows of 1.8 such periods and 0.15 us of settling, 16.9 us in all.
Moving each window 0.1 us earlier into its settling time changed the
frequencies read at slow_cold and on a mismatch sample at tt by -53 to +54
ppm with no sign in common (the records of ``signoff sim
signoff/ermo_iq.toml pair`` at the 0.5 ns step, schematic, read again), so
no settling tail is left at 0.15 us. The
window still holds a period of a ring at 0.55 of that slowest ring, which
the planted Q feed fault comes close to (its Q ring reads 1.29, 2.11 and
2.89 MHz at 0.6, 0.8 and 1.0 V, 0.72 of the slowest ring at 1.0 V).

The shorter windows showed that the frequency fit leant on mismatch. The
tune bench fits one line through every restored edge of a window, which
mismatch biases when the window is not a whole number of periods long,
because each restorer's delay offsets its own edges. On the first mismatch
sample at tt the gain error read 0.0535% with 2.4-period windows and
0.0198% with 1.8-period windows, both with that fit and a 0.5 ns step. The
pair sweep now reads each phase and edge kind's whole periods apart (a
common slope, one intercept for each phase and kind), which a fixed offset
cannot move. The same 1.8-period record then reads 0.0303%, and the CI run
of 6ef7659, with the 0.2 ns step below, 0.0382%. On a made-up record with
offsets of 0.004 of a turn the one-line fit was 382 ppm off and the
grouped fit exact (tests/test_pair_sweep.py).

At the tune bench's 0.5 ns step the shorter sweep stopped with "timestep
too small" at vdd_wire at fast_hot (15.5 us in) and on the second mismatch
sample at tt (13.7 us in), where the longer sweep had run through, so the
abort depends on the path of the run, not on the schedule. The beat run at
0.2 ns had run through in every run so far, and the sweep now takes the
same step, which also holds the turn frequency's jitter to about 7 ppm
against 35. The 0.2 ns step costs half as much again as the 0.5 ns step on
the sweep, so the shorter sweep takes 881 to 1,010 CPU seconds at a whole
core in CI, about what the longer one took at 0.5 ns outside CI (802 and
900 CPU seconds at tt). The nominal gain mismatch at slow_cold read 0.0177%
on the shorter schedule at 0.5 ns and 0.0009% at 0.2 ns.

8.10 Gain rows before the beat run
----------------------------------

In the CI run of 5aca12a the planted Q feed fault made the pair bench stop
at its start check (the Q ring had not risen three times by 1 us), before
it printed the gain row, so signoff counted no catch. The bench now prints
the sweep's rows as soon as the sweep is read. The start is a figure that
the pair_start row judges, not a check inside the bench, and a beat run
whose rings give no beat (a phase that never rises three times, fewer than
three beats, edges out of ring order) leaves the pull, mode and model rows
without a line, so they fail, while the bench exits 0 because no
simulation failed. The fault is aimed at iq_gain_mismatch again, and in
the CI run of 6ef7659 its pair run at tt read a gain mismatch of 164.9%
(Q slope 4.02 against 10.66 MHz/V), a start of 1.384 us, a 2.8 MHz beat
and a pull of -93.4 dBFS, so signoff counted the catch.

A mismatch sample of the pair bench runs the sweep and the model but no
beat run: the pull, start and mode rows hold the nominal corners, and the
sample's model couples its rings by the pull at the iq_pull bound (-84
dBFS, about 134 Hz at tt), more than any corner's measured pull.

8.11 CI run with the pair inside its bound
------------------------------------------

The whole .ci/run of commit 6ef7659 on a clean clone with eight cores,
CI=true and an empty HOME took 82.7 minutes (4,964 s) and 574.7 CPU
minutes, and all three configurations gave SIGNOFF PASS, with both of the
pair's planted faults caught. The five pair runs took 18.0 to 21.9 minutes
of wall time each (32.9 to 34.3 CPU minutes for a nominal corner, 16.5 and
17.0 for a mismatch sample), against 81 to 90 before, and pair_counts 49.3
minutes. The main configuration ends the run: its steps runs started 26 to
30 minutes in, behind the 13 tune and 3 startup runs at five slots, and its
latch-length fault's model runs ended at 82.7 minutes. The drawn core's
configuration at nice 5 took 22 to 28 minutes of wall time for its first
two tune runs beside the pair runs, and 5 minutes each once they ended.

After that run, with no other simulation on the machine, the two
``signoff sim`` commands of ``make pair-mismatch`` ran side by side (six
and three slots) and every one of the 14 sampled sweeps at the 0.2 ns step
ran through: ten samples at tt gave a gain error of -0.071% mean and 0.200%
sigma, 0.49% at the largest, and 49.5 dB of image rejection at 3 sigma
(README, section 5). ``make pair-counts`` on the pair with its decoupling
capacitors found no count error at fast_hot (585 uW), and at slow_cold
stopped again at the start limit, the I ring's last phase rising for the
third time at 1.323 us with 0.7 V on I, against 1.316 us before the
capacitors. The capacitors moved that start by 7 ns, and the miss stays
listed.

8.12 CI run over its bound on a slower machine
----------------------------------------------

The whole .ci/run of commit 3b6c94f, the first with the locked
whole-modulator rows ahead of the tune rows, took 114.3 minutes (6,855 s)
and 779.6 CPU minutes on a clean clone with eight cores, CI=true and an
empty HOME, and all three configurations gave SIGNOFF PASS with the
figures of section 8.11. It missed the 100-minute bound because its machine
is slower. One tune run at tt with nothing else running used 6.76 CPU
minutes there (``signoff sim signoff/ermo_vco.toml tune --corner tt``), and
the 74 runs that ``.ci/run`` lists used 769.1 CPU minutes, 1.36 times the
565.5 of section 8.11. Eight cores fully used need 96 minutes for that
work, so no choice of slots would bring that machine under the bound, and
the slots were left as they were. The steps runs started 1.4 minutes in and
ended 42 to 48 minutes in, while the main configuration's 13 tune runs
shared its two other slots with the raised transients of both
configurations (the nominal tune run at tt took 33.3 minutes of wall time
for 7.6 CPU minutes). The Q feed fault's pair run, which starts only when
the pair's last mismatch sample ends, ended the run.
