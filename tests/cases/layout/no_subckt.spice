* no subcircuit here
XN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
