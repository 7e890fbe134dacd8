# Offset sensitivity of slices 1, 4 and 7 to each of the kit's one-sigma draws on each instance of
# each matched group, all switched by control sources in one copy of the slice and one transient.
# Instances that are the same device on the same nets (the four of a latch side) are drawn once.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench_library perturb.tcl]

set slices {1 4 7}
set therm [lmap k $slices {set k therm$k}]
set resolution 1e-4
set bench::lead 0.25e-9
set delta 0.5e-3                ;# calibration points either side of the nominal threshold
# Input of the conversion ahead of each probe, above the threshold. At slow a decision near the
# threshold moves the next one by up to about 20 mV of input, so 20 mV left the conversion ahead
# sometimes barely decided and the probes alternated with the probe before them.
set before 200e-3

# A probe at the threshold is still unresolved at the next edge at slow and upsets the conversion
# after it, so two conversions above the threshold go ahead of each probe.
set aheads 2

set limit 0.1                   ;# largest latch output difference taken as linear, V
set min_gain 2.0
set largest 1e-3                ;# a shift beyond this is taken again with a smaller draw
set step 5e-12
set chunk 40                    ;# probes planned at a time
set table [expr {$argc ? [lindex $argv 0] : [file join $bench::root benches offset_groups.txt]}]
set groups [perturb::groups [file join $bench::root $table]]
cd [spice::environment SIGNOFF_DIR]

set f [open [spice::environment SIGNOFF_NETLIST] r]
set netlist [split [read $f] \n]
close $f
set slice [perturb::subckt [join $netlist \n] mazrik_slice]
set latch [perturb::subckt [join $netlist \n] mazrik_latch]
set first [lsearch -exact $netlist [lindex $slice 0]]
set last [expr {$first + [llength $slice] - 1}]
set flat [perturb::flatten $slice $latch xlatch]

set instances {}
foreach group $groups {
    lassign $group name one other
    foreach instance [concat $one $other] {
        lappend instances $instance
        set device($instance) [perturb::device $flat $instance]
        set sigma($instance) [perturb::sigmas $device($instance)]
    }
}
set twins [perturb::twins $flat $instances]
set representatives [lsort -unique [dict values $twins]]
set measured [lmap instance $instances {
    if {$instance ni $representatives} continue
    set instance
}]
set controls [perturb::controls $flat $measured]
set sources [lmap control $controls {set control v$control}]

# The kit's MOS models with their draws as parameters, from the folder of the corner's models.
set f [open [spice::environment SIGNOFF_HEADER] r]
set header [read $f]
close $f
if {![regexp -line {^\.lib\s+(\S+)/cornerMOSlv\.lib\s} $header -> folder]} {
    error "budget: the corner header names no cornerMOSlv.lib"
}
set f [open [file join $folder sg13g2_moslv_mod.lib] r]
set models [read $f]
close $f
set copies [concat [perturb::kit_copy $models sg13_lv_nmos $folder] [perturb::kit_copy $models sg13_lv_pmos $folder]]

# SLICE COPY AND SESSION
set path [file join [spice::environment SIGNOFF_DIR] cells_budget.spice]
set f [open $path w]
puts $f [join [concat [list ".global [join $controls]"] $copies [lrange $netlist 0 [expr {$first - 1}]] \
    [perturb::switchable $flat $measured] [lrange $netlist [expr {$last + 1}] end]] \n]
close $f
set differences [lmap k $slices {set k "v(xs$k.outp) v(xs$k.outn)"}]
set saved [concat [lmap k $slices {set k v(therm$k)}] [lmap k $slices {set k v(inp${k}_src)}] \
    [lmap k $slices {set k v(inn${k}_src)}] {*}$differences]
set session [spice::open_session budget "Mazrik offset sensitivity" [join [concat \
    [list ".include \"[file join $bench::root benches lib three.inc]\"" ".save [join $saved]"] \
    [lmap source $sources control $controls {set source "$source $control 0 pwl(0 0 1 0)"}]] \n] $path]
bench::stream_open $session $slices $therm {} $sources

