* WHOLE FLASH
.include netlist/mazrik_flash3.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* REFERENCES THROUGH 10 OHM
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

* CLOCK FROM 50 OHM
* The deck's pulse source drives clk_src.
rclk clk_src clk 50

* INPUT FROM 50 OHM
vcm_p inp_cm 0 {vcm}
vcm_n inn_cm 0 {vcm}
rsource_p inp_src inp 50
rsource_n inn_src inn 50

* FLASH, UNTRIMMED
xflash inp inn vrefp vrefn clk pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ vdda vddc vddb 0 mazrik_flash3

* READOUT LOADS
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 10f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f
cload7 therm7 0 10f
