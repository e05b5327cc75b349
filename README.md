# ERMO

ERMO is a single-ended, first-order VCO-based delta-sigma ADC on IHP SG13G2,
for the I or Q baseband of a low-IF receiver. The input (0.6 to 1.0 V from a
100 ohm source) feeds the top rail of an 11-stage ring oscillator through one
rppd resistor, and a matched rppd resistor returns the bottom rail to ground.
The resistors set the ring current, so the frequency follows the input nearly
linearly. A level restorer per stage lifts each floating phase to full rail,
two kit flip-flops and an XOR per phase detect a transition in each 40 ns
clock period, and a kit-cell adder sums the 11 bits into a 4-bit count. A
third-order CIC is to decimate the count by 512 or 256.

```
vin --Rtop--+ top                        vdd              clk, rst_n         clk, rst_n, osr_sel
            |                             |                    |                     |
      ermo_ring (11 cells) --p/n x11--> ermo_restorer x11 --ph[10:0]--> ermo_readout --d[10:0]--> ermo_adder --y[3:0]--> ermo_cic (not built)
            |
vss --Rbot--+ bot           (ermo_feed + ermo_ring + 11 ermo_restorer = ermo_vco)
```

## 1 Results

The table below gives the figures of the current design. Every figure is
from a schematic simulation in ngspice with the kit's models, and the run
that made it is named beside it. No figure comes from the model or from an
extracted layout yet, because neither exists.

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| Tuning nonlinearity (%) | 0.148 | 0.261 | 0.635 (missed) | at most 0.5 | tune |
| Ring frequency at 1.0 V (MHz) | 6.07 | 5.04 | 7.26 | at most 12.5 | tune |
| Ring frequency at 0.6 V (MHz) | 2.37 | 1.49 | 3.35 | | tune |
| Count span from the tuning curve | 3.25 | 3.12 | 3.44 | | tune |
| Shortest restored half-period (ns) | 81.8 | 98.5 | 68.2 | at least 40 | tune |
| Largest restorer delay (ns) | 6.46 | 8.53 | 5.46 | at most 10 | tune |
| Restored duty cycle (%) | 50.1 to 50.4 | 50.1 to 50.4 | 50.2 to 50.4 | | tune |
| Start-up time (us) | 1.14 | 1.92 | 1.02 | at most 10 | startup |
| Mode ratio | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 | startup |
| Mean count at 1.0 / 0.8 / 0.6 V | 5.33 / 3.72 / 2.09 | 4.44 / 2.89 / 1.32 | 6.39 / 4.70 / 2.95 | | steps |
| Count span, whole modulator | 3.24 | 3.12 | 3.44 | at least 3.0 (tt), 2.0 | steps |
| Power at 1.0 V input (uW) | 210 | 159 | 278 | at most 360 (tt) | steps |

The tune and startup figures come from `signoff sim signoff/ermo.toml BENCH
--corner CORNER --samples 0` on the schematic, one run a corner. With its 10
mismatch samples at tt, the tune bench gave 0.15 to 0.16% and 6.02 to
6.06 MHz in nine samples, while sample 1 locked into a wrong ring mode (design
notes, section 2.7).

The steps figures come from `signoff sim signoff/ermo.toml steps --corner
CORNER` on the schematic, six runs side by side on eight cores, with a copy
of the bench that added ngspice's `rusage` report and a 150-minute limit.
The bench runs the whole modulator on a fixed schedule with the supply on
from the start, gear, KLU and a 0.1 ns maximum step (design notes, sections
4.3 and 4.4). Each run kept one core busy, and the table below gives the CPU
time that ngspice used.

| Corner | CPU minutes | Newton iterations | Every phase started by |
|---|---|---|---|
| tt | 69.1 | 482,158 | 0.570 us |
| slow_cold | 64.3 | 447,231 | 0.568 us |
| fast_hot | 72.8 | 519,300 | 0.355 us |

The bench's time limit is 90 minutes a corner. In the sign-off run the
three steps runs start after the tune and startup runs have been handed
out, about 7 minutes in. The whole `.ci/run` of commit a126f54, on a clean
clone with eight cores, took 80 minutes (4,787 s) and ended with verdict
SIGNOFF OPEN. Its steps runs used 67.5, 63.5 and 72.7 CPU minutes at tt,
slow_cold and fast_hot, and gave the same span and power as the table above.

Rows that are not met, and parts that are not built yet, are listed in
`signoff/pending`, which CI prints.

## 2 Blocks

The blocks below are one SPICE subcircuit each, under `spice/`.

| Block | Ports | Content |
|---|---|---|
| ermo_feed | vin top bot vss | Rtop and Rbot, four 2 x 3.2 um rppd segments each, with end dummies |
| ermo_delay_cell | inp inn outp outn top bot vss | two main inverters and a cross-coupled latch of a quarter their width |
| ermo_ring | top bot vss p0..p10 n0..n10 | eleven delay cells, crossed once |
| ermo_restorer | inp inn out vdd vss | PMOS-input stage, level shifter and output inverter |
| ermo_vco | vin vdd vss ph0..ph10 | feed, ring and eleven restorers |
| ermo_readout | ph0..ph10 clk rst_n d0..d10 vdd vss | two sg13g2_dfrbp_1 and one sg13g2_xor2_1 per phase, clock buffers |
| ermo_adder | d0..d10 y0..y3 vdd vss | 11-input popcount of kit cells |
| ermo_modulator | vin vdd vss clk rst_n y0..y3 | ermo_vco, ermo_readout and ermo_adder |

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

The commands below set up a fresh machine, run the whole modulator at
typical, and pass the unit tests.

```
make setup sim
make test
```

`make sim` runs the steps bench at tt through `signoff sim`. `make tune`,
`make startup` and `make steps` run one bench at the corner given by
`CORNER` (tt, slow_cold or fast_hot), and `make signoff` runs the whole
sign-off. `benches/ring_sweep.py` is the sizing sweep of the feed and ring,
which runs outside the sign-off.

The design notes (`doc/design_notes.rst`) record the design failures and
their fixes, and the design review (`doc/design_review.rst`) records the
faults found in the plan and where each is covered.
