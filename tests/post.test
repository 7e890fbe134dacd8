package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc post {script args} {
    global root
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $root tests cases absent]
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_VREFP) 0.8
    set ::env(SIGNOFF_VREFN) 0.6
    set code [catch {exec tclsh [file join $root benches post $script] {*}$args 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $code [string match "*= *" $output]]
}

test conversion-missing-table {a run that wrote no table fails and prints no figure} -body {
    post conversion.tcl steps
} -result {1 0}

test conversion-unknown-bench {an unknown bench fails} -body {
    post conversion.tcl nokit
} -result {1 0}


test conversion-ramp-missing {the ramp bench fails without its table} -body {
    post conversion.tcl ramp
} -result {1 0}

cleanupTests
