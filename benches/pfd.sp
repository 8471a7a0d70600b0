pfd testbench: reset pulse width, input delays, pulse width against phase error, slow noisy REF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../analog/pfd.spice

.param vdd=1.2
.param tref=16n tstart=13n

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* PFD WITH ITS LOADS
* The up load stands for the converter's input stage, and dn gets the same dummy.
.subckt pfd_load ref fb up dn vdd
xdut ref fb up dn vdd 0 pfd
xmun upl up 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmup upl up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdn dnl dn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdp dnl dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wire load
cup up 0 10f
cdn dn 0 10f
.ends pfd_load

* REF, 62.5 MHz with 60 ps edges, through a kit buffer for each PFD
vref ref_src 0 pulse(0 {vdd} {tstart} 60p 60p {tref/2-60p} {tref})

* FB FROM A DIVIDER-LIKE SOURCE, ONE PER PHASE ERROR (POSITIVE WHEN FB LAGS)
vfb_0 fbs_0 0 pulse(0 {vdd} {tstart+0.0n} 60p 60p {tref/2-60p} {tref})
xbfb_0 fb_0 fbs_0 vdd 0 sg13g2_buf_1
xbref_0 ref_0 ref_src vdd 0 sg13g2_buf_1
xp_0 ref_0 fb_0 up_0 dn_0 vdd pfd_load
vfb_lag_0p3 fbs_lag_0p3 0 pulse(0 {vdd} {tstart+0.3n} 60p 60p {tref/2-60p} {tref})
xbfb_lag_0p3 fb_lag_0p3 fbs_lag_0p3 vdd 0 sg13g2_buf_1
xbref_lag_0p3 ref_lag_0p3 ref_src vdd 0 sg13g2_buf_1
xp_lag_0p3 ref_lag_0p3 fb_lag_0p3 up_lag_0p3 dn_lag_0p3 vdd pfd_load
vfb_lag_1 fbs_lag_1 0 pulse(0 {vdd} {tstart+1n} 60p 60p {tref/2-60p} {tref})
xbfb_lag_1 fb_lag_1 fbs_lag_1 vdd 0 sg13g2_buf_1
xbref_lag_1 ref_lag_1 ref_src vdd 0 sg13g2_buf_1
xp_lag_1 ref_lag_1 fb_lag_1 up_lag_1 dn_lag_1 vdd pfd_load
vfb_lag_3 fbs_lag_3 0 pulse(0 {vdd} {tstart+3n} 60p 60p {tref/2-60p} {tref})
xbfb_lag_3 fb_lag_3 fbs_lag_3 vdd 0 sg13g2_buf_1
xbref_lag_3 ref_lag_3 ref_src vdd 0 sg13g2_buf_1
xp_lag_3 ref_lag_3 fb_lag_3 up_lag_3 dn_lag_3 vdd pfd_load
vfb_lag_12 fbs_lag_12 0 pulse(0 {vdd} {tstart+12n} 60p 60p {tref/2-60p} {tref})
xbfb_lag_12 fb_lag_12 fbs_lag_12 vdd 0 sg13g2_buf_1
xbref_lag_12 ref_lag_12 ref_src vdd 0 sg13g2_buf_1
xp_lag_12 ref_lag_12 fb_lag_12 up_lag_12 dn_lag_12 vdd pfd_load
vfb_lead_0p3 fbs_lead_0p3 0 pulse(0 {vdd} {tstart-0.3n} 60p 60p {tref/2-60p} {tref})
xbfb_lead_0p3 fb_lead_0p3 fbs_lead_0p3 vdd 0 sg13g2_buf_1
xbref_lead_0p3 ref_lead_0p3 ref_src vdd 0 sg13g2_buf_1
xp_lead_0p3 ref_lead_0p3 fb_lead_0p3 up_lead_0p3 dn_lead_0p3 vdd pfd_load
vfb_lead_1 fbs_lead_1 0 pulse(0 {vdd} {tstart-1n} 60p 60p {tref/2-60p} {tref})
xbfb_lead_1 fb_lead_1 fbs_lead_1 vdd 0 sg13g2_buf_1
xbref_lead_1 ref_lead_1 ref_src vdd 0 sg13g2_buf_1
xp_lead_1 ref_lead_1 fb_lead_1 up_lead_1 dn_lead_1 vdd pfd_load
vfb_lead_3 fbs_lead_3 0 pulse(0 {vdd} {tstart-3n} 60p 60p {tref/2-60p} {tref})
xbfb_lead_3 fb_lead_3 fbs_lead_3 vdd 0 sg13g2_buf_1
xbref_lead_3 ref_lead_3 ref_src vdd 0 sg13g2_buf_1
xp_lead_3 ref_lead_3 fb_lead_3 up_lead_3 dn_lead_3 vdd pfd_load
vfb_lead_12 fbs_lead_12 0 pulse(0 {vdd} {tstart-12n} 60p 60p {tref/2-60p} {tref})
xbfb_lead_12 fb_lead_12 fbs_lead_12 vdd 0 sg13g2_buf_1
xbref_lead_12 ref_lead_12 ref_src vdd 0 sg13g2_buf_1
xp_lead_12 ref_lead_12 fb_lead_12 up_lead_12 dn_lead_12 vdd pfd_load

