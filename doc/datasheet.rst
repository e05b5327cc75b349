.. ============================================================================
.. datasheet.rst  ERMO converter datasheet
.. ============================================================================

==============================================
ERMO VCO-based delta-sigma ADC, IHP SG13G2
==============================================

1. Description
==============

ERMO is a single-ended, first-order delta-sigma ADC built around a ring
oscillator, for the I or Q baseband of a narrowband low-IF receiver. The
input (0.6 to 1.0 V) feeds the top rail of an 11-stage ring of
cross-coupled delay cells through one rppd resistor, and a matched rppd
resistor returns the bottom rail to ground. The resistors set the ring
current, so the ring frequency follows the input nearly linearly without a
pseudo-differential path. A level restorer per stage lifts each floating
phase to full rail, two kit flip-flops and an XOR per phase detect a
transition in each 40 ns clock period, and a kit-cell adder sums the 11
bits into a 4-bit count, whose mean is 22 f / fs. A third-order CIC
decimates the count by 512 (24.4 kHz band) or by 256 (48.8 kHz band), as
set by osr_sel.

The feed, the ring and the restorers (ermo_vco) are drawn in Magic from
the kit's device generators. The readout and adder are kit standard cells,
simulated from their SPICE netlists, and ermo_cic is synthesisable
SystemVerilog taken through the kit's stock OpenROAD flow.

::

   vin --Rtop--+ top                        vdd              clk, rst_n         clk, rst_n, osr_sel
               |                             |                    |                     |
         ermo_ring (11 cells) --p/n x11--> ermo_restorer x11 --ph[10:0]--> ermo_readout --d[10:0]--> ermo_adder --y[3:0]--> ermo_cic --> data[31:0], valid
               |
   vss --Rbot--+ bot           (ermo_feed + ermo_ring + 11 ermo_restorer = ermo_vco, the drawn core)

2. Pins
=======

The pins of the modulator (ermo_modulator) and of the decimator (ermo_cic)
are listed below. y[3:0] of the modulator drives count[3:0] of the
decimator.

============ ============= ========= =====================================================
Pin          Type          Direction Limits and notes
============ ============= ========= =====================================================
vin          analog        in        0.6 to 1.0 V, from a 100 ohm source (section 2.1)
vdd          supply        in        1.08 to 1.32 V
vss          ground        in        0 V
clk          digital       in        25 MHz, shared by the readout and the decimator
rst_n        digital       in        active low, asynchronous
osr_sel      digital       in        low: decimate by 512, high: by 256
y[3:0]       digital       out       count of the edges in one clock, 0 to 11
data[31:0]   digital       out       unsigned word, bit 31 always 0 (section 5)
valid        digital       out       high for one clock with each new word
============ ============= ========= =====================================================

2.1 Input current
-----------------

The ring draws its current from vin, so the input loads its driver. The
table below gives the mean input current and the input resistance (vin over
that current) at both ends of the range, from the tune bench on the
extracted core (``signoff sim signoff/ermo.toml tune --corner CORNER
--samples 0``), whose post-processing reads the current from the drop
across the 100 ohm source (input_current_0v6_ua and input_current_1v0_ua).
The schematic reads the same to within 0.2 uA. Across the
range the incremental resistance is about 5 kOhm at tt, so a 100 ohm
source costs about 2% of gain, and the rows below include that source.

=========== =============== ============== =============== ==============
Corner      Current, 0.6 V  Resistance     Current, 1.0 V  Resistance
=========== =============== ============== =============== ==============
tt          36.9 uA         16.3 kOhm      116.5 uA        8.6 kOhm
slow_cold   22.7 uA         26.4 kOhm      95.6 uA         10.5 kOhm
fast_hot    59.0 uA         10.2 kOhm      146.0 uA        6.9 kOhm
=========== =============== ============== =============== ==============

3. Operating conditions
=======================

Figures are given at the three corners below, with a 25 MHz clock and the
input driven through 100 ohm. The default operating point is tt with 1.0 V
input.

