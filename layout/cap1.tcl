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
# between vss bars, so that I and Q see the same neighbours. The bars
# keep twice the metal4 spacing between them, which halves their side
# coupling.
set bars {
    it 1.6  qt 1.6  ibs 0.8  qbs 0.8  ibc 0.8  qbc 0.8  ibd 0.8  qbd 0.8
    ibf 0.8 qbf 0.8 io 0.8   qo 0.8   vss 0.8  is 1.6   vss 0.8  qs 1.6  vss 0.8
}

# ======================================================================
# Floorplan
# ======================================================================

set fp [open rail1.mag]
set text [read $fp]
close $fp
regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $text - rail_w
foreach {- x0 x1 type bit} [regexp -all -inline -line {^rlabel metal2 (-?\d+) \S+ (-?\d+) \S+ \S+ x([sc])(\d)$} $text] {
    set exit(c$type,$bit) [expr {($x0 + $x1) / 400.0}]
}
set span [expr {2 * $rail_w / 200.0 - 0.8}]
set axis [expr {$span / 2}]

foreach f [glob -nocomplain cap1.mag cap1.gds] { file delete $f }
load cap1

# The vss bars run past the rails by margin, for the units at either end.
# Every other bar reaches only from its rail jumper (x of layout/rail1.tcl,
# mirrored for Q) to its farthest plate or unit, to keep the plate nodes
# light.
set margin 2.5
set bar_gap 1.2
set short {t 16.0 bs 17.5 bc 19.0 bd 20.5 bf 22.0 o 23.5 s 25.0}
set y 0.6
set vss_bars {}
foreach {net h} $bars {
    set yc [expr {$y + $h / 2}]
    if {$net eq "vss"} { lappend vss_bars $yc } else { set bar($net) $yc }
    set bar_h($net) $h
    set type [string range $net 1 end]
    if {$net ne "vss" && [dict exists $short $type]} {
        set x_jumper [dict get $short $type]
        if {[string index $net 0] eq "q"} { set x_jumper [expr {$span - $x_jumper}] }
        set reach($net) [list [expr {$x_jumper - 0.5}] [expr {$x_jumper + 0.5}]]
    } else {
        shape metal4 -$margin $y [expr {$span + $margin}] [expr {$y + $h}]
        if {$net ne "vss" || [llength $vss_bars] == 1} { pin $net metal4 -$margin $y [expr {0.5 - $margin}] [expr {$y + $h}] }
    }
    set y [expr {$y + $h + $bar_gap}]
}
set bars_top [expr {$y - $bar_gap + 0.6}]

set row_h 0
dict for {type values} $plate {
    set size($type) [lindex $values 0]
    set row_h [expr {max($row_h, $size($type))}]
}

# Bit tracks of the trim units, one per rail, array and bit, between the
# bars and the plates
set track_pitch 1.2
set tracks {}
foreach rail {i q} {
    foreach type {cs cc} {
        foreach bit {0 1 2 3 4} { lappend tracks $rail$type$bit }
    }
}
set y_track [expr {$bars_top + 0.5}]
foreach key $tracks {
    set track($key) $y_track
    set y_track [expr {$y_track + $track_pitch}]
}
set band_top [expr {$y_track - $track_pitch + 0.17}]

# plate row centres: bottom dummies, near row (1), far row (0), top dummies
# (the dummies keep capm.11 from the top track)
set y_dummy0 [expr {$band_top + 1.5 + $dummy / 2}]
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
    reach $net $x 0.5
}

# widen the span of a short bar to cover x
proc reach {net x half} {
    global reach
    if {![info exists reach($net)]} return
    lassign $reach($net) x0 x1
    set reach($net) [list [expr {min($x0, $x - $half)}] [expr {max($x1, $x + $half)}]]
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
    reach $net $x 0.8
}

# ======================================================================
# Trim units
# ======================================================================

# Each five-bit array is split into four quarters of eight places, one
# above each fixed plate of its own rail and kind, so that a gradient moves
# a unit and its plate alike. Every quarter holds four units of bit 4, two
# of bit 3 and one of bit 2. The spare place holds bit 1 in the quarters of
# column a; in column b it holds bit 0 beside the plate on its own rail's
# side and stays empty on the other side.
# Kind: unit side, unit pitch across and up, and the columns of places
# from the plate up (x for the spare).
dict set trim cs {1.07 4.12 2.67 {{4 4 4 4} {3 3 2 x}}}
dict set trim cc {1.73 4.78 3.33 {{4 4 4} {4 3 3} {2 x}}}

# Bottom plates leave on metal2 lanes down to the tracks: column, rows,
# the via's distance beyond the unit, and the lane's offset where it turns
# aside. A quarter of the far row turns its lanes under its own plate onto
# the offsets (far) that the near quarter below leaves free.
dict set lanes cs {{0 {0 1 2 3} 0.45} {1 {0 1} 0.45} {1 2 1.05} {1 3 0.45 7.6}}
dict set lanes cc {{0 {0 1 2} 0.45} {1 0 0.45} {1 {1 2} 1.05} {2 0 0.45} {2 1 1.05}}
dict set far cs {2.4 3.0 3.6 4.2}
dict set far cc {3.2 3.8 4.4 9.2 9.8}

