* VDDA feeds the slices, the input switch and the ladder switch well, VDDC the clock generator and VDDB
* the bias. They form one supply domain and are tied together outside the macro; they are separate pins
* so that each block's supply current can be measured.
.subckt mazrik_flash3 inp inn vrefp vrefn clk pd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ ta1_0 ta1_1 ta1_2 ta1_3 ta1_4 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4
+ ta2_0 ta2_1 ta2_2 ta2_3 ta2_4 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4
+ ta3_0 ta3_1 ta3_2 ta3_3 ta3_4 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4
+ ta4_0 ta4_1 ta4_2 ta4_3 ta4_4 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4
+ ta5_0 ta5_1 ta5_2 ta5_3 ta5_4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4
+ ta6_0 ta6_1 ta6_2 ta6_3 ta6_4 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4
+ ta7_0 ta7_1 ta7_2 ta7_3 ta7_4 tb7_0 tb7_1 tb7_2 tb7_3 tb7_4
+ vdda vddc vddb vss

* INPUT SWITCH AND LADDER
xinsw inp inn pd vip vin vdda vss mazrik_insw
xladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdda vss mazrik_ladder

* BIAS AND PHASES
xbias pd nbias vddb vss mazrik_bias
xdroop pd wbias vddb vss mazrik_droop
xclkgen clk pd rst evalb w preb vddc vss mazrik_clkgen

* SLICES
* slice k compares with t_k on its positive and t_(8-k) on its negative reference
xs1 vip vin t1 t7 nbias wbias pd rst evalb w preb ta1_0 ta1_1 ta1_2 ta1_3 ta1_4 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 therm1 vdda vss mazrik_slice
xs2 vip vin t2 t6 nbias wbias pd rst evalb w preb ta2_0 ta2_1 ta2_2 ta2_3 ta2_4 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 therm2 vdda vss mazrik_slice
xs3 vip vin t3 t5 nbias wbias pd rst evalb w preb ta3_0 ta3_1 ta3_2 ta3_3 ta3_4 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 therm3 vdda vss mazrik_slice
xs4 vip vin t4 t4 nbias wbias pd rst evalb w preb ta4_0 ta4_1 ta4_2 ta4_3 ta4_4 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 therm4 vdda vss mazrik_slice
xs5 vip vin t5 t3 nbias wbias pd rst evalb w preb ta5_0 ta5_1 ta5_2 ta5_3 ta5_4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 therm5 vdda vss mazrik_slice
xs6 vip vin t6 t2 nbias wbias pd rst evalb w preb ta6_0 ta6_1 ta6_2 ta6_3 ta6_4 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 therm6 vdda vss mazrik_slice
xs7 vip vin t7 t1 nbias wbias pd rst evalb w preb ta7_0 ta7_1 ta7_2 ta7_3 ta7_4 tb7_0 tb7_1 tb7_2 tb7_3 tb7_4 therm7 vdda vss mazrik_slice

* ESTIMATED WIRING
* The slices stand in a column at their 164.1 um height, 1149 um in all, with the clock generator,
* bias, droop, input switch and ladder in a strip beside slice 4. A net that reaches every slice runs
* the column's height, and tap j runs between slices j and 8 - j, on Metal3 at 0.14 fF per um. The
* wire resistance, about 100 ohm on a 1 um line of that length, adds under 10 ps and is left out.
xcw_rst rst vss cparasitic c=161f
xcw_evalb evalb vss cparasitic c=161f
xcw_w w vss cparasitic c=161f
xcw_preb preb vss cparasitic c=161f
xcw_nbias nbias vss cparasitic c=161f
xcw_wbias wbias vss cparasitic c=161f
xcw_vip vip vss cparasitic c=161f
xcw_vin vin vss cparasitic c=161f
xcw_t1 t1 vss cparasitic c=138f ; 985 um, slices 1 to 7
xcw_t2 t2 vss cparasitic c=92f  ; 656 um, slices 2 to 6
xcw_t3 t3 vss cparasitic c=46f  ; 328 um, slices 3 to 5
xcw_t4 t4 vss cparasitic c=23f  ; 164 um, within slice 4
xcw_t5 t5 vss cparasitic c=46f
xcw_t6 t6 vss cparasitic c=92f
xcw_t7 t7 vss cparasitic c=138f
.ends mazrik_flash3
