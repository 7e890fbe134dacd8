.subckt mazrik_ladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd vss tap_cap_side=33
* Each tap has a cmim of tap_cap_side squared (33 um gives 1.7 pF, the most that wake-up allows), for kickback.

* POWER-DOWN SWITCH
* Well at vrefp, so there is no back bias: tied to vdd the switch would carry 0.3 to 0.5 V
* of back bias that follows the supply, with a higher and more spread on-resistance.
xsw top pd vrefp vrefp sg13_lv_pmos w=120u l=0.13u ng=24   ; 33 ohm at typ, spread within 2 mV on slices 1 and 7

* SEGMENTS
* 35 ohm of heads plus 129 ohm/um at w = 2 um. The end segments each give up the 10 ohm of
* their reference source, and the top one also the switch's typical 33 ohm, so the taps sit at
* their ideal values from the reference sources with 1 kohm between them.
xr8 top t7 vss rppd w=2u l=0.37u b=0    ; 82.8 ohm
xr7 t7 t6 vss rppd w=2u l=0.7u b=0      ; 125.5 ohm
xr6 t6 t5 vss rppd w=2u l=0.7u b=0
xr5 t5 t4 vss rppd w=2u l=0.7u b=0
xr4 t4 t3 vss rppd w=2u l=0.7u b=0
xr3 t3 t2 vss rppd w=2u l=0.7u b=0
xr2 t2 t1 vss rppd w=2u l=0.7u b=0
xr1 t1 vrefn vss rppd w=2u l=0.62u b=0   ; 115.1 ohm

* TAP DECOUPLING
xc1 t1 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc2 t2 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc3 t3 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc4 t4 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc5 t5 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc6 t6 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}
xc7 t7 vss cap_cmim w={tap_cap_side*1u} l={tap_cap_side*1u}

* WIRE LOADS
xw1 t1 vss cparasitic c=15f
xw2 t2 vss cparasitic c=15f
xw3 t3 vss cparasitic c=15f
xw4 t4 vss cparasitic c=15f
xw5 t5 vss cparasitic c=15f
xw6 t6 vss cparasitic c=15f
xw7 t7 vss cparasitic c=15f
xwtop top vss cparasitic c=10f

.ends mazrik_ladder
