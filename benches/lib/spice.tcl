# ngspice runs of the command benches, in the run folder that the sign-off gives.

namespace eval spice {
    # alter refuses a vector of more than about 1000 words with "too many args" and keeps the old
    # value, so a long stream plan would otherwise run on the stale stimulus.
    variable failure {^\s*(error|fatal)\b|\merror:|timestep too small|simulation\(s\) aborted|no such command|unable to open|undefined parameter|is not a valid|too many args}
    variable count 0
}

proc spice::environment {name} {
    if {![info exists ::env($name)]} {
        error "spice: $name is not set; run this bench through the sign-off command"
    }
    return $::env($name)
}

# A deck of the run: title, corner header, cells (the sign-off's or a copy), then the body.
proc spice::deck {name title body {cells {}}} {
    if {$cells eq ""} {
        set cells [environment SIGNOFF_NETLIST]
    }
    set path [file join [environment SIGNOFF_DIR] $name.sp]
    set f [open $path w]
    puts $f $title
    puts $f ".include \"[environment SIGNOFF_HEADER]\""
    puts $f ".include \"$cells\""
    puts $f $body
    puts $f ".end"
    close $f
    return $path
}

proc spice::check {lines where} {
    variable failure
    foreach line $lines {
        if {[regexp -nocase -- $failure $line] && ![regexp -nocase {^\s*ngspice \d+ ->} $line]} {
            error "spice: $where: $line"
        }
    }
}

# SESSION
# One ngspice process in pipe mode, so that a search keeps the models and the mismatch loaded.
proc spice::open_session {name title body {cells {}}} {
    set path [deck $name $title $body $cells]
    set log [open [file join [environment SIGNOFF_DIR] $name.log] w]
    set channel [open "|ngspice -p [list $path] 2>@1" r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log $log name $name]
    ask $session "echo started"
    return $session
}

# Sends one command and returns what ngspice printed for it; an error line fails the run.
proc spice::ask {session command} {
    variable count
    set channel [dict get $session channel]
    set mark "@@done[incr count]"
    puts $channel $command
    puts $channel "echo $mark"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "spice: ngspice ended during '$command' in [dict get $session name]"
        }
        puts [dict get $session log] $line
        if {[string trim $line] eq $mark} {
            break
        }
        lappend lines $line
    }
    check $lines "[dict get $session name]: $command"
    return $lines
}

# The number that ngspice prints for one expression or measure.
proc spice::value {session command name} {
    return [parse_value [ask $session $command] $name "'$command'"]
}

# The number in a line "name = number" among lines; a missing or garbled value fails.
proc spice::parse_value {lines name {where output}} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $line -> number]} {
            if {[string is double -strict $number] && ![regexp -nocase {nan|inf} $number]} {
                return $number
            }
            error "spice: $name is not a number: $number"
        }
    }
    error "spice: $where printed no value of $name"
}

proc spice::close_session {session} {
    set channel [dict get $session channel]
    puts $channel quit
    catch {close $channel}
    close [dict get $session log]
}

# BATCH
# One deck in batch mode; returns the log's lines.
proc spice::batch {name title body} {
    set path [deck $name $title $body]
    set log [file join [environment SIGNOFF_DIR] $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "spice: ngspice failed on $name: $message"
    }
    set f [open $log r]
    set lines [split [read $f] \n]
    close $f
    check $lines $name
    return $lines
}
