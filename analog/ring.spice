.subckt ring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp out vdd vss

* HEADER
XH vring vbp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u               ; 16 uA/um saturated at vbp (gmid_pmos_l0p13.txt), about 9 uA/um at the 0.1 V drop it runs at
XE vring en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                   ; holds vring at vdd while stopped
XD0 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u                   ; about 5 pF in all (moscap_nmos.txt)
XD1 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XD2 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XD3 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* STAGES
* Stage 1 is a NAND with en, so en=0 parks the ring at n1 high, n2 low, n3 high. Stages 2 and 3
* carry the same series and parallel devices, tied on, to keep the three stages alike.
XP1 n1 n3 vring vdd sg13_lv_pmos w=6.2u l=0.26u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u              ; twice minimum length for flicker noise, wp/wn 2 (delay_inv_l0p26.txt)
XN1 n1 n3 m1 vss sg13_lv_nmos w=3.1u l=0.26u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNE1 m1 en vss vss sg13_lv_nmos w=6.2u l=0.13u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u               ; twice the stage nmos, small share of the pull-down
XPE1 n1 en vring vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2 n2 n1 vring vdd sg13_lv_pmos w=6.2u l=0.26u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XN2 n2 n1 m2 vss sg13_lv_nmos w=3.1u l=0.26u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNE2 m2 vdd vss vss sg13_lv_nmos w=6.2u l=0.13u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XPE2 n2 vdd vring vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP3 n3 n2 vring vdd sg13_lv_pmos w=6.2u l=0.26u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XN3 n3 n2 m3 vss sg13_lv_nmos w=3.1u l=0.26u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNE3 m3 vdd vss vss sg13_lv_nmos w=6.2u l=0.13u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XPE3 n3 vdd vring vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FAST DRIVE
* The upper sixteen bands add a second inverter to every stage. The drive step is about the span
* of the 4-bit cap bank, so the frequency steps geometrically across band 15 to 16 and the bank
* only needs 15 units.
XPX1 n1 n3 vfast vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u             ; 1.4 times the stage drive, set on the band 15 to 16 step
XNX1 n1 n3 gfast vss sg13_lv_nmos w=4.4u l=0.26u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XPX2 n2 n1 vfast vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u
XNX2 n2 n1 gfast vss sg13_lv_nmos w=4.4u l=0.26u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XPX3 n3 n2 vfast vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u
XNX3 n3 n2 gfast vss sg13_lv_nmos w=4.4u l=0.26u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XPF vfast slow vring vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u             ; rail switch, shared by the three stages
XNF gfast fast vss vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u               ; rail switch, shared by the three stages
XGP1 slow band4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           ; nand of band4 and en
XGP2 slow en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN1 slow band4 g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN2 g1 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGIP fast slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGIN fast slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* BAND SWITCH GATES
XIP0 on0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            ; static, minimum
XIN0 on0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP1 on1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN1 on1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2 on2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN2 on2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP3 on3 band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN3 on3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LOADS ON EVERY RING NODE
XBASE_n1 n1 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_base
XBANK0_n1 n1 on0 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank0
XBANK1_n1 n1 on1 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank1
XBANK2_n1 n1 on2 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank2
XBANK3_n1 n1 on3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank3
Cw_n1 n1 vss 10f  ; estimated wire load
XBASE_n2 n2 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_base
XBANK0_n2 n2 on0 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank0
XBANK1_n2 n2 on1 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank1
XBANK2_n2 n2 on2 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank2
XBANK3_n2 n2 on3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank3
Cw_n2 n2 vss 10f  ; estimated wire load
XBASE_n3 n3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_base
XBANK0_n3 n3 on0 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank0
XBANK1_n3 n3 on1 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank1
XBANK2_n3 n3 on2 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank2
XBANK3_n3 n3 on3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_bank3
Cw_n3 n3 vss 10f  ; estimated wire load

* OUTPUT BUFFER
* Taken from n3, with the same input inverter on n1 and n2 so the three nodes stay loaded alike.
XBP_n3 b1 n3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                  ; light load on the ring node
XBN_n3 b1 n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBP_n1 d1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBN_n1 d1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBP_n2 d2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBN_n2 d2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XOP out b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                    ; div8 clock input, gfmux pll input and wire
XON out b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_out out vss 10f  ; estimated wire load
.ends ring

