#!/usr/bin/env tclsh
# Writes doc/offset_budget.rst from the budget runs of make offset-budget: usage tclsh scripts/offset_budget.tcl RUNS [OUT]
# RUNS is the folder that holds budget/CORNER/budget.txt; a corner without its file is listed as not run.

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {typ slow}
set slices {1 4 7}
source [file join [file dirname [file normalize [info script]]] rst.tcl]

# SIGMAS AND UNITS
# MOS draws are delvto (V), factuo (fraction), dl and dw (m); rppd draws are relative changes of
# resistance (rsh, w, l).
proc shown {draw sigma} {
    switch -- $draw {
        delvto {format "%.2f mV" [expr {1e3 * $sigma}]}
        dl - dw {format "%.0f nm" [expr {1e9 * $sigma}]}
        factuo - rsh - w - l {format "%.3f %%" [expr {1e2 * $sigma}]}
        default {error "offset_budget: unknown draw $draw"}
    }
}

proc per_unit {draw sigma shift} {
    switch -- $draw {
        delvto {expr {$shift / $sigma}}
        dl - dw {expr {1e3 * $shift / ($sigma * 1e9)}}
        factuo - rsh - w - l {expr {1e3 * $shift / ($sigma * 1e2)}}
        default {error "offset_budget: unknown draw $draw"}
    }
}

set units {delvto "mV/mV" factuo "mV/%" dl "mV/nm" dw "mV/nm" rsh "mV/%" w "mV/%" l "mV/%"}

proc numbers {values path number} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "offset_budget: $path line $number: $value is not a number"
        }
    }
}

# The nominal thresholds, gains, repeat spread and shift rows of one budget.txt.
proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc load {path} {
    set text [read_text $path]
    set rows {}
    set heads [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set key [lindex $line 0]
        switch -- $key {
            nominal - gain - repeat {
                if {[llength $line] != 4} {
                    error "offset_budget: $path line $number has [llength $line] fields, not 4"
                }
                numbers [lrange $line 1 end] $path $number
                dict set heads $key [lrange $line 1 end]
            }
            shift {
                if {[llength $line] != 9} {
                    error "offset_budget: $path line $number has [llength $line] fields, not 9"
                }
                numbers [lrange $line 5 end] $path $number
                if {[lindex $line 2] ni {one other}} {
                    error "offset_budget: $path line $number: side [lindex $line 2] is neither one nor other"
                }
                shown [lindex $line 4] 1.0
                lappend rows [lrange $line 1 end]
            }
            default {
                error "offset_budget: $path line $number is not understood"
            }
        }
    }
    foreach key {nominal gain repeat} {
        if {![dict exists $heads $key]} {
            error "offset_budget: $path holds no $key line"
        }
    }
    if {![llength $rows]} {
        error "offset_budget: $path holds no shifts"
    }
    return [list $heads $rows]
}

# Sigma of each group on each slice (root sum of squares over instances and draws), in V, and of
# each group and draw, in the order the rows give them.
proc group_sigmas {rows} {
    set groups [dict create]
    set draws [dict create]
    foreach row $rows {
        lassign $row group side instance draw sigma
        set shifts [lrange $row 5 end]
        set sum [expr {[dict exists $groups $group] ? [dict get $groups $group] : {0.0 0.0 0.0}}]
        dict set groups $group [lmap total $sum shift $shifts {expr {$total + $shift ** 2}}]
        set sum [expr {[dict exists $draws $group $draw] ? [dict get $draws $group $draw] : {0.0 0.0 0.0}}]
        dict set draws $group $draw [lmap total $sum shift $shifts {expr {$total + $shift ** 2}}]
    }
    dict for {group sums} $groups {
        dict set groups $group [lmap sum $sums {expr {sqrt($sum)}}]
    }
    dict for {group entries} $draws {
        dict for {draw sums} $entries {
            dict set draws $group $draw [lmap sum $sums {expr {sqrt($sum)}}]
        }
    }
    list $groups $draws
}

# The count groups of the largest sigma on their worst slice, largest first.
proc largest {groups count} {
    set ranked {}
    dict for {group sigmas} $groups {
        lappend ranked [list $group [tcl::mathfunc::max {*}$sigmas]]
    }
    lrange [lmap entry [lsort -real -decreasing -index 1 $ranked] {lindex $entry 0}] 0 [expr {$count - 1}]
}

# The instances of each side of each group, in the order the rows give them.
proc members {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row group side instance
        if {![dict exists $result $group]} {
            dict set result $group [dict create one {} other {}]
        }
        if {$instance ni [dict get $result $group $side]} {
            dict set result $group $side [concat [dict get $result $group $side] [list $instance]]
        }
    }
    return $result
}

