Mazrik power-down current: whole flash in PD for 2 us with the clock running

.include benches/lib/flash.inc

vclk clk 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
vpd pd 0 {vdd}
vstim_p inp_cm inp_src 0
vstim_n inn_cm inn_src 0

.control
save i(vdda) i(vddc) i(vddb) i(vrefp) i(vrefn)
tran 100p 2u
meas tran slices avg i(vdda) from=1.8u to=2u
meas tran clocks avg i(vddc) from=1.8u to=2u
meas tran bias avg i(vddb) from=1.8u to=2u
meas tran upper avg i(vrefp) from=1.8u to=2u
meas tran lower avg i(vrefn) from=1.8u to=2u
let total = 1e6 * (abs(slices) + abs(clocks) + abs(bias) + abs(upper) + abs(lower))
let slices_ua = 1e6 * abs(slices)
let clkgen_ua = 1e6 * abs(clocks)
let bias_ua = 1e6 * abs(bias)
let references_ua = 1e6 * (abs(upper) + abs(lower))
echo current_ua = $&total
echo slices_ua = $&slices_ua
echo clkgen_ua = $&clkgen_ua
echo bias_ua = $&bias_ua
echo references_ua = $&references_ua
.endc
.end