=========== ======= ======== ======= ===================
Corner      Process Supply   Temp.   Passives
=========== ======= ======== ======= ===================
tt          tt      1.2 V    27 C    typical
slow_cold   ss      1.08 V   -40 C   wcs
fast_hot    ff      1.32 V   85 C    bcs
=========== ======= ======== ======= ===================

4. Performance
==============

The table below gives every row of the specification at every corner. The
source column says whether a figure comes from the real-number model, the
schematic or the extracted core (ermo_vco drawn and extracted with
capacitance only, the readout and adder from their schematics). The runs
are named under the table. Offset and gain are untrimmed.

======================================== =========== =========== =========== ================ =========
Row                                      tt          slow_cold   fast_hot    Limit            Source
======================================== =========== =========== =========== ================ =========
Tuning nonlinearity (% of span)          0.136       0.356       0.063       at most 0.5      extracted
Tuning nonlinearity, 10 mismatch samples 0.109-0.139 0.362-0.384             at most 0.5      extracted
Ring frequency at 1.0 V (MHz)            6.71        5.19        8.66        at most 12.5     extracted
Mean count at 1.0 V                      5.90        4.58        7.60                         extracted
Mean count at 0.8 V                      4.12        3.00        5.54                         extracted
Mean count at 0.6 V                      2.34        1.38        3.44                         extracted
Count span, whole modulator              3.56        3.20        4.16        3.0 (tt), 2.0    extracted
Power at 1.0 V input (uW)                222                                 at most 360 (tt) extracted
Model against transistors (% of span)    0.00        0.00        0.48        at most 1.0      model
DR, OSR 512, 2 mismatch samples (dB)     79.1, 79.2  82.1, 82.3  77.7, 77.8  at least 74      model
Peak SNDR, OSR 512 (dB)                  68.5        57.2        72.9        at least 48      model
Amplitude of the peak (dBFS)             -9          -21         -3                           model
Dynamic range, OSR 512 (dB)              79.3        82.4        77.8        at least 74      model
Dynamic range, OSR 256 (dB)              79.4        80.1        77.7        at least 64      model
Offset, count at 0.8 V, untrimmed        4.12        2.99        5.54                         model
Gain (counts per volt), untrimmed        8.88        7.96        10.42                        model
Frequency noise S_f (Hz^2/Hz), estimate  0.055       0.036       0.146                        estimate
Input noise at 1 kHz (nV/rtHz), estimate 162         107         190                          estimate
Start-up time at 0.6 V (us)              1.18        1.64        1.12        at most 10       extracted
Decimator words against the reference    0 of 2242                           0                logic
Unknown output bits after reset          0                                   0                logic
Failures of the bench around the model   0                                   0                logic
Worst setup slack (ns)                   29.54                               at least 0       flow
Worst hold slack (ns)                    0.17                                at least 0       flow
Router violations                        0                                   0                flow
======================================== =========== =========== =========== ================ =========

The transistor rows come from the whole ``.ci/run`` of commit 8ef4dae
(``signoff run signoff/ermo.toml``, extracted core), but the whole
modulator's counts, span, power and model agreement come from that of
commit 5aca12a, whose steps windows count 50 clocks a level, and read the
same in those of 6ef7659 and 3b6c94f. The tune mismatch range at slow_cold
comes from ``signoff sim signoff/ermo.toml tune --corner slow_cold`` with
10 samples, run once outside CI. The model rows come from the model
bench (``signoff sim signoff/ermo.toml model --corner CORNER --samples 0``
at commit a8c71a0) and equal those of the whole ``.ci/run`` recorded in the
README, which also gives the mismatch samples and the model's agreement
with the transistors. The tune bench, whose deck the model bench sweeps
too, integrates with gear at a 0.5 ns maximum step. Trapezoidal
integration of the same deck reads a more bowed curve at fast_hot and a
straighter one at tt (design notes, section 5.4), so the tuning
nonlinearity at tt and fast_hot, with the tt mismatch range, is
approximate, and the fast_hot peak SNDR and its amplitude, which the model
takes from that curve, are optimistic. The decimator rows come from
``signoff sim signoff/ermo.toml cic``, ``reset``, ``logic`` and ``flow``.
The stretch rows (peak SNDR of 56 dB at OSR 512 and dynamic range of
70 dB at OSR 256) are met at every corner.

