* ============================================================================
* ermo_delay_cell.sp  Cross-coupled differential ring stage
* ============================================================================
* The NMOS bodies go to vss, the substrate, so the cell needs a vss port
* beside its rails. The PMOS wells sit on top.
.subckt ermo_delay_cell inp inn outp outn top bot vss

* Main inverters
XMp1 outn inp  top top sg13_lv_pmos w=4u l=1u ng=1 $ long L for matching, twice N for mobility
XMn1 outn inp  bot vss sg13_lv_nmos w=2u l=1u ng=1 $ long L for matching
XMp2 outp inn  top top sg13_lv_pmos w=4u l=1u ng=1 $ as XMp1
XMn2 outp inn  bot vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMn1

* Auxiliary latch
XMp3 outn outp top top sg13_lv_pmos w=2u l=1u ng=1 $ half the main width
XMn3 outn outp bot vss sg13_lv_nmos w=1u l=1u ng=1 $ half the main width
XMp4 outp outn top top sg13_lv_pmos w=2u l=1u ng=1 $ half the main width
XMn4 outp outn bot vss sg13_lv_nmos w=1u l=1u ng=1 $ half the main width
.ends ermo_delay_cell
