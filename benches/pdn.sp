Mazrik power-down current: whole flash in PD, clock running at the end

.include benches/lib/flash.inc

* The run starts from the operating point in PD, which is the leakage equilibrium, and holds
* the clock low for 2 us so that the time step can grow; the clock then runs for 60 ns.
vclk clk_src 0 pulse(0 {vdd} 2000n 40p 40p 585p 1.25n)
vpd pd 0 {vdd}
vstim_p inp_cm inp_src 0
vstim_n inn_cm inn_src 0

* CHARGE OF EACH SUPPLY
* Each supply current is integrated on a 1 pF capacitor, which is shorted until 1.9 us. An
* average of the sampled current misses the charge of the clock edges at the coarse time step
* of this run and read from -1 to +1.5 uA on the clock generator alone, while the integral
* uses the simulator's own integration and agrees within 4 % with a 5 ps step.
fslices 0 q_slices vdda 1
fclocks 0 q_clocks vddc 1
fbias 0 q_bias vddb 1
fupper 0 q_upper vrefp 1
flower 0 q_lower vrefn 1
cslices q_slices 0 1p
cclocks q_clocks 0 1p
cbias q_bias 0 1p
cupper q_upper 0 1p
clower q_lower 0 1p
sslices q_slices 0 integrate 0 short
sclocks q_clocks 0 integrate 0 short
sbias q_bias 0 integrate 0 short
supper q_upper 0 integrate 0 short
slower q_lower 0 integrate 0 short
vintegrate integrate 0 pwl(0 1 1.9u 1 1.9001u 0)
.model short sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
save v(q_slices) v(q_clocks) v(q_bias) v(q_upper) v(q_lower)
tran 1n 2.06u
meas tran slices_start find v(q_slices) at=2.01u
meas tran slices_end find v(q_slices) at=2.06u
meas tran clocks_start find v(q_clocks) at=2.01u
meas tran clocks_end find v(q_clocks) at=2.06u
meas tran bias_start find v(q_bias) at=2.01u
meas tran bias_end find v(q_bias) at=2.06u
meas tran upper_start find v(q_upper) at=2.01u
meas tran upper_end find v(q_upper) at=2.06u
meas tran lower_start find v(q_lower) at=2.01u
meas tran lower_end find v(q_lower) at=2.06u

* 1 pF over 50 ns: 1 V is 20 uA
let slices_ua = abs(slices_end - slices_start) * 20
let clkgen_ua = abs(clocks_end - clocks_start) * 20
let bias_ua = abs(bias_end - bias_start) * 20
let ladder_ua = (abs(upper_end - upper_start) + abs(lower_end - lower_start)) * 20
let total = slices_ua + clkgen_ua + bias_ua + ladder_ua
echo current_ua = $&total
echo slices_ua = $&slices_ua
echo clkgen_ua = $&clkgen_ua
echo bias_ua = $&bias_ua
echo ladder_ua = $&ladder_ua
.endc
.end
