* ============================================================================
* ermo_vco.sp  Resistor-fed ring with level restorers
* ============================================================================
.include ermo_feed.sp
.include ermo_ring.sp
.include ermo_restorer.sp

.subckt ermo_vco vin vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10

* feed and ring
Xfeed vin top bot vss ermo_feed
Xring top bot vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 ermo_ring

* restorers
Xrest0  p0  n0  ph0  vdd vss ermo_restorer
Xrest1  p1  n1  ph1  vdd vss ermo_restorer
Xrest2  p2  n2  ph2  vdd vss ermo_restorer
Xrest3  p3  n3  ph3  vdd vss ermo_restorer
Xrest4  p4  n4  ph4  vdd vss ermo_restorer
Xrest5  p5  n5  ph5  vdd vss ermo_restorer
Xrest6  p6  n6  ph6  vdd vss ermo_restorer
Xrest7  p7  n7  ph7  vdd vss ermo_restorer
Xrest8  p8  n8  ph8  vdd vss ermo_restorer
Xrest9  p9  n9  ph9  vdd vss ermo_restorer
Xrest10 p10 n10 ph10 vdd vss ermo_restorer
.ends ermo_vco
