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
        set bits [{*}$decide $middles]
        if {[llength $bits] != [llength $middles]} {
            error "search: [llength $bits] decisions for [llength $middles] slices"
        }
        set i 0
        foreach middle $middles bit $bits {
            if {$bit eq "1"} {
                lset highs $i $middle
                lset touched_high $i 0
            } elseif {$bit eq "0"} {
                lset lows $i $middle
                lset touched_low $i 0
            } else {
                error "search: decision $bit is neither 0 nor 1"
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

# Successive-approximation trim of one slice. Bank A raises the threshold and bank B lowers it.
# The input is held at the target: a high decision means the threshold is still below it.
# decide is called with a bank and a code and returns the slice's bit at the target.
# Returns the bank and the five-bit code.
proc search::trim {bits decide} {
    set bank [expr {[{*}$decide A 0] ? "A" : "B"}]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set high [{*}$decide $bank $trial]
        if {($bank eq "A" && $high) || ($bank eq "B" && !$high)} {
            set code $trial
        }
    }
    return [list $bank $code]
}
