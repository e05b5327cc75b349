ERMO startup: power-up of ermo_vco at 0.6 V input
* ============================================================================
* startup.sp  Power-up and oscillation mode of ermo_vco
* ============================================================================
* The supply ramps first and the input follows. Swap tsupply and tinput to
* power up in the other order.
.param tsupply=10n tinput=300n ramp=200n
.option method=gear reltol=1e-3

* supply and input
Vdd vdd 0 pwl(0 0 {tsupply} 0 {tsupply+ramp} {vdd})
Vsrc src 0 pwl(0 0 {tinput} 0 {tinput+ramp} 0.6)
Rsrc src vin 100

* device under test
Xdut vin vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ermo_vco

* readout flip-flop D inputs as phase loads
* Each phase drives only the D-input pair of a kit sg13g2_dfrbp_1 (0.42/0.13 um
* each), since D reaches no other device. The whole flip-flop would triple the
* run time.
XMloadn0 db0 ph0 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp0 db0 ph0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn1 db1 ph1 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp1 db1 ph1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn2 db2 ph2 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp2 db2 ph2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn3 db3 ph3 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp3 db3 ph3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn4 db4 ph4 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp4 db4 ph4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn5 db5 ph5 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp5 db5 ph5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn6 db6 ph6 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp6 db6 ph6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn7 db7 ph7 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp7 db7 ph7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn8 db8 ph8 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp8 db8 ph8 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn9 db9 ph9 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp9 db9 ph9 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMloadn10 db10 ph10 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XMloadp10 db10 ph10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* phase wires to the readout
XCph0 ph0 0 cparasitic c=5f
XCph1 ph1 0 cparasitic c=5f
XCph2 ph2 0 cparasitic c=5f
XCph3 ph3 0 cparasitic c=5f
XCph4 ph4 0 cparasitic c=5f
XCph5 ph5 0 cparasitic c=5f
XCph6 ph6 0 cparasitic c=5f
XCph7 ph7 0 cparasitic c=5f
XCph8 ph8 0 cparasitic c=5f
XCph9 ph9 0 cparasitic c=5f
XCph10 ph10 0 cparasitic c=5f

.tran 0.1n 10u 0 0.5n

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4) v(xdut.p5) v(xdut.n5) v(xdut.p6) v(xdut.n6) v(xdut.p7) v(xdut.n7) v(xdut.p8) v(xdut.n8) v(xdut.p9) v(xdut.n9) v(xdut.p10) v(xdut.n10)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4) v(xdut.p5) v(xdut.n5) v(xdut.p6) v(xdut.n6) v(xdut.p7) v(xdut.n7) v(xdut.p8) v(xdut.n8) v(xdut.p9) v(xdut.n9) v(xdut.p10) v(xdut.n10)
.endc
.end
