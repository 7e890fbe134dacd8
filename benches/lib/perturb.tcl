# One-sigma mismatch draws of the kit applied to one MOS instance of a subcircuit, for sensitivity runs.

namespace eval perturb {
    # delvto in V um and factuo as a fraction um, over the square root of the gate area
    variable delvto {nmos 3.9e-3 pmos 2.2e-3}
    variable factuo {nmos 0.005 pmos 0.0033}
    variable dl 2e-9
    variable dw 4e-9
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

# An instance line of a kit MOS: name, drain, gate, source, bulk, type, w, l (in m) and the rest.
proc perturb::device {lines instance} {
    foreach line $lines {
        set code [string trim [lindex [split $line ";"] 0]]
        if {[string equal -nocase [lindex $code 0] $instance]} {
            lassign $code name drain gate source bulk model
            if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model -> -> type]} {
                error "perturb: $instance is not a kit MOS ($model)"
            }
            set parameters [dict create]
            foreach item [lrange $code 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $item -> key value]} {
                    error "perturb: $instance has a garbled parameter: $item"
                }
                dict set parameters [string tolower $key] $value
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "perturb: $instance has no $key"
                }
            }
            return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                model $model type $type parameters $parameters \
                w [number [dict get $parameters w]] l [number [dict get $parameters l]]]
        }
    }
    error "perturb: no instance $instance"
}

# One-sigma draws of a device: delvto (V), factuo (fraction of width), dl and dw (m).
proc perturb::sigmas {device} {
    variable delvto
    variable factuo
    variable dl
    variable dw
    set root_area [expr {sqrt([dict get $device w] * 1e6 * [dict get $device l] * 1e6)}]
    set type [dict get $device type]
    dict create delvto [expr {[dict get $delvto $type] / $root_area}] \
        factuo [expr {[dict get $factuo $type] / $root_area}] dl $dl dw $dw
}

# The subcircuit lines with one draw of one sigma on one instance. delvto goes in as a source in
# series with the gate; factuo scales the width.
proc perturb::apply {lines instance draw} {
    set device [device $lines $instance]
    set sigma [dict get [sigmas $device] $draw]
    set w [dict get $device w]
    set l [dict get $device l]
    set gate [dict get $device gate]
    set extra {}
    switch -- $draw {
        delvto {
            set gate "${gate}_delvto_$instance"
            set extra [format "V_delvto_%s %s %s %.6g" $instance $gate [dict get $device gate] $sigma]
        }
        factuo {
            set w [expr {$w * (1.0 + $sigma)}]
        }
        dl {
            set l [expr {$l + $sigma}]
        }
        dw {
            set w [expr {$w + $sigma}]
        }
        default {
            error "perturb: unknown draw $draw"
        }
    }
    set parameters [dict get $device parameters]
    dict set parameters w [format %.6gu [expr {$w * 1e6}]]
    dict set parameters l [format %.6gu [expr {$l * 1e6}]]
    set replacement [list [dict get $device name] [dict get $device drain] $gate \
        [dict get $device source] [dict get $device bulk] [dict get $device model]]
    dict for {key value} $parameters {
        lappend replacement $key=$value
    }
    set result {}
    foreach line $lines {
        set code [string trim [lindex [split $line ";"] 0]]
        if {[string equal -nocase [lindex $code 0] $instance]} {
            lappend result [join $replacement " "]
            if {$extra ne ""} {
                lappend result $extra
            }
        } else {
            lappend result $line
        }
    }
    return $result
}

# The subcircuit lines with a delvto source on each instance that follows a global control node
# (delvto_<instance>, in volts), so that a run can switch the draws one at a time.
proc perturb::switchable {lines instances} {
    foreach instance $instances {
        set device [device $lines $instance]
        set result {}
        foreach line $lines {
            set code [string trim [lindex [split $line ";"] 0]]
            if {[string equal -nocase [lindex $code 0] $instance]} {
                set gate "[dict get $device gate]_delvto_$instance"
                lappend result [join [lreplace $code 2 2 $gate] " "]
                lappend result "E_delvto_$instance $gate [dict get $device gate] delvto_$instance 0 1"
            } else {
                lappend result $line
            }
        }
        set lines $result
    }
    return $lines
}

# Groups from a table file: name, one side and the other side, instances separated by commas.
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
        lappend result [list $name [split $one ,] [split $other ,]]
    }
    if {![llength $result]} {
        error "perturb: $path lists no group"
    }
    return $result
}
