.subckt bias en vbn vbp vdd vss

* ENABLE
XMEN1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CORE
* Core devices run at l=2u, twice the interface length, to halve the drain-voltage pull on IB.
* Widths keep the interface's W/L, so the core and output diodes sit at the same current density.
XMN1 core_n core_n vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; W/L 2, gm/ID near 8 at 0.49 V (gmid_nmos_l1.txt)
XMN2a core_p core_n src vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; four units, K = 4
XMN2b core_p core_n src vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2c core_p core_n src vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2d core_p core_n src vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1 core_n core_p vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  ; W/L 6, as the vbp diode
XMP2 core_p core_p vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XR1 src vss vss rppd w=1u l=23.5u  ; trimmed in the bias testbench for 20 uA at tt

* START-UP
* kick is held high by a weak pull-up while the core is off, and pulls core_p down until core_n
* comes up. Once running, XMS2 holds kick near vss and XMS3 is off.
XMS1 kick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; under 1 uA when running
XMS2 kick core_n vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; outweighs XMS1 at the core_n bias
XMS3 core_p kick vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT DIODES
* The interface devices themselves, fed by copies of the core current, so that consumer kicks stay off the core.
XMP3 vbn core_p vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  ; 1:1 copy of XMP2
XMN3 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; vbn diode, interface size
XMN4 vbp core_n vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1:1 copy of XMN1
XMP4 vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; vbp diode, interface size

* DISABLE
XMD1 core_n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD3 core_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD4 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DECOUPLING
XMC1 vss vbn vss vss sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; about 1 pF at 0.5 V (moscap_nmos.txt)
XMC2 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; same area as XMC1
.ends bias
