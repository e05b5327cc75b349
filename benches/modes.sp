ERMO modes: ermo_vco started with three and five waves in the ring
* ============================================================================
* modes.sp  Seeded three- and five-wave states of ermo_vco
* ============================================================================
* Two copies of the core start from a seeded state, three waves in xdut3 and
* five in xdut5, with the two loops of each ring in antiphase. The seeds hold
* the ring nodes at 0.8 and 0.1 times the input, as in the schematic runs of
* benches/ring_modes.py. Both copies run first at 0.6 V input and then, after
* a reset, at 1.0 V. The run lengths must match RUNS in ermo/modes.py.
.param level=0.6 high={0.8*level} low={0.1*level}
.option method=gear reltol=1e-3

* supply
Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Three waves
* ----------------------------------------------------------------------------
Vsrc3 src3 0 {level}
Rsrc3 src3 vin3 100
Xdut3 vin3 vdd 0 ph3_0 ph3_1 ph3_2 ph3_3 ph3_4 ph3_5 ph3_6 ph3_7 ph3_8 ph3_9 ph3_10 ermo_vco

* readout flip-flop D inputs as phase loads
XMloadn3_0  db3_0  ph3_0  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_0  db3_0  ph3_0  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_1  db3_1  ph3_1  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_1  db3_1  ph3_1  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_2  db3_2  ph3_2  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_2  db3_2  ph3_2  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_3  db3_3  ph3_3  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_3  db3_3  ph3_3  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_4  db3_4  ph3_4  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_4  db3_4  ph3_4  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_5  db3_5  ph3_5  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_5  db3_5  ph3_5  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_6  db3_6  ph3_6  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_6  db3_6  ph3_6  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_7  db3_7  ph3_7  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_7  db3_7  ph3_7  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_8  db3_8  ph3_8  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_8  db3_8  ph3_8  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_9  db3_9  ph3_9  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_9  db3_9  ph3_9  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3_10 db3_10 ph3_10 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3_10 db3_10 ph3_10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* phase wires to the readout
XCph3_0  ph3_0  0 cparasitic c=5f
XCph3_1  ph3_1  0 cparasitic c=5f
XCph3_2  ph3_2  0 cparasitic c=5f
XCph3_3  ph3_3  0 cparasitic c=5f
XCph3_4  ph3_4  0 cparasitic c=5f
XCph3_5  ph3_5  0 cparasitic c=5f
XCph3_6  ph3_6  0 cparasitic c=5f
XCph3_7  ph3_7  0 cparasitic c=5f
XCph3_8  ph3_8  0 cparasitic c=5f
XCph3_9  ph3_9  0 cparasitic c=5f
XCph3_10 ph3_10 0 cparasitic c=5f

* seed, 1 1 0 1 0 0 1 0 0 1 0 along p0 n1 ... p10 and the inverse along n0 p1 ... n10
.ic v(xdut3.p0)={high}     v(xdut3.p1)={low}      v(xdut3.p2)={low}      v(xdut3.p3)={low}
+   v(xdut3.p4)={low}      v(xdut3.p5)={high}     v(xdut3.p6)={high}     v(xdut3.p7)={high}
+   v(xdut3.p8)={low}      v(xdut3.p9)={low}      v(xdut3.p10)={low}
+   v(xdut3.n0)={low}      v(xdut3.n1)={high}     v(xdut3.n2)={high}     v(xdut3.n3)={high}
+   v(xdut3.n4)={high}     v(xdut3.n5)={low}      v(xdut3.n6)={low}      v(xdut3.n7)={low}
+   v(xdut3.n8)={high}     v(xdut3.n9)={high}     v(xdut3.n10)={high}

* ----------------------------------------------------------------------------
* Five waves
* ----------------------------------------------------------------------------
Vsrc5 src5 0 {level}
Rsrc5 src5 vin5 100
Xdut5 vin5 vdd 0 ph5_0 ph5_1 ph5_2 ph5_3 ph5_4 ph5_5 ph5_6 ph5_7 ph5_8 ph5_9 ph5_10 ermo_vco

