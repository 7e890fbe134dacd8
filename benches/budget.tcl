# Offset sensitivity of slices 1, 4 and 7: each instance of each matched group is given one of the
# kit's one-sigma draws at a time in a copy of the slice, and the shift of the untrimmed threshold is
# written to budget.txt for the offset budget.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench_library perturb.tcl]

set slices {1 4 7}
set therm [lmap k $slices {set k therm$k}]
set resolution 1e-4
set bench::lead 0.25e-9
set groups [perturb::groups [file join $bench::root benches offset_groups.txt]]
cd [spice::environment SIGNOFF_DIR]

set f [open [spice::environment SIGNOFF_NETLIST] r]
set netlist [split [read $f] \n]
close $f
set slice [perturb::subckt [join $netlist \n] mazrik_slice]
set first [lsearch -exact $netlist [lindex $slice 0]]
set last [expr {$first + [llength $slice] - 1}]

# A copy of the sign-off's cells with the slice replaced.
proc cells {name lines {head {}}} {
    global netlist first last
    set path [file join [spice::environment SIGNOFF_DIR] $name.spice]
    set f [open $path w]
    puts $f [join [concat $head [lrange $netlist 0 [expr {$first - 1}]] $lines [lrange $netlist [expr {$last + 1}] end]] \n]
    close $f
    return $path
}

proc open_run {name cells {extra {}}} {
    global slices therm
    set saved [concat $therm [lmap k $slices {set k inp${k}_src}] [lmap k $slices {set k inn${k}_src}]]
    set session [spice::open_session $name "Mazrik offset sensitivity, $name" [join [concat \
        [list ".include \"[file join $bench::root benches lib three.inc]\"" \
        ".save [join [lmap node $saved {set node v($node)}]]"] $extra] \n] $cells]
    return $session
}

proc ideals {} {
    global slices
    lmap k $slices {bench::ideal $k}
}

set instances {}
foreach group $groups {
    lassign $group name one other
    foreach instance [concat $one $other] {
        lappend instances $instance
        set sigma($instance) [perturb::sigmas [perturb::device $slice $instance]]
    }
}

# NOMINAL AND DELVTO
# One run: each instance's delvto source follows a control source that is at one sigma only in
# the conversions of its own search.
set controls [lmap instance $instances {set instance vdelvto_$instance}]
set session [open_run delvto [cells delvto [perturb::switchable $slice $instances] \
    [list ".global [join [lmap instance $instances {set instance delvto_$instance}]]"]] \
    [lmap instance $instances {set instance "vdelvto_$instance delvto_$instance 0 pwl(0 0 1 0)"}]]
bench::stream_open $session $slices $therm {} $controls
set zeros [lrepeat [llength $instances] 0]
set lows [lmap ideal [ideals] {expr {$ideal - 0.06}}]
set highs [lmap ideal [ideals] {expr {$ideal + 0.06}}]
set wide_lows [lmap ideal [ideals] {expr {$ideal - 0.4}}]
set wide_highs [lmap ideal [ideals] {expr {$ideal + 0.4}}]
set jobs [bench::run_jobs [dict create nominal \
    [bench::threshold_job {} $lows $highs $resolution $wide_lows $wide_highs $zeros]] [ideals]]
set nominal [bench::found $jobs nominal $slices]

# The searches around the nominal threshold, within 8 mV first.
proc near {values} {
    global nominal resolution
    set lows [lmap zero $nominal {expr {$zero - 0.008}}]
    set highs [lmap zero $nominal {expr {$zero + 0.008}}]
    set wide_lows [lmap zero $nominal {expr {$zero - 0.3}}]
    set wide_highs [lmap zero $nominal {expr {$zero + 0.3}}]
    bench::threshold_job {} $lows $highs $resolution $wide_lows $wide_highs $values
}

set jobs [dict create]
set i 0
foreach instance $instances {
    dict set jobs $instance [near [lreplace $zeros $i $i [dict get $sigma($instance) delvto]]]
    incr i
}
set jobs [bench::run_jobs $jobs [ideals]]
foreach instance $instances {
    set shift($instance,delvto) [lmap value [bench::found $jobs $instance $slices] zero $nominal {expr {$value - $zero}}]
}
spice::close_session $session

# LENGTH AND WIDTH
# factuo and the 4 nm width draw both change the width, so one run at the factuo sigma gives both,
# the width draw scaled by its share of the width.
foreach instance $instances {
    foreach draw {factuo dl} {
        set name ${draw}_$instance
        set session [open_run $name [cells $name [perturb::apply $slice $instance $draw]]]
        bench::stream_open $session $slices $therm {}
        set jobs [bench::run_jobs [dict create $name [near {}]] [ideals]]
        set shift($instance,$draw) [lmap value [bench::found $jobs $name $slices] zero $nominal {expr {$value - $zero}}]
        spice::close_session $session
    }
    set width [dict get [perturb::device $slice $instance] w]
    set ratio [expr {[dict get $sigma($instance) dw] / ($width * [dict get $sigma($instance) factuo])}]
    set shift($instance,dw) [lmap value $shift($instance,factuo) {expr {$value * $ratio}}]
}

# RESULTS
# budget.txt: the nominal thresholds, then one line a group, side, instance and draw with the draw's
# sigma and the threshold shift of each slice, in V.
set f [open budget.txt w]
puts $f "nominal $nominal"
set totals [lrepeat 3 0.0]
foreach group $groups {
    lassign $group name one other
    foreach side {one other} instances_side [list $one $other] {
        foreach instance $instances_side {
            foreach draw {delvto factuo dl dw} {
                puts $f [list shift $name $side $instance $draw [dict get $sigma($instance) $draw] {*}$shift($instance,$draw)]
                set totals [lmap total $totals value $shift($instance,$draw) {expr {$total + $value ** 2}}]
            }
        }
    }
}
close $f
foreach k $slices total $totals {
    measure::figure sigma_slice${k}_mv [expr {1e3 * sqrt($total)}]
}
