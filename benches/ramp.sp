Mazrik whole flash: 64-sample ramp over full scale at 800 MS/s, for the transfer plot

.include benches/lib/flash.inc
.include tests/cases/stimuli/ramp.inc

vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
vpd pd 0 0

.control
save v(inp_src) v(inn_src) v(vdda) v(vrefp_src) v(vrefn_src)
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
tran 20p 93.1n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(inp_src) v(inn_src) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)

* SAMPLED TRANSFER
* Each input is taken 0.2 ns after its CLK rising edge and its code 0.1 ns ahead of the next one,
* as the lane captures it, so the plot shows the code that belongs to each input.
meas tran vdd_level find v(vdda) at=1n
meas tran upper find v(vrefp_src) at=1n
meas tran lower find v(vrefn_src) at=1n
let span = upper - lower
let count = 64
let input_mv = vector(count)
let measured = vector(count)
let ideal = vector(count)
let n = 0
while n < count
  let t_input = 12n + n * 1.25n + 0.2n
  let t_code = 12n + (n + 1) * 1.25n - 0.1n
  meas tran vp find v(inp_src) at=$&t_input
  meas tran vn find v(inn_src) at=$&t_input
  let vid = vp - vn
  let input_mv[n] = 1e3 * vid
  let code = 0
  let ideal_code = 0
  let k = 1
  while k <= 7
    meas tran level find v(therm$&k) at=$&t_code
    if level > 0.5 * vdd_level
      let code = code + 1
    end
    if vid > (k - 4) * span / 4
      let ideal_code = ideal_code + 1
    end
    let k = k + 1
  end
  let measured[n] = code
  let ideal[n] = ideal_code
  let n = n + 1
end
set gnuplot_terminal=png/quit
gnuplot ramp measured ideal vs input_mv pointplot title 'Mazrik ramp transfer, typical, schematic' xlabel 'input vid (mV)' ylabel 'output code'
.endc
.end
