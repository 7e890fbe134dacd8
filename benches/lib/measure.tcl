# Waveform measurements on tables written by ngspice's wrdata (wr_singlescale, wr_vecnames).

namespace eval measure {}

# TABLE
# A table is a dict: names (column names, time first) and one list of values per column.
proc measure::load {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [string tolower [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "measure: $path has no header naming time and vectors"
    }
    set width [llength $names]
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "measure: $path line $row has [llength $line] fields, expected $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $line $i]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "measure: $path line $row field [expr {$i + 1}] is not a number: $value"
            }
            lappend column($i) $value
        }
        set time [lindex $line 0]
        if {$time <= $previous} {
            error "measure: $path line $row: time does not increase"
        }
        set previous $time
    }
    if {$row < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set table [dict create names $names]
    for {set i 0} {$i < $width} {incr i} {
        dict set table column [lindex $names $i] $column($i)
    }
    return $table
}

proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table column $name]} {
        error "measure: no vector $name (have [dict get $table names])"
    }
    return [dict get $table column $name]
}

# Index of the last time point at or before t, by bisection.
proc measure::index {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $hi]} {
        error "measure: time $t lies outside [lindex $times 0] to [lindex $times $hi]"
    }
    if {$t == [lindex $times $hi]} {
        return $hi
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# Linear interpolation of one vector at time t.
proc measure::at {table name t} {
    set times [column $table time]
    set values [column $table $name]
    set i [index $times $t]
    set j [expr {min($i + 1, [llength $times] - 1)}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $j]
    set v0 [lindex $values $i]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $j] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Points of one vector from t0 to t1 inclusive, as a list of time value pairs.
proc measure::span {table name t0 t1} {
    set times [column $table time]
    set values [column $table $name]
    set first [index $times $t0]
    set last [index $times $t1]
    set points {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend points [lindex $times $i] [lindex $values $i]
    }
    return $points
}

# Time average of a vector over t0 to t1, by the trapezoid rule on the stored points.
proc measure::average {table name t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty averaging window $t0 to $t1"
    }
    set points [list $t0 [at $table $name $t0]]
    foreach {t v} [span $table $name $t0 $t1] {
        if {$t > $t0 && $t < $t1} {
            lappend points $t $v
        }
    }
    lappend points $t1 [at $table $name $t1]
    set area 0.0
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Largest excursion of a vector below a reference vector over t0 to t1.
proc measure::deepest_below {table reference name t0 t1} {
    set deepest -Inf
    foreach {t v} [span $table $name $t0 $t1] {
        set depth [expr {[at $table $reference $t] - $v}]
        if {$depth > $deepest} {
            set deepest $depth
        }
    }
    return $deepest
}

# Deepest excursion below the reference over several vectors, the worst of them.
proc measure::deepest_of {table reference names t0 t1} {
    if {![llength $names]} {
        error "measure: deepest_of needs at least one vector"
    }
    set deepest -Inf
    foreach name $names {
        set deepest [expr {max($deepest, [deepest_below $table $reference $name $t0 $t1])}]
    }
    return $deepest
}

# Largest distance of a vector from its own time average over t0 to t1.
proc measure::peak_deviation {table name t0 t1} {
    set mean [average $table $name $t0 $t1]
    set peak 0.0
    foreach {t v} [span $table $name $t0 $t1] {
        set peak [expr {max($peak, abs($v - $mean))}]
    }
    return $peak
}

# The largest peak deviation of several vectors, each from its own mean.
proc measure::largest_deviation {table names t0 t1} {
    if {![llength $names]} {
        error "measure: largest_deviation needs at least one vector"
    }
    set largest 0.0
    foreach name $names {
        set largest [expr {max($largest, [peak_deviation $table $name $t0 $t1])}]
    }
    return $largest
}

# First time after t0 at which a vector crosses level in direction rise or fall; error if it never does.
proc measure::crossing {table name level direction t0 {t1 {}}} {
    set times [column $table time]
    if {$t1 eq {}} {
        set t1 [lindex $times end]
    }
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set tp $t0
    set vp [at $table $name $t0]
    set points [span $table $name $t0 $t1]
    if {[lindex $points end-1] < $t1} {
        lappend points $t1 [at $table $name $t1]
    }
    foreach {t v} $points {
        if {$t <= $t0} {
            continue
        }
        if {($direction eq "rise" && $vp < $level && $v >= $level)
                || ($direction eq "fall" && $vp > $level && $v <= $level)} {
            return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    error "measure: $name does not $direction through $level after $t0"
}

# CONVERSION
# Logic level of a readout voltage: 1 above 80 % of the supply, 0 below 20 %, else x.
proc measure::level {v vdd} {
    if {$v >= 0.8 * $vdd} {
        return 1
    }
    if {$v <= 0.2 * $vdd} {
        return 0
    }
    return x
}

# Time from start until a readout reaches the valid level of the expected bit (sign 1 for high) and
# stays there through the capture, one period after start plus the hold time. A readout that is not
# valid by then counts the whole window of two periods.
proc measure::valid_after {table name sign start period vdd {hold 0.1e-9}} {
    set high [expr {$sign > 0}]
    set capture [expr {$start + $period + $hold}]
    set window [expr {2.0 * $period}]
    if {[level [at $table $name $capture] $vdd] ne $high} {
        return $window
    }
    set target [expr {$high ? 0.8 * $vdd : 0.2 * $vdd}]
    if {[level [at $table $name $start] $vdd] eq $high} {
        set moment $start
    } else {
        set moment [crossing $table $name $target [expr {$high ? "rise" : "fall"}] $start $capture]
    }
    # a later excursion out of the valid band before the capture also counts
    foreach {t v} [span $table $name $moment $capture] {
        if {[level $v $vdd] ne $high} {
            set moment [crossing $table $name $target [expr {$high ? "rise" : "fall"}] $t $capture]
        }
    }
    return [expr {$moment - $start}]
}

# Index of the first of a list of results (1 right, 0 wrong) from which all are right; -1 if the last is wrong.
proc measure::settled_from {results} {
    set first -1
    set i 0
    foreach result $results {
        if {$result} {
            if {$first < 0} {
                set first $i
            }
        } else {
            set first -1
        }
        incr i
    }
    return $first
}

# Errors of one conversion: the bits whose level differs from the ideal code at vid, each a list
# of bit number, ideal and read level. A bit within guard of its threshold is not judged.
proc measure::code_errors {vid levels thresholds guard} {
    if {[llength $levels] != [llength $thresholds]} {
        error "measure: [llength $levels] readout bits for [llength $thresholds] thresholds"
    }
    set errors {}
    set bit 1
    foreach read $levels threshold $thresholds {
        if {abs($vid - $threshold) > $guard} {
            set ideal [expr {$vid > $threshold ? 1 : 0}]
            if {$read ne $ideal} {
                lappend errors [list $bit $ideal $read]
            }
        }
        incr bit
    }
    return $errors
}

# Conversions that read wrong in a window of count comparisons starting at the clock edge first.
# The input of comparison n is taken at first + n * period + sample; the readout is read at
# the capture edge, one period later, less setup and plus hold, and must be right at both.
# Options: -vid {p n}, -therm {names}, -thresholds {volts}, -guard, -vdd, -sample, -setup, -hold.
# Returns a dict: errors (count), samples (count) and wrong (a list of n, vid and bit errors).
proc measure::conversion_errors {table first count period args} {
    set options [dict merge {-sample 0.2e-9 -setup 0.1e-9 -hold 0.1e-9} $args]
    foreach key {-vid -therm -thresholds -guard -vdd} {
        if {![dict exists $options $key]} {
            error "measure: conversion_errors needs $key"
        }
    }
    lassign [dict get $options -vid] positive negative
    set wrong {}
    for {set n 0} {$n < $count} {incr n} {
        set edge [expr {$first + $n * $period}]
        set vid [expr {[at $table $positive [expr {$edge + [dict get $options -sample]}]]
                       - [at $table $negative [expr {$edge + [dict get $options -sample]}]]}]
        set errors {}
        foreach offset [list [expr {-[dict get $options -setup]}] [dict get $options -hold]] {
            set levels {}
            foreach name [dict get $options -therm] {
                lappend levels [level [at $table $name [expr {$edge + $period + $offset}]] [dict get $options -vdd]]
            }
            lappend errors {*}[code_errors $vid $levels [dict get $options -thresholds] [dict get $options -guard]]
        }
        if {[llength $errors]} {
            lappend wrong [list $n $vid [lsort -unique $errors]]
        }
    }
    return [dict create errors [llength $wrong] samples $count wrong $wrong]
}

# The ideal thresholds of the seven slices, (k - 4) x 50 mV for a 200 mV reference difference.
proc measure::thresholds {{span 0.2}} {
    set result {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend result [expr {($k - 4) * $span / 4.0}]
    }
    return $result
}

# WINDOWS
# Reads a stimulus window file: period, then one line per window (name, first edge, count).
proc measure::windows {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set f [open $path r]
    set result [dict create]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        switch -- [lindex $line 0] {
            period {
                dict set result period [lindex $line 1]
            }
            window {
                dict set result window [lindex $line 1] [lrange $line 2 3]
            }
            default {
                close $f
                error "measure: unknown line in $path: $line"
            }
        }
    }
    close $f
    if {![dict exists $result period] || ![dict exists $result window]} {
        error "measure: $path names no period or no window"
    }
    return $result
}

# Prints a figure in the form the sign-off reads.
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# STATISTICS
proc measure::numbers {values what} {
    if {![llength $values]} {
        error "measure: $what of no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "measure: $what of a value that is not a number: $value"
        }
    }
}

# The largest size among values of either sign.
proc measure::largest_size {values} {
    numbers $values "largest size"
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Standard deviation over a sample, with n - 1 in the denominator.
proc measure::sigma {values} {
    numbers $values sigma
    set count [llength $values]
    if {$count < 2} {
        error "measure: sigma needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# TRIM
# Steps of both banks from thresholds at codes 0, 1, 15 and 16, each in the direction its bank
# moves the threshold (A up, B down): A 0 to 1, A 15 to 16, B 0 to 1, B 15 to 16.
proc measure::bank_steps {zero a1 a15 a16 b1 b15 b16} {
    numbers [list $zero $a1 $a15 $a16 $b1 $b15 $b16] "bank steps"
    list [expr {$a1 - $zero}] [expr {$a16 - $a15}] [expr {$zero - $b1}] [expr {$b15 - $b16}]
}

# The step that a trim search can leave: from the threshold at the code it ended on to the one at
# the next code of the same bank, in the direction that bank moves the threshold (A up, B down).
proc measure::search_step {bank final next} {
    numbers [list $final $next] "search step"
    switch -- $bank {
        A {return [expr {$next - $final}]}
        B {return [expr {$final - $next}]}
        default {error "measure: search step of bank $bank, which is neither A nor B"}
    }
}