* readout flip-flop D inputs as phase loads
XMloadn5_0  db5_0  ph5_0  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_0  db5_0  ph5_0  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_1  db5_1  ph5_1  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_1  db5_1  ph5_1  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_2  db5_2  ph5_2  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_2  db5_2  ph5_2  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_3  db5_3  ph5_3  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_3  db5_3  ph5_3  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_4  db5_4  ph5_4  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_4  db5_4  ph5_4  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_5  db5_5  ph5_5  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_5  db5_5  ph5_5  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_6  db5_6  ph5_6  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_6  db5_6  ph5_6  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_7  db5_7  ph5_7  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_7  db5_7  ph5_7  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_8  db5_8  ph5_8  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_8  db5_8  ph5_8  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_9  db5_9  ph5_9  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_9  db5_9  ph5_9  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5_10 db5_10 ph5_10 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5_10 db5_10 ph5_10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* phase wires to the readout
XCph5_0  ph5_0  0 cparasitic c=5f
XCph5_1  ph5_1  0 cparasitic c=5f
XCph5_2  ph5_2  0 cparasitic c=5f
XCph5_3  ph5_3  0 cparasitic c=5f
XCph5_4  ph5_4  0 cparasitic c=5f
XCph5_5  ph5_5  0 cparasitic c=5f
XCph5_6  ph5_6  0 cparasitic c=5f
XCph5_7  ph5_7  0 cparasitic c=5f
XCph5_8  ph5_8  0 cparasitic c=5f
XCph5_9  ph5_9  0 cparasitic c=5f
XCph5_10 ph5_10 0 cparasitic c=5f

