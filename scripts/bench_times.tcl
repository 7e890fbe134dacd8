#!/usr/bin/env tclsh
# Prints the wall time of each bench run of the last sign-off run: usage tclsh scripts/bench_times.tcl [NAME]
# A run's time is taken from its first file to its last, in build/signoff/NAME/spec/BENCH/RUN.

set name [expr {$argc ? [lindex $argv 0] : "mazrik"}]
set spec [file join build signoff $name spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: no runs in $spec"
    exit 1
}

set rows {}
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set times [lmap path [glob -nocomplain -type f -directory $run *] {file mtime $path}]
        if {![llength $times]} {
            continue
        }
        set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        lappend rows [list [file tail $bench] [file tail $run] $seconds]
    }
}
if {![llength $rows]} {
    puts stderr "bench_times: no bench runs found in $spec"
    exit 1
}

puts [format "%-8s %-18s %8s" bench run seconds]
set total 0
foreach row $rows {
    lassign $row bench run seconds
    puts [format "%-8s %-18s %8d" $bench $run $seconds]
    incr total $seconds
}
puts [format "%-8s %-18s %8d" all "" $total]
