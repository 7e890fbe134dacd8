.subckt mazrik_clkgen clk pd rst evalb w preb vdd vss
* The deck must include the kit's standard-cell SPICE (sg13g2_stdcell.spice).

* RELEASE SYNCHRONISER
* The flops see CLK only through a NOR with PD, so no flop node toggles in power-down.
* CLK drives the PMOS next to the output: on the PMOS next to VDD it pumped 150 nA
* through the stack in power-down at fast.
* Two rising-edge flops give a full period to settle a release close to an edge. The
* latch passes run only while CLK is low, so enable never changes while CLK is high
* and the first internal cycle starts on a whole rising edge.
Xpdinv pdb pd vdd vss sg13g2_inv_1
Xpdbuf pd_hold pdb vdd vss sg13g2_inv_2
Xcknor clkfall pd clk vdd vss sg13g2_nor2_1                ; CLK on the inner PMOS
Xckinv clkrise clkfall vdd vss sg13g2_inv_1
Xarm armed armed_n clkrise vdd pdb vdd vss sg13g2_dfrbp_1
Xrun run run_n clkrise armed pdb vdd vss sg13g2_dfrbp_1
Xopen run_l run clkfall pdb vdd vss sg13g2_dlhrq_1
Xrunb run_b run_l vdd vss sg13g2_inv_2
Xenb enable run_b vdd vss sg13g2_inv_4

* GATED CLOCK
* CLK comes from a 50 ohm source, so it drives the first gate of each phase itself
* and the phases follow it by one or two stages. Every phase is gated by enable, so
* in power-down the logic alone holds evalb and preb at their rest levels and rst
* and w low.
XMgp1 ck_n clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMgp2 ck_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XMgn1 ck_n clk gate_m vss sg13_lv_nmos w=24u l=0.13u ng=12
XMgn2 gate_m enable vss vss sg13_lv_nmos w=24u l=0.13u ng=12

* The precharge stage has a gated clock of its own, so that its 250 fF of gate does not slow the
* rst edge.
XMcp1 ckp_n clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMcp2 ckp_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcn1 ckp_n clk ckp_m vss sg13_lv_nmos w=48u l=0.13u ng=24 ; 250 fF
XMcn2 ckp_m enable vss vss sg13_lv_nmos w=48u l=0.13u ng=24

* DELAY CHAIN
* d1 ends rst. d1b is held low in power-down, so that both PMOS of the rst stage
* are off and stack their leakage. d2b ends w through a long-channel NMOS, whose
* threshold falls with length, so it stretches less at slow than a minimum inverter
* and leaves the precharge its width there. The stages are skewed toward the timed
* edges, and every other edge still ends well inside half a period at slow.
XMd1ap d1a ck_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XMd1an d1a ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd1bp1 d1b_top pd_hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMd1bp2 d1b d1a d1b_top vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMd1bn1 d1b d1a vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XMd1bn2 d1b pd_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd1p d1 d1b vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 ; 80 um of rst gate
XMd1n d1 d1b vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMd2p d2_raw ck_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMd2n d2_raw ck_n vss vss sg13_lv_nmos w=0.3u l=0.4u ; sets the w width
XMd2bp d2b d2_raw vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XMd2bn d2b d2_raw vss vss sg13_lv_nmos w=1u l=0.13u
XMd2p2 d2 d2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd2n2 d2 d2b vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* EVALUATE
* evalb is low exactly while CLK is high
XMevp1 evalb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; 92 fF
XMevp2 evalb enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XMevn1 evalb clk ev_m vss sg13_lv_nmos w=12u l=0.13u ng=6
XMevn2 ev_m enable vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* RESET
* rst is high from the fall of ck_n to the rise of d1. It must rise ahead of preb, or the
* slice's reset would lapse for a moment between the two.
XMrsp1 rst_top d1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 ; 81 fF, rises ahead of preb
XMrsp2 rst ck_n rst_top vdd sg13_lv_pmos w=48u l=0.13u ng=16
XMrsn1 rst ck_n vss vss sg13_lv_nmos w=1u l=0.13u
XMrsn2 rst d1 vss vss sg13_lv_nmos w=32u l=0.13u ng=16

* WRITE WINDOW
* w is high from CLK falling to the rise of d2b. d2b stays high from power-down
* until the first internal CLK rising edge, so it also holds w low in power-down.
* The pull-up shares the header of preb, which never switches at the same edge.
XMwp1 w_top d2b preb_top vdd sg13_lv_pmos w=20u l=0.13u ng=10 ; 40 fF
XMwp2 w clk w_top vdd sg13_lv_pmos w=20u l=0.13u ng=10
XMwn1 w clk vss vss sg13_lv_nmos w=2u l=0.13u
XMwn2 w d2b vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* PRECHARGE
* pre_go reads the w line itself, so preb falls only once w is low. d2 holds pre_go
* low while w rises at CLK falling. ckp_n is in both
* halves of the preb stage, so preb rises one stage after evalb falls without
* fighting its pull-down. The header is off in power-down, where preb is low, and
* stacks the leakage of the wide pull-up.
XMgop1 go_top d2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
XMgop2 pre_go w go_top vdd sg13_lv_pmos w=28u l=0.13u ng=14
XMgon1 pre_go d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMgon2 pre_go w vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpgp0 preb_top pd_hold vdd vdd sg13_lv_pmos w=192u l=0.13u ng=48
XMpgp1 preb ckp_n preb_top vdd sg13_lv_pmos w=96u l=0.13u ng=32 ; 525 fF by 80 ps after the CLK rise
XMpgp2 preb pre_go vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpgn1 preb pre_go pre_m vss sg13_lv_nmos w=56u l=0.13u ng=28 ; keeps 230 ps of precharge at slow
XMpgn2 pre_m ckp_n vss vss sg13_lv_nmos w=56u l=0.13u ng=28

* WIRE LOADS
Xwckn ck_n vss cparasitic c=3f

.ends
