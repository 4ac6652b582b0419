#!/bin/sh
# ----------------------------------------------------------------------
# lvs.sh  Extraction and netgen LVS of a drawn cell
# ----------------------------------------------------------------------

set -e
cell=${1:-ota1}
schematic=${2:-build/netlist/$cell.spice}
dir=build/layout
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

CELL=$cell MODE=lvs magic -dnull -noconsole -rcfile $rc layout/extract.tcl > $dir/$cell.ext.log 2>&1

# Dummies with drain, gate and source on one net are dropped, as in the
# sign-off LVS, because netgen would count them as devices.
awk '
    /^\+/ { line = line " " substr($0, 2); next }
    { if (line != "") print line; line = $0 }
    END { print line }
' $dir/$cell.lvs.spice |
awk '!($1 ~ /^X/ && $6 ~ /fet/ && $2 == $3 && $3 == $4)' > $dir/$cell.lvs.flat.spice

netgen -batch lvs "$dir/$cell.lvs.flat.spice $cell" "$schematic $cell" \
    layout/lvs_setup.tcl $dir/$cell.lvs.out > $dir/$cell.netgen.log 2>&1
tail -n 3 $dir/$cell.lvs.out
