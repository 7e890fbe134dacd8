# Runs every *.test file here in its own tclsh and fails when one fails or prints no summary.

set here [file dirname [file normalize [info script]]]
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set code [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        puts "[file tail $path]: no summary, counted as failed"
        incr failed
    } elseif {$failures > 0 || $skipped > 0 || $total == 0} {
        incr failed
    }
}
if {$failed} {
    puts "tests: $failed file(s) failed"
    exit 1
}
puts "tests: all passed"
