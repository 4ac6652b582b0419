# ----------------------------------------------------------------------
# ota1.tcl  Layout of the first-stage amplifier
# ----------------------------------------------------------------------

# ======================================================================
# Sizes under tuning (um)
# ======================================================================

set cm_side    19.0     ;# CM1 CM2, square
set rz_l       2.5      ;# RZ1 RZ2, res_high_po 1.41 um wide
set cls_side   20.0     ;# CLS1 CLS2, square
set crl_side   20.0     ;# CRL1 CRL2, square
set sln_w      2.0      ;# refresh switches, NMOS
set sln_l      0.15
set slp_w      8.0      ;# refresh switches, PMOS
set slp_l      0.35
set pair_w     5.0      ;# M1 M2, finger width
set pair_nf    12       ;# M1 M2, fingers each
set tail_w     4.0      ;# MT, finger width
set tail_nf    14

# W of M1, M2 and MT is finger width times fingers, so a new W needs
# only a new finger width here.

# Reset switches (LVT 1/0.15, gate on rst) as name, drain, source.
# Two names make a mirrored pair, given with the p-half nets.
set resets {}

# Bias devices: type, drain, gate, finger width, length, fingers
set bias {
    MB0   nfet_01v8      ibias ibias 2    1    1
    MB1   nfet_01v8      vbp   ibias 2    1    1
    MB2   nfet_01v8      vbcp  ibias 2    1    1
    MB4   nfet_01v8      vbpo  ibias 2    1    8
    MNB3  nfet_01v8      vbcn  vbcn  1    3.5  1
    MNB5  nfet_01v8      vbno  vbno  1.5  0.25 4
    MNB6  nfet_01v8      vcmb  vcmb  3.2  1.5  1
    MC    nfet_01v8      cmg   cmc   4.8  1.5  10
    MPB1  pfet_01v8      vbp   vbp   8    1    1
    MPB2  pfet_01v8_lvt  vbcp  vbcp  0.85 0.6  1
    MPB3  pfet_01v8      vbcn  vbp   8    1    1
    MPB4  pfet_01v8      vbpo  vbpo  2    0.15 4
    MPB5  pfet_01v8      vbno  vbp   8    1    8
    MPB6  pfet_01v8      vcmb  vbp   8    1    1
    MPD   pfet_01v8      cmg   cmg   8    0.5  8
}

# Fixed sizes, CMFB capacitors and switches
set cs_side    7.07
set crc_side   5.0
set scn_w      0.5
set scn_l      0.15
set scp_w      1.0
set scp_l      0.35

# ======================================================================
# Setup
# ======================================================================

set outdir [file normalize build/layout]
file mkdir $outdir
cellname create ota1
load ota1
snap internal
drc off

set dev     [dict create]
set pins    [dict create]
set written {}
set shape   {}

proc U {v} { expr {int(round($v / 0.005))} }
proc R {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [U $x1] [U $y1] [U $x2] [U $y2]
    paint $layer
}

proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ======================================================================
# Kit devices
# ======================================================================

# Geometry of a generated cell, read back from its .mag
proc geom {cn} {
    global outdir
    set f [open $outdir/$cn.mag]
    set g [dict create]
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend g $layer [list [R [expr {$a * 0.005}]] [R [expr {$b * 0.005}]] \
                                        [R [expr {$c * 0.005}]] [R [expr {$d * 0.005}]]]
        }
    }
    close $f
    return $g
}

proc extent {g layer} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach r [dict get $g $layer] {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Cell box to layout coordinates
proc abs {name r} {
    global dev
    lassign $r a b c d
    set x0 [dict get $dev $name x]
    set y0 [dict get $dev $name y]
    if {[dict get $dev $name flip]} {
        list [R [expr {$x0 - $c}]] [R [expr {$y0 + $b}]] [R [expr {$x0 - $a}]] [R [expr {$y0 + $d}]]
    } else {
        list [R [expr {$x0 + $a}]] [R [expr {$y0 + $b}]] [R [expr {$x0 + $c}]] [R [expr {$y0 + $d}]]
    }
}

# Kit cell placed by its ring box, ax and ay being l c r and b c t
proc place {name gen x ax y ay flip params} {
    global outdir dev written
    box 0 0 0 0
    set p [sky130::${gen}_defaults]
    foreach {k v} $params { dict set p $k $v }
    magic::gencell sky130::$gen $name {*}$p
    set cn [instance list celldef $name]
    if {$cn ni $written} {
        cellname filepath $cn $outdir
        writeall force $cn
        lappend written $cn
    }
    set g [geom $cn]
    lassign [cellname list property $cn FIXED_BBOX] fx1 fy1 fx2 fy2
    set hx [expr {($fx2 - $fx1) * 0.0025}]
    set hy [expr {($fy2 - $fy1) * 0.0025}]
    set fx [expr {($fx1 + $fx2) * 0.0025}]
    set fy [expr {($fy1 + $fy2) * 0.0025}]
    set s [expr {$flip ? -1 : 1}]
    switch $ax { l { set cx [expr {$x + $hx}] } r { set cx [expr {$x - $hx}] } default { set cx $x } }
    switch $ay { b { set cy [expr {$y + $hy}] } t { set cy [expr {$y - $hy}] } default { set cy $y } }

    # capacitor by its plate corner
    if {$ax eq "plate"} {
        lassign [extent $g mimcap] a b c e
        set cx [expr {$flip ? $x + $c - $fx : $x - $a + $fx}]
        set cy [expr {$y - $b + $fy}]
    }
    set x0 [R [expr {$cx - $s * $fx}]]
    set y0 [R [expr {$cy - $fy}]]

    # cell extent
    set c1 1e9
    set c2 -1e9
    set c3 1e9
    dict for {layer rects} $g {
        if {$layer eq "checkpaint"} { continue }
        foreach r $rects {
            set c1 [expr {min($c1, [lindex $r 0])}]
            set c2 [expr {max($c2, [lindex $r 2])}]
            set c3 [expr {min($c3, [lindex $r 1])}]
        }
    }
    select cell $name
    if {$flip} { sideways }
    lassign [box values] bx1 by1
    set nowx [expr {$flip ? $bx1 * 0.005 + $c2 : $bx1 * 0.005 - $c1}]
    set nowy [expr {$by1 * 0.005 - $c3}]
    set mx [expr {[U $x0] - [U $nowx]}]
    set my [expr {[U $y0] - [U $nowy]}]
    if {$mx >= 0} { move e $mx } else { move w [expr {-$mx}] }
    if {$my >= 0} { move n $my } else { move s [expr {-$my}] }

    set d [dict create x $x0 y $y0 flip $flip cell $cn geom $g \
               ring [list [R [expr {$cx - $hx}]] [R [expr {$cy - $hy}]] \
                          [R [expr {$cx + $hx}]] [R [expr {$cy + $hy}]]]]
    set stripes {}
    foreach key {ndiffc pdiffc} {
        if {![dict exists $g $key]} { continue }
        foreach r [dict get $g $key] {
            lassign $r a b c e
            lappend stripes [list [R [expr {$x0 + $s * ($a + $c) / 2.0}]] \
                                  [R [expr {$y0 + $b}]] [R [expr {$y0 + $e}]]]
        }
    }
    dict set d stripes [lsort -real -index 0 $stripes]
    set pads {}
    if {[dict exists $g polycont]} {
        foreach r [dict get $g polycont] {
            lassign $r a b c e
            lappend pads [list [R [expr {$x0 + $s * ($a + $c) / 2.0}]] \
                               [R [expr {$y0 + ($b + $e) / 2.0}]]]
        }
    }
    dict set d pads [lsort -real -index 0 $pads]
    dict set dev $name $d
    return $d
}

proc nmos {name type w l nf x ax y ay flip args} {
    place $name sky130_fd_pr__$type $x $ax $y $ay $flip \
        [concat [list w $w l $l nf $nf botc 0 viagb 100] $args]
}

proc pmos {name type w l nf x ax y ay flip args} {
    place $name sky130_fd_pr__$type $x $ax $y $ay $flip \
        [concat [list w $w l $l nf $nf topc 0 viagt 100] $args]
}

# A bias device from the table
proc bdev {name x ax y ay {inst ""}} {
    global bias
    set i [lsearch -exact $bias $name]
    lassign [lrange $bias $i+1 $i+6] type - - w l nf
    set kind [expr {[string match n* $type] ? "nmos" : "pmos"}]
    $kind [expr {$inst eq "" ? $name : $inst}] $type $w $l $nf $x $ax $y $ay 0
}

proc ring {name side} {
    global dev
    set r [dict get $dev $name ring]
    switch $side { l { lindex $r 0 } b { lindex $r 1 } r { lindex $r 2 } t { lindex $r 3 } }
}

proc top {name} { ring $name t }

# Mirrored devices, rings at -edge and +edge
proc twin {kind names type w l nf edge y ay args} {
    lassign $names left right
    $kind $left  $type $w $l $nf [expr {-$edge}] r $y $ay 0 {*}$args
    $kind $right $type $w $l $nf $edge           l $y $ay 1 {*}$args
    return [expr {-[ring $left l]}]
}

# Capacitors
proc mim {name side x y flip} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x plate $y plate $flip [list w $side l $side]
}

