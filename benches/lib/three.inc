* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* REFERENCES THROUGH 10 OHM
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)
rclk clk_src clk 50
* The flash starts in power-down, so the clock generator's first cycle finds the latches reset and the
* wells at VDD, as after a real wake-up.
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* SHARED BLOCKS
xladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdda 0 mazrik_ladder
xbias pd nbias vddb 0 mazrik_bias
xdroop pd wbias vddb 0 mazrik_droop
xclkgen clk pd rst evalb w preb vddc 0 mazrik_clkgen

* SLICE 1, OWN INPUT FROM 50 OHM
vcm_p1 inp1_cm 0 {vcm}
vcm_n1 inn1_cm 0 {vcm}
vstim_p1 inp1_cm inp1_src pwl(0 0 1 0)
vstim_n1 inn1_cm inn1_src pwl(0 0 1 0)
rsource_p1 inp1_src inp1 50
rsource_n1 inn1_src inn1 50
xinsw1 inp1 inn1 pd vip1 vin1 vdda 0 mazrik_insw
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
xcw_vip1 vip1 0 cparasitic c=161f
xcw_vin1 vin1 0 cparasitic c=161f

* SLICE 4, OWN INPUT FROM 50 OHM
vcm_p4 inp4_cm 0 {vcm}
vcm_n4 inn4_cm 0 {vcm}
vstim_p4 inp4_cm inp4_src pwl(0 0 1 0)
vstim_n4 inn4_cm inn4_src pwl(0 0 1 0)
rsource_p4 inp4_src inp4 50
rsource_n4 inn4_src inn4 50
xinsw4 inp4 inn4 pd vip4 vin4 vdda 0 mazrik_insw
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
xcw_vip4 vip4 0 cparasitic c=161f
xcw_vin4 vin4 0 cparasitic c=161f

* SLICE 7, OWN INPUT FROM 50 OHM
vcm_p7 inp7_cm 0 {vcm}
vcm_n7 inn7_cm 0 {vcm}
vstim_p7 inp7_cm inp7_src pwl(0 0 1 0)
vstim_n7 inn7_cm inn7_src pwl(0 0 1 0)
rsource_p7 inp7_src inp7 50
rsource_n7 inn7_src inn7 50
xinsw7 inp7 inn7 pd vip7 vin7 vdda 0 mazrik_insw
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
xcw_vip7 vip7 0 cparasitic c=161f
xcw_vin7 vin7 0 cparasitic c=161f

* WIRING AND THE FOUR ABSENT SLICES
* The wire estimates are the top level's.
.include absent.inc
xcw_nbias nbias 0 cparasitic c=161f
xcw_wbias wbias 0 cparasitic c=161f
xcw_t1 t1 0 cparasitic c=138f
xcw_t2 t2 0 cparasitic c=92f
xcw_t3 t3 0 cparasitic c=46f
xcw_t4 t4 0 cparasitic c=23f
xcw_t5 t5 0 cparasitic c=46f
xcw_t6 t6 0 cparasitic c=92f
xcw_t7 t7 0 cparasitic c=138f
