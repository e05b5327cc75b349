* ============================================================================
* ermo_delay_cell.sp  Cross-coupled differential ring stage with skip inputs
* ============================================================================
* The NMOS bodies sit on the substrate, so the cell takes a vss port beside
* its rails. The PMOS wells sit on top.
* Every device is one finger, as swept. The kit's model gives a 28 um finger
* 1.7 times the subthreshold current of four 7 um fingers, and the fingered
* ring runs twice as fast with 2.5% nonlinearity.
.subckt ermo_delay_cell inp inn outp outn top bot vss skp skn

* Main inverters
XMp1 outn inp  top top sg13_lv_pmos w=100u l=0.7u ng=1 $ 2.5 times N, as at L = 1 um
XMn1 outn inp  bot vss sg13_lv_nmos w=40u  l=0.7u ng=1 $ same gate area as 28/1, L = 0.7 straightens fast_hot
XMp2 outp inn  top top sg13_lv_pmos w=100u l=0.7u ng=1 $ as XMp1
XMn2 outp inn  bot vss sg13_lv_nmos w=40u  l=0.7u ng=1 $ as XMn1

* Auxiliary latch
* The latch alone holds the two loops in antiphase. It cannot stop the
* three-wave mode at any width tried, so the skip inverters do that.
XMp3 outn outp top top sg13_lv_pmos w=13u  l=0.7u ng=1 $ 0.13 of XMp1, balances tt against the corners
XMn3 outn outp bot vss sg13_lv_nmos w=5.2u l=0.7u ng=1 $ 0.13 of XMn1
XMp4 outp outn top top sg13_lv_pmos w=13u  l=0.7u ng=1 $ as XMp3
XMn4 outp outn bot vss sg13_lv_nmos w=5.2u l=0.7u ng=1 $ as XMn3

* Skip inverters from two stages back
* These lead the main inputs by one stage delay, which helps the fundamental
* and works against the three- and five-wave modes. A PMOS-heavy skip bends
* fast_hot concave and an NMOS-only skip bends tt convex, so N is wider.
XMp5 outn skp  top top sg13_lv_pmos w=2.5u l=0.7u ng=1 $ 0.025 of XMp1, sets the fast_hot bow
XMn5 outn skp  bot vss sg13_lv_nmos w=3u   l=0.7u ng=1 $ 0.075 of XMn1, with XMp5 the least skip that kills three waves
XMp6 outp skn  top top sg13_lv_pmos w=2.5u l=0.7u ng=1 $ as XMp5
XMn6 outp skn  bot vss sg13_lv_nmos w=3u   l=0.7u ng=1 $ as XMn5
.ends ermo_delay_cell
