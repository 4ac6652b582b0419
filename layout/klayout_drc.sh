#!/bin/sh
# ----------------------------------------------------------------------
# klayout_drc.sh  The kit's KLayout DRC deck on one thread
# ----------------------------------------------------------------------

set -e
cell=${1:-ota1}
dir=$PWD/build/layout
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

klayout -b -r $deck -rd input=$dir/$cell.gds -rd top_cell=$cell \
    -rd report=$dir/$cell.klayout.lyrdb \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > $dir/$cell.klayout.log 2>&1

# Count the markers of every rule that has any
python3 - $dir/$cell.klayout.lyrdb <<'PY'
import sys, collections, xml.etree.ElementTree as et
root = et.parse(sys.argv[1]).getroot()
count = collections.Counter(item.findtext("category").strip("'") for item in root.iter("item"))
for rule, n in sorted(count.items()):
    print(f"{n:5d}  {rule}")
print(f"KLayout DRC: {sum(count.values())} markers")
PY
