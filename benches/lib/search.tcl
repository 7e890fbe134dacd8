# Threshold and trim searches. Each decision is one conversion, made by a command prefix that the
# bench supplies: it is called with a list of inputs (one per slice) and returns a list of bits.
# The searches are also kept as states with probe and feed steps, so that a bench can run several
# of them in the same conversions.

namespace eval search {}

# BISECTION STATE
# A bracket edge is verified once a decision was made there. Once a bracket touching an unverified
# edge has shrunk to a quarter of its first width, that edge is decided next, so a threshold
# outside the first range costs two or three decisions before it is noticed. Beyond the edge the
# bracket then grows toward the wide limit, doubling each time (listed in widened); a threshold
# beyond the wide limit, or beyond the first range without a wide one, fails.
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
        wide_lows $wide_lows wide_highs $wide_highs spans [lmap low $lows high $highs {expr {$high - $low}}] \
        verified_low [lrepeat $count 0] verified_high [lrepeat $count 0] widened [lrepeat $count 0] \
        outside [lrepeat $count 0]
}

proc search::put {state key i value} {
    dict set state $key [lreplace [dict get $state $key] $i $i $value]
}

# The next point of one slice and whether its search is still open.
proc search::next_point {state i} {
    set low [lindex [dict get $state lows] $i]
    set high [lindex [dict get $state highs] $i]
    set above [lindex [dict get $state verified_low] $i]
    set below [lindex [dict get $state verified_high] $i]
    if {[lindex [dict get $state outside] $i]} {
        return [list $low 0]
    }
    set width [expr {$high - $low}]
    if {$width <= 0.25 * [lindex [dict get $state spans] $i] || [lindex [dict get $state widened] $i]} {
        if {!$above && $below} {
            return [list $low 1]
        }
        if {$above && !$below} {
            return [list $high 1]
        }
    }
    list [expr {0.5 * ($low + $high)}] [expr {!$above || !$below || $width >= [dict get $state resolution]}]
}

# Points to decide next, one a slice, or nothing when every bracket is verified and narrower than
# the resolution.
proc search::probe {state} {
    set open 0
    set points {}
    for {set i 0} {$i < [llength [dict get $state lows]]} {incr i} {
        lassign [next_point $state $i] point more
        lappend points $point
        set open [expr {$open || $more}]
    }
    expr {$open ? $points : {}}
}

proc search::feed {state bits} {
    set points [probe $state]
    if {[llength $bits] != [llength $points]} {
        error "search: [llength $bits] decisions for [llength $points] slices"
    }
    set i 0
    foreach point $points bit $bits {
        if {$bit ni {0 1}} {
            error "search: decision $bit is neither 0 nor 1"
        }
        if {[lindex [dict get $state outside] $i]} {
            incr i
            continue
        }
        set low [lindex [dict get $state lows] $i]
        set high [lindex [dict get $state highs] $i]
        set span [lindex [dict get $state spans] $i]
        if {$bit} {
            set high $point
            set state [put $state verified_high $i 1]
            if {$point <= $low && ![lindex [dict get $state verified_low] $i]} {
                set wide [lindex [dict get $state wide_lows] $i]
                if {$point <= $wide} {
                    set state [put $state outside $i 1]
                } else {
                    set low [expr {max($wide, $point - $span)}]
                    set state [put $state spans $i [expr {2 * $span}]]
                    set state [put $state widened $i 1]
                }
            }
        } else {
            set low $point
            set state [put $state verified_low $i 1]
            if {$point >= $high && ![lindex [dict get $state verified_high] $i]} {
                set wide [lindex [dict get $state wide_highs] $i]
                if {$point >= $wide} {
                    set state [put $state outside $i 1]
                } else {
                    set high [expr {min($wide, $point + $span)}]
                    set state [put $state spans $i [expr {2 * $span}]]
                    set state [put $state widened $i 1]
                }
            }
        }
        set state [put $state lows $i $low]
        set state [put $state highs $i $high]
        incr i
    }
    return $state
}

# The thresholds of a finished search; one outside every range searched fails. With sign 1 (or
# -1), a threshold above (or below) the wide range is given as that range's edge instead.
proc search::result {state {sign 0}} {
    if {[llength [probe $state]]} {
        error "search: the search has not finished"
    }
    set result {}
    set i 0
    foreach low [dict get $state lows] high [dict get $state highs] side [beyond_side $state] \
        wide_low [dict get $state wide_lows] wide_high [dict get $state wide_highs] {
        if {$side != 0 && $side == $sign} {
            lappend result [expr {$sign > 0 ? $wide_high : $wide_low}]
        } elseif {[lindex [dict get $state outside] $i]} {
            error "search: threshold $i outside the range searched ($low to $high)"
        } else {
            lappend result [expr {0.5 * ($low + $high)}]
        }
        incr i
    }
    return $result
}

# For each slice, 1 when its threshold lies above the wide range (every decision up to the wide
# upper edge was 0), -1 when below it, 0 when inside.
proc search::beyond_side {state} {
    lmap outside [dict get $state outside] low [dict get $state lows] high [dict get $state highs] \
        wide_low [dict get $state wide_lows] wide_high [dict get $state wide_highs] {
        expr {!$outside ? 0 : ($low >= $wide_high ? 1 : ($high <= $wide_low ? -1 : 0))}
    }
}

proc search::widened {state} {
    dict get $state widened
}

# Bisection of several thresholds at once, until every bracket is narrower than resolution.
proc search::bisect {lows highs resolution decide {wide_lows {}} {wide_highs {}}} {
    set state [bisector $lows $highs $resolution $wide_lows $wide_highs]
    while {[llength [set points [probe $state]]]} {
        set state [feed $state [ask $decide $points]]
    }
    return [result $state]
}

# WINDOWS
# Windows from near to far beyond each centre, in the direction of sign (1 up, -1 down), with one
# near and one far distance a centre; returns the lower and the upper edges.
proc search::beyond {centres sign nears fars} {
    if {$sign ni {1 -1}} {
        error "search: direction $sign is neither 1 nor -1"
    }
    if {[llength $nears] != [llength $centres] || [llength $fars] != [llength $centres]} {
        error "search: [llength $centres] centres with [llength $nears] near and [llength $fars] far distances"
    }
    set lows {}
    set highs {}
    foreach centre $centres near $nears far $fars {
        foreach value [list $centre $near $far] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "search: window from a value that is not a number: $value"
            }
        }
        set edges [list [expr {$centre + $sign * $near}] [expr {$centre + $sign * $far}]]
        lappend lows [tcl::mathfunc::min {*}$edges]
        lappend highs [tcl::mathfunc::max {*}$edges]
    }
    list $lows $highs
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
