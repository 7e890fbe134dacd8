Mazrik whole flash: 128 random full-scale steps at 800 MS/s, wells of all seven slices

.include benches/lib/flash.inc
.include tests/cases/stimuli/steps.inc

vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
vpd pd 0 0

.control
save v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda)
save v(xflash.xs1.wa) v(xflash.xs1.wb) v(xflash.xs2.wa) v(xflash.xs2.wb) v(xflash.xs3.wa) v(xflash.xs3.wb)
save v(xflash.xs4.wa) v(xflash.xs4.wb) v(xflash.xs5.wa) v(xflash.xs5.wb) v(xflash.xs6.wa) v(xflash.xs6.wb)
save v(xflash.xs7.wa) v(xflash.xs7.wb)
tran 20p 172.5n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda) v(xflash.xs1.wa) v(xflash.xs1.wb) v(xflash.xs2.wa) v(xflash.xs2.wb) v(xflash.xs3.wa) v(xflash.xs3.wb) v(xflash.xs4.wa) v(xflash.xs4.wb) v(xflash.xs5.wa) v(xflash.xs5.wb) v(xflash.xs6.wa) v(xflash.xs6.wb) v(xflash.xs7.wa) v(xflash.xs7.wb)
.endc
.end
