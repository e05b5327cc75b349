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
Mean count at 1.0 V                      5.90        4.57        7.61                         extracted
Mean count at 0.8 V                      4.12        3.00        5.54                         extracted
Mean count at 0.6 V                      2.35        1.39        3.45                         extracted
Count span, whole modulator              3.55        3.18        4.16        3.0 (tt), 2.0    extracted
Power at 1.0 V input (uW)                223                                 at most 360 (tt) extracted
Model against transistors (% of span)    0.28        0.00        0.24        at most 1.0      model
DR, OSR 512, 2 mismatch samples (dB)     89.6, 90.0  89.1, 90.0  87.7, 88.9  at least 74      model
Peak SNDR, OSR 512 (dB)                  72.8        52.4        80.1        at least 48      model
Dynamic range, OSR 512 (dB)              91.0        90.9        88.0        at least 74      model
Dynamic range, OSR 256 (dB)              86.7        82.3        83.6        at least 64      model
Offset, count at 0.8 V, untrimmed        4.12        2.99        5.54                         model
Gain (counts per volt), untrimmed        8.88        7.96        10.42                        model
Frequency noise S_f (Hz^2/Hz), estimate  0.055       0.036       0.146                        estimate
Start-up time at 0.6 V (us)              1.18        1.64        1.12        at most 10       extracted
Decimator words against the reference    0 of 2242                           0                logic
Unknown output bits after reset          0                                   0                logic
Failures of the bench around the model   0                                   0                logic
Worst setup slack (ns)                   29.54                               at least 0       flow
Worst hold slack (ns)                    0.17                                at least 0       flow
Router violations                        0                                   0                flow
======================================== =========== =========== =========== ================ =========

The transistor rows come from the whole ``.ci/run`` of commit 8ef4dae
(``signoff run signoff/ermo.toml``, extracted core), the tune mismatch range at slow_cold from ``signoff sim
signoff/ermo.toml tune --corner slow_cold`` with 10 samples, run once outside
CI. The model rows, the model's agreement with the transistors and the
mismatch samples come from the whole ``.ci/run`` of commit c45e871, whose
transistor figures equal those of 8ef4dae. The run of 02465c0 gave the same
figures. The decimator rows come from
``signoff sim signoff/ermo.toml cic``, ``reset``, ``logic`` and ``flow``. The
stretch rows (peak SNDR of 56 dB at OSR 512 and dynamic range of 70 dB at
OSR 256) are met at tt and fast_hot, and peak SNDR misses at slow_cold.

Peak SNDR is the best of five amplitudes from -12 to -0.5 dBFS (full scale
is a 0.2 V peak sine about 0.8 V) on a prime bin near 11 kHz, and dynamic
range is 60 dB plus the SNDR of a -60 dBFS tone. Both use a 4096-point
Blackman-Harris FFT of the decimated words after the first eight, with the
record mean removed and every bin divided by the CIC's response at its
frequency. Bins 0 to 3 and the tone's bins plus and minus 3 are left out.
Peak SNDR is limited by the tuning nonlinearity. At slow_cold the best
amplitude is -12 dBFS, and a -0.5 dBFS tone reads 44.7 dB.

The frequency noise is an estimate. ngspice has no periodic noise analysis,
so S_f = 2 f^3 sigma_T^2 is taken from .noise of one delay cell held at its
crossing (0.8 V input, biased through the rppd feed), with the period
jitter sigma_T^2 as 22 times the edge jitter, the output noise over the
ring's slew at the crossing. The feed resistors give 9.3% of the
single-ended output noise power at tt and cancel in the differential
output that the estimate uses. At these levels the dynamic range is set by
quantization.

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

The SNDR against input amplitude at both ratios, and one spectrum at each
ratio (-0.5 dBFS tone), come from the model at tt (``ERMO_CURVES=1 signoff
sim signoff/ermo.toml model --corner tt --samples 0``, ``make curves``). Its
figures equal those of the CI run at tt, whose sign-off runs leave out the
OSR 256 curve but draw the same noise.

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
