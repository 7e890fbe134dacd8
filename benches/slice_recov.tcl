# Recovery of the drawn slices: slices 1, 4 and 7 on ideal phases and taps, with the bias and
# well-stage bias of the netlist, through the bench of the whole flash.

set fixture [list [file join netlist mazrik_bias.spice] [file join netlist mazrik_droop.spice] \
    [file join benches lib block.inc]]
set title "Mazrik slice recovery, slices 1, 4 and 7 on ideal phases"
source [file join [file dirname [file normalize [info script]]] recov.tcl]
