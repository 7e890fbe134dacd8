# Shared parts of the command benches: conversions driven through an ngspice session.

set bench_library [file dirname [file normalize [info script]]]
foreach part {measure spice search stimulus} {
    source [file join $bench_library $part.tcl]
}

namespace eval bench {
    variable period 1.25e-9
    variable warmup 2           ;# conversions ahead of the first one read
    variable root [pwd]
}

proc bench::vdd {} {
    return [spice::environment SIGNOFF_VDD]
}

# Ideal threshold of slice k from the bench references.
proc bench::ideal {k} {
    set span [expr {[spice::environment SIGNOFF_VREFP] - [spice::environment SIGNOFF_VREFN]}]
    return [expr {($k - 4) * $span / 4.0}]
}

proc bench::alter_pwl {session source points} {
    set values [join [lmap value $points {format %.6g $value}] " "]
    spice::ask $session "alter @$source\[pwl\] = \[ $values \]"
}

# Capture instant of conversion n (counted from the first one read), less the setup time.
proc bench::capture {n} {
    variable period
    variable warmup
    return [expr {[stimulus::rising $period [expr {$warmup + $n + 1}]] - 0.1e-9}]
}

# An input that differs from what was asked means that ngspice did not take the stimulus: fail.
proc bench::check_input {table names t value} {
    lassign $names positive negative
    set vid [expr {[measure::at $table $positive $t] - [measure::at $table $negative $t]}]
    if {abs($vid - $value) > 50e-6} {
        error "bench: input is [format %.5f $vid] V at [format %.4g $t] s, not [format %.5f $value] V"
    }
}

# Runs one transient of conversions. Each segment is one conversion: a list of input values (vid),
# one for each input, and, with trims, a list of {ta tb} codes, one for each input. inputs names the
# input sources by suffix (vstim_p<suffix>), trims the slice of each input or nothing.
# Returns, for each segment, the level of each readout in therm at its capture.
proc bench::convert {session segments inputs therm {trims {}}} {
    variable period
    variable warmup
    set vdd [vdd]
    set count [llength $segments]
    foreach input $inputs {
        set values($input) {}
    }
    foreach segment $segments {
        lassign $segment vids codes
        foreach input $inputs vid $vids code $codes {
            lappend values($input) $vid
            lappend settings($input) $code
        }
    }
    foreach input $inputs {
        set head [lrepeat $warmup [lindex $values($input) 0]]
        set points [stimulus::steps $period 0 [concat $head $values($input)]]
        alter_pwl $session vstim_p$input [stimulus::side $points -1]
        alter_pwl $session vstim_n$input [stimulus::side $points 1]
    }
    foreach input $inputs slice $trims {
        if {$slice eq ""} {
            continue
        }
        set head [lrepeat $warmup [lindex $settings($input) 0]]
        foreach bank {a b} index {0 1} {
            for {set bit 0} {$bit < 5} {incr bit} {
                set levels [lmap code [concat $head $settings($input)] {
                    expr {(([lindex $code $index] >> $bit) & 1) * $vdd}
                }]
                alter_pwl $session vt$bank${slice}_$bit [stimulus::steps $period 0 $levels]
            }
        }
    }
    set stop [expr {[capture [expr {$count - 1}]] + 0.25e-9}]
    spice::ask $session [format "tran 20p %.4gn" [expr {$stop * 1e9}]]

    # the last segment's input, read back
    set sample [expr {[capture [expr {$count - 1}]] - $period + 0.3e-9}]
    foreach input $inputs {
        set expected [lindex $values($input) end]
        set at [format "at=%.6gn" [expr {$sample * 1e9}]]
        set volts [expr {[spice::value $session "meas tran given find v(inp${input}_src) $at" given]
                         - [spice::value $session "meas tran given find v(inn${input}_src) $at" given]}]
        if {abs($volts - $expected) > 50e-6} {
            error "bench: input $input is $volts V, not $expected V: the stimulus was not taken"
        }
    }
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set bits {}
        foreach name $therm {
            set volts [spice::value $session [format "meas tran read find v(%s) at=%.6gn" $name [expr {[capture $n] * 1e9}]] read]
            lappend bits [expr {$volts >= 0.5 * $vdd ? 1 : 0}]
        }
        lappend result $bits
    }
    return $result
}
