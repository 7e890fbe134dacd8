package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib perturb.tcl]

set slice {
.subckt cell a b vdd vss
XN1 d1 a s vss sg13_lv_nmos w=3.2u l=0.5u ng=4 ; input pair
XP1 d2 b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XR1 d1 d2 vss rppd w=1u l=22u b=0
XD1 a b a vdd sg13_lv_pmos w=3u l=0.13u ng=2
XC1 a vss cap_cmim w=4u l=4u
xl d1 d2 vdd vss pair
.ends
}
set lines [perturb::subckt $slice cell]
set inner [perturb::subckt {
.subckt pair x y vdd vss
* CROSS-COUPLED
XM1 x y mid vss sg13_lv_nmos w=6u l=0.3u ng=4 ; one side
XM2 y x mid vss sg13_lv_nmos w=6u l=0.3u ng=4
XT mid vdd vss vss sg13_lv_nmos w=1u l=1u
.ends
} pair]

# SIGMAS
test sigmas-nmos {kit sigmas of a 3.2/0.5 um NMOS} -body {
    set s [perturb::sigmas [perturb::device $lines XN1]]
    list [format %.3f [expr {1e3 * [dict get $s delvto]}]] [format %.4f [expr {100 * [dict get $s factuo]}]] \
        [dict get $s dl] [dict get $s dw]
} -result {3.083 0.3953 2e-9 4e-9}

test sigmas-pmos {kit sigmas of a 16/0.13 um PMOS, with the PMOS coefficients} -body {
    set s [perturb::sigmas [perturb::device $lines XP1]]
    list [format %.3f [expr {1e3 * [dict get $s delvto]}]] [format %.4f [expr {100 * [dict get $s factuo]}]]
} -result {1.525 0.2288}

test sigmas-rppd {relative resistance draws of a 1 x 22 um rppd, its head excluded} -body {
    set s [perturb::sigmas [perturb::device $lines XR1]]
    list [format %.4f [expr {100 * [dict get $s rsh]}]] [format %.4f [expr {100 * [dict get $s w]}]] \
        [format %.5f [expr {100 * [dict get $s l]}]]
} -result {0.3178 0.2106 0.04518}

test device-not-kit {a device that is no kit MOS or rppd fails} -body {
    perturb::device $lines XC1
} -returnCodes error -match glob -result {*not a kit MOS or rppd*}

test device-missing {an instance that is not there fails} -body {
    perturb::device $lines XN9
} -returnCodes error -match glob -result {*no instance*}

test device-garbled {a garbled width fails} -body {
    perturb::device [list {XN2 d a s vss sg13_lv_nmos w=abc l=0.5u}] XN2
} -returnCodes error -match glob -result {*not a number*}

test device-nodes {a MOS with three nodes fails} -body {
    perturb::device [list {XN2 d a s sg13_lv_nmos w=1u l=0.5u}] XN2
} -returnCodes error -match glob -result {*3 nodes, not 4*}

test subckt-missing {a subcircuit that is not there fails} -body {
    perturb::subckt $slice nokit
} -returnCodes error -match glob -result {*no subcircuit*}

# FLATTEN
test flatten {the inner devices take the instance's nets, inner nets get its name} -body {
    lrange [perturb::flatten $lines $inner xl] end-3 end-1
} -result {{XM1 d1 d2 xl_mid vss sg13_lv_nmos w=6u l=0.3u ng=4} {XM2 d2 d1 xl_mid vss sg13_lv_nmos w=6u l=0.3u ng=4} {XT xl_mid vdd vss vss sg13_lv_nmos w=1u l=1u}}

test flatten-missing {an instance that is not there fails} -body {
    perturb::flatten $lines $inner xq
} -returnCodes error -match glob -result {*no instance xq*}

test flatten-ports {an instance with too few nets fails} -body {
    perturb::flatten [list {xl a b pair}] $inner xl
} -returnCodes error -match glob -result {*2 nets for 4 ports*}

# SWITCHABLE DRAWS
test controls {four controls a MOS, one an rppd} -body {
    perturb::controls $lines {XN1 XR1}
} -result {delvto_XN1 factuo_XN1 dl_XN1 dw_XN1 scale_XR1}

