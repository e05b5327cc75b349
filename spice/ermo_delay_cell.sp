* ============================================================================
* ermo_delay_cell.sp  Cross-coupled differential ring stage
* ============================================================================
* The NMOS bodies sit on the substrate, so the cell takes a vss port beside
* its rails. The PMOS wells sit on top.
* Every device is one finger, as swept. The kit's model gives a 28 um finger
* 1.7 times the subthreshold current of four 7 um fingers, and the fingered
* ring runs twice as fast with 2.5% nonlinearity.
.subckt ermo_delay_cell inp inn outp outn top bot vss

* Main inverters
XMp1 outn inp  top top sg13_lv_pmos w=70u l=1u ng=1  $ 2.5 times N straightens fast_hot
XMn1 outn inp  bot vss sg13_lv_nmos w=28u l=1u ng=1 $ gate load sets 6 MHz at 107 uA
XMp2 outp inn  top top sg13_lv_pmos w=70u l=1u ng=1  $ as XMp1
XMn2 outp inn  bot vss sg13_lv_nmos w=28u l=1u ng=1 $ as XMn1

* Auxiliary latch
* A quarter of the main width gives the straightest tuning curve. Half the
* width bends it by 1%, and less than a fifth bends it the other way.
XMp3 outn outp top top sg13_lv_pmos w=17.5u l=1u ng=1 $ a quarter of XMp1
XMn3 outn outp bot vss sg13_lv_nmos w=7u  l=1u ng=1 $ a quarter of XMn1
XMp4 outp outn top top sg13_lv_pmos w=17.5u l=1u ng=1 $ as XMp3
XMn4 outp outn bot vss sg13_lv_nmos w=7u  l=1u ng=1 $ as XMn3
.ends ermo_delay_cell
