bias testbench: current, bias voltages, supply sensitivity and start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../analog/bias.spice

.param vdd=1.2

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xenbuf en en_src vdd 0 sg13g2_buf_1
xdut en vbn vbp vdd 0 bias

* CONSUMER MIRRORS
* Drains held at 0.6 V through 0 V sensors, as a ring header or converter stage would see them.
xmn mn_d vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vsn mn_h mn_d 0
vhn mn_h 0 0.6
xmp mp_d vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
vsp mp_d mp_h 0
vhp mp_h 0 {vdd-0.6}

* START-UP WITH EN TIED HIGH, SUPPLY RAMP 0 TO VDD IN 100 NS
vramp vdd2 0 pwl 0 0 10n 0 110n {vdd}
xdut2 vdd2 vbn2 vbp2 vdd2 0 bias

* START-UP FROM EN RISING AT 100 NS
vdd3 vdd3 0 {vdd}
ven3 en3_src 0 pwl 0 0 100n 0 100.06n {vdd}
xenbuf3 en3 en3_src vdd3 0 sg13g2_buf_1
xdut3 en3 vbn3 vbp3 vdd3 0 bias

.control
set num_threads=1
option trap

* OPERATING POINT
op
let ib_ua = i(vsn)*1e6
let ibp_ua = i(vsp)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vsg_vbp_v = v(vdd)-v(vbp)
* The pmos consumer mirror draws from vdd too, so its current is taken off.
let power_uw = (-i(vdd)-i(vsp))*v(vdd)*1e6
let kick_mv = v(xdut.kick)*1e3
print ib_ua ibp_ua vbn_v vbp_v vsg_vbp_v power_uw kick_mv
let vdd_v = v(vdd)
let ib_a = i(vsn)

* SUPPLY SENSITIVITY
dc vdd 1.14 1.26 0.06
let ib_lo = i(vsn)[0]
let ib_hi = i(vsn)[2]
let ib_change_pct = (ib_hi-ib_lo)/op1.ib_a*100
print ib_change_pct
alter vdd dc = $&op1.vdd_v

* DISABLED
alter ven dc = 0
op
let off_vbn_v = v(vbn)
let off_vbp_v = v(vbp)
let off_current_na = -i(vdd)*1e9
print off_vbn_v off_vbp_v off_current_na

* START-UP
tran 0.1n 400n
let thn = 0.98*op1.vbn_v
let thp = op1.vdd_v-0.98*(op1.vdd_v-op1.vbp_v)
let vmid = op1.vdd_v/2
meas tran t_vbn_ramp when v(vbn2)=$&thn cross=last
meas tran t_vbp_ramp when v(vbp2)=$&thp cross=last
meas tran t_vbn_en when v(vbn3)=$&thn cross=last
meas tran t_vbp_en when v(vbp3)=$&thp cross=last
meas tran t_en when v(en3)=$&vmid rise=1
let ramp_last = (t_vbn_ramp+t_vbp_ramp+abs(t_vbn_ramp-t_vbp_ramp))/2
let en_last = (t_vbn_en+t_vbp_en+abs(t_vbn_en-t_vbp_en))/2
let startup_ramp_ns = (ramp_last-110e-9)*1e9
let startup_en_ns = (en_last-t_en)*1e9
print startup_ramp_ns startup_en_ns
.endc

.end
