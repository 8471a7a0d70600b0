Laupel logic d_cosim smoke deck: the wrapper loads and its outputs come out
* Digital stimulus only; this deck checks the wrapper, not the IP's analog path.

* CLOCKS AND RESET
Vref ref 0 pulse(0 1.2 10n 50p 50p 9.95n 20n)
Vfb fb 0 pulse(0 1.2 14n 50p 50p {fb_half} {fb_period})
Vring4 ring4 0 pulse(0 1.2 14n 50p 50p {ring4_half} {ring4_period})
Vbyp byp 0 pulse(0 1.2 1n 50p 50p 0.783n 1.666n)
Vrstn rstn 0 pwl(0 0 {rst_release} 0 {rst_release_edge} 1.2)

{cosim}
.control
set num_threads=1
tran 20p 300n
meas tran band4_at_80 find v(band4) at=80n
meas tran band3_at_80 find v(band3) at=80n
meas tran band2_at_80 find v(band2) at=80n
meas tran band1_at_80 find v(band1) at=80n
meas tran band0_at_80 find v(band0) at=80n
meas tran cal_at_80 find v(cal) at=80n
meas tran sel_at_80 find v(sel) at=80n
meas tran en_at_80 find v(en) at=80n
meas tran mux_rstn_at_80 find v(mux_rstn) at=80n
meas tran locked_at_80 find v(locked) at=80n
meas tran lost_at_80 find v(lost_ref) at=80n
meas tran clr_pll_at_80 find v(clr_pll) at=80n
meas tran clr_byp_at_80 find v(clr_byp) at=80n
meas tran mux_rstn_at_290 find v(mux_rstn) at=290n
meas tran locked_at_290 find v(locked) at=290n
meas tran cal_at_290 find v(cal) at=290n
.endc
.end
