.subckt outbuf in out vdd vss

* TAPERED CHAIN, WP 1.9 WN AFTER THE FIRST STAGE
* Wide devices are split into fingers of at most 4 um. A 57 um single finger in the last stage cut the high phase by 51 ps.
XM1n o1 in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; light load on the mux
XM1p o1 in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; wp 1.47 wn: at 1.9 the BYP path high phase at CLK ran 27 to 57 ps below its low phase, now within 6 ps at tt, slow and fast
XM2n o2 o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; taper 4
XM2p o2 o1 vdd vdd sg13_lv_pmos w=5.7u l=0.13u ng=2 ad=1.083p as=1.938p pd=6.46u ps=12.76u
XM3n o3 o2 vss vss sg13_lv_nmos w=10u l=0.13u ng=3 ad=2.4p as=2.4p pd=14.7733u ps=14.7733u  ; taper 3.3
XM3p o3 o2 vdd vdd sg13_lv_pmos w=19u l=0.13u ng=5 ad=4.18p as=4.18p pd=25u ps=25u
XM4n out o3 vss vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=5.7p as=6.825p pd=33.04u ps=41.14u  ; 0.3 pF at fanout near 3
XM4p out o3 vdd vdd sg13_lv_pmos w=57u l=0.13u ng=15 ad=11.4p as=11.4p pd=66.8u ps=66.8u

.ends outbuf
