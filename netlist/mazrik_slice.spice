* Mazrik comparator slice: hot n-well latch with trim, interface and readout

.subckt mazrik_slice vip vin refp refn nbias rst evalb w preb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 therm vdd vss

* TAILS
* Eight tail units each (80 uA at typical), same unit as the bias mirror.
XTI si nbias vss vss sg13_lv_nmos w=8u l=1u ng=8
XTR sr nbias vss vss sg13_lv_nmos w=8u l=1u ng=8

* INPUT AND REFERENCE PAIRS
* W/L 6.4 at L 0.5 um: about 0.2 V overdrive, so the slope at 150 mV stays near 0.75 of the slope at zero.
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
* evalk = NOR(outp, outn, evalb). Steering stops as soon as either latch output leaves VSS, which bounds the droop by the reset window.
XEP1 e1 evalb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XEP2 e2 outp e1 vdd sg13_lv_pmos w=1.5u l=0.13u
XEP3 evalk outn e2 vdd sg13_lv_pmos w=1.5u l=0.13u
XEN1 evalk evalb vss vss sg13_lv_nmos w=0.5u l=0.13u
XEN2 evalk outp vss vss sg13_lv_nmos w=0.3u l=0.13u
XEN3 evalk outn vss vss sg13_lv_nmos w=0.3u l=0.13u
XEBP evalbk evalk vdd vdd sg13_lv_pmos w=1u l=0.13u
XEBN evalbk evalk vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* MPA and MPB sit alone in the floating wells. L 0.3 um and 1.2 um2 per PMOS for about 2 mV sigma.
XMPA pa outn vdd wa sg13_lv_pmos w=4u l=0.3u ng=2
XMPB pb outp vdd wb sg13_lv_pmos w=4u l=0.3u ng=2
XMNA outp outn vss vss sg13_lv_nmos w=2u l=0.3u ng=2
XMNB outn outp vss vss sg13_lv_nmos w=2u l=0.3u ng=2

* RESET
* During rst the series PMOS cut the latch PMOS from the outputs, which are held at VSS, so no crowbar current flows.
XCA outp rst pa vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCB outn rst pb vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRA outp rst vss vss sg13_lv_nmos w=0.6u l=0.13u
XRB outn rst vss vss sg13_lv_nmos w=0.6u l=0.13u

* PRECHARGE
* Wide precharge and an equalizer: the residual well difference after a 200 mV input must fall well under 0.1 mV.
XPA wa preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPB wb preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPE wa preb wb vdd sg13_lv_pmos w=4u l=0.13u ng=2

* WELL CAPACITANCE
* Fixed cmim sets the droop. The n-well to substrate junction is taken from the kit's
* n-well/substrate diode (70 aF/um2 and 0.47 fF/um) for a 3.5 x 3 um well.
XCFA wa vss cap_cmim w=10u l=10u
XCFB wb vss cap_cmim w=10u l=10u
XJA wa vss cparasitic c=7f
XJB wb vss cparasitic c=7f
XWA wa vss cparasitic c=3f
XWB wb vss cparasitic c=3f
XOP outp vss cparasitic c=1f
XON outn vss cparasitic c=1f

* TRIM BANK A
* Unit 2 x 2 um (6.3 fF). Bit 0 is four units in series and bit 1 two, so the LSB is 1.6 fF.
* Switch widths follow the bit weight, so each element keeps the same off-state ratio.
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
* One minimum NMOS on each latch output.
XKPP kp w vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XKPN kp outp fp vss sg13_lv_nmos w=0.15u l=0.13u
XKPF fp w vss vss sg13_lv_nmos w=0.5u l=0.13u
XDPP dp kp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XDPN dp kp vss vss sg13_lv_nmos w=0.3u l=0.13u
XKNP kn w vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XKNN kn outn fn vss sg13_lv_nmos w=0.15u l=0.13u
XKNF fn w vss vss sg13_lv_nmos w=0.5u l=0.13u
XDNP dn kn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XDNN dn kn vss vss sg13_lv_nmos w=0.3u l=0.13u

* READOUT
* NOR2 set-reset latch, set by dp and reset by dn.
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
XOB2P therm qo vdd vdd sg13_lv_pmos w=2u l=0.13u
XOB2N therm qo vss vss sg13_lv_nmos w=1u l=0.13u

.ends mazrik_slice
