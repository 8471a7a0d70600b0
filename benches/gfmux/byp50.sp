gfmux deck: switching both ways with BYP at 50 MHz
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
Vdd_mux50 vdd_mux50 0 {vdd}

* PLL CLOCK, 500 MHz
Vpll pll_src 0 pulse(0 {vdd} 0.5n 60p 60p 940p 2n)
Xpll_drv pll pll_src vdd 0 sg13g2_buf_4
Cpll pll 0 10f  ; estimated wire load, ring output to mux

* BYP CLOCK, 50 MHz
Vbyp50 byp50_src 0 pulse(0 {vdd} 0.3n 60p 60p 9.94n 20n)
Xbyp50_drv byp50 byp50_src vdd 0 sg13g2_buf_4
Cbyp50 byp50 0 50f  ; estimated wire load, BYP pin route

* CONTROLS
Vrstn rstn_src 0 pwl(0 0 10n 0 10.06n {vdd})
Vsel50 sel50_src 0 pwl(0 0 20.3n 0 20.36n {vdd} 140.3n {vdd} 140.36n 0)
Xrstn_drv rstn rstn_src vdd 0 sg13g2_buf_1
Xsel50_drv sel50 sel50_src vdd 0 sg13g2_buf_1
Xtie_lo zero vdd 0 sg13g2_tielo

* MUX
Xmux50 pll byp50 sel50 zero zero rstn mux50 vdd_mux50 0 gfmux
Xbuf50 mux50 clk50 vdd_mux50 0 outbuf
XCclk50 clk50 0 cap_cmim w=14.1u l=14.1u

.tran 5p 186n 0 20p
.save v(clk50)


.control
set num_threads=1
run

* RESET
meas tran first_rise50 when v(clk50)=$&half rise=1
let first_edge_after_reset50_ns = (first_rise50 - 10n)*1e9
print first_edge_after_reset50_ns

* CROSSINGS OF CLK50
let b = v(clk50) gt half
let nb = length(b)
let n1 = nb - 1
let n2 = nb - 2
let d = b[1,$&n1] - b[0,$&n2]
let nx = floor(mean(abs(d))*n1 + 0.5)
let tx = vector(nx)
let k = 1
while k <= nx
  meas tran xing when v(clk50)=$&half cross=$&k
  let tx[k-1] = xing
  let k = k + 1
end
let np = nx - 1
let np1 = nx - 2
let ph = tx[1,$&np] - tx[0,$&np1]
let t0 = tx[0,$&np1]

* PHASES BY THE CLOCK SELECTED AT THEIR START
* BYP falls at 10.3 ns plus n times 20 ns, so it is off by 171 ns after sel falls at 140.3 ns.
let w = ((t0 ge 10n)*(t0 lt 25.3n)) + (t0 ge 171n)
let min_phase_pll50_ns = vecmin(ph + (1 - w))*1e9
let w = (t0 ge 25.3n)*(t0 lt 170n)
let min_phase_byp50_ns = vecmin(ph + (1 - w))*1e9
let edges_byp50 = mean(w)*length(w)
print min_phase_pll50_ns min_phase_byp50_ns edges_byp50
.endc
.end
