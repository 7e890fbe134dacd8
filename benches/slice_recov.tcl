# Recovery of the drawn slices: slices 1, 4 and 7 on ideal taps, with the clock generator, bias and
# well-stage bias of the netlist, through the bench of the whole flash.

set fixture [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
    [file join netlist mazrik_clkgen.spice] [file join netlist mazrik_bias.spice] \
    [file join netlist mazrik_droop.spice] [file join benches lib block.inc]]
set title "Mazrik slice recovery, slices 1, 4 and 7 on ideal taps"
source [file join [file dirname [file normalize [info script]]] recov.tcl]
