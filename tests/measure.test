package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases measure]

# SYNTHETIC CONVERSIONS
# A readout that follows the ideal code of each sample, changing at edge + ready after the edge that
# starts the comparison, on a 10 ps grid over count conversions.
proc synthetic {values {ready 0.8e-9} {flip {}}} {
    set period 1.25e-9
    set first 1e-9
    set thresholds [measure::thresholds]
    set count [llength $values]
    set times {}
    set columns [dict create p {} n {}]
    for {set k 1} {$k <= 7} {incr k} {
        dict set columns therm$k {}
    }
    set end [expr {$first + ($count + 1) * $period}]
    for {set i 0} {$i * 10e-12 <= $end} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        set n [expr {int(floor(($t - $first + 0.5 * $period) / $period))}]
        set n [expr {max(0, min($n, $count - 1))}]
        set vid [lindex $values $n]
        dict lappend columns p [expr {0.7 + $vid / 2}]
        dict lappend columns n [expr {0.7 - $vid / 2}]
        set shown [expr {int(floor(($t - $first - $ready) / $period))}]
        for {set k 1} {$k <= 7} {incr k} {
            set level 0.0
            if {$shown >= 0 && $shown < $count} {
                set bit [expr {[lindex $values $shown] > [lindex $thresholds [expr {$k - 1}]]}]
                if {[list $shown $k] in $flip} {
                    set bit [expr {!$bit}]
                }
                set level [expr {$bit ? 1.2 : 0.0}]
            }
            dict lappend columns therm$k $level
        }
    }
    set table [dict create names [list time p n therm1 therm2 therm3 therm4 therm5 therm6 therm7]]
    dict set table column time $times
    dict for {name values} $columns {
        dict set table column $name $values
    }
    return $table
}

proc count_errors {table count args} {
    set options [dict merge [list -vid {p n} -therm {therm1 therm2 therm3 therm4 therm5 therm6 therm7} \
        -thresholds [measure::thresholds] -guard 0.005 -vdd 1.2] $args]
    return [dict get [measure::conversion_errors $table 1e-9 $count 1.25e-9 {*}$options] errors]
}

set values {-0.180 -0.090 0.010 0.120 0.190 -0.030 0.070}

# TABLES
test load-good {columns and interpolation} -body {
    set table [measure::load [file join $cases good.txt]]
    list [measure::at $table v(a) 1.5e-9] [measure::at $table v(b) 2.5e-9] [llength [measure::column $table time]]
} -result {1.5 1.025 5}

