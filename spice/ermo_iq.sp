* ============================================================================
* ermo_iq.sp  I/Q pair, inputs to two 4-bit counts
* ============================================================================
.include ermo_vco_iq.sp
.include ermo_readout.sp
.include ermo_adder.sp

.subckt ermo_iq vin_i vin_q vdd vss clk rst_n y_i0 y_i1 y_i2 y_i3 y_q0 y_q1 y_q2 y_q3

* cores, phase routes included
Xcores vin_i vin_q vdd vss
+ ph_i0 ph_i1 ph_i2 ph_i3 ph_i4 ph_i5 ph_i6 ph_i7 ph_i8 ph_i9 ph_i10
+ ph_q0 ph_q1 ph_q2 ph_q3 ph_q4 ph_q5 ph_q6 ph_q7 ph_q8 ph_q9 ph_q10 ermo_vco_iq

* I readout and adder
Xreadout_i ph_i0 ph_i1 ph_i2 ph_i3 ph_i4 ph_i5 ph_i6 ph_i7 ph_i8 ph_i9 ph_i10 clk rst_n
+ d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 vdd vss ermo_readout
Xadder_i d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 y_i0 y_i1 y_i2 y_i3 vdd vss ermo_adder

* Q readout and adder
Xreadout_q ph_q0 ph_q1 ph_q2 ph_q3 ph_q4 ph_q5 ph_q6 ph_q7 ph_q8 ph_q9 ph_q10 clk rst_n
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 vdd vss ermo_readout
Xadder_q d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 y_q0 y_q1 y_q2 y_q3 vdd vss ermo_adder
.ends ermo_iq
