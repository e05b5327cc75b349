* ============================================================================
* ermo_feed.sp  Matched rppd feed resistors of the ring
* ============================================================================
* Rtop (vin to top) and Rbot (bot to vss) are four unit segments each, drawn
* interdigitated as D A B A B A B A B D. The dummies sit on vss at both ends.
.subckt ermo_feed vin top bot vss

* Rtop
XRt1 vin  t1   vss rppd w=2u l=3.2u $ 1.8 kOhm in four, 2 um wide for matching
XRt2 t1   t2   vss rppd w=2u l=3.2u $ unit segment
XRt3 t2   t3   vss rppd w=2u l=3.2u $ unit segment
XRt4 t3   top  vss rppd w=2u l=3.2u $ unit segment

* Rbot
XRb1 bot  b1   vss rppd w=2u l=3.2u $ 1.8 kOhm in four, 2 um wide for matching
XRb2 b1   b2   vss rppd w=2u l=3.2u $ unit segment
XRb3 b2   b3   vss rppd w=2u l=3.2u $ unit segment
XRb4 b3   vss  vss rppd w=2u l=3.2u $ unit segment

* End dummies
XRd1 vss  vss  vss rppd w=2u l=3.2u $ same as a unit segment
XRd2 vss  vss  vss rppd w=2u l=3.2u $ same as a unit segment
.ends ermo_feed
