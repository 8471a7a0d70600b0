gfmux and outbuf: clock switching and BYP path
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../analog/gfmux.spice
.include ../analog/outbuf.spice
.param vdd=1.2
.temp 25
.options method=trap
.csparam half={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_mux vdd_mux 0 {vdd}
Vdd_mux50 vdd_mux50 0 {vdd}
Vdd_mux_r vdd_mux_r 0 {vdd}

* PLL CLOCK, 500 MHz, stops low at 219.5 ns
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n 110)
Xpll_drv pll pll_src vdd 0 sg13g2_buf_4
Cpll pll 0 10f  ; estimated wire load, ring output to mux

* BYP CLOCK, 600 MHz, held high from 168.6 ns to 200 ns, then running again
* The hold starts where the next pulse would and the restart comes a half period after it, so no pin phase is short.
Vbyp_a byp_a 0 pulse(0 {vdd} 0.3n 60p 60p 773.3p 1.666667n 101)
Vbyp_hold byp_b byp_a pwl(0 0 168.6333n 0 168.6933n {vdd} 199.97n {vdd} 200.03n 0)
Vbyp_c byp_src byp_b pulse(0 {vdd} 200.8033n 60p 60p 773.3p 1.666667n)
Xbyp_drv byp byp_src vdd 0 sg13g2_buf_4
Cbyp byp 0 50f  ; estimated wire load, BYP pin route

* BYP CLOCK, 50 MHz
Vbyp50 byp50_src 0 pulse(0 {vdd} 0.3n 60p 60p 9.94n 20n)
Xbyp50_drv byp50 byp50_src vdd 0 sg13g2_buf_4
Cbyp50 byp50 0 50f  ; estimated wire load, BYP pin route

* CLOCKS OF THE RESET CASE
Xpll_r_drv pll_r pll_src vdd 0 sg13g2_buf_4
Cpll_r pll_r 0 10f  ; estimated wire load, ring output to mux
Xbyp_r_drv byp_r byp_src vdd 0 sg13g2_buf_4
Cbyp_r byp_r 0 50f  ; estimated wire load, BYP pin route

* CONTROLS
Vrstn rstn_src 0 pwl(0 0 10n 0 10.06n {vdd})
Vsel sel_src 0 pwl(0 0 60.3n 0 60.36n {vdd} 110.3n {vdd} 110.36n 0 150.3n 0 150.36n {vdd} 180.3n {vdd} 180.36n 0 230.3n 0 230.36n {vdd})
Vclr_byp clr_byp_src 0 pwl(0 0 175n 0 175.06n {vdd} 205n {vdd} 205.06n 0)
Vclr_pll clr_pll_src 0 pwl(0 0 225n 0 225.06n {vdd} 265n {vdd} 265.06n 0)
Vsel50 sel50_src 0 pwl(0 0 60.3n 0 60.36n {vdd} 200.3n {vdd} 200.36n 0)
Xrstn_drv rstn rstn_src vdd 0 sg13g2_buf_1
Xsel_drv sel sel_src vdd 0 sg13g2_buf_1
Xclr_byp_drv clr_byp clr_byp_src vdd 0 sg13g2_buf_1
Xclr_pll_drv clr_pll clr_pll_src vdd 0 sg13g2_buf_1
Xsel50_drv sel50 sel50_src vdd 0 sg13g2_buf_1
Xtie_lo zero vdd 0 sg13g2_tielo
Xtie_hi one vdd 0 sg13g2_tiehi

* RESETS WITH BYP SELECTED
* Pulses land in a BYP high phase at 33.9 ns, in a low phase at 59.8 ns, and for 200 ps inside a
* high phase at 78.9 ns.
Vrstn_r rstn_r_src 0 pwl(0 0 10n 0 10.06n {vdd} 33.9n {vdd} 33.96n 0 40n 0 40.06n {vdd} 59.8n {vdd} 59.86n 0 66n 0 66.06n {vdd} 78.9n {vdd} 78.96n 0 79.1n 0 79.16n {vdd})
Xrstn_r_drv rstn_r rstn_r_src vdd 0 sg13g2_buf_1

