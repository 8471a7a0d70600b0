.subckt gfmux pll byp sel clr_pll clr_byp rstn out vdd vss

* BYP PIN BUFFER
* First stage ratio set on the BYP path bench so that the slow pin edges (kit buf_4 into 50 fF) keep the duty within 6 ps at every corner.
XMB1n byp_n byp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small pin load
XMB1p byp_n byp vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.561p as=0.561p pd=3.98u ps=3.98u  ; threshold trim
XMB2n byp_buf byp_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives gate and flop clocks
XMB2p byp_buf byp_n vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u  ; wp 1.9 wn, delay_inv_l0p13

* CONTROL
Xreset_inv rst rstn vdd vss sg13g2_inv_1
Xsel_inv sel_n sel vdd vss sg13g2_inv_1
Xpll_rb rb_pll rst clr_pll vdd vss sg13g2_nor2_1
Xbyp_rb rb_byp rst clr_byp vdd vss sg13g2_nor2_1
Xpll_clr_inv clrn_pll clr_pll vdd vss sg13g2_inv_1
Xbyp_clr_inv clrn_byp clr_byp vdd vss sg13g2_inv_1
Xpll_d d_pll sel en_byp vdd vss sg13g2_nor2_1
Xbyp_d d_byp sel_n en_pll vdd vss sg13g2_nor2_1

* PLL SYNCHRONISER
* The enable reaches the gate through a latch that is open only while the clock is low, so a reset
* that clears q2 in a high phase takes effect at the falling edge. The latch is cleared by clr_pll
* alone, because rst must never move the gate in a high phase, and a clock stopped high is dropped
* by its clear. Note that rst reaching the mux in a window of 2 to 16 ps, 245 to 610 ps before a
* rising edge of the selected clock, still clears q2 as the latch closes and cuts that phase.
Xpll_ck ck_pll pll vdd vss sg13g2_inv_1
Xpll_s1 q1_pll q1n_pll ck_pll d_pll rb_pll vdd vss sg13g2_dfrbp_1
Xpll_s2 q2_pll q2n_pll ck_pll q1_pll rb_pll vdd vss sg13g2_dfrbp_1
Xpll_hold en_pll q2_pll pll clrn_pll vdd vss sg13g2_dllrq_1  ; smallest kit latch, one inverter on the clock

* BYP SYNCHRONISER
Xbyp_ck ck_byp byp_buf vdd vss sg13g2_inv_1
Xbyp_s1 q1_byp q1n_byp ck_byp d_byp rb_byp vdd vss sg13g2_dfrbp_1
Xbyp_s2 q2_byp q2n_byp ck_byp q1_byp rb_byp vdd vss sg13g2_dfrbp_1
Xbyp_hold en_byp q2_byp byp_buf clrn_byp vdd vss sg13g2_dllrq_1  ; smallest kit latch, one inverter on the clock

* PLL GATE
XMPLLgp1 g_pll pll vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u  ; wp 1.9 wn
XMPLLgp2 g_pll en_pll vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u
XMPLLgn1 g_pll pll gs_pll vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; clock nearest the output
XMPLLgn2 gs_pll en_pll vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; stack of two, twice wn

* BYP GATE
XMBYPgp1 g_byp byp_buf vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u
XMBYPgp2 g_byp en_byp vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u
XMBYPgn1 g_byp byp_buf gs_byp vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMBYPgn2 gs_byp en_byp vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* OUTPUT NAND
* The pull-down is split into two stacks of opposite order, so both clocks see the same gate.
XMOp1 out g_pll vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u
XMOp2 out g_byp vdd vdd sg13_lv_pmos w=2.28u l=0.13u ng=1 ad=0.7752p as=0.7752p pd=5.24u ps=5.24u
XMOn1 out g_pll os1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMOn2 os1 g_byp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMOn3 out g_byp os2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMOn4 os2 g_pll vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

.ends gfmux
