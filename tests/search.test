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
