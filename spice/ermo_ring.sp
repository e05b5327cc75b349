* ============================================================================
* ermo_ring.sp  Eleven-stage differential ring
* ============================================================================
.include ermo_delay_cell.sp

.subckt ermo_ring top bot vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10

* Stages
* Each stage is non-inverting for the differential signal, so stage 0 takes
* its inputs crossed to make the ring invert once. The skip inputs come from
* two stages back, crossed likewise where they pass the twist.
Xstage0  n10 p10 p0  n0  top bot vss n9  p9  ermo_delay_cell
Xstage1  p0  n0  p1  n1  top bot vss n10 p10 ermo_delay_cell
Xstage2  p1  n1  p2  n2  top bot vss p0  n0  ermo_delay_cell
Xstage3  p2  n2  p3  n3  top bot vss p1  n1  ermo_delay_cell
Xstage4  p3  n3  p4  n4  top bot vss p2  n2  ermo_delay_cell
Xstage5  p4  n4  p5  n5  top bot vss p3  n3  ermo_delay_cell
Xstage6  p5  n5  p6  n6  top bot vss p4  n4  ermo_delay_cell
Xstage7  p6  n6  p7  n7  top bot vss p5  n5  ermo_delay_cell
Xstage8  p7  n7  p8  n8  top bot vss p6  n6  ermo_delay_cell
Xstage9  p8  n8  p9  n9  top bot vss p7  n7  ermo_delay_cell
Xstage10 p9  n9  p10 n10 top bot vss p8  n8  ermo_delay_cell

.ends ermo_ring
