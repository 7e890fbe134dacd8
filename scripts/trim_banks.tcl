# Types out the trim bank devices of netlist/mazrik_slice.spice. With a file name it replaces the
# devices from XA0C1 to XB4S in that file, otherwise it prints them.

set sides {2 2.83 4 5.66 7.8}
set switches {0.15 0.3 0.6 1.2 2.4}
set series 9

proc bank {prefix control well} {
    global sides switches series
    set lines {}
    foreach side $sides width $switches bit {0 1 2 3 4} {
        set upper $well
        set name [string toupper $prefix]$bit
        for {set c 1} {$c <= $series} {incr c} {
            set lower [expr {$c < $series ? "$prefix${bit}n$c" : "$prefix$bit"}]
            lappend lines "X${name}C$c $upper $lower cap_cmim w=${side}u l=${side}u"
            set upper $lower
        }
        set fingers [expr {$width > 2 ? " ng=2" : ""}]
        lappend lines "X${name}S $prefix$bit $control$bit vss vss sg13_lv_nmos w=${width}u l=0.13u$fingers"
    }
    return $lines
}

set devices [concat [bank a ta wb] [list ""] [bank b tb wa]]

if {![llength $argv]} {
    puts [join $devices \n]
    exit 0
}
set path [lindex $argv 0]
set channel [open $path]
set lines [split [read -nonewline $channel] \n]
close $channel
set first [lsearch -glob $lines {XA0C1 *}]
set last [lsearch -glob $lines {XB4S *}]
if {$first < 0 || $last < $first} {
    puts stderr "trim_banks: no bank devices from XA0C1 to XB4S in $path"
    exit 1
}
set channel [open $path w]
puts $channel [join [concat [lrange $lines 0 [expr {$first - 1}]] $devices [lrange $lines [expr {$last + 1}] end]] \n]
close $channel
