# ERMO

ERMO is a single-ended, first-order VCO-based delta-sigma ADC on IHP SG13G2,
for the I or Q baseband of a low-IF receiver. The input (0.6 to 1.0 V from a
100 ohm source) feeds the top rail of an 11-stage ring oscillator through one
rppd resistor, and a matched rppd resistor returns the bottom rail to ground.
The resistors set the ring current, so the frequency follows the input nearly
linearly. A level restorer per stage lifts each floating phase to full rail,
two kit flip-flops and an XOR per phase detect a transition in each 40 ns
clock period, and a kit-cell adder sums the 11 bits into a 4-bit count. A
third-order CIC decimates the count by 512 or 256. The datasheet
(`doc/datasheet.rst`) gives the pins, the operating conditions, every row at
every corner and the curves.

```
vin --Rtop--+ top                        vdd              clk, rst_n         clk, rst_n, osr_sel
            |                             |                    |                     |
      ermo_ring (11 cells) --p/n x11--> ermo_restorer x11 --ph[10:0]--> ermo_readout --d[10:0]--> ermo_adder --y[3:0]--> ermo_cic --> data[31:0], valid
            |
vss --Rbot--+ bot           (ermo_feed + ermo_ring + 11 ermo_restorer = ermo_vco)
```

## 1 Results

The table below gives the figures of the current design from ngspice with
the kit's models. Each corner has a schematic column (sch) and a column for
the drawn core, extracted with capacitance only (ext), and the bench that
made each figure is named beside it. The model rows come from the
real-number model, whose inputs are the extracted core's sweep and the
schematic delay cell's .noise, and are given in the extracted columns.

| Figure | tt sch | tt ext | slow_cold sch | slow_cold ext | fast_hot sch | fast_hot ext | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| Tuning nonlinearity (%) | 0.150 | 0.136 | 0.482 | 0.356 | 0.277 | 0.063 | at most 0.5 | tune |
| Ring frequency at 1.0 V (MHz) | 7.13 | 6.71 | 5.59 | 5.19 | 9.06 | 8.66 | at most 12.5 | tune |
| Ring frequency at 0.6 V (MHz) | 2.86 | 2.67 | 1.70 | 1.57 | 4.14 | 3.92 | | tune |
| Count span from the tuning curve | 3.76 | 3.56 | 3.43 | 3.18 | 4.33 | 4.17 | | tune |
| Shortest restored half-period (ns) | 69.7 | 73.7 | 88.9 | 95.3 | 54.9 | 57.2 | at least 40 | tune |
| Largest restorer delay (ns) | 3.74 | 6.15 | 4.93 | 7.99 | 3.04 | 5.11 | at most 10 | tune |
| Restored duty cycle (%) | 50.1 to 50.2 | 50.1 to 50.6 | 50.1 to 50.2 | 50.0 to 50.5 | 50.0 to 50.3 | 50.1 to 50.5 | | tune |
| Start-up time (us) | 0.92 | 1.18 | 1.97 | 1.64 | 1.04 | 1.12 | at most 10 | startup |
| Mode ratio | 1.000 | 1.003 | 1.000 | 1.003 | 1.000 | 1.003 | 0.9 to 1.1 | startup |
| Mode ratio after three- and five-wave starts | | 1.0020 to 1.0029 | | 1.0026 to 1.0031 | | 1.0016 to 1.0027 | 0.9 to 1.1 | modes |
| Readout count errors in 27 clocks | 0 | | 0 | | 0 | | 0 | readout |
| Mean count at 1.0 / 0.8 / 0.6 V, 50 clocks each | | 5.90 / 4.12 / 2.34 | | 4.58 / 3.00 / 1.38 | | 7.60 / 5.54 / 3.44 | | steps |
| Count span, whole modulator | | 3.56 | | 3.20 | | 4.16 | at least 3.0 (tt), 2.0 | steps |
| Power at 1.0 V input (uW) | | 222 | | 168 | | 297 | at most 360 (tt) | steps |
| Input current at 0.6 / 1.0 V (uA) | 36.8 / 116.4 | 36.9 / 116.5 | 22.6 / 95.4 | 22.7 / 95.6 | 59.0 / 146.0 | 59.0 / 146.0 | | tune |
| Peak SNDR, OSR 512 (dB), model | | 68.5 at -9 dBFS | | 57.2 at -21 dBFS | | 72.9 at -3 dBFS | at least 48 | model |
| Dynamic range, OSR 512 (dB), model | | 79.3 | | 82.4 | | 77.8 | at least 74 | model |
| Dynamic range, OSR 256 (dB), model | | 79.4 | | 80.1 | | 77.7 | at least 64 | model |
| Dynamic range, OSR 512, without the 1/f term (dB), model | | 89.4 | | 89.5 | | 86.9 | | model |
| Frequency noise S_f (Hz^2/Hz), estimate | | 0.055 | | 0.036 | | 0.146 | | model |
| Input noise at 10 Hz / 1 kHz (nV/rtHz), estimate | | 1610 / 162 | | 1060 / 107 | | 1890 / 190 | | model |
| Input noise in band, OSR 512 / 256 (uV rms), estimate | | 12.9 / 13.2 | | 8.6 / 8.8 | | 15.2 / 15.4 | | model |
| Model against transistors (% of span) | | 0.00 | | 0.00 | | 0.48 | at most 1.0 | steps |
| Dynamic range, OSR 512, 2 mismatch samples (dB), model | | 79.1, 79.2 | | 82.1, 82.3 | | 77.7, 77.8 | at least 74 | model |

