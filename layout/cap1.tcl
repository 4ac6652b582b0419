# ----------------------------------------------------------------------
# cap1.tcl   Common-centroid capacitor array of one first-stage side
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

# The array is drawn once for the n plates of both rails. sc1 places it
# above the rails and, turned upside down, below them for the p plates.

# ======================================================================
# Plates
# ======================================================================

# Every fixed capacitor of a rail side is split into equal square
# plates: side (um), plates, top and bottom net. C = 2 fF/um^2 (w + 0.15)^2
# at nominal.
dict set plate ci   {24.85 2 s o}     ;# the former plates, Ci 2.500 pF
dict set plate cs   {9.16  4 t bs}    ;# half the side of the former 18.47, Cs 693.4 fF exactly
dict set plate cdac {13.49 2 t bd}    ;# Cdac 744.2 fF, Cs1 at mid-code
dict set plate cd   {22.95 4 t bf}    ;# nearest 10 nm side, Cd 4.269 pF (+0.03 %)
dict set plate cc   {14.20 4 t bc}    ;# half the side of the former 28.55, Cc 1.647 pF exactly

# Columns from the axis outwards, mirrored on the other side. Each column
# pair holds two plates of each rail: in quad a the I plates are at the
# near row on the left and the far row on the right, in quad b the reverse,
# so every capacitor of I and of Q has its centroid on the array centre.
set columns {ci a cs a cdac a cd a cs b cc a cd b cc b}
foreach {type quad} $columns { dict incr quads $type }
dict for {type values} $plate {
    if {2 * [dict get $quads $type] != [lindex $values 1]} { error "$type: columns do not give [lindex $values 1] plates" }
}

set gap_col   3.0       ;# capm.11, 1.34 um from the next plate's bottom-plate strip
set gap_axis  4.0       ;# two strips face each other at the axis
set gap_row   2.6       ;# top-plate tab and via4 below each plate
set dummy     4.0       ;# ring plates, across the array edge
set drop_top  2.5       ;# metal5 drops, either side of the plate centre

# Bars from the rail side, net and height. The summing-node bars lie
# between vss bars, so that I and Q see the same neighbours.
set bars {
    it 1.6  qt 1.6  ibs 0.8  qbs 0.8  ibc 0.8  qbc 0.8  ibd 0.8  qbd 0.8
    ibf 0.8 qbf 0.8 io 0.8   qo 0.8   vss 0.8  is 1.6   vss 0.8  qs 1.6  vss 0.8
}

# ======================================================================
# Floorplan
# ======================================================================

set fp [open rail1.mag]
regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [read $fp] - rail_w
close $fp
set span [expr {2 * $rail_w / 200.0 - 0.8}]
set axis [expr {$span / 2}]

foreach f [glob -nocomplain cap1.mag cap1.gds] { file delete $f }
load cap1

# The bars run past the rails by margin, for the units at either end.
set margin 2.5
set y 0.6
set vss_bars {}
foreach {net h} $bars {
    set yc [expr {$y + $h / 2}]
    if {$net eq "vss"} { lappend vss_bars $yc } else { set bar($net) $yc }
    shape metal4 -$margin $y [expr {$span + $margin}] [expr {$y + $h}]
    if {$net ne "vss" || [llength $vss_bars] == 1} { pin $net metal4 -$margin $y [expr {0.5 - $margin}] [expr {$y + $h}] }
    set y [expr {$y + $h + 0.6}]
}
set bars_top $y

set row_h 0
dict for {type values} $plate {
    set size($type) [lindex $values 0]
    set row_h [expr {max($row_h, $size($type))}]
}

# plate row centres: bottom dummies, near row (1), far row (0), top dummies
set y_dummy0 [expr {$bars_top + 0.2 + $dummy / 2}]
set y_row(1) [expr {$y_dummy0 + $dummy / 2 + $gap_row + $row_h / 2}]
set y_row(0) [expr {$y_row(1) + $row_h + $gap_row}]
set y_dummy1 [expr {$y_row(0) + $row_h / 2 + $gap_row + $dummy / 2}]
set height   [expr {$y_dummy1 + $dummy / 2 + 0.2}]

# column centres on the left half, outwards from the axis
set x [expr {$axis - $gap_axis / 2}]
set left {}
foreach {type quad} $columns {
    lappend left [list $type $quad [expr {$x - $size($type) / 2}]]
    set x [expr {$x - $size($type) - $gap_col}]
}
set x_end [expr {$x - $dummy / 2}]

# ======================================================================
# Plates and their drops
# ======================================================================

