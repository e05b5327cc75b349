* ============================================================================
* ermo_vco_iq.sp  Matched I/Q pair of resistor-fed rings
* ============================================================================
* The Q core is the mirror image of the I core, so the two feed arrays sit
* side by side on the centre line and face each other across their end
* dummies. The wire loads below are estimates from the drawn core's pin
* places and the kit's extraction table (Metal2 to Metal5 at 88 mOhm/sq,
* Metal2 about 0.075 fF/um and Metal3 2 um wide about 0.09 fF/um to the
* substrate). They are equal for I and Q because the cores are mirrored.
* Wire resistance is a plain R, because the sign-off netlist reader takes the
* kit's cparasitic but refuses its Rparasitic. It does not follow the corner.
.include ermo_vco.sp

.subckt ermo_vco_iq vin_i vin_q vdd vss
+ ph_i0 ph_i1 ph_i2 ph_i3 ph_i4 ph_i5 ph_i6 ph_i7 ph_i8 ph_i9 ph_i10
+ ph_q0 ph_q1 ph_q2 ph_q3 ph_q4 ph_q5 ph_q6 ph_q7 ph_q8 ph_q9 ph_q10

* cores
Xi feed_i vdd_i vss_i ph_i0 ph_i1 ph_i2 ph_i3 ph_i4 ph_i5 ph_i6 ph_i7 ph_i8 ph_i9 ph_i10 ermo_vco
Xq feed_q vdd_q vss_q ph_q0 ph_q1 ph_q2 ph_q3 ph_q4 ph_q5 ph_q6 ph_q7 ph_q8 ph_q9 ph_q10 ermo_vco

* ----------------------------------------------------------------------------
* Input routes
* ----------------------------------------------------------------------------
* Each input runs about 200 um of Metal3, 2 um wide, from its pin to the
* vin end of its feed array on the centre line.
Rin_i vin_i  feed_i 9
Rin_q vin_q  feed_q 9
XCin_i feed_i vss    cparasitic c=18f
XCin_q feed_q vss    cparasitic c=18f

* Coupling between the two input routes and the feed arrays. The routes run
* side by side 2 um apart (about 1.5 fF over 200 um), lumped at the feed end,
* where it is farthest from the sources. The facing A1 segments of the two
* arrays lie 12 um apart behind two end dummies on vss (about 0.2 fF).
XCroute_iq feed_i feed_q cparasitic c=1.5f
XCfeed_iq  feed_i feed_q cparasitic c=0.2f

* ----------------------------------------------------------------------------
* Supply straps
* ----------------------------------------------------------------------------
* vdd and vss reach each core's pins near its feed from the pair's pins on
* the centre line, about 60 um of Metal5 10 um wide each way. The straps are
* the only path the two cores share inside the pair.
Rvdd_i vdd vdd_i 0.5
Rvdd_q vdd vdd_q 0.5
Rvss_i vss vss_i 0.5
Rvss_q vss vss_q 0.5
XCvdd_i vdd_i vss_i cparasitic c=5f
XCvdd_q vdd_q vss_q cparasitic c=5f

* Each core's own decoupling, on its side of the straps. Without it the
* 1 nH bond wires see about 0.1 pF of core, and the sampled pair sweep
* stopped in "timestep too small" at the vdd wire. 70 x 70 um MIM, about
* 7.4 pF a core, puts the wires' resonance near 0.9 GHz, far above the 22 f ripple.
Xdecap_i vdd_i vss_i cap_cmim w=70u l=70u
Xdecap_q vdd_q vss_q cap_cmim w=70u l=70u

* ----------------------------------------------------------------------------
* Phase routes to the readouts
* ----------------------------------------------------------------------------
* The restorers hold the phases interleaved (ph0 ph10 ph1 ph9 ...) and each
* readout takes them in order, so a route runs a mean of about 110 um of
* Metal2 along the restorer row and down to its readout.
XCph_i0  ph_i0  vss cparasitic c=8f
XCph_i1  ph_i1  vss cparasitic c=8f
XCph_i2  ph_i2  vss cparasitic c=8f
XCph_i3  ph_i3  vss cparasitic c=8f
XCph_i4  ph_i4  vss cparasitic c=8f
XCph_i5  ph_i5  vss cparasitic c=8f
XCph_i6  ph_i6  vss cparasitic c=8f
XCph_i7  ph_i7  vss cparasitic c=8f
XCph_i8  ph_i8  vss cparasitic c=8f
XCph_i9  ph_i9  vss cparasitic c=8f
XCph_i10 ph_i10 vss cparasitic c=8f
XCph_q0  ph_q0  vss cparasitic c=8f
XCph_q1  ph_q1  vss cparasitic c=8f
XCph_q2  ph_q2  vss cparasitic c=8f
XCph_q3  ph_q3  vss cparasitic c=8f
XCph_q4  ph_q4  vss cparasitic c=8f
XCph_q5  ph_q5  vss cparasitic c=8f
XCph_q6  ph_q6  vss cparasitic c=8f
XCph_q7  ph_q7  vss cparasitic c=8f
XCph_q8  ph_q8  vss cparasitic c=8f
XCph_q9  ph_q9  vss cparasitic c=8f
XCph_q10 ph_q10 vss cparasitic c=8f
.ends ermo_vco_iq