proc total {groups} {
    set sums {0.0 0.0 0.0}
    dict for {group sigmas} $groups {
        set sums [lmap sum $sums sigma $sigmas {expr {$sum + $sigma ** 2}}]
    }
    lmap sum $sums {expr {sqrt($sum)}}
}

proc millivolts {values {format %.2f}} {
    lmap value $values {format $format [expr {1e3 * $value}]}
}

if {[info script] ne $::argv0} {
    return
}

set runs [lindex $argv 0]
set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc offset_budget.rst]}]
if {$runs eq ""} {
    puts stderr "usage: tclsh scripts/offset_budget.tcl RUNS \[OUT\]"
    exit 2
}

set lines {}
lappend lines "Offset budget" "=============" ""
lappend lines ".. Generated by scripts/offset_budget.tcl from the budget runs of make offset-budget (benches/budget.tcl); do not edit." ""
lappend lines \
    "The threshold of a slice moves with the mismatch of every device that handles one side of the" \
    "comparison. We take the kit's four draws on every MOS of each matched group of the slice" \
    "(benches/offset_groups.txt), and the sheet, width and length draws of the rppd resistors, at" \
    "one sigma on one instance at a time. Each draw is switched by a control source in one copy of" \
    "the slice, with the latch flattened into it, so one transient of the three-slice testbench" \
    "(slices 1, 4 and 7, the whole flash around them) takes every draw of a corner. Devices that" \
    "are alike on the same nets, such as the four PMOS of a latch side, are drawn once and the" \
    "result stands for each of them. A group with one side only (the well-stage tail and its" \
    "switch, the local eval gate and the equalisers) holds devices that both sides share." ""
lappend lines \
    "The draws enter as the kit's mismatch models apply them:" "" \
    "- delvto is a source in series with the gate." \
    "- factuo, dl (2 nm) and dw (4 nm) each have a copy of the device that carries the draw, built" \
    "  from the kit's own subcircuit with factuo and the W and L of the PSP instance changed as the" \
    "  kit's mismatch library changes them. The copy is driven at the device's terminal voltages," \
    "  and the difference of the drain currents is added to the device." \
    "- An rppd resistor has its current scaled by the resistance change of its body. The sheet" \
    "  draw is run and the width and length draws are scaled from it by their sigma." ""
lappend lines \
    "The nominal threshold of each slice is found by bisection to 0.1 mV on the latch's own" \
    "decision, the sign of the largest difference of its outputs from 0.5 ns after the clock edge" \
    "to the capture. Each decision of the search follows two conversions 200 mV above its point," \
    "as every probe below does. The readout is not used, because at slow the latch resolves after w" \
    "has closed and the readout keeps reading 1." ""
lappend lines \
    "A shift is read from the latch outputs rather than from a threshold search. Each probe is one" \
    "conversion at the nominal threshold, after two conversions 200 mV above it. The difference of the" \
    "latch outputs is sampled every 5 ps from 0.3 ns after the probe's clock edge until the next" \
    "conversion's input and draws change, 0.25 ns ahead of the next edge. The last instant ahead" \
    "of its largest size at which it is still below 100 mV and linear in the input is taken. Two" \
    "probes 0.5 mV either side of the threshold give the gain there, and the shift is the change" \
    "of the difference over the gain. Probes run 40 at a time, each run ending with one more" \
    "conversion at the last probe's setting." ""
lappend lines \
    "A draw that moved a threshold by more than 1 mV is taken again at a share of one sigma that" \
    "moves it by about 0.5 mV, and scaled back, so the sensitivities are those of small draws. The" \
    "memory of the conversions before is the same in every probe and drops out." ""
# GROUPS
# The instances of each group, from the first corner with results.
foreach corner $corners {
    set path [file join $runs budget $corner budget.txt]
    if {![file readable $path]} {
        continue
    }
    set body {}
    foreach {group sides} [members [lindex [load $path] 1]] {
        lappend body [list $group [join [dict get $sides one] ", "] \
            [expr {[llength [dict get $sides other]] ? [join [dict get $sides other] ", "] : "shared"}]]
    }
    lappend lines "The groups and their instances:" ""
    lappend lines {*}[table {Group "One side" "Other side"} $body]
    break
}