test switchable-mos {gate source, drain sense and a copy with each draw at the terminal voltages} -body {
    lrange [perturb::switchable $lines XN1] 1 17
} -result {{XN1 d1_sXN1 a_gXN1 s vss sg13_lv_nmos w=3.2u l=0.5u ng=4} {V_sense_XN1 d1 d1_sXN1 0} {E_delvto_XN1 a_gXN1 a delvto_XN1 0 1} {E_copyd_XN1 XN1_cd 0 d1_sXN1 0 1} {E_copyg_XN1 XN1_cg 0 a_gXN1 0 1} {E_copys_XN1 XN1_cs 0 s 0 1} {E_copyb_XN1 XN1_cb 0 vss 0 1} {V_factuo_XN1 XN1_cd XN1_factuo 0} {Xfactuo_XN1 XN1_factuo XN1_cg XN1_cs XN1_cb budget_sg13_lv_nmos w=3.2u l=0.5u ng=4 factuo_draw=1.00395} {B_factuo_XN1 d1 s I=v(factuo_XN1)*(i(V_factuo_XN1)-i(V_sense_XN1))} {V_dl_XN1 XN1_cd XN1_dl 0} {Xdl_XN1 XN1_dl XN1_cg XN1_cs XN1_cb budget_sg13_lv_nmos w=3.2u l=0.5u ng=4 dl_draw=2e-9} {B_dl_XN1 d1 s I=v(dl_XN1)*(i(V_dl_XN1)-i(V_sense_XN1))} {V_dw_XN1 XN1_cd XN1_dw 0} {Xdw_XN1 XN1_dw XN1_cg XN1_cs XN1_cb budget_sg13_lv_nmos w=3.2u l=0.5u ng=4 dw_draw=4e-9} {B_dw_XN1 d1 s I=v(dw_XN1)*(i(V_dw_XN1)-i(V_sense_XN1))} {XP1 d2 b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8}}

test switchable-rppd {an rppd gets the sense and the scale only} -body {
    lsearch -all -inline -regexp [perturb::switchable $lines XR1] {XR1}
} -result {{XR1 d1_sXR1 d2 vss rppd w=1u l=22u b=0} {V_sense_XR1 d1 d1_sXR1 0} {B_scale_XR1 d1 d2 I=v(scale_XR1)*i(V_sense_XR1)}}

test switchable-dummy {a device shorted on itself returns the added current to its gate} -body {
    lsearch -all -inline -regexp [perturb::switchable $lines XD1] {^B_}
} -result {{B_factuo_XD1 a b I=v(factuo_XD1)*(i(V_factuo_XD1)-i(V_sense_XD1))} {B_dl_XD1 a b I=v(dl_XD1)*(i(V_dl_XD1)-i(V_sense_XD1))} {B_dw_XD1 a b I=v(dw_XD1)*(i(V_dw_XD1)-i(V_sense_XD1))}}

test twins {devices alike on the same nets share the first one} -body {
    set pair [concat [lrange $lines 0 end-1] {{XN2 d1 a s vss sg13_lv_nmos w=3.2u l=0.5u ng=4} {XN3 d1 b s vss sg13_lv_nmos w=3.2u l=0.5u ng=4}} .ends]
    perturb::twins $pair {XN1 XN2 XN3}
} -result {XN1 XN1 XN2 XN1 XN3 XN3}

# KIT COPY
proc text {path} {
    set f [open $path r]
    set result [read $f]
    close $f
    return $result
}

test kit-copy {the copy takes the draws on every device and includes from the kit's folder} -body {
    set copy [perturb::kit_copy [text [file join $root tests cases perturb models.lib]] sg13_lv_nmos /kit]
    list [lrange $copy 0 3] [lsearch -all -inline -regexp $copy {_draw}]
} -result {{{.subckt budget_sg13_lv_nmos d g s b} {+ factuo_draw=1 dl_draw=0 dw_draw=0} {+ w=0.35u l=0.34u ng=1 m=1 z1=0.34e-6} {.include "/kit/parm.lib"}} {{+ factuo_draw=1 dl_draw=0 dw_draw=0} {+ w='w+dw_draw'} {+ l='l+dl_draw'} {+ factuo=factuo_draw} {+ w='w+dw_draw'} {+ l='l+dl_draw'} {+ factuo=factuo_draw}}}

test kit-copy-short {a device that does not set a draw as expected fails} -body {
    perturb::kit_copy [text [file join $root tests cases perturb models_one_short.lib]] sg13_lv_nmos /kit
} -returnCodes error -match glob -result {*sets factuo on 1 of 2 devices*}

test kit-copy-missing {a model that the file does not hold fails} -body {
    perturb::kit_copy [text [file join $root tests cases perturb models.lib]] sg13_lv_pmos /kit
} -returnCodes error -match glob -result {*no subcircuit sg13_lv_pmos*}

# GROUPS
test groups-table {the group table of the project reads, latch sides of four} -body {
    set groups [perturb::groups [file join $root benches offset_groups.txt]]
    set row [lsearch -inline -index 0 $groups latch_pmos]
    list [lindex $row 0] [llength [lindex $row 1]] [llength [lindex $row 2]]
} -result {latch_pmos 4 4}

test groups-single {a group of single devices has no other side} -body {
    lindex [perturb::groups [file join $root tests cases perturb single.txt]] 0
} -result {equalizers {XEQ XPE} {}}

test groups-garbled {a row without two sides fails} -body {
    perturb::groups [file join $root tests cases perturb one_side.txt]
} -returnCodes error -match glob -result {*two sides*}

test groups-empty-first {a row with no device on its first side fails} -body {
    perturb::groups [file join $root tests cases perturb empty_first.txt]
} -returnCodes error -match glob -result {*no device on its first side*}

