Mazrik clock generator alone: phases, reset window, precharge width and power at 800 MS/s

* CLOCK FROM 50 OHM
* CLK rises at 1 ns + k x 1.25 ns. PD is released at 5 ns, while CLK is high,
* so the synchroniser lets the first internal cycle start at 8.5 ns.
vclk clk_src 0 pulse(0 {vdd} 0.98n 40p 40p 585p 1.25n)
rclk clk_src clk 50
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
vdd vdd 0 {vdd}

xclkgen clk pd rst evalb w preb vdd 0 mazrik_clkgen

* PHASE LOADS
* Gate charge of seven slices over a full swing plus the top level's 161 fF of wire. One slice
* takes about 63 fF on preb, 17 fF on rst, 15 fF on evalb and 7 fF on w.
xload_evalb evalb 0 cparasitic c=266f
xload_preb preb 0 cparasitic c=602f
xload_rst rst 0 cparasitic c=280f
xload_w w 0 cparasitic c=210f

.control
save v(clk) v(clk_src) v(rst) v(evalb) v(w) v(preb) v(vdd) i(vdd) i(vclk)
tran 2p 17.5n
meas tran supply_v find v(vdd) at=1n
let half = supply_v / 2
let low = supply_v * 0.2
let high = supply_v * 0.8

* POWER-DOWN STATE
* rst, w and preb low, evalb high
meas tran pd_rst_v find v(rst) at=4.5n
meas tran pd_evalb_v find v(evalb) at=4.5n
meas tran pd_w_v find v(w) at=4.5n
meas tran pd_preb_v find v(preb) at=4.5n

* FIRST CYCLE AFTER RELEASE
* the first rst pulse and the first evaluation must be whole
meas tran t_first_rise when v(rst)=$&half rise=1
meas tran t_first_rst trig v(rst) val=$&half rise=1 targ v(rst) val=$&half fall=1
meas tran t_first_eval trig v(evalb) val=$&half fall=1 targ v(evalb) val=$&half rise=1

* EDGES OF ONE STEADY CYCLE
* rst_fall_ps ends the well integration of every slice, and rst_lead_ps is how far rst
* rises ahead of preb, which must stay positive because the slice resets its latch on rst
* or not preb.
* CLK rises at 13.5 ns and falls at 14.125 ns, and preb rises again after the next rise at 14.75 ns
meas tran clk_rise when v(clk)=$&half rise=1 td=13.4n
meas tran clk_fall when v(clk)=$&half fall=1 td=14n
meas tran clk_next when v(clk)=$&half rise=1 td=14.6n
meas tran evalb_fall when v(evalb)=$&half fall=1 td=13.4n
meas tran evalb_rise when v(evalb)=$&half rise=1 td=14n
meas tran rst_rise when v(rst)=$&half rise=1 td=13.4n
meas tran rst_fall when v(rst)=$&half fall=1 td=13.4n
meas tran preb_rise_now when v(preb)=$&half rise=1 td=13.4n
meas tran w_rise when v(w)=$&half rise=1 td=14n
meas tran w_fall when v(w)=$&half fall=1 td=14n
meas tran preb_fall when v(preb)=$&half fall=1 td=14n
meas tran preb_rise when v(preb)=$&half rise=1 td=14.6n
meas tran evalb_next when v(evalb)=$&half fall=1 td=14.6n

* 20 TO 80 % EDGES
meas tran t_evalb_fall_edge trig v(evalb) val=$&high fall=1 td=13.4n targ v(evalb) val=$&low fall=1 td=13.4n
meas tran t_evalb_rise_edge trig v(evalb) val=$&low rise=1 td=14n targ v(evalb) val=$&high rise=1 td=14n
meas tran rst_top max v(rst) from=13.4n to=13.9n
meas tran t_rst_fall_edge trig v(rst) val=$&high fall=1 td=13.4n targ v(rst) val=$&low fall=1 td=13.4n
meas tran t_preb_rise_edge trig v(preb) val=$&low rise=1 td=14.6n targ v(preb) val=$&high rise=1 td=14.6n

* POWER
* four whole periods from a CLK rising edge
meas tran supply avg i(vdd) from=12.25n to=17.25n
let clk_drive = v(clk_src) * i(vclk)
meas tran clk_source avg clk_drive from=12.25n to=17.25n

let evalb_fall_ps = (evalb_fall - clk_rise) * 1e12
let evalb_rise_ps = (evalb_rise - clk_fall) * 1e12
let rst_rise_ps = (rst_rise - clk_rise) * 1e12
let rst_fall_ps = (rst_fall - clk_rise) * 1e12
let rst_width_ps = (rst_fall - rst_rise) * 1e12
let rst_lead_ps = (preb_rise_now - rst_rise) * 1e12
let w_rise_ps = (w_rise - clk_fall) * 1e12
let w_fall_ps = (w_fall - clk_fall) * 1e12
let w_width_ps = (w_fall - w_rise) * 1e12
let w_to_preb_ps = (preb_fall - w_fall) * 1e12
let preb_fall_ps = (preb_fall - clk_fall) * 1e12
let preb_rise_ps = (preb_rise - clk_next) * 1e12
let preb_after_evalb_ps = (preb_rise - evalb_next) * 1e12
let pre_width_ps = (preb_rise - preb_fall) * 1e12
let first_rst_ps = t_first_rst * 1e12
let first_eval_ps = t_first_eval * 1e12
let first_rise_ns = t_first_rise * 1e9
let evalb_fall_edge_ps = t_evalb_fall_edge * 1e12
let evalb_rise_edge_ps = t_evalb_rise_edge * 1e12
let rst_fall_edge_ps = t_rst_fall_edge * 1e12
let rst_peak_v = rst_top
let preb_rise_edge_ps = t_preb_rise_edge * 1e12
let power_uw = -supply * supply_v * 1e6
let clk_input_uw = -clk_source * 1e6

echo pd_rst_v = $&pd_rst_v
echo pd_evalb_v = $&pd_evalb_v
echo pd_w_v = $&pd_w_v
echo pd_preb_v = $&pd_preb_v
echo first_rise_ns = $&first_rise_ns
echo first_rst_ps = $&first_rst_ps
echo first_eval_ps = $&first_eval_ps
echo evalb_fall_ps = $&evalb_fall_ps
echo evalb_rise_ps = $&evalb_rise_ps
echo rst_rise_ps = $&rst_rise_ps
echo rst_fall_ps = $&rst_fall_ps
echo rst_width_ps = $&rst_width_ps
echo rst_lead_ps = $&rst_lead_ps
echo w_rise_ps = $&w_rise_ps
echo w_fall_ps = $&w_fall_ps
echo w_width_ps = $&w_width_ps
echo w_to_preb_ps = $&w_to_preb_ps
echo preb_fall_ps = $&preb_fall_ps
echo preb_rise_ps = $&preb_rise_ps
echo preb_after_evalb_ps = $&preb_after_evalb_ps
echo pre_width_ps = $&pre_width_ps
echo evalb_fall_edge_ps = $&evalb_fall_edge_ps
echo evalb_rise_edge_ps = $&evalb_rise_edge_ps
echo rst_peak_v = $&rst_peak_v
echo rst_fall_edge_ps = $&rst_fall_edge_ps
echo preb_rise_edge_ps = $&preb_rise_edge_ps
echo power_uw = $&power_uw
echo clk_input_uw = $&clk_input_uw
.endc
.end
