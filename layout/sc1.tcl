# ----------------------------------------------------------------------
# sc1.tcl   First-stage switched-capacitor network, I and Q rails
# ----------------------------------------------------------------------

set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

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
proc riser {x y0 y1} { shape metal3 [expr {$x - 0.17}] [expr {min($y0,$y1) - 0.19}] [expr {$x + 0.17}] [expr {max($y0,$y1) + 0.19}] }
proc via3_pad {x y} {
    shape metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via2_pad {x y} {
    shape metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2_at $x $y
}

# ----------------------------------------------------------------------
# Rail port positions, read from the rail cell
# ----------------------------------------------------------------------
set fp [open rail1.mag]
foreach line [split [read $fp] "\n"] {
    if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line - x0 y0 x1 y1 name]} {
        set y($name) [expr {($y0 + $y1) / 400.0}]
    } elseif {[regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)} $line - w h]} {
        set width [expr {$w / 200.0}]
        set rail_h [expr {$h / 200.0}]
    }
}
close $fp

foreach f [glob -nocomplain sc1.mag sc1.gds] { file delete $f }
load sc1

# Q is the mirror of I, overlapping it by 0.8 um at the axis so that the
# deep n-wells of the two switch rows merge instead of violating spacing.
set xr [expr {2 * $width - 0.8}]
proc mirror_x {x} { global xr; return [expr {$xr - $x}] }

box 0um 0um 0um 0um
getcell rail1
identify xi
box [expr {$width - 0.8}]um 0um [expr {$width - 0.8}]um 0um
getcell rail1
identify xq
lassign [box values] x0
sideways
select cell xq
lassign [box values] x1
move e [expr {($x0 - $x1) / 200.0}]um
select clear

# ----------------------------------------------------------------------
# Extra units: I holds a 1.07 and a 1.73 um unit per side, Q a 1.35 and
# a 2.16 um plate, above the n bars and below the p bars
# ----------------------------------------------------------------------
proc unit {inst u cx cy} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p wmin 1.0
    dict set p lmin 1.0
    dict set p w $u
    dict set p l $u
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$p
    tech unlock *
    global unit_cells
    lappend unit_cells [instance list celldef $inst]
    select cell $inst
    move to [expr {$cx - 0.2 - $u / 2}]um [expr {$cy - 0.2 - $u / 2}]um
    select clear
}

foreach {inst u xc side bot} {
    XCs1in 1.07 14 n bs  XCc1in 1.73 24 n bc  XCs1ip 1.07 14 p bs  XCc1ip 1.73 24 p bc
    XCs1qn 1.35 14 n bs  XCc1qn 2.16 24 n bc  XCs1qp 1.35 14 p bs  XCc1qp 2.16 24 p bc
} {
    set dir [expr {$side eq "n" ? -1 : 1}]
    set yc [expr {$y(s$side) - $dir * 6.0}]
    if {[string index $inst 4] eq "q"} { set xc [mirror_x $xc] }
    unit $inst $u $xc $yc

    # top plate through a metal4 tab
    set yv [expr {$yc + $dir * ($u / 2 + 1.65)}]
    shape metal4 [expr {$xc - 0.3}] $yc [expr {$xc + 0.3}] [expr {$yv + $dir * 0.25}]
    via3_pad $xc $yv
    riser $xc $yv $y(t$side)
    via3_pad $xc $y(t$side)

    # bottom plate straight down in metal3
    set xb [expr {$xc + $u / 2 + 1.0}]
    shape metal3 [expr {$xb - 0.17}] $yc [expr {$xb + 0.17}] $y($bot$side)
    via3_pad $xb $y($bot$side)
}

# ----------------------------------------------------------------------
# Cross-coupling and output wiring around the rails
# ----------------------------------------------------------------------
set ytop_a [expr {$rail_h + 1.75}]
set ytop_c [expr {$rail_h + 3.35}]
set ybot_b -1.5
set ybot_d -3.1
set ybot_e -4.7
set ybot_f -6.3
proc track {y x0 x1} { shape metal4 [expr {min($x0,$x1) - 0.25}] [expr {$y - 0.4}] [expr {max($x0,$x1) + 0.25}] [expr {$y + 0.4}] }

