# Usage: tclsh scripts/drop_shorted.tcl IN OUT
# Drops every extracted device whose terminals all sit on one net (the dummies), as sign-off does.

if {[llength $argv] != 2} {
    puts stderr "usage: drop_shorted.tcl IN OUT"
    exit 2
}
lassign $argv in_path out_path
if {![file readable $in_path]} {
    puts stderr "drop_shorted: cannot read $in_path"
    exit 1
}
set handle [open $in_path]
set lines [split [string map {"\n+" " "} [read $handle]] "\n"]
close $handle

set kept {}
set dropped 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {[xX]*} [lindex $words 0]]} {
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] > 1 && [llength [lsort -unique $nets]] == 1} {
            incr dropped
            continue
        }
    }
    lappend kept $line
}
set handle [open $out_path w]
puts $handle [join $kept "\n"]
close $handle
puts "drop_shorted: $dropped shorted device(s) dropped"
