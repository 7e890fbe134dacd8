.subckt mazrik_clkgen clk pd rst evalb w preb vdd vss
* The deck must include the kit's standard-cell SPICE (sg13g2_stdcell.spice).

* RELEASE SYNCHRONISER
* The flops and the latch sit on their own rail, cut and held at VSS in power-down, where the
* cells alone leaked 90 nA at fast. pdb releases their reset only once the rail is up.
* Two rising-edge flops give a full period to settle a release close to an edge, and the
* latch passes run only while CLK is low, so the first internal cycle starts on a whole
* rising edge. enable stops their clock once it is high. It has a driver of its own under a
* header, stronger than an inv_2 for the same leakage, and still comes late at slow.
XMsh vdd_sync pd vdd vdd sg13_lv_pmos w=2u l=0.13u             ; flop rail, switches only at release
XMsl vdd_sync pd vss vss sg13_lv_nmos w=0.3u l=0.13u           ; rail held low, no mid-level inputs
XCsync vdd_sync vss cap_cmim w=10u l=10u                      ; 150 fF, carries the flop edges at release
Xsyncok sync_low vdd_sync vdd vss sg13g2_inv_1
Xpdnor pdb pd sync_low vdd vss sg13g2_nor2_2                   ; 120 fF of cut gates and resets
Xcknor clkfall pd enable clk vdd vss sg13g2_nor3_2             ; CLK on the PMOS next to the output
Xckinv clkrise clkfall vdd vss sg13g2_inv_1
Xarm armed armed_n clkrise vdd_sync pdb vdd_sync vss sg13g2_dfrbp_1
Xrun run run_n clkrise armed pdb vdd_sync vss sg13g2_dfrbp_1
Xopen run_l run clkfall pdb vdd_sync vss sg13g2_dlhrq_1
Xrunb run_b run_l vdd vss sg13g2_inv_1
XMenh en_top pd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3      ; header, static gate
XMenp enable run_b en_top vdd sg13_lv_pmos w=6u l=0.13u ng=2    ; 80 fF of cut and keeper gates
XMenn enable run_b vss vss sg13_lv_nmos w=2u l=0.13u          ; untimed edge

* EVALUATE
* evalb is low exactly while CLK is high. In power-down CLK still turns the top NMOS on, so two
* cut devices stay off below it.
XMevp1 evalb clk vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16      ; 266 fF, 50 ps edge
XMevp2 evalb enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; keeper while CLK is high in PD
XMevn1 evalb clk ev_m1 vss sg13_lv_nmos w=36u l=0.13u ng=12    ; three in series, 50 ps edge
XMevn2 ev_m1 enable ev_m2 vss sg13_lv_nmos w=36u l=0.13u ng=12 ; static gate
XMevn3 ev_m2 pdb vss vss sg13_lv_nmos w=36u l=0.13u ng=12      ; static gate

* RESET TIMING
* rst_slow falls from the CLK rising edge through a long-channel NMOS, whose threshold falls with
* length, and the four stages after it set most of the rst width. The sense inverter has a high
* trip point and is small, so reading the ramp draws little.
XMsrp1 rst_slow clk vdd vdd sg13_lv_pmos w=1u l=0.13u          ; recharged within half a period
XMsrp2 rst_slow enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; holds it in PD
XMsrn1 rst_slow clk sr_m vss sg13_lv_nmos w=2.4u l=0.4u ng=2   ; sets the rst width
XMsrn2 sr_m enable vss vss sg13_lv_nmos w=1u l=0.13u           ; cut in PD
XMsdp rst_sense rst_slow vdd vdd sg13_lv_pmos w=3u l=0.13u     ; trip point near the top of the ramp
XMsdn rst_sense rst_slow vss vss sg13_lv_nmos w=0.6u l=0.13u   ; weak, little crowbar on the ramp
XMsbp1 sb_m pd vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2           ; untimed edge, back high before the next CLK, off in PD
XMsbp2 rst_end_n rst_sense sb_m vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as XMsbp1
XMsbn rst_end_n rst_sense vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 80 fF, ends rst
XMsbk rst_end_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u         ; low in PD, so the rst_n stack has two devices off

* RESET DRIVER
* rst = clk and enable and rst_end_n. rst_end_n sits in the middle of the stack, so only one
* inner node is charged when it turns off. rst must rise ahead of preb, because the slice's
* latch reset is rst or not preb.
XMrgp1 rst_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u             ; holds rst_n while CLK is low
XMrgp2 rst_n enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; holds rst_n in PD
XMrgp3 rst_n rst_end_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; sharp rst fall
XMrgn1 rst_n clk rg_m1 vss sg13_lv_nmos w=32u l=0.13u ng=8     ; CLK on top, rst_n falls first
XMrgn2 rg_m1 rst_end_n rg_m2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ; as XMrgn1
XMrgn3 rg_m2 enable vss vss sg13_lv_nmos w=48u l=0.13u ng=12   ; static gate
XMrsh rst_top pd vdd vdd sg13_lv_pmos w=130u l=0.2u ng=26      ; header, static gate, long for less leakage in PD
XMrsp rst rst_n rst_top vdd sg13_lv_pmos w=56u l=0.13u ng=14   ; 280 fF, 20 ps or more ahead of preb
XMrsn rst rst_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6        ; 20-80 % fall near 30 ps

