package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib search.tcl]

# COMPARATORS WITH KNOWN THRESHOLDS
proc ideal {thresholds inputs} {
    lmap threshold $thresholds input $inputs {expr {$input > $threshold ? 1 : 0}}
}

# Slices with threshold offsets and a trim that moves each by step per code: A up, B down.
proc trimmed {offsets step settings} {
    lmap offset $offsets setting $settings {
        lassign $setting bank code
        set threshold [expr {$offset + ($bank eq "A" ? 1 : -1) * $code * $step}]
        expr {0.0 > $threshold ? 1 : 0}
    }
}

test bisect-known {two thresholds found to the resolution} -body {
    lmap value [search::bisect {-0.05 0.05} {0.05 0.25} 1e-4 {ideal {0.0123 0.1507}}] {format %.4f $value}
} -result {0.0123 0.1507}

test bisect-sign {a comparator with swapped output drives the search to an edge, which fails} -body {
    search::bisect {-0.05} {0.05} 1e-4 [list apply {{inputs} {lmap input $inputs {expr {$input > 0.01 ? 0 : 1}}}}]
} -returnCodes error -match glob -result {*outside*}

test bisect-outside {a threshold beyond the range fails} -body {
    search::bisect {-0.05} {0.05} 1e-4 {ideal {0.07}}
} -returnCodes error -match glob -result {*outside*}

test bisect-garbled {a decision that is not a bit fails} -body {
    search::bisect {-0.05} {0.05} 1e-4 [list apply {{inputs} {return x}}]
} -returnCodes error -match glob -result {*neither*}

test bisect-count {a decision list of the wrong length fails} -body {
    search::bisect {-0.05 0.0} {0.05 0.1} 1e-4 [list apply {{inputs} {return 1}}]
} -returnCodes error -match glob -result {*decisions*}

test trim-both-signs {a low threshold is raised with bank A, a high one lowered with bank B, in either order} -body {
    list [search::trim 5 2 {trimmed {-0.0101 0.0101} 0.002}] [search::trim 5 2 {trimmed {0.0101 -0.0101} 0.002}]
} -result {{{A 5} {B 5}} {{B 5} {A 5}}}

test trim-truncates {the search keeps the last code short of the target} -body {
    search::trim 5 2 {trimmed {0.0071 -0.0071} 0.002}
} -result {{B 3} {A 3}}

test trim-full {an offset beyond the reach ends at full code} -body {
    search::trim 5 1 {trimmed {0.100} 0.002}
} -result {{B 31}}

test trim-garbled {a decision that is not a bit fails} -body {
    search::trim 5 1 [list apply {{settings} {return x}}]
} -returnCodes error -match glob -result {*neither*}

# WIDENING
test widen-below {a threshold below the narrow range is found in the wide one and listed} -body {
    set state [search::bisector {-0.01 0.0} {0.01 0.02} 1e-4 {-0.4 -0.4} {0.4 0.4}]
    while {[llength [set points [search::probe $state]]]} {
        set state [search::feed $state [ideal {-0.0623 0.0071} $points]]
    }
    list [lmap value [search::result $state] {format %.4f $value}] [search::widened $state]
} -result {{-0.0623 0.0071} {1 0}}

test widen-above {a threshold above the narrow range, on the other slice} -body {
    set state [search::bisector {-0.01 0.0} {0.01 0.02} 1e-4 {-0.4 -0.4} {0.4 0.4}]
    while {[llength [set points [search::probe $state]]]} {
        set state [search::feed $state [ideal {0.0012 0.2507} $points]]
    }
    list [lmap value [search::result $state] {format %.4f $value}] [search::widened $state]
} -result {{0.0012 0.2507} {0 1}}

test widen-outside {a threshold beyond the wide range still fails} -body {
    search::bisect {-0.01} {0.01} 1e-4 {ideal {0.5}} {-0.4} {0.4}
} -returnCodes error -match glob -result {*outside*}

