ERMO tune: ring frequency over 17 input levels
* ============================================================================
* tune.sp  Tuning curve of ermo_vco
* ============================================================================
* The level schedule must match LEVELS, LEAD and DWELL in ermo/tune.py.
.param lead=1u dwell=2u edge=5n
.option method=gear reltol=1e-3

* supply and input
Vdd vdd 0 {vdd}
Vsrc src 0 pwl(
+ 0 0  50n 0.6  {lead+1*dwell} 0.600  {lead+1*dwell+edge} 0.625
+ {lead+2*dwell} 0.625  {lead+2*dwell+edge} 0.650  {lead+3*dwell} 0.650
+ {lead+3*dwell+edge} 0.675  {lead+4*dwell} 0.675  {lead+4*dwell+edge} 0.700
+ {lead+5*dwell} 0.700  {lead+5*dwell+edge} 0.725  {lead+6*dwell} 0.725
+ {lead+6*dwell+edge} 0.750  {lead+7*dwell} 0.750  {lead+7*dwell+edge} 0.775
+ {lead+8*dwell} 0.775  {lead+8*dwell+edge} 0.800  {lead+9*dwell} 0.800
+ {lead+9*dwell+edge} 0.825  {lead+10*dwell} 0.825  {lead+10*dwell+edge} 0.850
+ {lead+11*dwell} 0.850  {lead+11*dwell+edge} 0.875  {lead+12*dwell} 0.875
+ {lead+12*dwell+edge} 0.900  {lead+13*dwell} 0.900
+ {lead+13*dwell+edge} 0.925  {lead+14*dwell} 0.925
+ {lead+14*dwell+edge} 0.950  {lead+15*dwell} 0.950
+ {lead+15*dwell+edge} 0.975  {lead+16*dwell} 0.975
+ {lead+16*dwell+edge} 1.000)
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

.tran 0.1n {lead+17*dwell} 0 0.5n

.control
save v(vin) v(xdut.p0) v(xdut.n0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tune.dat v(vin) v(xdut.p0) v(xdut.n0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
.endc
.end
