package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set out [file join $root build tests layout]
file delete -force $out
file mkdir $out

proc run {script args} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    return [list $code $output]
}

proc read_lines {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return $lines
}

# SHORTED DEVICES
test drop-shorted {both dummies go, the two real devices stay} -body {
    lassign [run drop_shorted.tcl [file join $cases extracted.spice] [file join $out dropped.spice]] code output
    set kept [lsearch -all -inline -regexp [read_lines [file join $out dropped.spice]] {^X}]
    list $code $output [lmap line $kept {lindex $line 0}]
} -result {0 {drop_shorted: 2 shorted device(s) dropped} {X1 X3}}

test drop-shorted-missing {missing input} -body {
    lindex [run drop_shorted.tcl [file join $cases absent.spice] [file join $out absent.spice]] 0
} -result 1

# REFERENCE OF THE DRAWN PART
test reference {drawn devices, ports they touch, the net shared with the rest} -body {
    lassign [run lvs_reference.tcl [file join $cases block.spice] [file join $cases drawn.txt] \
        [file join $out reference.spice]] code output
    set lines [read_lines [file join $out reference.spice]]
    list $code [lindex $lines 1] [lmap line [lsearch -all -inline -regexp $lines {^X}] {lindex $line 0}] \
        [read_lines [file join $out ports.txt]]
} -result {0 {.subckt block in bias vss load} {XN1 XN2} {{in bias vss load}}}

test reference-nested {the last subcircuit is the block, the other one flattened into it} -body {
    lassign [run lvs_reference.tcl [file join $cases nested.spice] [file join $cases drawn_all.txt] \
        [file join $out nested.spice]] code output
    set lines [read_lines [file join $out nested.spice]]
    list $code [lindex $lines 1] [lsearch -all -inline -regexp $lines {^[xX]}]
} -result {0 {.subckt top p n vss} {{XT t p vss vss sg13_lv_nmos w=2u l=0.13u} {xcore_XA p n t vss sg13_lv_nmos w=1u l=0.13u} {xcore_XB n p t vss sg13_lv_nmos w=1u l=0.13u}}}

test reference-no-device {empty list of drawn devices} -body {
    lindex [run lvs_reference.tcl [file join $cases block.spice] [file join $cases drawn_empty.txt] \
        [file join $out empty.spice]] 0
} -result 1

test reference-no-subckt {netlist without a subcircuit} -body {
    lindex [run lvs_reference.tcl [file join $cases no_subckt.spice] [file join $cases drawn.txt] \
        [file join $out none.spice]] 0
} -result 1

test reference-missing {missing netlist} -body {
    lindex [run lvs_reference.tcl [file join $cases absent.spice] [file join $cases drawn.txt] \
        [file join $out absent.spice]] 0
} -result 1

# EXTBLOCK ON RPPD
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join $cases make_rppd.py] $out

proc extblock {name} {
    global python root out
    set code [catch {exec $python [file join $root scripts add_extblock.py] [file join $out $name] 2>@1} output]
    return $code
}

test extblock {body and heads grown by 0.18 um} -body {
    set code [extblock rppd.gds]
    set box [exec $python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell("rppd_TEST")
print(cell.bbox_per_layer(layout.layer(111, 0)))
} [file join $out rppd.gds]]
    list $code $box
} -result {0 {(-680,-10610;680,10610)}}

test extblock-no-body {resistor cell without PolyRes} -body {
    extblock no_polyres.gds
} -result 1

test extblock-missing {missing layout} -body {
    extblock absent.gds
} -result 1

# WIRING BALANCE
proc balance {path} {
    global root
    set code [catch {exec tclsh [file join $root scripts wiring_balance.tcl] $path 2>@1} output]
    return [list $code $output]
}

proc write_case {name text} {
    global out
    set path [file join $out $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test balance {sums in every unit, both pairs within 2 %} -body {
    balance [file join $cases balance.spice]
} -result {0 {wa      52.00 fF  wb      53.00 fF   1.90 %  ok
outp    52.00 fF  outn    52.00 fF   0.00 %  ok}}

test balance-wa-heavy {wa 2.5 % above wb} -body {
    lindex [balance [write_case heavy.spice "C0 wa 0 40.5f\nC1 wb 0 39.5f\nC2 outp 0 1f\nC3 outn 0 1f"]] 0
} -result 1

test balance-wb-heavy {wb 2.5 % above wa} -body {
    lindex [balance [write_case light.spice "C0 wa 0 39.5f\nC1 wb 0 40.5f\nC2 outp 0 1f\nC3 outn 0 1f"]] 0
} -result 1

test balance-outputs {outn twice outp} -body {
    lindex [balance [write_case outputs.spice "C0 wa 0 1f\nC1 wb 0 1f\nC2 outp 0 1f\nC3 outn 0 2f"]] 0
} -result 1

test balance-missing-net {no capacitance on outn} -body {
    lindex [balance [write_case no_outn.spice "C0 wa 0 1f\nC1 wb 0 1f\nC2 outp 0 1f"]] 0
} -result 1

test balance-garbled {value that is no number} -body {
    lindex [balance [write_case garbled.spice "C0 wa 0 1f\nC1 wb 0 1x\nC2 outp 0 1f\nC3 outn 0 1f"]] 0
} -result 1

test balance-missing-file {missing extraction} -body {
    lindex [balance [file join $cases absent.spice]] 0
} -result 1

cleanupTests
