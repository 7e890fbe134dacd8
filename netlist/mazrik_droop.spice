* Mazrik well-stage bias

.subckt mazrik_droop pd wbias vdd vss

* DIODE CURRENT
* I = (VDD - Vgs) / R. The wells integrate this current from the clock edge until the latch is released, a
* window set by gate delays. Slow devices lower the current and stretch the window, fast ones the reverse,
* so the balanced droop moves much less over corners than the bias current does.
XON top pd vdd vdd sg13_lv_pmos w=2u l=0.13u ; off in PD
XR top wbias vss rppd w=0.5u l=20u b=0 ; 10.5 kohm, 65 uA at typical
XD wbias wbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; a quarter of a well-stage tail
XCF wbias vss cap_cmim w=10u l=10u ; 150 fF against the kick of seven tail switches

* POWER-DOWN
XOFF wbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends mazrik_droop