* MUX WITH BYP AT 600 MHZ
Xmux pll byp sel clr_pll clr_byp rstn mux vdd_mux 0 gfmux
Xbuf mux clk vdd_mux 0 outbuf
XCclk clk 0 cap_cmim w=14.1u l=14.1u

* MUX WITH BYP AT 50 MHZ
Xmux50 pll byp50 sel50 zero zero rstn mux50 vdd_mux50 0 gfmux
Xbuf50 mux50 clk50 vdd_mux50 0 outbuf
XCclk50 clk50 0 cap_cmim w=14.1u l=14.1u

* MUX WITH BYP SELECTED AND RESET
Xmux_r pll_r byp_r one zero zero rstn_r mux_r vdd_mux_r 0 gfmux
Xbuf_r mux_r clk_r vdd_mux_r 0 outbuf
XCclk_r clk_r 0 cap_cmim w=14.1u l=14.1u

.tran 2p 280n 0 6p


.control
set num_threads=1
run

* RESET
meas tran out_max_reset_v max v(clk) from=1n to=10n
meas tran first_rise when v(clk)=$&half rise=1
let first_edge_after_reset_ns = (first_rise - 10n)*1e9
print first_edge_after_reset_ns
meas tran first_rise50 when v(clk50)=$&half rise=1
let first_edge_after_reset50_ns = (first_rise50 - 10n)*1e9
print first_edge_after_reset50_ns

* CROSSINGS OF CLK
let b = v(clk) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = mean(abs(d))*n1
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph_a = tx[1,$&np] - tx[0,$&np1]
let t0_a = tx[0,$&np1]
let index = vector(np)
let high_a = (index - 2*floor(index/2)) eq 0
let edges_a = nx

* PHASES BY THE CLOCK SELECTED AT THEIR START
* A window runs on until the old side has seen two falling edges after sel moved, except after a clear, where the old clock is dead. The 50 MHz windows follow the BYP falling edges at 10.3 ns plus n times 20 ns.
let min_phase_ns = vecmin(ph_a)*1e9
print min_phase_ns
let w = ((t0_a ge 10n)*(t0_a lt 65.3n)) + ((t0_a ge 114.3n)*(t0_a lt 155.3n)) + ((t0_a ge 180.3n)*(t0_a lt 230.3n))
let min_phase_pll_ns = vecmin(ph_a + (1 - w))*1e9
print min_phase_pll_ns
let w = ((t0_a ge 65.3n)*(t0_a lt 114.3n)) + ((t0_a ge 155.3n)*(t0_a lt 180.3n)) + (t0_a ge 230.3n)
let min_phase_byp_ns = vecmin(ph_a + (1 - w))*1e9
print min_phase_byp_ns

* BYP PATH, STEADY 600 MHZ
let w = (t0_a ge 70n)*(t0_a lt 110n)
let byp_min_phase_ns = vecmin(ph_a + (1 - w))*1e9
let byp_duty_pct = 100*mean(ph_a*w*high_a)/mean(ph_a*w)
print byp_min_phase_ns byp_duty_pct

* STOPPED CLOCKS
* BYP stops high at 168.6 ns and is cleared at 175 ns, PLL stops low at 219.5 ns and is cleared at 225 ns.
let w = (t0_a ge 176n)*(t0_a lt 180.3n)
let edges_on_dead_byp = mean(w)*length(w)
let w = (t0_a ge 185n)*(t0_a lt 215n)
let edges_after_clear_byp = mean(w)*length(w)
let w = (t0_a ge 226n)*(t0_a lt 230.3n)
let edges_on_dead_pll = mean(w)*length(w)
let w = (t0_a ge 240n)*(t0_a lt 270n)
let edges_after_clear_pll = mean(w)*length(w)
meas tran out_after_clr_byp_v max v(clk) from=176n to=180.3n
meas tran out_after_clr_pll_v max v(clk) from=226n to=230.3n
print edges_on_dead_byp edges_after_clear_byp edges_on_dead_pll edges_after_clear_pll

