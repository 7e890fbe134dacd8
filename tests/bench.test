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

test check-alter-refused {an alter that ngspice refuses for its length fails the run} -body {
    spice::check {{alter: too many args.}} deck
} -returnCodes error -match glob -result {*too many args*}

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
} -result 1.065e-08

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


# STREAM
# STREAM PLAN
test stream-plan {two rounds follow each other; a round planned after a stop leaves out the committed slot} -body {
    set bench::warmup 1
    set bench::lead 0.25e-9
    bench::stream_open nosession {""} {therm4} {}
    set first [bench::stream_plan {{{0.001}} {{0.002}}}]
    set second [bench::stream_plan {{{0.003}}}]
    dict set bench::stream now [bench::capture 2]
    set third [bench::stream_plan {{{0.004}}}]
    set bench::warmup 6
    set bench::lead 0.625e-9
    list $first $second $third
} -result {{1 2} 3 5}

test stream-plan-codes {a segment with other trim codes gets a conversion of its own setting ahead} -body {
    set bench::warmup 1
    bench::stream_open nosession {""} {therm4} {4}
    set slots [bench::stream_plan {{{0.001} {{1 0}}} {{0.002} {{1 0}}} {{0.003} {{0 1}}}}]
    set bench::warmup 6
    list $slots [dict get $bench::stream schedule]
} -result {{1 2 4} {0 {{0.001} {{1 0}}} 1 {{0.001} {{1 0}}} 2 {{0.002} {{1 0}}} 3 {{0.003} {{0 1}}} 4 {{0.003} {{0 1}}}}}

test stream-plan-no-settle {without settling a change of trim codes takes no extra conversion} -body {
    set bench::warmup 1
    set bench::settle 0
    bench::stream_open nosession {""} {therm4} {4}
    set slots [bench::stream_plan {{{0.001} {{1 0}}} {{0.002} {{0 1}}} {{0.003} {{0 1}}}}]
    set bench::warmup 6
    set bench::settle 1
    set slots
} -result {1 2 3}

test stream-plan-two-settle {two settling conversions repeat the new setting twice} -body {
    set bench::warmup 1
    set bench::settle 2
    bench::stream_open nosession {""} {therm4} {4}
    set slots [bench::stream_plan {{{0.001} {{1 0}}} {{0.002} {{0 1}}}}]
    set bench::warmup 6
    set bench::settle 1
    list $slots [dict get $bench::stream schedule]
} -result {{1 4} {0 {{0.001} {{1 0}}} 1 {{0.001} {{1 0}}} 2 {{0.002} {{0 1}}} 3 {{0.002} {{0 1}}} 4 {{0.002} {{0 1}}}}}

test stream-points {the held level stands until the falling edge ahead of the next conversion} -body {
    lmap value [bench::stream_points 5.55e-9 0.1 5 {-0.1 0.2}] {format %.4g $value}
} -result {5.55e-09 0.1 7.605e-09 0.1 7.645e-09 -0.1 8.855e-09 -0.1 8.895e-09 0.2}


# JOBS
# A fake stream: each slice's threshold is its offset moved by 1 mV a code of bank A (up) or B (down),
# and an extra source adds its value to every threshold.
proc fake_round {offsets segments} {
    lmap segment $segments {
        lassign $segment points codes extras
        set bits {}
        foreach point $points offset $offsets code $codes {
            set threshold [expr {$offset + 1e-3 * ([lindex $code 0] - [lindex $code 1])}]
            foreach extra $extras {
                set threshold [expr {$threshold + $extra}]
            }
            lappend bits [expr {$point > $threshold ? 1 : 0}]
        }
        set bits
    }
}

# Replaces the stream by the fake for one body; the slots planned are kept in fake_slots.
proc with_fake {offsets body} {
    global fake_offsets fake_slots fake_next
    set fake_offsets $offsets
    array unset fake_slots
    set fake_next 0
    rename bench::stream_plan saved_plan
    rename bench::stream_read saved_read
    proc bench::stream_plan {segments} {
        global fake_slots fake_next
        lmap segment $segments {
            set fake_slots($fake_next) $segment
            incr fake_next
            expr {$fake_next - 1}
        }
    }
    proc bench::stream_read {slots} {
        global fake_slots fake_offsets
        fake_round $fake_offsets [lmap slot $slots {set fake_slots($slot)}]
    }
    set code [catch {uplevel 1 $body} result]
    rename bench::stream_plan {}
    rename bench::stream_read {}
    rename saved_plan bench::stream_plan
    rename saved_read bench::stream_read
    return -code $code $result
}