Peak SNDR is the best point of a grid from -30 to -3 dBFS in 3 dB steps and
-0.5 dBFS (full scale is a 0.2 V peak sine about 0.8 V) on a prime bin near
11 kHz, and the best point must have a grid point on each side. Dynamic
range is 60 dB plus the SNDR of a -60 dBFS tone on a 0.8 V level. Both use a
4096-point Blackman-Harris FFT of the decimated words after the first
eight, with the record mean removed and every bin divided by the CIC's
response at its frequency. Bins 0 to 3 and the tone's bins plus and minus 3
are left out. The locked dynamic range rows are read at 0.8 V alone. Other
DC levels can place the idle tone in band (section 9).

4.1 Noise
---------

The model carries three noise terms, each an estimate from .noise, because
ngspice has no periodic noise analysis. The first is a white frequency
noise S_f = 2 f^3 sigma_T^2 from .noise of one delay cell held at its
crossing (0.8 V input, biased through the rppd feed), with the period
jitter sigma_T^2 as 22 times the edge jitter, the output noise over the
ring's slew at the crossing. The others are the rails' low-frequency noise,
from an input-referred .noise of the rail voltage of the same network from
1 Hz to 100 kHz, fitted as a white floor plus a 1/f term and added to the
model's input. The table below gives them from the model bench runs named
above. The in-band rms runs from the first bin that the SNDR counts to the
band edge.

=============================================== =========== =========== ===========
Figure, input-referred estimate                 tt          slow_cold   fast_hot
=============================================== =========== =========== ===========
Density at 10 Hz (uV/rtHz)                      1.61        1.06        1.89
Density at 1 kHz (nV/rtHz)                      162         107         190
White floor (nV/rtHz)                           15.7        12.9        16.9
In band, OSR 512, 47.7 Hz to 24.4 kHz (uV rms)  12.9        8.6         15.2
In band, OSR 256, 95.4 Hz to 48.8 kHz (uV rms)  13.2        8.8         15.4
=============================================== =========== =========== ===========

The 1/f term holds the whole band, and most of it comes from the latch and
skip PMOS of the delay cells. The table below gives the dynamic range with
and without the 1/f term, from the same runs and the same noise draws.

================================ =========== =========== ===========
Dynamic range (dB)               tt          slow_cold   fast_hot
================================ =========== =========== ===========
OSR 512, with the 1/f term       79.3        82.4        77.8
OSR 512, without it              89.4        89.5        86.9
OSR 256, with the 1/f term       79.4        80.1        77.7
OSR 256, without it              85.3        82.1        82.8
================================ =========== =========== ===========

5. Decimator
============

ermo_cic registers the count, integrates it three times at 25 MHz and takes
three combs of delay 1 at the output rate. The count and every register are
unsigned and 31 bits wide with modular wrap, and data is zero-extended to
32 bits, so a steady count n gives n x 2^27 at both ratios (1476395008 for
11). The register list below sets the word format.

============= ===================================================================
Register      Behaviour
============= ===================================================================
data[30:0]    comb output, shifted left by three at OSR 256, held between words
data[31]      0
valid         high for one clock with each word
============= ===================================================================

After reset, and after any change of osr_sel, the decimation counter
restarts and valid stays low for the first three words. The clock on which
osr_sel changes counts as the first clock of the new word, so the first
valid word comes 4R - 1 clocks after reset or after the change (R = 512 or
256).

The flow bench takes ermo_cic through the kit's stock OpenROAD flow at
40 ns, with 8 ns input and output delays, a derate of 0.95 and 1.05 in the
constraints, both the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries, a hold margin of 0.1 ns and 35% core utilisation. It placed 2211
cells, 156 of them hold buffers, and its run took 4.7 minutes on two cores.

