ERMO noise: one ring stage at its crossing, 0.8 V input
* ============================================================================
* noise.sp  Noise of one biased delay cell and its rails
* ============================================================================
* ermo/noise.py adds the corner header, the netlist and the block schematics
* after the title line. KLU stays off, since it breaks .noise.

* supply and input
Vdd vdd 0 {vdd}
Vsrc src 0 dc 0.8 ac 1
Rsrc src vin 100

* feed, as in ermo_vco
Xfeed vin top bot 0 ermo_feed

* device under test, its inputs at the crossing
Xdut     bias bias outp  outn  top bot 0 bias bias ermo_delay_cell

* its loads in the ring: the next stage, the skip inputs of the stage after, a restorer
Xnext    outp outn nextp nextn top bot 0 bias bias ermo_delay_cell
Xafter   bias bias aftp  aftn  top bot 0 outp outn ermo_delay_cell
Xrest    outp outn ph    vdd   0   ermo_restorer

* crossing bias
* Eight cells with every input tied to both outputs sit at their own trip
* point. They hold bias there and draw the rest of an eleven-stage ring's
* current through the feed. Their noise reaches the DUT as common mode only.
Xbias1   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias2   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias3   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias4   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias5   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias6   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias7   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell
Xbias8   bias bias bias  bias  top bot 0 bias bias ermo_delay_cell

.control
op
print v(top) v(bot) v(bias) v(outp) v(outn) i(vsrc)
echo "== differential"
noise v(outp,outn) vsrc dec 10 1e5 1e11 1
print all
echo "== single-ended"
noise v(outp) vsrc dec 10 1e5 1e11 1
print all
* rail noise over the band, input-referred
* noise leaves its totals plot current, so setplot previous reaches the spectrum.
echo "== input"
noise v(top,bot) vsrc dec 10 1 1e5 1
print all
setplot previous
print frequency inoise_spectrum
quit
.endc
.end
