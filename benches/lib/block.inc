* SUPPLY AND REFERENCE TAPS
* Slices 1, 4 and 7 alone, with ideal taps, on the real clock generator, bias and droop control.
vdda vdda 0 {vdd}
vt1 t1 0 {vrefn + 0.125 * (vrefp - vrefn)}
vt4 t4 0 {vrefn + 0.5 * (vrefp - vrefn)}
vt7 t7 0 {vrefn + 0.875 * (vrefp - vrefn)}
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0) ; released before the first CLK edge, from the power-down state

* CLOCK
* CLK from 50 ohm rises at 2 ns and every 1.25 ns after, and the clock generator makes the phases.
vddc vddc 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
rclk clk_src clk 50
xclkgen clk pd rst evalb w preb vddc 0 mazrik_clkgen

* BIAS AND DROOP CONTROL
xbias pd nbias vdda 0 mazrik_bias
xdroop pd wbias vdda 0 mazrik_droop

* SLICE 1
vcm_p1 inp1_cm 0 {vcm}
vcm_n1 inn1_cm 0 {vcm}
vstim_p1 inp1_cm inp1_src pwl(0 0 1 0)
vstim_n1 inn1_cm inn1_src pwl(0 0 1 0)
rsource_p1 inp1_src vip1 50
rsource_n1 inn1_src vin1 50
xs1 vip1 vin1 t1 t7 nbias wbias pd rst evalb w preb ta1_0 ta1_1 ta1_2 ta1_3 ta1_4 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 therm1 vdda 0 mazrik_slice
vta1_0 ta1_0 0 pwl(0 0 1 0)
vta1_1 ta1_1 0 pwl(0 0 1 0)
vta1_2 ta1_2 0 pwl(0 0 1 0)
vta1_3 ta1_3 0 pwl(0 0 1 0)
vta1_4 ta1_4 0 pwl(0 0 1 0)
vtb1_0 tb1_0 0 pwl(0 0 1 0)
vtb1_1 tb1_1 0 pwl(0 0 1 0)
vtb1_2 tb1_2 0 pwl(0 0 1 0)
vtb1_3 tb1_3 0 pwl(0 0 1 0)
vtb1_4 tb1_4 0 pwl(0 0 1 0)
cload1 therm1 0 10f

* SLICE 4
vcm_p4 inp4_cm 0 {vcm}
vcm_n4 inn4_cm 0 {vcm}
vstim_p4 inp4_cm inp4_src pwl(0 0 1 0)
vstim_n4 inn4_cm inn4_src pwl(0 0 1 0)
rsource_p4 inp4_src vip4 50
rsource_n4 inn4_src vin4 50
xs4 vip4 vin4 t4 t4 nbias wbias pd rst evalb w preb ta4_0 ta4_1 ta4_2 ta4_3 ta4_4 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 therm4 vdda 0 mazrik_slice
vta4_0 ta4_0 0 pwl(0 0 1 0)
vta4_1 ta4_1 0 pwl(0 0 1 0)
vta4_2 ta4_2 0 pwl(0 0 1 0)
vta4_3 ta4_3 0 pwl(0 0 1 0)
vta4_4 ta4_4 0 pwl(0 0 1 0)
vtb4_0 tb4_0 0 pwl(0 0 1 0)
vtb4_1 tb4_1 0 pwl(0 0 1 0)
vtb4_2 tb4_2 0 pwl(0 0 1 0)
vtb4_3 tb4_3 0 pwl(0 0 1 0)
vtb4_4 tb4_4 0 pwl(0 0 1 0)
cload4 therm4 0 10f

* SLICE 7
vcm_p7 inp7_cm 0 {vcm}
vcm_n7 inn7_cm 0 {vcm}
vstim_p7 inp7_cm inp7_src pwl(0 0 1 0)
vstim_n7 inn7_cm inn7_src pwl(0 0 1 0)
rsource_p7 inp7_src vip7 50
rsource_n7 inn7_src vin7 50
xs7 vip7 vin7 t7 t1 nbias wbias pd rst evalb w preb ta7_0 ta7_1 ta7_2 ta7_3 ta7_4 tb7_0 tb7_1 tb7_2 tb7_3 tb7_4 therm7 vdda 0 mazrik_slice
vta7_0 ta7_0 0 pwl(0 0 1 0)
vta7_1 ta7_1 0 pwl(0 0 1 0)
vta7_2 ta7_2 0 pwl(0 0 1 0)
vta7_3 ta7_3 0 pwl(0 0 1 0)
vta7_4 ta7_4 0 pwl(0 0 1 0)
vtb7_0 tb7_0 0 pwl(0 0 1 0)
vtb7_1 tb7_1 0 pwl(0 0 1 0)
vtb7_2 tb7_2 0 pwl(0 0 1 0)
vtb7_3 tb7_3 0 pwl(0 0 1 0)
vtb7_4 tb7_4 0 pwl(0 0 1 0)
cload7 therm7 0 10f

* THE FOUR ABSENT SLICES
.include absent.inc
