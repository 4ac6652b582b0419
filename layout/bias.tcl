# ----------------------------------------------------------------------
# bias.tcl   Layout of the constant-gm bias reference
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
drc off
snap internal
foreach f [glob -nocomplain bias.mag bias.gds] { file delete $f }
load bias

# ======================================================================
# Sizes (um)
# ======================================================================

set mirror_l   4        ;# M1 M2 M8 to M11
set core_w     8        ;# M1 M2
set out_w      16       ;# M8 to M11
set unit_w     2        ;# M3 to M7, M14
set unit_l     1
set kick_w     1        ;# M15
set pull_w     0.42     ;# M12 M13
set pull_l     10
set res_w      1.0      ;# R1
set res_l      42.3
set gap        0.3      ;# ring to ring in a row
set channel    0.6      ;# start-up rings to pfet rings
set ring_li    0.17

# Rows, left to right: device, finger width, nets of the left and right
# stripe and of the gate. The matched devices sit mirror-symmetric about
# M3 and about the pair M1 M2, with a tied-off dummy at each end.
set prow [list \
    DP1 $out_w  vdda vdda vdda \
    M8  $out_w  vdda ib1  pb   \
    M9  $out_w  vdda ib2  pb   \
    M1  $core_w vdda nb   pb   \
    M2  $core_w pb   vdda pb   \
    M10 $out_w  ib3  vdda pb   \
    M11 $out_w  ib4  vdda pb   \
    DP2 $out_w  vdda vdda vdda]
set nrow [list \
    DN1 $unit_w vss  vss  vss  \
    M4  $unit_w rs   pb   nb   \
    M5  $unit_w rs   pb   nb   \
    M3  $unit_w nb   vss  nb   \
    M6  $unit_w pb   rs   nb   \
    M7  $unit_w pb   rs   nb   \
    DN2 $unit_w vss  vss  vss  \
    M14 $unit_w vss  su   nb   \
    M15 $kick_w pb   vss  su]

# ======================================================================
# Kit devices
# ======================================================================

set dev     [dict create]
set written {}

proc R {v} { expr {round($v * 200.0) / 200.0} }
proc D {name key} { global dev; dict get $dev $name $key }

# Rectangles of a generated cell by layer, in um
proc cell_rects {cell} {
    set g [dict create]
    set f [open $cell.mag]
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line - layer]} { continue }
        if {[regexp {^(rect|string FIXED_BBOX) (\S+) (\S+) (\S+) (\S+)} $line - kind a b c d]} {
            set key [expr {$kind eq "rect" ? $layer : "fixed"}]
            dict lappend g $key [lmap v [list $a $b $c $d] {expr {$v * 0.005}}]
        }
    }
    close $f
    return $g
}

# Quarter turn clockwise about the cell origin
proc turn {r rot} {
    lassign $r a b c d
    if {!$rot} { return $r }
    list $b [expr {-$c}] $d [expr {-$a}]
}

proc shift {r dx dy} {
    lassign $r a b c d
    lmap v [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]] {R $v}
}