proc mimtwin {names side x y flip} {
    lassign $names left right
    mim $left  $side $x $y $flip
    mim $right $side [expr {-$x - $side}] $y [expr {!$flip}]
}

proc cbox {name layer} { abs $name [extent [D $name geom] $layer] }

# ======================================================================
# Wiring primitives
# ======================================================================

# Every m2, m3 and m4 wire is recorded, and a wire that comes closer
# than the spacing rule to another net's wire is reported.
proc wire {layer net x1 y1 x2 y2} {
    global shape
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set space [dict get {metal2 0.14 metal3 0.3 metal4 0.3} $layer]
    foreach s $shape {
        lassign $s l n a b c d
        if {$l ne $layer || $n eq $net} { continue }
        if {$x1 < $c + $space - 0.001 && $a < $x2 + $space - 0.001 &&
            $y1 < $d + $space - 0.001 && $b < $y2 + $space - 0.001} {
            puts "CLASH $layer $net {$x1 $y1 $x2 $y2} $n {$a $b $c $d}"
        }
    }
    lappend shape [list $layer $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc hm2 {net y x1 x2} { wire metal2 $net $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc vm2 {net x y1 y2} { wire metal2 $net [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc vm3 {net x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.2}]
    set hi [expr {max($y1, $y2) + 0.2}]
    if {$hi - $lo < 0.72} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.36}]
        set hi [expr {$mid + 0.36}]
    }
    wire metal3 $net [expr {$x - 0.17}] $lo [expr {$x + 0.17}] $hi
}

proc hm4 {net y x1 x2} {
    set lo [expr {min($x1, $x2) - 0.17}]
    set hi [expr {max($x1, $x2) + 0.17}]
    if {$hi - $lo < 0.72} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.36}]
        set hi [expr {$mid + 0.36}]
    }
    wire metal4 $net $lo [expr {$y - 0.17}] $hi [expr {$y + 0.17}]
}

proc via1 {x y} { sq via1 $x $y 0.26 }
proc via2 {net x y {dir h}} {
    vm3 $net $x $y $y
    if {$dir eq "h"} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    } else {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    }
    sq via2 $x $y 0.28
}

# Via on a diffusion stripe, with the stripe widened to hold it
proc svia {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}
proc via3 {net x y} { hm4 $net $y $x $x; sq via3 $x $y 0.32 }

# Inner net label
proc tag {net x y} {
    box values [U $x] [U $y] [U $x] [U $y]
    label $net c metal3
}