* SLOW NOISY REF EDGE
* A 10 ns ramp with a 150 mV, 1 GHz ripple on it, into the pin through 1 kOhm.
vslow slow_src 0 pwl(0 0 20n 0 20.00n {0.000*vdd+0.0000} 20.05n {0.005*vdd+0.0464} 20.10n {0.010*vdd+0.0882} 20.15n {0.015*vdd+0.1214} 20.20n {0.020*vdd+0.1427} 20.25n {0.025*vdd+0.1500} 20.30n {0.030*vdd+0.1427} 20.35n {0.035*vdd+0.1214} 20.40n {0.040*vdd+0.0882} 20.45n {0.045*vdd+0.0464} 20.50n {0.050*vdd+-0.0000} 20.55n {0.055*vdd+-0.0464} 20.60n {0.060*vdd+-0.0882} 20.65n {0.065*vdd+-0.1214} 20.70n {0.070*vdd+-0.1427} 20.75n {0.075*vdd+-0.1500} 20.80n {0.080*vdd+-0.1427} 20.85n {0.085*vdd+-0.1214} 20.90n {0.090*vdd+-0.0882} 20.95n {0.095*vdd+-0.0464} 21.00n {0.100*vdd+0.0000} 21.05n {0.105*vdd+0.0464} 21.10n {0.110*vdd+0.0882} 21.15n {0.115*vdd+0.1214} 21.20n {0.120*vdd+0.1427} 21.25n {0.125*vdd+0.1500} 21.30n {0.130*vdd+0.1427} 21.35n {0.135*vdd+0.1214} 21.40n {0.140*vdd+0.0882} 21.45n {0.145*vdd+0.0464} 21.50n {0.150*vdd+-0.0000} 21.55n {0.155*vdd+-0.0464} 21.60n {0.160*vdd+-0.0882} 21.65n {0.165*vdd+-0.1214} 21.70n {0.170*vdd+-0.1427} 21.75n {0.175*vdd+-0.1500} 21.80n {0.180*vdd+-0.1427} 21.85n {0.185*vdd+-0.1214} 21.90n {0.190*vdd+-0.0882} 21.95n {0.195*vdd+-0.0464} 22.00n {0.200*vdd+0.0000} 22.05n {0.205*vdd+0.0464} 22.10n {0.210*vdd+0.0882} 22.15n {0.215*vdd+0.1214} 22.20n {0.220*vdd+0.1427} 22.25n {0.225*vdd+0.1500} 22.30n {0.230*vdd+0.1427} 22.35n {0.235*vdd+0.1214} 22.40n {0.240*vdd+0.0882} 22.45n {0.245*vdd+0.0464} 22.50n {0.250*vdd+-0.0000} 22.55n {0.255*vdd+-0.0464} 22.60n {0.260*vdd+-0.0882} 22.65n {0.265*vdd+-0.1214} 22.70n {0.270*vdd+-0.1427} 22.75n {0.275*vdd+-0.1500} 22.80n {0.280*vdd+-0.1427} 22.85n {0.285*vdd+-0.1214} 22.90n {0.290*vdd+-0.0882} 22.95n {0.295*vdd+-0.0464} 23.00n {0.300*vdd+0.0000} 23.05n {0.305*vdd+0.0464} 23.10n {0.310*vdd+0.0882} 23.15n {0.315*vdd+0.1214} 23.20n {0.320*vdd+0.1427} 23.25n {0.325*vdd+0.1500} 23.30n {0.330*vdd+0.1427} 23.35n {0.335*vdd+0.1214} 23.40n {0.340*vdd+0.0882} 23.45n {0.345*vdd+0.0464} 23.50n {0.350*vdd+-0.0000} 23.55n {0.355*vdd+-0.0464} 23.60n {0.360*vdd+-0.0882} 23.65n {0.365*vdd+-0.1214} 23.70n {0.370*vdd+-0.1427} 23.75n {0.375*vdd+-0.1500} 23.80n {0.380*vdd+-0.1427} 23.85n {0.385*vdd+-0.1214} 23.90n {0.390*vdd+-0.0882} 23.95n {0.395*vdd+-0.0464} 24.00n {0.400*vdd+0.0000} 24.05n {0.405*vdd+0.0464} 24.10n {0.410*vdd+0.0882} 24.15n {0.415*vdd+0.1214} 24.20n {0.420*vdd+0.1427} 24.25n {0.425*vdd+0.1500} 24.30n {0.430*vdd+0.1427} 24.35n {0.435*vdd+0.1214} 24.40n {0.440*vdd+0.0882} 24.45n {0.445*vdd+0.0464} 24.50n {0.450*vdd+-0.0000} 24.55n {0.455*vdd+-0.0464} 24.60n {0.460*vdd+-0.0882} 24.65n {0.465*vdd+-0.1214} 24.70n {0.470*vdd+-0.1427} 24.75n {0.475*vdd+-0.1500} 24.80n {0.480*vdd+-0.1427} 24.85n {0.485*vdd+-0.1214} 24.90n {0.490*vdd+-0.0882} 24.95n {0.495*vdd+-0.0464} 25.00n {0.500*vdd+0.0000} 25.05n {0.505*vdd+0.0464} 25.10n {0.510*vdd+0.0882} 25.15n {0.515*vdd+0.1214} 25.20n {0.520*vdd+0.1427} 25.25n {0.525*vdd+0.1500} 25.30n {0.530*vdd+0.1427} 25.35n {0.535*vdd+0.1214} 25.40n {0.540*vdd+0.0882} 25.45n {0.545*vdd+0.0464} 25.50n {0.550*vdd+-0.0000} 25.55n {0.555*vdd+-0.0464} 25.60n {0.560*vdd+-0.0882} 25.65n {0.565*vdd+-0.1214} 25.70n {0.570*vdd+-0.1427} 25.75n {0.575*vdd+-0.1500} 25.80n {0.580*vdd+-0.1427} 25.85n {0.585*vdd+-0.1214} 25.90n {0.590*vdd+-0.0882} 25.95n {0.595*vdd+-0.0464} 26.00n {0.600*vdd+0.0000} 26.05n {0.605*vdd+0.0464} 26.10n {0.610*vdd+0.0882} 26.15n {0.615*vdd+0.1214} 26.20n {0.620*vdd+0.1427} 26.25n {0.625*vdd+0.1500} 26.30n {0.630*vdd+0.1427} 26.35n {0.635*vdd+0.1214} 26.40n {0.640*vdd+0.0882} 26.45n {0.645*vdd+0.0464} 26.50n {0.650*vdd+-0.0000} 26.55n {0.655*vdd+-0.0464} 26.60n {0.660*vdd+-0.0882} 26.65n {0.665*vdd+-0.1214} 26.70n {0.670*vdd+-0.1427} 26.75n {0.675*vdd+-0.1500} 26.80n {0.680*vdd+-0.1427} 26.85n {0.685*vdd+-0.1214} 26.90n {0.690*vdd+-0.0882} 26.95n {0.695*vdd+-0.0464} 27.00n {0.700*vdd+0.0000} 27.05n {0.705*vdd+0.0464} 27.10n {0.710*vdd+0.0882} 27.15n {0.715*vdd+0.1214} 27.20n {0.720*vdd+0.1427} 27.25n {0.725*vdd+0.1500} 27.30n {0.730*vdd+0.1427} 27.35n {0.735*vdd+0.1214} 27.40n {0.740*vdd+0.0882} 27.45n {0.745*vdd+0.0464} 27.50n {0.750*vdd+-0.0000} 27.55n {0.755*vdd+-0.0464} 27.60n {0.760*vdd+-0.0882} 27.65n {0.765*vdd+-0.1214} 27.70n {0.770*vdd+-0.1427} 27.75n {0.775*vdd+-0.1500} 27.80n {0.780*vdd+-0.1427} 27.85n {0.785*vdd+-0.1214} 27.90n {0.790*vdd+-0.0882} 27.95n {0.795*vdd+-0.0464} 28.00n {0.800*vdd+0.0000} 28.05n {0.805*vdd+0.0464} 28.10n {0.810*vdd+0.0882} 28.15n {0.815*vdd+0.1214} 28.20n {0.820*vdd+0.1427} 28.25n {0.825*vdd+0.1500} 28.30n {0.830*vdd+0.1427} 28.35n {0.835*vdd+0.1214} 28.40n {0.840*vdd+0.0882} 28.45n {0.845*vdd+0.0464} 28.50n {0.850*vdd+-0.0000} 28.55n {0.855*vdd+-0.0464} 28.60n {0.860*vdd+-0.0882} 28.65n {0.865*vdd+-0.1214} 28.70n {0.870*vdd+-0.1427} 28.75n {0.875*vdd+-0.1500} 28.80n {0.880*vdd+-0.1427} 28.85n {0.885*vdd+-0.1214} 28.90n {0.890*vdd+-0.0882} 28.95n {0.895*vdd+-0.0464} 29.00n {0.900*vdd+0.0000} 29.05n {0.905*vdd+0.0464} 29.10n {0.910*vdd+0.0882} 29.15n {0.915*vdd+0.1214} 29.20n {0.920*vdd+0.1427} 29.25n {0.925*vdd+0.1500} 29.30n {0.930*vdd+0.1427} 29.35n {0.935*vdd+0.1214} 29.40n {0.940*vdd+0.0882} 29.45n {0.945*vdd+0.0464} 29.50n {0.950*vdd+-0.0000} 29.55n {0.955*vdd+-0.0464} 29.60n {0.960*vdd+-0.0882} 29.65n {0.965*vdd+-0.1214} 29.70n {0.970*vdd+-0.1427} 29.75n {0.975*vdd+-0.1500} 29.80n {0.980*vdd+-0.1427} 29.85n {0.985*vdd+-0.1214} 29.90n {0.990*vdd+-0.0882} 29.95n {0.995*vdd+-0.0464} 30.00n {1.000*vdd+0.0000} 30.05n {vdd})
rslow slow_src ref_slow 1k
xp_slow ref_slow 0 up_slow dn_slow vdd pfd_load

