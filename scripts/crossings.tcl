#!/usr/bin/env tclsh
# Writes doc/crossings.rst from the output of make crossings: usage tclsh scripts/crossings.tcl LOG [OUT [NOTES]]

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root benches crossings.toml]
set limits [file join $root signoff mazrik.limits.toml]
set notes_file [file join $root benches crossings_notes.txt]
set benches {bias pdn kick recov}

source [file join [file dirname [file normalize [info script]]] rst.tcl]

proc slurp {path} {
    if {![file readable $path]} {
        error "crossings: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# TOML TABLES
# Only the arrays of tables that these files use: [[corner]] and [[spec]], one key = value a line.
proc tables {text kind} {
    set result {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {[llength $current]} {
                lappend result $current
            }
            set current [expr {$name eq $kind ? [dict create] : {}}]
            set inside [expr {$name eq $kind}]
            continue
        }
        if {[regexp {^\[} $line]} {
            if {[llength $current]} {
                lappend result $current
            }
            set current {}
            set inside 0
            continue
        }
        if {![info exists inside] || !$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regsub {\s+#.*$} $value {} value
            dict set current $key [string trim $value {"}]
        }
    }
    if {[llength $current]} {
        lappend result $current
    }
    return $result
}

# RUN OUTPUT
# signoff sim prints one line a run: "BENCH CORNER: name=value, name=low..high, ...". The rest of
# a line is the message of a failed run, kept whole under error.
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner rest]} {
            continue
        }
        foreach item [split $rest ,] {
            set item [string trim $item]
            if {[regexp {^(\w+)=(\S+)$} $item -> name value]} {
                set values [split [string map {.. |} $value] |]
                foreach number $values {
                    if {![string is double -strict $number]} {
                        error "crossings: $bench $corner: $name is not a number: $value"
                    }
                }
                dict set result $bench $corner $name $values
            } elseif {[dict exists $result $bench $corner error]} {
                dict set result $bench $corner error "[dict get $result $bench $corner error], $item"
            } else {
                dict set result $bench $corner error $item
            }
        }
    }
    return $result
}

# Pass or miss of a figure against the rows that read it; the worst printed value counts.
proc judge {rows figure values} {
    set verdicts {}
    set bounds {}
    foreach row $rows {
        if {[dict get $row figure] ne $figure} {
            continue
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        set ok 1
        if {[dict exists $row max]} {
            set ok [expr {$ok && [tcl::mathfunc::max {*}$values] <= [dict get $row max]}]
            lappend bounds "at most [dict get $row max][expr {$stretch ? { (stretch)} : {}}]"
        }
        if {[dict exists $row min]} {
            set ok [expr {$ok && [tcl::mathfunc::min {*}$values] >= [dict get $row min]}]
            lappend bounds "at least [dict get $row min][expr {$stretch ? { (stretch)} : {}}]"
        }
        if {!$stretch} {
            lappend verdicts [expr {$ok ? "pass" : "**miss**"}]
        } elseif {!$ok} {
            lappend verdicts "stretch missed"
        }
    }
    if {![llength $bounds]} {
        return [list "" ""]
    }
    if {"**miss**" in $verdicts} {
        set verdict "**miss**"
    } elseif {"stretch missed" in $verdicts} {
        set verdict "stretch missed"
    } elseif {![llength $verdicts]} {
        set verdict "stretch met"
    } else {
        set verdict pass
    }
    return [list [join $bounds ", "] $verdict]
}

# NOTES ON MISSES
# A line at the margin names BENCH.FIGURE and the cases it covers; the indented lines below it
# hold the note. A failed or absent run is named BENCH.run.
proc notes {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s} $line]} {
            if {![llength $result]} {
                error "crossings: notes line $number: text before any BENCH.FIGURE line"
            }
            set last [lindex $result end]
            dict lappend last text [string trim $line]
            lset result end $last
            continue
        }
        if {![regexp {^(\w+\.\w+)((?:\s+\w+)+)\s*$} $line -> figure names]} {
            error "crossings: notes line $number: not BENCH.FIGURE CASE ...: $line"
        }
        lappend result [dict create figure $figure cases [regexp -all -inline {\w+} $names] text {}]
    }
    foreach note $result {
        if {![llength [dict get $note text]]} {
            error "crossings: the note on [dict get $note figure] has no text"
        }
    }
    return $result
}

# One paragraph a note, then the misses that no note covers. missed lists "BENCH.FIGURE CASE";
# a note on a case that does not miss is stale and fails.
proc explain {notes missed} {
    set lines {}
    set covered {}
    foreach note $notes {
        set figure [dict get $note figure]
        foreach name [dict get $note cases] {
            if {"$figure $name" ni $missed} {
                error "crossings: the note on $figure names $name, where it does not miss"
            }
            lappend covered "$figure $name"
        }
        lappend lines "[string map {. { }} $figure] at [join [dict get $note cases] {, }]"
        foreach line [dict get $note text] {
            lappend lines "   $line"
        }
        lappend lines ""
    }
    set open {}
    foreach key $missed {
        if {$key ni $covered} {
            lappend open [string map {. { }} $key]
        }
    }
    if {[llength $open]} {
        lappend lines "No note explains these misses yet: [join $open {; }]." ""
    }
    return $lines
}