# Bottom plate: via2 in its metal3 margin, metal2 down to its bar. The far row
# uses the outer track, so that it passes the near plate's via.
proc bottom_drop {cx cy w flip row net} {
    global bar
    set s [expr {$flip ? -1 : 1}]
    set x [expr {$cx + $s * ($w / 2 + ($row ? 0.45 : 1.05))}]
    set y [expr {$cy - $w / 2 + 0.5}]
    via2_at $x $y
    shape metal2 [expr {$x - 0.2}] [expr {$bar($net) - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack23 $x $bar($net)
}

# Top plate: metal4 tab into the gap below, metal5 down to its bar
proc top_drop {cx cy w flip row net} {
    global bar gap_row drop_top
    set s [expr {$flip ? -1 : 1}]
    set x [expr {$cx + $s * ($row ? -$drop_top : $drop_top)}]
    set yv [expr {$cy - $w / 2 - $gap_row / 2}]
    shape metal4 [expr {$x - 0.6}] [expr {$yv - 0.6}] [expr {$x + 0.6}] [expr {$cy - $w / 2 + 1.0}]
    via4_pad $x $yv
    shape metal5 [expr {$x - 0.8}] $bar($net) [expr {$x + 0.8}] $yv
    via4_pad $x $bar($net)
}

set k 0
foreach column $left {
    lassign $column type quad xl
    lassign [dict get $plate $type] w - top bottom
    set xr [expr {2 * $axis - $xl}]

    # quad a: I near on the left and far on the right
    foreach {x flip row rail} [list $xl 0 1 i $xr 1 0 i $xl 0 0 q $xr 1 1 q] {
        if {$quad eq "b"} { set row [expr {1 - $row}] }
        set cy $y_row($row)
        mim c[incr k] $w $w $x $cy $flip
        bottom_drop $x $cy $w $flip $row $rail$bottom
        top_drop $x $cy $w $flip $row $rail$top
        lappend map($row) [list $x $rail$type]
    }
}

# ======================================================================
# Dummy ring
# ======================================================================

# Both plates of every dummy are tied to vss by one metal4 band through
# the ring, which joins each top plate to its bottom-plate strip.
set ring {}
foreach column $left {
    lassign $column type - xl
    lappend ring [list $xl $size($type) 0] [list [expr {2 * $axis - $xl}] $size($type) 1]
}
foreach x [list $x_end [expr {2 * $axis - $x_end}]] flip {0 1} {
    lappend ring [list $x $dummy $flip]
    set xs [expr {$x + ($flip ? -1 : 1) * ($dummy / 2 + 1.4)}]
    foreach row {0 1} {
        mim d[incr k] $dummy $row_h $x $y_row($row) $flip
        shape metal4 $x [expr {$y_row($row) - 0.5}] $xs [expr {$y_row($row) + 0.5}]
    }
    shape metal4 [expr {$x - 0.5}] $y_dummy0 [expr {$x + 0.5}] $y_dummy1
}
foreach x_w_flip $ring {
    lassign $x_w_flip x w flip
    foreach y [list $y_dummy0 $y_dummy1] {
        mim d[incr k] $w $dummy $x $y $flip
    }
}
foreach y [list $y_dummy0 $y_dummy1] {
    shape metal4 $x_end [expr {$y - 0.5}] [expr {2 * $axis - $x_end}] [expr {$y + 0.5}]
}

# ring to the vss bars from the corner dummy
set x_tie [expr {$x_end + $dummy / 2 + 1.4}]
set y_tie [expr {$y_dummy0 - $dummy / 2 + 0.3}]
riser $x_tie $y_tie [lindex $vss_bars 0]
foreach y $vss_bars { via3_pad $x_tie $y }

# ======================================================================
# Units that complete Cs1 and Cc1
# ======================================================================

# I holds one unit of each array beyond its fixed plates, Q a 1.5-unit
# plate, so that I tied to code 16 and Q at mid-code are both 250 units.
# Both rails use the places that clear the larger Q plates (capm.11).
set y_unit [expr {$bars_top + 3.5}]
foreach {rail u x bottom} {i 1.07 -2.0 bs  i 1.73 2.8 bc  q 1.35 -2.0 bs  q 2.16 2.8 bc} {
    set flip [expr {$rail eq "q"}]
    set s [expr {$flip ? -1 : 1}]
    if {$flip} { set x [expr {$span - $x}] }
    mim u[incr k] $u $u $x $y_unit $flip

    # top plate through a metal4 tab, bottom plate straight down in metal3
    set yv [expr {$y_unit - $u / 2 - 1.65}]
    shape metal4 [expr {$x - 0.3}] [expr {$yv - 0.25}] [expr {$x + 0.3}] $y_unit
    via3_pad $x $yv
    riser $x $yv $bar(${rail}t)
    via3_pad $x $bar(${rail}t)
    set xb [expr {$x + $s * ($u / 2 + 1.0)}]
    riser $xb $y_unit $bar($rail$bottom)
    via3_pad $xb $bar($rail$bottom)
}

# ======================================================================
# Output
# ======================================================================

select top cell
property FIXED_BBOX "[expr {round(-$margin * 200)}] 0 [expr {round(($span + $margin) * 200)}] [expr {round($height * 200)}]"
writeall force cap1 {*}[lsort -unique $mim_cells]
gds write cap1.gds
puts "cap1 [format %.2f $span] x [format %.2f $height] um, [expr {$k}] MIM"
foreach row {0 1} {
    puts "row $row: [lmap p [lsort -real -index 0 $map($row)] {lindex $p 1}]"
}
quit -noprompt
