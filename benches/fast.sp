Mazrik whole flash: 128 random full-scale steps at 1 GS/s

.include benches/lib/flash.inc
.include tests/cases/stimuli/fast.inc

vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 460p 1n)
vpd pd 0 0

.control
save v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
tran 20p 138.5n
set wr_singlescale
set wr_vecnames
wrdata fast.txt v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end
