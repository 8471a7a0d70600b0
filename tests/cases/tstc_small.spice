* two-level converter piece for the layout script's tests
.subckt inner a y d0 vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN y a m vss sg13_lv_nmos w=4u l=1u ng=2
XR m d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inner

.subckt tstc up st1 vdd vss
Xone up mid up vdd vss inner
XL st1 mid vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  ; a comment
Cw mid vss 5f
.ends tstc