# Drops from m2 points to one m4 track, or one m3 trunk when ytrack is ""
proc route {net ytrack points} {
    lassign [lindex $points 0] x y
    tag $net $x [expr {$y eq "" ? $ytrack : $y}]
    set xs {}
    if {$ytrack eq ""} {
        set ys {}
        foreach p $points {
            lassign $p x y
            via2 $net $x $y
            lappend ys $y
        }
        vm3 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        return
    }
    foreach p $points {
        lassign $p x y
        if {$y ne ""} {
            via2 $net $x $y
            vm3 $net $x $y $ytrack
        }
        via3 $net $x $ytrack
        lappend xs $x
    }
    hm4 $net $ytrack [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# First x from x0 towards x1 where a trunk over y1..y2 clears other nets
proc freex {net x0 x1 y1 y2} {
    global shape
    set step [expr {$x1 > $x0 ? 0.05 : -0.05}]
    set lo [expr {min($y1, $y2) - 0.5}]
    set hi [expr {max($y1, $y2) + 0.5}]
    for {set x $x0} {($x - $x1) * $step <= 1e-9} {set x [expr {$x + $step}]} {
        set ok 1
        foreach s $shape {
            lassign $s l n a b c d
            if {$l ne "metal3" || $n eq $net} { continue }
            if {$x - 0.47 < $c && $a < $x + 0.47 && $lo < $d && $b < $hi} {
                set ok 0
                break
            }
        }
        if {$ok} { return [R $x] }
    }
    error "no room for $net between $x0 and $x1"
}

# Rail to strap
proc stack {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via1 $x $y
    sq via2 $x $y 0.28
}

# Pin at the bottom edge, labelled later in port order
proc pin {net x y {w 0.34}} {
    global pins
    set h [expr {$w / 2.0}]
    wire metal3 $net [expr {$x - $h}] 0 [expr {$x + $h}] [expr {$y + 0.17}]
    dict lappend pins $net [list [expr {$x - $h}] 0 [expr {$x + $h}] 0.5]
}

# m4 from a trunk into a top plate or a bottom-plate contact
proc mstub {net xv yv box} {
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 < 0.6} {
        set xt [expr {($x1 + $x2) / 2.0}]
    } else {
        set xt [expr {min(max($xv, $x1 + 0.3), $x2 - 0.3)}]
    }
    hm4 $net $yv $xv $xt
    wire metal4 $net [expr {$xt - 0.17}] [expr {$yv - 0.17}] [expr {$xt + 0.17}] [expr {$y1 + 0.5}]
}

# ======================================================================
# Device contacts
# ======================================================================

proc D {name key} { global dev; dict get $dev $name $key }
proc sx {name i} { lindex [D $name stripes] $i 0 }
proc bus {name net} { global dev; dict get $dev $name bus $net }
proc by {name net} { lindex [bus $name $net] 0 }

# Stripe vias and buses.  nets names each stripe from left to right: "-"
# leaves it open and "rail" ties a source to the ring.  rows puts a net's
# bus at the top (t), centre (c), bottom (b) or a height above the contacts.
proc sd {name nets {rows {}}} {
    global dev
    set pch [string match *pfet* [D $name cell]]
    lassign [D $name ring] rx1 ry1 rx2 ry2
    set xs [dict create]
    set ys [dict create]
    foreach st [D $name stripes] net $nets {
        lassign $st x y1 y2
        if {$net eq "-"} { continue }
        if {$net eq "rail"} {
            if {$pch} {
                rect metal1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $ry2
            } else {
                rect metal1 [expr {$x - 0.115}] $ry1 [expr {$x + 0.115}] $y1
            }
            continue
        }
        set row [expr {[dict exists $rows $net] ? [dict get $rows $net] : "c"}]
        switch $row {
            t       { set y [expr {$y2 - 0.2}] }
            b       { set y [expr {$y1 + 0.2}] }
            c       { set y [expr {($y1 + $y2) / 2.0}] }
            default { set y [expr {$y1 + $row}] }
        }
        if {$y2 - $y1 < 0.6} { set y [expr {($y1 + $y2) / 2.0}] }
        set y [R $y]
        svia $x $y
        dict lappend xs $net $x
        dict set ys $net $y
    }
    dict for {net list} $xs {
        set y [dict get $ys $net]
        set x1 [expr {[tcl::mathfunc::min {*}$list] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$list] + 0.2}]
        if {[llength $list] == 1} {
            # a lone via gets a pad that stretches along the stripe
            set x [lindex $list 0]
            wire metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        } else {
            hm2 $net $y $x1 $x2
        }
        dict set dev $name bus $net [list $y $x1 $x2]
    }
}

# Gate bar over the pads above (t) or below (b) the channel, with vias
# and an m2 bar when a net is given
proc gate {name side {net ""}} {
    global dev
    set yc [D $name y]
    set pads {}
    foreach p [D $name pads] {
        if {($side eq "t") == ([lindex $p 1] > $yc)} { lappend pads $p }
    }
    set y [lindex $pads 0 1]
    set x1 [expr {[lindex $pads 0 0] - 0.16}]
    set x2 [expr {[lindex $pads end 0] + 0.16}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    if {$net ne ""} {
        foreach p $pads { via1 [lindex $p 0] $y }
        set x1 [expr {$x1 - 0.04}]
        set x2 [expr {$x2 + 0.04}]
        hm2 $net $y $x1 $x2
        dict set dev $name gate [list $y $x1 $x2]
    }
    return [list $y $x1 $x2]
}

# Interleaved gate contacts, both bars joined past the end stripes
proc bars {name} {
    lassign [gate $name t] yt
    lassign [gate $name b] yb
    set xa [expr {[sx $name 0] - 0.35}]
    set xb [expr {[sx $name end] + 0.35}]
    foreach y [list $yt $yb] {
        rect metal1 [expr {$xa - 0.07}] [expr {$y - 0.13}] [expr {$xb + 0.07}] [expr {$y + 0.13}]
    }
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.07}] [expr {$yb - 0.13}] [expr {$x + 0.07}] [expr {$yt + 0.13}]
    }
}

# Sources of an interleaved device reach the ring through m2 stubs
proc stubs {name net idx} {
    lassign [bus $name $net] y
    lassign [D $name ring] rx1 ry1 rx2 ry2
    set pch [string match *pfet* [D $name cell]]
    set yr [expr {$pch ? $ry2 + 0.15 : $ry1 - 0.15}]
    set ye [expr {$pch ? $yr + 0.16 : $yr - 0.16}]
    foreach i $idx {
        set x [sx $name $i]
        vm2 $net $x $y $ye
        via1 $x $yr
    }
}

# Supply rail along a row
proc rail {net y x1 x2} {
    if {$net eq "vss"} {
        rect metal1 $x1 [expr {$y - 0.685}] $x2 [expr {$y + 0.115}]
    } else {
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.685}]
    }
}

# n-half net names
set nside {inp inn foldp foldn o1p o1n snkp snkn outp outn ngp ngn zp zn
           lsap lsan lsbp lsbn crap cran crbp crbn}
proc nn {nets} { global nside; string map $nside $nets }

# Diode connection
proc diode {name net i} {
    lassign [D $name gate] yg
    set x [sx $name $i]
    set yd [by $name $net]
    set xg [lindex [D $name pads] 0 0]
    hm2 $net $yg $xg $x
    vm2 $net $x $yg $yd
}

# Stripe nets
proc alt {n a b} {
    set l {}
    for {set i 0} {$i <= $n} {incr i} { lappend l [expr {$i % 2 ? $b : $a}] }
    return $l
}

proc evens {n} {
    set l {}
    for {set i 0} {$i <= $n} {incr i 2} { lappend l $i }
    return $l
}

# Gate bar extended to x
proc gext {name net x} {
    lassign [D $name gate] y x1 x2
    hm2 $net $y [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}]
}

# ======================================================================
# Placement
# ======================================================================

set gap   0.8
set npgap 2.2

# Row N2: tail, sinks and NMOS bias
set yN2 3.0
nmos MT nfet_01v8 $tail_w 1 $tail_nf 0 c $yN2 b 0

