# Recovery bench on slices 1, 4 and 7: each slice's threshold is found first, then a full-scale
# input of the opposite sign is followed by one 1 mV beyond the threshold, for both signs.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set therm [lmap k $slices {set k therm$k}]
cd [spice::environment SIGNOFF_DIR]
# A caller may set fixture (files to include, from the project root) and title before sourcing this.
if {![info exists fixture]} {
    set fixture [list [file join benches lib three.inc]]
    set title "Mazrik recovery on slices 1, 4 and 7"
}
set includes [lmap path $fixture {format ".include \"%s\"" [file join $bench::root $path]}]
set session [spice::open_session recov $title [join $includes "\n"]]

# THRESHOLDS
# One transient for the search. Its stop point is cleared before the recovery sequence, which is a
# transient of its own from the operating point.
bench::stream_open $session $slices $therm [lrepeat 3 ""]
set lows [lmap k $slices {expr {[bench::ideal $k] - 0.06}}]
set highs [lmap k $slices {expr {[bench::ideal $k] + 0.06}}]
set jobs [bench::run_jobs [dict create zero [bench::threshold_job {} $lows $highs 1e-4 {} {}]] {}]
set thresholds [bench::found $jobs zero $slices]
spice::ask $session "delete all"

# RECOVERY SEQUENCE
# Three full-scale conversions, then two at 1 mV beyond the threshold, for each sign in turn.
set full 0.2
set segments {}
set tests {}
foreach sign {1 -1} {
    foreach repeat {1 2 3} {
        lappend segments [list [lrepeat 3 [expr {-$sign * $full}]] {}]
    }
    lappend tests [list [llength $segments] $sign]
    set beyond [list [lmap threshold $thresholds {expr {$threshold + $sign * 1e-3}}] {}]
    lappend segments $beyond $beyond
}
set wells [concat [lmap k $slices {set k v(xs$k.wa)}] [lmap k $slices {set k v(xs$k.wb)}]]
set names [concat [lmap name $therm {set name v($name)}] v(vdda) $wells]
bench::convert $session $segments $slices $therm
spice::ask $session "set wr_singlescale"
spice::ask $session "set wr_vecnames"
spice::ask $session "wrdata recov.txt [join $names]"
spice::close_session $session
set table [measure::load recov.txt]

# FIGURES
set vdd [bench::vdd]
set worst 0.0
foreach test $tests {
    lassign $test n sign
    set start [expr {[bench::capture $n] + 0.1e-9 - $bench::period}]
    foreach k $slices threshold $thresholds {
        set valid [measure::valid_after $table v(therm$k) $sign $start $bench::period $vdd]
        puts [format "# slice %d, sign %+d: threshold %.2f mV, valid after %.3f ns" $k $sign [expr {1e3 * $threshold}] [expr {1e9 * $valid}]]
        set worst [expr {max($worst, $valid)}]
    }
}
set t0 [expr {[bench::capture 0] - $bench::period}]
set t1 [expr {[bench::capture [expr {[llength $segments] - 1}]]}]
measure::figure valid_ns [expr {1e9 * $worst}]
measure::figure well_droop_mv [expr {1e3 * [measure::deepest_of $table v(vdda) $wells $t0 $t1]}]
