set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell mazrik_slice

cd $out_dir
gds read $cell.gds
load $cell
select top cell

# ports: the labels that the reference netlist has as pins; other labels stay plain net names
set handle [open ports.txt]
set ports [string trim [read $handle]]
close $handle
foreach name $ports {
    box 0 0 0 0
    findlabel $name
    port make
}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.ext.spice
quit -noprompt
