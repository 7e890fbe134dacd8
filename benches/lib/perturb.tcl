# One-sigma mismatch draws of the kit on the devices of a subcircuit, for sensitivity runs.

namespace eval perturb {
    # MOS: delvto in V um and factuo as a fraction um, over the square root of the gate area
    variable delvto {nmos 3.9e-3 pmos 2.2e-3}
    variable factuo {nmos 0.005 pmos 0.0033}
    variable dl 2e-9
    variable dw 4e-9

    # rppd: sheet resistance as a fraction um over the root of the area, width and length in m um^0.5
    variable rsh 0.015
    variable rw 0.01e-6
    variable rl 0.01e-6
    variable sheet 260.0        ;# ohm/sq
    variable head 35e-6         ;# ohm m, over the width
    variable widening 0.006e-6

    # draws measured on their own; the rppd width and length draws follow from the sheet draw
    variable measured {nmos {delvto factuo dl dw} pmos {delvto factuo dl dw} rppd {scale}}
}

proc perturb::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return $mantissa
        }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "perturb: $text is not a number"
}

# The lines of subcircuit name, from .subckt to .ends, in netlist text.
proc perturb::subckt {text name} {
    set lines [split $text \n]
    set first -1
    set i 0
    foreach line $lines {
        if {$first < 0 && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set first $i
        } elseif {$first >= 0 && [regexp -nocase {^\.ends} $line]} {
            return [lrange $lines $first $i]
        }
        incr i
    }
    error "perturb: no subcircuit $name"
}

# The code of a netlist line: no comment, no continuation.
proc perturb::code {line} {
    string trim [lindex [split $line ";"] 0]
}

# Nodes, model and parameters of an instance line: the model is the word before the first key=value.
proc perturb::parse {code} {
    set words [lrange $code 1 end]
    set first [lsearch -regexp $words {=}]
    if {$first < 1} {
        error "perturb: [lindex $code 0] has no model and parameters"
    }
    set parameters [dict create]
    foreach item [lrange $words $first end] {
        if {![regexp {^(\w+)=(\S+)$} $item -> key value]} {
            error "perturb: [lindex $code 0] has a garbled parameter: $item"
        }
        dict set parameters [string tolower $key] $value
    }
    list [lrange $words 0 [expr {$first - 2}]] [lindex $words [expr {$first - 1}]] $parameters
}

# A kit MOS or rppd instance: name, nodes, model, type (nmos, pmos, rppd), parameters, w and l in m.
proc perturb::device {lines instance} {
    foreach line $lines {
        set code [code $line]
        if {![string equal -nocase [lindex $code 0] $instance]} {
            continue
        }
        lassign [parse $code] nodes model parameters
        if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model -> -> type]} {
            set count 4
        } elseif {$model eq "rppd"} {
            set type rppd
            set count 3
        } else {
            error "perturb: $instance is not a kit MOS or rppd ($model)"
        }
        if {[llength $nodes] != $count} {
            error "perturb: $instance has [llength $nodes] nodes, not $count"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "perturb: $instance has no $key"
            }
        }
        return [dict create name [lindex $code 0] nodes $nodes model $model type $type \
            parameters $parameters w [number [dict get $parameters w]] l [number [dict get $parameters l]]]
    }
    error "perturb: no instance $instance"
}

# One-sigma draws of a device. MOS: delvto (V), factuo (fraction), dl and dw (m). rppd: the
# relative change of resistance from the sheet, width and length draws (rsh, w, l).
proc perturb::sigmas {device} {
    variable delvto
    variable factuo
    variable dl
    variable dw
    variable rsh
    variable rw
    variable rl
    variable sheet
    variable head
    variable widening
    set w [dict get $device w]
    set l [dict get $device l]
    set root_area [expr {sqrt($w * 1e6 * $l * 1e6)}]
    set type [dict get $device type]
    if {$type eq "rppd"} {
        # only the body follows the draws, not the heads
        set weff [expr {$w + $widening}]
        set body [expr {$sheet * $l / $weff}]
        set share [expr {$body / ($body + $head / $w)}]
        return [dict create rsh [expr {$share * $rsh / $root_area}] \
            w [expr {$share * $rw / sqrt($l * 1e6) / $weff}] \
            l [expr {$share * $rl / sqrt($w * 1e6) / $l}]]
    }
    dict create delvto [expr {[dict get $delvto $type] / $root_area}] \
        factuo [expr {[dict get $factuo $type] / $root_area}] dl $dl dw $dw
}

