* Behavioural code-controlled ring for the development loop only
.subckt ring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp out vdd vss
+ params: fmid=470e6 bandstep=0.04 r=0.016

* BAND AND CODE TO FREQUENCY
* fmid is the all-ONE frequency of band 16, bands are spaced by bandstep (log), r is the ratio per ZERO line
Bband band 0 V = 16*u(v(band4,vss)-0.5*v(vdd,vss)) + 8*u(v(band3,vss)-0.5*v(vdd,vss))
+ + 4*u(v(band2,vss)-0.5*v(vdd,vss)) + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))
Bcode code 0 V = 8 - (v(st1,vss) + v(st2,vss) + v(st3,vss) + v(st4,vss)
+ + v(st5,vss) + v(st6,vss) + v(st7,vss) + v(st8,vss))/v(vdd,vss)
* control in GHz
Bfreq freq 0 V = 1e-9*fmid*exp(ln(1+bandstep)*(v(band)-16))*(1 + r*v(code))

* OSCILLATOR
aosc freq dosc ring_osc
.model ring_osc d_osc(cntl_array=[0.05 5] freq_array=[0.05e9 5e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
Benn enn 0 V = v(en,vss)/v(vdd,vss)
aadc [enn] [den] ring_adc
.model ring_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
agate [dosc den] dout ring_and
.model ring_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
adac [dout] [outn] ring_dac
.model ring_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30e-12 t_fall=30e-12 input_load=0)
Bout out vss V = v(vdd,vss)*v(outn)
.ends ring
