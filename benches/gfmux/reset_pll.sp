gfmux deck: resets with the PLL clock selected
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
Vdd_mux_p vdd_mux_p 0 {vdd}

* CLOCKS, PLL AT 500 MHZ AND BYP AT 600 MHZ
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n)
Xpll_p_drv pll_p pll_src vdd 0 sg13g2_buf_4
Cpll_p pll_p 0 10f  ; estimated wire load, ring output to mux
Vbyp byp_src 0 pulse(0 {vdd} 0.3n 60p 60p 773.3p 1.666667n)
Xbyp_p_drv byp_p byp_src vdd 0 sg13g2_buf_4
Cbyp_p byp_p 0 50f  ; estimated wire load, BYP pin route

* RESETS
* PLL rises at 0.5 ns plus n times 2 ns. The pulses land 0.27 ns into the high phase at 16.5 ns,
* 0.2 ns before the rise at 26.5 ns, and 0.3 ns before the fall at 37.5 ns.
Vrstn_p rstn_p_src 0 pwl(0 0 5n 0 5.06n {vdd} 16.77n {vdd} 16.83n 0 20n 0 20.06n {vdd} 26.3n {vdd} 26.36n 0
+ 30n 0 30.06n {vdd} 37.2n {vdd} 37.26n 0 42n 0 42.06n {vdd})
Xrstn_p_drv rstn_p rstn_p_src vdd 0 sg13g2_buf_1
Xtie_lo zero vdd 0 sg13g2_tielo

* MUX
Xmux_p pll_p byp_p zero zero zero rstn_p mux_p vdd_mux_p 0 gfmux
Xbuf_p mux_p clk_p vdd_mux_p 0 outbuf
XCclk_p clk_p 0 cap_cmim w=14.1u l=14.1u

.tran 5p 52n 0 20p
.save v(clk_p)


.control
set num_threads=1
run

* CROSSINGS OF CLK_P
let b = v(clk_p) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = floor(mean(abs(d))*n1 + 0.5)
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk_p)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph_p = tx[1,$&np] - tx[0,$&np1]
let t0_p = tx[0,$&np1]
let index = vector(np)
let high_p = (index - 2*floor(index/2)) eq 0

* PHASES
* CLK_P follows the gate by about 0.5 ns.
let w = (t0_p ge 8n)*(t0_p lt 16n)
let rst_pll_normal_min_phase_ns = vecmin(ph_p + (1 - w))*1e9
let w = t0_p ge 5n
let rst_pll_min_phase_ns = vecmin(ph_p + (1 - w))*1e9
let w = (t0_p lt 17.27n)*((t0_p + ph_p) gt 17.27n)
let rst_pll_high_at_pulse = mean(w*high_p)*length(w)
let rst_pll_phase_at_pulse_ns = mean(w*ph_p)*length(w)*1e9
let w = (t0_p ge 26.7n)*(t0_p lt 27.5n)
let rst_pll_rise_after_pulse = mean(w*high_p)*length(w)
let rst_pll_phase_after_pulse_ns = mean(w*high_p*ph_p)*length(w)*1e9
print rst_pll_normal_min_phase_ns rst_pll_min_phase_ns rst_pll_high_at_pulse rst_pll_phase_at_pulse_ns
print rst_pll_rise_after_pulse rst_pll_phase_after_pulse_ns

* EDGES
* A reset takes effect by the second PLL falling edge after it.
let w = ((t0_p ge 18.5n)*(t0_p lt 20n)) + ((t0_p ge 28.5n)*(t0_p lt 30n)) + ((t0_p ge 40.5n)*(t0_p lt 42n))
let rst_pll_edges_in_reset = mean(w)*length(w)
let w = t0_p ge 46n
let rst_pll_edges_after_release = mean(w)*length(w)
print rst_pll_edges_in_reset rst_pll_edges_after_release
.endc
.end