# bus line carried out past the rail edge in metal2
proc extend {yl x0 x1} { shape metal2 $x0 [expr {$yl - 0.15}] $x1 [expr {$yl + 0.15}] }

# I outputs to the Q cross lines and back
foreach {xa yfrom yline xb ydest} [list \
        -1.0 $y(outp) $ytop_a  [expr {$xr + 1.8}] $y(crossp) \
        -3.4 $y(outn) $ybot_b  [expr {$xr + 2.6}] $y(crossn) \
        [expr {$xr + 1.0}] $y(outp) $ytop_c  -1.8 $y(crossn) \
        [expr {$xr + 3.4}] $y(outn) $ybot_d  -2.6 $y(crossp)] {
    via3_pad $xa $yfrom
    riser $xa $yfrom $yline
    via3_pad $xa $yline
    track $yline $xa $xb
    via3_pad $xb $yline
    riser $xb $yline $ydest
    via2_at $xb $ydest
    if {$xb < 0} { extend $ydest $xb 6.1 } else { extend $ydest [expr {$xr - 6.1}] $xb }
    shape metal2 [expr {$xb - 0.2}] [expr {$ydest - 0.15}] [expr {$xb + 0.2}] [expr {$ydest + 0.15}]
}

# amplifier pins carried to the side edges
foreach net {sn sp outp outn} {
    shape metal4 -5.6 [expr {$y($net) - 0.3}] 0 [expr {$y($net) + 0.3}]
    shape metal4 $xr [expr {$y($net) - 0.3}] [expr {$xr + 5.6}] [expr {$y($net) + 0.3}]
}

# ----------------------------------------------------------------------
# I trim lines tied to code 16
# ----------------------------------------------------------------------
set x_vss  -4.2
set x_vddd -5.0
foreach pre {trima trimc} {
    foreach k {0 1 2 3 4} {
        set hi [expr {$k == 4}]
        foreach net [list $pre$k ${pre}b$k] level [list $hi [expr {!$hi}]] {
            set x [expr {$level ? $x_vddd : $x_vss}]
            extend $y($net) $x 6.1
            via2_pad $x $y($net)
        }
    }
}
set ytie [expr {$y(trima0) + 0.3}]
foreach {x yb} [list $x_vss $ybot_e $x_vddd $ybot_f] {
    riser $x $yb [expr {$y(trimcb4) - 0.3}]
    shape metal3 [expr {$x - 0.17}] $yb [expr {$x + 0.17}] $ytie
    via3_pad $x $yb
}

# ----------------------------------------------------------------------
# Trim and reset inverters for the Q rail, one standard-cell row
# ----------------------------------------------------------------------
set xrow [expr {$xr + 8.0}]
set yrow 96.0
set x $xrow
proc stdcell {name inst x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell sky130_fd_sc_hd__$name
    identify $inst
    select clear
}
stdcell tapvpwrvgnd_1 tap0 $x $yrow
set x [expr {$x + 0.46}]
set inv {xia0 inv_1 trima0 trimab0 xia1 inv_1 trima1 trimab1 xia2 inv_1 trima2 trimab2
         xia3 inv_1 trima3 trimab3 xia4 inv_1 trima4 trimab4 xic0 inv_1 trimc0 trimcb0
         xic1 inv_1 trimc1 trimcb1 xic2 inv_1 trimc2 trimcb2 xic3 inv_1 trimc3 trimcb3
         xic4 inv_1 trimc4 trimcb4 xirst inv_2 rst rstb}
