.subckt decap vdd vss

* MOS DECOUPLING
* About 13 fF/um2 in inversion (moscap_nmos), so 2000 um2 gives near 27 pF. Fingers of 5 um by 2 um keep the channel resistance low.
XM1 vss vdd vss vss sg13_lv_nmos w=250u l=2u ng=50 ad=47.5p as=49p pd=269u ps=279.6u
XM2 vss vdd vss vss sg13_lv_nmos w=250u l=2u ng=50 ad=47.5p as=49p pd=269u ps=279.6u
XM3 vss vdd vss vss sg13_lv_nmos w=250u l=2u ng=50 ad=47.5p as=49p pd=269u ps=279.6u
XM4 vss vdd vss vss sg13_lv_nmos w=250u l=2u ng=50 ad=47.5p as=49p pd=269u ps=279.6u

.ends decap
