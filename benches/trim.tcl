# Trim bench on slices 1, 4 and 7 (benches/lib/three.inc: the clock generator, ladder, bias and droop
# blocks, each slice behind its own input switch, on the top level's wire estimate): untrimmed
# threshold, reach and steps of each bank, trim search, residual. One conversion a decision, all in
# one transient; thresholds to 0.1 mV, reaches to 0.5 mV.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set slices {1 4 7}
set therm [lmap k $slices {set k therm$k}]
set fine 1e-4
set coarse 5e-4
set full 31

# Settings of different jobs alternate from one conversion to the next. Inputs change 0.25 ns ahead
# of the rising edge, after the well stage of the conversion before has stopped, so that no
# conversion sees the next one's input. Every change of setting is held for one conversion more
# before a decision is read: without it the untrimmed threshold moved by 1.3 mV and the trimmed one
# by 8 mV (trim, typical, no mismatch), because a decision still depended on the conversion before.
set bench::settle 1
set bench::lead 0.25e-9
set bench::step 5e-12
cd [spice::environment SIGNOFF_DIR]
set saved [concat $therm [lmap k $slices {set k inp${k}_src}] [lmap k $slices {set k inn${k}_src}]]
set session [spice::open_session trim "Mazrik trim search on slices 1, 4 and 7" [join [list \
    ".include \"[file join $bench::root benches lib three.inc]\"" \
    ".save [join [lmap node $saved {set node v($node)}]]"] \n]]
bench::stream_open $session $slices $therm $slices

proc ideals {} {
    global slices
    lmap k $slices {bench::ideal $k}
}

proc offsets {values} {
    lmap value $values ideal [ideals] {expr {$value + $ideal}}
}

# A threshold job at one setting a slice. Its fallback bracket grows toward 0.5 V either side of
# the ideal threshold.
proc job {codes lows highs resolution} {
    set wide_lows [lmap low $lows ideal [ideals] {expr {min($low, $ideal - 0.5)}}]
    set wide_highs [lmap high $highs ideal [ideals] {expr {max($high, $ideal + 0.5)}}]
    bench::threshold_job $codes $lows $highs $resolution $wide_lows $wide_highs
}

# UNTRIMMED AND TRIM SEARCH
# The untrimmed threshold is looked for within 16 mV of its ideal value.
set jobs [dict create \
    untrimmed [job [lrepeat 3 {0 0}] [offsets {-0.016 -0.016 -0.016}] [offsets {0.016 0.016 0.016}] $fine] \
    trim [bench::trim_job 5 3]]
set jobs [bench::run_jobs $jobs [ideals]]
set untrimmed [bench::found $jobs untrimmed $slices]
set trims [search::trim_result [dict get $jobs trim state]]

# FULL CODES AND RESIDUAL
# Each full code is looked for from 10 mV short of the untrimmed threshold to 120 mV beyond, and the
# trimmed threshold within 4 mV of its target.
set jobs [dict create]
foreach bank {A B} sign {1 -1} {
    dict set jobs ${bank}31 [job [lrepeat 3 [bench::codes $bank $full]] {*}[search::beyond $untrimmed $sign {-0.01 -0.01 -0.01} {0.12 0.12 0.12}] $coarse]
}
dict set jobs trimmed [job [lmap setting $trims {bench::codes {*}$setting}] \
    [offsets {-0.004 -0.004 -0.004}] [offsets {0.004 0.004 0.004}] $fine]
# The step that the search can leave: the code after the one it ended on, in the same bank, puts the
# threshold on the far side of the target, so the target lies within that step. It is looked for
# from 2 mV short of the target to 8 mV beyond. A slice that ended on the full code has no next
# code, and its job repeats the full code.
set nexts [lmap setting $trims {
    lassign $setting bank code
    bench::codes $bank [expr {min($code + 1, $full)}]
}]
set near [lmap setting $trims {expr {[lindex $setting 0] eq "A" ? -0.002 : -0.008}}]
set far [lmap setting $trims {expr {[lindex $setting 0] eq "A" ? 0.008 : 0.002}}]
dict set jobs next [job $nexts [offsets $near] [offsets $far] $fine]
set jobs [bench::run_jobs $jobs [ideals]]
# A full code that moves a threshold beyond the wide range (0.5 V from the ideal) gives the range's
# edge, a reach of at least that far.
lassign [bench::found_beyond $jobs A31 $slices 1] raised raised_bound
lassign [bench::found_beyond $jobs B31 $slices -1] lowered lowered_bound
set residuals [bench::found $jobs trimmed $slices]
set next_thresholds [bench::found $jobs next $slices]

# STEP WINDOWS
# The windows scale with the bank's mean step over its full code (unit), so that a small step takes
# few decisions; a step beyond its window is still found by the fallback. Code 1 is looked for from
# one unit short of the untrimmed threshold to three beyond, code 15 between 0.3 and 0.85 of the
# reach (a binary bank on the wells compresses), code 16 from two units short of code 15 to four
# beyond, each window 0.2 mV wider on both sides.
proc step_window {bank centres ends near far} {
    set units [lmap zero $::untrimmed end $ends {expr {abs($end - $zero) / 31.0}}]
    search::beyond $centres [expr {$bank eq "A" ? 1 : -1}] \
        [lmap unit $units {expr {$near * $unit - 2e-4}}] [lmap unit $units {expr {$far * $unit + 2e-4}}]
}

