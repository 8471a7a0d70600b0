.subckt ring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp out vdd vss

* HEADER
XH vring vbp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u               ; 16 uA/um saturated at vbp (gmid_pmos_l0p13.txt), about 9 uA/um at the 0.1 V drop it runs at
XE vring en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                   ; holds vring at vdd while stopped
XD0 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u                   ; about 5 pF in all (moscap_nmos.txt)
XD1 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XD2 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XD3 vss vring vss vss sg13_lv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* STAGES
* Stage 1 is a NAND with en, so en=0 parks the ring at n1 high, n2 low, n3 high. Stages 2 and 3
* carry the same series and parallel devices, tied on, to keep the three stages alike.
XP1 n1 n3 vring vdd sg13_lv_pmos w=15u l=0.26u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u                  ; twice minimum length for flicker noise, wp/wn 2 (delay_inv_l0p26.txt), sized for the top band
XN1 n1 n3 m1 vss sg13_lv_nmos w=7.5u l=0.26u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u
XNE1 m1 en vss vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u                   ; twice the stage nmos, small share of the pull-down
XPE1 n1 en vring vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                  ; settles n1 to the rail within 8 ns of en falling, against the band 0 load
XP2 n2 n1 vring vdd sg13_lv_pmos w=15u l=0.26u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
XN2 n2 n1 m2 vss sg13_lv_nmos w=7.5u l=0.26u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u
XNE2 m2 vdd vss vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
XPE2 n2 vdd vring vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP3 n3 n2 vring vdd sg13_lv_pmos w=15u l=0.26u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
XN3 n3 n2 m3 vss sg13_lv_nmos w=7.5u l=0.26u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u
XNE3 m3 vdd vss vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
XPE3 n3 vdd vring vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* BAND DECODE
* Static lines, so every gate is of minimum size.
XIP0 on0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN0 on0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP1 on1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN1 on1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2 on2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN2 on2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP3 off3 band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN3 off3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP4 off4 band4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN4 off4 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* segment select, one-hot from band4 and band3
XRPS3a pS3 off4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRPS3b seg3 off3 pS3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRNS3a seg3 off4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNS3b seg3 off3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRPS2a pS2 off4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRPS2b seg2 band3 pS2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRNS2a seg2 off4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNS2b seg2 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRPS1a pS1 band4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRPS1b seg1 off3 pS1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRNS1a seg1 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNS1b seg1 off3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRPS0a pS0 band4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRPS0b seg0 band3 pS0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRNS0a seg0 band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNS0b seg0 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LOADS ON EVERY RING NODE
XLOAD_n1 n1 on0 on1 on2 seg0 seg1 seg2 seg3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_load
Cw_n1 n1 vss 10f  ; estimated wire load
XLOAD_n2 n2 on0 on1 on2 seg0 seg1 seg2 seg3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_load
Cw_n2 n2 vss 10f  ; estimated wire load
XLOAD_n3 n3 on0 on1 on2 seg0 seg1 seg2 seg3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_load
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

* Every code load is a fixed share of the capacitance it rides on, so the span holds over the bands.
* Segment m is picked by band4..band3 and carries its own step cap and its own 3-bit bank, graded so
* that the bank's top step is near 4 % in every segment. The bank carries no code loads of its own
* except a shared band2 share, which keeps the span from sagging in the lower half of each segment.
* A segment's smallest load is above the next segment's largest, so the band order is monotonic at
* every corner.
.subckt ring_load x on0 on1 on2 seg0 seg1 seg2 seg3 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss
XF vss x vss vss sg13_lv_nmos w=6.8u l=1u ng=2 ad=1.292p as=2.312p pd=7.56u ps=14.96u                    ; fixed cap, sets the top band with the stage loads (moscap_nmos.txt)
* base code loads
XCODE x st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_code ws=1.46u wc=0.606u lc=0.5u  ; switch wide against its cap (switched_load.txt)

* segment 0
XG0 x seg0 w0 vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u                    ; about 0.7 um per um of cap behind it
XT0 w0 vdd w0 vss sg13_lv_nmos w=30.53u l=1u ng=7 ad=6.455p as=6.455p pd=37.85u ps=37.85u                ; segment step, gate at vdd like the bank units (moscap_nmos.txt)
XCODE0 w0 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_code ws=1.894u wc=0.7863u lc=0.5u
XB00 w0 on0 u00 vss sg13_lv_nmos w=3.25u l=0.13u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u              ; weight 1, unit 3.25 um
XU00 u00 vdd u00 vss sg13_lv_nmos w=3.055u l=1u ng=1 ad=1.039p as=1.039p pd=6.79u ps=6.79u
XB01 w0 on1 u01 vss sg13_lv_nmos w=6.5u l=0.13u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u               ; weight 2
XU01 u01 vdd u01 vss sg13_lv_nmos w=6.11u l=1u ng=2 ad=1.161p as=2.077p pd=6.87u ps=13.58u
XB02 w0 on2 u02 vss sg13_lv_nmos w=13u l=0.13u ng=3 ad=3.12p as=3.12p pd=18.77u ps=18.77u                ; weight 4
XU02 u02 vdd u02 vss sg13_lv_nmos w=12.22u l=1u ng=3 ad=2.933p as=2.933p pd=17.73u ps=17.73u

