* Laupel analog top: connects the blocks, with estimated wire loads on the long nets
.subckt laupel_core ref byp clk fb d2 d4 up dn lo hi band4 band3 band2 band1 band0 cal sel en
+ clr_pll clr_byp rstn vdd vss

* BIAS
Xbias en vbn vbp vdd vss bias

* PHASE DETECTOR AND CONVERTER
Xpfd ref fb up dn vdd vss pfd
Xtstc up cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd vss tstc

* OSCILLATOR AND DIVIDER
Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp ring_out vdd vss ring
Xdiv ring_out d2 d4 fb vdd vss div8

* OUTPUT PATH
Xmux ring_out byp sel clr_pll clr_byp rstn mux_out vdd vss gfmux
Xbuf mux_out clk vdd vss outbuf

* SUPPLY
Xdecap vdd vss decap

* ESTIMATED WIRE LOADS
* Estimated lengths with the converter placed beside the ring: code lines 40 um, feedback to the
* PFD 50 um, all at 0.2 fF/um. The ring carries the load of its own output wire.
Cw_st1 st1 vss 8f
Cw_st2 st2 vss 8f
Cw_st3 st3 vss 8f
Cw_st4 st4 vss 8f
Cw_st5 st5 vss 8f
Cw_st6 st6 vss 8f
Cw_st7 st7 vss 8f
Cw_st8 st8 vss 8f
Cw_up up vss 6f
Cw_fb fb vss 10f
Cw_mux mux_out vss 8f
Cw_vbn vbn vss 10f
Cw_vbp vbp vss 10f
.ends laupel_core
