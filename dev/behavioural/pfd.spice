* Behavioural tri-state PFD for the development loop only
.subckt pfd ref fb up dn vdd vss

* INPUT THRESHOLDS AT HALF SUPPLY
Brefn refn 0 V = v(ref,vss)/v(vdd,vss)
Bfbn fbn 0 V = v(fb,vss)/v(vdd,vss)
aadc [refn fbn] [dref dfb] pfd_adc
.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* FLIP-FLOPS AND RESET
ahigh one pfd_high
.model pfd_high d_pullup(load=0)
aupff one dref null rst dup dupn pfd_dff
adnff one dfb null rst ddn ddnn pfd_dff
.model pfd_dff d_dff(clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0)
* reset path delay sets the 0.2 ns UP/DN width at zero phase error
arst [dup ddn] rst pfd_and
.model pfd_and d_and(rise_delay=198e-12 fall_delay=10e-12 input_load=0)

* OUTPUTS
adac [dup ddn] [upn dnn] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12 input_load=0)
Bup up vss V = v(vdd,vss)*v(upn)
Bdn dn vss V = v(vdd,vss)*v(dnn)
.ends pfd
