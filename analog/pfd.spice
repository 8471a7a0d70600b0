.subckt pfd ref fb up dn vdd vss

* INPUT SCHMITT TRIGGERS
* fb gets the same trigger as ref, so both paths to the flip-flops match and the static offset stays small.
xref_st ref refc vdd vss pfd_schmitt
xfb_st fb fbc vdd vss pfd_schmitt

* FLIP-FLOPS
* Kit flip-flops are used for their static storage, since a 50 MHz REF can leave UP set for more than 10 ns at 125 C.
xtie one vdd vss sg13g2_tiehi
xffu upq upqb refc one rstb vdd vss sg13g2_dfrbp_1
xffd dnq dnqb fbc one rstb vdd vss sg13g2_dfrbp_1

* RESET PATH
* No delay is added: the flip-flop's own reset-to-Q already gives a pulse longer than 250 ps at tt.
xnand rstb upq dnq vdd vss sg13g2_nand2_1

* OUTPUT BUFFERS
* dn must see a dummy equal to the converter's input on up, placed where dn is routed.
XMBup1N upb upq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; fanout near 4 from Q
XMBup1P upb upq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBup2N up upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; about 10 fF of input stage and 10 fF of wire (delay_inv_l0p13.txt)
XMBup2P up upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBdn1N dnb dnq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBdn1P dnb dnq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBdn2N dn dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBdn2P dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pfd

* SCHMITT TRIGGER
.subckt pfd_schmitt in out vdd vss
XMS1 sp in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2 inb in sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 sp inb vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XMS6
XMS4 sn in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS5 inb in sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS6 sn inb vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; feedback at half the stack width sets the hysteresis
XMS7 out inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS8 out inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pfd_schmitt
