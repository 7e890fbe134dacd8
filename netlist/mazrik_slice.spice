* Mazrik comparator slice

.subckt mazrik_slice vip vin refp refn nbias wbias pd rst evalb w preb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 therm vdd vss

* TAILS
XTI si nbias vss vss sg13_lv_nmos w=8u l=1u ng=8 ; eight bias units, 80 uA at typical
XTR sr nbias vss vss sg13_lv_nmos w=8u l=1u ng=8

* INPUT AND REFERENCE PAIRS
* W/L 6.4 at L 0.5 um gives about 0.2 V of overdrive, so the slope at 150 mV stays near 0.75 of the slope at zero.
XIP dip vip si vss sg13_lv_nmos w=3.2u l=0.5u ng=4
XIN din vin si vss sg13_lv_nmos w=3.2u l=0.5u ng=4
XRP drp refp sr vss sg13_lv_nmos w=3.2u l=0.5u ng=4
XRN drn refn sr vss sg13_lv_nmos w=3.2u l=0.5u ng=4

* STEERING
* WA takes the vip and refn drains, WB the vin and refp drains. Outside eval the current goes to VDD, so the tails never stop.
XSIPW wa evalk dip vss sg13_lv_nmos w=1u l=0.13u
XSIPV vdd evalbk dip vss sg13_lv_nmos w=1u l=0.13u
XSRNW wa evalk drn vss sg13_lv_nmos w=1u l=0.13u
XSRNV vdd evalbk drn vss sg13_lv_nmos w=1u l=0.13u
XSINW wb evalk din vss sg13_lv_nmos w=1u l=0.13u
XSINV vdd evalbk din vss sg13_lv_nmos w=1u l=0.13u
XSRPW wb evalk drp vss sg13_lv_nmos w=1u l=0.13u
XSRPV vdd evalbk drp vss sg13_lv_nmos w=1u l=0.13u

* LOCAL EVAL
* evalk = NOR(outp, outn, evalb). The two series legs take outp and outn in opposite order, so both outputs see the
* same coupling from evalk. A one-sided stack put a 140 mV input offset on the latch.
* The pull-up is sized for the slow corner, where three PMOS in series with 0.5 um legs took 250 ps to start eval.
XEP1 e1 evalb vdd vdd sg13_lv_pmos w=3u l=0.13u
XEP2 e2 outp e1 vdd sg13_lv_pmos w=1u l=0.13u
XEP3 evalk outn e2 vdd sg13_lv_pmos w=1u l=0.13u
XEP4 e3 outn e1 vdd sg13_lv_pmos w=1u l=0.13u
XEP5 evalk outp e3 vdd sg13_lv_pmos w=1u l=0.13u
XEN1 evalk evalb vss vss sg13_lv_nmos w=0.5u l=0.13u
XEN2 evalk outp vss vss sg13_lv_nmos w=0.2u l=0.13u
XEN3 evalk outn vss vss sg13_lv_nmos w=0.2u l=0.13u
XEBP evalbk evalk vdd vdd sg13_lv_pmos w=1u l=0.13u
XEBN evalbk evalk vss vss sg13_lv_nmos w=0.5u l=0.13u

* LOCAL RESET
* rloc = rst or not preb. The latch is also cleared while the wells precharge, so the falling output of the last
* decision couples into its well while the precharge still holds it, and the next cycle starts without memory.
* Sized for the header and both reset NMOS (about 30 fF of gate). With 2 um and 1 um pull-ups rloc rose so late at
* the slow corner that the outputs still fell after the precharge had ended and left 9 mV of memory in the wells.
XRIP rstb rst vdd vdd sg13_lv_pmos w=3u l=0.13u
XRIN rstb rst vss vss sg13_lv_nmos w=1.5u l=0.13u
XRGP1 rloc rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRGP2 rloc preb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRGN1 rloc rstb rg vss sg13_lv_nmos w=6u l=0.13u ng=2
XRGN2 rg preb vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* LATCH
* NMOS at L 0.3 um, where the reverse short-channel effect gives 0.40 V instead of 0.54 V at ss, -20 C. With both
* devices at 0.13 um the two thresholds add up to the 1.08 V supply and the latch has no gain at the slow corner.
* The PMOS stay at 0.13 um because 0.2 and 0.3 um regenerated more slowly. Widths are set by offset, since the
* regeneration is self-loaded at these sizes and the width costs little speed.
XMPA outp outn ps wa sg13_lv_pmos w=16u l=0.13u ng=8 ; 2.2 mV pair sigma
XMPB outn outp ps wb sg13_lv_pmos w=16u l=0.13u ng=8
XMNA outp outn vss vss sg13_lv_nmos w=8u l=0.3u ng=8 ; 3.6 mV pair sigma
XMNB outn outp vss vss sg13_lv_nmos w=8u l=0.3u ng=8

* RESET
* A shared header cuts the PMOS sources while the outputs are held at VSS, so reset draws no crowbar current.
* A series switch in each drain had its source near 0.7 V with the body at VDD and starved the latch at slow.
XH ps rloc vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; as wide as one latch PMOS
XRA outp rloc vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; clears 50 fF well inside the precharge
XRB outn rloc vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* PRECHARGE
XPA wa preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPB wb preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPE wa preb wb vdd sg13_lv_pmos w=4u l=0.13u ng=2