# Bounding box of the metal1 that touches r
proc metal_on {g r} {
    lassign $r x0 y0 x1 y1
    foreach m [dict get $g metal1] {
        lassign $m a b c d
        if {$a <= [lindex $r 2] && [lindex $r 0] <= $c && $b <= [lindex $r 3] && [lindex $r 1] <= $d} {
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
    }
    list $x0 $y0 $x1 $y1
}

# Kit device with its ring (the cell's FIXED_BBOX) anchored at x and y:
# ax is l, c or r and ay is b, c or t. Keeps the ring, the stripe and
# gate-pad metal and the resistor heads in layout coordinates.
proc kit {name gen params x ax y ay {rot 0}} {
    global dev written
    box 0 0 0 0
    set p [sky130::${gen}_defaults]
    foreach {k v} $params { dict set p $k $v }
    magic::gencell sky130::$gen $name {*}$p
    set cell [instance list celldef $name]
    if {$cell ni $written} {
        cellname filepath $cell [pwd]
        writeall force $cell
        lappend written $cell
    }
    set g [cell_rects $cell]

    # origin from the anchor
    lassign [turn [lindex [dict get $g fixed] 0] $rot] f0 f1 f2 f3
    switch $ax { l { set ox [expr {$x - $f0}] } r { set ox [expr {$x - $f2}] } default { set ox $x } }
    switch $ay { b { set oy [expr {$y - $f1}] } t { set oy [expr {$y - $f3}] } default { set oy $y } }
    set ox [R $ox]
    set oy [R $oy]

    # Magic's box follows the paint, checkpaint aside
    set e0 1e9
    set e1 1e9
    dict for {layer rects} $g {
        if {$layer in {checkpaint fixed}} { continue }
        foreach r $rects {
            lassign [turn $r $rot] a b
            set e0 [expr {min($e0, $a)}]
            set e1 [expr {min($e1, $b)}]
        }
    }
    select cell $name
    if {$rot} { clockwise 90 }
    lassign [box values] bx by
    set mx [expr {round(($ox + $e0) * 200) - $bx}]
    set my [expr {round(($oy + $e1) * 200) - $by}]
    if {$mx >= 0} { move e $mx } else { move w [expr {-$mx}] }
    if {$my >= 0} { move n $my } else { move s [expr {-$my}] }
    select clear

    set d [dict create ring [shift [list $f0 $f1 $f2 $f3] $ox $oy]]
    foreach {key layers index} {stripes {pdiffc ndiffc} 0 pads polycont 1 heads xpolycontact 0} {
        set boxes {}
        foreach layer $layers {
            if {![dict exists $g $layer]} { continue }
            foreach r [dict get $g $layer] {
                lappend boxes [shift [turn [metal_on $g $r] $rot] $ox $oy]
            }
        }
        dict set d $key [lsort -real -index $index $boxes]
    }
    dict set dev $name $d
}

proc mos {name type w l x ax y ay args} {
    kit $name sky130_fd_pr__$type [concat [list w $w l $l nf 1] $args] $x $ax $y $ay
}

# Ring edge l, b, r or t (centre line of the ring)
proc ring {name side} {
    lindex [D $name ring] [lsearch {l b r t} $side]
}

proc stripe {name i} { lindex [D $name stripes] $i }
proc pad {name i} { lindex [D $name pads] $i }
proc mid {r axis} {
    set i [expr {$axis eq "x" ? 0 : 1}]
    R [expr {([lindex $r $i] + [lindex $r [expr {$i + 2}]]) / 2.0}]
}

# ======================================================================
# Wiring primitives
# ======================================================================

proc via12 {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc m2v {x y0 y1} {
    shape metal2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.16}]
}

proc m2h {y x0 x1} {
    shape metal2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.13}]
}

proc tag {net layer x y} {
    box [R $x]um [R $y]um [R $x]um [R $y]um
    label $net c $layer
}

# Stripe tied through metal1 to its own ring edge
proc tie {name i side} {
    lassign [stripe $name $i] x0 y0 x1 y1
    if {$side eq "t"} {
        shape metal1 $x0 $y1 $x1 [ring $name t]
    } else {
        shape metal1 $x0 [ring $name b] $x1 $y0
    }
}

# Diode: stripe joined to the gate pad beside its end
proc diode {name i} {
    lassign [stripe $name $i] x0 y0 x1 y1
    lassign [pad $name 0] p0 q0 p1 q1
    set inner [expr {$i == 0 ? $p0 + 0.3 : $p1 - 0.3}]
    if {$q0 > $y1} {
        shape metal1 [expr {min($x0, $inner)}] [expr {$y1 - 0.3}] [expr {max($x1, $inner)}] $q1
    } else {
        shape metal1 [expr {min($x0, $inner)}] $q0 [expr {max($x1, $inner)}] [expr {$y0 + 0.3}]
    }
}

# Dummy: stripes, gate pad and ring edge in one plate
proc dummy {name side} {
    lassign [stripe $name 0] x0 y0
    lassign [stripe $name 1] - - x1 y1
    if {$side eq "t"} {
        shape metal1 $x0 [expr {$y1 - 0.3}] $x1 [expr {[ring $name t] + 0.115}]
    } else {
        shape metal1 $x0 [expr {[ring $name b] - 0.115}] $x1 [expr {$y0 + 0.3}]
    }
}

# ======================================================================
# Placement
# ======================================================================

# R1 along the bottom, the upper side of its ring in the vss rail. The
# kit draws res_high_po only at 0.35 to 5.73 um in five steps, so R1 keeps
# the schematic's 1 um through the 0.69 um generator with its limits opened.
kit R1 sky130_fd_pr__res_high_po_0p69 [list w $res_w l $res_l wmin 0.35 wmax 5.73 \
    viagl 100 viagr 100] 0 c 0.3 b 1
set yN [R [expr {[ring R1 t] + $ring_li + 0.4}]]

# Start-up pair M13 under M12 at the right end of the nfet row
mos M13 pfet_01v8 $pull_w $pull_l [expr {[ring R1 r] - 0.6}] r [expr {$yN + 0.6}] b viagr 100
set xs [ring M13 l]
mos M12 pfet_01v8 $pull_w $pull_l $xs l [expr {[ring M13 t] + $ring_li + $gap}] b \
    topc 0 viagt 100

