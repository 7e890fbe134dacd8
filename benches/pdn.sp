Mazrik power-down current: whole flash in PD, clock running at the end

.include benches/lib/flash.inc

* The run starts from the operating point in PD, which is the leakage equilibrium, and holds
* the clock low for 2 us so that the time step can grow; the clock then runs for 60 ns.
vclk clk_src 0 pulse(0 {vdd} 2000n 40p 40p 585p 1.25n)
vpd pd 0 {vdd}
vstim_p inp_cm inp_src 0
vstim_n inn_cm inn_src 0

.control
save i(vdda) i(vddc) i(vddb) i(vrefp) i(vrefn)
tran 1n 2.06u
meas tran slices avg i(vdda) from=2.01u to=2.06u
meas tran clocks avg i(vddc) from=2.01u to=2.06u
meas tran bias avg i(vddb) from=2.01u to=2.06u
meas tran upper avg i(vrefp) from=2.01u to=2.06u
meas tran lower avg i(vrefn) from=2.01u to=2.06u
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
