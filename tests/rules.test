package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root scripts layout_rules.py]
set cases [file join $root build tests rules]

# CASES
file delete -force $cases
exec $python [file join $root tests cases rules make_cases.py] $cases

# Runs the check on one case and returns its exit code and the rules it flags.
proc check {name} {
    global python script cases
    set code [catch {exec $python $script [file join $cases $name] 2>@1} output]
    set status [expr {$code ? [lindex $::errorCode 2] : 0}]
    set flagged {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+): (\d+) } $line -> rule count] && $count > 0} {
            lappend flagged $rule $count
        }
    }
    return [list $status $flagged]
}

# RULES
test clean {every rule met, limits met exactly} -body {
    check clean.gds
} -result {0 {}}

test latchup {far end of an N+ strip, uncontacted p+ beside it} -body {
    check latchup.gds
} -result {1 {LU.b 1}}

test metal1-e {0.2 um beside a 0.4 um Metal1 line over 2 um} -body {
    check metal1_e.gds
} -result {1 {M1.e 1}}

test metal1-f {0.5 um beside an 11 um Metal1 line over 11 um} -body {
    check metal1_f.gds
} -result {1 {M1.f 1}}

test metal3-e {0.23 um beside a 0.5 um Metal3 line over 2 um} -body {
    check metal3_e.gds
} -result {1 {M3.e 1}}

test metal5-f {0.5 um beside an 11 um Metal5 line over 11 um} -body {
    check metal5_f.gds
} -result {1 {M5.f 1}}

test topmetal2 {4 um beside a 6 um TopMetal2 line over 60 um} -body {
    check topmetal2.gds
} -result {1 {TM2.bR 1}}

# BAD INPUT
test missing {no file} -body {
    lindex [check missing.gds] 0
} -result 2

test garbled {not a GDS stream} -body {
    lindex [check garbled.gds] 0
} -result 2

test empty {empty top cell} -body {
    lindex [check empty.gds] 0
} -result 2

test two-tops {two top cells} -body {
    lindex [check two_tops.gds] 0
} -result 2

cleanupTests
