* Behavioural time to soft thermometer code converter for the development loop only
.subckt tstc up band4 band3 band2 band1 band0 cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd vss
+ params: tstage=0.94 tau=1.3 chold=200f

* INPUT THRESHOLDS AT HALF SUPPLY
Bupn upn 0 V = v(up,vss)/v(vdd,vss)
Bcaln caln 0 V = v(cal,vss)/v(vdd,vss)
aadc [upn caln] [dup dcal] tstc_adc
.model tstc_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* DLY, 0.6 ns
adly dup ddly tstc_dly
.model tstc_dly d_buffer(rise_delay=0.6e-9 fall_delay=0.6e-9 input_load=0)

* FALLING EDGE DETECTOR
* the strobe runs from 0.2 to 0.3 ns after up falls, so the hold closes at T_FED = 0.3 ns
afa dup dfa tstc_fa
.model tstc_fa d_buffer(rise_delay=0.2e-9 fall_delay=0.2e-9 input_load=0)
afb dup dfb tstc_fb
.model tstc_fb d_buffer(rise_delay=0.3e-9 fall_delay=0.3e-9 input_load=0)
ainva dfa dfan tstc_inv
ainvc dcal dcaln tstc_inv
.model tstc_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
astb [dfan dfb dcaln] dstb tstc_and
.model tstc_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
adac [ddly dstb dcal] [dlyn stbn calf] tstc_dac
.model tstc_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12 input_load=0)

* CHAIN
* elapsed time in ns since the delayed pulse rose, reset in 10 ps when it falls
Ctch tch 0 1p
Btch 0 tch I = v(dlyn) > 0.5 ? 1e-3 : -0.1*v(tch)
* slow inverter outputs, falling with tau once the tap is reached
Bva1 va1 0 V = exp(-max(0, v(tch))/tau)
Bva2 va2 0 V = exp(-max(0, v(tch) - tstage)/tau)
Bva3 va3 0 V = exp(-max(0, v(tch) - 2*tstage)/tau)
Bva4 va4 0 V = exp(-max(0, v(tch) - 3*tstage)/tau)
Bva5 va5 0 V = exp(-max(0, v(tch) - 4*tstage)/tau)
Bva6 va6 0 V = exp(-max(0, v(tch) - 5*tstage)/tau)
Bva7 va7 0 V = exp(-max(0, v(tch) - 6*tstage)/tau)
Bva8 va8 0 V = exp(-max(0, v(tch) - 7*tstage)/tau)

* SAMPLE AND HOLD
* the track conductance settles a line in 5 ps; cal pulls st1..st4 to ZERO and st5..st8 to ONE
Bh1 vss st1 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va1) - v(st1,vss)) - v(calf)*v(st1,vss))
Bh2 vss st2 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va2) - v(st2,vss)) - v(calf)*v(st2,vss))
Bh3 vss st3 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va3) - v(st3,vss)) - v(calf)*v(st3,vss))
Bh4 vss st4 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va4) - v(st4,vss)) - v(calf)*v(st4,vss))
Bh5 vss st5 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va5) - v(st5,vss)) + v(calf)*v(vdd,st5))
Bh6 vss st6 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va6) - v(st6,vss)) + v(calf)*v(vdd,st6))
Bh7 vss st7 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va7) - v(st7,vss)) + v(calf)*v(vdd,st7))
Bh8 vss st8 I = chold/5p*(v(stbn)*(v(vdd,vss)*v(va8) - v(st8,vss)) + v(calf)*v(vdd,st8))
Ch1 st1 vss {chold}
Ch2 st2 vss {chold}
Ch3 st3 vss {chold}
Ch4 st4 vss {chold}
Ch5 st5 vss {chold}
Ch6 st6 vss {chold}
Ch7 st7 vss {chold}
Ch8 st8 vss {chold}
* DC path for the operating point, 0.6 mV/us of droop
Rl1 st1 vss 10g
Rl2 st2 vss 10g
Rl3 st3 vss 10g
Rl4 st4 vss 10g
Rl5 st5 vss 10g
Rl6 st6 vss 10g
Rl7 st7 vss 10g
Rl8 st8 vss 10g

* RAIL FLAGS
Blo lo vss V = v(vdd,vss)*0.5*(1 + tanh(50*(v(st1,vss)/v(vdd,vss) - 0.5)))
Bhi hi vss V = v(vdd,vss)*0.5*(1 + tanh(50*(0.5 - v(st8,vss)/v(vdd,vss))))
.ends tstc