# The output trunks cross this row at the x that the stage wiring
# expects, so MNB6 sits inside them and MB4 outside.
set xout -14.02
bdev MNB6 [expr {[ring MT l] - $gap}] r $yN2 b
if {[ring MNB6 l] < $xout + $gap / 2} {
    error "MNB6 reaches the output trunk at x = $xout"
}
set xl [expr {$xout + $gap / 2}]
foreach name {MB4 MB2 MNB5 MNB3} {
    bdev $name [expr {$xl - $gap}] r $yN2 b
    set xl [ring $name l]
}
set xr [ring MT r]
foreach name {MB0 MC MB1} {
    bdev $name [expr {$xr + $gap}] l $yN2 b
    set xr [ring $name r]
}
set xo [expr {max(-$xl, $xr) + $gap}]
nmos MN9  nfet_01v8 5 1 4 [expr {-$xo}] r $yN2 b 0
nmos MN10 nfet_01v8 5 1 4 $xo l $yN2 b 1
set yN2t [expr {max([top MN9], [top MT], [top MC])}]

# Row N1: input pair with dummies, output NMOS, cascodes, reset switches
set yN1 [expr {$yN2t + $gap}]
place M12 sky130_fd_pr__nfet_01v8_lvt 0 c $yN1 b 0 \
    [list w $pair_w l 0.3 nf [expr {2 * $pair_nf + 2}] viagb 100]
set edge [expr {[ring M12 r] + $gap}]
twin nmos {MNO1 MNO2} nfet_01v8 3 0.25 20 $edge $yN1 b
set x9 [dict get $dev MN9 x]
nmos MN7 nfet_01v8 5 0.3 2 $x9 c $yN1 b 0
nmos MN8 nfet_01v8 5 0.3 2 [expr {-$x9}] c $yN1 b 1

# Reset switches: pairs outside MN7 and MN8, single ones between MNO and MN7
set edge [expr {-[ring MN7 l] + $gap}]
set slots [list [R [expr {([ring MNO1 l] + [ring MN7 r] + 0.16) / 2.0}]]]
lappend slots [expr {-[lindex $slots 0]}]
foreach {names drain source} $resets {
    if {[llength $names] == 2} {
        twin nmos $names nfet_01v8_lvt 1 0.15 1 $edge $yN1 b topc 1
        set edge [expr {-[ring [lindex $names 0] l] + 2 * $gap}]
    } else {
        set slots [lassign $slots x]
        nmos $names nfet_01v8_lvt 1 0.15 1 $x c $yN1 b 0 topc 1
    }
}
set yN1t [expr {max([top M12], [top MN7])}]

# Row P2: PMOS cascodes, output PMOS, LVT bias
set yP2b [expr {$yN1t + $npgap}]
set wc 0
foreach name {MPB2 MPB4} {
    bdev $name 0 c $yP2b b probe
    set wc [expr {max($wc, [ring probe r] - [ring probe l])}]
    select cell probe
    delete
    dict unset dev probe
}
set edge [expr {0.4 + $wc + $gap}]
set edge [expr {[twin pmos {MP5 MP6} pfet_01v8_lvt 10 0.5 4 $edge $yP2b b] + $gap}]
set yP2 [top MP5]
bdev MPB2 -0.4 r $yP2 t
bdev MPB4 0.4 l $yP2 t
twin pmos {MPO1 MPO2} pfet_01v8 4 0.15 20 $edge $yP2 t

# Row P1: fold sources, common-mode fold sources, PMOS bias
set yP1b [expr {$yP2 + $gap}]
bdev MPD 0 c $yP1b b
set yP1 [top MPD]
set xl [ring MPD l]
foreach name {MPB3 MPB1 MPB6} {
    bdev $name [expr {$xl - $gap}] r $yP1 t
    set xl [ring $name l]
}
set xr [ring MPD r]
foreach name {MPB5} {
    bdev $name [expr {$xr + $gap}] l $yP1 t
    set xr [ring $name r]
}
set edge [expr {max(-$xl, $xr) + $gap}]
set edge [expr {[twin pmos {MP3C MP4C} pfet_01v8 8 0.5 8 $edge $yP1 t] + $gap}]
twin pmos {MP3 MP4} pfet_01v8 8 1 8 $edge $yP1 t

# Switch rows: four transmission-gate columns a side, outer to inner
set swx  {-44.3 -39.5 -34.7 -29.9}
set ySPb [expr {$yP1 + $gap}]

# PMOS switches hang from one rail, so the tallest sets its height
set ySP $ySPb
foreach {w l} [list $slp_w $slp_l $scp_w $scp_l] {
    pmos probe pfet_01v8_lvt $w $l 1 0 c $ySPb b 0 topc 0 botc 1
    set ySP [expr {max($ySP, [top probe])}]
    select cell probe
    delete
    dict unset dev probe
}
foreach k {0 1 2 3} c $swx {
    foreach {side s flip} {1 1 0  2 -1 1} {
        set xc [expr {$s * $c}]
        set w [expr {$k < 2 ? $slp_w : $scp_w}]
        set l [expr {$k < 2 ? $slp_l : $scp_l}]
        set xa [expr {$xc - $s * 0.3}]
        set xb [expr {$xc + $s * 0.3}]
        set ea [expr {$s > 0 ? "r" : "l"}]
        set eb [expr {$s > 0 ? "l" : "r"}]
        pmos SWPA$k$side pfet_01v8_lvt $w $l 1 $xa $ea $ySP t $flip topc 0 botc 1
        pmos SWPB$k$side pfet_01v8_lvt $w $l 1 $xb $eb $ySP t $flip topc 1 botc 0
    }
}
set ySNb [expr {$ySP + $npgap}]
foreach k {0 1 2 3} c $swx {
    foreach {side s flip} {1 1 0  2 -1 1} {
        set w [expr {$k < 2 ? $sln_w : $scn_w}]
        set l [expr {$k < 2 ? $sln_l : $scn_l}]
        nmos SWN$k$side nfet_01v8_lvt $w $l 2 [expr {$s * $c}] c $ySNb b $flip
    }
}
set ySN [expr {max([top SWN01], [top SWN21])}]

# Capacitors and nulling resistors: CRL, CLS and CM in the top row,
# CRC, RZ and CS under them
set mimedge 0.2
set yband   [expr {$ySN + 0.95}]
set yC2     [expr {$yband + 1.6}]