# nfet row from the start-up pair leftwards, every ring on one bottom line
set names [lreverse [lmap {n w a b g} $nrow {set n}]]
set x [expr {$xs - $ring_li - 0.8}]
foreach name $names {
    set i [lsearch $nrow $name]
    set w [lindex $nrow $i+1]
    if {[string match DN* $name]} {
        mos $name nfet_01v8 $w $unit_l $x r $yN b topc 0 botc 1 viagb 100
    } else {
        mos $name nfet_01v8 $w $unit_l $x r $yN b topc 1 botc 0 viagb 100
    }
    set x [expr {[ring $name l] - $ring_li - $gap}]
}

# pfet row, centred, every ring on one centre line
set yPb [R [expr {max([ring M12 t], [ring M3 t]) + $ring_li + $channel}]]
mos probe pfet_01v8 $out_w $mirror_l 0 c 0 c topc 0 viagt 100
set pw [expr {[ring probe r] - [ring probe l]}]
set ph [expr {[ring probe t] - [ring probe b]}]
select cell probe
delete
dict unset dev probe
set pitch [R [expr {$pw + $ring_li + $gap}]]
set yP [R [expr {$yPb + $ph / 2.0}]]
set k [expr {-([llength $prow] / 5 - 1) / 2.0}]
foreach {name w a b g} $prow {
    set x [R [expr {$k * $pitch}]]
    if {[string match DP* $name]} {
        mos $name pfet_01v8 $w $mirror_l $x c $yP c topc 1 botc 0 viagt 100 viagb 100
    } else {
        mos $name pfet_01v8 $w $mirror_l $x c $yP c topc 0 botc 1 viagt 100
    }
    set k [expr {$k + 1}]
}
set yPt [ring M8 t]

# ======================================================================
# Supplies and wells
# ======================================================================

set xl [expr {[ring R1 l] - 0.115}]
set xr [expr {[ring R1 r] + 0.115}]
shape metal1 $xl [expr {[ring R1 t] - 0.115}] $xr [expr {$yN + 0.115}]
shape metal1 [ring DP1 l] [expr {$yPt - 0.115}] [ring DP2 r] [expr {$yPt + 0.385}]

# M12 and M13 share their n-well with the pfet row. M12's ring reaches
# vdda through the dummy above it, and M13's through the right side of M12's
lassign [D M12 ring] l2 - r2 t2
shape nwell [expr {$l2 - 0.265}] [expr {$t2 + 0.2}] [expr {$r2 + 0.265}] [expr {$yPb - 0.2}]
shape metal1 [expr {[ring DP2 l] + 0.8}] $t2 [expr {[ring DP2 r] - 0.8}] [ring DP2 b]
shape metal1 [expr {$r2 - 0.115}] [expr {[ring M13 t] - 0.3}] [expr {$r2 + 0.115}] [expr {$t2 + 0.115}]

# ======================================================================
# Devices
# ======================================================================

# pfet row
foreach {name w a b g} $prow {
    if {[string match DP* $name]} {
        dummy $name t
        continue
    }
    foreach net [list $a $b] i {0 1} {
        lassign [stripe $name $i] x0 y0 x1 y1
        set x [R [expr {($x0 + $x1) / 2.0}]]
        switch -glob $net {
            vdda { shape metal1 $x0 $y1 $x1 $yPt }
            ib*  {
                via12 $x [expr {$y1 - 0.3}]
                m2v $x [expr {$y1 - 0.3}] [expr {$yPt + 0.6}]
                set top($net) $x
            }
            nb   { via12 $x [expr {$y0 + 0.3}]; set xnb $x; set ynb [expr {$y0 + 0.3}] }
            pb   { diode $name $i }
        }
    }
}

# Gate bar on the bottom pads of the mirror row
lassign [pad M8 0] - q0 - q1
set ypb [R [expr {($q0 - 0.125 + $q1) / 2.0}]]
shape metal1 [lindex [pad M8 0] 0] [expr {$q0 - 0.125}] [lindex [pad M11 0] 2] $q1
foreach name {M1 M2} {
    set x [mid [pad $name 0] x]
    shape metal1 [expr {$x - 0.2}] $ypb [expr {$x + 0.2}] [lindex [pad $name 0] 3]
}
tag pb metal1 [mid [pad M8 0] x] $ypb

