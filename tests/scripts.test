package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases scripts]
source [file join $root scripts crossings.tcl]
source [file join $root scripts offset_budget.tcl]
source [file join $root scripts latch_stats.tcl]

proc text {path} {
    set f [open $path r]
    set result [read $f]
    close $f
    return $result
}

# CROSSINGS
test figures-known {figures and ranges of a run line} -body {
    set result [figures [text [file join $cases crossings.log]]]
    list [dict get $result bias slow_cold_low settle_ns] [dict get $result kick fast_hot_low tap_mv]
} -result {12.749 {0.5 3.19}}

test figures-garbled {a figure that is no number fails} -body {
    figures [text [file join $cases garbled.log]]
} -returnCodes error -match glob -result {*not a number*}

set rows [list [dict create figure kick.tap_mv max 1.5] [dict create figure kick.tap_mv max 0.8 stretch true] \
    [dict create figure bias.started min 1]]

test judge-max {the greater end of a range is judged against a maximum, in either order} -body {
    list [lindex [judge $rows kick.tap_mv {0.5 3.19}] 1] [lindex [judge $rows kick.tap_mv {3.19 0.5}] 1] \
        [lindex [judge $rows kick.tap_mv {1.2}] 1] [lindex [judge $rows kick.tap_mv {0.7}] 1]
} -result {**miss** **miss** {stretch missed} pass}

test judge-min {the lesser value is judged against a minimum} -body {
    list [lindex [judge $rows bias.started {0 1}] 1] [lindex [judge $rows bias.started {1}] 1]
} -result {**miss** pass}

test judge-no-row {a figure that no row reads has no limit} -body {
    judge $rows bias.settle_ns {12.7}
} -result {{} {}}

test notes-known {a note's figure, cases and lines} -body {
    set note [lindex [notes [text [file join $cases crossings_notes.txt]]] 0]
    list [dict get $note figure] [dict get $note cases] [llength [dict get $note text]]
} -result {kick.tap_mv fast_hot_low 2}

test notes-garbled {a heading that is not BENCH.FIGURE CASE fails} -body {
    notes [text [file join $cases garbled_notes.txt]]
} -returnCodes error -match glob -result {*not BENCH.FIGURE*}

test notes-no-heading {indented text before any heading fails} -body {
    notes "    text alone\n"
} -returnCodes error -match glob -result {*before any*}

test notes-no-text {a heading without text fails} -body {
    notes "recov.valid_ns slow_cold_low\n"
} -returnCodes error -match glob -result {*no text*}

test explain-stale {a note on a case that does not miss fails} -body {
    explain [notes [text [file join $cases stale_notes.txt]]] {{kick.tap_mv fast_hot_low}}
} -returnCodes error -match glob -result {*does not miss*}

test explain-open {a miss without a note is listed as such} -body {
    set notes [notes [text [file join $cases crossings_notes.txt]]]
    lindex [explain $notes {{kick.tap_mv fast_hot_low} {pdn.current_ua fast_hot_low}}] end-1
} -result {No note explains these misses yet: pdn current_ua fast_hot_low.}

test crossings-known {the document from a short log, its misses counted and explained} -body {
    set out [file join [temporaryDirectory] crossings.rst]
    set said [exec tclsh [file join $root scripts crossings.tcl] [file join $cases crossings.log] $out \
        [file join $cases crossings_notes.txt]]
    set doc [text $out]
    set kick [join {{   * - kick} {     - run} {     -} {     - **not run**} {     - ran}} \n]
    set tap [join {{     - tap_mv} {     - at most 1.5, at most 0.8 (stretch)} {     - no value}
        {     - **0.5 to 3.19 (miss)**}} \n]
    list $said [expr {[string first $kick $doc] >= 0}] [expr {[string first $tap $doc] >= 0}] \
        [expr {[string first "kick tap_mv at fast_hot_low\n   The taps ring" $doc] >= 0}]
} -cleanup {
    file delete [file join [temporaryDirectory] crossings.rst]
} -result [list "crossings: wrote [file join [temporaryDirectory] crossings.rst], 15 misses" 1 1 1]

