# Trim bench on slices 1, 4 and 7: untrimmed threshold, reach of each bank, trim search, residual.
# One conversion a decision; thresholds to 0.1 mV.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set resolution 1e-4
set full 31
cd [spice::environment SIGNOFF_DIR]
set session [spice::open_session trim "Mazrik trim search on slices 1, 4 and 7" \
    ".include \"[file join $bench::root benches lib three.inc]\""]

# Thresholds of every slice at several trim settings, one segment a setting.
proc thresholds {settings lows highs} {
    global session slices resolution
    set decide [list apply {{settings inputs} {
        global session slices
        set count [llength $settings]
        set segments {}
        for {set s 0} {$s < $count} {incr s} {
            set vids [lrange $inputs [expr {$s * 3}] [expr {$s * 3 + 2}]]
            lappend segments [list $vids [lrepeat 3 [lindex $settings $s]]]
        }
        set therm [lmap k $slices {set k therm$k}]
        set bits {}
        foreach levels [bench::convert $session $segments $slices $therm $slices] {
            lappend bits {*}$levels
        }
        return $bits
    }} $settings]
    return [search::bisect $lows $highs $resolution $decide]
}

# The {ta tb} codes of a bank and magnitude.
proc codes {bank code} {
    expr {$bank eq "A" ? [list $code 0] : [list 0 $code]}
}

proc ideals {} {
    global slices
    lmap k $slices {bench::ideal $k}
}

# UNTRIMMED AND FULL CODES
# Segments: untrimmed, all of bank A, all of bank B.
set lows {}
set highs {}
foreach {below above} {0.4 0.4 0.4 0.5 0.5 0.4} {
    foreach ideal [ideals] {
        lappend lows [expr {$ideal - $below}]
        lappend highs [expr {$ideal + $above}]
    }
}
set found [thresholds [list {0 0} [list $full 0] [list 0 $full]] $lows $highs]
set untrimmed [lrange $found 0 2]
set raised [lrange $found 3 5]
set lowered [lrange $found 6 8]

# TRIM SEARCH
# The input sits at each slice's ideal threshold; the search sees only the readout.
set decide {apply {{settings} {
    global session slices
    set codes [lmap setting $settings {codes {*}$setting}]
    set therm [lmap k $slices {set k therm$k}]
    lindex [bench::convert $session [list [list [ideals] $codes]] $slices $therm $slices] 0
}}}
set trims [search::trim 5 3 $decide]

# RESIDUAL
set codes [lmap setting $trims {codes {*}$setting}]
# A trimmed threshold is searched near its target first, and over the whole range only when it lies outside.
set lows [lmap ideal [ideals] {expr {$ideal - 0.02}}]
set highs [lmap ideal [ideals] {expr {$ideal + 0.02}}]
set decide_final [list apply {{codes inputs} {
    global session slices
    set therm [lmap k $slices {set k therm$k}]
    lindex [bench::convert $session [list [list $inputs $codes]] $slices $therm $slices] 0
}} $codes]
if {[catch {search::bisect $lows $highs $resolution $decide_final} residuals]} {
    if {![string match "*outside*" $residuals]} {
        error $residuals
    }
    set lows [lmap ideal [ideals] {expr {$ideal - 0.4}}]
    set highs [lmap ideal [ideals] {expr {$ideal + 0.4}}]
    set residuals [search::bisect $lows $highs $resolution $decide_final]
}
spice::close_session $session

# FIGURES
set range Inf
set margin Inf
set residual 0.0
set offset_size 0.0
set step 0.0
foreach k $slices ideal [ideals] zero $untrimmed up $raised down $lowered final $residuals trim $trims {
    set offset [expr {$zero - $ideal}]
    set reach_up [expr {$up - $zero}]
    set reach_down [expr {$zero - $down}]
    set reach_side [expr {$offset > 0 ? $reach_down : $reach_up}]
    set range [expr {min($range, $reach_up, $reach_down)}]
    set margin [expr {min($margin, $reach_side - abs($offset))}]
    set residual [expr {max($residual, abs($final - $ideal))}]
    set offset_size [expr {max($offset_size, abs($offset))}]
    set step [expr {max($step, $reach_up / $full, $reach_down / $full)}]
    puts [format "# slice %d: offset %.2f mV, reach +%.2f -%.2f mV, trim %s, residual %.2f mV" \
        $k [expr {1e3 * $offset}] [expr {1e3 * $reach_up}] [expr {1e3 * $reach_down}] $trim [expr {1e3 * ($final - $ideal)}]]
}
measure::figure range_mv [expr {1e3 * $range}]
measure::figure untrimmed_margin_mv [expr {1e3 * $margin}]
measure::figure residual_mv [expr {1e3 * $residual}]
measure::figure untrimmed_mv [expr {1e3 * $offset_size}]
measure::figure step_mv [expr {1e3 * $step}]
