# Peak kickback at the ladder taps, from the table the kick deck wrote into SIGNOFF_DIR.

source [file join [file dirname [info script]] .. lib measure.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "kick: SIGNOFF_DIR is not set"
}
set table [measure::load [file join $::env(SIGNOFF_DIR) kick.txt]]
set windows [measure::windows tests/cases/stimuli/kick.win]
lassign [dict get $windows window kick] first count
set last [expr {$first + $count * [dict get $windows period]}]

set taps {}
for {set j 1} {$j <= 7} {incr j} {
    lappend taps v(xflash.t$j)
}
measure::figure tap_mv [expr {1e3 * [measure::largest_deviation $table $taps $first $last]}]
