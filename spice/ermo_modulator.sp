* ============================================================================
* ermo_modulator.sp  Whole modulator, input to 4-bit count
* ============================================================================
.include ermo_vco.sp
.include ermo_readout.sp
.include ermo_adder.sp

.subckt ermo_modulator vin vdd vss clk rst_n y0 y1 y2 y3
Xvco vin vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ermo_vco
Xreadout ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss ermo_readout
Xadder d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 y0 y1 y2 y3 vdd vss ermo_adder

* phase wires from the core to the readout
XCph0 ph0 vss cparasitic c=5f
XCph1 ph1 vss cparasitic c=5f
XCph2 ph2 vss cparasitic c=5f
XCph3 ph3 vss cparasitic c=5f
XCph4 ph4 vss cparasitic c=5f
XCph5 ph5 vss cparasitic c=5f
XCph6 ph6 vss cparasitic c=5f
XCph7 ph7 vss cparasitic c=5f
XCph8 ph8 vss cparasitic c=5f
XCph9 ph9 vss cparasitic c=5f
XCph10 ph10 vss cparasitic c=5f
.ends ermo_modulator