6. Curves
=========

The tuning curve and its residual from the best-fit line at the three
corners are shown below, schematic on the left and extracted core on the
right, from ``signoff sim signoff/ermo.toml tune --corner CORNER --samples 0``
with and without --schematic (``make curves``).

.. image:: tuning.png

The extracted residuals at tt and fast_hot show the bench's gear
integration (section 4) as much as the curve.

The SNDR against input amplitude from -100 to 0 dBFS at both ratios, and
one spectrum at each ratio (-0.5 dBFS tone), come from the model at tt
(``ERMO_CURVES=1 signoff sim signoff/ermo.toml model --corner tt --samples
0``, ``make curves``). SNDR rises through 0 dB at -80.1 dBFS at OSR 512 and
-79.2 dBFS at OSR 256, against a dynamic range of 79.3 and 79.4 dB from the
-60 dBFS tone of the same run, so the two readings agree within 0.8 dB.
The curves run gives each tone a noise seed of its own, so its peak
(68.7 dB) differs from the sign-off grid's by 0.1 dB.

.. image:: sndr.png

.. image:: spectrum_512.png

.. image:: spectrum_256.png

7. Layout
=========

ermo_vco is drawn by ``layout/ermo_vco.tcl`` from the kit's Magic device
generators and covers 79,870 um2 (about 435 x 183 um). The eleven delay
cells sit in one row between two dummy cells, Rtop and Rbot are
interdigitated 2 x 3.2 um rppd segments with end dummies, and the restorers
form a second row under their stages with phase wires of equal length. It
has no DRC violation in the kit's KLayout deck, and LVS matches 285 devices
and 14 ports. Extraction is capacitance only, so the gate resistance of the
100 um single-finger ring devices is not modelled.

.. image:: ermo_vco_layout.png

8. Departures
=============

Each delay cell has two skip inverters, driven from the stage two places
back, beside the two main and two auxiliary inverters that the
specification names. No latch width in 52 recorded sizing attempts left the
fundamental mode the only stable one without them (ERMO design notes,
section 2.5). With them every seeded three- and five-wave start falls back
to the fundamental mode at every corner and crossing.

Under mismatch at slow_cold the restorer delay spreads from 6.94 to 9.76 ns
and the restored duty cycle from 49.2 to 51.8% (tune with 10 samples on the
extracted core, run once outside CI). A fixed delay per phase is a static
phase offset, which the model carries as its edge offsets.

The model-against-transistors row is read on 50-clock windows, where the
specification averages 100 clocks a level. One edge in a 50-clock mean is
0.02 counts, 0.48% of the fast_hot span, and fast_hot reads 0.48%, so that
corner's figure is one edge. The 50-clock windows were chosen to make room
in CI for the I/Q pair.

9. Idle tones
=============

