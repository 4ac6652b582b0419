# ----------------------------------------------------------------------
# stage1.tcl   First complex stage: sc1 between two ota1
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

set ports {ioutp ioutn qoutp qoutn inip inin inqp inqn vrefp vrefn vcm
           ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
           trima0 trima1 trima2 trima3 trima4 trimc0 trimc1 trimc2 trimc3 trimc4
           rst ibi ibq vdda vddd vss}

# ports numbered in the order of layout/stage1.spice
proc pin {name layer x0 y0 x1 y1} {
    global ports
    shape $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# ----------------------------------------------------------------------
# Pin positions of the placed cells
# ----------------------------------------------------------------------
proc labels {cell layer} {
    set found {}
    set fp [open $cell.mag]
    foreach line [split [read $fp] "\n"] {
        if {[regexp "^rlabel $layer (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\S+ (\\S+)$" $line - x0 y0 x1 y1 name]} {
            dict lappend found $name [lmap v [list $x0 $y0 $x1 $y1] {expr {$v / 200.0}}]
        }
    }
    close $fp
    return $found
}

# sc1 keeps its own coordinates. Its amplifier pins are metal4 stubs at
# the side edges, its ports the metal2 ends of the bus lines.
set sc [dict merge [labels sc1 metal4] [labels sc1 metal2]]
proc sc {name i} { global sc; lindex [dict get $sc $name] 0 $i }
proc yc {name} { expr {([sc $name 1] + [sc $name 3]) / 2.0} }
set axis [expr {([sc iinn 0] + [sc qinn 2]) / 2.0}]
set pin_end(-1) [sc iinn 2]
set pin_end(1)  [sc qinn 0]
set bus_end(-1) [sc inip 2]
set bus_end(1)  [sc inqp 0]

# ota1 pins are metal3 stubs on its bottom edge, centred on x = 0
set ota {}
dict for {name boxes} [labels ota1 metal3] {
    foreach b $boxes {
        lassign $b x0 y0 x1
        if {$y0 == 0} { dict lappend ota $name [list [expr {($x0 + $x1) / 2.0}] [expr {$x1 - $x0}]] }
    }
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
foreach f [glob -nocomplain stage1.mag stage1.gds] { file delete $f }
load stage1

getcell sc1 child 0 0 parent 0 0
identify xsc
select cell xsc
lassign [lmap v [box values] {expr {$v / 200.0}}] - sc_bottom sc_right sc_top
select clear

# Distances d are counted from the axis, outwards on either side. The Q
# columns clear the trim inverter row of sc1 and the I side mirrors them.
set pitch  1.2
set d_via  [expr {$sc_right + 1.0 - $axis}]
set d0     [expr {$d_via + $pitch}]
proc col {k} { global d0 pitch; expr {$d0 + $k * $pitch} }
set d_vdda [expr {[col 25] + 1.9}]
set d_vss  [expr {$d_vdda + 2.6}]
set d_edge [expr {$d_vss + 2.5}]

# The amplifier centre height keeps its four signal wires, which cross
# every column in metal3, clear of the via stacks on the bus lines.
set y_ota  [expr {[yc inip] - 30.05}]
set y_bot  [expr {$sc_bottom - 1.8}]
set y_top  [expr {$sc_top + 1.6}]

proc X {side d} { global axis; expr {$axis + $side * $d} }

# The I amplifier is turned a quarter to face east and the Q amplifier
# is its mirror image, so both put their own x on the stage's y.
foreach {inst side} {xotai -1 xotaq 1} {
    box 0 0 0 0
    getcell ota1
    identify $inst
    select cell $inst
    if {$side < 0} {
        clockwise 270
    } else {
        clockwise 90
        upsidedown
    }
    lassign [lmap v [box values] {expr {$v / 200.0}}] x0 y0 x1 y1
    set depth [expr {$x1 - $x0}]
    set xe [X $side $d_edge]
    move to [expr {$side < 0 ? $xe - $depth : $xe}]um [expr {$y_ota - ($y1 - $y0) / 2}]um
    select clear
}

# ----------------------------------------------------------------------
# Wiring primitives
# ----------------------------------------------------------------------
proc trunk {side d y0 y1 {w 0.6}} {
    set x [X $side $d]
    shape metal4 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

proc via3_at {x y {w 0.32} {h 0.32}} {
    shape via3 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Amplifier pin along metal3 to its column
proc from_ota {side net d {which 0} {w_trunk 0.6}} {
    global ota y_ota d_edge
    lassign [lindex [dict get $ota $net] $which] xo w
    set y [expr {$y_ota + $xo}]
    set x [X $side $d]
    shape metal3 [X $side [expr {$d_edge + 0.2}]] [expr {$y - $w / 2}] [expr {$x - $side * $w_trunk / 2}] [expr {$y + $w / 2}]
    if {$w > 0.5} {
        via3_at $x $y [expr {$w_trunk - 0.4}] [expr {$w - 0.2}]
    } else {
        via3_at $x $y
    }
    return $y
}

# Column to the end of a bus line of sc1, metal2 through a stacked via
proc to_bus {side net d} {
    global bus_end
    set y [yc $net]
    set x [X $side $d]
    shape metal2 $bus_end($side) [expr {$y - 0.15}] [expr {$x + $side * 0.3}] [expr {$y + 0.15}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    shape metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via3_at $x $y
    return $y
}

# Column to an amplifier pin of sc1 along metal4
proc to_pin {side net d} {
    global pin_end
    set y [yc $net]
    shape metal4 [X $side $d] [expr {$y - 0.3}] $pin_end($side) [expr {$y + 0.3}]
    return $y
}

# As to_pin, but in metal3 across the columns nearer the axis
proc jog {side net d} {
    global d_via
    set y [yc $net]
    set x [X $side $d]
    set xv [X $side $d_via]
    via3_at $x $y
    shape metal3 [expr {$x + $side * 0.3}] [expr {$y - 0.2}] [expr {$xv - $side * 0.3}] [expr {$y + 0.2}]
    via3_at $xv $y
    shape metal4 [expr {$xv - 0.3}] [expr {$y - 0.3}] [expr {$xv + 0.3}] [expr {$y + 0.3}]
    to_pin $side $net $d_via
    return $y
}

proc port_at {name side d y} {
    set x [X $side $d]
    pin $name metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y > 0 ? $y - 0.6 : $y + 0.6}]
}

# ----------------------------------------------------------------------
# Amplifier inputs and outputs
# ----------------------------------------------------------------------
# Each output column runs on to its stage port, so the input beside it
# crosses that column in metal3.
foreach side {-1 1} rail {i q} {
    set y [from_ota $side outn [col 0]]
    to_pin $side ${rail}outn [col 0]
    trunk $side [col 0] $y_bot [expr {$y + 0.3}]
    port_at ${rail}outn $side [col 0] $y_bot

    set y [from_ota $side outp [col 1]]
    to_pin $side ${rail}outp [col 1]
    trunk $side [col 1] [expr {$y - 0.3}] $y_top
    port_at ${rail}outp $side [col 1] $y_top

    set y0 [from_ota $side inp [col 2]]
    set y1 [jog $side ${rail}inp [col 2]]
    trunk $side [col 2] [expr {$y1 - 0.3}] [expr {$y0 + 0.3}]

    set y0 [from_ota $side inn [col 3]]
    set y1 [jog $side ${rail}inn [col 3]]
    trunk $side [col 3] [expr {$y0 - 0.3}] [expr {$y1 + 0.3}]
}

# ----------------------------------------------------------------------
# Stage ports on the bus lines of sc1
# ----------------------------------------------------------------------
set bus(-1) {inip up vrefp up vrefn up ph1e up ph1eb up ph2e down ph2eb down
             rst down ni down nib down pi down pib down inin down}
set bus(1)  {inqp up nq down nqb down pq down pqb down
             trima0 down trima1 down trima2 down trima3 down trima4 down
             trimc0 down trimc1 down trimc2 down trimc3 down trimc4 down inqn down}
foreach side {-1 1} {
    set k 4
    foreach {net dir} $bus($side) {
        set y [to_bus $side $net [col $k]]
        if {$dir eq "up"} {
            trunk $side [col $k] [expr {$y - 0.3}] $y_top
            port_at $net $side [col $k] $y_top
        } else {
            trunk $side [col $k] $y_bot [expr {$y + 0.3}]
            port_at $net $side [col $k] $y_bot
        }
        incr k
    }
}

# ----------------------------------------------------------------------
# Phases, common mode and bias of the amplifiers
# ----------------------------------------------------------------------
# Both amplifiers tap the same bus lines, and the I side holds the ports.
foreach side {-1 1} {
    foreach {net k} {ph2b 21 ph1b 22 vcm 23 ph2 24 ph1 25} {
        set y0 [from_ota $side $net [col $k]]
        set y1 [to_bus $side $net [col $k]]
        set lo [expr {min($y0, $y1) - 0.3}]
        set hi [expr {max($y0, $y1) + 0.3}]
        if {$side < 0 && $y1 < $y0} {
            set hi $y_top
            port_at $net $side [col $k] $y_top
        } elseif {$side < 0} {
            set lo $y_bot
            port_at $net $side [col $k] $y_bot
        }
        trunk $side [col $k] $lo $hi
    }

    set y [from_ota $side ibias [col 20]]
    trunk $side [col 20] $y_bot [expr {$y + 0.3}]
    port_at [expr {$side < 0 ? "ibi" : "ibq"}] $side [col 20] $y_bot
}

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------
set y_vss [yc vss]
foreach side {-1 1} {
    set lo [from_ota $side vdda $d_vdda 0 2.0]
    set hi [from_ota $side vdda $d_vdda 1 2.0]
    to_bus $side vdda $d_vdda
    trunk $side $d_vdda [expr {$side < 0 ? $y_bot : $lo - 0.5}] [expr {$hi + 0.5}] 2.0

    from_ota $side vss $d_vss 0 2.0
    set hi [from_ota $side vss $d_vss 1 2.0]
    trunk $side $d_vss [expr {$side < 0 ? $y_bot : $y_vss - 0.4}] [expr {$hi + 0.5}] 2.0

    # vss track of sc1 carried out in metal4, then across the columns in metal3
    set xv [X $side $d_via]
    set x_track [expr {$side < 0 ? [sc vss 2] : $pin_end(1) + 0.5}]
    shape metal4 $x_track [expr {$y_vss - 0.4}] [expr {$xv + $side * 0.3}] [expr {$y_vss + 0.4}]
    via3_at $xv $y_vss
    shape metal3 [expr {$xv - $side * 0.3}] [expr {$y_vss - 0.4}] [X $side [expr {$d_vss + 1.0}]] [expr {$y_vss + 0.4}]
    via3_at [X $side $d_vss] $y_vss 1.6 0.6
}
port_at vdda -1 $d_vdda $y_bot
port_at vss  -1 $d_vss  $y_bot

# vddd of sc1 straight down to its port
set y_vddd [yc vddd]
set x_vddd [expr {[sc iinn 0] - 2.0}]
shape metal4 [sc vddd 2] [expr {$y_vddd - 0.4}] [expr {$x_vddd - 0.3}] [expr {$y_vddd + 0.4}]
shape metal4 [expr {$x_vddd - 0.3}] $y_bot [expr {$x_vddd + 0.3}] [expr {$y_vddd + 0.4}]
pin vddd metal4 [expr {$x_vddd - 0.3}] $y_bot [expr {$x_vddd + 0.3}] [expr {$y_bot + 0.6}]

# ----------------------------------------------------------------------
# Outline and output
# ----------------------------------------------------------------------
set half [expr {$d_edge + $depth}]
set x0 [X -1 $half]
set x1 [X 1 $half]
select top cell
property FIXED_BBOX "[expr {round($x0 * 200)}] [expr {round($y_bot * 200)}] [expr {round($x1 * 200)}] [expr {round($y_top * 200)}]"
writeall force stage1
gds write stage1.gds
puts "stage1 [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y_top - $y_bot}]] um"
quit -noprompt