# CODES 1 AND 15
set jobs [dict create]
foreach bank {A B} ends [list $raised $lowered] {
    dict set jobs ${bank}1 [job [lrepeat 3 [bench::codes $bank 1]] {*}[step_window $bank $untrimmed $ends -1 3] $fine]
    dict set jobs ${bank}15 [job [lrepeat 3 [bench::codes $bank 15]] {*}[step_window $bank $untrimmed $ends 9.3 26.35] $fine]
}
set jobs [bench::run_jobs $jobs [ideals]]
foreach name {A1 B1 A15 B15} {
    set at($name) [bench::found $jobs $name $slices]
}

# CODE 16
set jobs [dict create]
foreach bank {A B} ends [list $raised $lowered] {
    dict set jobs ${bank}16 [job [lrepeat 3 [bench::codes $bank 16]] {*}[step_window $bank $at(${bank}15) $ends -2 4] $fine]
}
set jobs [bench::run_jobs $jobs [ideals]]
set at(A16) [bench::found $jobs A16 $slices]
set at(B16) [bench::found $jobs B16 $slices]
spice::close_session $session

set steps {}
foreach zero $untrimmed a1 $at(A1) a15 $at(A15) a16 $at(A16) b1 $at(B1) b15 $at(B15) b16 $at(B16) {
    lappend steps [measure::bank_steps $zero $a1 $a15 $a16 $b1 $b15 $b16]
}

# FIGURES
set range Inf
set margin Inf
set before {}
set after {}
set range_bound 0
set margin_bound 0
foreach k $slices ideal [ideals] zero $untrimmed up $raised down $lowered final $residuals trim $trims step $steps \
    up_bound $raised_bound down_bound $lowered_bound {
    set offset [expr {$zero - $ideal}]
    set reach_up [expr {$up - $zero}]
    set reach_down [expr {$zero - $down}]
    set reach_side [expr {$offset > 0 ? $reach_down : $reach_up}]
    set side_bound [expr {$offset > 0 ? $down_bound : $up_bound}]
    foreach reach [list $reach_up $reach_down] bound [list $up_bound $down_bound] {
        if {$reach < $range} {
            set range $reach
            set range_bound $bound
        }
    }
    if {$reach_side - abs($offset) < $margin} {
        set margin [expr {$reach_side - abs($offset)}]
        set margin_bound $side_bound
    }
    lappend before $offset
    lappend after [expr {$final - $ideal}]
    puts [format "# slice %d: offset %.2f mV, reach +%.2f%s -%.2f%s mV, steps A %.2f %.2f B %.2f %.2f mV, trim %s, residual %.2f mV" \
        $k [expr {1e3 * $offset}] [expr {1e3 * $reach_up}] [expr {$up_bound ? " (at least)" : ""}] \
        [expr {1e3 * $reach_down}] [expr {$down_bound ? " (at least)" : ""}] \
        {*}[lmap value $step {expr {1e3 * $value}}] $trim [expr {1e3 * ($final - $ideal)}]]
}
if {$range_bound} {
    puts "# range_mv below is a lower bound: the smaller reach has its full code beyond the wide range"
}
if {$margin_bound} {
    puts "# untrimmed_margin_mv below is a lower bound: its reach has its full code beyond the wide range"
}
measure::figure range_mv [expr {1e3 * $range}]
measure::figure untrimmed_margin_mv [expr {1e3 * $margin}]
measure::figure residual_mv [expr {1e3 * [measure::largest_size $after]}]
measure::figure untrimmed_mv [expr {1e3 * [measure::largest_size $before]}]
measure::figure step_mv [expr {1e3 * [measure::largest_size [concat {*}$steps]]}]
set search_steps {}
foreach k $slices trim $trims final $residuals next $next_thresholds {
    lassign $trim bank code
    if {$code == $full} {
        puts "# slice $k: the search ended on the full code, which has no next code to step to"
        continue
    }
    set step [measure::search_step $bank $final $next]
    puts [format "# slice %d: search step %.2f mV, from code %d to %d of bank %s" $k [expr {1e3 * $step}] $code [expr {$code + 1}] $bank]
    lappend search_steps $step
}
if {[llength $search_steps]} {
    measure::figure search_step_mv [expr {1e3 * [tcl::mathfunc::max {*}$search_steps]}]
} else {
    puts "# search_step_mv is not given: every slice ended on the full code"
}
measure::figure offset_before_max_mv [expr {1e3 * [measure::largest_size $before]}]
measure::figure offset_before_sigma_mv [expr {1e3 * [measure::sigma $before]}]
measure::figure offset_after_max_mv [expr {1e3 * [measure::largest_size $after]}]
measure::figure offset_after_sigma_mv [expr {1e3 * [measure::sigma $after]}]