# NOMINAL THRESHOLDS
# The latch decides, not the readout: at slow the latch resolves after w has closed and the readout
# keeps reading 1. A decision is the sign of the largest latch output difference from 0.5 ns after
# the edge to the capture, because at slow the decision before is still being reset at the edge.
proc latch_bits {slots} {
    global session slices
    bench::stream_read $slots
    foreach k $slices {
        spice::ask $session "let d$k = v(xs$k.outp) - v(xs$k.outn)"
    }
    set result {}
    foreach slot $slots {
        set from [format %.6gn [expr {1e9 * ([stimulus::rising $bench::period $slot] + 0.5e-9)}]]
        set to [format %.6gn [expr {1e9 * ([stimulus::rising $bench::period [expr {$slot + 1}]] - 0.1e-9)}]]
        set bits {}
        foreach k $slices {
            set high [spice::value $session "meas tran high max d$k from=$from to=$to" high]
            set low [spice::value $session "meas tran low min d$k from=$from to=$to" low]
            lappend bits [perturb::decision $high $low]
        }
        lappend result $bits
    }
    return $result
}

proc ideals {} {
    global slices
    lmap k $slices {bench::ideal $k}
}
set zeros [lrepeat [llength $controls] 0]
set lows [lmap ideal [ideals] {expr {$ideal - 0.06}}]
set highs [lmap ideal [ideals] {expr {$ideal + 0.06}}]
set wide_lows [lmap ideal [ideals] {expr {$ideal - 0.4}}]
set wide_highs [lmap ideal [ideals] {expr {$ideal + 0.4}}]

# Each decision of the search comes after $aheads conversions $before above the point, as every
# probe below does. At slow the decisions before move the threshold, so a threshold found after
# other decisions would leave the probes outside the latch's linear range.
set state [search::bisector $lows $highs $resolution $wide_lows $wide_highs]
while {[llength [set points [search::probe $state]]]} {
    set slots [bench::stream_plan [concat [lrepeat $aheads [list [lmap point $points {expr {$point + $before}}] {} $zeros]] \
        [list [list $points {} $zeros]]]]
    set state [search::feed $state [lindex [latch_bits [lrange $slots end end]] 0]]
}
foreach widened [search::widened $state] k $slices {
    if {$widened} {
        puts "# slice $k: nominal threshold outside the first range, searched over the wide range"
    }
}
set nominal [search::result $state]

# PROBES
# Each probe is one conversion at an input near the nominal threshold, after $aheads conversions
# $before above it with the same draws, so every probe follows the same decisions. The latch
# output difference is sampled from 0.3 ns after the probe's edge until the next conversion's
# input and draws start to change, $bench::lead ahead of the next edge. Later samples would mix
# in the next draw, which moves a latch device while it is still regenerating at slow.
proc probe {offset values} {
    global nominal before aheads
    set ahead [list [lmap zero $nominal {expr {$zero + $before}}] {} $values]
    concat [lrepeat $aheads $ahead] [list [list [lmap zero $nominal {expr {$zero + $offset}}] {} $values]]
}

# The samples of the latch output difference in the conversion of each slot, one list a slice.
proc sampled {slots} {
    global session slices step
    spice::ask $session "set wr_singlescale"
    spice::ask $session "set wr_vecnames"
    foreach k $slices {
        spice::ask $session "let d$k = v(xs$k.outp) - v(xs$k.outn)"
    }
    set name sampled[incr ::batch].txt
    spice::ask $session "wrdata $name [join [lmap k $slices {set k d$k}]]"
    set data [measure::load $name]
    set result {}
    foreach slot $slots {
        set start [expr {[stimulus::rising $bench::period $slot] + 0.3e-9}]
        set count [expr {int(($bench::period - $bench::lead - $stimulus::edge / 2 - 0.3e-9) / $step + 1e-6)}]
        set samples {}
        foreach k $slices {
            set values {}
            for {set j 0} {$j <= $count} {incr j} {
                lappend values [measure::at $data d$k [expr {$start + $j * $step}]]
            }
            lappend samples $values
        }
        lappend result $samples
    }
    return $result
}

