gfmux deck: stopped clocks dropped by their clears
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

* PLL CLOCK, 500 MHz, stops low at 69.5 ns
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n 35)
Xpll_drv pll pll_src vdd 0 sg13g2_buf_4
Cpll pll 0 10f  ; estimated wire load, ring output to mux

* BYP CLOCK, 600 MHz, held high from 20.3 ns to 45 ns, then running again
* The hold starts where the next pulse would and the restart comes a half period after it, so no pin phase is short.
Vbyp_a byp_a 0 pulse(0 {vdd} 0.3n 60p 60p 773.3p 1.666667n 12)
Vbyp_hold byp_b byp_a pwl(0 0 20.3333n 0 20.3933n {vdd} 44.97n {vdd} 45.03n 0)
Vbyp_c byp_src byp_b pulse(0 {vdd} 45.8033n 60p 60p 773.3p 1.666667n)
Xbyp_drv byp byp_src vdd 0 sg13g2_buf_4
Cbyp byp 0 50f  ; estimated wire load, BYP pin route

* CONTROLS
Vrstn rstn_src 0 pwl(0 0 5n 0 5.06n {vdd})
Vsel sel_src 0 pwl(0 {vdd} 32.3n {vdd} 32.36n 0 80.3n 0 80.36n {vdd})
Vclr_byp clr_byp_src 0 pwl(0 0 27n 0 27.06n {vdd} 50n {vdd} 50.06n 0)
Vclr_pll clr_pll_src 0 pwl(0 0 75n 0 75.06n {vdd} 115n {vdd} 115.06n 0)
Xrstn_drv rstn rstn_src vdd 0 sg13g2_buf_1
Xsel_drv sel sel_src vdd 0 sg13g2_buf_1
Xclr_byp_drv clr_byp clr_byp_src vdd 0 sg13g2_buf_1
Xclr_pll_drv clr_pll clr_pll_src vdd 0 sg13g2_buf_1

* MUX
Xmux pll byp sel clr_pll clr_byp rstn mux vdd_mux 0 gfmux
Xbuf mux clk vdd_mux 0 outbuf
XCclk clk 0 cap_cmim w=14.1u l=14.1u

.tran 5p 120.5n 0 20p
.save v(clk)


.control
set num_threads=1
run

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

* PHASES BY THE CLOCK SELECTED AT THEIR START
* After a clear the old clock is dead, so the window changes with sel.
let w = (t0 ge 32.3n)*(t0 lt 80.3n)
let stop_min_phase_pll_ns = vecmin(ph + (1 - w))*1e9
let w = ((t0 ge 5n)*(t0 lt 32.3n)) + (t0 ge 80.3n)
let stop_min_phase_byp_ns = vecmin(ph + (1 - w))*1e9
print stop_min_phase_pll_ns stop_min_phase_byp_ns

* STOPPED CLOCKS
* BYP stops high at 20.3 ns and is cleared at 27 ns, PLL stops low at 69.5 ns and is cleared at 75 ns.
let w = (t0 ge 28n)*(t0 lt 32.3n)
let edges_on_dead_byp = mean(w)*length(w)
let w = (t0 ge 37n)*(t0 lt 67n)
let edges_after_clear_byp = mean(w)*length(w)
let w = (t0 ge 76n)*(t0 lt 80.3n)
let edges_on_dead_pll = mean(w)*length(w)
let w = (t0 ge 90n)*(t0 lt 120n)
let edges_after_clear_pll = mean(w)*length(w)
meas tran out_after_clr_byp_v max v(clk) from=28n to=32.3n
meas tran out_after_clr_pll_v max v(clk) from=76n to=80.3n
print edges_on_dead_byp edges_after_clear_byp edges_on_dead_pll edges_after_clear_pll
.endc
.end
