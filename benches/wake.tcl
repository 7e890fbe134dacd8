# Wake-up bench, whole flash: thresholds of slices 1, 4 and 7 found first; then for each of them and
# each sign, conversions 2 mV on one side, power-down with the input moved 2 mV to the other side,
# release, and the time to the conversion from which every readout stays right.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set therm {therm1 therm2 therm3 therm4 therm5 therm6 therm7}
set period $bench::period
set power_down 40           ;# cycles in power-down
set observed 16             ;# conversions after release
cd [spice::environment SIGNOFF_DIR]
set session [spice::open_session wake "Mazrik wake-up, whole flash" [join [list \
    ".include \"[file join $bench::root benches lib flash.inc]\"" \
    "vstim_p inp_cm inp_src pwl(0 0 1 0)" \
    "vstim_n inn_cm inn_src pwl(0 0 1 0)" \
    "vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)" \
    "vpd pd 0 pwl(0 0 1 0)"] \n]]

# THRESHOLDS
# One conversion of each slice a transient, in three segments of the one input.
set decide {apply {{inputs} {
    global session slices
    set segments [lmap input $inputs {list [list $input] {}}]
    set levels [bench::convert $session $segments {""} [lmap k $slices {set k therm$k}]]
    list [lindex $levels 0 0] [lindex $levels 1 1] [lindex $levels 2 2]
}}}
set lows [lmap k $slices {expr {[bench::ideal $k] - 0.06}}]
set highs [lmap k $slices {expr {[bench::ideal $k] + 0.06}}]
set thresholds [search::bisect $lows $highs 1e-4 $decide]

# WAKE SEQUENCE
set vdd [bench::vdd]
set values {}
set pd {0 0}
set cases {}
set n 0
foreach k $slices threshold $thresholds {
    foreach sign {1 -1} {
        set before [expr {$threshold - $sign * 2e-3}]
        set after [expr {$threshold + $sign * 2e-3}]
        set values [concat $values [lrepeat 3 $before] [lrepeat [expr {$power_down / 2}] $before] \
            [lrepeat [expr {$power_down / 2 + $observed + 2}] $after]]
        set enter [expr {[stimulus::rising $period [expr {$n + 3}]] + 0.3e-9}]
        set release [expr {[stimulus::rising $period [expr {$n + 3 + $power_down}]] + 0.3e-9}]
        lappend pd $enter 0 [expr {$enter + 40e-12}] $vdd $release $vdd [expr {$release + 40e-12}] 0
        lappend cases [list $k $sign $threshold $release [expr {$n + 4 + $power_down}] $after]
        incr n [expr {3 + $power_down + $observed + 2}]
    }
}
spice::close_session $session

# The sequence is too long for an alter command, so it runs as a deck of its own.
set points [stimulus::steps $period 0 $values]
set saved [join [concat v(inp_src) v(inn_src) [lmap name $therm {set name v($name)}]]]
spice::batch wake_sequence "Mazrik wake-up sequence, whole flash" [join [list \
    ".include \"[file join $bench::root benches lib flash.inc]\"" \
    [stimulus::pwl vstim_p inp_cm inp_src [stimulus::side $points -1]] \
    [stimulus::pwl vstim_n inn_cm inn_src [stimulus::side $points 1]] \
    [stimulus::pwl vpd pd 0 $pd] \
    "vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 585p 1.25n)" \
    ".control" \
    "save $saved" \
    [format "tran 20p %.6gn" [expr {1e9 * [stimulus::rising $period $n]}]] \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata wake.txt $saved" \
    ".endc"] \n]
set table [measure::load wake.txt]

# FIGURES
set worst 0.0
set ideal [measure::thresholds [expr {[spice::environment SIGNOFF_VREFP] - [spice::environment SIGNOFF_VREFN]}]]
foreach case $cases {
    lassign $case k sign threshold release first after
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
measure::figure first_ns [expr {1e9 * $worst}]