test run-jobs-known {thresholds at two settings and the trim search share the rounds} -body {
    set jobs [dict create \
        zero [bench::threshold_job {{0 0} {0 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.1 -0.1} {0.1 0.1}] \
        raised [bench::threshold_job {{4 0} {4 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.1 -0.1} {0.1 0.1}] \
        trim [bench::trim_job 5 2]]
    set jobs [with_fake {0.0043 -0.0062} {bench::run_jobs $jobs {0.0 0.0}}]
    list [lmap value [search::result [dict get $jobs zero state]] {format %.4f $value}] \
        [lmap value [search::result [dict get $jobs raised state]] {format %.4f $value}] \
        [search::trim_result [dict get $jobs trim state]]
} -result {{0.0043 -0.0062} {0.0083 -0.0022} {{B 4} {A 6}}}

test run-jobs-extras {an extra source value reaches the decisions} -body {
    set jobs [dict create shifted \
        [bench::threshold_job {{0 0} {0 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.1 -0.1} {0.1 0.1} {0.0031}]]
    set jobs [with_fake {0.0 0.0} {bench::run_jobs $jobs {0.0 0.0}}]
    lmap value [search::result [dict get $jobs shifted state]] {format %.4f $value}
} -result {0.0031 0.0031}

test stream-points-lead {a shorter lead moves every change toward its rising edge} -body {
    set bench::lead 0.25e-9
    set points [bench::stream_points 0.0 0.1 1 {-0.1}]
    set bench::lead 0.625e-9
    lmap value $points {format %.4g $value}
} -result {0 0.1 2.98e-09 0.1 3.02e-09 -0.1}


test found-outside {a threshold beyond the wide range fails and names its slice} -body {
    set jobs [dict create zero [bench::threshold_job {{0 0} {0 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.5 -0.5} {0.5 0.5}]]
    set jobs [with_fake {0.0 -0.7} {bench::run_jobs $jobs {0.0 0.0}}]
    bench::found $jobs zero {1 4}
} -returnCodes error -match glob -result {slice 4, zero: search: threshold 1 outside*}

test found-beyond-bound {a threshold beyond the wide range on the side of the move is its edge, flagged; the other is 31 codes of 1 mV up} -body {
    set jobs [dict create up [bench::threshold_job {{31 0} {31 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.5 -0.5} {0.5 0.5}]]
    set jobs [with_fake {0.0123 0.7} {bench::run_jobs $jobs {0.0 0.0}}]
    lassign [bench::found_beyond $jobs up {1 4} 1] values flags
    list [lmap value $values {format %.4f $value}] $flags
} -result {{0.0433 0.5000} {0 1}}

test found-beyond-down {the same below, for a move down, in the other slice order} -body {
    set jobs [dict create down [bench::threshold_job {{0 31} {0 31}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.5 -0.5} {0.5 0.5}]]
    set jobs [with_fake {-0.7 -0.0211} {bench::run_jobs $jobs {0.0 0.0}}]
    lassign [bench::found_beyond $jobs down {1 4} -1] values flags
    list [lmap value $values {format %.4f $value}] $flags
} -result {{-0.5000 -0.0521} {1 0}}

test found-beyond-wrong-side {a threshold beyond the other side fails and names its slice} -body {
    set jobs [dict create up [bench::threshold_job {{31 0} {31 0}} {-0.01 -0.01} {0.01 0.01} 1e-4 {-0.5 -0.5} {0.5 0.5}]]
    set jobs [with_fake {0.0 -0.7} {bench::run_jobs $jobs {0.0 0.0}}]
    bench::found_beyond $jobs up {1 4} 1
} -returnCodes error -match glob -result {slice 4, up: search: threshold 1 outside*}

cleanupTests