# MiM spacing to unrelated metal3 is 1.34 um (capm.11), which sets the gaps here
set c2 [lindex $swx 2]
mimtwin {CRC1 CRC2} $crc_side [expr {$c2 + 1.4}] $yC2 1
mimtwin {CS1 CS2} $cs_side [expr {$xout - 2.25 - $cs_side}] $yC2 0
set xrz [R [expr {$c2 + 1.4 + $crc_side + 1.55}]]
foreach {name x flip} [list RZ1 $xrz 0  RZ2 [expr {-$xrz}] 1] {
    place $name sky130_fd_pr__res_high_po_1p41 $x c $yC2 b $flip [list l $rz_l]
}
set rztop [lindex [lsort -real -index 3 [lmap r [dict get [D RZ1 geom] xpolycontact] {abs RZ1 $r}]] end 3]
set yC1 [expr {max($yC2 + max($crc_side, $cs_side) + $mimedge + 1.4, $rztop + 1.8)}]
mimtwin {CM1 CM2} $cm_side [expr {-2.24 - $cm_side}] $yC1 0
mimtwin {CLS1 CLS2} $cls_side [expr {-2.24 - $cm_side - 1.6 - $cls_side}] $yC1 1
mimtwin {CRL1 CRL2} $crl_side [expr {[lindex [cbox CLS1 metal3] 0] - 1.35 - $crl_side}] $yC1 1
set half [R [expr {max(-[lindex [cbox CRL1 metal3] 0] + 0.2, -[lindex $swx 0] + 5.8)}]]

# Bottom-plate trunks must land on their plates
foreach {cap x} [list CLS1 [expr {[lindex $swx 1] + 1.6}] CM1 $xout] {
    lassign [cbox $cap metal3] x1 - x2
    if {$x < $x1 + 0.5 || $x > $x2 - 0.5} {
        error "$cap is too narrow for its bottom-plate trunk at x = $x"
    }
}

# ======================================================================
# Device wiring
# ======================================================================

# Row N2
sd MT [alt $tail_nf rail tail] {tail t}
gate MT t ibias
sd MN9  [alt 4 rail snkp] {snkp t}
sd MN10 [alt 4 rail snkn] {snkn t}
gate MN9 t ibias
gate MN10 t ibias

# Row N1: input pair, fingers in pairs ABBA ABBA ABBA between two dummies
set pattern {}
for {set k 0} {$k < $pair_nf} {incr k} {
    lappend pattern [expr {$k % 4 == 0 || $k % 4 == 3 ? "A" : "B"}]
}
set nets {tail tail}
foreach p $pattern { lappend nets [expr {$p eq "A" ? "foldp" : "foldn"}] tail }
lappend nets tail
lassign [lindex [D M12 stripes] 0] - y1 y2
sd M12 $nets [list tail b foldn [expr {($y2 - $y1) / 2.0}] foldp t]

set yt -1e9
set yb 1e9
set fingers {}
foreach p [D M12 pads] {
    lassign $p x y
    set yt [expr {max($yt, $y)}]
    set yb [expr {min($yb, $y)}]
    if {$x ni $fingers} { lappend fingers $x }
}
set gates [list dummy]
foreach p $pattern { lappend gates {*}[expr {$p eq "A" ? "inp inp" : "inn inn"}] }
lappend gates dummy
set ax {}
set bx {}
foreach x $fingers g $gates {
    set used [expr {$g eq "inn" ? $yb : $yt}]
    set spare [expr {$g eq "inn" ? $yt : $yb}]
    rect metal1 [expr {$x - 0.185}] [expr {$spare - 0.115}] [expr {$x + 0.185}] [expr {$spare + 0.115}]
    if {$g eq "dummy"} {
        # dummy gate tied to its outer stripe, which is tail
        set xs [expr {$x == [lindex $fingers 0] ? [sx M12 0] : [sx M12 end]}]
        set ytop [lindex [D M12 stripes] 0 2]
        rect metal1 [expr {min($x, $xs) - 0.145}] [expr {$yt - 0.115}] \
                    [expr {max($x, $xs) + 0.145}] [expr {$yt + 0.115}]
        rect metal1 [expr {$xs - 0.115}] $ytop [expr {$xs + 0.115}] $yt
        continue
    }
    rect metal1 [expr {$x - 0.16}] [expr {$used - 0.13}] [expr {$x + 0.16}] [expr {$used + 0.13}]
    via1 $x $used
    if {$g eq "inp"} { lappend ax $x } else { lappend bx $x }
}
hm2 inp $yt [expr {[lindex $ax 0] - 0.2}] [expr {[lindex $ax end] + 0.2}]
hm2 inn $yb [expr {[lindex $bx 0] - 0.2}] [expr {[lindex $bx end] + 0.2}]

# Mirrored halves: output stage, cascodes, sinks, fold sources
foreach side {1 2} {
    set p [expr {$side == 1}]
    lassign [expr {$p ? "MNO1 MN7 MP5 MPO1 MP3C MP3" : "MNO2 MN8 MP6 MPO2 MP4C MP4"}] \
        mno mn7 mp5 mpo mp3c mp3
    set nets {outp o1p ngp snkp foldp}
    lassign [expr {$p ? $nets : [nn $nets]}] out o1 ng snk fold

    sd $mno [alt 20 vss $out] [list vss b $out t]
    stubs $mno vss [evens 20]
    bars $mno
    gate $mno t $ng


    sd $mn7 [list $snk $o1 $snk] [list $snk b $o1 t]
    gate $mn7 t vbcn

    sd $mp5 [list $fold $o1 $fold $o1 $fold] [list $fold b $o1 t]
    gate $mp5 b vbcp

    sd $mpo [alt 20 vdda $out] [list vdda t $out b]
    stubs $mpo vdda [evens 20]
    bars $mpo
    gate $mpo b $o1

    sd $mp3 [alt 8 rail $fold] [list $fold b]
    set yf [by $mp3 $fold]
    sd $mp3c [alt 8 rail $fold] [list $fold [expr {$yf - [lindex [D $mp3c stripes] 1 1]}]]
    gate $mp3c b cmg
    gate $mp3 b vbp
    set xm [sx $mp3c 1]
    if {$p} {
        hm2 $fold $yf [lindex [bus $mp3 $fold] 2] [expr {$xm + 0.16}]
    } else {
        hm2 $fold $yf [expr {$xm - 0.16}] [lindex [bus $mp3 $fold] 1]
    }
}

# Bias devices: sources on the ring, diodes tied gate to drain
foreach {name type drain g w l nf} $bias {
    set pch [string match p* $type]
    set src [expr {$pch ? "vdda" : "vss"}]
    if {$nf > 1 && $l < 0.26} {
        sd $name [alt $nf $src $drain] [list $src [expr {$pch ? "t" : "b"}] $drain [expr {$pch ? "b" : "t"}]]
        stubs $name $src [evens $nf]
        bars $name
    } else {
        sd $name [alt $nf rail $drain]
    }
    gate $name [expr {$pch ? "b" : "t"}] $g
    gext $name $g [sx $name 0]
    if {$drain eq $g} { diode $name $g 1 }
}

