set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell mazrik_slice

cd $out_dir
gds read $cell.gds
load $cell
select top cell
port makeall
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.ext.spice
quit -noprompt