* segment 1
XG1 x seg1 w1 vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XT1 w1 vdd w1 vss sg13_lv_nmos w=17.1u l=1u ng=4 ad=3.249p as=4.532p pd=18.62u ps=27.77u
XCODE1 w1 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_code ws=1.03u wc=0.4275u lc=0.5u
XB10 w1 on0 u10 vss sg13_lv_nmos w=2.29u l=0.13u ng=1 ad=0.7786p as=0.7786p pd=5.26u ps=5.26u            ; weight 1, unit 2.29 um
XU10 u10 vdd u10 vss sg13_lv_nmos w=2.153u l=1u ng=1 ad=0.7319p as=0.7319p pd=4.985u ps=4.985u
XB11 w1 on1 u11 vss sg13_lv_nmos w=4.58u l=0.13u ng=1 ad=1.557p as=1.557p pd=9.84u ps=9.84u              ; weight 2
XU11 u11 vdd u11 vss sg13_lv_nmos w=4.305u l=1u ng=1 ad=1.464p as=1.464p pd=9.29u ps=9.29u
XB12 w1 on2 u12 vss sg13_lv_nmos w=9.16u l=0.13u ng=2 ad=1.74p as=3.114p pd=9.92u ps=19.68u              ; weight 4
XU12 u12 vdd u12 vss sg13_lv_nmos w=8.61u l=1u ng=2 ad=1.636p as=2.928p pd=9.37u ps=18.58u

* segment 2
XG2 x seg2 w2 vss sg13_lv_nmos w=14u l=0.13u ng=3 ad=3.36p as=3.36p pd=20.11u ps=20.11u
XT2 w2 vdd w2 vss sg13_lv_nmos w=6.45u l=1u ng=2 ad=1.226p as=2.193p pd=7.21u ps=14.26u
XCODE2 w2 st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_code ws=0.412u wc=0.171u lc=0.5u
XB20 w2 on0 u20 vss sg13_lv_nmos w=1.78u l=0.13u ng=1 ad=0.6052p as=0.6052p pd=4.24u ps=4.24u            ; weight 1, unit 1.78 um
XU20 u20 vdd u20 vss sg13_lv_nmos w=1.673u l=1u ng=1 ad=0.5689p as=0.5689p pd=4.026u ps=4.026u
XB21 w2 on1 u21 vss sg13_lv_nmos w=3.56u l=0.13u ng=1 ad=1.21p as=1.21p pd=7.8u ps=7.8u                  ; weight 2
XU21 u21 vdd u21 vss sg13_lv_nmos w=3.346u l=1u ng=1 ad=1.138p as=1.138p pd=7.373u ps=7.373u
XB22 w2 on2 u22 vss sg13_lv_nmos w=7.12u l=0.13u ng=2 ad=1.353p as=2.421p pd=7.88u ps=15.6u              ; weight 4
XU22 u22 vdd u22 vss sg13_lv_nmos w=6.693u l=1u ng=2 ad=1.272p as=2.276p pd=7.453u ps=14.75u

* segment 3
XG3 x seg3 w3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XB30 w3 on0 u30 vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u            ; weight 1, unit 1.17 um
XU30 u30 vdd u30 vss sg13_lv_nmos w=1.1u l=1u ng=1 ad=0.3739p as=0.3739p pd=2.88u ps=2.88u
XB31 w3 on1 u31 vss sg13_lv_nmos w=2.34u l=0.13u ng=1 ad=0.7956p as=0.7956p pd=5.36u ps=5.36u            ; weight 2
XU31 u31 vdd u31 vss sg13_lv_nmos w=2.2u l=1u ng=1 ad=0.7479p as=0.7479p pd=5.079u ps=5.079u
XB32 w3 on2 u32 vss sg13_lv_nmos w=4.329u l=0.13u ng=1 ad=1.472p as=1.472p pd=9.338u ps=9.338u           ; weight 3.7, trimmed on the band 27 to 28 step, where the band2 share adds to it
XU32 u32 vdd u32 vss sg13_lv_nmos w=4.069u l=1u ng=1 ad=1.384p as=1.384p pd=8.819u ps=8.819u

* band2 code share
* One share for every segment, sized on segment 3 where a large share would lift the band 27 to 28 step.
XQ x on2 q vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCODEQ q st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_code ws=0.219u wc=0.15u lc=0.3u
.ends ring_load

* One switch and cap per st line, the cap's gate at vdd so it is inverted over the 0 to 0.75 V swing.
.subckt ring_code x st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ws=1u wc=0.5u lc=0.5u
XS1 x st1 c1 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC1 c1 vdd c1 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS2 x st2 c2 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC2 c2 vdd c2 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS3 x st3 c3 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC3 c3 vdd c3 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS4 x st4 c4 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC4 c4 vdd c4 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS5 x st5 c5 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC5 c5 vdd c5 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS6 x st6 c6 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC6 c6 vdd c6 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS7 x st7 c7 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC7 c7 vdd c7 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
XS8 x st8 c8 vss sg13_lv_nmos w={ws} l=0.13u ng=1 ad={ws*0.34u} as={ws*0.34u} pd={2*(ws+0.34u)} ps={2*(ws+0.34u)}
XC8 c8 vdd c8 vss sg13_lv_nmos w={wc} l={lc} ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}
.ends ring_code
