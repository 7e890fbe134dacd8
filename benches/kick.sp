Mazrik kickback: seven slices on the ladder, alternating full-scale input at 800 MS/s

.include benches/lib/flash.inc
.include tests/cases/stimuli/kick.inc

vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
vpd pd 0 0

.control
save v(xflash.t1) v(xflash.t2) v(xflash.t3) v(xflash.t4) v(xflash.t5) v(xflash.t6) v(xflash.t7)
tran 20p 52n
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(xflash.t1) v(xflash.t2) v(xflash.t3) v(xflash.t4) v(xflash.t5) v(xflash.t6) v(xflash.t7)
.endc
.end
