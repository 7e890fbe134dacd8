* extracted netlist with two shorted dummies
.subckt top a y vss
X0 vss vss cap_cmim l=4.1u w=4.1u
X1 y a vss vss sg13_lv_nmos w=1u l=0.13u
X2 vss vss vss
+ vss sg13_lv_nmos w=0.8u l=0.5u
X3 y vss cap_cmim l=4.1u w=4.1u
.ends
