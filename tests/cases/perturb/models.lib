* A kit-like MOS model file: the draws are set on every device of the subcircuit.
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 z1=0.34e-6
.include parm.lib
.if (ng == 1)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w
      + l=l
      + as='w*z1'
      + delvto=0
      + factuo=1
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w
      + l=l
      + as='w*z1/ng'
      + delvto=0
      + factuo=1
.endif
.ends
