Mazrik whole flash: 256-sample ramp and 128 random steps at 800 MS/s

.include benches/lib/flash.inc
.include tests/cases/stimuli/conv.inc

vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
vpd pd 0 0

.control
save v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
save v(vdda) i(vdda) i(vddc) i(vddb) i(vrefp) i(vrefn)
save v(xflash.t1) v(xflash.t2) v(xflash.t3) v(xflash.t4) v(xflash.t5) v(xflash.t6) v(xflash.t7)
tran 20p 495.5n
set wr_singlescale
set wr_vecnames
wrdata conv.txt v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) i(vdda) i(vddc) i(vddb) i(vrefp) i(vrefn) v(xflash.t1) v(xflash.t2) v(xflash.t3) v(xflash.t4) v(xflash.t5) v(xflash.t6) v(xflash.t7)

* RAMP PLOT
let ideal = (v(inp_src) - v(inn_src)) / 0.05 + 3.5
let code = (v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7)) / v(vdda)
set gnuplot_terminal=png/quit
gnuplot ramp code ideal xlimit 12n 332n
.endc
.end
