* ============================================================================
* ermo_adder.sp  Eleven-input popcount from kit cells
* ============================================================================
* Full adder: sum = a ^ b ^ c, carry = (a ^ b) & c | a & b, with the latest
* input on c so that it passes one xor2 or one a21o only.

.subckt ermo_adder d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 y0 y1 y2 y3 vdd vss

* ----------------------------------------------------------------------------
* Level 1, weight 1 inputs
* ----------------------------------------------------------------------------
* full adder a (d0 d1 d2)
Xa_p   a_p   d0    d1          vdd vss sg13g2_xor2_1
Xa_g   a_g   d0    d1          vdd vss sg13g2_and2_1
Xa_s   a_s   a_p   d2          vdd vss sg13g2_xor2_1
Xa_c   a_c   a_p   d2    a_g   vdd vss sg13g2_a21o_1

* full adder b (d3 d4 d5)
Xb_p   b_p   d3    d4          vdd vss sg13g2_xor2_1
Xb_g   b_g   d3    d4          vdd vss sg13g2_and2_1
Xb_s   b_s   b_p   d5          vdd vss sg13g2_xor2_1
Xb_c   b_c   b_p   d5    b_g   vdd vss sg13g2_a21o_1

* full adder c (d6 d7 d8)
Xc_p   c_p   d6    d7          vdd vss sg13g2_xor2_1
Xc_g   c_g   d6    d7          vdd vss sg13g2_and2_1
Xc_s   c_s   c_p   d8          vdd vss sg13g2_xor2_1
Xc_c   c_c   c_p   d8    c_g   vdd vss sg13g2_a21o_1

* half adder h (d9 d10)
Xh_s   h_s   d9    d10         vdd vss sg13g2_xor2_1
Xh_c   h_c   d9    d10         vdd vss sg13g2_and2_1

* ----------------------------------------------------------------------------
* Level 2, three sums and three carries
* ----------------------------------------------------------------------------
* full adder d (a_s b_s c_s), weight 1
Xd_p   d_p   a_s   b_s         vdd vss sg13g2_xor2_1
Xd_g   d_g   a_s   b_s         vdd vss sg13g2_and2_1
Xd_s   d_s   d_p   c_s         vdd vss sg13g2_xor2_1
Xd_c   d_c   d_p   c_s   d_g   vdd vss sg13g2_a21o_1

* full adder e (a_c b_c c_c), weight 2
Xe_p   e_p   a_c   b_c         vdd vss sg13g2_xor2_1
Xe_g   e_g   a_c   b_c         vdd vss sg13g2_and2_1
Xe_s   e_s   e_p   c_c         vdd vss sg13g2_xor2_1
Xe_c   e_c   e_p   c_c   e_g   vdd vss sg13g2_a21o_1

* ----------------------------------------------------------------------------
* Level 3
* ----------------------------------------------------------------------------
* half adder k (d_s h_s), weight 1
Xk_s   y0    d_s   h_s         vdd vss sg13g2_xor2_1
Xk_c   k_c   d_s   h_s         vdd vss sg13g2_and2_1

* full adder f (h_c d_c e_s), weight 2
Xf_p   f_p   h_c   d_c         vdd vss sg13g2_xor2_1
Xf_g   f_g   h_c   d_c         vdd vss sg13g2_and2_1
Xf_s   f_s   f_p   e_s         vdd vss sg13g2_xor2_1
Xf_c   f_c   f_p   e_s   f_g   vdd vss sg13g2_a21o_1

* ----------------------------------------------------------------------------
* Level 4, weight 2 and weight 4
* ----------------------------------------------------------------------------
* half adder m (f_s k_c), weight 2
Xm_s   y1    f_s   k_c         vdd vss sg13g2_xor2_1
Xm_c   m_c   f_s   k_c         vdd vss sg13g2_and2_1

* full adder n (e_c f_c m_c), weight 4
Xn_p   n_p   e_c   f_c         vdd vss sg13g2_xor2_1
Xn_g   n_g   e_c   f_c         vdd vss sg13g2_and2_1
Xn_s   y2    n_p   m_c         vdd vss sg13g2_xor2_1
Xn_c   y3    n_p   m_c   n_g   vdd vss sg13g2_a21o_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimated from a compact placement of 34 cells: 2 fF on nets that stay
* inside one adder, 3 fF on nets that cross to the next level.
XCa_p  a_p   vss cparasitic c=2f
XCa_g  a_g   vss cparasitic c=2f
XCa_s  a_s   vss cparasitic c=3f
XCa_c  a_c   vss cparasitic c=3f
XCb_p  b_p   vss cparasitic c=2f
XCb_g  b_g   vss cparasitic c=2f
XCb_s  b_s   vss cparasitic c=3f
XCb_c  b_c   vss cparasitic c=3f
XCc_p  c_p   vss cparasitic c=2f
XCc_g  c_g   vss cparasitic c=2f
XCc_s  c_s   vss cparasitic c=3f
XCc_c  c_c   vss cparasitic c=3f
XCh_s  h_s   vss cparasitic c=3f
XCh_c  h_c   vss cparasitic c=3f
XCd_p  d_p   vss cparasitic c=2f
XCd_g  d_g   vss cparasitic c=2f
XCd_s  d_s   vss cparasitic c=3f
XCd_c  d_c   vss cparasitic c=3f
XCe_p  e_p   vss cparasitic c=2f
XCe_g  e_g   vss cparasitic c=2f
XCe_s  e_s   vss cparasitic c=3f
XCe_c  e_c   vss cparasitic c=3f
XCk_c  k_c   vss cparasitic c=3f
XCf_p  f_p   vss cparasitic c=2f
XCf_g  f_g   vss cparasitic c=2f
XCf_s  f_s   vss cparasitic c=3f
XCf_c  f_c   vss cparasitic c=3f
XCm_c  m_c   vss cparasitic c=3f
XCn_p  n_p   vss cparasitic c=2f
XCn_g  n_g   vss cparasitic c=2f
XCy0   y0    vss cparasitic c=2f
XCy1   y1    vss cparasitic c=2f
XCy2   y2    vss cparasitic c=2f
XCy3   y3    vss cparasitic c=2f

.ends ermo_adder
