package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
set cases [file join $root tests cases measure]

# NGSPICE OUTPUT
test parse-value {a measure's value among other lines} -body {
    spice::parse_value {{ngspice 12 -> meas tran read find v(therm1) at=5n} {read                =  1.201050e+00}} read
} -result 1.201050e+00

test parse-value-vector {a printed vector with brackets} -body {
    spice::parse_value {{v(b)[200] = 5.798114e-01}} {v(b)[200]}
} -result 5.798114e-01

test parse-value-other-name {a value under another name is not taken} -body {
    spice::parse_value {{reading = 1.0}} read
} -returnCodes error -match glob -result {*no value*}

test parse-value-garbled {a value that is no number fails} -body {
    spice::parse_value {{read = nan}} read
} -returnCodes error -match glob -result {*not a number*}

test check-line {an error line of ngspice fails the run} -body {
    spice::check {{Error: unknown subckt: x1}} deck
} -returnCodes error -match glob -result {*unknown subckt*}

test check-prompt {the echo of a command is not an error} -body {
    spice::check {{ngspice 3 -> echo error: none}} deck
} -result {}

# STIMULUS
test steps-edges {each value holds from the falling edge ahead of its conversion} -body {
    lmap value [stimulus::steps 1.25e-9 0 {0.1 -0.1}] {format %.4g $value}
} -result {0 0.1 1.355e-09 0.1 1.395e-09 0.1 2.605e-09 0.1 2.645e-09 -0.1}

test side-sign {the positive side carries half of vid with the given sign} -body {
    stimulus::side {0 0.1 1e-9 -0.2} -1
} -result {0 -0.05 1e-9 0.1}

test capture-instant {capture is the next rising edge less 0.1 ns, after the warm-up} -body {
    format %.4g [bench::capture 0]
} -result 5.65e-09

# INPUT CHECK
test check-input-good {an input read back as asked} -body {
    bench::check_input [measure::load [file join $cases good.txt]] {v(vdd) v(b)} 2e-9 0.3
} -result {}

test check-input-wrong {an input that differs by a factor of 2 fails} -body {
    bench::check_input [measure::load [file join $cases good.txt]] {v(vdd) v(b)} 2e-9 0.6
} -returnCodes error -match glob -result {*not*}

test check-input-sign {an input of the wrong sign fails} -body {
    bench::check_input [measure::load [file join $cases good.txt]] {v(b) v(vdd)} 2e-9 0.3
} -returnCodes error -match glob -result {*not*}

cleanupTests
