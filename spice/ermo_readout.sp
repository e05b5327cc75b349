* ============================================================================
* ermo_readout.sp  Phase sampling and edge detection for eleven phases
* ============================================================================

.subckt ermo_readout ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss

* ----------------------------------------------------------------------------
* Clock tree and reset buffer
* ----------------------------------------------------------------------------
* Both flip-flops of a phase hang on the same leaf, so that skew between
* leaves cannot eat the hold margin of the second sample.
Xclk_root   clk_root   clk        vdd vss sg13g2_buf_2
Xclk_leaf0  clk_leaf0  clk_root   vdd vss sg13g2_buf_2   $ 8 flip-flops, phases 0 to 3
Xclk_leaf1  clk_leaf1  clk_root   vdd vss sg13g2_buf_2   $ 8 flip-flops, phases 4 to 7
Xclk_leaf2  clk_leaf2  clk_root   vdd vss sg13g2_buf_2   $ 6 flip-flops, phases 8 to 10
Xrst_buf    rst_buf    rst_n      vdd vss sg13g2_buf_2   $ 22 reset pins, slow edge allowed

* ----------------------------------------------------------------------------
* Sampling flip-flops and edge XORs
* ----------------------------------------------------------------------------
* phase 0
Xfirst0     first0     first_n0    clk_leaf0  ph0       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond0    second0    second_n0   clk_leaf0  first0    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge0      d0         first0      second0                       vdd  vss  sg13g2_xor2_1

* phase 1
Xfirst1     first1     first_n1    clk_leaf0  ph1       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond1    second1    second_n1   clk_leaf0  first1    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge1      d1         first1      second1                       vdd  vss  sg13g2_xor2_1

* phase 2
Xfirst2     first2     first_n2    clk_leaf0  ph2       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond2    second2    second_n2   clk_leaf0  first2    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge2      d2         first2      second2                       vdd  vss  sg13g2_xor2_1

* phase 3
Xfirst3     first3     first_n3    clk_leaf0  ph3       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond3    second3    second_n3   clk_leaf0  first3    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge3      d3         first3      second3                       vdd  vss  sg13g2_xor2_1

* phase 4
Xfirst4     first4     first_n4    clk_leaf1  ph4       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond4    second4    second_n4   clk_leaf1  first4    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge4      d4         first4      second4                       vdd  vss  sg13g2_xor2_1

* phase 5
Xfirst5     first5     first_n5    clk_leaf1  ph5       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond5    second5    second_n5   clk_leaf1  first5    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge5      d5         first5      second5                       vdd  vss  sg13g2_xor2_1

* phase 6
Xfirst6     first6     first_n6    clk_leaf1  ph6       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond6    second6    second_n6   clk_leaf1  first6    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge6      d6         first6      second6                       vdd  vss  sg13g2_xor2_1

* phase 7
Xfirst7     first7     first_n7    clk_leaf1  ph7       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond7    second7    second_n7   clk_leaf1  first7    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge7      d7         first7      second7                       vdd  vss  sg13g2_xor2_1

* phase 8
Xfirst8     first8     first_n8    clk_leaf2  ph8       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond8    second8    second_n8   clk_leaf2  first8    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge8      d8         first8      second8                       vdd  vss  sg13g2_xor2_1

* phase 9
Xfirst9     first9     first_n9    clk_leaf2  ph9       rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond9    second9    second_n9   clk_leaf2  first9    rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge9      d9         first9      second9                       vdd  vss  sg13g2_xor2_1

* phase 10
Xfirst10    first10    first_n10   clk_leaf2  ph10      rst_buf  vdd  vss  sg13g2_dfrbp_1
Xsecond10   second10   second_n10  clk_leaf2  first10   rst_buf  vdd  vss  sg13g2_dfrbp_1
Xedge10     d10        first10     second10                      vdd  vss  sg13g2_xor2_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCclk_root   clk_root   vss cparasitic c=6f
XCclk_leaf0  clk_leaf0  vss cparasitic c=10f
XCclk_leaf1  clk_leaf1  vss cparasitic c=10f
XCclk_leaf2  clk_leaf2  vss cparasitic c=8f
XCrst_buf    rst_buf    vss cparasitic c=20f

XCfirst0     first0     vss  cparasitic  c=2f
XCsecond0    second0    vss  cparasitic  c=2f
XCd0         d0         vss  cparasitic  c=3f
XCfirst1     first1     vss  cparasitic  c=2f
XCsecond1    second1    vss  cparasitic  c=2f
XCd1         d1         vss  cparasitic  c=3f
XCfirst2     first2     vss  cparasitic  c=2f
XCsecond2    second2    vss  cparasitic  c=2f
XCd2         d2         vss  cparasitic  c=3f
XCfirst3     first3     vss  cparasitic  c=2f
XCsecond3    second3    vss  cparasitic  c=2f
XCd3         d3         vss  cparasitic  c=3f
XCfirst4     first4     vss  cparasitic  c=2f
XCsecond4    second4    vss  cparasitic  c=2f
XCd4         d4         vss  cparasitic  c=3f
XCfirst5     first5     vss  cparasitic  c=2f
XCsecond5    second5    vss  cparasitic  c=2f
XCd5         d5         vss  cparasitic  c=3f
XCfirst6     first6     vss  cparasitic  c=2f
XCsecond6    second6    vss  cparasitic  c=2f
XCd6         d6         vss  cparasitic  c=3f
XCfirst7     first7     vss  cparasitic  c=2f
XCsecond7    second7    vss  cparasitic  c=2f
XCd7         d7         vss  cparasitic  c=3f
XCfirst8     first8     vss  cparasitic  c=2f
XCsecond8    second8    vss  cparasitic  c=2f
XCd8         d8         vss  cparasitic  c=3f
XCfirst9     first9     vss  cparasitic  c=2f
XCsecond9    second9    vss  cparasitic  c=2f
XCd9         d9         vss  cparasitic  c=3f
XCfirst10    first10    vss  cparasitic  c=2f
XCsecond10   second10   vss  cparasitic  c=2f
XCd10        d10        vss  cparasitic  c=3f

.ends ermo_readout