The schematic tune and startup figures come from `signoff sim
signoff/ermo.toml BENCH --corner tt,slow_cold,fast_hot --samples 0
--schematic` at commit c45e871 (tune as part of `make curves`, design notes,
section 2.6). The extracted tune figures come from `signoff sim
signoff/ermo_vco.toml tune`, the extracted startup figures from `signoff sim
signoff/ermo.toml startup --samples 0`, one run a corner (design notes,
section 5.4). The tune bench, whose deck the model bench sweeps too,
integrates with gear at a 0.5 ns maximum step. Trapezoidal integration of
the same deck reads a more bowed curve at fast_hot and a straighter one at
tt (design notes, section 5.4), so the tuning nonlinearity at tt and
fast_hot, with the tt mismatch range, is approximate, and the fast_hot peak
SNDR and its amplitude, which the model takes from that curve, are
optimistic. The modes figures come from `signoff sim signoff/ermo.toml
modes` and the readout figures from `signoff sim signoff/ermo.toml readout`,
one run a corner (design notes, sections 5.7 and 4.5). The readout and adder
are not drawn, so their bench runs on the schematic. The steps figures come
from the steps runs of the CI run below, on the extracted core with the
schematic readout and adder. The whole modulator has not been run on the
schematic of the present ring cell. The input currents come from the tune
runs of `signoff sim signoff/ermo.toml tune --corner CORNER --samples 0`,
with and without --schematic, read by the tune bench's post-processing from
the drop across the 100 ohm source. The model rows come from the model bench
(`signoff sim signoff/ermo.toml model --corner CORNER --samples 0` at commit
a8c71a0, design notes, sections 7.9 and 7.10), and the CI run below gave the
same figures. Every noise figure is an input-referred estimate from .noise.
The model against transistors and the mismatch samples come from the CI run
below. The decimator's benches gave no mismatch in 2242 words against the
Python reference (cic), no unknown output bit after reset (reset), no
failure in the bench around the model (logic), and a worst setup slack of
29.54 ns, a worst hold slack of 0.174 ns and no router violation through the
stock flow (flow), each from `signoff sim signoff/ermo.toml BENCH` (design
notes, section 7.5).

Mismatch was run at tt on the schematic. With its 10 samples the tune bench
read 0.148 to 0.167% and 7.00 to 7.04 MHz, and startup with 50 samples
started every sample in the fundamental mode (mode ratio 0.9977 to 1.0037).
A 50-sample startup at slow_cold did the same (0.9970 to 1.0047). The sign-off
run repeats the 10-sample tune and startup at tt on the extracted core.
Tune with 10 mismatch samples at slow_cold on the extracted core (`signoff
sim signoff/ermo.toml tune --corner slow_cold`, run once outside CI) read
0.362 to 0.384% nonlinearity, a restorer delay of 6.94 to 9.76 ns and a
restored duty cycle of 49.2 to 51.8% (design notes, section 5.6).

The steps bench runs the whole modulator on a fixed schedule with the supply
on from the start, gear, KLU and a 0.1 ns maximum step (design notes,
sections 4.3, 4.4 and 4.6). The first window opens ten clocks after a 1 us
start limit, each of the three windows counts 50 clocks, three clocks
separate them, and a run is 191 clocks (7.65 us). The specification's
model-against-transistors row averages 100 clocks a level, so the pending
list records the 50-clock windows as a departure. The time limit is 110
minutes of wall time a corner. The transient runs ten nice levels above the
other sign-off runs where the system allows it (as root), and the bench
prints the level it had. The table below gives its runs in the whole
`.ci/run` of commit 3b6c94f (section 1.1), with the extracted core and the
schematic readout and adder.