test crossings-failed-run {a failed run counts once and its whole message is listed} -body {
    set out [file join [temporaryDirectory] failed.rst]
    set said [exec tclsh [file join $root scripts crossings.tcl] [file join $cases failed.log] $out \
        [file join $cases no_notes.txt]]
    set doc [text $out]
    set valid [join {{     - valid_ns} {     - at most 1.25} {     - no value} {     - **2.5 (miss)**}} \n]
    list $said [expr {[string first $valid $doc] >= 0}] \
        [expr {[string first "**0 (miss)**" $doc] >= 0}] \
        [expr {[string first "* recov at slow_cold_low: the command of bench recov exited with 1" $doc] >= 0}] \
        [expr {[string first "recov run fast_slow_passives; recov valid_ns fast_hot_low." $doc] >= 0}] \
        [expr {[string first "mazrik_droop, Simulation interrupted due to error! and 1 more; see run.log" $doc] >= 0}]
} -cleanup {
    file delete [file join [temporaryDirectory] failed.rst]
} -result [list "crossings: wrote [file join [temporaryDirectory] failed.rst], 15 misses" 1 1 1 1 1]

test crossings-missing-log {a missing log fails} -body {
    exec tclsh [file join $root scripts crossings.tcl] [file join $cases absent.log] [file join [temporaryDirectory] absent.rst]
} -returnCodes error -match glob -result {*cannot read*}

# OFFSET BUDGET
test budget-short-line {a nominal line with two slices fails} -body {
    load [file join $cases short_budget.txt]
} -returnCodes error -match glob -result {*fields, not 4*}

