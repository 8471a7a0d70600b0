* Behavioural divide-by-8 for the development loop only
.subckt div8 in d2 d4 d8 vdd vss

Binn inn 0 V = v(in,vss)/v(vdd,vss)
aadc [inn] [din] div_adc
.model div_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* RIPPLE TOGGLE STAGES
* three equal stage delays and the output edge give t2 = 0.15 ns from in to d8
ahigh one div_high
.model div_high d_pullup(load=0)
at1 one din null null q2 q2n div_tff
at2 one q2 null null q4 q4n div_tff
at3 one q4 null null q8 q8n div_tff
.model div_tff d_tff(clk_delay=45e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 t_load=0 clk_load=0 set_load=0 reset_load=0)

* OUTPUTS
adac [q2 q4 q8] [d2n d4n d8n] div_dac
.model div_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20e-12 t_fall=20e-12 input_load=0)
Bd2 d2 vss V = v(vdd,vss)*v(d2n)
Bd4 d4 vss V = v(vdd,vss)*v(d4n)
Bd8 d8 vss V = v(vdd,vss)*v(d8n)
.ends div8
