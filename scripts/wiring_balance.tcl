# Usage: tclsh scripts/wiring_balance.tcl EXTRACTED
# Sums the extracted wiring capacitance of each net of a matched pair and fails a pair that differs by
# more than its limit, in percent of the pair's mean.

# PAIRS
# A few fF of imbalance on the wells or the latch outputs decides the latch one way. On the
# preamplifier outputs the common-mode steps at the equaliser release and at evaluation turn into a
# differential step through unequal wiring. 12.7 fF on on alone moved the threshold by about 9 mV
# (scratch transient, typical), so 1 % of their 54 fF (about 0.4 mV) is allowed. The input and
# reference lines are driven and also carry the gates of the pair halves, so they are allowed 3 %.
set pairs {
    wa   wb   2.0
    outp outn 2.0
    op   on   1.0
    vip  vin  3.0
    refp refn 3.0
}

if {[llength $argv] != 1} {
    puts stderr "usage: wiring_balance.tcl EXTRACTED"
    exit 2
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "wiring_balance: cannot read $path"
    exit 1
}
set handle [open $path]
set text [string map {"\n+" " "} [read $handle]]
close $handle

array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18 m 1e-3}

proc farads {word} {
    global scale
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnuam])f?$} $word -> number unit]
            && [string is double -strict $number]} {
        return [expr {$number * $scale([string tolower $unit])}]
    }
    return ""
}

# SUM
array set total {}
set count 0
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase {c*} [lindex $words 0]]} continue
    if {[llength $words] < 4} {
        puts stderr "wiring_balance: unparsed line: $line"
        exit 1
    }
    lassign $words name a b value
    set farad [farads $value]
    if {$farad eq ""} {
        puts stderr "wiring_balance: unparsed value in: $line"
        exit 1
    }
    foreach net [list $a $b] {
        set total($net) [expr {([info exists total($net)] ? $total($net) : 0.0) + $farad}]
    }
    incr count
}
if {$count == 0} {
    puts stderr "wiring_balance: no capacitor in $path"
    exit 1
}

# COMPARE
set failed 0
foreach {first second limit} $pairs {
    foreach net [list $first $second] {
        if {![info exists total($net)]} {
            puts stderr "wiring_balance: no capacitance on $net"
            exit 1
        }
    }
    set a [expr {$total($first) * 1e15}]
    set b [expr {$total($second) * 1e15}]
    set percent [expr {100.0 * abs($a - $b) / (0.5 * ($a + $b))}]
    set verdict [expr {$percent <= $limit ? "ok" : "FAIL"}]
    if {$percent > $limit} {
        set failed 1
    }
    puts [format "%-5s %7.2f fF  %-5s %7.2f fF  %5.2f %%  %s" $first $a $second $b $percent $verdict]
}
exit $failed