# nfet row
foreach {name w a b g} $nrow {
    if {[string match DN* $name]} {
        dummy $name b
        continue
    }
    foreach net [list $a $b] i {0 1} {
        lassign [stripe $name $i] x0 y0 x1 y1
        set x [R [expr {($x0 + $x1) / 2.0}]]
        switch $net {
            vss { tie $name $i b }
            rs  { via12 $x [expr {$y0 + 0.3}]; lappend rsx $x; set yrs [R [expr {$y0 + 0.3}]] }
            pb  {
                set y [R [expr {$y1 - 0.3}]]
                via12 $x $y
                m2v $x $y $ypb
                via12 $x $ypb
            }
            nb  { diode $name $i }
            su  { set xsu $x }
        }
    }
}

# Gate bar on the top pads of M4 to M7, with a metal2 hop over DN2 to M14
lassign [pad M4 0] x0 q0 - q1
set ynbar [R [expr {($q0 + $q1 + 0.125) / 2.0}]]
shape metal1 $x0 $q0 [lindex [pad M7 0] 2] [expr {$q1 + 0.125}]
set xa [R [expr {[lindex [pad M7 0] 2] - 0.3}]]
set xb [mid [pad M14 0] x]
via12 $xa $ynbar
via12 $xb $ynbar
m2h $ynbar $xa $xb
tag nb metal1 [mid [pad M4 0] x] $ynbar

# nb from the drain of M1 down to the bar
m2v $xnb $ynb $ynbar
via12 $xnb $ynbar

# Sources of M4 to M7 along one bus to the head of R1
lassign [lindex [D R1 heads] 0] h0 h1 h2 h3
set xh [mid [list $h0 $h1 $h2 $h3] x]
set yh [mid [list $h0 $h1 $h2 $h3] y]
m2h $yrs $xh [tcl::mathfunc::max {*}$rsx]
m2v $xh $yh $yrs
via12 $xh $yh
tag rs metal2 $xh $yrs

# Other head of R1 up to the vss rail
lassign [lindex [D R1 heads] 1] h0 h1 h2 h3
shape metal1 [expr {$h2 - 0.5}] $h1 $h2 [ring R1 t]

# ======================================================================
# Start-up
# ======================================================================

# su: drain of M14 low under M15's pb via, up to the gate of M15, and
# across from the drain of M13
set ysu [R [expr {[lindex [stripe M14 1] 1] + 0.2}]]
via12 $xsu $ysu
set x15 [mid [pad M15 0] x]
lassign [pad M15 0] - q0 - q1
set y15 [R [expr {$q0 + 0.16}]]
shape metal1 [expr {$x15 - 0.13}] $q0 [expr {$x15 + 0.13}] [expr {$q0 + 0.32}]
via12 $x15 $y15
m2h $ysu $xsu $x15
m2v $x15 $ysu $y15
set x13 [mid [stripe M13 0] x]
set y13 [mid [stripe M13 0] y]
via12 $x13 $y13
m2h $y13 $x15 $x13
tag su metal2 [R [expr {($x13 + $x15) / 2.0}]] $y13

# sm: drain of M12 to the source of M13
set xsm [mid [stripe M12 1] x]
set y12 [mid [stripe M12 1] y]
set y13s [mid [stripe M13 1] y]
via12 $xsm $y12
via12 $xsm $y13s
m2v $xsm $y13s $y12
tag sm metal2 $xsm [R [expr {($y12 + $y13s) / 2.0}]]

# Source of M12 on its ring, both gates on vss
tie M12 0 t
set xg [mid [pad M13 0] x]
shape metal1 [expr {$xg - 0.2}] [lindex [pad M13 1] 1] [expr {$xg + 0.2}] [lindex [pad M12 0] 3]
shape metal1 [expr {$xg - 0.2}] [expr {$yN + 0.1}] [expr {$xg + 0.2}] [lindex [pad M13 0] 3]

# ======================================================================
# Ports
# ======================================================================

set ytop [R [expr {$yPt + 0.76}]]
foreach net {ib1 ib2 ib3 ib4} {
    set x $top($net)
    pin $net metal2 [expr {$x - 0.13}] [expr {$ytop - 0.5}] [expr {$x + 0.13}] $ytop
}
pin vdda metal1 [ring DP1 l] [expr {$yPt - 0.115}] [expr {[ring DP1 l] + 1.0}] [expr {$yPt + 0.385}]
pin vss  metal1 $xl [expr {[ring R1 t] - 0.115}] [expr {$xl + 1.0}] [expr {$yN + 0.115}]

select top cell
set x0 [expr {min([ring R1 l], [ring DP1 l]) - 0.4}]
set x1 [expr {max([ring R1 r], [ring DP2 r]) + 0.4}]
property FIXED_BBOX "[expr {round($x0 * 200)}] 0 [expr {round($x1 * 200)}] [expr {round($ytop * 200)}]"
writeall force bias
gds write bias.gds
puts "bias [format %.2f [expr {$x1 - $x0}]] x [format %.2f $ytop] um"
quit -noprompt