# The subcircuit lines with instance (of subcircuit lines inner) replaced by the inner devices.
# Ports take the instance's nets and inner nets get the instance name as a prefix.
proc perturb::flatten {lines inner instance} {
    set header [code [lindex $inner 0]]
    set ports [lrange $header 2 end]
    set found 0
    set result {}
    foreach line $lines {
        set code [code $line]
        if {![string equal -nocase [lindex $code 0] $instance]} {
            lappend result $line
            continue
        }
        set nets [lrange $code 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "perturb: $instance has [llength $nets] nets for [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map [string tolower $port] $net
        }
        foreach body [lrange $inner 1 end-1] {
            set body [code $body]
            if {$body eq "" || [string index $body 0] in {* .}} {
                continue
            }
            lassign [parse $body] nodes model parameters
            set renamed [lmap node $nodes {
                expr {[dict exists $map [string tolower $node]] ? [dict get $map [string tolower $node]] : "${instance}_$node"}
            }]
            lappend result [join [concat [lindex $body 0] $renamed $model [lrange $body [expr {[llength $nodes] + 2}] end]] " "]
        }
        set found 1
    }
    if {!$found} {
        error "perturb: no instance $instance"
    }
    return $result
}

# Global control nodes of an instance's draws, one for each measured draw.
proc perturb::controls {lines instances} {
    variable measured
    set result {}
    foreach instance $instances {
        set type [dict get [device $lines $instance] type]
        foreach draw [dict get $measured $type] {
            lappend result ${draw}_$instance
        }
    }
    return $result
}

# A copy of the kit's MOS subcircuit model (from the text of the kit's model file in folder) named
# budget_<model>, with the draws as parameters: factuo_draw, dl_draw and dw_draw, applied as the
# kit's mismatch models apply them (factuo and the drawn W and L of the PSP instance only).
proc perturb::kit_copy {text model folder} {
    set lines [subckt $text $model]
    set result {}
    set counts {w 0 l 0 factuo 0}
    foreach line $lines {
        set trimmed [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$model\\s" $trimmed]} {
            lappend result [regsub -nocase $model $trimmed budget_$model]
            lappend result "+ factuo_draw=1 dl_draw=0 dw_draw=0"
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $trimmed -> file]} {
            lappend result ".include \"[file join $folder $file]\""
        } elseif {[regexp {^\+\s*w=w$} $trimmed]} {
            lappend result "+ w='w+dw_draw'"
            dict incr counts w
        } elseif {[regexp {^\+\s*l=l$} $trimmed]} {
            lappend result "+ l='l+dl_draw'"
            dict incr counts l
        } elseif {[regexp {^\+\s*factuo=1$} $trimmed]} {
            lappend result "+ factuo=factuo_draw"
            dict incr counts factuo
        } else {
            lappend result $line
        }
    }
    set elements [llength [lsearch -all -regexp $lines {^\s*[Nn]}]]
    dict for {key count} $counts {
        if {$count == 0 || $count != $elements} {
            error "perturb: $model of the kit sets $key on $count of $elements devices"
        }
    }
    return $result
}

# The subcircuit lines with every draw of the listed instances switched by its global control node
# (controls lists them), so that one run can take the draws one at a time. Every MOS draw but
# delvto adds the difference between the device and a copy of it with the draw, taken at the
# device's terminal voltages, times the control's value, to the device's drain current; the copies
# are budget_<model> (kit_copy). delvto is a source of the control's value in series with the gate.
# An rppd has its current scaled by the control's value (a conductance change).
proc perturb::switchable {lines instances} {
    variable factuo
    variable dl
    variable dw
    foreach instance $instances {
        set device [device $lines $instance]
        set nodes [dict get $device nodes]
        set model [dict get $device model]
        set type [dict get $device type]
        set first [lindex $nodes 0]
        set last [lindex $nodes 1]
        if {$type ne "rppd"} {
            set last [lindex $nodes 2]
        }
        # a device with drain and source on one net (a charge dummy) returns the current to its gate
        if {$last eq $first} {
            set last [lindex $nodes 1]
        }
        set sensed ${first}_s$instance
        set sense V_sense_$instance
        set added [list "$sense $first $sensed 0"]
        set terminals [lreplace $nodes 0 0 $sensed]
        if {$type eq "rppd"} {
            lappend added "B_scale_$instance $first $last I=v(scale_$instance)*i($sense)"
        } else {
            set gate [lindex $nodes 1]
            set shifted ${gate}_g$instance
            lset terminals 1 $shifted
            lappend added "E_delvto_$instance $shifted $gate delvto_$instance 0 1"

            # COPIES WITH ONE DRAW EACH
            set copies {}
            foreach node $terminals role {d g s b} {
                lappend added "E_copy${role}_$instance ${instance}_c$role 0 $node 0 1"
                lappend copies ${instance}_c$role
            }
            set sigma [sigmas $device]
            set values [list factuo [format %.6g [expr {1.0 + [dict get $sigma factuo]}]] dl $dl dw $dw]
            foreach {draw value} $values {
                lappend added "V_${draw}_$instance [lindex $copies 0] ${instance}_$draw 0"
                lappend added [join [concat X${draw}_$instance ${instance}_$draw [lrange $copies 1 end] \
                    budget_$model [lmap {key setting} [dict get $device parameters] {set key $key=$setting}] \
                    ${draw}_draw=$value] " "]
                lappend added "B_${draw}_$instance $first $last I=v(${draw}_$instance)*(i(V_${draw}_$instance)-i($sense))"
            }
        }
        set result {}
        foreach line $lines {
            if {[string equal -nocase [lindex [code $line] 0] $instance]} {
                set code [code $line]
                lappend result [join [concat [lindex $code 0] $terminals [lrange $code [expr {[llength $nodes] + 1}] end]] " "]
                lappend result {*}$added
            } else {
                lappend result $line
            }
        }
        set lines $result
    }
    return $lines
}