| Corner | ngspice CPU minutes | Wall minutes | Nice | Limit | Started, minutes into CI | Every phase started by |
|---|---|---|---|---|---|---|
| tt | 43.1 | 43.5 | -10 | 110 | 1.4 | 0.479 us |
| slow_cold | 40.0 | 40.4 | -10 | 110 | 1.4 | 0.601 us |
| fast_hot | 46.0 | 46.4 | -10 | 110 | 1.4 | 0.339 us |

### 1.1 CI time

The specification aims CI at 30 minutes, and the plan bounds it at 100
minutes on eight cores, 20 minutes under CI's 120-minute limit. The whole
`.ci/run` of commit 3b6c94f took 114.3 minutes (6,855 s) on a clean clone
with eight cores, CI=true and an empty HOME, and its processes used 779.6
CPU minutes (user and system time that `.ci/run` prints).
signoff/ermo.toml, signoff/ermo_vco.toml and signoff/ermo_iq.toml each gave
SIGNOFF PASS, every row met and every planted fault caught. Each row's
worst and best figure reads as the documents give it from the run of
commit 6ef7659.

The run misses the 100-minute bound by 14.3 minutes and ends 5.7 minutes
inside the 120-minute limit, because the machine that ran it is slower
than the one that ran commit 6ef7659. One tune run at tt alone on it
(`signoff sim signoff/ermo_vco.toml tune --corner tt`, nothing else
running) used 6.76 CPU minutes, and the 74 runs of the table below used
769.1 CPU minutes, against 565.5 for the same runs in the CI run of commit
6ef7659 (82.7 minutes, 574.7 CPU minutes). With eight cores fully used,
769 CPU minutes take 96 minutes, so no choice of slots brings this machine
under the bound. The run misses the 30-minute aim on any machine, because
the three steps runs of the whole modulator on transistors take 40.0 to
46.0 CPU minutes each here and pair_counts 62.5, each one ngspice process
that no core count shortens. The kit cells stop ngspice with "timestep too
small" at any step longer than 0.1 ns (design review, finding 13).

CI runs the three configurations side by side with slots chosen together,
so that about ten simulations share the eight cores: five for
signoff/ermo.toml, three for signoff/ermo_iq.toml and one for
signoff/ermo_vco.toml at nice 5. As root, the steps and pair_counts
transients raise themselves ten nice levels and the pair bench's sweep and
beat run five, so the long runs keep a whole core and the short runs fill
the rest. The locked whole-modulator rows come first, so the three steps
runs start 1.4 minutes in and hold three of the main configuration's five
slots until 42 to 48 minutes in, while its tune runs share the other two.
A configuration plants its faults after its last row. The table below
gives the course of the run, read from the run table that follows it.

