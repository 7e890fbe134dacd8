.subckt mazrik_insw inp inn pd vip vin vdd vss

* PD INVERTER
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; drives the two 2 um NMOS gates in about 20 ps
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* GATES
* Each PMOS well is tied to its own input rather than to vdd. At ss, -20 C and 1.08 V the NMOS
* is off above 0.6 V and a PMOS with 0.3 to 0.5 V of back bias barely conducts at 0.6 V, so the
* PMOS carries the signal and must see no back bias.
xgp inp pd vip inp sg13_lv_pmos w=64u l=0.13u ng=16     ; about 95 ps time constant at slow with the 50 ohm source and the top level's wiring
xgn inp pdb vip vss sg13_lv_nmos w=2u l=0.13u ng=1      ; helps near 0.6 V at typical and fast, 6 nA leakage in PD at fast
xgpn inn pd vin inn sg13_lv_pmos w=64u l=0.13u ng=16
xgnn inn pdb vin vss sg13_lv_nmos w=2u l=0.13u ng=1

* SLICE-SIDE PULL-DOWNS
* vip and vin sit at VSS in PD so that every input pair is off.
xpullp vip pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; discharges 0.2 pF in a few ns
xpulln vin pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
xwpdb pdb vss cparasitic c=3f

.ends mazrik_insw
