package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib perturb.tcl]

set slice {
.subckt cell a b vdd vss
XN1 d1 a s vss sg13_lv_nmos w=3.2u l=0.5u ng=4 ; input pair
XP1 d2 b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XC1 a vss cap_cmim w=4u l=4u
.ends
}
set lines [perturb::subckt $slice cell]

test sigmas-nmos {kit sigmas of a 3.2/0.5 um NMOS} -body {
    set s [perturb::sigmas [perturb::device $lines XN1]]
    list [format %.3f [expr {1e3 * [dict get $s delvto]}]] [format %.4f [expr {100 * [dict get $s factuo]}]] \
        [dict get $s dl] [dict get $s dw]
} -result {3.083 0.3953 2e-9 4e-9}

test sigmas-pmos {kit sigmas of a 16/0.13 um PMOS, with the PMOS coefficients} -body {
    set s [perturb::sigmas [perturb::device $lines XP1]]
    list [format %.3f [expr {1e3 * [dict get $s delvto]}]] [format %.4f [expr {100 * [dict get $s factuo]}]]
} -result {1.525 0.2288}

test apply-delvto {delvto puts a source in series with the gate of that instance only} -body {
    lrange [perturb::apply $lines XN1 delvto] 1 3
} -result {{XN1 d1 a_delvto_XN1 s vss sg13_lv_nmos w=3.2u l=0.5u ng=4} {V_delvto_XN1 a_delvto_XN1 a 0.00308322} {XP1 d2 b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8}}

test apply-length {the length draw adds 2 nm} -body {
    lindex [perturb::apply $lines XP1 dl] 2
} -result {XP1 d2 b vdd vdd sg13_lv_pmos w=16u l=0.132u ng=8}

test apply-width {the width draw adds 4 nm and factuo scales the width} -body {
    list [lindex [perturb::apply $lines XN1 dw] 1] [lindex [perturb::apply $lines XN1 factuo] 1]
} -result {{XN1 d1 a s vss sg13_lv_nmos w=3.204u l=0.5u ng=4} {XN1 d1 a s vss sg13_lv_nmos w=3.21265u l=0.5u ng=4}}

test apply-missing {an instance that is not there fails} -body {
    perturb::apply $lines XN9 dl
} -returnCodes error -match glob -result {*no instance*}

test apply-not-mos {a device that is no kit MOS fails} -body {
    perturb::apply $lines XC1 dl
} -returnCodes error -match glob -result {*not a kit MOS*}

test apply-garbled {a garbled width fails} -body {
    perturb::apply [list {XN2 d a s vss sg13_lv_nmos w=abc l=0.5u}] XN2 dw
} -returnCodes error -match glob -result {*not a number*}

test subckt-missing {a subcircuit that is not there fails} -body {
    perturb::subckt $slice nokit
} -returnCodes error -match glob -result {*no subcircuit*}


test switchable {each listed instance gets a delvto source on its own control node} -body {
    lrange [perturb::switchable $lines {XN1 XP1}] 1 4
} -result {{XN1 d1 a_delvto_XN1 s vss sg13_lv_nmos w=3.2u l=0.5u ng=4} {E_delvto_XN1 a_delvto_XN1 a delvto_XN1 0 1} {XP1 d2 b_delvto_XP1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8} {E_delvto_XP1 b_delvto_XP1 b delvto_XP1 0 1}}

test groups-table {the group table of the project reads} -body {
    lindex [perturb::groups [file join $root benches offset_groups.txt]] 3
} -result {well_pair XWA XWB}

test groups-garbled {a row without two sides fails} -body {
    perturb::groups [file join $root tests cases perturb one_side.txt]
} -returnCodes error -match glob -result {*two sides*}

cleanupTests
