# Input sequences for the benches: one value a conversion, changed at the CLK falling edge ahead of it.

namespace eval stimulus {
    variable clock_start 2e-9   ;# first CLK rising edge of every bench
    variable edge 40e-12
}

proc stimulus::rising {period n} {
    variable clock_start
    return [expr {$clock_start + $n * $period}]
}

# Time and value pairs that hold values[i] over the conversion at rising edge first + i.
proc stimulus::steps {period first values} {
    variable edge
    set points {}
    set level [lindex $values 0]
    lappend points 0 $level
    set n $first
    foreach value $values {
        set change [expr {[rising $period $n] - 0.5 * $period}]
        lappend points [expr {$change - $edge / 2}] $level [expr {$change + $edge / 2}] $value
        set level $value
        incr n
    }
    return $points
}

# One side of a differential sequence: half of each value, with sign 1 for the positive side.
proc stimulus::side {points sign} {
    set result {}
    foreach {t v} $points {
        lappend result $t [expr {$sign * $v / 2.0}]
    }
    return $result
}

# A SPICE PWL voltage source from time and value pairs, one pair a continuation line.
proc stimulus::pwl {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {t v} $points {
        lappend lines [format "+ %.6e %.6f" $t $v]
    }
    lappend lines "+ )"
    return [join $lines \n]
}