* seed, 1 1 0 0 1 1 0 1 1 0 0 along p0 n1 ... p10 and the inverse along n0 p1 ... n10
.ic v(xdut5.p0)={high}     v(xdut5.p1)={low}      v(xdut5.p2)={low}      v(xdut5.p3)={high}
+   v(xdut5.p4)={high}     v(xdut5.p5)={low}      v(xdut5.p6)={low}      v(xdut5.p7)={low}
+   v(xdut5.p8)={high}     v(xdut5.p9)={high}     v(xdut5.p10)={low}
+   v(xdut5.n0)={low}      v(xdut5.n1)={high}     v(xdut5.n2)={high}     v(xdut5.n3)={low}
+   v(xdut5.n4)={low}      v(xdut5.n5)={high}     v(xdut5.n6)={high}     v(xdut5.n7)={high}
+   v(xdut5.n8)={low}      v(xdut5.n9)={low}      v(xdut5.n10)={high}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Each run lasts twice the slowest decay of a seed at its level, plus two
* periods of the slowest ring to read the mode that is left. Three waves took
* longest at slow_cold, 0.99 us at 0.6 V and 0.32 us at 1.0 V on the
* extracted core, against ring periods of 637 and 193 ns there.
.control
save v(vin3) v(ph3_0) v(xdut3.p0) v(xdut3.p1) v(xdut3.p2) v(xdut3.p3) v(xdut3.p4) v(xdut3.p5) v(xdut3.p6) v(xdut3.p7) v(xdut3.p8) v(xdut3.p9) v(xdut3.p10) v(xdut3.n0) v(xdut3.n1) v(xdut3.n2) v(xdut3.n3) v(xdut3.n4) v(xdut3.n5) v(xdut3.n6) v(xdut3.n7) v(xdut3.n8) v(xdut3.n9) v(xdut3.n10) v(vin5) v(ph5_0) v(xdut5.p0) v(xdut5.p1) v(xdut5.p2) v(xdut5.p3) v(xdut5.p4) v(xdut5.p5) v(xdut5.p6) v(xdut5.p7) v(xdut5.p8) v(xdut5.p9) v(xdut5.p10) v(xdut5.n0) v(xdut5.n1) v(xdut5.n2) v(xdut5.n3) v(xdut5.n4) v(xdut5.n5) v(xdut5.n6) v(xdut5.n7) v(xdut5.n8) v(xdut5.n9) v(xdut5.n10)
tran 0.1n 3.3u 0 0.5n
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modes_0v6.dat v(vin3) v(ph3_0) v(xdut3.p0) v(xdut3.p1) v(xdut3.p2) v(xdut3.p3) v(xdut3.p4) v(xdut3.p5) v(xdut3.p6) v(xdut3.p7) v(xdut3.p8) v(xdut3.p9) v(xdut3.p10) v(xdut3.n0) v(xdut3.n1) v(xdut3.n2) v(xdut3.n3) v(xdut3.n4) v(xdut3.n5) v(xdut3.n6) v(xdut3.n7) v(xdut3.n8) v(xdut3.n9) v(xdut3.n10) v(vin5) v(ph5_0) v(xdut5.p0) v(xdut5.p1) v(xdut5.p2) v(xdut5.p3) v(xdut5.p4) v(xdut5.p5) v(xdut5.p6) v(xdut5.p7) v(xdut5.p8) v(xdut5.p9) v(xdut5.p10) v(xdut5.n0) v(xdut5.n1) v(xdut5.n2) v(xdut5.n3) v(xdut5.n4) v(xdut5.n5) v(xdut5.n6) v(xdut5.n7) v(xdut5.n8) v(xdut5.n9) v(xdut5.n10)
alterparam level=1.0
reset
save v(vin3) v(ph3_0) v(xdut3.p0) v(xdut3.p1) v(xdut3.p2) v(xdut3.p3) v(xdut3.p4) v(xdut3.p5) v(xdut3.p6) v(xdut3.p7) v(xdut3.p8) v(xdut3.p9) v(xdut3.p10) v(xdut3.n0) v(xdut3.n1) v(xdut3.n2) v(xdut3.n3) v(xdut3.n4) v(xdut3.n5) v(xdut3.n6) v(xdut3.n7) v(xdut3.n8) v(xdut3.n9) v(xdut3.n10) v(vin5) v(ph5_0) v(xdut5.p0) v(xdut5.p1) v(xdut5.p2) v(xdut5.p3) v(xdut5.p4) v(xdut5.p5) v(xdut5.p6) v(xdut5.p7) v(xdut5.p8) v(xdut5.p9) v(xdut5.p10) v(xdut5.n0) v(xdut5.n1) v(xdut5.n2) v(xdut5.n3) v(xdut5.n4) v(xdut5.n5) v(xdut5.n6) v(xdut5.n7) v(xdut5.n8) v(xdut5.n9) v(xdut5.n10)
tran 0.1n 1.2u 0 0.5n
rusage time
wrdata modes_1v0.dat v(vin3) v(ph3_0) v(xdut3.p0) v(xdut3.p1) v(xdut3.p2) v(xdut3.p3) v(xdut3.p4) v(xdut3.p5) v(xdut3.p6) v(xdut3.p7) v(xdut3.p8) v(xdut3.p9) v(xdut3.p10) v(xdut3.n0) v(xdut3.n1) v(xdut3.n2) v(xdut3.n3) v(xdut3.n4) v(xdut3.n5) v(xdut3.n6) v(xdut3.n7) v(xdut3.n8) v(xdut3.n9) v(xdut3.n10) v(vin5) v(ph5_0) v(xdut5.p0) v(xdut5.p1) v(xdut5.p2) v(xdut5.p3) v(xdut5.p4) v(xdut5.p5) v(xdut5.p6) v(xdut5.p7) v(xdut5.p8) v(xdut5.p9) v(xdut5.p10) v(xdut5.n0) v(xdut5.n1) v(xdut5.n2) v(xdut5.n3) v(xdut5.n4) v(xdut5.n5) v(xdut5.n6) v(xdut5.n7) v(xdut5.n8) v(xdut5.n9) v(xdut5.n10)
.endc
.end