if {[info script] ne $::argv0} {
    return
}

set log [lindex $argv 0]
set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc crossings.rst]}]
if {$argc > 2} {
    set notes_file [lindex $argv 2]
}
if {$log eq ""} {
    puts stderr "usage: tclsh scripts/crossings.tcl LOG \[OUT \[NOTES\]\]"
    exit 2
}
set cases [tables [slurp $config] corner]
set rows [tables [slurp $limits] spec]
set results [figures [slurp $log]]
set remarks [notes [slurp $notes_file]]
if {![llength $cases] || ![llength $rows]} {
    error "crossings: no cases in $config or no rows in $limits"
}

# DOCUMENT
set lines {}
lappend lines "Corner crossings" "================" ""
lappend lines ".. Generated by scripts/crossings.tcl from the output of make crossings and the notes in" \
    "   benches/crossings_notes.txt. Do not edit." ""
lappend lines "The specification's corners pair slow devices with low supply, cold and slow passives, and" \
    "fast devices with high supply, heat and fast passives. The cases below cross them. Each block's" \
    "shortest bench ran once a case on the schematic netlists: bias for the bias, pdn for the clock" \
    "generator in power-down, kick for the ladder, and recov for the slice, the input switch and" \
    "the droop block (benches/crossings.toml). Passives are typical unless named, and so are" \
    "temperature and supply where only passives are named." ""
lappend lines "Each figure is judged against the specification's limit on it, including rows that the" \
    "specification asks at named corners only. A range is the least and greatest of the values that" \
    "the bench printed, and the worse end is judged." ""
lappend lines "Cases" "-----" ""
set body {}
foreach case $cases {
    set res [expr {[dict exists $case res] ? [dict get $case res] : "typical"}]
    set cap [expr {[dict exists $case cap] ? [dict get $case cap] : "typical"}]
    lappend body [list [dict get $case name] [dict get $case process] "[dict get $case temp] C" "[dict get $case vdd] V" $res $cap]
}
lappend lines {*}[table {Case Devices Temperature Supply Resistors Capacitors} $body]
# RESULTS
# One row a bench and figure, one column a case. Figures without a row are shown when their name
# carries a unit. A case whose run failed or is absent from the log counts once, as BENCH.run,
# and its figures show no value.
set body {}
set missed {}
set failures {}
foreach bench $benches {
    set names {}
    set runs {}
    foreach case $cases {
        set name [dict get $case name]
        if {![dict exists $results $bench $name]} {
            lappend runs "**not run**"
            lappend missed "$bench.run $name"
            continue
        }
        set printed [dict get $results $bench $name]
        if {[dict exists $printed error]} {
            lappend runs "**failed**"
            lappend missed "$bench.run $name"
            lappend failures "$bench at $name: [dict get $printed error]"
            continue
        }
        lappend runs ran
        foreach figure [dict keys $printed] {
            if {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    if {[llength [lsearch -all -exact -not $runs ran]]} {
        lappend body [concat [list $bench run ""] $runs]
    }
    foreach figure $names {
        set row [list $bench $figure]
        set bound ""
        set cells {}
        foreach case $cases run $runs {
            set name [dict get $case name]
            if {$run ne "ran"} {
                lappend cells "no value"
                continue
            }
            if {![dict exists $results $bench $name $figure]} {
                lappend cells "**no value**"
                lappend missed "$bench.$figure $name"
                continue
            }
            set values [dict get $results $bench $name $figure]
            lassign [judge $rows $bench.$figure $values] bound verdict
            set shown [join [lmap value $values {format %.4g $value}] " to "]
            if {$verdict eq "**miss**"} {
                set shown "**$shown (miss)**"
                lappend missed "$bench.$figure $name"
            } elseif {$verdict eq "stretch missed"} {
                set shown "$shown (stretch missed)"
            }
            lappend cells $shown
        }
        if {$bound eq "" && ![regexp {_(ua|ns|ps|mv|mw|pct)$} $figure]} {
            continue
        }
        lappend body [concat $row [list [expr {$bound eq "" ? "none" : $bound}]] $cells]
    }
}
lappend lines "Results" "-------" ""
lappend lines "A valid_ns of 2.5 ns means that the readout was not valid within two periods. A case" \
    "whose run failed shows no value for its figures and counts as one miss. Each miss is" \
    "explained under Misses." ""
lappend lines {*}[table [concat {Bench Figure Limit} [lmap case $cases {dict get $case name}]] $body]
set misses [llength $missed]
lappend lines "$misses entries miss, a failed run counting once." ""
if {$misses} {
    lappend lines "Misses" "------" ""
    lappend lines {*}[explain $remarks $missed]
}
if {[llength $failures]} {
    lappend lines "Failed runs" "-----------" "" "signoff reported:" ""
    foreach failure $failures {
        lappend lines "* $failure"
    }
    lappend lines ""
}
set f [open $out w]
puts $f [join $lines \n]
close $f
puts "crossings: wrote $out, $misses misses"
