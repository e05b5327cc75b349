ERMO tune: ring frequency over 17 input levels
* ============================================================================
* tune.sp  Tuning curve of ermo_vco
* ============================================================================
* The level schedule must match level_starts() in ermo/tune.py, which
* counts slow levels longer than fast ones.
.option method=gear reltol=1e-3

* supply and input
Vdd vdd 0 {vdd}
Vsrc src 0 pwl(
+ 0 0  50n 0.600
+ 3.30u 0.600  3.305u 0.625
+ 5.35u 0.625  5.355u 0.650
+ 7.20u 0.650  7.205u 0.675
+ 8.89u 0.675  8.895u 0.700
+ 10.45u 0.700  10.455u 0.725
+ 11.91u 0.725  11.915u 0.750
+ 13.28u 0.750  13.285u 0.775
+ 14.57u 0.775  14.575u 0.800
+ 15.79u 0.800  15.795u 0.825
+ 16.95u 0.825  16.955u 0.850
+ 18.06u 0.850  18.065u 0.875
+ 19.13u 0.875  19.135u 0.900
+ 20.16u 0.900  20.165u 0.925
+ 21.15u 0.925  21.155u 0.950
+ 22.11u 0.950  22.115u 0.975
+ 23.04u 0.975  23.045u 1.000)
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

.tran 0.1n 23.94u 0 0.5n

.control
save v(vin) v(xdut.p0) v(xdut.n0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tune.dat v(vin) v(xdut.p0) v(xdut.n0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
.endc
.end