# Reset switches: a source on vss goes to the ring, other ends get stubs
# that the routes below pick up
set extra [dict create]
set rsw {}
foreach {names drain source} $resets {
    set side 0
    foreach name $names {
        set nets [list $source $drain]
        if {[incr side] == 2} { set nets [lreverse [nn $nets]] }
        set ends {}
        foreach net $nets i {0 1} d {-0.7 0.7} {
            lappend ends [expr {$net eq "vss" ? "rail" : $net}]
            if {$net ne "vss"} { dict lappend stub $name [list $net [expr {[sx $name $i] + $d}] $i] }
        }
        sd $name $ends
        gate $name t rst
        foreach t [dict get $stub $name] {
            lassign $t net x i
            hm2 $net [by $name $net] [sx $name $i] $x
            dict lappend extra $net [list $x [by $name $net]]
        }
        lappend rsw $name
    }
}
proc extra {net} { global extra; expr {[dict exists $extra $net] ? [dict get $extra $net] : {}} }

# Switch rows: the outer, shared and inner net of each column, p half
set colnets {{vbpo lsap o1p} {vbno lsbp ngp} {vcm crap outp} {vcmb crbp cmc}}
set ph [dict create]
foreach side {1 2} {
    set m [expr {$side == 1 ? 1 : -1}]
    set p [expr {$side == 1}]
    foreach k {0 1 2 3} c0 $swx {
        set c [expr {$m * $c0}]
        lassign [lindex $colnets $k] L M R
        if {!$p} { lassign [nn [list $L $M $R]] L M R }
        set xL [expr {$c - $m * 1.6}]
        set xR [expr {$c + $m * 1.6}]
        set n SWN$k$side
        set a SWPA$k$side
        set b SWPB$k$side
        set yn [R [expr {([lindex [D $n stripes] 0 1] + [lindex [D $n stripes] 0 2]) / 2.0}]]
        set lo [expr {max([lindex [D $a stripes] 0 1], [lindex [D $b stripes] 0 1])}]
        set hi [expr {min([lindex [D $a stripes] 0 2], [lindex [D $b stripes] 0 2])}]
        set yp [R [expr {($lo + $hi) / 2.0}]]
        set io [expr {$p ? 0 : "end"}]
        set ii [expr {$p ? "end" : 0}]
        foreach x [list [sx $n 0] [sx $n 1] [sx $n 2]] { svia $x $yn }
        foreach x [list [sx $a 0] [sx $a 1] [sx $b 0] [sx $b 1]] { svia $x $yp }
        hm2 $L $yn [expr {[sx $n $io] + 0.16 * $m}] $xL
        hm2 $R $yn [expr {[sx $n $ii] - 0.16 * $m}] $xR
        wire metal2 $M [expr {$c - 0.14}] [expr {$yn - 0.185}] [expr {$c + 0.14}] [expr {$yn + 0.185}]
        hm2 $L $yp [expr {[sx $a $io] + 0.16 * $m}] $xL
        hm2 $M $yp [expr {[sx $a $ii] - 0.16 * $m}] [expr {[sx $b $io] + 0.16 * $m}]
        hm2 $R $yp [expr {[sx $b $ii] - 0.16 * $m}] $xR
        dict set sw $side $k [list $xL $M $xR $yn $yp $c]
        via2 $M $c $yp
        via2 $M $c $yn v
        tag $M $c $yp
        vm3 $M $c $yp $yband
        foreach q [D $n pads] {
            dict lappend ph [expr {[lindex $q 1] < [D $n y] ? "ph1" : "ph2"}] $q
        }
        dict lappend ph ph1b {*}[D $a pads]
        dict lappend ph ph2b {*}[D $b pads]
    }
}

# Phase lines on m2, each to its own pin at a side of the cell
set xpin [dict create ph1 [expr {-$half + 2.85}] ph2 [expr {-$half + 3.55}] \
                      ph1b [expr {$half - 2.85}] ph2b [expr {$half - 3.55}]]
