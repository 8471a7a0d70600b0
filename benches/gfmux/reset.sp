gfmux deck: resets with BYP at 600 MHz selected
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../analog/gfmux.spice
.include ../../analog/outbuf.spice
.options method=trap
.csparam half={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_mux_r vdd_mux_r 0 {vdd}

* CLOCKS, PLL AT 500 MHZ AND BYP AT 600 MHZ
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n)
Xpll_r_drv pll_r pll_src vdd 0 sg13g2_buf_4
Cpll_r pll_r 0 10f  ; estimated wire load, ring output to mux
Vbyp byp_src 0 pulse(0 {vdd} 0.3n 60p 60p 773.3p 1.666667n)
Xbyp_r_drv byp_r byp_src vdd 0 sg13g2_buf_4
Cbyp_r byp_r 0 50f  ; estimated wire load, BYP pin route

* RESETS
* BYP rises at 0.3 ns plus n times 1.6667 ns. The pulses land 0.267 ns into the high phase at
* 20.3 ns, 0.2 ns before the rise at 45.3 ns, for 200 ps inside the high phase at 55.3 ns, and
* 0.3 ns before the fall at 81.13 ns, where the first flip-flop's clear races the second's sample.
Vrstn_r rstn_r_src 0 pwl(0 0 5n 0 5.06n {vdd} 20.567n {vdd} 20.627n 0 25n 0 25.06n {vdd} 45.1n {vdd} 45.16n 0
+ 50n 0 50.06n {vdd} 55.567n {vdd} 55.627n 0 55.767n 0 55.827n {vdd} 80.83n {vdd} 80.89n 0 86n 0 86.06n {vdd})
Xrstn_r_drv rstn_r rstn_r_src vdd 0 sg13g2_buf_1
Xtie_lo zero vdd 0 sg13g2_tielo
Xtie_hi one vdd 0 sg13g2_tiehi

* MUX
Xmux_r pll_r byp_r one zero zero rstn_r mux_r vdd_mux_r 0 gfmux
Xbuf_r mux_r clk_r vdd_mux_r 0 outbuf
XCclk_r clk_r 0 cap_cmim w=14.1u l=14.1u

.tran 5p 96n 0 20p
.save v(clk_r)


.control
set num_threads=1
run

* CROSSINGS OF CLK_R
let b = v(clk_r) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = floor(mean(abs(d))*n1 + 0.5)
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk_r)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph_r = tx[1,$&np] - tx[0,$&np1]
let t0_r = tx[0,$&np1]
let index = vector(np)
let high_r = (index - 2*floor(index/2)) eq 0

* PHASES
* CLK_R follows the gate by about 0.5 ns, so the first pulse reaches it near 21.07 ns. The phase
* there must be a high one, or the case tests nothing.
let w = (t0_r ge 10n)*(t0_r lt 20n)
let rst_normal_min_phase_ns = vecmin(ph_r + (1 - w))*1e9
let w = t0_r ge 5n
let rst_min_phase_ns = vecmin(ph_r + (1 - w))*1e9
let w = (t0_r lt 21.07n)*((t0_r + ph_r) gt 21.07n)
let rst_phases_at_pulse = mean(w)*length(w)
let rst_high_at_pulse = mean(w*high_r)*length(w)
let rst_phase_at_pulse_ns = mean(w*ph_r)*length(w)*1e9
let w = (t0_r ge 45.5n)*(t0_r lt 46.2n)
let rst_rise_after_pulse = mean(w*high_r)*length(w)
let rst_phase_after_pulse_ns = mean(w*high_r*ph_r)*length(w)*1e9
print rst_normal_min_phase_ns rst_min_phase_ns rst_phases_at_pulse rst_high_at_pulse rst_phase_at_pulse_ns
print rst_rise_after_pulse rst_phase_after_pulse_ns

* EDGES
* A reset takes effect by the second BYP falling edge after it, and CLK_R comes back two BYP
* falling edges after release.
let w = ((t0_r ge 22n)*(t0_r lt 25n)) + ((t0_r ge 47n)*(t0_r lt 50n)) + ((t0_r ge 83.5n)*(t0_r lt 86n))
let rst_edges_in_reset = mean(w)*length(w)
let w = (t0_r ge 29n)*(t0_r lt 44n)
let rst_edges_after_release = mean(w)*length(w)
let w = (t0_r ge 58n)*(t0_r lt 78n)
let rst_edges_after_short = mean(w)*length(w)
let w = t0_r ge 90n
let rst_edges_after_race = mean(w)*length(w)
meas tran rst_out_in_reset_v max v(clk_r) from=22n to=25n
print rst_edges_in_reset rst_edges_after_release rst_edges_after_short rst_edges_after_race
.endc
.end
