* ============================================================================
* ermo_ring.sp  Eleven-stage differential ring
* ============================================================================
.include ermo_delay_cell.sp

.subckt ermo_ring top bot vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10

* Stages
* Each stage is non-inverting for the differential signal, so stage 0 takes
* its inputs crossed to make the ring invert once.
Xstage0  n10 p10 p0  n0  top bot vss ermo_delay_cell
Xstage1  p0  n0  p1  n1  top bot vss ermo_delay_cell
Xstage2  p1  n1  p2  n2  top bot vss ermo_delay_cell
Xstage3  p2  n2  p3  n3  top bot vss ermo_delay_cell
Xstage4  p3  n3  p4  n4  top bot vss ermo_delay_cell
Xstage5  p4  n4  p5  n5  top bot vss ermo_delay_cell
Xstage6  p5  n5  p6  n6  top bot vss ermo_delay_cell
Xstage7  p6  n6  p7  n7  top bot vss ermo_delay_cell
Xstage8  p7  n7  p8  n8  top bot vss ermo_delay_cell
Xstage9  p8  n8  p9  n9  top bot vss ermo_delay_cell
Xstage10 p9  n9  p10 n10 top bot vss ermo_delay_cell

* phase wires to the restorers, about 100 um each
XCp0  p0  vss cparasitic c=10f
XCn0  n0  vss cparasitic c=10f
XCp1  p1  vss cparasitic c=10f
XCn1  n1  vss cparasitic c=10f
XCp2  p2  vss cparasitic c=10f
XCn2  n2  vss cparasitic c=10f
XCp3  p3  vss cparasitic c=10f
XCn3  n3  vss cparasitic c=10f
XCp4  p4  vss cparasitic c=10f
XCn4  n4  vss cparasitic c=10f
XCp5  p5  vss cparasitic c=10f
XCn5  n5  vss cparasitic c=10f
XCp6  p6  vss cparasitic c=10f
XCn6  n6  vss cparasitic c=10f
XCp7  p7  vss cparasitic c=10f
XCn7  n7  vss cparasitic c=10f
XCp8  p8  vss cparasitic c=10f
XCn8  n8  vss cparasitic c=10f
XCp9  p9  vss cparasitic c=10f
XCn9  n9  vss cparasitic c=10f
XCp10 p10 vss cparasitic c=10f
XCn10 n10 vss cparasitic c=10f
.ends ermo_ring