set k 0
foreach {inst cell a yout} $inv {
    stdcell $cell $inst $x $yrow
    stdcell fill_1 fill[incr k] [expr {$x + 1.38}] $yrow
    stdcell tapvpwrvgnd_1 tap[incr k] [expr {$x + 1.84}] $yrow
    stdcell fill_1 fill[incr k] [expr {$x + 2.3}] $yrow
    set xa [expr {$x + ($cell eq "inv_1" ? 0.445 : 0.23)}]
    set xy [expr {$x + ($cell eq "inv_1" ? 0.905 : 0.69)}]
    set yp [expr {$yrow + 1.19}]
    foreach net [list $a $yout] xp [list $xa $xy] xs [list [expr {$x - 0.055}] [expr {$x + 1.405}]] {
        shape viali [expr {$xp - 0.085}] [expr {$yp - 0.085}] [expr {$xp + 0.085}] [expr {$yp + 0.085}]
        shape metal1 [expr {min($xp,$xs) - 0.145}] [expr {$yp - 0.115}] [expr {max($xp,$xs) + 0.145}] [expr {$yp + 0.115}]
        shape metal1 [expr {$xs - 0.2}] [expr {$yp - 0.2}] [expr {$xs + 0.2}] [expr {$yp + 0.2}]
        shape via1 [expr {$xs - 0.13}] [expr {$yp - 0.13}] [expr {$xs + 0.13}] [expr {$yp + 0.13}]
        via2_pad $xs $yp
        riser $xs $yp $y($net)
        via2_at $xs $y($net)
        extend $y($net) [expr {$xr - 6.1}] [expr {$xs + 0.2}]
    }
    set x [expr {$x + 2.76}]
}
stdcell tapvpwrvgnd_1 tap1 $x $yrow
set xend [expr {$x + 0.46}]

# row supplies
foreach {xs ys yb} [list [expr {$xrow + 0.23}] $yrow $ybot_e [expr {$xend - 0.23}] [expr {$yrow + 2.72}] $ybot_f] {
    shape via1 [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}]
    via2_pad $xs $ys
    riser $xs $ys $yb
    via3_pad $xs $yb
}
track $ybot_e $x_vss [expr {$xrow + 0.23}]
track $ybot_f $x_vddd [expr {$xend - 0.23}]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
foreach {name net} {iinn sn iinp sp ioutp outp ioutn outn} {
    pin $name metal4 -5.6 [expr {$y($net) - 0.3}] -5.1 [expr {$y($net) + 0.3}]
}
foreach {name net} {qinn sn qinp sp qoutp outp qoutn outn} {
    pin $name metal4 [expr {$xr + 5.1}] [expr {$y($net) - 0.3}] [expr {$xr + 5.6}] [expr {$y($net) + 0.3}]
}
foreach {name net} {inip inp inin inn vrefp vrefp vrefn vrefn vcm vcm ph1 ph1 ph1b ph1b ph1e ph1e ph1eb ph1eb
                    ph2 ph2 ph2b ph2b ph2e ph2e ph2eb ph2eb rst rst vdda vdda
                    ni add nib addb pi sub pib subb} {
    shape metal2 5.8 [expr {$y($net) - 0.15}] 6.1 [expr {$y($net) + 0.15}]
    pin $name metal2 5.8 [expr {$y($net) - 0.15}] 6.1 [expr {$y($net) + 0.15}]
}
foreach {name net} {inqp inp inqn inn nq add nqb addb pq sub pqb subb
                    trima0 trima0 trima1 trima1 trima2 trima2 trima3 trima3 trima4 trima4
                    trimc0 trimc0 trimc1 trimc1 trimc2 trimc2 trimc3 trimc3 trimc4 trimc4} {
    shape metal2 [expr {$xr - 6.1}] [expr {$y($net) - 0.15}] [expr {$xr - 5.8}] [expr {$y($net) + 0.15}]
    pin $name metal2 [expr {$xr - 6.1}] [expr {$y($net) - 0.15}] [expr {$xr - 5.8}] [expr {$y($net) + 0.15}]
}
pin vss  metal4 -4.45 [expr {$ybot_e - 0.4}] -3.95 [expr {$ybot_e + 0.4}]
pin vddd metal4 -5.25 [expr {$ybot_f - 0.4}] -4.75 [expr {$ybot_f + 0.4}]

select top cell
set x0 -5.6
set y0 [expr {$ybot_f - 0.4}]
set x1 [expr {max($xend, $xr + 5.6)}]
set y1 [expr {$ytop_c + 0.4}]
property FIXED_BBOX "[expr {round($x0 * 200)}] [expr {round($y0 * 200)}] [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]"
writeall force sc1 {*}[lsort -unique $unit_cells]
gds write sc1.gds
puts "sc1 [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
quit -noprompt
