* ============================================================================
* ermo_restorer.sp  Ring phase to full-rail level restorer
* ============================================================================
.subckt ermo_restorer inp inn out vdd vss

* Input stage
* The tail holds 1.6 uA with 0.1 V across it at slow_cold, where the pair
* leaves it no more headroom at 0.495 V common mode.
XMt  tail vss  vdd  vdd sg13_lv_pmos w=0.3u  l=1.6u  ng=1 $ about 5 uA at tt
XM1  x    inp  tail vdd sg13_lv_pmos w=2u    l=1u    ng=1 $ fixed ring node load
XM2  y    inn  tail vdd sg13_lv_pmos w=2u    l=1u    ng=1 $ fixed ring node load

* Stage loads
* The diodes give the falling node a discharge path. A bare cross-coupled
* load has none and stays latched whatever the inputs do. The cross-coupled
* devices are a third wider than the diodes. The stage then switches when
* one side carries 1.33 times the other's current, a ratio that does not
* move with the tail current, and it still never rests balanced.
XNd1 x    x    vss  vss sg13_lv_nmos w=0.15u l=0.25u ng=1 $ small gate load on x
XNd2 y    y    vss  vss sg13_lv_nmos w=0.15u l=0.25u ng=1 $ small gate load on y
XNc1 x    y    vss  vss sg13_lv_nmos w=0.2u  l=0.25u ng=1 $ 1.33 times the diode
XNc2 y    x    vss  vss sg13_lv_nmos w=0.2u  l=0.25u ng=1 $ 1.33 times the diode

* Level shifter
* x and y reach only the tail node, so a cross-coupled PMOS pair lifts them
* to vdd. The pull-downs mirror ten times the diode current and must beat
* the pull-ups at every corner.
XNa  a    x    vss  vss sg13_lv_nmos w=1.5u  l=0.25u ng=1 $ ten times the diode
XNb  b    y    vss  vss sg13_lv_nmos w=1.5u  l=0.25u ng=1 $ ten times the diode
XPa  a    b    vdd  vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 $ charges a and its wiring
XPb  b    a    vdd  vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 $ charges b and its wiring

* Output inverter
* The NMOS is four times the PMOS, so the slow rise of b is seen early.
XMpo out  b    vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ low trip point
XMno out  b    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ low trip point

.ends ermo_restorer