# The first of each set of instances that are the same device on the same nets, for each of
# instances, so that one draw of a set stands for all of it.
proc perturb::twins {lines instances} {
    set seen [dict create]
    set result [dict create]
    foreach instance $instances {
        set device [device $lines $instance]
        set key [list [dict get $device nodes] [dict get $device model] [dict get $device parameters]]
        if {![dict exists $seen $key]} {
            dict set seen $key $instance
        }
        dict set result $instance [dict get $seen $key]
    }
    return $result
}

# Groups from a table file: name, one side and the other side, instances separated by commas,
# a side of a single device standing alone given as -.
proc perturb::groups {path} {
    if {![file readable $path]} {
        error "perturb: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set result {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            error "perturb: $path line $row needs a name and two sides: $line"
        }
        lassign $line name one other
        if {$one eq "-"} {
            error "perturb: $path line $row has no device on its first side"
        }
        lappend result [list $name [split $one ,] [expr {$other eq "-" ? {} : [split $other ,]}]]
    }
    if {![llength $result]} {
        error "perturb: $path lists no group"
    }
    return $result
}

# The share of one sigma at which a draw is taken again, so that its largest shift over the
# slices comes to half of largest, or nothing when no shift exceeds largest.
proc perturb::retake {shifts largest} {
    set worst 0.0
    foreach shift $shifts {
        if {![string is double -strict $shift] || [regexp -nocase {nan|inf} $shift]} {
            error "perturb: shift $shift is not a number"
        }
        set worst [expr {max($worst, abs($shift))}]
    }
    if {$worst <= $largest} {
        return {}
    }
    expr {0.5 * $largest / $worst}
}

# A latch decision from the largest (high) and least (low) difference of its outputs: 1 when the
# positive side went further.
proc perturb::decision {high low} {
    foreach value [list $high $low] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "perturb: latch difference $value is not a number"
        }
    }
    expr {$high > -$low ? 1 : 0}
}

# INPUT-REFERRED SHIFT
# Each list holds the latch output difference at the same instants of one conversion: at the
# nominal threshold, half a step (delta) above and below it, and with a draw. The latest instant is
# taken, no later than the largest size of either calibration probe (beyond it the latch is being
# reset), at which every value lies within limit, the two calibration points are at least min_gain
# apart per volt of input and the nominal lies between them within a quarter of their spread, so
# the latch is still linear there. Returns the threshold shift and the instant's index.
# A probe at the threshold hardly grows, so its largest size can be the tail of the reset of the
# conversion before, at the first instant. Only the calibration probes mark the reset.
proc perturb::referred {nominal plus minus drawn delta limit min_gain} {
    set count [llength $nominal]
    set last [expr {$count - 1}]
    foreach list [list $nominal $plus $minus $drawn] role {nominal plus minus drawn} {
        if {[llength $list] != $count} {
            error "perturb: [llength $list] samples against $count at the nominal threshold"
        }
        set peak 0
        set i 0
        foreach value $list {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "perturb: sample $value is not a number"
            }
            if {abs($value) > abs([lindex $list $peak])} {
                set peak $i
            }
            incr i
        }
        if {$role in {plus minus}} {
            set last [expr {min($last, $peak)}]
        }
    }
    for {set i $last} {$i >= 0} {incr i -1} {
        set values [list [lindex $nominal $i] [lindex $plus $i] [lindex $minus $i] [lindex $drawn $i]]
        lassign $values zero high low value
        if {[tcl::mathfunc::max {*}[lmap v $values {expr {abs($v)}}]] > $limit} {
            continue
        }
        set gain [expr {($high - $low) / (2.0 * $delta)}]
        if {abs($gain) < $min_gain} {
            continue
        }
        if {abs(0.5 * ($high + $low) - $zero) > 0.25 * abs($high - $low)} {
            continue
        }
        return [list [expr {-($value - $zero) / $gain}] $i]
    }
    error "perturb: no instant where the latch is linear and the gain reaches $min_gain"
}