* WELL CAPACITANCE
* The n-well to substrate junction is estimated for a 5 x 4.5 um well (70 aF/um2 and 0.47 fF/um).
XCFA wa vss cap_cmim w=10.5u l=10.5u ; about 120 mV of balanced droop from the start of eval in the whole flash (steps, typical)
XCFB wb vss cap_cmim w=10.5u l=10.5u
XJA wa vss cparasitic c=10f
XJB wb vss cparasitic c=10f
XWA wa vss cparasitic c=3f
XWB wb vss cparasitic c=3f
XOP outp vss cparasitic c=1f
XON outn vss cparasitic c=1f

* TRIM BANK A
* Capacitance on WA slows its droop, so MPA gets weaker and the threshold rises. Bank B lowers it.
* Bit 0 is four 25.9 fF units in series and bit 1 two, so the steps stay binary at 6.5 fF. With 2.5 and
* 10 fF units the whole bank moved the threshold by only 12 to 15 mV (trim bench, typical).
* Switch widths follow the bit weight.
XA0C1 wa a01 cap_cmim w=4.1u l=4.1u ; 6.5 fF step
XA0C2 a01 a02 cap_cmim w=4.1u l=4.1u
XA0C3 a02 a03 cap_cmim w=4.1u l=4.1u
XA0C4 a03 a0 cap_cmim w=4.1u l=4.1u
XA0S a0 ta0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XA1C1 wa a11 cap_cmim w=4.1u l=4.1u ; 25.9 fF unit
XA1C2 a11 a1 cap_cmim w=4.1u l=4.1u
XA1S a1 ta1 vss vss sg13_lv_nmos w=0.75u l=0.13u
XA2C1 wa a2 cap_cmim w=4.1u l=4.1u
XA2S a2 ta2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XA3C1 wa a3 cap_cmim w=4.1u l=4.1u
XA3C2 wa a3 cap_cmim w=4.1u l=4.1u
XA3S a3 ta3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XA4C1 wa a4 cap_cmim w=4.1u l=4.1u
XA4C2 wa a4 cap_cmim w=4.1u l=4.1u
XA4C3 wa a4 cap_cmim w=4.1u l=4.1u
XA4C4 wa a4 cap_cmim w=4.1u l=4.1u
XA4S a4 ta4 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* TRIM BANK B
XB0C1 wb b01 cap_cmim w=4.1u l=4.1u
XB0C2 b01 b02 cap_cmim w=4.1u l=4.1u
XB0C3 b02 b03 cap_cmim w=4.1u l=4.1u
XB0C4 b03 b0 cap_cmim w=4.1u l=4.1u
XB0S b0 tb0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XB1C1 wb b11 cap_cmim w=4.1u l=4.1u
XB1C2 b11 b1 cap_cmim w=4.1u l=4.1u
XB1S b1 tb1 vss vss sg13_lv_nmos w=0.75u l=0.13u
XB2C1 wb b2 cap_cmim w=4.1u l=4.1u
XB2S b2 tb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XB3C1 wb b3 cap_cmim w=4.1u l=4.1u
XB3C2 wb b3 cap_cmim w=4.1u l=4.1u
XB3S b3 tb3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XB4C1 wb b4 cap_cmim w=4.1u l=4.1u
XB4C2 wb b4 cap_cmim w=4.1u l=4.1u
XB4C3 wb b4 cap_cmim w=4.1u l=4.1u
XB4C4 wb b4 cap_cmim w=4.1u l=4.1u
XB4S b4 tb4 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* INTERFACE
* The latch output drives the bottom device, and the node above it is precharged with kp. With the footer at the
* bottom the middle node kept the last decision and gave the readout a 30 mV hysteresis.
XKPP kp w vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKPX fp w vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKPF kp w fp vss sg13_lv_nmos w=0.5u l=0.13u
XKPN fp outp vss vss sg13_lv_nmos w=0.15u l=0.13u
XDPP dp kp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XDPN dp kp vss vss sg13_lv_nmos w=0.15u l=0.13u
XKNP kn w vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKNX fn w vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKNF kn w fn vss sg13_lv_nmos w=0.5u l=0.13u
XKNN fn outn vss vss sg13_lv_nmos w=0.15u l=0.13u
XDNP dn kn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XDNN dn kn vss vss sg13_lv_nmos w=0.15u l=0.13u

* READOUT
* Set and reset NMOS over a weak cross-coupled pair, so each interface output drives one gate. The NOR latch with
* series PMOS took 350 ps from dp to THERM at the slow corner.
XSS qb dp vss vss sg13_lv_nmos w=1.5u l=0.13u ; five times the 0.5 um pull-up it overrides
XSR q dn vss vss sg13_lv_nmos w=1.5u l=0.13u
XLPQ q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLNQ q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
XLPB qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLNB qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT BUFFER
XOBP therm qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; 10 fF load
XOBN therm qb vss vss sg13_lv_nmos w=0.75u l=0.13u

.ends mazrik_slice
