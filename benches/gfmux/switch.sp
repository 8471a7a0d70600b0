gfmux deck: switching both ways with BYP at 600 MHz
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
Vdd_mux vdd_mux 0 {vdd}

* PLL CLOCK, 500 MHz
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n)
Xpll_drv pll pll_src vdd 0 sg13g2_buf_4
Cpll pll 0 10f  ; estimated wire load, ring output to mux

* BYP CLOCK, 600 MHz
Vbyp byp_src 0 pulse(0 {vdd} 0.3n 60p 60p 773.3p 1.666667n)
Xbyp_drv byp byp_src vdd 0 sg13g2_buf_4
Cbyp byp 0 50f  ; estimated wire load, BYP pin route

* CONTROLS
Vrstn rstn_src 0 pwl(0 0 10n 0 10.06n {vdd})
Vsel sel_src 0 pwl(0 0 40.3n 0 40.36n {vdd} 90.3n {vdd} 90.36n 0 110.3n 0 110.36n {vdd})
Xrstn_drv rstn rstn_src vdd 0 sg13g2_buf_1
Xsel_drv sel sel_src vdd 0 sg13g2_buf_1
Xtie_lo zero vdd 0 sg13g2_tielo

* MUX
Xmux pll byp sel zero zero rstn mux vdd_mux 0 gfmux
Xbuf mux clk vdd_mux 0 outbuf
XCclk clk 0 cap_cmim w=14.1u l=14.1u

.tran 5p 125n 0 20p
.save v(clk) v(byp) i(vdd_mux)


.control
set num_threads=1
run

* RESET
meas tran out_max_reset_v max v(clk) from=1n to=10n
meas tran first_rise when v(clk)=$&half rise=1
let first_edge_after_reset_ns = (first_rise - 10n)*1e9
print first_edge_after_reset_ns

* CROSSINGS OF CLK
let b = v(clk) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = floor(mean(abs(d))*n1 + 0.5)
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph = tx[1,$&np] - tx[0,$&np1]
let t0 = tx[0,$&np1]
let index = vector(np)
let high = (index - 2*floor(index/2)) eq 0

* PHASES BY THE CLOCK SELECTED AT THEIR START
* A window runs on until the old side has seen two falling edges after sel moved.
let min_phase_ns = vecmin(ph)*1e9
print min_phase_ns
let w = ((t0 ge 10n)*(t0 lt 45.3n)) + ((t0 ge 94.3n)*(t0 lt 115.3n))
let min_phase_pll_ns = vecmin(ph + (1 - w))*1e9
print min_phase_pll_ns
let w = ((t0 ge 45.3n)*(t0 lt 94.3n)) + (t0 ge 115.3n)
let min_phase_byp_ns = vecmin(ph + (1 - w))*1e9
print min_phase_byp_ns

* BYP PATH, STEADY 600 MHZ
let w = (t0 ge 50n)*(t0 lt 90n)
let byp_min_phase_ns = vecmin(ph + (1 - w))*1e9
let byp_duty_pct = 100*mean(ph*w*high)/mean(ph*w)
print byp_min_phase_ns byp_duty_pct

* CROSSINGS OF BYP
let b = v(byp) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = floor(mean(abs(d))*n1 + 0.5)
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

* BYP PIN, SAME WINDOW
let w = (t0_p ge 50n)*(t0_p lt 90n)
let byp_pin_duty_pct = 100*mean(ph_p*w*high_p)/mean(ph_p*w)
let byp_pin_min_phase_ns = vecmin(ph_p + (1 - w))*1e9
print byp_pin_duty_pct byp_pin_min_phase_ns

* SUPPLY, PLL SELECTED
* Ten PLL and twelve BYP periods.
meas tran i_mux avg i(Vdd_mux) from=20n to=40n
let power_mw = -i_mux*2*half*1e3
print power_mw
.endc
.end
