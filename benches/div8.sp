div8 testbench: division from 150 MHz to 1.4 GHz, in-to-d8 delay and power
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../analog/div8.spice
.include ../analog/pfd.spice

.param vdd=1.2

vmid mid 0 {vdd/2}

* DIVIDER WITH ITS LOADS
.subckt div8_load in d8 vdd vdd_clean
xdut in d2 d4 d8 vdd 0 div8
xpfd 0 d8 up dn vdd_clean 0 pfd
xff8 q8 qb8 d8 0 vdd_clean vdd_clean 0 sg13g2_dfrbp_1
xff4 q4 qb4 d4 0 vdd_clean vdd_clean 0 sg13g2_dfrbp_1
xff2 q2 qb2 d2 0 vdd_clean vdd_clean 0 sg13g2_dfrbp_1
* estimated wire load of the d4 and d2 routes
c4 d4 0 20f
c2 d2 0 20f
.ends div8_load

* SUPPLIES
* The divider powers up from 0 V with a 20 ns ramp at each run, so it starts from its own power-up state.
vsup vdd_div 0 pwl 0 0 20n {vdd}
vclean vdd_clean 0 pwl 0 0 20n {vdd}

* INPUT, 60 PS EDGES THROUGH A KIT BUFFER
.param fin=500e6
vin src 0 pulse(0 {vdd} 25n 60p 60p {1/fin/2-60p} {1/fin})
xbuf in src vdd_clean 0 sg13g2_buf_4
xload in d8 vdd_div vdd_clean div8_load

.control
set num_threads=1
option trap

* 500 MHZ
tran 10p 220n
let vm = v(mid)[length(v(mid))-1]
meas tran t1_500 when v(d8)=$&vm rise=1 td=40n
meas tran t2_500 when v(d8)=$&vm rise=9 td=40n
let ratio_500mhz = (t2_500-t1_500)/8*500e6
let t_from = t2_500-2e-9
meas tran tin_500 when v(in)=$&vm rise=1 from=$&t_from
let in_to_d8_ps = (t2_500-tin_500)*1e12
meas tran iavg_500 avg i(vsup) from=$&t1_500 to=$&t2_500
let power_500mhz_uw = -iavg_500*vm*2*1e6
print ratio_500mhz in_to_d8_ps power_500mhz_uw

* 1.4 GHZ
alterparam fin=1.4e9
reset
tran 5p 110n
let vm = v(mid)[length(v(mid))-1]
meas tran t1_1400 when v(d8)=$&vm rise=2 td=40n
meas tran t2_1400 when v(d8)=$&vm rise=12 td=40n
let ratio_1400mhz = (t2_1400-t1_1400)/10*1.4e9
let t_from = t2_1400-0.7e-9
meas tran tin_1400 when v(in)=$&vm rise=1 from=$&t_from
let in_to_d8_1400mhz_ps = (t2_1400-tin_1400)*1e12
print ratio_1400mhz in_to_d8_1400mhz_ps

* 150 MHZ
alterparam fin=150e6
reset
tran 20p 250n
let vm = v(mid)[length(v(mid))-1]
meas tran t1_150 when v(d8)=$&vm rise=1 td=40n
meas tran t2_150 when v(d8)=$&vm rise=4 td=40n
let ratio_150mhz = (t2_150-t1_150)/3*150e6
print ratio_150mhz
.endc

.end
