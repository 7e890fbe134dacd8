# Threshold and trim searches. Each decision is one conversion, made by a command prefix that the
# bench supplies: it is called with a list of inputs (one per slice) and returns a list of bits.
# The searches are also kept as states with probe and feed steps, so that a bench can run several
# of them in the same conversions.

namespace eval search {}

# BISECTION STATE
# A bracket is verified at an edge once a decision was made there. A threshold whose bracket
# keeps an unverified edge lies outside it: with a wide range given, that slice is searched again
# between the verified edge and the wide limit, and listed in widened; without one, it fails.
proc search::bisector {lows highs resolution {wide_lows {}} {wide_highs {}}} {
    if {[llength $lows] != [llength $highs]} {
        error "search: [llength $lows] lower and [llength $highs] upper bounds"
    }
    foreach low $lows high $highs {
        if {$high <= $low} {
            error "search: empty range $low to $high"
        }
    }
    set count [llength $lows]
    if {![llength $wide_lows]} {
        set wide_lows $lows
        set wide_highs $highs
    }
    foreach low $lows high $highs wide_low $wide_lows wide_high $wide_highs {
        if {$wide_low > $low || $wide_high < $high} {
            error "search: wide range $wide_low to $wide_high does not hold $low to $high"
        }
    }
    dict create lows $lows highs $highs resolution $resolution \
        wide_lows $wide_lows wide_highs $wide_highs \
        verified_low [lrepeat $count 0] verified_high [lrepeat $count 0] widened [lrepeat $count 0]
}

# Points to decide next, one a slice, or nothing when every bracket is narrower than the resolution.
proc search::probe {state} {
    set state [settle $state]
    set resolution [dict get $state resolution]
    set open 0
    foreach low [dict get $state lows] high [dict get $state highs] {
        if {$high - $low >= $resolution} {
            set open 1
        }
    }
    if {!$open} {
        return {}
    }
    lmap low [dict get $state lows] high [dict get $state highs] {expr {0.5 * ($low + $high)}}
}

proc search::feed {state bits} {
    set state [settle $state]
    set points [probe $state]
    if {[llength $bits] != [llength $points]} {
        error "search: [llength $bits] decisions for [llength $points] slices"
    }
    set i 0
    foreach point $points bit $bits {
        if {$bit ni {0 1}} {
            error "search: decision $bit is neither 0 nor 1"
        }
        if {$bit} {
            dict set state highs [lreplace [dict get $state highs] $i $i $point]
            dict set state verified_high [lreplace [dict get $state verified_high] $i $i 1]
        } else {
            dict set state lows [lreplace [dict get $state lows] $i $i $point]
            dict set state verified_low [lreplace [dict get $state verified_low] $i $i 1]
        }
        incr i
    }
    settle $state
}

# Opens a slice whose bracket closed on an unverified edge toward its wide limit, once.
proc search::settle {state} {
    set resolution [dict get $state resolution]
    set i 0
    foreach low [dict get $state lows] high [dict get $state highs] \
            above [dict get $state verified_low] below [dict get $state verified_high] \
            wide_low [dict get $state wide_lows] wide_high [dict get $state wide_highs] \
            widened [dict get $state widened] {
        if {$high - $low < $resolution && !$widened} {
            if {!$above && $wide_low < $low} {
                dict set state lows [lreplace [dict get $state lows] $i $i $wide_low]
                dict set state widened [lreplace [dict get $state widened] $i $i 1]
            } elseif {!$below && $wide_high > $high} {
                dict set state highs [lreplace [dict get $state highs] $i $i $wide_high]
                dict set state widened [lreplace [dict get $state widened] $i $i 1]
            }
        }
        incr i
    }
    return $state
}

# The thresholds of a finished search; one outside every range searched fails.
proc search::result {state} {
    set state [settle $state]
    if {[llength [probe $state]]} {
        error "search: the search has not finished"
    }
    set result {}
    set i 0
    foreach low [dict get $state lows] high [dict get $state highs] \
            above [dict get $state verified_low] below [dict get $state verified_high] {
        if {!$above || !$below} {
            error "search: threshold $i outside the range searched ($low to $high)"
        }
        lappend result [expr {0.5 * ($low + $high)}]
        incr i
    }
    return $result
}

proc search::widened {state} {
    dict get [settle $state] widened
}

# Bisection of several thresholds at once, until every bracket is narrower than resolution.
proc search::bisect {lows highs resolution decide {wide_lows {}} {wide_highs {}}} {
    set state [bisector $lows $highs $resolution $wide_lows $wide_highs]
    while {[llength [set points [probe $state]]]} {
        set state [feed $state [ask $decide $points]]
    }
    return [result $state]
}

# SUCCESSIVE-APPROXIMATION TRIM STATE
# Bank A raises a threshold and bank B lowers it. The input is held at each slice's target: a high
# decision means the threshold is still below it. The first decision, at code 0, picks the bank.
proc search::trimmer {bits count} {
    dict create bits $bits bit [expr {$bits - 1}] banks {} codes [lrepeat $count 0] count $count
}

# Bank and code pairs to decide next, one a slice, or nothing when the search is done.
proc search::trim_probe {state} {
    if {![llength [dict get $state banks]]} {
        return [lrepeat [dict get $state count] {A 0}]
    }
    set bit [dict get $state bit]
    if {$bit < 0} {
        return {}
    }
    lmap bank [dict get $state banks] code [dict get $state codes] {list $bank [expr {$code | (1 << $bit)}]}
}

proc search::trim_feed {state highs} {
    set settings [trim_probe $state]
    if {[llength $highs] != [llength $settings]} {
        error "search: [llength $highs] decisions for [llength $settings] slices"
    }
    foreach high $highs {
        if {$high ni {0 1}} {
            error "search: decision $high is neither 0 nor 1"
        }
    }
    if {![llength [dict get $state banks]]} {
        dict set state banks [lmap high $highs {expr {$high ? "A" : "B"}}]
        return $state
    }
    set codes {}
    foreach setting $settings bank [dict get $state banks] code [dict get $state codes] high $highs {
        set trial [lindex $setting 1]
        lappend codes [expr {($bank eq "A" && $high) || ($bank eq "B" && !$high) ? $trial : $code}]
    }
    dict set state codes $codes
    dict set state bit [expr {[dict get $state bit] - 1}]
    return $state
}

# Returns a bank and code pair for each slice.
proc search::trim_result {state} {
    if {[llength [trim_probe $state]]} {
        error "search: the trim search has not finished"
    }
    lmap bank [dict get $state banks] code [dict get $state codes] {list $bank $code}
}

# decide is called with a list of bank and code pairs, one per slice, and returns their bits.
proc search::trim {bits count decide} {
    set state [trimmer $bits $count]
    while {[llength [set settings [trim_probe $state]]]} {
        set state [trim_feed $state [ask $decide $settings]]
    }
    return [trim_result $state]
}

proc search::ask {decide settings} {
    set bits [{*}$decide $settings]
    if {[llength $bits] != [llength $settings]} {
        error "search: [llength $bits] decisions for [llength $settings] slices"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "search: decision $bit is neither 0 nor 1"
        }
    }
    return $bits
}
