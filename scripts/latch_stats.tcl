#!/usr/bin/env tclsh
# Prints the spread of the latch bench over its mismatch samples: usage tclsh scripts/latch_stats.tcl RUNS
# RUNS is the folder that holds latch/CORNER_sample_N/run.log.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

set names {offset_mv tau_ps}

# The value of each name printed in a run log; a missing or garbled one fails.
proc latch_figures {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "latch_stats: no $name in the log"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "latch_stats: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Mean, sigma, least and greatest of each name over the samples of one corner.
proc latch_spread {samples names} {
    set result {}
    foreach name $names {
        set values [lmap sample $samples {dict get $sample $name}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        dict set result $name [list $mean [measure::sigma $values] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $result
}

if {[info script] ne $::argv0} {
    return
}

set runs [lindex $argv 0]
set status 0
set corners [lsort -unique [lmap path [glob -nocomplain -directory [file join $runs latch] -type d *_sample_*] {
    regsub {_sample_\d+$} [file tail $path] {}
}]]
if {![llength $corners]} {
    puts stderr "latch_stats: no sample runs under $runs/latch"
    exit 1
}
foreach corner $corners {
    set samples {}
    foreach path [lsort -dictionary [glob -directory [file join $runs latch] -type d ${corner}_sample_*]] {
        set log [file join $path run.log]
        if {[catch {
            set f [open $log r]
            set text [read $f]
            close $f
            lappend samples [latch_figures $text $names]
        } message]} {
            puts "latch $corner [file tail $path]: $message"
            set status 1
        }
    }
    if {[llength $samples] < 2} {
        puts "latch $corner: fewer than two samples with figures"
        set status 1
        continue
    }
    dict for {name values} [latch_spread $samples $names] {
        lassign $values mean sigma least greatest
        puts [format "latch %s, %d samples: %s mean %.2f, sigma %.2f, from %.2f to %.2f" \
            $corner [llength $samples] $name $mean $sigma $least $greatest]
    }
}
exit $status
