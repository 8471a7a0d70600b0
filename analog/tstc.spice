* CHAIN LINK
* The set edge goes through the starved footer, the reset through either pull-up, so the whole
* chain drops in parallel when d0 falls instead of rippling.
.subckt tstc_link tap next d0 vbt vdd vss
XPR n d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; reset, n back to vdd in about 0.1 ns
XPT n tap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNT n tap f vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNF f vbt vss vss sg13_lv_nmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u  ; 13 uA, moderate inversion (gmid_nmos_l1.txt)
XCN vss n vss vss sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 7 fF over the swing (moscap_nmos.txt); with the drawn n wire, about 5 fF, T_stage near 0.95 ns with XNF
XPO next n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the next link, a slow inverter and a clamp
XNO next n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends tstc_link

* SLOW INVERTER
* The clamp is the tap two links further on, which rises once the ramp is below 10 %. It holds a
* finished ramp at 0 V against the charge of a hold line, which the starved footer alone can't.
.subckt tstc_slow tap va clamp vbt vdd vss
XPS va tap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; va back to vdd within 0.9 ns of d0 falling
XNS va tap g vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNG g vbt vss vss sg13_lv_nmos w=19.5u l=1u ng=5 ad=6.63p as=6.63p pd=39.68u ps=39.68u  ; five fingers as drawn; tau = Cb vdd / I near 1.55 ns at tt with the drawn va wire
XNC va clamp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCBN vss va vss vss sg13_lv_nmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; Cb upper part, 150 fF above 0.6 V (moscap_nmos.txt)
XCBP vdd va vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; Cb lower part, inverted below about 0.8 V
.ends tstc_slow

* CHAIN BIAS
* The chain's footers set T_DLY + 8 T_stage inside its budget at tt, slow and fast. Every code load is
* a fixed share of its ring node, so the ring's per-line step is the same in every band and the
* chain needs no band trim.
* vbt carries about 1 pF of footer gates, and every pulse kicks it by 14 to 21 mV. The diode runs
* at ten times the current of the first mirror so that vbt is back within 1 mV in about 4 ns,
* before the next pulse at 75 MHz. At 23 uA it took 17 ns, and the next pulse's code moved with
* the width before it.
.subckt tstc_bias vbn vbt vdd vss
XNB m vbn vss vss sg13_lv_nmos w=2.3u l=1u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u  ; 1.15 times the vbn diode, 23 uA (gmid_nmos_l1.txt)
XPD m m vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; pmos diode, as vbp in the bias (gmid_pmos_l1.txt)
XPM vbt m vdd vdd sg13_lv_pmos w=60u l=1u ng=20 ad=20.4p as=20.4p pd=126.8u ps=126.8u  ; ten times XPD in fingers alike, 230 uA; a single 48 um finger carried less than XPD in the kit's model
XND vbt vbt vss vss sg13_lv_nmos w=19.2u l=1u ng=10 ad=6.528p as=6.528p pd=45.2u ps=45.2u  ; 1.92 um fingers at 12 uA/um, for T_stage near 0.96 ns at tt
.ends tstc_bias

* DLY AND FALLING-EDGE DETECTOR
.subckt tstc_timing up cal d0 s sb sd vdd vss

* DLY
* Four l=0.55u inverters and the d0 driver give T_DLY near 1 ns at tt with the drawn d0 wire, so the
* strobe closes well before d0 falls (Eq. 2); one l=0.26u stage takes 55 to 65 ps (delay_inv_l0p26.txt).
XPD0 a1 up vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND0 a1 up vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD1 a2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND1 a2 a1 vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD2 a3 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND2 a3 a2 vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD3 a4 a3 vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND3 a4 a3 vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD4 a5 a4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND4 a5 a4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD5 d0 a5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; d0 fans out to nine reset gates and the first slow inverter
XND5 d0 a5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DELAYED UP
* upd follows the rise of up at once and its fall after T_FED, so a 150 ps pulse still gives a
* full strobe. With even stages a short pulse died in the drawn wire at slow.
XPF0 b1 up vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; slow rise of b1, most of T_FED
XNF0 b1 up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPF1 upd b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNF1 upd b1 vss vss sg13_lv_nmos w=0.4u l=0.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; slow fall of upd, the rest of T_FED