* WRITE WINDOW TIMING
* n1 falls slowly from the CLK falling edge through a long-channel NMOS and sets where w ends.
* r1 pulls down only while CLK is high, so it reads that ramp without crowbar and floats low
* for the first part of the w window. CLK is on the NMOS next to r1: on the one next to VSS,
* CLK pumped 200 nA through r1 in power-down at fast.
XMw1p n1 evalb vdd vdd sg13_lv_pmos w=2u l=0.13u               ; untimed edge
XMw1n n1 evalb vss vss sg13_lv_nmos w=1.7u l=0.6u              ; sets the w width, so the precharge has 270 ps at slow
XMw2p r1 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8            ; ends w
XMw2n1 r1 clk w2_m vss sg13_lv_nmos w=8u l=0.13u ng=2          ; untimed edge, low within the CLK high phase at slow
XMw2n2 w2_m n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2          ; as XMw2n1
XMw3p1 r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u                 ; untimed edge
XMw3p2 r2 enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; holds r2 high in PD
XMw3n1 r2 r1 w3_m vss sg13_lv_nmos w=8u l=0.13u ng=2           ; starts the precharge
XMw3n2 w3_m enable w3_n vss sg13_lv_nmos w=8u l=0.13u ng=2     ; static gate
XMw3n3 w3_n pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2         ; static gate

* WRITE DRIVER
* w = not clk and not r1, one stage after CLK falls. The header is off in power-down, where r1
* keeps the middle device off as well.
XMwh w_top pd vdd vdd sg13_lv_pmos w=200u l=0.2u ng=40         ; header shared with pre_go, long for less leakage in PD
XMwp1 w_mid r1 w_top vdd sg13_lv_pmos w=40u l=0.13u ng=10      ; as XMwp2
XMwp2 w clk w_mid vdd sg13_lv_pmos w=40u l=0.13u ng=10         ; 210 fF, 50 % 65 ps after CLK falls
XMwn1 w clk vss vss sg13_lv_nmos w=3u l=0.13u                  ; holds w while CLK is high
XMwn2 w r1 vss vss sg13_lv_nmos w=20u l=0.13u ng=5             ; ends w

* PRECHARGE
* pre_go = not clk and not r2. r2 falls with w and preb follows two stages later on a 14 times
* larger load, so the precharge starts 55 ps or more after w at every corner. The pre_go
* pull-up hangs from the w header, since w rises at CLK falling and pre_go 300 ps later.
* The CLK NMOS drops pre_go as the preb pull-up turns on.
XMgop1 go_1 r2 w_top vdd sg13_lv_pmos w=16u l=0.13u ng=4       ; 40 fF of preb pull-down gate
XMgop2 pre_go clk go_1 vdd sg13_lv_pmos w=16u l=0.13u ng=4     ; as XMgop1
XMgon1 pre_go clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; off before ckp_n turns the pull-up on
XMgon2 pre_go r2 vss vss sg13_lv_nmos w=0.5u l=0.13u           ; holds pre_go low in PD
XMcpp1 ckp_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; untimed edge
XMcpp2 ckp_n enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; keeper while CLK is high in PD
XMcpn1 ckp_n clk cp_m1 vss sg13_lv_nmos w=16u l=0.13u ng=8     ; 105 fF, slower than rst_n so rst leads
XMcpn2 cp_m1 enable cp_m2 vss sg13_lv_nmos w=16u l=0.13u ng=8  ; static gate
XMcpn3 cp_m2 pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=8       ; static gate

* PRECHARGE DRIVER
* preb is held low in power-down, so the slices keep their wells at VDD and their latches in
* reset. With preb high there, the latches left reset over floating wells and the slices drew
* 1.2 mA. The header stacks the pull-up against VDD.
XMpgh preb_top pd vdd vdd sg13_lv_pmos w=200u l=0.2u ng=40     ; header, static gate, long for less leakage in PD
XMpgp preb ckp_n preb_top vdd sg13_lv_pmos w=80u l=0.13u ng=40 ; 660 fF, 50 % near 110 ps
XMpgk1 preb_hold pd vdd vdd sg13_lv_pmos w=1u l=0.13u          ; keeper off in PD
XMpgk2 preb pre_go preb_hold vdd sg13_lv_pmos w=1u l=0.13u     ; holds preb while CLK is low
XMpgn1 preb pre_go vss vss sg13_lv_nmos w=32u l=0.13u ng=16    ; 200 ps of precharge at slow
XMpgd preb pd vss vss sg13_lv_nmos w=1u l=0.13u                ; preb low in PD

.ends
