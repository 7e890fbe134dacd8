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

# Every pair at 10 fF to vss but the nets given, which take the value given, or drop out with "".
proc pair_case {name changes} {
    set values {wa 10f wb 10f outp 10f outn 10f op 10f on 10f vip 10f vin 10f refp 10f refn 10f}
    set text ""
    set index 0
    dict for {net value} [dict merge $values $changes] {
        if {$value ne ""} {
            append text "C$index $net vss $value\n"
            incr index
        }
    }
    return [write_case $name $text]
}

test balance {sums in every unit, each pair within its limit} -body {
    balance [file join $cases balance.spice]
} -result {0 {wa      52.00 fF  wb      53.00 fF   1.90 %  ok
outp    52.00 fF  outn    52.00 fF   0.00 %  ok
op      57.00 fF  on      57.50 fF   0.87 %  ok
vip      9.00 fF  vin      9.20 fF   2.20 %  ok
refp     9.00 fF  refn     9.00 fF   0.00 %  ok}}

test balance-wa-heavy {wa 2.5 % above wb} -body {
    lindex [balance [pair_case heavy.spice {wa 40.5f wb 39.5f}]] 0
} -result 1

test balance-wb-heavy {wb 2.5 % above wa} -body {
    lindex [balance [pair_case light.spice {wa 39.5f wb 40.5f}]] 0
} -result 1

test balance-outputs {outn twice outp} -body {
    lindex [balance [pair_case outputs.spice {outp 1f outn 2f}]] 0
} -result 1

test balance-op-within {op 0.8 % above on, inside the 1 % of the preamplifier outputs} -body {
    balance [pair_case op_within.spice {op 50.4f on 50f}]
} -match glob -result {0 *op      50.40 fF  on      50.00 fF   0.80 %  ok*}

test balance-op-heavy {op 1.2 % above on} -body {
    balance [pair_case op_heavy.spice {op 50.6f on 50f}]
} -match glob -result {1 *op      50.60 fF  on      50.00 fF   1.19 %  FAIL*}

test balance-on-heavy {on 1.2 % above op} -body {
    balance [pair_case on_heavy.spice {op 50f on 50.6f}]
} -match glob -result {1 *op      50.00 fF  on      50.60 fF   1.19 %  FAIL*}

test balance-vip-heavy {vip 4 % above vin} -body {
    balance [pair_case vip_heavy.spice {vip 10.4f}]
} -match glob -result {1 *vip     10.40 fF  vin     10.00 fF   3.92 %  FAIL*}

test balance-refn-heavy {refn 4 % above refp, inputs at 2.5 % pass} -body {
    balance [pair_case refn_heavy.spice {vip 10.25f refn 10.4f}]
} -match glob -result {1 *vip     10.25 fF  vin     10.00 fF   2.47 %  ok*refp    10.00 fF  refn    10.40 fF   3.92 %  FAIL*}

test balance-missing-net {no capacitance on outn} -body {
    lindex [balance [pair_case no_outn.spice {outn ""}]] 0
} -result 1

test balance-missing-on {no capacitance on on} -body {
    balance [pair_case no_on.spice {on ""}]
} -match glob -result {1 *no capacitance on on
*}

test balance-missing-refn {no capacitance on refn} -body {
    balance [pair_case no_refn.spice {refn ""}]
} -match glob -result {1 *no capacitance on refn
*}

test balance-garbled {value that is no number} -body {
    lindex [balance [pair_case garbled.spice {wb 1x}]] 0
} -result 1

test balance-garbled-op {op value that is no number} -body {
    balance [pair_case garbled_op.spice {op 5O.4f}]
} -match glob -result {1 *unparsed value in: C4 op vss 5O.4f*}

test balance-missing-file {missing extraction} -body {
    lindex [balance [file join $cases absent.spice]] 0
} -result 1

cleanupTests