test load-missing {a missing file fails} -body {
    measure::load [file join $cases absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

test load-garbled {a field that is no number fails} -body {
    measure::load [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test load-short-row {a short row fails} -body {
    measure::load [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*fields*}

test load-no-header {a table without its header fails} -body {
    measure::load [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test load-backwards {time that runs back fails} -body {
    measure::load [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*does not increase*}

test load-empty {an empty file fails} -body {
    measure::load [file join $cases empty.txt]
} -returnCodes error -match glob -result *

test column-missing {an absent vector fails} -body {
    measure::column [measure::load [file join $cases good.txt]] v(c)
} -returnCodes error -match glob -result {*no vector*}

test at-end {the last point of the run} -body {
    measure::at [measure::load [file join $cases good.txt]] v(b) 4e-9
} -result 1.2

test at-outside {a time outside the run fails} -body {
    measure::at [measure::load [file join $cases good.txt]] v(a) 5e-9
} -returnCodes error -match glob -result {*outside*}

# WAVEFORM MEASURES
test average-triangle {the mean of a triangle is half its peak} -body {
    format %.6f [measure::average [measure::load [file join $cases good.txt]] v(a) 0 4e-9]
} -result 1.000000

test average-part {a window inside the run} -body {
    format %.6f [measure::average [measure::load [file join $cases good.txt]] v(a) 1e-9 2e-9]
} -result 1.500000

test deepest-below {depth of b under vdd} -body {
    format %.3f [measure::deepest_below [measure::load [file join $cases good.txt]] v(vdd) v(b) 0 4e-9]
} -result 0.300

test deepest-of-both-orders {the worst of two unequal wells, in either order} -body {
    set table [measure::load [file join $cases good.txt]]
    list [format %.3f [measure::deepest_of $table v(vdd) {v(b) v(a)} 0 4e-9]] \
         [format %.3f [measure::deepest_of $table v(vdd) {v(a) v(b)} 0 4e-9]] \
         [format %.3f [measure::deepest_of $table v(vdd) {v(b)} 0 1e-9]]
} -result {1.200 1.200 0.100}

test deepest-of-none {no vector fails} -body {
    measure::deepest_of [measure::load [file join $cases good.txt]] v(vdd) {} 0 4e-9
} -returnCodes error -match glob -result *

test crossing-rise {a rising crossing} -body {
    format %.3e [measure::crossing [measure::load [file join $cases good.txt]] v(a) 0.5 rise 0]
} -result 5.000e-10

test crossing-fall {a falling crossing is not taken for a rising one} -body {
    format %.3e [measure::crossing [measure::load [file join $cases good.txt]] v(a) 0.5 fall 0]
} -result 3.500e-09

test crossing-never {a level never crossed fails} -body {
    measure::crossing [measure::load [file join $cases good.txt]] v(a) 3.0 rise 0
} -returnCodes error -match glob -result {*does not rise*}

test peak-deviation {peak distance from the mean} -body {
    format %.3f [measure::peak_deviation [measure::load [file join $cases good.txt]] v(a) 0 4e-9]
} -result 1.000

test largest-deviation-both-orders {the larger of two unequal deviations, in either order} -body {
    set table [measure::load [file join $cases good.txt]]
    list [format %.3f [measure::largest_deviation $table {v(a) v(b)} 0 4e-9]] \
         [format %.3f [measure::largest_deviation $table {v(b) v(a)} 0 4e-9]]
} -result {1.000 1.000}

test largest-deviation-none {no vector fails} -body {
    measure::largest_deviation [measure::load [file join $cases good.txt]] {} 0 4e-9
} -returnCodes error -match glob -result *

test valid-after-rise {time to a valid high level} -body {
    format %.3e [measure::valid_after [measure::load [file join $cases good.txt]] v(a) 1 0 1.5e-9 1.2]
} -result 9.600e-10

test valid-after-wrong-sign {a readout of the other sign is never valid: the whole window} -body {
    format %.3e [measure::valid_after [measure::load [file join $cases good.txt]] v(a) -1 0 1.5e-9 1.2]
} -result 3.000e-09

test valid-after-fall {time to a valid low level} -body {
    format %.3e [measure::valid_after [measure::load [file join $cases good.txt]] v(a) -1 2e-9 1.9e-9 1.2 0]
} -result 1.760e-09

test settled-from {the first conversion from which all are right} -body {
    list [measure::settled_from {0 1 0 1 1 1}] [measure::settled_from {1 1 1}] [measure::settled_from {1 1 0}] [measure::settled_from {}]
} -result {3 0 -1 -1}

# CONVERSION
test thresholds-ideal {seven thresholds 50 mV apart} -body {
    lmap value [measure::thresholds 0.2] {format %.3f $value}
} -result {-0.150 -0.100 -0.050 0.000 0.050 0.100 0.150}

test level-bands {levels at 80 and 20 percent of the supply} -body {
    list [measure::level 1.0 1.2] [measure::level 0.9 1.2] [measure::level 0.2 1.2] [measure::level 0.5 1.2]
} -result {1 x 0 x}

test code-guard {a bit inside the guard band is not judged, one outside is} -body {
    set thresholds [measure::thresholds]
    list [measure::code_errors 0.003 {1 1 1 0 0 0 0} $thresholds 0.005] \
         [measure::code_errors 0.007 {1 1 1 0 0 0 0} $thresholds 0.005]
} -result {{} {{4 1 0}}}

test code-width {a readout of the wrong width fails} -body {
    measure::code_errors 0.0 {0 0 0} [measure::thresholds] 0.005
} -returnCodes error -match glob -result *

test conversion-clean {a readout that follows the input has no error} -body {
    count_errors [synthetic $values] 7
} -result 0

test conversion-flip {one wrong bit is one wrong sample} -body {
    count_errors [synthetic $values 0.8e-9 {{3 6}}] 7
} -result 1

test conversion-late {a readout still changing at the setup instant is wrong} -body {
    count_errors [synthetic $values 1.2e-9] 7
} -result 6

test conversion-early {a readout that changes within the hold time is wrong} -body {
    count_errors [synthetic $values 0.0] 7
} -result 7

test conversion-sign {a swapped input sign is caught} -body {
    count_errors [synthetic $values] 7 -vid {n p}
} -result 7

test conversion-options {a missing option fails} -body {
    measure::conversion_errors [synthetic $values] 1e-9 7 1.25e-9 -vid {p n}
} -returnCodes error -match glob -result {*needs*}

# WINDOWS
test windows-good {period and windows} -body {
    set windows [measure::windows [file join $cases good.win]]
    list [dict get $windows period] [dict get $windows window steps]
} -result {1.25e-9 {3.345e-07 128}}

test windows-garbled {an unknown line fails} -body {
    measure::windows [file join $cases garbled.win]
} -returnCodes error -match glob -result {*unknown line*}

test windows-none {a file without windows fails} -body {
    measure::windows [file join $cases no_window.win]
} -returnCodes error -match glob -result *

test figure-format {figures in the form the sign-off reads} -body {
    measure::figure power_mw 2.5
} -output "power_mw = 2.5\n"


# STATISTICS AND TRIM STEPS
test largest-size {the largest size is taken over both signs, in either order} -body {
    list [measure::largest_size {0.001 -0.004 0.002}] [measure::largest_size {0.004 -0.001 -0.002}]
} -result {0.004 0.004}

test largest-size-empty {no values fail} -body {
    measure::largest_size {}
} -returnCodes error -match glob -result {*no values*}

test largest-size-garbled {a value that is no number fails} -body {
    measure::largest_size {0.001 nan}
} -returnCodes error -match glob -result {*not a number*}

test sigma-known {sample sigma of 1, 2, 3 and 4 is 1.291} -body {
    format %.4f [measure::sigma {1 2 3 4}]
} -result 1.2910

test sigma-scale {twice the spread gives twice the sigma, whatever the order} -body {
    list [format %.4f [measure::sigma {2 8 4 6}]] [format %.4f [measure::sigma {8 6 4 2}]]
} -result {2.5820 2.5820}

test sigma-one {one value has no sigma} -body {
    measure::sigma {0.003}
} -returnCodes error -match glob -result {*two values*}

test sigma-garbled {a garbled value fails} -body {
    measure::sigma {0.001 x}
} -returnCodes error -match glob -result {*not a number*}

test bank-steps-known {steps from known thresholds, each in its bank's direction} -body {
    lmap value [measure::bank_steps 0.010 0.0112 0.0180 0.0195 0.0087 0.0021 0.0005] {format %.4f $value}
} -result {0.0012 0.0015 0.0013 0.0016}

test bank-steps-wrong-way {a code that moves the threshold the wrong way gives a negative step} -body {
    lmap value [measure::bank_steps 0.010 0.0092 0.0180 0.0195 0.0087 0.0021 0.0005] {format %.4f $value}
} -result {-0.0008 0.0015 0.0013 0.0016}

test bank-steps-missing {a missing threshold fails} -body {
    measure::bank_steps 0.010 0.0112 0.0180 0.0195 0.0087 0.0021 {}
} -returnCodes error -match glob -result {*not a number*}

test search-step-bank-a {bank A moves the threshold up: the step is the next threshold less the final one} -body {
    format %.4f [measure::search_step A 0.0021 0.0046]
} -result 0.0025

test search-step-bank-b {bank B moves the threshold down: the step is the final threshold less the next one} -body {
    format %.4f [measure::search_step B 0.0021 -0.0008]
} -result 0.0029

test search-step-swapped {thresholds in the order the other bank expects give a negative step} -body {
    list [format %.4f [measure::search_step A 0.0046 0.0021]] [format %.4f [measure::search_step B -0.0008 0.0021]]
} -result {-0.0025 -0.0029}

test search-step-missing {a missing threshold fails} -body {
    measure::search_step A 0.0021 {}
} -returnCodes error -match glob -result {*not a number*}

test search-step-garbled {a garbled threshold or bank fails} -body {
    list [catch {measure::search_step A 0.0021 x} one] [catch {measure::search_step C 0.0021 0.0046} two] $two
} -match glob -result {1 1 *neither A nor B*}

cleanupTests
