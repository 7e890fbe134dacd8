# Threshold and trim searches. Each decision is one conversion, made by a command prefix that the
# bench supplies: it is called with a list of inputs (one per slice) and returns a list of bits.

namespace eval search {}

# Bisection of several thresholds at once, until every bracket is narrower than resolution.
# A slice whose bracket ends on an edge of its range has its threshold outside it: that fails.
proc search::bisect {lows highs resolution decide} {
    if {[llength $lows] != [llength $highs]} {
        error "search: [llength $lows] lower and [llength $highs] upper bounds"
    }
    foreach low $lows high $highs {
        if {$high <= $low} {
            error "search: empty range $low to $high"
        }
    }
    set touched_low [lrepeat [llength $lows] 1]
    set touched_high [lrepeat [llength $lows] 1]
    while {1} {
        set widest 0.0
        foreach low $lows high $highs {
            set widest [expr {max($widest, $high - $low)}]
        }
        if {$widest < $resolution} {
            break
        }
        set middles [lmap low $lows high $highs {expr {0.5 * ($low + $high)}}]
        set bits [ask $decide $middles]
        set i 0
        foreach middle $middles bit $bits {
            if {$bit} {
                lset highs $i $middle
                lset touched_high $i 0
            } else {
                lset lows $i $middle
                lset touched_low $i 0
            }
            incr i
        }
    }
    set result {}
    foreach low $lows high $highs above $touched_low below $touched_high {
        if {$above || $below} {
            error "search: threshold outside the range searched ($low to $high)"
        }
        lappend result [expr {0.5 * ($low + $high)}]
    }
    return $result
}

# Successive-approximation trim of several slices in step. Bank A raises a threshold and bank B
# lowers it. The input is held at each slice's target: a high decision means the threshold is still
# below it. decide is called with a list of bank and code pairs, one per slice, and returns their
# bits at the targets. Returns a bank and code pair for each slice.
proc search::trim {bits count decide} {
    set settings [lrepeat $count {A 0}]
    set banks {}
    foreach high [ask $decide $settings] {
        lappend banks [expr {$high ? "A" : "B"}]
    }
    set codes [lrepeat $count 0]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trials [lmap code $codes {expr {$code | (1 << $bit)}}]
        set highs [ask $decide [lmap bank $banks trial $trials {list $bank $trial}]]
        set i 0
        foreach bank $banks trial $trials high $highs {
            if {($bank eq "A" && $high) || ($bank eq "B" && !$high)} {
                lset codes $i $trial
            }
            incr i
        }
    }
    return [lmap bank $banks code $codes {list $bank $code}]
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
