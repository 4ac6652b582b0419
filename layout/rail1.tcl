# ----------------------------------------------------------------------
# rail1.tcl   One first-stage integrator rail, both sides
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

# Flips keep the cell inside its drawn frame (FIXED_BBOX), not its
# geometry, so that mirrored rows line up to the grid.
proc place {cell inst x y flip {height 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    if {$flip} {
        lassign [box values] - y0 - y1
        upsidedown
        set shift [expr {$height - ($y0 + $y1) / 200.0 + 2 * $y}]
        move n ${shift}um
    }
    select clear
}

# ======================================================================
# Plate bars
# ======================================================================

# The plates are in cap1, above and below the rail. Each bar leaves for
# its cap1 bar on a metal3 jumper at the rail edge.
# bar order from the switch side: t bs bc bd bf ci s
set bar_y  {{0.4 2.0} {2.6 3.4} {4.0 4.8} {5.4 6.2} {6.8 7.6} {8.2 9.0} {9.6 11.2}}
set bar_k  {t 0 bs 1 bc 2 bd 3 bf 4 ci 5 s 6}
set half_h 12.0
set jumpers {t 16.0 bs 17.5 bc 19.0 bd 20.5 bf 22.0 ci 23.5 s 25.0}

# ======================================================================
# Rail
# ======================================================================

foreach f [glob -nocomplain rail1.mag rail1.gds] { file delete $f }
load rail1

set sw_width {swtg 5.17 swtg2 5.69 swtg4 6.65 swtg8 9.19 swtg16 14.31}
set sw_ncy 3.58
set sw_pcy 11.125
set trim_w 44.5
set trim_h 27.0
set row_h  27.6

# bit-node exits of the trim switch cells, from their labels
foreach cell {trims trimc} {
    set fp [open $cell.mag]
    set xs {}
    foreach text [split [read $fp] "\n"] {
        if {[regexp {^rlabel metal2 (-?\d+) \S+ (-?\d+) \S+ \S+ e(\d)$} $text - x0 x1 k]} {
            lappend xs [list $k [expr {($x0 + $x1) / 400.0}]]
        }
    }
    close $fp
    dict set exits $cell [lmap e [lsort -index 0 $xs] {lindex $e 1}]
}

# Switch cells with the roles of their a and b bars and their gate lines.
# A role up:X rises to plate bar X, down:X drops to bus line X, and jog:X
# crosses to bar X of the other side.
set row_n {
    xtvn   swtg16 up:t    down:vcm   ph1e  ph1eb
    xtsn2  swtg16 up:t    up:s       ph2e  ph2eb
    xrstn  swtg2  up:s    up:ci      rst   rstb
    xinn   swtg2  down:in up:bs      ph1   ph1b
    xaddn  swtg2  down:refa up:bd    add   addb
    xsubn  swtg2  down:refs up:bd    sub   subb
    xfbn   swtg8  down:fb up:bf      ph1   ph1b
    xcrn   swtg4  down:cross up:bc   ph1   ph1b
    xshs   swtg2  up:bs   jog:bs     ph2   ph2b
    xshf   swtg8  up:bf   jog:bf     ph2   ph2b
}
set row_p [string map {xtvn xtvp xtsn2 xtsp2 xrstn xrstp xinn xinp xaddn xaddp xsubn xsubp xfbn xfbp xcrn xcrp} \
    [lrange $row_n 0 47]]
lappend row_p xshd swtg2 jog:bd up:bd ph2 ph2b xshc swtg4 jog:bc up:bc ph2 ph2b

set role_n {vcm vcm in inp refa vrefp_u refs vrefn_u fb outn_u cross crossp}
set role_p {vcm vcm in inn refa vrefn_l refs vrefp_l fb outp_l cross crossn}

# Bus lines from the top. The lines in shared run to the axis, where the
# mirrored Q rail continues them.
set bus {
    inp crossp vrefp_u vrefn_u outn_u vcm vdda ph1 ph1b ph1e ph1eb ph2 ph2e
    ph2b ph2eb rst rstb add addb sub subb
    trima0 trima1 trima2 trima3 trima4 trimab0 trimab1 trimab2 trimab3 trimab4
    trimc0 trimc1 trimc2 trimc3 trimc4 trimcb0 trimcb1 trimcb2 trimcb3 trimcb4
    outp_l vrefn_l vrefp_l crossn inn
}
set shared {vrefp_u vrefn_u vcm vdda ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vrefn_l vrefp_l}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
set x_trims 6.0
set x_sub   [expr {$x_trims + $trim_w - 0.8}]
proc row_end {row} {
    global sw_width x_sub trim_w
    set x $x_sub
    foreach {inst cell a b clk clkb} $row { set x [expr {$x + [dict get $sw_width $cell] - 0.8}] }
    return [expr {$x + $trim_w}]
}
set width  [expr {max([row_end $row_n], [row_end $row_p])}]
set x_trimc [expr {$width - $trim_w}]
set y_prow [expr {$half_h + 0.6}]
set y_bus0 [expr {$y_prow + $row_h + 0.46}]
set y_bus1 [expr {$y_bus0 + 0.5 + 0.6 * [llength $bus] + 0.1}]
set y_nrow [expr {$y_bus1 + 0.4}]
set y_half [expr {$y_nrow + $row_h + 0.6}]
set height [expr {$y_half + $half_h}]
set yc     [expr {($y_nrow + $y_prow + $row_h) / 2}]

set i 0
foreach net $bus {
    set line($net) [expr {$y_bus1 - 0.5 - 0.6 * $i - 0.15}]
    incr i
}

# bar centre (k) on side n or p, in rail coordinates
proc bar {side net} {
    global bar_y bar_k y_half half_h
    lassign [lindex $bar_y [dict get $bar_k $net]] y0 y1
    set y [expr {($y0 + $y1) / 2}]
    return [expr {$side eq "n" ? $y_half + $y : $half_h - $y}]
}

# row-local y to rail y
proc row_y {side y} {
    global y_nrow yc
    set y [expr {$y_nrow + $y}]
    return [expr {$side eq "n" ? $y : 2 * $yc - $y}]
}

# ----------------------------------------------------------------------
# Plate bars and their jumpers
# ----------------------------------------------------------------------
# The bars stop 1 um short of the axis, where the mirrored Q rail overlaps.
# The summing-node bar s stops after its last switch.
proc plate_bar {side net x1} {
    global bar_y bar_k
    lassign [lindex $bar_y [dict get $bar_k $net]] y0 y1
    set yb [bar $side $net]
    set hw [expr {($y1 - $y0) / 2}]
    shape metal4 0 [expr {$yb - $hw}] $x1 [expr {$yb + $hw}]
}
set s_end [dict get $jumpers s]
foreach side {n p} {
    foreach {net x} $jumpers {
        set yb [bar $side $net]
        if {$net ne "s"} { plate_bar $side $net [expr {$width - 1.0}] }

        set edge [expr {$side eq "n" ? $height : 0}]
        via3_pad $x $yb
        shape metal3 [expr {$x - 0.17}] $yb [expr {$x + 0.17}] $edge
    }
}

# ----------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------
set jog_x {bs 0.8 bf 1.6 bd 2.4 bc 3.2}
set jog_y {bs 8.0 bf 11.0 bd 8.0 bc 11.0}

foreach side {n p} row [list $row_n $row_p] roles [list $role_n $role_p] {
    set far [expr {$side eq "n" ? "p" : "n"}]
    set flip [expr {$side eq "p"}]

    # trim switches; their units are in cap1
    foreach cell {trims trimc} x [list $x_trims $x_trimc] bar [list bs bc] {
        set y [expr {$side eq "n" ? [row_y n 0] : [row_y p $trim_h]}]
        place $cell x$cell$side $x $y $flip $trim_h

        # bit nodes straight on to the rail edge
        set edge [expr {$side eq "n" ? $height : 0}]
        foreach xe [dict get $exits $cell] k {0 1 2 3 4} {
            set xe [expr {$x + $xe}]
            shape metal2 [expr {$xe - 0.2}] [row_y $side [expr {$trim_h - 0.2}]] [expr {$xe + 0.2}] $edge
            if {$side eq "n"} {
                box [expr {$xe - 0.2}]um [expr {$edge - 0.3}]um [expr {$xe + 0.2}]um ${edge}um
                label x[string index $cell 4]$k c metal2
            }
        }

        # b: out of the cell's b line beside the switch row
        set xb [expr {$x + 0.9}]
        set yb [row_y $side 23.67]
        shape metal2 [expr {$x + 0.6}] [row_y $side 23.52] [expr {$x + 1.2}] [row_y $side 23.82]
        via2_at $xb $yb
        riser $xb $yb [bar $side $bar]
        via3_pad $xb [bar $side $bar]

        # bit lines down to the bus
        set pre [expr {$cell eq "trims" ? "trima" : "trimc"}]
        set preb [expr {$cell eq "trims" ? "trimab" : "trimcb"}]
        for {set k 0} {$k < 5} {incr k} {
            foreach net [list $pre$k $preb$k] idx [list [expr {2 * $k}] [expr {2 * $k + 1}]] dx {4.3 5.1} {
                set xv [expr {$x + $dx + 4.37 * $k}]
                set yl [row_y $side [expr {0.55 + 0.6 * $idx}]]
                via2_at $xv $yl
                riser $xv $yl $line($net)
                via2_at $xv $line($net)
            }
        }
    }

    # vcm and vdda rails of the whole row to the bus
    # a short row is carried on to the trimc cell by a bridge of well and rails
    set gap0 [expr {[row_end $row] - $trim_w + 0.8}]
    if {$gap0 < $x_trimc + 0.8} {
        set gx0 [expr {$gap0 - 0.6}]
        set gx1 [expr {$x_trimc + 0.6}]
        shape nwell $gx0 [row_y $side 6.5] $gx1 [row_y $side 23.12]
        shape dnwell $gx0 [row_y $side 6.9] $gx1 [row_y $side 22.72]
        shape metal1 $gx0 [row_y $side 8.18] $gx1 [row_y $side 8.41]
        shape metal1 $gx0 [row_y $side 22.34] $gx1 [row_y $side 22.57]
    }

    # the vdda tap sits where the mirrored Q rail puts its own
    foreach net {vcm vdda} x [list [expr {$x_trims + 0.2}] [expr {$width - 0.4}]] yl {8.295 22.455} {
        set y [row_y $side $yl]
        shape metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via2_pad $x $y
        riser $x $y $line($net)
        via2_at $x $line($net)
    }

    # switch cells
    set x $x_sub
    foreach {inst cell ra rb clk clkb} $row {
        set w [dict get $sw_width $cell]
        set y [expr {$side eq "n" ? [row_y n 6.5] : [row_y p [expr {6.5 + 16.62}]]}]
        place $cell $inst $x $y $flip 16.62

        foreach role [list $ra $rb] xb [list [expr {$x + 0.8}] [expr {$x + $w - 0.8}]] {
            lassign [split $role :] kind net
            switch -- $kind {
                up {
                    if {$net eq "s"} { set s_end [expr {max($s_end, $xb)}] }
                    set y [row_y $side 20.84]
                    via2_at $xb $y
                    riser $xb $y [bar $side $net]
                    via3_pad $xb [bar $side $net]
                }
                down {
                    set y [row_y $side 9.55]
                    set net [dict get $roles $net]
                    via2_at $xb $y
                    riser $xb $y $line($net)
                    via2_at $xb $line($net)
                }
                jog {
                    set y [row_y $side [expr {6.5 + [dict get $jog_y $net]}]]
                    set xj [dict get $jog_x $net]
                    via2_pad $xb $y
                    via3_pad $xb $y
                    shape metal4 [expr {$xj - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
                    via3_pad $xj $y
                    riser $xj $y [bar $far $net]
                    via3_pad $xj [bar $far $net]
                }
            }
        }
        foreach net [list $clk $clkb] xg [list [expr {$x + $w / 2 - 0.5}] [expr {$x + $w / 2 + 0.5}]] \
                yg [list [expr {6.5 + $sw_ncy + 1.6}] [expr {6.5 + $sw_pcy - 4.65}]] {
            set y [row_y $side $yg]
            via2_at $xg $y
            riser $xg $y $line($net)
            via2_at $xg $line($net)
        }
        set x [expr {$x + $w - 0.8}]
    }
}

foreach side {n p} { plate_bar $side s [expr {$s_end + 0.6}] }

# ----------------------------------------------------------------------
# Bus, output links and joints
# ----------------------------------------------------------------------
foreach net $bus {
    set y $line($net)
    set x0 [expr {$net in {outn_u outp_l} ? 3.7 : 5.8}]
    set x1 [expr {$net in $shared ? $width : $width - 1.5}]
    shape metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}
foreach {x net side} {4.0 outp_l n 4.8 outn_u p} {
    riser $x $line($net) [bar $side ci]
    via2_at $x $line($net)
    via3_pad $x [bar $side ci]
}
foreach {x a b} [list [expr {$width - 1.2}] vrefp_u vrefp_l [expr {$width - 2.1}] vrefn_u vrefn_l] {
    riser $x $line($a) $line($b)
    via2_at $x $line($a)
    via2_at $x $line($b)
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
foreach {name side net} {sn n s sp p s outp n ci outn p ci tn n t tp p t bsn n bs bsp p bs bcn n bc bcp p bc} {
    set y [bar $side $net]
    pin $name metal4 0 [expr {$y - 0.3}] 0.5 [expr {$y + 0.3}]
}
foreach net $bus {
    if {$net in {outn_u outp_l vrefp_l vrefn_l}} continue
    set name [string map {_u ""} $net]
    set y $line($net)
    pin $name metal2 5.8 [expr {$y - 0.15}] 6.1 [expr {$y + 0.15}]
}

select top cell
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
writeall force rail1
gds write rail1.gds
puts "rail1 [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