set found 0
set three [dict create]
foreach corner $corners {
    set path [file join $runs budget $corner budget.txt]
    set title "Corner $corner"
    lappend lines $title [string repeat - [string length $title]] ""
    if {![file readable $path]} {
        lappend lines "This corner has no results: the run wrote no $path." ""
        set log [file join [file dirname $path] command.log]
        if {[file readable $log]} {
            set reason [string trim [lindex [split [read_text $log] \n] 0]]
            if {$reason ne ""} {
                lappend lines "Its bench stopped with: ``$reason``." ""
            }
        }
        continue
    }
    incr found
    lassign [load $path] heads rows
    lassign [group_sigmas $rows] groups draws
    set totals [total $groups]
    dict set three $corner [expr {3e3 * [tcl::mathfunc::max {*}$totals]}]
    set top [largest $groups 3]
    lappend lines \
        "The total sigma of the threshold is [join [millivolts $totals] {, }] mV on slices 1, 4 and 7" \
        "(budget, $corner, schematic). Three sigma of the largest is\
[format %.1f [expr {3e3 * [tcl::mathfunc::max {*}$totals]}]] mV. The largest groups are" \
        "[join [lrange $top 0 end-1] {, }] and [lindex $top end]." ""
    lappend lines \
        "The nominal thresholds are [join [millivolts [dict get $heads nominal]] {, }] mV. At the instant taken" \
        "the gain from the input to the latch difference is\
[join [lmap value [dict get $heads gain] {format %.0f [expr {abs($value)}]}] {, }] V/V, and two" \
        "nominal probes of the run differ by\
[join [lmap value [dict get $heads repeat] {format %.2f [expr {1e6 * abs($value)}]}] {, }] uV," \
        "the floor under the smallest shifts." ""

    set body {}
    foreach group [dict keys $groups] {
        lappend body [concat [list $group] [millivolts [dict get $groups $group]]]
    }
    lappend body [concat [list "**total**"] [lmap value [millivolts $totals] {set value "**$value**"}]]
    lappend lines "Input-referred sigma in mV, every draw of every instance of the group:" ""
    lappend lines {*}[table {Group "Slice 1" "Slice 4" "Slice 7"} $body]

    # sensitivities, one row a group and draw
    set body {}
    foreach group [dict keys $groups] {
        foreach draw [dict keys [dict get $draws $group]] {
            set sigmas {}
            set sensitivity {0.0 0.0 0.0}
            set count 0
            foreach row $rows {
                lassign $row name - - kind sigma
                if {$name ne $group || $kind ne $draw} {
                    continue
                }
                lappend sigmas [shown $draw $sigma]
                set sensitivity [lmap total $sensitivity shift [lrange $row 5 end] {
                    expr {$total + abs([per_unit $draw $sigma $shift])}
                }]
                incr count
            }
            lappend body [concat [list $group $draw [join [lsort -unique $sigmas] ", "]] \
                [lmap value $sensitivity {format "%.3g %s" [expr {$value / $count}] [dict get $units $draw]}] \
                [millivolts [dict get $draws $group $draw]]]
        }
    }
    lappend lines "Sensitivity to a unit of each draw, the mean size over the group's instances, and the" \
        "input-referred sigma of the draw over the group, in mV:" ""
    lappend lines {*}[table {Group Draw "Kit sigma" "Sensitivity 1" "Sensitivity 4" "Sensitivity 7" "Sigma 1" "Sigma 4" "Sigma 7"} $body]
}
if {!$found} {
    error "offset_budget: no corner has results under $runs"
}
lappend lines "Trim" "----" ""
lappend lines \
    "On 20 mismatch seeds of the same slice (trim of signoff/mazrik.toml, typical, schematic)" \
    "the trim bench measured a reach of 46.3 to 78.6 mV in" \
    "the smaller direction, a margin of 1.4 to 66.7 mV between the reach on the offset's side" \
    "and the untrimmed offset, untrimmed offsets of up to 59.5 mV on slices 1, 4 and 7, and a" \
    "largest step (codes 0 to 1 and 15 to 16 of each bank) of 2.9 to 6.9 mV. At slow it gave no" \
    "value on 12 seeds and figures that miss on the other 8." ""
set readings {}
foreach corner [dict keys $three] {
    set sigma [expr {[dict get $three $corner] / 3.0}]
    lappend readings [format "%.1f mV of three sigma and %.1f mV of 1.3 times 2.7 sigma at %s" \
        [expr {3.0 * $sigma}] [expr {1.3 * 2.7 * $sigma}] [expr {$corner eq "typ" ? "typical" : $corner}]]
}
lappend lines \
    "The largest total above gives [join $readings { and }];" \
    "1.3 times 2.7 sigma is the reach that the plan asks of the trim, and the specification's" \
    "reach is at least 30 mV either way. The measured step stands against the specification's residual offset of" \
    "3 mV. These comparisons join two runs and are no substitute for the trim bench's own rows." ""
set f [open $out w]
puts $f [join $lines \n]
close $f
puts "offset_budget: wrote $out"
