# ----------------------------------------------------------------------
# extract.tcl  Magic extraction of a drawn cell, for LVS or C-only
# ----------------------------------------------------------------------

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ota1"}]
set mode [expr {[info exists env(MODE)] ? $env(MODE) : "lvs"}]
addpath build/layout
load $cell
select top cell
file mkdir build/layout/ext
extract path build/layout/ext
extract all

ext2spice format ngspice
if {$mode eq "lvs"} {
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -p build/layout/ext -o build/layout/$cell.lvs.spice
} else {
    # capacitance only, no resistance, flat
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p build/layout/ext -o build/layout/$cell.pex.spice
}
quit -noprompt
