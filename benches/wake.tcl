# Wake-up bench, whole flash: thresholds of slices 1, 4 and 7 found first; then for each of them and
# each sign, a release from the leakage equilibrium of power-down with the input 2 mV beyond the
# threshold and the readout still holding the code of 2 mV on the other side, and the time to the
# conversion from which every readout stays right.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set therm {therm1 therm2 therm3 therm4 therm5 therm6 therm7}
set period $bench::period
set held 3                  ;# CLK edges in power-down ahead of the release
set observed 16             ;# conversions after release
cd [spice::environment SIGNOFF_DIR]
set session [spice::open_session wake "Mazrik wake-up, whole flash" [join [list \
    ".include \"[file join $bench::root benches lib flash.inc]\"" \
    "vstim_p inp_cm inp_src pwl(0 0 1 0)" \
    "vstim_n inn_cm inn_src pwl(0 0 1 0)" \
    "vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)" \
    "vpd pd 0 pwl(0 0 1 0)"] \n]]

# THRESHOLDS
# All decisions in one transient on the one input. Each round holds slice 1's input for one
# conversion and then decides slices 1, 4 and 7 in turn, so every decision follows the same input
# as when each round was a transient of its own.
bench::stream_open $session {""} [lmap k $slices {set k therm$k}] {""}
set lows [lmap k $slices {expr {[bench::ideal $k] - 0.06}}]
set highs [lmap k $slices {expr {[bench::ideal $k] + 0.06}}]
set state [search::bisector $lows $highs 1e-4]
while {[llength [set points [search::probe $state]]]} {
    set segments [list [list [lrange $points 0 0]]]
    foreach point $points {
        lappend segments [list [list $point]]
    }
    set levels [bench::stream_read [lrange [bench::stream_plan $segments] 1 end]]
    set state [search::feed $state [list [lindex $levels 0 0] [lindex $levels 1 1] [lindex $levels 2 2]]]
}
set thresholds [search::result $state]
spice::close_session $session

# RELEASES FROM EQUILIBRIUM
# Each release is a deck of its own that starts from the operating point in power-down, which is the
# leakage equilibrium that pdn reaches after microseconds. The readout keeps its code through
# power-down, so the operating point is taken with each readout latch (q, qb) held at the code of
# the input before power-down; otherwise a dead bias would read as an instant wake-up.
set vdd [bench::vdd]
set ideal [measure::thresholds [expr {[spice::environment SIGNOFF_VREFP] - [spice::environment SIGNOFF_VREFN]}]]
set release [expr {[stimulus::rising $period [expr {$held - 1}]] + 0.3e-9}]
set first $held
set stop [expr {[stimulus::rising $period [expr {$first + $observed}]] + 0.25e-9}]
set saved [join [concat v(inp_src) v(inn_src) [lmap name $therm {set name v($name)}]]]
set worst 0.0
foreach k $slices threshold $thresholds {
    foreach sign {1 -1} {
        set before [expr {$threshold - $sign * 2e-3}]
        set after [expr {$threshold + $sign * 2e-3}]
        set held_code {}
        set holds {}
        for {set j 1} {$j <= 7} {incr j} {
            set bit [expr {$before > ($j == $k ? $threshold : [lindex $ideal [expr {$j - 1}]]) ? 1 : 0}]
            lappend held_code $bit
            lappend holds [format ".ic v(xflash.xs%d.q)=%g v(xflash.xs%d.qb)=%g" \
                $j [expr {$bit * $vdd}] $j [expr {(1 - $bit) * $vdd}]]
        }
        set deck [format "wake_%d_%s" $k [expr {$sign > 0 ? "rise" : "fall"}]]
        spice::batch $deck "Mazrik wake-up from power-down equilibrium, slice $k" [join [list \
            ".include \"[file join $bench::root benches lib flash.inc]\"" \
            [format "vstim_p inp_cm inp_src %.6f" [expr {-$after / 2.0}]] \
            [format "vstim_n inn_cm inn_src %.6f" [expr {$after / 2.0}]] \
            [format "vpd pd 0 pwl(0 %g %.6gn %g %.6gn 0)" $vdd [expr {1e9 * $release}] $vdd [expr {1e9 * $release + 0.04}]] \
            "vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)" \
            {*}$holds \
            ".control" \
            "save $saved" \
            [format "tran 20p %.6gn" [expr {1e9 * $stop}]] \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "wrdata $deck.txt $saved" \
            ".endc"] \n]
        set table [measure::load $deck.txt]

        # The held code must still stand at the release, or the latch hold did not reach the readout.
        set levels [lmap bit $therm {measure::level [measure::at $table v($bit) $release] $vdd}]
        if {$levels ne $held_code} {
            error "wake: slice $k, sign $sign: readout reads $levels at release, not the held code $held_code"
        }

        set edge [stimulus::rising $period $first]
        bench::check_input $table {v(inp_src) v(inn_src)} [expr {$edge + 0.2e-9}] $after
        set common [list -vid {v(inp_src) v(inn_src)} -vdd $vdd]
        set own [measure::conversion_errors $table $edge $observed $period {*}$common \
            -therm [list v(therm$k)] -thresholds [list $threshold] -guard 0]
        set others_therm {}
        set others_thresholds {}
        for {set j 1} {$j <= 7} {incr j} {
            if {$j != $k} {
                lappend others_therm v(therm$j)
                lappend others_thresholds [lindex $ideal [expr {$j - 1}]]
            }
        }
        set others [measure::conversion_errors $table $edge $observed $period {*}$common \
            -therm $others_therm -thresholds $others_thresholds -guard 0.010]
        set wrong [concat [lmap entry [dict get $own wrong] {lindex $entry 0}] [lmap entry [dict get $others wrong] {lindex $entry 0}]]
        set results {}
        for {set i 0} {$i < $observed} {incr i} {
            lappend results [expr {$i ni $wrong}]
        }
        set settled [measure::settled_from $results]
        if {$settled < 0} {
            set time [expr {$edge + ($observed + 1) * $period - $release}]
            puts [format "# slice %d, sign %+d: still wrong at the last of %d conversions" $k $sign $observed]
        } else {
            set time [expr {$edge + ($settled + 1) * $period - $release}]
            puts [format "# slice %d, sign %+d: threshold %.2f mV, right from conversion %d after release" \
                $k $sign [expr {1e3 * $threshold}] [expr {$settled + 1}]]
        }
        set worst [expr {max($worst, $time)}]
    }
}
measure::figure first_ns [expr {1e9 * $worst}]