# Runs one batch of draws (name and control values) and returns the shift of each slice for
# each, with the gain at the nominal threshold and the spread of two nominal probes.
proc batch {draws} {
    global zeros delta slices limit min_gain chunk aheads
    set groups {}
    foreach offset [list 0 $delta -$delta] {
        lappend groups [probe $offset $zeros]
    }
    foreach draw $draws {
        lappend groups [probe 0 [lindex $draw 1]]
    }
    lappend groups [probe 0 $zeros]
    set trailing [lindex [probe 0 $zeros] 0]

    # The batch is planned and run a chunk at a time, because alter takes no more than about
    # 1000 words and each slot adds four to every source. Between chunks one conversion holds
    # the last probe's setting, so each probe still follows its own conversions above.
    set probes {}
    set span [expr {$aheads + 1}]
    for {set first 0} {$first < [llength $groups]} {incr first $chunk} {
        set part [lrange $groups $first [expr {$first + $chunk - 1}]]
        set segments [concat {*}$part]
        if {$first + $chunk >= [llength $groups]} {
            lappend segments $trailing
        }
        set slots [bench::stream_plan $segments]
        bench::stream_read $slots
        for {set i $aheads} {$i < $span * [llength $part]} {incr i $span} {
            lappend probes [lindex $slots $i]
        }
    }
    set samples [sampled $probes]
    lassign $samples zero high low
    set result [dict create]
    set i 0
    foreach k $slices {
        set shifts {}
        foreach draw [concat [list {repeat {}}] $draws] values [concat [lrange $samples end end] [lrange $samples 3 end-1]] {
            lassign [perturb::referred [lindex $zero $i] [lindex $high $i] [lindex $low $i] [lindex $values $i] \
                $delta $limit $min_gain] shift index
            dict lappend result [lindex $draw 0] $shift
        }
        set index [lindex [perturb::referred [lindex $zero $i] [lindex $high $i] [lindex $low $i] [lindex $zero $i] \
            $delta $limit $min_gain] 1]
        dict lappend result gain [expr {([lindex $high $i $index] - [lindex $low $i $index]) / (2 * $delta)}]
        incr i
    }
    return $result
}

# DRAWS
# Every measured draw at one sigma first, then again at a size that moves the threshold by about
# 0.5 mV where one sigma moved it by more than 1 mV, scaled back to one sigma.
proc setting {control value} {
    global controls zeros
    lreplace $zeros [lsearch -exact $controls $control] [lsearch -exact $controls $control] $value
}

set draws {}
foreach control $controls {
    set instance [lindex [split $control _] end]
    switch -- [lindex [split $control _] 0] {
        delvto {set size [dict get $sigma($instance) delvto]}
        scale {set size [expr {-[dict get $sigma($instance) rsh]}]}
        default {set size 1.0}
    }
    set sizes($control) $size
    lappend draws [list $control [setting $control $size]]
}
set first_batch [batch $draws]
set again {}
foreach draw $draws {
    set control [lindex $draw 0]
    set shifts($control) [dict get $first_batch $control]
    set ratio($control) [perturb::retake $shifts($control) $largest]
    if {$ratio($control) ne ""} {
        lappend again [list $control [setting $control [expr {$sizes($control) * $ratio($control)}]]]
    }
}
if {[llength $again]} {
    set second_batch [batch $again]
    foreach draw $again {
        set control [lindex $draw 0]
        set shifts($control) [lmap shift [dict get $second_batch $control] {expr {$shift / $ratio($control)}}]
        puts "# $control: taken again at [format %.3g $ratio($control)] of one sigma"
    }
}
spice::close_session $session

# RESULTS
# budget.txt: the nominal thresholds, the gain of the latch difference, the spread of two nominal
# probes, then one line a group, side, instance and draw with the draw's sigma and the threshold
# shift of each slice, in V.
set f [open budget.txt w]
puts $f "nominal $nominal"
puts $f "gain [dict get $first_batch gain]"
puts $f "repeat [dict get $first_batch repeat]"
set totals [lrepeat [llength $slices] 0.0]
foreach group $groups {
    lassign $group name one other
    foreach side {one other} members [list $one $other] {
        foreach instance $members {
            set twin [dict get $twins $instance]
            if {[dict get $device($instance) type] eq "rppd"} {
                set rows {}
                foreach draw {rsh w l} {
                    lappend rows $draw $shifts(scale_$twin) \
                        [expr {[dict get $sigma($instance) $draw] / [dict get $sigma($instance) rsh]}]
                }
            } else {
                set rows [concat {*}[lmap draw {delvto factuo dl dw} {list $draw $shifts(${draw}_$twin) 1.0}]]
            }
            foreach {draw values factor} $rows {
                set values [lmap value $values {expr {$value * $factor}}]
                puts $f [list shift $name $side $instance $draw [dict get $sigma($instance) $draw] {*}$values]
                set totals [lmap total $totals value $values {expr {$total + $value ** 2}}]
            }
        }
    }
}
close $f
foreach k $slices total $totals {
    measure::figure sigma_slice${k}_mv [expr {1e3 * sqrt($total)}]
}