# Offsets (xi) count from the plate's outer edge towards the axis, where
# every bottom-plate strip faces; s is the direction of xi in x.
proc quarter {type rail spare x_outer s y_base row} {
    global trim lanes far track reach_track k
    lassign [dict get $trim $type] u px py columns
    set flip [expr {$s < 0}]

    # x of an offset
    proc X {xi} [list expr "$x_outer + $s * \$xi"]
    set y_unit0 [expr {$y_base + 1.6 + $u / 2}]

    # units, and their top plates joined down to the fixed plate
    foreach bits $columns c {0 1 2} {
        if {$bits eq ""} continue
        set rows 0
        foreach bit $bits r {0 1 2 3} {
            if {$bit eq ""} break
            if {$bit eq "x"} { set bit $spare }
            set place($c,$r) $bit
            if {$bit eq "-"} continue
            mim u[incr k] $u $u [X [expr {$c * $px + $u / 2}]] [expr {$y_unit0 + $r * $py}] $flip
            set rows [expr {$r + 1}]
        }
        set xt [X [expr {$c * $px + $u / 2}]]
        shape metal4 [expr {$xt - 0.25}] [expr {$y_base - 0.6}] [expr {$xt + 0.25}] [expr {$y_unit0 + ($rows - 1) * $py}]
    }

    # lanes
    set i 0
    foreach lane [dict get $lanes $type] target [dict get $far $type] {
        lassign $lane c rows offset turn
        set bit $place($c,[lindex $rows 0])
        if {$bit eq "-"} continue
        set xi [expr {$c * $px + $u + $offset}]
        set y_top [expr {$y_unit0 + [lindex $rows end] * $py}]
        foreach r $rows { via2_pad [X $xi] [expr {$y_unit0 + $r * $py}] }
        if {$turn ne ""} {
            set y_turn [expr {$y_top - 1.0}]
            shape metal2 [expr {min([X $xi], [X $turn]) - 0.15}] [expr {$y_turn - 0.15}] [expr {max([X $xi], [X $turn]) + 0.15}] [expr {$y_top}]
            set xi $turn
            set y_top $y_turn
        }
        if {$row == 0} {
            set y_turn [expr {$y_base - 1.0 - 0.7 * $i}]
            shape metal2 [expr {[X $xi] - 0.15}] [expr {$y_turn - 0.15}] [expr {[X $xi] + 0.15}] $y_top
            shape metal2 [expr {min([X $xi], [X $target]) - 0.15}] [expr {$y_turn - 0.15}] [expr {max([X $xi], [X $target]) + 0.15}] [expr {$y_turn + 0.15}]
            set xi $target
            set y_top $y_turn
        }
        set key $rail$type$bit
        set y $track($key)
        shape metal2 [expr {[X $xi] - 0.15}] $y [expr {[X $xi] + 0.15}] $y_top
        via2_pad [X $xi] $y
        lappend reach_track($key) [X $xi]
        incr i
    }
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
        if {[dict exists $trim $type]} { set cy [expr {$cy - ($row_h - $w) / 2}] }
        mim c[incr k] $w $w $x $cy $flip
        bottom_drop $x $cy $w $flip $row $rail$bottom
        top_drop $x $cy $w $flip $row $rail$top
        lappend map($row) [list $x $rail$type]

        if {[dict exists $trim $type]} {
            set own [expr {($rail eq "i") == !$flip}]
            set spare [expr {$quad eq "a" ? 1 : ($own ? 0 : "-")}]
            set s [expr {$flip ? -1 : 1}]
            quarter $type $rail $spare [expr {$x - $s * $w / 2}] $s [expr {$cy + $w / 2}] $row
        }
    }
}

# Rail risers from the switch cells below up to their tracks
foreach key [array names exit] {
    lassign [split $key ,] type bit
    foreach rail {i q} x [list $exit($key) [expr {$span - $exit($key)}]] {
        set y $track($rail$type$bit)
        shape metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
        via2_pad $x $y
        lappend reach_track($rail$type$bit) $x
    }
}
foreach key $tracks {
    set xs $reach_track($key)
    set y $track($key)
    shape metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.17}]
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
    reach ${rail}t $x 0.25
    set xb [expr {$x + $s * ($u / 2 + 1.0)}]
    riser $xb $y_unit $bar($rail$bottom)
    via3_pad $xb $bar($rail$bottom)
    reach $rail$bottom $xb 0.25
}

# ======================================================================
# Plate bars
# ======================================================================

foreach net [array names reach] {
    lassign $reach($net) x0 x1
    set y0 [expr {$bar($net) - $bar_h($net) / 2}]
    set y1 [expr {$bar($net) + $bar_h($net) / 2}]
    shape metal4 $x0 $y0 $x1 $y1
    pin $net metal4 $x0 $y0 [expr {$x0 + 0.5}] $y1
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