* CROSSINGS OF CLK50
let b = v(clk50) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = mean(abs(d))*n1
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk50)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph_b = tx[1,$&np] - tx[0,$&np1]
let t0_b = tx[0,$&np1]
let index = vector(np)
let high_b = (index - 2*floor(index/2)) eq 0
let edges_b = nx

* BYP AT 50 MHZ
let w = ((t0_b ge 10n)*(t0_b lt 65.3n)) + (t0_b ge 231n)
let min_phase_pll50_ns = vecmin(ph_b + (1 - w))*1e9
let w = (t0_b ge 65.3n)*(t0_b lt 230n)
let min_phase_byp50_ns = vecmin(ph_b + (1 - w))*1e9
let edges_byp50 = mean(w)*length(w)
print min_phase_pll50_ns min_phase_byp50_ns edges_byp50

* CROSSINGS OF BYP
let b = v(byp) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = mean(abs(d))*n1
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(byp)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph_p = tx[1,$&np] - tx[0,$&np1]
let t0_p = tx[0,$&np1]
let index = vector(np)
let high_p = (index - 2*floor(index/2)) eq 0
let edges_p = nx

* BYP PIN, SAME WINDOW
let w = (t0_p ge 70n)*(t0_p lt 110n)
let byp_pin_duty_pct = 100*mean(ph_p*w*high_p)/mean(ph_p*w)
let byp_pin_min_phase_ns = vecmin(ph_p + (1 - w))*1e9
print byp_pin_duty_pct byp_pin_min_phase_ns

* CROSSINGS OF CLK_R
let b = v(clk_r) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = mean(abs(d))*n1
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
let edges_r = nx

* RESETS WITH BYP SELECTED
* CLK_R follows the gate by about 0.35 ns, so the first pulse reaches it near 34.4 ns. The phase
* there must be a high one, or the case tests nothing. CLK_R stays low from the end of that phase,
* and from the second pulse, until two BYP falling edges after release.
let w = (t0_r ge 15n)*(t0_r lt 33n)
let rst_normal_min_phase_ns = vecmin(ph_r + (1 - w))*1e9
let w = (t0_r ge 10n)*(t0_r lt 100n)
let rst_min_phase_ns = vecmin(ph_r + (1 - w))*1e9
let w = (t0_r lt 34.4n)*((t0_r + ph_r) gt 34.4n)
let rst_phases_at_pulse = mean(w)*length(w)
let rst_high_at_pulse = mean(w*high_r)*length(w)
let rst_phase_at_pulse_ns = mean(w*ph_r)*length(w)*1e9
let w = ((t0_r ge 35n)*(t0_r lt 40n)) + ((t0_r ge 60n)*(t0_r lt 66n))
let rst_edges_in_reset = mean(w)*length(w)
let w = (t0_r ge 44n)*(t0_r lt 59n)
let rst_edges_after_release = mean(w)*length(w)
let w = (t0_r ge 80n)*(t0_r lt 100n)
let rst_edges_after_short = mean(w)*length(w)
meas tran rst_out_in_reset_v max v(clk_r) from=35n to=40n
print rst_normal_min_phase_ns rst_min_phase_ns rst_phases_at_pulse rst_high_at_pulse rst_phase_at_pulse_ns
print rst_edges_in_reset rst_edges_after_release rst_edges_after_short

* SUPPLY, PLL SELECTED
meas tran i_mux avg i(Vdd_mux) from=20n to=60n
let power_mw = -i_mux*2*half*1e3
print power_mw
.endc
.end
