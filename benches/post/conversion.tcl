# Conversion figures of the whole-flash benches, read from the table the deck wrote into SIGNOFF_DIR.
# usage: tclsh benches/post/conversion.tcl conv|ramp|steps|fast

source [file join [file dirname [info script]] .. lib measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)]} {
        error "conversion: $name is not set"
    }
    return $::env($name)
}

proc wrong_samples {window result} {
    foreach entry [dict get $result wrong] {
        lassign $entry n vid bits
        puts [format "# %s sample %d at vid %.2f mV reads wrong on bits %s" $window $n [expr {$vid * 1e3}] $bits]
    }
}

# Figures of one window: conversion errors with the given guard band.
proc errors {table windows window guard} {
    lassign [dict get $windows window $window] first count
    set therm {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend therm v(therm$k)
    }
    set span [expr {[environment SIGNOFF_VREFP] - [environment SIGNOFF_VREFN]}]
    set result [measure::conversion_errors $table $first $count [dict get $windows period] \
        -vid {v(inp_src) v(inn_src)} -therm $therm -thresholds [measure::thresholds $span] \
        -guard $guard -vdd [environment SIGNOFF_VDD]]
    wrong_samples $window $result
    return [dict get $result errors]
}

proc window_span {windows window} {
    lassign [dict get $windows window $window] first count
    return [list $first [expr {$first + $count * [dict get $windows period]}]]
}

# Power delivered by one source over the window, in mW.
proc source_power {table source volts t0 t1} {
    return [expr {-1e3 * $volts * [measure::average $table "i($source)" $t0 $t1]}]
}

set mode [lindex $argv 0]
set directory [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]

switch -- $mode {
    conv {
        set table [measure::load [file join $directory conv.txt]]
        set windows [measure::windows tests/cases/stimuli/conv.win]
        measure::figure ramp_errors [errors $table $windows ramp 0.005]
        measure::figure step_errors [errors $table $windows steps 0.005]

        lassign [window_span $windows steps] t0 t1
        set slices [source_power $table vdda $vdd $t0 $t1]
        set clocks [source_power $table vddc $vdd $t0 $t1]
        set bias [source_power $table vddb $vdd $t0 $t1]
        set references [expr {[source_power $table vrefp [environment SIGNOFF_VREFP] $t0 $t1]
                              + [source_power $table vrefn [environment SIGNOFF_VREFN] $t0 $t1]}]
        measure::figure power_mw [expr {$slices + $clocks + $bias + $references}]
        measure::figure slices_mw $slices
        measure::figure clkgen_mw $clocks
        measure::figure bias_mw $bias
        measure::figure references_mw $references

        # TAP ERRORS
        set low [environment SIGNOFF_VREFN]
        set step [expr {([environment SIGNOFF_VREFP] - $low) / 8.0}]
        for {set j 1} {$j <= 7} {incr j} {
            set tap [measure::average $table v(xflash.t$j) $t0 $t1]
            measure::figure tap${j}_error_mv [expr {1e3 * ($tap - $low - $j * $step)}]
        }
    }
    ramp {
        set table [measure::load [file join $directory ramp.txt]]
        set windows [measure::windows tests/cases/stimuli/ramp.win]
        measure::figure ramp_errors [errors $table $windows ramp 0.005]
    }
    steps {
        set table [measure::load [file join $directory steps.txt]]
        set windows [measure::windows tests/cases/stimuli/steps.win]
        measure::figure errors [errors $table $windows steps 0.010]

        lassign [window_span $windows steps] t0 t1
        set wells {}
        for {set k 1} {$k <= 7} {incr k} {
            lappend wells v(xflash.xs$k.wa) v(xflash.xs$k.wb)
        }
        set droop [measure::deepest_of $table v(vdda) $wells $t0 $t1]
        measure::figure well_droop_mv [expr {1e3 * $droop}]
    }
    fast {
        set table [measure::load [file join $directory fast.txt]]
        set windows [measure::windows tests/cases/stimuli/fast.win]
        measure::figure step_errors [errors $table $windows steps 0.005]
    }
    default {
        error "conversion: unknown bench $mode"
    }
}