* STRETCHED UP
* uds = up or upd, low while cal is high. It rises with up itself, so even a 150 ps reset pulse
* from the PFD opens a strobe of full width instead of a runt.
XPN1 nq up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPN2 nu upd nq vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN1 nu up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN2 nu upd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPU1 uq cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPU2 uds nu uq vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNU1 uds nu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNU2 uds cal vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STROBE
XPUB upb up vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNUB upb up vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPS1 sb upb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; sb drives eight 4 um pass gates and about 70 fF of drawn wire
XPS2 sb uds vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNS1 sb upb r1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNS2 r1 uds vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XPB1 s sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; s carries about 65 fF of drawn wire
XNB1 s sb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; its fall ends the hold
XPB2 sd s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; rises after s falls, for the dummy switches
XNB2 sd s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends tstc_timing

.subckt tstc up cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd vss
Xchainbias vbn vbt vdd vss tstc_bias
Xtiming up cal d0 s sb sd vdd vss tstc_timing
XPCAL calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNCAL calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CHAIN
Xlink1 d0 t2 d0 vbt vdd vss tstc_link
Xlink2 t2 t3 d0 vbt vdd vss tstc_link
Xlink3 t3 t4 d0 vbt vdd vss tstc_link
Xlink4 t4 t5 d0 vbt vdd vss tstc_link
Xlink5 t5 t6 d0 vbt vdd vss tstc_link
Xlink6 t6 t7 d0 vbt vdd vss tstc_link
Xlink7 t7 t8 d0 vbt vdd vss tstc_link
Xlink8 t8 t9 d0 vbt vdd vss tstc_link
Xlink9 t9 t10 d0 vbt vdd vss tstc_link  ; clamp for the last slow inverter
Xslow1 d0 va1 t3 vbt vdd vss tstc_slow
Xslow2 t2 va2 t4 vbt vdd vss tstc_slow
Xslow3 t3 va3 t5 vbt vdd vss tstc_slow
Xslow4 t4 va4 t6 vbt vdd vss tstc_slow
Xslow5 t5 va5 t7 vbt vdd vss tstc_slow
Xslow6 t6 va6 t8 vbt vdd vss tstc_slow
Xslow7 t7 va7 t9 vbt vdd vss tstc_slow
Xslow8 t8 va8 t10 vbt vdd vss tstc_slow
XDP vdd t9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; the slow inverter load t9 lacks, so link 8 is as slow as the rest
XDN vss t9 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDC vss t10 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SAMPLE AND HOLD
* The pass gates are wide so that one strobe moves a ZERO or ONE line most of the way to its rail
* through the clamp or XPS. The dummy
* nmos is a quarter of the pass nmos because the slow strobe edge sends most channel charge to va.
* cal pulls lines 1 to 4 to ZERO and lines 5 to 8 to ONE, and blocks the strobe in tstc_timing.
XTN1 va1 s st1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP1 va1 sb st1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN1 st1 sd st1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN1 vss st1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 12 fF near ONE (moscap_nmos.txt)
XHP1 vdd st1 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; keeps some hold capacitance near ZERO
XCAL1 st1 cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XTN2 va2 s st2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP2 va2 sb st2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN2 st2 sd st2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN2 vss st2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP2 vdd st2 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL2 st2 cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XTN3 va3 s st3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP3 va3 sb st3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN3 st3 sd st3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN3 vss st3 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP3 vdd st3 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL3 st3 cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XTN4 va4 s st4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP4 va4 sb st4 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN4 st4 sd st4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN4 vss st4 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP4 vdd st4 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL4 st4 cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XTN5 va5 s st5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP5 va5 sb st5 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN5 st5 sd st5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN5 vss st5 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP5 vdd st5 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL5 st5 calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XTN6 va6 s st6 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP6 va6 sb st6 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN6 st6 sd st6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN6 vss st6 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP6 vdd st6 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL6 st6 calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XTN7 va7 s st7 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP7 va7 sb st7 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN7 st7 sd st7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN7 vss st7 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP7 vdd st7 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL7 st7 calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XTN8 va8 s st8 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP8 va8 sb st8 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQN8 st8 sd st8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN8 vss st8 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP8 vdd st8 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCAL8 st8 calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* RAIL FLAGS
* Small long inputs keep the Miller kick into a held line and the crossover current low.
* hi watches line 7, not line 8: the ring stops answering once line 8 is below the code switches'
* threshold, near 7.6 lines, so a flag on line 8 would let the loop's gain fall to nothing first.
XPLO0 lob st1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNLO0 lob st1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPLO1 lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNLO1 lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPHI0 hib st7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHI0 hib st7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPHI1 hic hib vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNHI1 hic hib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPHI2 hi hic vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNHI2 hi hic vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends tstc
