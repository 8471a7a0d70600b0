.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Cw m vss 2f
XR y vss vss rppd w=0.5u l=2u
.ends
.subckt top a y vdd vss
X1 a b vdd vss pair
X2 b c vdd vss pair
X3 c y vdd vss inv
+ 
.ends
