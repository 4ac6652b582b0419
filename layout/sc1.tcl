# ----------------------------------------------------------------------
# sc1.tcl   First-stage switched-capacitor network, I and Q rails
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ----------------------------------------------------------------------
# Rail port positions, read from the rail cell
# ----------------------------------------------------------------------
set fp [open rail1.mag]
foreach line [split [read $fp] "\n"] {
    if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line - x0 y0 x1 y1 name]} {
        set y($name) [expr {($y0 + $y1) / 400.0}]
        if {[regexp {^x[sc]\d$} $name]} { lappend trim_exits [expr {($x0 + $x1) / 400.0}] }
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
# Capacitor arrays: cap1 above the rails for the n plates, and turned
# upside down below them for the p plates
# ----------------------------------------------------------------------
set fp [open cap1.mag]
foreach line [split [read $fp] "\n"] {
    if {[regexp {^rlabel metal4 \S+ (-?\d+) \S+ (-?\d+) \S+ (\S+)$} $line - y0 y1 name]} {
        set cap_bar($name) [expr {($y0 + $y1) / 400.0}]
    } elseif {[regexp {^string FIXED_BBOX -?\d+ 0 -?\d+ (\d+)} $line - h]} {
        set cap_h [expr {$h / 200.0}]
    }
}
close $fp

# both arrays clear the cross-coupling tracks above and below the rails
set y_capn [expr {$rail_h + 4.5}]
set y_capp -7.2
proc cap_y {side net} {
    global cap_bar y_capn y_capp
    expr {$side eq "n" ? $y_capn + $cap_bar($net) : $y_capp - $cap_bar($net)}
}

getcell cap1 child 0 0 parent 0 ${y_capn}um
identify xcapn
select clear
getcell cap1 child 0 0 parent 0 0
identify xcapp
select cell xcapp
lassign [box values] - y0 - y1
upsidedown
move n [expr {$y_capp - ($y0 + $y1) / 200.0}]um
select clear

# Rail bar jumpers, at the x of layout/rail1.tcl on the I rail and
# mirrored on the Q rail
set jumpers {t 16.0 bs 17.5 bc 19.0 bd 20.5 bf 22.0 ci 23.5 s 25.0}
foreach {net x} $jumpers {
    set cap_net [string map {ci o} $net]
    foreach rail {i q} xj [list $x [mirror_x $x]] {
        foreach side {n p} edge [list $rail_h 0] {
            set yb [cap_y $side $rail$cap_net]
            shape metal3 [expr {$xj - 0.17}] $edge [expr {$xj + 0.17}] $yb
            via3_pad $xj $yb
        }
    }
}

# Trim bit nodes from the switch cells to the units in cap1
foreach x $trim_exits {
    foreach xe [list $x [mirror_x $x]] {
        shape metal2 [expr {$xe - 0.2}] $rail_h [expr {$xe + 0.2}] $y_capn
        shape metal2 [expr {$xe - 0.2}] $y_capp [expr {$xe + 0.2}] 0
    }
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

# dummy plates and shields to vss
foreach side {n p} {
    set yb [cap_y $side vss]
    shape metal4 [expr {$x_vss - 0.25}] [expr {$yb - 0.4}] 0.5 [expr {$yb + 0.4}]
    via3_pad $x_vss $yb
    riser $x_vss $ybot_e $yb
}

# ----------------------------------------------------------------------
# Trim and reset inverters for the Q rail, one standard-cell row
# ----------------------------------------------------------------------
# The row sits below the bus lines, so that its input risers go up and its
# supply risers down without overlapping.
set xrow [expr {$xr + 8.0}]
set yrow [expr {$y(inp) - 48.55}]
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
set y0 [expr {$y_capp - $cap_h}]
set x1 [expr {max($xend, $xr + 5.6)}]
set y1 [expr {$y_capn + $cap_h}]
property FIXED_BBOX "[expr {round($x0 * 200)}] [expr {round($y0 * 200)}] [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]"
writeall force sc1
gds write sc1.gds
puts "sc1 [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
quit -noprompt