The loop is first order and not dithered, so its in-band floor depends on
where the input's mean count falls between two whole counts. Where the
fraction lies close to 0 or one half, the idle tone of the quantizer moves
into the band and the floor falls. The locked dynamic range rows are read
at 0.8 V alone, which puts the mean count at 4.12, 2.99 and 5.54 at tt,
slow_cold and fast_hot. The map below gives the in-band floor (SNDR less
the tone's level) of the model at OSR 512 with a -60 dBFS and a -45 dBFS
tone, on DC levels that span one whole count around 0.8 V at each corner
(``make idle``, the model bench and ``python3 -m ermo.idle`` at each
corner). The table below gives its worst floor and the width of the zones
under 74 dB.

=========== =========== =================== ============ =================== ============
Corner      Tone        Worst floor         At count     Zones under 74 dB   At DC level
            (dBFS)      (dB)                fraction     (counts in all)     (V)
=========== =========== =================== ============ =================== ============
tt          -60         65.5                0.9995       0.0065              0.786
tt          -45         69.7                0.9905       0.0185              0.785
slow_cold   -60         62.7                0.0000       0.0065              0.801
slow_cold   -45         68.4                0.0070       0.0185              0.802
fast_hot    -60         66.8                0.0005       0.0065              0.845
fast_hot    -45         71.4                0.0115       0.0110              0.846
=========== =========== =================== ============ =================== ============

The zones lie within about 0.01 counts of a whole count, and near one half
the floor only touches 74 dB. At slow_cold the 0.8 V level itself sits at a
count fraction of 0.992, inside the -45 dBFS zone, where the floor reads
70.0 dB, while the -60 dBFS tone of the dynamic range row reads 82.9 dB
there. The map comes from ``make idle`` at commit a8c71a0, 412 model
channels of 4104 words a corner, about 11 CPU minutes a corner with the
model bench's own sweep. A DC level that stays in such a zone over
temperature meets a floor several dB under the dynamic range rows, and a
dither that breaks the idle tone is a design change for a later mode.

.. image:: idle.png


10. I/Q pair
============

The pair is two ERMO channels, I and Q, on one supply and one clock, with
one decimator (ermo_cic_iq) that serves both. The Q core of ermo_vco_iq is
the mirror image of the I core, so the two feed arrays sit side by side on
the centre line, and each core carries its own 7.4 pF MIM decoupling
capacitor. The pair is not drawn yet. Every figure of this section comes
from its schematic, with the single core's schematic inside, and the drawn
pair will be judged again on its extraction.

The pins of the pair are listed below. y_i[3:0] and y_q[3:0] of ermo_iq
drive count_i[3:0] and count_q[3:0] of ermo_cic_iq.

============ ============= ========= =====================================================
Pin          Type          Direction Limits and notes
============ ============= ========= =====================================================
vin_i, vin_q analog        in        0.6 to 1.0 V, each from its own 100 ohm source
vdd          supply        in        1.08 to 1.32 V, through a bond wire (1 ohm, 1 nH)
vss          ground        in        0 V, through a bond wire (1 ohm, 1 nH)
clk          digital       in        25 MHz, shared by both readouts and the decimator
rst_n        digital       in        active low, asynchronous
osr_sel      digital       in        low: decimate by 512, high: by 256, both channels
data_i[31:0] digital       out       I word, as data of ermo_cic (section 5)
data_q[31:0] digital       out       Q word of the same instant
valid        digital       out       high for one clock with each pair of words
============ ============= ========= =====================================================

ermo_cic_iq serves I through its comb datapath on the tick and Q on the
next clock, so valid rises one clock later than that of ermo_cic, and both
words change on the same edge. Each channel's words equal those of ermo_cic
on the same counts, and the reset and osr_sel rules of section 5 hold.

The table below gives the pair's rows at each corner, each from the run
named below it.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Bench
   * - Gain mismatch (%)
     - 0.0000
     - 0.0009
     - 0.0000
     - at most 1
     - pair
   * - Gain mismatch, 2 mismatch samples (%)
     - 0.0382, 0.2250
     -
     -
     - at most 1
     - pair
   * - Tuning slope I / Q (MHz/V)
     - 10.6586 / 10.6586
     - 9.7395 / 9.7394
     - 12.2802 / 12.2802
     -
     - pair
   * - Pull, input-referred (dBFS)
     - -96.8
     - -103.1
     - -106.8
     - at most -84
     - pair
   * - Pull I / Q (Hz)
     - 17.4 / 30.8
     - 13.6 / 11.3
     - 4.0 / 11.2
     -
     - pair
   * - Pair start (us)
     - 0.617
     - 0.959
     - 0.394
     - at most 1.0
     - pair
   * - Mode ratio I / Q
     - 0.9972 / 0.9973
     - 0.9972 / 0.9973
     - 0.9975 / 0.9976
     - 0.9 to 1.1
     - pair
   * - Image rejection, model (dB)
     - 106.4
     - 85.1
     - 104.0
     - at least 40
     - pair
   * - Image rejection, 2 mismatch samples, model (dB)
     - 74.4, 59.1
     -
     -
     - at least 40
     - pair
   * - Dynamic range I / Q at OSR 512, both at -60 dBFS, model (dB)
     - 79.4 / 80.2
     - 82.6 / 83.6
     - 77.8 / 78.7
     - at least 74
     - pair
   * - Count errors in 150 clocks
     - 0
     -
     -
     - 0
     - pair_counts
   * - Mean against the ring-phase prediction (% of span)
     - 0.00
     -
     -
     - at most 1.0
     - pair_counts
   * - Power, both channels at 1.0 V (uW)
     - 440
     -
     -
     - at most 720
     - pair_counts
   * - Decimator words differing from the reference
     - 0 of 4494
     -
     -
     - 0
     - cic_iq
   * - Unknown output bits after reset
     - 0
     -
     -
     - 0
     - reset_iq
   * - Setup / hold slack, slow and fast (ns)
     - 28.77 / 0.165
     -
     -
     - at least 0
     - flow_iq
   * - Router violations
     - 0
     -
     -
     - 0
     - flow_iq

Every pair row of the table comes from the CI run of commit 6ef7659
(README, section 1.1), on the pair's schematic. The image rejection and the
dynamic range come from the pair's model, whose two rings take their
parameters from the pair sweep of the same run and are coupled by the pull
that its beat run measured. A mismatch sample runs no beat run, and its
model couples the rings by the pull at the iq_pull bound (-84 dBFS, 134 Hz
at tt), more than any corner's measured pull. The pull is read as the
largest deviation of a
fit of each ring's turn-by-turn frequency at the beat and its second and
third harmonics, because the simulator's own jitter at the 0.2 ns step
(about 36 Hz rms) would dominate a raw maximum. The same pair with ideal
supplies and no coupling capacitors reads -104.5 dBFS at tt, the bench's
floor, and the pair itself read -106.5 dBFS before each core had its
decoupling capacitor and -96.8 dBFS with it. A pull at 22 times the beat,
which the supply ripple could carry, is not resolved by the bench. The
pair sweep reads each level's frequency from whole periods of every phase,
so that a restorer's fixed offset under mismatch does not move it.

The gain match over ten mismatch samples at tt and two at each extreme
comes from ``make pair-mismatch`` (its two ``signoff sim`` commands, run
side by side), each sample a pair sweep as in CI, on the pair's schematic.
The image rejection is 20 log10((2 + e) / e) for a gain error e and no
phase error, without the pull. Two samples give only a rough sigma at the
extremes.

=========== ======= ============ ========== ========== =============== =============== ==============
Corner      Samples Mean gain    Sigma (%)  Largest    abs(mean) +     Image rejection At the largest
                    error (%)               (%)        3 sigma (%)     at 3 sigma (dB) (dB)
=========== ======= ============ ========== ========== =============== =============== ==============
tt          10      -0.0708      0.2002     -0.4915    0.6715          49.5            52.2
slow_cold   2       +0.0863      0.1615     +0.2004    0.5706          50.9            60.0
fast_hot    2       +0.0843      0.2082     +0.2315    0.7089          49.0            58.7
=========== ======= ============ ========== ========== =============== =============== ==============

At the 3-sigma gain error of the ten samples at tt the image lies 49.5 dB
under the tone, 9.5 dB inside the image_rejection limit of 40 dB, and the
largest error of the 14 samples, 0.49%, is half the 1% limit.

The whole pair at slow_cold and fast_hot comes from ``make pair-counts``
on the pair with its decoupling capacitors. At fast_hot it found no count
error in 150 clocks, means equal to their predictions, a start at
0.570 us and 585 uW at 1.0 V on both inputs. At slow_cold, with 0.7 V on
I, the I ring's last phase rose for the third time at 1.323 us (1.316 us
before the capacitors), after the 1 us start limit of the bench, so the
run stopped, and the pending list holds that miss. The pair's start at 0.8 V and 0.82 V, the pair_start row,
reads 0.959 us at slow_cold, 41 ns inside the limit.