test groups-missing {a missing table fails} -body {
    perturb::groups [file join $root tests cases perturb absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

# RETAKE
test retake-both-orders {the largest shift sets the share, in either order} -body {
    list [perturb::retake {0.2e-3 -4e-3 1e-3} 1e-3] [perturb::retake {1e-3 -4e-3 0.2e-3} 1e-3] \
        [perturb::retake {-4e-3 0.2e-3 1e-3} 1e-3]
} -result {0.125 0.125 0.125}

test retake-none {shifts within the limit need no retake} -body {
    perturb::retake {0.9e-3 -1e-3} 1e-3
} -result {}

test retake-garbled {a shift that is no number fails} -body {
    perturb::retake {0.1e-3 nan} 1e-3
} -returnCodes error -match glob -result {*not a number*}

# DECISION
test decision-both-orders {the side that went further decides, either way} -body {
    list [perturb::decision 1.02 -0.16] [perturb::decision 0.16 -1.02] [perturb::decision 0.2 -0.3]
} -result {1 0 0}

test decision-garbled {a difference that is no number fails} -body {
    perturb::decision 1.0 nan
} -returnCodes error -match glob -result {*not a number*}

# INPUT-REFERRED SHIFT
# A latch difference that doubles each sample from an input of x V above the threshold at
# 10 V/V, with the nominal probe 1 mV above it and a draw that raises the threshold by 0.3 mV.
proc growth {x {sign 1}} {
    lmap n {0 1 2 3 4 5 6} {expr {$sign * 10.0 * $x * 2 ** $n}}
}

test referred-known {a draw that raises the threshold by 0.3 mV, at the last linear instant} -body {
    lassign [perturb::referred [growth 1e-3] [growth 1.5e-3] [growth 0.5e-3] [growth 0.7e-3] 0.5e-3 0.1 2.0] shift index
    list [format %.4f [expr {1e3 * $shift}]] $index
} -result {0.3000 2}

test referred-sign {a draw that lowers the threshold, with the latch difference of the other sign} -body {
    lassign [perturb::referred [growth 1e-3 -1] [growth 1.5e-3 -1] [growth 0.5e-3 -1] [growth 1.3e-3 -1] 0.5e-3 0.1 2.0] shift index
    list [format %.4f [expr {1e3 * $shift}]] $index
} -result {-0.3000 2}

test referred-earlier {a large draw moves the instant earlier, not the answer} -body {
    lassign [perturb::referred [growth 1e-3] [growth 1.5e-3] [growth 0.5e-3] [growth 3.5e-3] 0.5e-3 0.1 2.0] shift index
    list [format %.4f [expr {1e3 * $shift}]] $index
} -result {-2.5000 1}

test referred-nonlinear {an instant where the nominal leaves the middle of the calibration is skipped} -body {
    set zero [growth 1e-3]
    lset zero 2 [expr {[lindex $zero 2] * 1.6}]
    lindex [perturb::referred $zero [growth 1.5e-3] [growth 0.5e-3] [growth 0.7e-3] 0.5e-3 0.1 2.0] 1
} -result {1}

test referred-reset {instants after the largest size, where the latch is being reset, are not taken} -body {
    lassign [perturb::referred [concat [growth 1e-3] 0.05] [concat [growth 1.5e-3] 0.09] \
        [concat [growth 0.5e-3] 0.01] [concat [growth 0.7e-3] 0.09] 0.5e-3 0.1 2.0] shift index
    list [format %.4f [expr {1e3 * $shift}]] $index
} -result {0.3000 2}

test referred-reset-tail {a nominal probe whose reset tail outweighs its growth still gives the last linear instant} -body {
    set zero [growth 1e-7]
    lset zero 0 -3e-4
    set drawn [growth 2e-7]
    lset drawn 0 -3e-4
    lassign [perturb::referred $zero [growth 0.5e-3] [growth -0.5e-3] $drawn 0.5e-3 0.1 2.0] shift index
    list [format %.4f [expr {1e6 * $shift}]] $index
} -result {-0.1000 4}

test referred-no-gain {no instant with enough gain fails} -body {
    perturb::referred [growth 1e-3] [growth 1.5e-3] [growth 0.5e-3] [growth 0.7e-3] 0.5e-3 0.1 1e4
} -returnCodes error -match glob -result {*no instant*}

test referred-short {a list of another length fails} -body {
    perturb::referred [growth 1e-3] [growth 1.5e-3] [lrange [growth 0.5e-3] 0 end-1] [growth 0.7e-3] 0.5e-3 0.1 2.0
} -returnCodes error -match glob -result {*6 samples against 7*}

test referred-garbled {a sample that is no number fails} -body {
    set drawn [growth 0.7e-3]
    lset drawn 6 nan
    perturb::referred [growth 1e-3] [growth 1.5e-3] [growth 0.5e-3] $drawn 0.5e-3 0.1 2.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
