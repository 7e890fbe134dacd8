* Mazrik comparator slice

.subckt mazrik_slice vip vin refp refn nbias rst evalb w preb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 therm vdd vss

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
XEP1 e1 evalb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XEP2 e2 outp e1 vdd sg13_lv_pmos w=0.5u l=0.13u
XEP3 evalk outn e2 vdd sg13_lv_pmos w=0.5u l=0.13u
XEP4 e3 outn e1 vdd sg13_lv_pmos w=0.5u l=0.13u
XEP5 evalk outp e3 vdd sg13_lv_pmos w=0.5u l=0.13u
XEN1 evalk evalb vss vss sg13_lv_nmos w=0.5u l=0.13u
XEN2 evalk outp vss vss sg13_lv_nmos w=0.2u l=0.13u
XEN3 evalk outn vss vss sg13_lv_nmos w=0.2u l=0.13u
XEBP evalbk evalk vdd vdd sg13_lv_pmos w=1u l=0.13u
XEBN evalbk evalk vss vss sg13_lv_nmos w=0.5u l=0.13u

* LOCAL RESET
* rloc = rst or not preb. The latch is also cleared while the wells precharge, so the falling output of the last
* decision couples into its well while the precharge still holds it, and the next cycle starts without memory.
XRIP rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XRIN rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XRGP1 rloc rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRGP2 rloc preb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRGN1 rloc rstb rg vss sg13_lv_nmos w=2u l=0.13u
XRGN2 rg preb vss vss sg13_lv_nmos w=2u l=0.13u

* LATCH
* Minimum length for speed: at L 0.3 um the regeneration time constant was about 70 ps and a 1 mV decision came
* after the interface window. Widths are doubled over the speed optimum to cut the offset.
XMPA pa outn vdd wa sg13_lv_pmos w=4u l=0.13u ng=2
XMPB pb outp vdd wb sg13_lv_pmos w=4u l=0.13u ng=2
XMNA outp outn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMNB outn outp vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* RESET
* The series PMOS open the latch PMOS drains while the outputs are held at VSS, so reset draws no crowbar current.
XCA outp rloc pa vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCB outn rloc pb vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRA outp rloc vss vss sg13_lv_nmos w=0.6u l=0.13u
XRB outn rloc vss vss sg13_lv_nmos w=0.6u l=0.13u

* PRECHARGE
XPA wa preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPB wb preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPE wa preb wb vdd sg13_lv_pmos w=4u l=0.13u ng=2

* WELL CAPACITANCE
* The n-well to substrate junction is estimated for a 3.5 x 3 um well (70 aF/um2 and 0.47 fF/um).
XCFA wa vss cap_cmim w=10.5u l=10.5u ; balanced droop near 150 mV
XCFB wb vss cap_cmim w=10.5u l=10.5u
XJA wa vss cparasitic c=7f
XJB wb vss cparasitic c=7f
XWA wa vss cparasitic c=3f
XWB wb vss cparasitic c=3f
XOP outp vss cparasitic c=1f
XON outn vss cparasitic c=1f

* TRIM BANK A
* Capacitance on WA slows its droop, so MPA gets weaker and the threshold rises. Bank B lowers it.
* Bit 0 is four 6.3 fF units in series and bit 1 two, so the LSB is 1.6 fF. Switch widths follow the bit weight.
XA0C1 wa a01 cap_cmim w=2u l=2u
XA0C2 a01 a02 cap_cmim w=2u l=2u
XA0C3 a02 a03 cap_cmim w=2u l=2u
XA0C4 a03 a0 cap_cmim w=2u l=2u
XA0S a0 ta0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XA1C1 wa a11 cap_cmim w=2u l=2u
XA1C2 a11 a1 cap_cmim w=2u l=2u
XA1S a1 ta1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XA2C1 wa a2 cap_cmim w=2u l=2u
XA2S a2 ta2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XA3C1 wa a3 cap_cmim w=2u l=2u
XA3C2 wa a3 cap_cmim w=2u l=2u
XA3S a3 ta3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XA4C1 wa a4 cap_cmim w=2u l=2u
XA4C2 wa a4 cap_cmim w=2u l=2u
XA4C3 wa a4 cap_cmim w=2u l=2u
XA4C4 wa a4 cap_cmim w=2u l=2u
XA4S a4 ta4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2

* TRIM BANK B
XB0C1 wb b01 cap_cmim w=2u l=2u
XB0C2 b01 b02 cap_cmim w=2u l=2u
XB0C3 b02 b03 cap_cmim w=2u l=2u
XB0C4 b03 b0 cap_cmim w=2u l=2u
XB0S b0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XB1C1 wb b11 cap_cmim w=2u l=2u
XB1C2 b11 b1 cap_cmim w=2u l=2u
XB1S b1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2C1 wb b2 cap_cmim w=2u l=2u
XB2S b2 tb2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XB3C1 wb b3 cap_cmim w=2u l=2u
XB3C2 wb b3 cap_cmim w=2u l=2u
XB3S b3 tb3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XB4C1 wb b4 cap_cmim w=2u l=2u
XB4C2 wb b4 cap_cmim w=2u l=2u
XB4C3 wb b4 cap_cmim w=2u l=2u
XB4C4 wb b4 cap_cmim w=2u l=2u
XB4S b4 tb4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2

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
* NOR set-reset latch, set by dp and reset by dn
XQP1 q1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XQP2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u
XQN1 q dn vss vss sg13_lv_nmos w=0.3u l=0.13u
XQN2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
XQBP1 qb1 dp vdd vdd sg13_lv_pmos w=1u l=0.13u
XQBP2 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u
XQBN1 qb dp vss vss sg13_lv_nmos w=0.3u l=0.13u
XQBN2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT BUFFER
XOB1P qo q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XOB1N qo q vss vss sg13_lv_nmos w=0.3u l=0.13u
XOB2P therm qo vdd vdd sg13_lv_pmos w=2u l=0.13u ; 10 fF load
XOB2N therm qo vss vss sg13_lv_nmos w=1u l=0.13u

.ends mazrik_slice
