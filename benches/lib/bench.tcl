# Shared parts of the command benches: conversions driven through an ngspice session.

set bench_library [file dirname [file normalize [info script]]]
foreach part {measure spice search stimulus} {
    source [file join $bench_library $part.tcl]
}

namespace eval bench {
    variable period 1.25e-9
    # The block benches start in power-down, and a threshold read within the first few nanoseconds
    # followed the ladder and the bias as they settled: the recovery bench's threshold search took its
    # first decision 3.5 ns after the release and put all three thresholds 0.03 mV above ideal.
    variable warmup 6           ;# conversions ahead of the first one read
    variable step 20e-12        ;# largest transient time step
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
    variable step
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
    spice::ask $session [format "tran %.4gp %.4gn" [expr {$step * 1e12}] [expr {$stop * 1e9}]]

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

# STREAM
# One transient for a whole search. Segments, one conversion each, are planned into slots ahead of
# the simulation; ngspice stops just after the capture of a slot to be read, the sources are altered
# for the slots ahead and the run resumes, so no operating point or warm-up is repeated. A slot whose
# input change lies behind the stop is committed and holds its planned setting.
namespace eval bench {
    variable stream {}
    variable lead 0.625e-9      ;# input and trim codes change this long ahead of the rising edge
    variable settle 1           ;# conversions added ahead of a change of trim codes
}

# inputs names the input sources by suffix, therm the readout of each input, trims the slice of each
# input, whose trim sources are vta<slice>_<bit> and vtb<slice>_<bit>, and extras more sources that
# each segment sets. A segment is a list of vids, with trims a list of {ta tb} codes, one for each
# input, and with extras a list of their values.
proc bench::stream_open {session inputs therm trims {extras {}}} {
    variable stream
    set stream [dict create session $session inputs $inputs therm $therm trims $trims extras $extras \
        schedule {} now 0.0 started 0]
}

# PWL points from the stream's last stop: the level held now, then each value from its conversion on.
proc bench::stream_points {now level first values} {
    variable period
    variable lead
    set edge $stimulus::edge
    set points [list [format %.6e $now] $level]
    set n $first
    foreach value $values {
        set change [expr {[stimulus::rising $period $n] - $lead}]
        lappend points [expr {$change - $edge / 2}] $level [expr {$change + $edge / 2}] $value
        set level $value
        incr n
    }
    return $points
}

# The last slot whose setting is already applied at time now (-1 before the first).
proc bench::committed {now} {
    variable period
    variable lead
    set n -1
    while {[stimulus::rising $period [expr {$n + 1}]] - $lead <= $now} {
        incr n
    }
    return $n
}

# Plans segments into the next free slots and returns the slots. A segment whose trim codes differ
# from those of the slot before gets settle more conversions ahead of it with its own setting, for
# a slice whose switched trim capacitance needs a whole precharge to recover.
proc bench::stream_plan {segments} {
    variable stream
    variable warmup
    variable settle
    set schedule [dict get $stream schedule]
    if {![llength $schedule]} {
        for {set n 0} {$n < $warmup} {incr n} {
            lappend schedule $n [lindex $segments 0]
        }
    }
    set planned [expr {[llength $schedule] ? [lindex $schedule end-1] : -1}]
    set free [expr {max($planned + 1, [committed [dict get $stream now]] + 1)}]
    set slots {}
    set previous [lindex $schedule end]
    foreach segment $segments {
        if {[lindex $segment 1] ne [lindex $previous 1]} {
            for {set n 0} {$n < $settle} {incr n} {
                lappend schedule $free $segment
                incr free
            }
        }
        lappend schedule $free $segment
        lappend slots $free
        incr free
        set previous $segment
    }
    dict set stream schedule $schedule
    return $slots
}

# Sets every source from the last stop through the last planned slot. Slots left out hold the
# setting of the slot before them.
proc bench::stream_apply {} {
    variable stream
    set session [dict get $stream session]
    set now [dict get $stream now]
    set committed [committed $now]
    set vdd [vdd]
    set held {}
    set ahead {}
    set previous {}
    set slot -1
    foreach {n segment} [dict get $stream schedule] {
        while {$slot + 1 < $n && [llength $previous]} {
            incr slot
            if {$slot > $committed} {
                lappend ahead $previous
            }
        }
        set slot $n
        if {$n <= $committed} {
            set held $segment
        } else {
            lappend ahead $segment
        }
        set previous $segment
    }
    if {![llength $held]} {
        set held [lindex $ahead 0]
    }
    set first [expr {$committed + 1}]
    set index 0
    foreach input [dict get $stream inputs] slice [dict get $stream trims] {
        set vids [lmap segment $ahead {lindex $segment 0 $index}]
        set points [stream_points $now [lindex $held 0 $index] $first $vids]
        alter_pwl $session vstim_p$input [stimulus::side $points -1]
        alter_pwl $session vstim_n$input [stimulus::side $points 1]
        if {$slice ne ""} {
            foreach bank {a b} side {0 1} {
                for {set bit 0} {$bit < 5} {incr bit} {
                    set level [expr {(([lindex $held 1 $index $side] >> $bit) & 1) * $vdd}]
                    set levels [lmap segment $ahead {expr {(([lindex $segment 1 $index $side] >> $bit) & 1) * $vdd}}]
                    alter_pwl $session vt$bank${slice}_$bit [stream_points $now $level $first $levels]
                }
            }
        }
        incr index
    }
    set index 0
    foreach source [dict get $stream extras] {
        set values [lmap segment $ahead {lindex $segment 2 $index}]
        alter_pwl $session $source [stream_points $now [lindex $held 2 $index] $first $values]
        incr index
    }
}

# Runs to the capture of the last of slots and returns the readout bits of each slot.
proc bench::stream_read {slots} {
    variable stream
    variable period
    variable warmup
    variable step
    set session [dict get $stream session]
    set vdd [vdd]
    set last [tcl::mathfunc::max {*}$slots]
    set stop [capture [expr {$last - $warmup}]]
    if {$stop > [dict get $stream now]} {
        stream_apply
        if {[dict get $stream started]} {
            spice::ask $session "delete all"
        }
        spice::ask $session [format "stop when time > %.6gn" [expr {1e9 * $stop}]]
        if {[dict get $stream started]} {
            spice::ask $session "resume"
        } else {
            spice::ask $session [format "tran %.4gp 2u" [expr {$step * 1e12}]]
            dict set stream started 1
        }
        set reached [spice::value $session "print time\[length(time)-1\]" "time\[length(time)-1\]"]
        if {$reached < $stop} {
            error "bench: the transient ended at $reached s, before the capture at $stop s"
        }
        dict set stream now $stop
    }

    # inputs read back and readout
    set schedule [dict get $stream schedule]
    set result {}
    foreach n $slots {
        set segment [dict get $schedule $n]
        set sample [format "at=%.6gn" [expr {1e9 * ([stimulus::rising $period $n] + 0.2e-9)}]]
        foreach input [dict get $stream inputs] vid [lindex $segment 0] {
            set volts [expr {[spice::value $session "meas tran given find v(inp${input}_src) $sample" given]
                             - [spice::value $session "meas tran given find v(inn${input}_src) $sample" given]}]
            if {abs($volts - $vid) > 50e-6} {
                error "bench: input $input is $volts V, not $vid V: the stimulus was not taken"
            }
        }
        set bits {}
        foreach name [dict get $stream therm] {
            set volts [spice::value $session [format "meas tran read find v(%s) at=%.6gn" $name [expr {[capture [expr {$n - $warmup}]] * 1e9}]] read]
            lappend bits [expr {$volts >= 0.5 * $vdd ? 1 : 0}]
        }
        lappend result $bits
    }
    return $result
}

# JOBS
# A job is a threshold search at one setting a slice, or the trim search at the target inputs. Each
# round gives every unfinished job one conversion, with all slices at once. A setting is a list of
# {ta tb} codes, one a slice (or nothing), and a list of values of the stream's extra sources.
proc bench::threshold_job {codes lows highs resolution wide_lows wide_highs {extras {}}} {
    dict create kind threshold codes $codes extras $extras \
        state [search::bisector $lows $highs $resolution $wide_lows $wide_highs]
}

proc bench::trim_job {bits count} {
    dict create kind trim extras {} state [search::trimmer $bits $count]
}

# The {ta tb} codes of a bank and magnitude.
proc bench::codes {bank code} {
    expr {$bank eq "A" ? [list $code 0] : [list 0 $code]}
}

# The next segment of a job, or nothing when it is done.
proc bench::job_segment {job targets} {
    if {[dict get $job kind] eq "threshold"} {
        set points [search::probe [dict get $job state]]
        set codes [dict get $job codes]
    } else {
        set settings [search::trim_probe [dict get $job state]]
        set points {}
        if {[llength $settings]} {
            set points $targets
        }
        set codes [lmap setting $settings {codes {*}$setting}]
    }
    if {![llength $points]} {
        return {}
    }
    list $points $codes [dict get $job extras]
}

proc bench::job_feed {job bits} {
    if {[dict get $job kind] eq "threshold"} {
        dict set job state [search::feed [dict get $job state] $bits]
    } else {
        dict set job state [search::trim_feed [dict get $job state] $bits]
    }
    return $job
}

# The jobs fall into two groups whose rounds alternate: a round's result is known only after the
# next conversion has started, and that conversion belongs to the other group. reader gives the
# bits of a list of slots (the readout by default).
proc bench::run_jobs {jobs targets {reader bench::stream_read}} {
    set names [dict keys $jobs]
    set groups [list {} {}]
    set i 0
    foreach name $names {
        lset groups [expr {$i % 2}] [concat [lindex $groups [expr {$i % 2}]] [list $name]]
        incr i
    }
    set rounds [list {} {}]
    foreach group {0 1} {
        lset rounds $group [plan_round $jobs [lindex $groups $group] $targets]
    }
    while {[llength [lindex $rounds 0]] || [llength [lindex $rounds 1]]} {
        foreach group {0 1} {
            set round [lindex $rounds $group]
            if {![llength $round]} {
                continue
            }
            lassign $round owners slots
            foreach name $owners bits [{*}$reader $slots] {
                dict set jobs $name [job_feed [dict get $jobs $name] $bits]
            }
            lset rounds $group [plan_round $jobs [lindex $groups $group] $targets]
        }
    }
    return $jobs
}

# Plans one round of the named jobs; returns their names and slots, or nothing.
proc bench::plan_round {jobs names targets} {
    set owners {}
    set segments {}
    foreach name $names {
        set segment [job_segment [dict get $jobs $name] $targets]
        if {[llength $segment]} {
            lappend owners $name
            lappend segments $segment
        }
    }
    if {![llength $segments]} {
        return {}
    }
    list $owners [stream_plan $segments]
}

# Thresholds of a finished job; a slice searched again over the wide range is reported.
proc bench::found {jobs name {labels {}} {sign 0}} {
    set state [dict get $jobs $name state]
    set i 0
    foreach widened [search::widened $state] {
        if {$widened} {
            set label [expr {[llength $labels] ? "slice [lindex $labels $i]" : "input $i"}]
            puts "# $label, $name: threshold outside the first range, searched over the wide range"
        }
        incr i
    }
    if {[catch {search::result $state $sign} result]} {
        if {[llength $labels] && [regexp {threshold (\d+) outside} $result -> index]} {
            set result "slice [lindex $labels $index], $name: $result"
        }
        error $result
    }
    return $result
}

# Thresholds of a finished job whose setting moves them in the direction of sign (1 up, -1 down).
# A threshold beyond the wide range on that side, the slice deciding alike over the whole input
# range, is given as the wide edge and flagged as a bound: the move is at least that far. Beyond
# the other side it fails as in found. Returns the thresholds and the flags.
proc bench::found_beyond {jobs name labels sign} {
    set state [dict get $jobs $name state]
    set sides [search::beyond_side $state]
    set edges [dict get $state [expr {$sign > 0 ? "wide_highs" : "wide_lows"}]]
    foreach side $sides edge $edges label $labels {
        if {$side == $sign} {
            puts [format "# slice %s, %s: threshold beyond the wide range, taken as its edge %.1f mV" \
                $label $name [expr {1e3 * $edge}]]
        }
    }
    list [found $jobs $name $labels $sign] [lmap side $sides {expr {$side == $sign}}]
}