.subckt ring_base x st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XF vss x vss vss sg13_lv_nmos w=13.3u l=1u ng=3 ad=3.192p as=3.192p pd=19.17u ps=19.17u                  ; fixed cap, sets the top band with the stage loads (moscap_nmos.txt)
* Code loads for the fixed part of the node: every line about 1.7 % of it.
XS1 x st1 c1 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u                  ; wide against its cap so the share holds at every band (switched_load.txt)
XC1 c1 vdd c1 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u               ; gate at vdd, inverted over the 0 to 0.75 V swing
XS2 x st2 c2 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC2 c2 vdd c2 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS3 x st3 c3 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC3 c3 vdd c3 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS4 x st4 c4 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC4 c4 vdd c4 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS5 x st5 c5 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC5 c5 vdd c5 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS6 x st6 c6 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC6 c6 vdd c6 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS7 x st7 c7 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC7 c7 vdd c7 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
XS8 x st8 c8 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XC8 c8 vdd c8 vss sg13_lv_nmos w=0.54u l=0.5u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
.ends ring_base

.subckt ring_bank0 x on st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XB x on u vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u                     ; weight 1
XU u vdd u vss sg13_lv_nmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u
XS1 u st1 c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC1 c1 vdd c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                ; unit's own code share
XS2 u st2 c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC2 c2 vdd c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS3 u st3 c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC3 c3 vdd c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS4 u st4 c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC4 c4 vdd c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS5 u st5 c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC5 c5 vdd c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS6 u st6 c6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC6 c6 vdd c6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS7 u st7 c7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC7 c7 vdd c7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS8 u st8 c8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC8 c8 vdd c8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ring_bank0

.subckt ring_bank1 x on st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XB x on u vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u                     ; weight 2
XU u vdd u vss sg13_lv_nmos w=2.34u l=1u ng=1 ad=0.7956p as=0.7956p pd=5.36u ps=5.36u
XS1 u st1 c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC1 c1 vdd c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                ; unit's own code share
XS2 u st2 c2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC2 c2 vdd c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS3 u st3 c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC3 c3 vdd c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS4 u st4 c4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC4 c4 vdd c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS5 u st5 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC5 c5 vdd c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS6 u st6 c6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC6 c6 vdd c6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS7 u st7 c7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC7 c7 vdd c7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS8 u st8 c8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC8 c8 vdd c8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ring_bank1

.subckt ring_bank2 x on st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XB x on u vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u                     ; weight 4
XU u vdd u vss sg13_lv_nmos w=4.68u l=1u ng=1 ad=1.591p as=1.591p pd=10.04u ps=10.04u
XS1 u st1 c1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1 c1 vdd c1 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u         ; unit's own code share
XS2 u st2 c2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2 c2 vdd c2 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS3 u st3 c3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC3 c3 vdd c3 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS4 u st4 c4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC4 c4 vdd c4 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS5 u st5 c5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC5 c5 vdd c5 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS6 u st6 c6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC6 c6 vdd c6 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS7 u st7 c7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC7 c7 vdd c7 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
XS8 u st8 c8 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC8 c8 vdd c8 vss sg13_lv_nmos w=0.154u l=0.13u ng=1 ad=0.05236p as=0.05236p pd=0.988u ps=0.988u
.ends ring_bank2

.subckt ring_bank3 x on st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XB x on u vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u                    ; weight 8
XU u vdd u vss sg13_lv_nmos w=9.36u l=1u ng=2 ad=1.778p as=3.182p pd=10.12u ps=20.08u
XS1 u st1 c1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC1 c1 vdd c1 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u           ; unit's own code share
XS2 u st2 c2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC2 c2 vdd c2 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS3 u st3 c3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC3 c3 vdd c3 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS4 u st4 c4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC4 c4 vdd c4 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS5 u st5 c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC5 c5 vdd c5 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS6 u st6 c6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC6 c6 vdd c6 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS7 u st7 c7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC7 c7 vdd c7 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
XS8 u st8 c8 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XC8 c8 vdd c8 vss sg13_lv_nmos w=0.308u l=0.13u ng=1 ad=0.1047p as=0.1047p pd=1.296u ps=1.296u
.ends ring_bank3
