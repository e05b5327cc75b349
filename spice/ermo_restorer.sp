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
* devices are twice the diodes to keep a small hysteresis, so the stage
* never rests balanced, not even at power-up with equal inputs.
XNd1 x    x    vss  vss sg13_lv_nmos w=0.3u  l=0.5u  ng=1 $ mirror reference
XNd2 y    y    vss  vss sg13_lv_nmos w=0.3u  l=0.5u  ng=1 $ mirror reference
XNc1 x    y    vss  vss sg13_lv_nmos w=0.6u  l=0.5u  ng=1 $ twice the diode
XNc2 y    x    vss  vss sg13_lv_nmos w=0.6u  l=0.5u  ng=1 $ twice the diode

* Level shifter
* x and y reach only the tail node, so a cross-coupled PMOS pair lifts them
* to vdd. The pull-downs mirror five times the tail current and must beat
* the pull-ups, which carry about the tail current at every corner.
XNa  a    x    vss  vss sg13_lv_nmos w=1.5u  l=0.5u  ng=1 $ five times the diode
XNb  b    y    vss  vss sg13_lv_nmos w=1.5u  l=0.5u  ng=1 $ five times the diode
XPa  a    b    vdd  vdd sg13_lv_pmos w=0.15u l=0.9u  ng=1 $ near the tail current
XPb  b    a    vdd  vdd sg13_lv_pmos w=0.15u l=0.9u  ng=1 $ near the tail current

* Output inverter
XMpo out  b    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ one flip-flop D pin
XMno out  b    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ one flip-flop D pin

.ends ermo_restorer
