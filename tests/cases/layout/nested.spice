* a block with a subcircuit of its own, drawn whole
.subckt pair a b tail vss
XA a b tail vss sg13_lv_nmos w=1u l=0.13u
XB b a tail vss sg13_lv_nmos w=1u l=0.13u
.ends pair

.subckt top p n vss
XT t p vss vss sg13_lv_nmos w=2u l=0.13u
xcore p n t vss pair
.ends top
