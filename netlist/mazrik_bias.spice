.subckt mazrik_bias pd nbias vdd vss

* PD INVERTER
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* BETA MULTIPLIER
* Short core devices keep the gate charge on vn and vp small, because the core has to settle
* well inside the 8 ns wake-up window at slow. At L = 0.3 um the PMOS gates on vp held the
* core 3 % low 6 ns after release at slow; at 0.16 um the mirrored current is within 7 %
* of the first cut's at every corner.
xmn1 vn vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1           ; about 20 uA at typical
xmn2 vp vn src vss sg13_lv_nmos w=8u l=0.5u ng=8           ; K = 8
xr src foot vss rppd w=0.5u l=15.38u b=0                   ; 8 kohm sets 10.3 uA a tail unit at typical
xfoot foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; cuts the leakage of xmn2 in PD, 150 ohm in series with 8 kohm
xmp1 vn vp vdd vdd sg13_lv_pmos w=1.07u l=0.16u ng=1
xmp2 vp vp vdd vdd sg13_lv_pmos w=1.07u l=0.16u ng=1

* OUTPUT BRANCH
* nbias is a diode of nine tail units fed with 4.5 times the core current. Its transconductance
* sets the last part of the settling on the 14 tails after the boost is cut.
xmp3 nbias vp vdd vdd sg13_lv_pmos w=4.82u l=0.16u ng=3
xmnd nbias nbias vss vss sg13_lv_nmos w=9u l=1u ng=9        ; same unit as the slice tails, 90 uA at typical

* START-UP
* In PD kick is held at vdd, so the injection path turns on the moment pd falls. With pd low
* throughout (supply ramp) a weak pull-up charges kick instead. Once vn is up, xsud holds kick
* low, the injection path is off and only the weak pull-up current remains (0.2 to 0.35 uA).
xsua weak pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsub kick vss weak vdd sg13_lv_pmos w=0.15u l=20u ng=1     ; weak pull-up, well above the leakage of xsud at fast
xsuc kick pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsud kick vn vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; short, so that it leaks little in the zero state at fast
xsue vp kick inject vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; draws current from vp into vn, and pulls both toward their final levels
xsuf inject pdb vn vss sg13_lv_nmos w=2u l=0.13u ng=1

* WAKE-UP BOOST
* xmp4 against xmns compares the nbias current with 0.8 of the core's present value. The core is
* still rising when the cut comes, so nbias overshoots by about 30 % at slow and typical and then
* follows the core. The boost is armed in PD and, once cut, stays off until the next PD, so a
* slow core cannot re-trigger it.
xmp4 det vp vdd vdd sg13_lv_pmos w=0.86u l=0.16u ng=1       ; 0.8 of the core current
xmns det nbias sense vss sg13_lv_nmos w=2u l=1u ng=2       ; two tail units, the core current once settled
xsense sense pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdetp det pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdip detb det vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdin detb det vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarm arm pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xclear arm detb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkip armb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkin armb arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkfp arm armb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1       ; keeper
xkfn arm armb vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xnap boostb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnbp boostb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnan boostb arm nand vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnbn nand pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xboost nbias boostb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; about 0.3 mA into 1.3 pF of tail gates

* POWER-DOWN
xoffn vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoffp vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xoffb nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
xwvp vp vss cparasitic c=3f
xwdet det vss cparasitic c=1f

.ends mazrik_bias
