# Trim bench on slices 1, 4 and 7 alone (benches/lib/block.inc: ideal phases and taps, the real bias
# and droop blocks), the timing the slice was designed on: untrimmed threshold, reach and steps of
# each bank, trim search, residual. One conversion a decision, all in one transient; thresholds to
# 0.1 mV, reaches to 0.5 mV.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set therm [lmap k $slices {set k therm$k}]
set fine 1e-4
set coarse 5e-4
set full 31
set bench::warmup 1

# Settings of different jobs alternate from one conversion to the next. Inputs change 0.25 ns ahead
# of the rising edge, after the well stage of the conversion before has stopped, so that no
# conversion sees the next one's input. Every change of setting is held for one conversion more
# before a decision is read: without it the untrimmed threshold moved by 1.3 mV and the trimmed one
# by 8 mV (trim, typical, no mismatch), because a decision still depended on the conversion before.
set bench::settle 1
set bench::lead 0.25e-9
cd [spice::environment SIGNOFF_DIR]
set saved [concat $therm [lmap k $slices {set k inp${k}_src}] [lmap k $slices {set k inn${k}_src}]]
set session [spice::open_session trim "Mazrik trim search on slices 1, 4 and 7" [join [list \
    ".include \"[file join $bench::root benches lib block.inc]\"" \
    ".save [join [lmap node $saved {set node v($node)}]]"] \n]]
bench::stream_open $session $slices $therm $slices

proc ideals {} {
    global slices
    lmap k $slices {bench::ideal $k}
}

proc offsets {values} {
    lmap value $values ideal [ideals] {expr {$value + $ideal}}
}

# UNTRIMMED, FULL CODES AND TRIM SEARCH
# The untrimmed threshold is looked for within 16 mV of its ideal value and each full code between
# 5 and 120 mV beyond it; the wide ranges are 0.5 V either way.
set wide_low [offsets [lrepeat 3 -0.5]]
set wide_high [offsets [lrepeat 3 0.5]]
set jobs [dict create \
    untrimmed [bench::threshold_job [lrepeat 3 {0 0}] [offsets {-0.016 -0.016 -0.016}] [offsets {0.016 0.016 0.016}] $fine $wide_low $wide_high] \
    A31 [bench::threshold_job [lrepeat 3 [list $full 0]] [offsets {0.005 0.005 0.005}] [offsets {0.12 0.12 0.12}] $coarse $wide_low $wide_high] \
    B31 [bench::threshold_job [lrepeat 3 [list 0 $full]] [offsets {-0.12 -0.12 -0.12}] [offsets {-0.005 -0.005 -0.005}] $coarse $wide_low $wide_high] \
    trim [bench::trim_job 5 3]]
set jobs [bench::run_jobs $jobs [ideals]]
set untrimmed [bench::found $jobs untrimmed $slices]
set raised [bench::found $jobs A31 $slices]
set lowered [bench::found $jobs B31 $slices]
set trims [search::trim_result [dict get $jobs trim state]]

# STEPS AND RESIDUAL
# Code 1 is looked for within 3.5 mV of the untrimmed threshold, codes 15 and 16 between 0.3 and
# 0.85 of the reach, because a binary bank on the wells compresses, and the trimmed threshold
# within 3 mV of its target.
set jobs [dict create]
foreach bank {A B} sign {1 -1} ends [list $raised $lowered] {
    foreach code {1 15 16} {
        set lows {}
        set highs {}
        set near {}
        set far {}
        foreach zero $untrimmed end $ends {
            if {$code == 1} {
                set span [list -0.5e-3 7.5e-3]
            } else {
                set reach [expr {abs($end - $zero)}]
                set span [list [expr {0.3 * $reach - 1e-3}] [expr {0.85 * $reach + 1e-3}]]
            }
            set edges [lmap shift $span {expr {$zero + $sign * $shift}}]
            lappend lows [tcl::mathfunc::min {*}$edges]
            lappend highs [tcl::mathfunc::max {*}$edges]
            lappend near [expr {min($zero, $end, [tcl::mathfunc::min {*}$edges]) - 0.02}]
            lappend far [expr {max($zero, $end, [tcl::mathfunc::max {*}$edges]) + 0.02}]
        }
        dict set jobs $bank$code [bench::threshold_job [lrepeat 3 [bench::codes $bank $code]] $lows $highs $fine $near $far]
    }
}
dict set jobs trimmed [bench::threshold_job [lmap setting $trims {bench::codes {*}$setting}] \
    [offsets {-0.008 -0.008 -0.008}] [offsets {0.008 0.008 0.008}] $fine $wide_low $wide_high]
set jobs [bench::run_jobs $jobs [ideals]]
set steps {}
foreach name {A1 A15 A16 B1 B15 B16} {
    set at($name) [bench::found $jobs $name $slices]
}
foreach zero $untrimmed a1 $at(A1) a15 $at(A15) a16 $at(A16) b1 $at(B1) b15 $at(B15) b16 $at(B16) {
    lappend steps [measure::bank_steps $zero $a1 $a15 $a16 $b1 $b15 $b16]
}
set residuals [bench::found $jobs trimmed $slices]
spice::close_session $session

# FIGURES
set range Inf
set margin Inf
set before {}
set after {}
foreach k $slices ideal [ideals] zero $untrimmed up $raised down $lowered final $residuals trim $trims step $steps {
    set offset [expr {$zero - $ideal}]
    set reach_up [expr {$up - $zero}]
    set reach_down [expr {$zero - $down}]
    set reach_side [expr {$offset > 0 ? $reach_down : $reach_up}]
    set range [expr {min($range, $reach_up, $reach_down)}]
    set margin [expr {min($margin, $reach_side - abs($offset))}]
    lappend before $offset
    lappend after [expr {$final - $ideal}]
    puts [format "# slice %d: offset %.2f mV, reach +%.2f -%.2f mV, steps A %.2f %.2f B %.2f %.2f mV, trim %s, residual %.2f mV" \
        $k [expr {1e3 * $offset}] [expr {1e3 * $reach_up}] [expr {1e3 * $reach_down}] \
        {*}[lmap value $step {expr {1e3 * $value}}] $trim [expr {1e3 * ($final - $ideal)}]]
}
measure::figure range_mv [expr {1e3 * $range}]
measure::figure untrimmed_margin_mv [expr {1e3 * $margin}]
measure::figure residual_mv [expr {1e3 * [measure::largest_size $after]}]
measure::figure untrimmed_mv [expr {1e3 * [measure::largest_size $before]}]
measure::figure step_mv [expr {1e3 * [measure::largest_size [concat {*}$steps]]}]
measure::figure offset_before_max_mv [expr {1e3 * [measure::largest_size $before]}]
measure::figure offset_before_sigma_mv [expr {1e3 * [measure::sigma $before]}]
measure::figure offset_after_max_mv [expr {1e3 * [measure::largest_size $after]}]
measure::figure offset_after_sigma_mv [expr {1e3 * [measure::sigma $after]}]
