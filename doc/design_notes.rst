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
