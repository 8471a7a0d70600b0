.subckt div8 in d2 d4 d8 vdd vss

* TOGGLE STAGES
xs1 in q1 vdd vss div8_toggle_fast
xs2 q1 q2 vdd vss div8_toggle
xs3 q2 q3 vdd vss div8_toggle

* TAP BUFFERS
xb2 q1 d2 vdd vss div8_tap
xb4 q2 d4 vdd vss div8_tap
xb8 q3 d8 vdd vss div8_tap
.ends div8

* TSPC TOGGLE STAGE
* A single flip-flop with q fed back to d, so every power-up state divides by two.
* q is dynamic while clk is low (13 ns at 150 MHz in the last stage).
.subckt div8_toggle_fast clk q vdd vss
XMP1 p1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; 0.6/1.2 for 1.4 GHz at slow (delay_inv_l0p13.txt)
XMP2 a clk p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN1 a q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP3 b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN2 b a n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN3 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP4 q b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 q clk n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN5 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends div8_toggle_fast

.subckt div8_toggle clk q vdd vss
XMP1 p1 q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; half rate and below, 0.4/0.8
XMP2 a clk p1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN1 a q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMP3 b clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 b a n2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN3 n2 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMP4 q b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN4 q clk n3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN5 n3 b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends div8_toggle

* TAP BUFFER
.subckt div8_tap a y vdd vss
XMN1 ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; smallest input on the stage output
XMP1 ab a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 y ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fanout near 4 into a flip-flop clock and 20 fF
XMP2 y ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends div8_tap
