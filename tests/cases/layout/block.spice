* a block of which the two NMOS are drawn
.subckt block in out bias vdd vss
XN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ; input device
XN2 load bias mid vss sg13_lv_nmos w=1u l=0.13u
XP1 load load vdd vdd sg13_lv_pmos w=2u l=0.13u
XP2 out load vdd vdd sg13_lv_pmos w=2u l=0.13u
XC1 out vss cparasitic c=1f
.ends block