.control
set num_threads=1
option trap
tran 5p 50n
let vm = v(mid)[length(v(mid))-1]

* RESET PULSE WIDTH AT ZERO PHASE ERROR
meas tran reset_pw_up trig v(up_0) val=$&vm rise=2 targ v(up_0) val=$&vm fall=2
meas tran reset_pw_dn trig v(dn_0) val=$&vm rise=2 targ v(dn_0) val=$&vm fall=2
let reset_pulse_ps = (reset_pw_up+reset_pw_dn)/2*1e12
print reset_pulse_ps

* INPUT TO OUTPUT DELAYS AND STATIC OFFSET
meas tran ref_to_up trig v(ref_0) val=$&vm rise=2 targ v(up_0) val=$&vm rise=2
meas tran fb_to_dn trig v(fb_0) val=$&vm rise=2 targ v(dn_0) val=$&vm rise=2
let ref_to_up_ps = ref_to_up*1e12
let fb_to_dn_ps = fb_to_dn*1e12
let static_offset_ps = (fb_to_dn-ref_to_up)*1e12
print ref_to_up_ps fb_to_dn_ps static_offset_ps

* PULSE WIDTH AGAINST PHASE ERROR
meas tran wup_lag_0p3 trig v(up_lag_0p3) val=$&vm rise=2 targ v(up_lag_0p3) val=$&vm fall=2
meas tran wdn_lag_0p3 trig v(dn_lag_0p3) val=$&vm rise=2 targ v(dn_lag_0p3) val=$&vm fall=2
meas tran e_lag_0p3 trig v(ref_lag_0p3) val=$&vm rise=2 targ v(fb_lag_0p3) val=$&vm rise=2
let err_lag_0p3 = (wup_lag_0p3-wdn_lag_0p3-e_lag_0p3)*1e12
meas tran wup_lag_1 trig v(up_lag_1) val=$&vm rise=2 targ v(up_lag_1) val=$&vm fall=2
meas tran wdn_lag_1 trig v(dn_lag_1) val=$&vm rise=2 targ v(dn_lag_1) val=$&vm fall=2
meas tran e_lag_1 trig v(ref_lag_1) val=$&vm rise=2 targ v(fb_lag_1) val=$&vm rise=2
let err_lag_1 = (wup_lag_1-wdn_lag_1-e_lag_1)*1e12
meas tran wup_lag_3 trig v(up_lag_3) val=$&vm rise=2 targ v(up_lag_3) val=$&vm fall=2
meas tran wdn_lag_3 trig v(dn_lag_3) val=$&vm rise=2 targ v(dn_lag_3) val=$&vm fall=2
meas tran e_lag_3 trig v(ref_lag_3) val=$&vm rise=2 targ v(fb_lag_3) val=$&vm rise=2
let err_lag_3 = (wup_lag_3-wdn_lag_3-e_lag_3)*1e12
meas tran wup_lag_12 trig v(up_lag_12) val=$&vm rise=2 targ v(up_lag_12) val=$&vm fall=2
meas tran wdn_lag_12 trig v(dn_lag_12) val=$&vm rise=2 targ v(dn_lag_12) val=$&vm fall=2
meas tran e_lag_12 trig v(ref_lag_12) val=$&vm rise=2 targ v(fb_lag_12) val=$&vm rise=2
let err_lag_12 = (wup_lag_12-wdn_lag_12-e_lag_12)*1e12
meas tran wup_lead_0p3 trig v(up_lead_0p3) val=$&vm rise=2 targ v(up_lead_0p3) val=$&vm fall=2
meas tran wdn_lead_0p3 trig v(dn_lead_0p3) val=$&vm rise=2 targ v(dn_lead_0p3) val=$&vm fall=2
meas tran e_lead_0p3 trig v(ref_lead_0p3) val=$&vm rise=2 targ v(fb_lead_0p3) val=$&vm rise=2
let err_lead_0p3 = (wdn_lead_0p3-wup_lead_0p3+e_lead_0p3)*1e12
meas tran wup_lead_1 trig v(up_lead_1) val=$&vm rise=2 targ v(up_lead_1) val=$&vm fall=2
meas tran wdn_lead_1 trig v(dn_lead_1) val=$&vm rise=2 targ v(dn_lead_1) val=$&vm fall=2
meas tran e_lead_1 trig v(ref_lead_1) val=$&vm rise=2 targ v(fb_lead_1) val=$&vm rise=2
let err_lead_1 = (wdn_lead_1-wup_lead_1+e_lead_1)*1e12
meas tran wup_lead_3 trig v(up_lead_3) val=$&vm rise=2 targ v(up_lead_3) val=$&vm fall=2
meas tran wdn_lead_3 trig v(dn_lead_3) val=$&vm rise=2 targ v(dn_lead_3) val=$&vm fall=2
meas tran e_lead_3 trig v(ref_lead_3) val=$&vm rise=2 targ v(fb_lead_3) val=$&vm rise=2
let err_lead_3 = (wdn_lead_3-wup_lead_3+e_lead_3)*1e12
meas tran wup_lead_12 trig v(up_lead_12) val=$&vm rise=2 targ v(up_lead_12) val=$&vm fall=2
meas tran wdn_lead_12 trig v(dn_lead_12) val=$&vm rise=2 targ v(dn_lead_12) val=$&vm fall=2
meas tran e_lead_12 trig v(ref_lead_12) val=$&vm rise=2 targ v(fb_lead_12) val=$&vm rise=2
let err_lead_12 = (wdn_lead_12-wup_lead_12+e_lead_12)*1e12
compose lag_err values err_lag_0p3 err_lag_1 err_lag_3 err_lag_12
compose lead_err values err_lead_0p3 err_lead_1 err_lead_3 err_lead_12
let lag_linearity_ps = vecmax(lag_err)-vecmin(lag_err)
let lead_linearity_ps = vecmax(lead_err)-vecmin(lead_err)
let pw_lag_12ns = wup_lag_12*1e9
let pw_lead_12ns = wdn_lead_12*1e9
print lag_linearity_ps lead_linearity_ps pw_lag_12ns pw_lead_12ns

* EDGES SEEN ON A SLOW NOISY REF
let above = v(xp_slow.xdut.refc) gt vm
let n = length(above)
let step = above[1,n-1] - above[0,n-2]
let slow_ref_edges = mean(step gt 0.5)*(n-1)
print slow_ref_edges
.endc

.end