test widen-bad-range {a wide range that does not hold the narrow one fails} -body {
    search::bisector {-0.01} {0.01} 1e-4 {0.0} {0.4}
} -returnCodes error -match glob -result {*does not hold*}

# Runs a search against comparators with known thresholds; returns the thresholds and the count.
proc counted {state thresholds} {
    set count 0
    while {[llength [set points [search::probe $state]]]} {
        set state [search::feed $state [ideal $thresholds $points]]
        incr count
    }
    list [lmap value [search::result $state] {format %.4f $value}] $count [search::widened $state]
}

test edge-early {a threshold 0.3 V beyond a 32 mV range is found in 19 decisions, not 9 narrow and 14 wide} -body {
    counted [search::bisector {-0.016} {0.016} 1e-4 {-0.5} {0.5}] {0.3001}
} -result {0.3001 19 1}

test edge-inside {a threshold inside the range costs at most one decision more than plain bisection} -body {
    list [counted [search::bisector {-0.016} {0.016} 1e-4 {-0.5} {0.5}] {0.0071}] \
        [counted [search::bisector {-0.016} {0.016} 1e-4 {-0.5} {0.5}] {-0.0149}]
} -result {{0.0071 9 0} {-0.0149 10 0}}

test edge-both-orders {slices beyond opposite edges are each found and listed, in either order} -body {
    list [counted [search::bisector {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.4 -0.4} {0.4 0.4}] {-0.0877 0.1323}] \
        [counted [search::bisector {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.4 -0.4} {0.4 0.4}] {0.1323 -0.0877}]
} -result {{{-0.0877 0.1323} 16 {1 1}} {{0.1323 -0.0877} 16 {1 1}}}

test edge-at-wide-limit {the fallback stops at the wide limit and a threshold beyond it fails} -body {
    counted [search::bisector {-0.01} {0.01} 1e-4 {-0.05} {0.05}] {-0.0512}
} -returnCodes error -match glob -result {*threshold 0 outside*}

test edge-no-wide {without a wide range a threshold just beyond the edge fails} -body {
    counted [search::bisector {-0.01} {0.01} 1e-4] {0.0101}
} -returnCodes error -match glob -result {*threshold 0 outside*}

test edge-unfinished {the result of an unfinished search fails} -body {
    search::result [search::bisector {-0.01} {0.01} 1e-4]
} -returnCodes error -match glob -result {*not finished*}

test beyond-both-directions {windows beyond two centres, upward and downward} -body {
    list [search::beyond {0.01 -0.02} 1 {0.005 -0.001} {0.12 0.003}] \
        [search::beyond {0.01 -0.02} -1 {0.005 -0.001} {0.12 0.003}]
} -result {{{0.015 -0.021} {0.13 -0.017}} {{-0.11 -0.023} {0.005 -0.019}}}

test beyond-count {a distance list of the wrong length fails} -body {
    search::beyond {0.01 -0.02} 1 {0.005} {0.12 0.003}
} -returnCodes error -match glob -result {*2 centres with 1 near*}

test beyond-garbled {a centre that is not a number fails} -body {
    search::beyond {0.01 nan} 1 {0.005 0.005} {0.12 0.12}
} -returnCodes error -match glob -result {*not a number*}

test beyond-sign {a direction other than 1 or -1 fails} -body {
    search::beyond {0.01} 2 {0.005} {0.12}
} -returnCodes error -match glob -result {*neither 1 nor -1*}

test feed-count {a decision list of the wrong length fails} -body {
    search::feed [search::bisector {-0.01 0.0} {0.01 0.02} 1e-4] {1}
} -returnCodes error -match glob -result {*decisions*}

test feed-garbled {a garbled decision fails} -body {
    search::feed [search::bisector {-0.01} {0.01} 1e-4] {high}
} -returnCodes error -match glob -result {*neither*}

test trim-state-early {the result of an unfinished trim search fails} -body {
    search::trim_result [search::trimmer 5 2]
} -returnCodes error -match glob -result {*not finished*}

cleanupTests
