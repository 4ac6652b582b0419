# ----------------------------------------------------------------------
# rail1.tcl   One first-stage integrator rail, both sides
# ----------------------------------------------------------------------

set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

proc shape {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    label $name c $layer
    port make
}

proc via2_at {x y} { shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3_at {x y} { shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc riser {x y0 y1} { shape metal3 [expr {$x - 0.17}] [expr {min($y0,$y1) - 0.19}] [expr {$x + 0.17}] [expr {max($y0,$y1) + 0.19}] }

# metal2 pad with via2
proc via2_pad {x y} {
    shape metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2_at $x $y
}

# metal3 pad with via3
proc via3_pad {x y} {
    shape metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3_at $x $y
}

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
# Plate half: eight fixed plates of one side and their bars
# ======================================================================

# bar order from the switch side: t bs bc bd bf ci s
set bar_y  {{0.4 2.0} {2.6 3.4} {4.0 4.8} {5.4 6.2} {6.8 7.6} {8.2 9.0} {9.6 11.2}}
set bar_k  {t 0 bs 1 bc 2 bd 3 bf 4 ci 5 s 6}
set slot_x 31.8
set slot_y 30.4
set half_w [expr {4 * $slot_x}]
set half_h [expr {12.5 + 2 * $slot_y}]

# row, column, name, size, top bar and bottom bar (row 1 faces the switches)
set plates {
    1 0 Cs   18.47 t bs
    1 1 Ci0  24.85 s ci
    1 2 Ci1  24.85 s ci
    1 3 Cc   28.55 t bc
    0 0 Cd0  26.52 t bf
    0 1 Cdac 19.14 t bd
    0 2 Cd1  26.52 t bf
    0 3 Cd2  26.52 t bf
}

proc plate {inst u cx cy} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p wmin 1.0
    dict set p lmin 1.0
    dict set p w $u
    dict set p l $u
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$p
    tech unlock *
    global plate_cells
    lappend plate_cells [instance list celldef $inst]
    select cell $inst
    move to [expr {$cx - 0.2 - $u / 2}]um [expr {$cy - 0.2 - $u / 2}]um
    select clear
}

proc plate_half {} {
    global bar_y bar_k slot_x slot_y half_w half_h plates
    foreach f [glob -nocomplain rail1c.mag rail1c.gds] { file delete $f }
    load rail1c

    # bars
    foreach {net k} $bar_k {
        lassign [lindex $bar_y $k] y0 y1
        shape metal4 0 $y0 $half_w $y1
        pin $net metal4 0 $y0 0.5 $y1
    }

    # plates, capacitor centred in its slot
    foreach {row col name u top bot} $plates {
        set cx [expr {($col + 0.5) * $slot_x}]
        set cy [expr {12.5 + (1.5 - $row) * $slot_y}]
        plate $name $u $cx $cy
        set centre($row,$col) [list $cx $cy]

        # bottom plate down in metal2 to its bar
        set xf [expr {$cx + $u / 2 + 0.6}]
        set yb [expr {[lindex $bar_y [dict get $bar_k $bot] 0] + 0.4}]
        set yv [expr {$cy - $u / 2 + 0.6}]
        via2_at $xf $yv
        shape metal2 [expr {$xf - 0.2}] [expr {$yb - 0.2}] [expr {$xf + 0.2}] [expr {$yv + 0.2}]
        via2_at $xf $yb
        via3_pad $xf $yb
    }

    # Top plates in metal5 through metal4 tabs, because via4 may not sit
    # on the capacitor contact itself. Row 0 is strapped in the gap
    # between the rows and brought down over Cs and Cc.
    set ys 43.4
    foreach {row col} {0 0 0 1 0 2 0 3 1 0 1 1 1 2 1 3} {
        lassign $centre($row,$col) cx cy
        set u [lindex $plates [expr {($row == 1 ? 0 : 24) + $col * 6 + 3}]]
        set yv [expr {$row == 0 ? $ys : 12.2}]
        shape metal4 [expr {$cx - 0.6}] [expr {$yv - 0.6}] [expr {$cx + 0.6}] [expr {$cy - $u / 2 + 1.0}]
        shape via4 [expr {$cx - 0.59}] [expr {$yv - 0.59}] [expr {$cx + 0.59}] [expr {$yv + 0.59}]
    }
    shape metal5 [expr {[lindex $centre(0,0) 0] - 0.8}] [expr {$ys - 0.8}] [expr {[lindex $centre(0,3) 0] + 0.8}] [expr {$ys + 0.8}]
    foreach {col net ytop} [list 0 t $ys 3 t $ys 1 s 12.2 2 s 12.2] {
        set cx [lindex $centre(1,$col) 0]
        lassign [lindex $bar_y [dict get $bar_k $net]] b0 b1
        shape metal5 [expr {$cx - 0.8}] $b0 [expr {$cx + 0.8}] [expr {$ytop + 0.8}]
        set ym [expr {($b0 + $b1) / 2}]
        shape via4 [expr {$cx - 0.59}] [expr {$ym - 0.59}] [expr {$cx + 0.59}] [expr {$ym + 0.59}]
    }

    select top cell
    property FIXED_BBOX "0 0 [expr {round($half_w * 200)}] [expr {round($half_h * 200)}]"
    global plate_cells
    writeall force rail1c {*}[lsort -unique $plate_cells]
}

plate_half

# ======================================================================
# Rail
# ======================================================================

foreach f [glob -nocomplain rail1.mag rail1.gds] { file delete $f }
load rail1

set sw_width {swtg 5.17 swtg2 5.69 swtg4 6.65 swtg8 9.19 swtg16 14.31}
set sw_ncy 3.58
set sw_pcy 11.125
set trim_w 44.5
set row_h  42.64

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
set x_half [expr {$width - $half_w - 1.0}]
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
# Plate halves, the p side turned about the rail centre
# ----------------------------------------------------------------------
place rail1c cn $x_half $y_half 0
box ${x_half}um 0um ${x_half}um 0um
getcell rail1c
identify cp
lassign [box values] x0 y0 x1 y1
clockwise 180
set dx [expr {2 * $x_half + $half_w - ($x0 + $x1) / 200.0}]
set dy [expr {$half_h - ($y0 + $y1) / 200.0}]
move e ${dx}um
move n ${dy}um
select clear

foreach side {n p} {
    foreach net {t bs bc bd bf ci s} {
        lassign [lindex $bar_y [dict get $bar_k $net]] y0 y1
        set yb [bar $side $net]
        set hw [expr {($y1 - $y0) / 2}]
        shape metal4 0 [expr {$yb - $hw}] $x_half [expr {$yb + $hw}]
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

    # trim arrays
    foreach cell {trims trimc} x [list $x_trims $x_trimc] bar [list bs bc] {
        set ch [expr {$cell eq "trims" ? 40.0 : $row_h}]
        set y [expr {$side eq "n" ? [row_y n 0] : [row_y p $ch]}]
        place $cell x$cell$side $x $y $flip $ch

        # t: metal4 bridge from the array bar to the plate bar
        set xt [expr {$x + 20.25}]
        shape metal4 $xt [row_y $side [expr {$ch - 0.6}]] [expr {$xt + 4.0}] [bar $side t]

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