foreach net {ph1 ph2 ph1b ph2b} {
    set pads [dict get $ph $net]
    set ys [lmap q $pads {lindex $q 1}]
    set xs [lmap q $pads {lindex $q 0}]
    set yl [expr {$net in {ph1 ph1b} ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    foreach q $pads {
        lassign $q x y
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        via1 $x $y
        if {abs($y - $yl) > 0.001} { vm2 $net $x $y $yl }
    }
    set xp [dict get $xpin $net]
    hm2 $net $yl [expr {min($xp, [tcl::mathfunc::min {*}$xs] - 0.2)}] \
                 [expr {max($xp, [tcl::mathfunc::max {*}$xs] + 0.2)}]
    dict set ph $net $yl
}

# ======================================================================
# Supplies and wells
# ======================================================================

rect metal1 [expr {-$half}] 1.0 $half $yN2
foreach y [list $yN2 $yN1 $ySNb] { rail vss $y [expr {-$half}] $half }
foreach y [list $yP2 $yP1 $ySP] { rail vdda $y [expr {-$half}] $half }
set xss [expr {$half - 0.5}]
set xdd [expr {$half - 1.8}]
foreach s {-1 1} {
    wire metal3 vss  [expr {$s * $xss - 0.5}] 0 [expr {$s * $xss + 0.5}] [expr {$ySNb + 0.2}]
    wire metal3 vdda [expr {$s * $xdd - 0.5}] 0 [expr {$s * $xdd + 0.5}] [expr {$ySP + 0.55}]
    foreach y [list $yN2 $yN1 $ySNb] {
        foreach d {-0.22 0.22} {
            stack [expr {$s * $xss + $d}] [expr {$y - 0.15}]
        }
    }
    foreach y [list $yP2 $yP1 $ySP] {
        foreach d {-0.22 0.22} {
            stack [expr {$s * $xdd + $d}] [expr {$y + 0.15}]
        }
    }
}

# One n-well over the three PMOS rows
set xw 0
dict for {name d} $dev {
    if {[string match *pfet* [dict get $d cell]]} {
        set xw [expr {max($xw, -[ring $name l], [ring $name r])}]
    }
}
rect nwell [expr {-$xw - 0.45}] [expr {$yP2b - 0.45}] [expr {$xw + 0.45}] [expr {$ySP + 0.45}]

# ======================================================================
# Routing
# ======================================================================

# m4 track heights
set ytr [dict create \
    rst   1.6 \
    ibias [expr {$yN1 - 0.45}] \
    ng    [expr {$yP2b - 1.6}] \
    vbcn  [expr {$yP2b - 0.9}] \
    vbcp  [expr {$yP2b - 0.2}] \
    o1    [lindex [D MPO1 pads] 0 1] \
    out   [expr {$yP2 - 4.1}] \
    vbpo  [expr {$yP2 - 3.4}] \
    vbno  [expr {$yP2 - 2.7}] \
    vcmb  [expr {$yP2 - 2.0}] \
    vcm   [expr {$yP2 - 1.3}] \
    vbp   [expr {$yP1b + 1.66}] \
    cmc   $yband]
proc T {key} { global ytr; dict get $ytr $key }

# Trunk points of a switch column
proc sw {side k key} {
    global sw
    lassign [dict get $sw $side $k] xL M xR yn yp c
    switch $key {
        L { list [list $xL $yn] [list $xL $yp] }
        R { list [list $xR $yn] [list $xR $yp] }
        x { return $xL }
    }
}

# Tail, inputs
route tail "" [list [list 0 [by MT tail]] [list 0 [by M12 tail]]]
via2 inp -1.2 $yt
pin inp -1.2 $yt
via2 inn 1.2 $yb
pin inn 1.2 $yb

# Outputs: one trunk each from the pin through both output devices to CS and CM
foreach side {1 2} out {outp outn} mno {MNO1 MNO2} mpo {MPO1 MPO2} cm {CM1 CM2} {
    set xq [expr {($side == 1 ? 1 : -1) * $xout}]
    foreach d [list $mno $mpo] { via2 $out $xq [by $d $out] }
    pin $out $xq [expr {[lindex [cbox $cm mimcap] 1] + 0.4}]
    route $out [T out] [list [list $xq ""] {*}[sw $side 2 R]]
}

# Shared bias nets
route ibias [T ibias] [list [list [sx MT 2] [lindex [D MT gate] 0]] \
    {*}[lmap d {MB4 MB2 MB1 MB0} {list [sx $d 0] [lindex [D $d gate] 0]}] \
    [list [lindex [D MN9 pads] end 0] [lindex [D MN9 gate] 0]] \
    [list [lindex [D MN10 pads] 0 0] [lindex [D MN10 gate] 0]]]
pin ibias [sx MB0 0] [T ibias]

if {[llength $rsw]} {
    set rst [lmap d $rsw {list [lindex [D $d pads] 0 0] [lindex [D $d gate] 0]}]
    route rst [T rst] $rst
    pin rst [lindex $rst 0 0] [T rst]
}

route vbpo [T vbpo] [list [list [sx MB4 1] [by MB4 vbpo]] [list [sx MPB4 1] [by MPB4 vbpo]] \
    {*}[extra vbpo] {*}[sw 1 0 L] {*}[sw 2 0 L]]

# The MPB5 drop takes its second drain, which lies between MP6 and MPO2
route vbno [T vbno] [list [list [sx MPB5 3] [by MPB5 vbno]] [list [sx MNB5 1] [by MNB5 vbno]] \
    {*}[extra vbno] {*}[sw 1 1 L] {*}[sw 2 1 L]]

# MNB6 is tapped on its diode strap under the MPB6 drain, because two
# drops side by side would leave a metal3 notch at the track
set xv [sx MPB6 1]
route vcmb [T vcmb] [list [list $xv [by MPB6 vcmb]] [list $xv [lindex [D MNB6 gate] 0]] \
    {*}[extra vcmb] {*}[sw 1 3 L] {*}[sw 2 3 L]]

route vcm [T vcm] [concat [sw 1 2 L] [sw 2 2 L]]
pin vcm [sw 1 2 x] [T vcm]

# cmg rises from the MC drain under MP4C, and the same x mirrored taps MP3C
set yg [lindex [D MPD gate] 0]
set xc [sx MC 5]
route cmg $yg [list [list $xc [by MC cmg]] [list $xc $yg] [list [expr {-$xc}] $yg] [list 0 $yg]]

# cmc rises under the cmc trunk of the n-half switch column
set xmc [lindex [sw 2 3 R] 0 0]
route cmc [T cmc] [list [list $xmc [lindex [D MC gate] 0]] {*}[extra cmc] \
    {*}[sw 1 3 R] {*}[sw 2 3 R]]

# The MB1 drain lies under the outer end of the MP4 gate, and the same x
# mirrored taps MP3
set xb [sx MB1 1]
lassign [D MP4 gate] - g1 g2
if {$xb < $g1 || $xb > $g2} {
    error "MB1 drain at x = $xb misses the MP4 gate"
}
route vbp [T vbp] [list [list $xb [by MB1 vbp]] [list $xb [lindex [D MP4 gate] 0]] \
    [list [expr {-$xb}] [lindex [D MP3 gate] 0]] \
    {*}[lmap d {MPB1 MPB3 MPB5 MPB6} {list [lindex [D $d pads] 0 0] [lindex [D $d gate] 0]}]]

route vbcp [T vbcp] [list [list [lindex [D MP5 pads] 0 0] [lindex [D MP5 gate] 0]] \
    [list [lindex [D MP6 pads] end 0] [lindex [D MP6 gate] 0]] \
    [list [sx MPB2 1] [by MPB2 vbcp]] [list [sx MB2 1] [by MB2 vbcp]]]

set yg7 [lindex [D MN7 gate] 0]
set x7 [expr {[ring MN7 r] + 0.16}]
gext MN7 vbcn $x7
gext MN8 vbcn [expr {-$x7}]
route vbcn [T vbcn] [list [list $x7 $yg7] [list [expr {-$x7}] $yg7] \
    [list [sx MPB3 1] [by MPB3 vbcn]] [list [sx MNB3 1] [by MNB3 vbcn]]]

# Mirrored nets, written for the p half and mirrored for the n half
foreach side {1 2} {
    set m [expr {$side == 1 ? 1 : -1}]
    set p [expr {$side == 1}]
    foreach v {MN9 MN7 MNO1 MPO1 MP5 MP3 MP3C M12 RZ1 CLS1 CM1} {
        set $v [expr {$p ? $v : [string map {MN9 MN10 MN7 MN8 MNO1 MNO2 MPO1 MPO2 MP5 MP6 MP3C MP4C MP3 MP4 RZ1 RZ2 CLS1 CLS2 CM1 CM2} $v]}]
    }
    set nets {foldp o1p snkp outp ngp zp}
    lassign [expr {$p ? $nets : [nn $nets]}] fold o1 snk out ng z


    # fold node: pair, cascode source, then along row P1 to the fold sources
    set xf [expr {$m * ([sx MP5 2] + [sx MP5 3]) / 2.0}]
    lassign [bus M12 $fold] y x1 x2
    hm2 $fold $y [expr {min($x1, $xf - 0.2)}] [expr {max($x2, $xf + 0.2)}]
    route $fold "" [list [list $xf $y] [list $xf [by $MP5 $fold]]]
    lassign [bus $MP5 $fold] yf5 bx1 bx2
    set yf [by $MP3 $fold]
    set xg [freex $fold [sx $MP3C 1] [lindex [bus $MP3 $fold] [expr {$p ? 1 : 2}]] $yf5 $yf]
    hm2 $fold $yf5 [expr {$xg - 0.2 * $m}] [expr {$p ? $bx1 : $bx2}]
    route $fold "" [list [list $xg $yf5] [list $xg $yf]]

    # sink to cascode
    set x7 [sx $MN7 1]
    route $snk "" [list [list $x7 [by $MN9 $snk]] [list $x7 [by $MN7 $snk]]]

    # first-stage output
    lassign [D $MPO1 gate] - g1 g2
    set xo [freex $o1 [expr {($g1 + $g2) / 2.0}] [expr {$p ? $g1 + 0.2 : $g2 - 0.2}] [T o1] [T o1]]
    set xz [expr {$m * $xrz}]
    route $o1 [T o1] [list [list [expr {$m * ([sx MP5 1] + [sx MP5 3]) / 2.0}] [by $MP5 $o1]] \
                           [list $xo [T o1]] [list $x7 [by $MN7 $o1]] \
                           {*}[extra $o1] {*}[sw $side 0 R] [list $xz ""]]

    # output NMOS gate
    lassign [D $MNO1 gate] yn g1 g2
    set xn [freex $ng [expr {$p ? $g1 + 1.5 : $g2 - 1.5}] [expr {$p ? $g2 - 0.2 : $g1 + 0.2}] $yn [T ng]]
    route $ng [T ng] [list [list $xn [lindex [D $MNO1 gate] 0]] {*}[extra $ng] {*}[sw $side 1 R]]

}

# Phase pins
foreach net {ph1 ph2 ph1b ph2b} {
    set xp [dict get $xpin $net]
    via2 $net $xp [dict get $ph $net]
    pin $net $xp [dict get $ph $net]
}

# ======================================================================
# Capacitors and resistors
# ======================================================================

foreach side {1 2} {
    set m [expr {$side == 1 ? 1 : -1}]
    set p [expr {$side == 1}]
    set nets {o1p ngp zp lsap lsbp crap crbp outp}
    lassign [expr {$p ? $nets : [nn $nets]}] o1 ng z lsa lsb cra crb out
    set cx [lmap c $swx {expr {$m * $c}}]
    foreach net [list $lsa $cra $crb] x [lmap i {0 2 3} {lindex $cx $i}] \
            box [list [cbox CRL$side mimcapcontact] [cbox CRC$side via3] [cbox CRC$side mimcapcontact]] {
        via3 $net $x $yband
        mstub $net $x $yband $box
    }

    # CRL bottom plate: across under the top row, then up onto the plate
    set yj [expr {$yband + 0.8}]
    lassign [cbox CRL$side metal3] x1 - x2
    set xt [expr {$p ? $x2 - 1.0 : $x1 + 1.0}]
    vm3 $lsb [lindex $cx 1] $yband $yj
    wire metal3 $lsb [expr {min($xt, [lindex $cx 1]) - 0.17}] [expr {$yj - 0.17}] \
                     [expr {max($xt, [lindex $cx 1]) + 0.17}] [expr {$yj + 0.17}]
    vm3 $lsb $xt $yj [expr {$yC1 + 0.2}]
    set ib [cbox CS$side mimcapcontact]
    mstub cmc [expr {$p ? [lindex $ib 0] + 0.5 : [lindex $ib 2] - 0.5}] [T cmc] $ib

    # CLS bottom plate on the output NMOS gate trunk
    set xn [lindex [sw $side 1 R] 0 0]
    vm3 $ng $xn [lindex [sw $side 1 R] 0 1] [expr {[lindex [cbox CLS$side mimcap] 1] + 0.4}]

    # RZ: the lower end on the first-stage output and CLS, the upper end on CM
    set ends [lsort -real -index 1 [lmap r [dict get [D RZ$side geom] xpolycontact] {abs RZ$side $r}]]
    set xz [expr {$m * $xrz}]
    foreach r $ends net [list $o1 $z] {
        set y [R [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
        rect metal2 [expr {$xz - 0.2}] [expr {$y - 0.2}] [expr {$xz + 0.2}] [expr {$y + 0.2}]
        via1 $xz $y
        via2 $net $xz $y
        via3 $net $xz $y
        tag $net $xz $y
        if {$net eq $o1} {
            vm3 $o1 $xz [T o1] $y
            set xm [expr {$m * ([lindex [cbox CRC1 mimcapcontact] 2] + 0.6)}]
            set yj [expr {$yC1 + 0.5}]
            hm4 $o1 $y $xz $xm
            wire metal4 $o1 [expr {$xm - 0.17}] [expr {$y - 0.17}] [expr {$xm + 0.17}] [expr {$yj + 0.17}]
            lassign [cbox CLS$side mimcapcontact] x1 - x2
            hm4 $o1 $yj $xm [expr {$p ? $x2 - 0.5 : $x1 + 0.5}]
        } else {
            # up into the gap under CM, then across, clear of CS
            set yj [expr {$yC1 - 0.7}]
            wire metal4 $z [expr {$xz - 0.17}] [expr {$y - 0.17}] [expr {$xz + 0.17}] [expr {$yj + 0.17}]
            mstub $z $xz $yj [cbox CM$side mimcapcontact]
        }
    }

    # CS bottom plate through its contact strip
    lassign [cbox CS$side via3] x1 y1 x2 y2
    set ys [R [expr {($y1 + $y2) / 2.0}]]
    via3 $out [expr {$m * $xout}] $ys
    hm4 $out $ys [expr {$m * $xout}] [expr {($x1 + $x2) / 2.0}]
}

# ======================================================================
# Pins
# ======================================================================

foreach s {-1 1} {
    pin vss  [expr {$s * $xss}] 0 1.0
    pin vdda [expr {$s * $xdd}] 0 1.0
}
set index 0
foreach net [concat {inp inn outp outn vcm ph1 ph1b ph2 ph2b ibias} [dict keys $pins rst] {vdda vss}] {
    incr index
    foreach b [dict get $pins $net] {
        lassign $b x1 y1 x2 y2
        box values [U $x1] [U $y1] [U $x2] [U $y2]
        label $net s metal3
        port make $index
    }
}

cellname filepath ota1 $outdir
writeall force
gds write $outdir/ota1.gds
quit -noprompt