test budget-missing {a missing results file fails} -body {
    load [file join $cases absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test budget-no-gain {a results file without the gain line fails} -body {
    load [file join $cases budget_no_gain.txt]
} -returnCodes error -match glob -result {*no gain line*}

test budget-garbled {a shift that is no number fails} -body {
    load [file join $cases budget_garbled.txt]
} -returnCodes error -match glob -result {*nan is not a number*}

test budget-unknown-draw {a draw that is not the kit's fails} -body {
    load [file join $cases budget_unknown_draw.txt]
} -returnCodes error -match glob -result {*unknown draw dx*}

test budget-bad-side {a side that is neither one nor other fails} -body {
    load [file join $cases budget_bad_side.txt]
} -returnCodes error -match glob -result {*side left is neither*}

test budget-members {instances listed by group and side, once each} -body {
    lassign [load [file join $cases budget.txt]] heads rows
    set sides [members $rows]
    list [dict get $sides input_pair] [dict get $sides loads] [dict get $sides latch_pmos]
} -result {{one XIP other XIN} {one XLP other {}} {one XMPA1 other {}}}

test budget-units {sensitivity a unit of each draw} -body {
    list [format %.3f [per_unit delvto 0.003 0.0015]] [format %.3f [per_unit factuo 0.004 0.0002]] \
        [format %.3f [per_unit dl 2e-9 0.0004]] [format %.3f [per_unit rsh 0.004 0.0002]]
} -result {0.500 0.500 0.200 0.500}

test budget-groups {group sigmas are the root sum of squares over instances and draws, by slice} -body {
    lassign [load [file join $cases budget.txt]] heads rows
    lassign [group_sigmas $rows] groups draws
    list [millivolts [dict get $groups input_pair]] [millivolts [dict get $groups loads]] \
        [millivolts [dict get $draws loads w]] [millivolts [total $groups]] [dict get $heads gain]
} -result {{5.00 0.00 1.41} {0.00 2.50 0.00} {0.00 1.50 0.00} {5.00 2.69 6.16} {45.0 46.0 -44.0}}

test budget-largest {groups ranked by their worst slice, in either order} -body {
    set forward [dict create a {1e-3 5e-3 0} b {6e-3 0 0} c {0 0 2e-3} d {0 4e-3 0}]
    set backward [dict create d {0 4e-3 0} c {0 0 2e-3} b {6e-3 0 0} a {1e-3 5e-3 0}]
    list [largest $forward 3] [largest $backward 3]
} -result {{b a d} {b a d}}

test budget-document {the document says it is generated, gives the totals and lists a corner not run} -body {
    set out [file join [temporaryDirectory] offset_budget.rst]
    exec tclsh [file join $root scripts offset_budget.tcl] [file join $cases budget_runs] $out
    set document [text $out]
    file delete $out
    list [regexp {Generated by scripts/offset_budget.tcl} $document] \
        [regexp {total sigma of the threshold is 5.00, 2.69, 6.16 mV} $document] \
        [regexp {largest is 18.5 mV} $document] \
        [regexp {largest groups are\s+latch_pmos, input_pair and loads} $document] \
        [regexp {Corner slow\n-+\n\nThis corner has no results} $document] \
        [regexp {stopped with: ``perturb: no instant where the latch is linear and the gain reaches 2.0``} $document]
} -result {1 1 1 1 1 1}

test budget-document-nothing {a folder without any corner's results fails} -body {
    exec tclsh [file join $root scripts offset_budget.tcl] [file join $cases absent] [file join [temporaryDirectory] none.rst]
} -returnCodes error -match glob -result {*no corner has results*}

# LATCH
test latch-figures-known {offset and time constant from a latch run log} -body {
    latch_figures "t_large = 1.66e-09\noffset_mv = -6.1035e-03\ntau_ps = 6.0588e+01\n" {offset_mv tau_ps}
} -result {offset_mv -6.1035e-03 tau_ps 6.0588e+01}

test latch-figures-missing {a log without the time constant fails} -body {
    latch_figures "offset_mv = 1.5\n" {offset_mv tau_ps}
} -returnCodes error -match glob -result {*no tau_ps*}

test latch-figures-garbled {a figure that is no number fails} -body {
    latch_figures "offset_mv = nan\ntau_ps = 60\n" {offset_mv tau_ps}
} -returnCodes error -match glob -result {*not a number*}

test latch-spread-known {mean, sigma and ends of unequal samples, in either order} -body {
    set low {offset_mv -2.0 tau_ps 50.0}
    set high {offset_mv 4.0 tau_ps 70.0}
    set forward [latch_spread [list $low $high] {offset_mv tau_ps}]
    set backward [latch_spread [list $high $low] {offset_mv tau_ps}]
    list [lmap value [dict get $forward offset_mv] {format %.3f $value}] \
        [lmap value [dict get $backward tau_ps] {format %.3f $value}]
} -result {{1.000 4.243 -2.000 4.000} {60.000 14.142 50.000 70.000}}

# TRIM BANKS
test trim-banks-netlist {the slice netlist holds the generator's bank devices} -body {
    set generated [exec tclsh [file join $root scripts trim_banks.tcl]]
    set lines [split [text [file join $root netlist mazrik_slice.spice]] \n]
    set first [lsearch -glob $lines {XA0C1 *}]
    set last [lsearch -glob $lines {XB4S *}]
    expr {[join [lrange $lines $first $last] \n] eq $generated}
} -result 1

test trim-banks-weights {bank A's bit 4 is nine 7.8 um cmim on WB and a 2.4 um switch} -body {
    set generated [split [exec tclsh [file join $root scripts trim_banks.tcl]] \n]
    list [llength [lsearch -all -glob $generated {XA4C? *w=7.8u l=7.8u}]] [lindex $generated [lsearch -glob $generated {XA4C1 *}] 1] \
        [lsearch -inline -glob $generated {XA4S *}]
} -result {9 wb {XA4S a4 ta4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2}}

test trim-banks-missing {a file without bank devices fails} -body {
    set path [file join [temporaryDirectory] nobanks.spice]
    set f [open $path w]
    puts $f "* no banks\nXM1 a b c d sg13_lv_nmos w=1u l=0.13u"
    close $f
    exec tclsh [file join $root scripts trim_banks.tcl] $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no bank devices*}

cleanupTests
