.subckt mazrik_clkgen clk pd rst evalb w preb vdd vss
* The deck must include the kit's standard-cell SPICE (sg13g2_stdcell.spice).

* RELEASE SYNCHRONISER
* The flops see CLK only through a NOR with PD, so no flop node toggles in power-down.
* Two rising-edge flops give a full period to settle a release close to an edge. The
* latch passes run only while CLK is low, so enable never changes while CLK is high
* and the first internal cycle starts on a whole rising edge.
Xpdinv pdb pd vdd vss sg13g2_inv_1
Xcknor clkfall clk pd vdd vss sg13g2_nor2_2
Xckinv clkrise clkfall vdd vss sg13g2_inv_2
Xarm armed armed_n clkrise vdd pdb vdd vss sg13g2_dfrbp_1
Xrun run run_n clkrise armed pdb vdd vss sg13g2_dfrbp_1
Xopen run_l run clkfall pdb vdd vss sg13g2_dlhrq_1
Xrunb run_b run_l vdd vss sg13g2_inv_4
Xenb enable run_b vdd vss sg13g2_inv_16         ; about 100 um of gate
Xenn enable_n enable vdd vss sg13g2_inv_8       ; rst hold only, not timed

* DELAY CHAIN
* Each tap is an rppd and cmim section read by a skewed inverter. A tap is slow only on
* the edge it times and is cleared by the opposite clock phase, so the next edge finds it
* ready at 1 GHz. chain_a times the end of rst from CLK rising, chain the end of w and the
* start of preb from CLK falling.
XMap1 chain_a clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMap2 chain_a enable vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMan1 chain_a clk chain_a_mid vss sg13_lv_nmos w=12u l=0.13u ng=6   ; fast against the tap's rppd
XMan2 chain_a_mid enable vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMbp1 chain clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6            ; fast against two rppd taps
XMbp2 chain enable vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMbn1 chain clk chain_mid vss sg13_lv_nmos w=8u l=0.13u ng=4
XMbn2 chain_mid enable vss vss sg13_lv_nmos w=8u l=0.13u ng=4

XR2 chain_a slow2 vss rppd w=0.5u l=2.6u b=0                       ; sets the rst width
XC2 slow2 vss cap_cmim w=6u l=6u                                   ; 55 fF swamps the reading gate
XMc2 slow2 eval vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; clears while CLK is low
XMs2p tap2 slow2 vdd vdd sg13_lv_pmos w=3u l=0.13u                 ; trips high on the falling ramp
XMs2n tap2 slow2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xtap2b tap2b tap2 vdd vss sg13g2_inv_8                             ; 36 um of rst gate

XR3 chain slow3 vss rppd w=0.5u l=1.8u b=0                         ; sets the end of w
XC3 slow3 vss cap_cmim w=6u l=6u
XMc3 slow3 eval vss vss sg13_lv_nmos w=2u l=0.13u                  ; clears while CLK is high
XMs3p tap3 slow3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs3n tap3 slow3 vss vss sg13_lv_nmos w=6u l=0.13u                 ; trips low on the rising ramp

* The preb tap hangs off the w tap, one more RC step on, so w always falls before preb falls
XR4 slow3 slow4 vss rppd w=0.5u l=0.5u b=0
XC4 slow4 vss cap_cmim w=6u l=6u
XMc4 slow4 eval vss vss sg13_lv_nmos w=2u l=0.13u
XMs4p tap4 slow4 vdd vdd sg13_lv_pmos w=6u l=0.13u
XMs4n tap4 slow4 vss vss sg13_lv_nmos w=18u l=0.13u                ; drives 76 um of preb gate

* RESET
* rst is high from CLK rising to tap 2, and whenever enable is low
XMrn1 rst_n clk rst_mid vss sg13_lv_nmos w=16u l=0.13u ng=8        ; stacked pair, rising rst
XMrn2 rst_mid tap2b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMrn3 rst_n enable_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2        ; power-down hold only
XMrp1 rst_n clk rst_top vdd sg13_lv_pmos w=20u l=0.13u ng=10
XMrp2 rst_n tap2b rst_top vdd sg13_lv_pmos w=20u l=0.13u ng=10      ; ends rst through the stack
XMrp3 rst_top enable_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20
Xrst1 rst rst_n vdd vss sg13g2_inv_16                               ; three for 115 fF under 60 ps at slow
Xrst2 rst rst_n vdd vss sg13g2_inv_16
Xrst3 rst rst_n vdd vss sg13g2_inv_16

* EVALUATE
* One stage more than preb and rst, so preb has risen before evalb falls
Xevg eval_n clk enable vdd vss sg13g2_nand2_2
Xev1 eval eval_n vdd vss sg13g2_inv_8
Xev2 evalb eval vdd vss sg13g2_inv_16                               ; two for 55 fF plus the w gate
Xev3 evalb eval vdd vss sg13g2_inv_16

* WRITE WINDOW
* w starts from evalb itself, so evaluation has stopped before the interface evaluates
XMwp1 w_n evalb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMwp2 w_n tap3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5             ; ends w
XMwp3 w_n enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMwn1 w_n evalb w_mid1 vss sg13_lv_nmos w=12u l=0.13u ng=6         ; three in series
XMwn2 w_mid1 tap3 w_mid2 vss sg13_lv_nmos w=16u l=0.13u ng=8
XMwn3 w_mid2 enable vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xwd1 w w_n vdd vss sg13g2_inv_16                                    ; two for 45 fF under 60 ps at slow
Xwd2 w w_n vdd vss sg13g2_inv_16

* PRECHARGE
* preb is low from tap 4 to CLK rising, and whenever enable is low
XMpp1 pre_top clk vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28         ; stacked pair starts preb
XMpp2 pre_n tap4 pre_top vdd sg13_lv_pmos w=56u l=0.13u ng=28
XMpp3 pre_n enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; power-down hold only
XMpn1 pre_n clk pre_foot vss sg13_lv_nmos w=20u l=0.13u ng=10      ; ends preb at CLK rising
XMpn2 pre_n tap4 pre_foot vss sg13_lv_nmos w=20u l=0.13u ng=10
XMpn3 pre_foot enable vss vss sg13_lv_nmos w=36u l=0.13u ng=18
Xpre1 preb pre_n vdd vss sg13g2_inv_16                              ; seven for 240 fF under 60 ps at slow
Xpre2 preb pre_n vdd vss sg13g2_inv_16
Xpre3 preb pre_n vdd vss sg13g2_inv_16
Xpre4 preb pre_n vdd vss sg13g2_inv_16
Xpre5 preb pre_n vdd vss sg13g2_inv_16
Xpre6 preb pre_n vdd vss sg13g2_inv_16
Xpre7 preb pre_n vdd vss sg13g2_inv_16

* WIRE LOADS
Xwclk clk vss cparasitic c=10f
Xwen enable vss cparasitic c=5f
Xwenn enable_n vss cparasitic c=5f
Xwchain chain vss cparasitic c=3f
Xwchaina chain_a vss cparasitic c=3f
Xweval eval vss cparasitic c=5f
Xwrst rst_n vss cparasitic c=5f
Xwpre pre_n vss cparasitic c=8f
Xww w_n vss cparasitic c=3f

.ends