| Step | Minutes into CI |
|---|---|
| Tools, unit tests and layout done | 1.1 |
| signoff/ermo.toml steps runs end | 41.8 to 48.2 |
| signoff/ermo_vco.toml spec ends | 78.7 |
| signoff/ermo_iq.toml spec ends (21 rows) | 89.8 |
| signoff/ermo.toml spec ends (last readout run) | 94.4 |
| signoff/ermo_vco.toml faults end, SIGNOFF PASS | 99.2 |
| signoff/ermo.toml faults end (latch-length model runs), SIGNOFF PASS | 109.3 |
| signoff/ermo_iq.toml faults end (Q feed fault's pair run), SIGNOFF PASS | 114.3 |

The table below gives every run of that `.ci/run`, as `.ci/run` prints it.
`python3 -m ermo.runtimes` samples the processes of each run folder under
build/signoff every 2 s, so a figure can be short by up to one sample. The
CPU minutes of a steps run hold its transient and the tune sweep and
model runs beside it, those of a model run its sweep, noise run and
Verilator builds and runs, and those of a pair run its sweep, beat run,
noise run and model. A run with two processes side by side can show more
CPU than wall minutes.

| Run | CPU minutes | Wall minutes | Started, minutes in |
|---|---|---|---|
| ermo_iq/spec/pair/tt | 46.7 | 38.7 | 1.2 |
| ermo_iq/spec/pair/slow_cold | 46.6 | 37.3 | 1.2 |
| ermo_iq/spec/pair_counts/tt | 84.5 | 63.2 | 1.2 |
| ermo/cells/ermo_vco | 0.2 | 0.2 | 1.2 |
| ermo_vco/cells/ermo_vco | 0.2 | 0.2 | 1.2 |
| ermo_vco/drc | 0.7 | 57.0 | 1.4 |
| ermo/spec/tune/tt | 7.6 | 33.3 | 1.4 |
| ermo/spec/tune/slow_cold | 7.0 | 30.8 | 1.4 |
| ermo/spec/steps/tt | 50.8 | 43.9 | 1.4 |
| ermo/spec/steps/slow_cold | 47.2 | 40.8 | 1.4 |
| ermo/spec/steps/fast_hot | 55.0 | 46.8 | 1.4 |
| ermo_vco/spec/tune/tt | 7.7 | 51.3 | 6.1 |
| ermo/spec/tune/fast_hot | 8.9 | 18.6 | 32.2 |
| ermo/spec/tune/tt_sample_1 | 7.8 | 15.7 | 34.8 |
| ermo_iq/spec/pair/fast_hot | 48.8 | 28.3 | 38.5 |
| ermo_iq/spec/pair/tt_sample_1 | 23.9 | 24.9 | 39.9 |
| ermo/spec/tune/tt_sample_2 | 7.6 | 13.4 | 42.3 |
| ermo/spec/tune/tt_sample_3 | 7.3 | 12.1 | 45.4 |
| ermo/spec/tune/tt_sample_4 | 7.2 | 11.8 | 48.2 |
| ermo/spec/tune/tt_sample_5 | 7.0 | 11.0 | 50.5 |
| ermo/spec/tune/tt_sample_6 | 7.0 | 10.9 | 50.9 |
| ermo/spec/tune/tt_sample_7 | 6.7 | 9.2 | 55.7 |
| ermo/spec/tune/tt_sample_8 | 6.6 | 8.5 | 57.4 |
| ermo_vco/spec/tune/slow_cold | 6.2 | 12.7 | 58.5 |
| ermo/spec/tune/tt_sample_9 | 6.7 | 7.8 | 60.1 |
| ermo/spec/tune/tt_sample_10 | 6.6 | 7.5 | 61.6 |
| ermo/spec/startup/tt | 2.4 | 2.7 | 61.9 |
| ermo_iq/spec/pair/tt_sample_2 | 25.2 | 25.4 | 64.4 |
| ermo/spec/startup/slow_cold | 2.1 | 2.5 | 64.6 |
| ermo_iq/spec/cic_iq/tt | 0.1 | 0.1 | 64.8 |
| ermo_iq/spec/reset_iq/tt | 0.0 | 0.0 | 64.9 |
| ermo/spec/startup/fast_hot | 2.8 | 3.1 | 64.9 |
| ermo_iq/spec/flow_iq/tt | 8.3 | 6.3 | 64.9 |
| ermo/spec/model/tt | 7.0 | 7.9 | 65.9 |
| ermo/spec/model/slow_cold | 6.4 | 7.0 | 67.1 |
| ermo/spec/model/fast_hot | 8.0 | 8.6 | 67.9 |
| ermo/spec/cic/tt | 0.1 | 0.1 | 68.1 |
| ermo/spec/logic/tt | 0.0 | 0.0 | 68.2 |
| ermo/spec/flow/tt | 4.9 | 4.0 | 68.2 |
| ermo/spec/startup_samples/tt_sample_1 | 2.2 | 2.5 | 69.1 |
| ermo_vco/spec/tune/fast_hot | 7.4 | 7.5 | 71.2 |
| ermo/spec/startup_samples/tt_sample_2 | 2.2 | 2.2 | 71.6 |
| ermo/spec/startup_samples/tt_sample_3 | 2.3 | 2.3 | 72.3 |
| ermo/spec/startup_samples/tt_sample_4 | 2.2 | 2.2 | 73.8 |
| ermo/spec/startup_samples/tt_sample_5 | 2.2 | 2.2 | 73.9 |
| ermo/spec/startup_samples/tt_sample_6 | 2.2 | 2.2 | 74.1 |
| ermo/spec/startup_samples/tt_sample_7 | 2.3 | 2.3 | 74.6 |
| ermo/spec/startup_samples/tt_sample_8 | 2.3 | 2.2 | 76.0 |
| ermo/spec/startup_samples/tt_sample_9 | 2.2 | 2.2 | 76.1 |
| ermo/spec/startup_samples/tt_sample_10 | 2.2 | 2.2 | 76.4 |
| ermo/spec/model/tt_sample_1 | 7.4 | 7.8 | 76.5 |
| ermo/spec/model/tt_sample_2 | 7.5 | 7.8 | 76.9 |
| ermo/spec/model/slow_cold_sample_1 | 7.2 | 7.5 | 78.3 |
| ermo/spec/model/slow_cold_sample_2 | 6.8 | 7.1 | 78.4 |
| ermo/spec/model/fast_hot_sample_1 | 8.3 | 8.6 | 78.7 |
| ermo_vco/faults/inverted_restorer/run/cells/ermo_vco | 0.3 | 0.3 | 79.0 |
| ermo_vco/faults/inverted_restorer/run/spec/tune/tt | 6.8 | 6.8 | 79.3 |
| ermo/spec/model/fast_hot_sample_2 | 8.2 | 8.4 | 84.3 |
| ermo/spec/modes/tt | 4.1 | 4.1 | 84.7 |
| ermo/spec/modes/slow_cold | 3.7 | 3.7 | 85.5 |
| ermo/spec/modes/fast_hot | 4.7 | 4.7 | 85.8 |
| ermo_vco/faults/inverted_restorer/run/spec/tune/slow_cold | 5.8 | 6.0 | 86.1 |
| ermo/spec/readout/tt | 5.1 | 5.1 | 87.4 |
| ermo/spec/readout/slow_cold | 4.9 | 4.9 | 88.8 |
| ermo/spec/readout/fast_hot | 5.2 | 5.2 | 89.2 |
| ermo_iq/faults/comb_cross/run/spec/cic_iq/tt | 0.1 | 0.1 | 90.0 |
| ermo_iq/faults/q_feed_width/run/spec/pair/tt | 45.9 | 24.3 | 90.0 |
| ermo_vco/faults/inverted_restorer/run/spec/tune/fast_hot | 6.4 | 6.4 | 92.1 |
| ermo/faults/comb_delay/run/spec/cic/tt | 0.1 | 0.0 | 94.5 |
| ermo/faults/latch_length/run/cells/ermo_vco | 0.2 | 0.2 | 94.6 |
| ermo/faults/latch_length/run/spec/model/tt | 6.9 | 7.2 | 94.9 |
| ermo/faults/latch_length/run/spec/model/slow_cold | 6.2 | 6.5 | 94.9 |
| ermo_vco/faults/segment_strap/run/cells/ermo_vco | 0.3 | 0.3 | 98.6 |
| ermo/faults/latch_length/run/spec/model/fast_hot | 7.6 | 7.9 | 101.4 |
| all 74 runs | 769.1 | | |

The CI run of commit 5aca12a, with 26 slots on the eight cores, the
pair sweep on the tune bench's schedule and a beat run on every mismatch
sample, took 105.9 minutes and 697.9 CPU minutes, and failed on the planted
Q feed fault (design notes, section 8.7). The run of commit b9a06ca, the
same but for the bench's error handling, failed after 92.3 minutes, when
three pair runs reached their 90-minute limit (design notes, section 8.8).
The run of commit d609b42, before the pair, took 76.4 minutes and 444.8
CPU minutes.

Rows that are not met, and parts that are not built yet, are listed in
`signoff/pending`, which CI prints.

## 2 Blocks

The blocks below are one SPICE subcircuit each, under `spice/`.

| Block | Ports | Content |
|---|---|---|
| ermo_feed | vin top bot vss | Rtop and Rbot, four 2 x 3.2 um rppd segments each, with end dummies |
| ermo_delay_cell | inp inn outp outn top bot vss skp skn | two main inverters, a cross-coupled latch at 0.13 of their width, and two skip inverters driven from two stages back |
| ermo_ring | top bot vss p0..p10 n0..n10 | eleven delay cells, crossed once |
| ermo_restorer | inp inn out vdd vss | PMOS-input stage with diode and cross-coupled NMOS loads, level shifter and output inverter |
| ermo_vco | vin vdd vss ph0..ph10 | feed, ring and eleven restorers |
| ermo_readout | ph0..ph10 clk rst_n d0..d10 vdd vss | two sg13g2_dfrbp_1 and one sg13g2_xor2_1 per phase, clock buffers |
| ermo_adder | d0..d10 y0..y3 vdd vss | 11-input popcount of kit cells |
| ermo_modulator | vin vdd vss clk rst_n y0..y3 | ermo_vco, ermo_readout and ermo_adder |

The decimator and the model are SystemVerilog, under `rtl/`.

| Block | Ports | Content |
|---|---|---|
| ermo_cic | clk rst_n osr_sel count[3:0] data[31:0] valid | third-order CIC, unsigned 31-bit registers, 512 (osr_sel low) or 256 with the word shifted left by three |
| ermo_ring_model | clk rst_n vin (real) y[3:0] | real-number model of ermo_modulator: ring phase from the tuning polynomial plus white frequency noise, 22 edge offsets, the readout's sample, XOR and count |
| ermo_input_noise | clk noise (real) | seeded input-referred noise of the ring's rails, a white floor plus a 1/f term from eight filtered sources, one a decade from 1 Hz to 10 MHz |

## 3 Layout

The core, ermo_vco, is drawn by one Magic Tcl script (`layout/ermo_vco.tcl`)
from the kit's device generators. The eleven delay cells sit in one row
between two dummy cells, and every device is one finger of the schematic's
width and length, so that LVS holds both. Each cell has six columns, a PMOS
over an NMOS in each: the main inverters at the ends, then the latch, and
the skip inverters in the middle. The ring PMOS share one well on top, the
ring NMOS bodies are the substrate on vss, and tap fingers between the
columns keep every device within the kit's 20 um latch-up distance. Rtop
and Rbot are four 2 x 3.2 um rppd segments each, interleaved as D A B A B A B
A B D to the left of the ring, with both dummies on vss. The restorers form
a second row under their stages, and each phase reaches its restorer on a
metal5 wire of the same length. Device terminals rise on metal3 to tracks on
metal4 that run along each row.

The stages are placed in the order 0, 10, 1, 9, 2, 8, 3, 7, 4, 6, 5, so
that each phase reaches its next stage and its skip stage within five cells
and no phase returns along the whole row. Each phase runs on one metal4
track between the PMOS and NMOS rows, and phases whose cells do not overlap
share a row. Every phase track is drawn as long as the longest, so the 22
ring phases carry nearly the same wiring. The restorer's device sizes are
set at the top of the script, and its devices and tracks are ordered to
keep x, y, a and b short.

`make layout` writes `build/layout/ermo_vco.gds`. Magic writes the rppd
segments without EXTBlock, so `layout/finish.py` adds it, grown 0.18 um
around each resistor's poly as Magic's own rule draws it. `make plot`
renders `doc/ermo_vco_layout.png` from that GDS. Since the drawn wires are
extracted, the ring and feed subcircuits carry no wire loads any more. The
5 fF phase wires to the readout moved from ermo_vco to ermo_modulator and to
the tune and startup benches. Both sign-off configurations simulate the
extracted core, and signoff/ermo_vco.toml holds its DRC, LVS and extraction.

The layout figures below come from `signoff run signoff/ermo_vco.toml --only
drc,lvs,pex,faults`, and the capacitance on each net is summed from the
extracted netlist that it writes. The planted fault drops the upper strap
of feed segment A2, and LVS finds the open segment end.

| Figure | Value |
|---|---|
| Area | 79,870 um2 (about 435 x 183 um) |
| DRC, the kit's KLayout deck | no violation |
| LVS | 285 devices and 14 ports match |
| Wiring capacitance, extracted | 2,371 fF |
| Wiring on each ring phase | 108 to 119 fF |
| Wiring on each restorer's x, y, a, b and tail | 7.2, 7.6, 4.7, 7.4 to 7.5 and 2.9 fF |
| Wiring on each restored phase | 2.7 fF |

The extracted core's tune and startup figures are in the results table of
section 1, and the plot below shows the drawn core.

![ermo_vco layout](doc/ermo_vco_layout.png)

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

The commands below set up a fresh machine, run the model at typical with
its inputs from the extracted core, and pass the unit tests. The project
also needs Verilator 5 for the model, Icarus Verilog for the decimator's
benches and, for the flow bench, OpenROAD-flow-scripts in `$FLOW_HOME`.

```
make setup sim
make test
```

`make layout` builds the drawn core, which both sign-off configurations
read, and `make plot` renders its plot. `make sim` runs the model bench at
the corner given by `CORNER` (tt by default) in about 6 CPU minutes, prints
a line as its noise run, its tune sweep and each ratio end, then peak SNDR,
dynamic range and the 0 dB crossing of an amplitude sweep from -100 to
0 dBFS at both ratios, and writes the SNDR and spectrum plots to
`build/sim`. `make idle` maps the idle-tone floor over one count at every
corner (or at `CORNER`), about 11 CPU minutes a corner, and draws
`doc/idle.png`. `make tune`, `make startup`, `make modes`, `make
readout`, `make model` and `make steps` run one bench at that corner, and
`make steps` is the whole modulator on transistors, over an hour a corner.
`make cic`, `make reset`, `make logic` and `make flow` run the decimator's
benches, `make curves` redraws the datasheet's curves, and `make signoff`
runs the whole sign-off. `benches/ring_sweep.py` is the sizing sweep of the feed and ring,
which runs outside the sign-off. `make pair` and `make pair_counts` run the
I/Q pair's benches at `CORNER`, `make cic_iq`, `make reset_iq` and `make
flow_iq` the pair decimator's, `make pair-mismatch` the pair sweep with ten
mismatch samples at tt and two at each extreme, and `make pair-counts` the
whole pair at slow_cold and fast_hot (section 5).

The design notes (`doc/design_notes.rst`) record the design failures and
their fixes, and the design review (`doc/design_review.rst`) records the
faults found in the plan and where each is covered.

## 5 I/Q pair

The pair is two ERMO channels, I and Q, on one supply and one clock, with
one decimator that serves both, for the two basebands of a low-IF receiver.
Its worth there is its image rejection, which the gain match of the two
channels sets, and the two rings must not pull each other when their inputs
pass through the same level. ermo_vco_iq holds two ermo_vco, the Q core
mirrored so that the feed arrays sit side by side on the centre line, with
each core's own 7.4 pF MIM decoupling and estimated wire loads for the
pair's routes. The pair is not drawn yet, so it is judged on its schematic,
with the single core's schematic inside, and every figure below comes from
the schematic.

```
vin_i --> ermo_vco (I) --ph_i[10:0]--> ermo_readout --> ermo_adder --y_i[3:0]--+
                                                                              +--> ermo_cic_iq --> data_i[31:0], data_q[31:0], valid
vin_q --> ermo_vco (Q) --ph_q[10:0]--> ermo_readout --> ermo_adder --y_q[3:0]--+
          (ermo_vco x2 = ermo_vco_iq; clk, rst_n and osr_sel shared)
```

| Block | Ports | Content |
|---|---|---|
| ermo_vco_iq | vin_i vin_q vdd vss ph_i0..ph_i10 ph_q0..ph_q10 | two ermo_vco, Q mirrored, a decoupling capacitor on each core and the estimated loads of the input, supply and phase routes |
| ermo_iq | vin_i vin_q vdd vss clk rst_n y_i0..y_i3 y_q0..y_q3 | ermo_vco_iq, two ermo_readout and two ermo_adder on one clk |
| ermo_cic_iq (SystemVerilog) | clk rst_n osr_sel count_i[3:0] count_q[3:0] data_i[31:0] data_q[31:0] valid | one rate counter and osr_sel, three integrators for each channel, one comb datapath that serves I on the tick and Q on the next clock, both words on one valid, one clock after ermo_cic's |

The pair's rows are the project's own, lock nothing and sit in
`signoff/ermo_iq.toml`. Every pair bench feeds vdd and vss through 1 ohm and
1 nH each and each input through its own 100 ohm source. The pair bench
(`python3 -m ermo.pair`) sweeps both cores together over the 17 tune levels
(windows of 1.8 periods of the tune bench's slowest ring, a 0.2 ns step, each
level's frequency read from whole periods of every phase), runs the beat run
beside the sweep and the delay cell's .noise, then runs the pair's model (two
ermo_ring_model coupled by the measured pull, into ermo_cic_iq) on a complex
tone at +11 kHz and -6 dBFS and at -60 dBFS. It prints the sweep's rows
before it reads the beat run. A mismatch sample runs the sweep and the
model but no beat run, and its model couples the rings by the pull at the
iq_pull bound (-84 dBFS), more than any corner's measured pull, because the
pull, start and mode rows hold the nominal corners. The pair_counts bench
runs ermo_iq on the steps bench's settings with 0.7 V on I and 0.9 V on Q,
then 1.0 V on both. The table below gives every pair row.

| Row | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| Gain mismatch (%) | 0.0000 | 0.0009 | 0.0000 | at most 1 | pair |
| Gain mismatch, 2 mismatch samples (%) | 0.0382, 0.2250 | | | at most 1 | pair |
| Tuning slope I / Q (MHz/V) | 10.6586 / 10.6586 | 9.7395 / 9.7394 | 12.2802 / 12.2802 | | pair |
| Pull, input-referred (dBFS) | -96.8 | -103.1 | -106.8 | at most -84 | pair |
| Pull I / Q (Hz) | 17.4 / 30.8 | 13.6 / 11.3 | 4.0 / 11.2 | | pair |
| Pair start (us) | 0.617 | 0.959 | 0.394 | at most 1.0 | pair |
| Mode ratio I / Q | 0.9972 / 0.9973 | 0.9972 / 0.9973 | 0.9975 / 0.9976 | 0.9 to 1.1 | pair |
| Image rejection, model (dB) | 106.4 | 85.1 | 104.0 | at least 40 | pair |
| Image rejection, 2 mismatch samples, model (dB) | 74.4, 59.1 | | | at least 40 | pair |
| Dynamic range I / Q at OSR 512, both at -60 dBFS, model (dB) | 79.4 / 80.2 | 82.6 / 83.6 | 77.8 / 78.7 | at least 74 | pair |
| Count errors in 150 clocks | 0 | | | 0 | pair_counts |
| Mean against the ring-phase prediction (% of span) | 0.00 | | | at most 1.0 | pair_counts |
| Power, both channels at 1.0 V (uW) | 440 | | | at most 720 | pair_counts |
| Decimator words differing from the reference | 0 of 4494 | | | 0 | cic_iq |
| Unknown output bits after reset | 0 | | | 0 | reset_iq |
| Setup / hold slack, slow and fast (ns) | 28.77 / 0.165 | | | at least 0 | flow_iq |
| Router violations | 0 | | | 0 | flow_iq |

Every figure of the table comes from the CI run of commit 6ef7659
(section 1.1) on the pair's schematic, and the image rejection and dynamic
range rows come from the pair's model. The mismatch samples' image
rejection comes from a model whose rings are coupled by the pull at the
iq_pull bound (134 Hz at tt), not by a measured pull. Before each core had
its decoupling capacitor, the pull read -106.5 dBFS at tt over 21 us, at
the bench's own floor (-104.5 dBFS for the same pair with ideal supplies
and no coupling capacitors). With the capacitors and the 18 us run it reads
-96.8 dBFS, 12.8 dB inside the limit (design notes, section 8.2). The
pair sweep reads each level's frequency from whole periods, so a
restorer's fixed offset, which mismatch gives, does not lean on it; the
first mismatch sample read 0.0535% with the one-line fit on the tune
bench's schedule and 0.0382% in CI with the whole-period fit and the
0.2 ns step (design notes, section 8.9).
`make pair-mismatch` (its two `signoff sim` commands, run side by side
with six and three slots) gave the record below on the pair's schematic,
ten samples at tt and two at each extreme, each a pair sweep as in CI. The
image rejection is 20 log10((2 + e) / e) for a gain error e and no phase
error, without the pull.
Two samples give only a rough sigma at the extremes.

| Corner | Samples | Mean gain error (%) | Sigma (%) | Largest (%) | abs(mean) + 3 sigma (%) | Image rejection at 3 sigma (dB) | At the largest (dB) |
|---|---|---|---|---|---|---|---|
| tt | 10 | -0.0708 | 0.2002 | -0.4915 | 0.6715 | 49.5 | 52.2 |
| slow_cold | 2 | +0.0863 | 0.1615 | +0.2004 | 0.5706 | 50.9 | 60.0 |
| fast_hot | 2 | +0.0843 | 0.2082 | +0.2315 | 0.7089 | 49.0 | 58.7 |

Samples 1 and 2 at tt read 0.0382 and 0.2250% here as in CI (the table's
signed errors, -0.0386 and +0.2253%, come from the slopes as printed, to
six digits), and the largest gain error of the 14 samples, 0.49%, is half
the 1% limit.

`make pair-counts` on the pair with its decoupling capacitors found no
count error in 150 clocks at fast_hot, means equal to their predictions,
a start at 0.570 us and 585 uW at 1.0 V on both inputs (583 uW before the
capacitors). At slow_cold it stops, because with 0.7 V on I the last phase
rises for the third time at 1.323 us (1.316 us before the capacitors),
after the 1 us start limit, and signoff/pending lists that miss. The pair is not
drawn yet, and its drawing, extraction and LVS fault stand in
signoff/pending too.
