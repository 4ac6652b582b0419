# ----------------------------------------------------------------------
# swtg.tcl   LVT transmission-gate switch units in deep n-well
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
drc off
snap internal

proc place {type inst w l nf x y} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    magic::gencell sky130::sky130_fd_pr__$type $inst {*}$p
    select cell $inst
    move to ${x}um ${y}um
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $b
}

proc swtg {name n} {
    foreach f [glob -nocomplain $name.mag $name.gds $name.extend] { file delete $f }
    load $name

    # device extents
    lassign [place nfet_01v8_lvt mn 2 0.15 $n 0 0] - - nw nh
    lassign [place pfet_01v8_lvt mp 8 0.35 $n 0 20] - py0 pw ph
    set ph [expr {$ph - $py0}]
    select cell mn; delete
    select cell mp; delete

    # floorplan: isolated p-well hole below, p-device above
    set width [expr {max($nw + 0.2 + 2 * 1.43, $pw + 2.4)}]
    set hx0   [expr {($width - $nw) / 2 - 0.1}]
    set hx1   [expr {$hx0 + $nw + 0.2}]
    set hy0   1.43
    set hy1   [expr {$hy0 + $nh + 0.2}]
    set ncx   [expr {$width / 2}]
    set ncy   [expr {$hy0 + 0.1 + $nh / 2}]
    set py    [expr {$hy1 + 0.3}]
    set pcy   [expr {$py + $ph / 2}]
    set top   [expr {$py + $ph}]
    set height [expr {$top + 0.4}]

    place nfet_01v8_lvt mn 2 0.15 $n [expr {$ncx - $nw / 2}] [expr {$hy0 + 0.1}]
    place pfet_01v8_lvt mp 8 0.35 $n [expr {$ncx - $pw / 2}] $py

    # wells
    shape dnwell 0.4 0.4 [expr {$width - 0.4}] $top
    shape nwell 0 0 $width $hy0
    shape nwell 0 $hy1 $width $height
    shape nwell 0 $hy0 $hx0 $hy1
    shape nwell $hx1 $hy0 $width $hy1
    shape pwell $hx0 $hy0 $hx1 $hy1

    # gate straps in poly, both ends of every finger
    set gx0 [expr {$ncx - $n * 0.24 - 0.075}]
    set gx1 [expr {$ncx + $n * 0.24 + 0.075}]
    shape poly $gx0 [expr {$ncy + 1.11}] $gx1 [expr {$ncy + 1.44}]
    shape poly $gx0 [expr {$ncy - 1.44}] $gx1 [expr {$ncy - 1.11}]
    set qx0 [expr {$ncx - $n * 0.32 - 0.175}]
    set qx1 [expr {$ncx + $n * 0.32 + 0.175}]
    shape poly $qx0 [expr {$pcy + 4.235}] $qx1 [expr {$pcy + 4.485}]
    shape poly $qx0 [expr {$pcy - 4.485}] $qx1 [expr {$pcy - 4.235}]

    # gate metal and pin pads
    shape metal1 $gx0 [expr {$ncy - 1.39}] $gx1 [expr {$ncy - 1.16}]
    set kx [expr {$ncx - 0.5}]
    set kbx [expr {$ncx + 0.5}]
    shape metal1 [expr {min($gx0, $kx - 0.2)}] [expr {$ncy + 1.16}] [expr {max($gx1, $kx + 0.2)}] [expr {$ncy + 1.39}]
    shape metal1 [expr {$kx - 0.2}] [expr {$ncy + 1.16}] [expr {$kx + 0.2}] [expr {$ncy + 1.85}]
    shape via1 [expr {$kx - 0.13}] [expr {$ncy + 1.47}] [expr {$kx + 0.13}] [expr {$ncy + 1.73}]
    shape metal2 [expr {$kx - 0.2}] [expr {$ncy + 1.4}] [expr {$kx + 0.2}] [expr {$ncy + 1.8}]
    shape metal1 [expr {min($qx0, $kbx - 0.2)}] [expr {$pcy - 4.435}] [expr {max($qx1, $kbx + 0.2)}] [expr {$pcy - 4.205}]
    shape metal1 [expr {$kbx - 0.2}] [expr {$pcy - 4.9}] [expr {$kbx + 0.2}] [expr {$pcy - 4.205}]
    shape via1 [expr {$kbx - 0.13}] [expr {$pcy - 4.78}] [expr {$kbx + 0.13}] [expr {$pcy - 4.52}]
    shape metal2 [expr {$kbx - 0.2}] [expr {$pcy - 4.85}] [expr {$kbx + 0.2}] [expr {$pcy - 4.45}]
    shape metal1 $qx0 [expr {$pcy + 4.205}] $qx1 [expr {$pcy + 4.435}]

    # body rails on the guard rings
    shape viali [expr {$ncx - $nw / 2 + 0.5}] [expr {$ncy - 1.87}] [expr {$ncx + $nw / 2 - 0.5}] [expr {$ncy - 1.7}]
    shape metal1 0 [expr {$ncy - 1.9}] $width [expr {$ncy - 1.67}]
    shape viali [expr {$ncx - $pw / 2 + 0.5}] [expr {$pcy + 4.745}] [expr {$ncx + $pw / 2 - 0.5}] [expr {$pcy + 4.915}]
    shape metal1 0 [expr {$pcy + 4.715}] $width [expr {$pcy + 4.945}]

    # source and drain straps, a on even stripes and b on odd ones
    set ax0 0.6
    set bx1 [expr {$width - 0.6}]
    foreach {pitch cx y0 y1 net} [list \
            0.48 $ncx [expr {$ncy + 0.17}] [expr {$ncy + 0.73}] a \
            0.48 $ncx [expr {$ncy - 0.73}] [expr {$ncy - 0.17}] b \
            0.64 $ncx [expr {$pcy + 0.4}]  [expr {$pcy + 3.6}]  a \
            0.64 $ncx [expr {$pcy - 3.6}]  [expr {$pcy - 0.4}]  b] {
        set first [expr {$net eq "a" ? 0 : 1}]
        set xs {}
        for {set k $first} {$k <= $n} {incr k 2} {
            set x [expr {$cx + ($k - $n / 2.0) * $pitch}]
            lappend xs $x
            shape metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            shape via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
        }
        if {$net eq "a"} {
            shape metal2 $ax0 $y0 [expr {[lindex $xs end] + 0.13}] $y1
        } else {
            shape metal2 [expr {[lindex $xs 0] - 0.13}] $y0 $bx1 $y1
        }
    }
    set ybar0 [expr {$ncy - 0.73}]
    set ybar1 [expr {$pcy + 3.6}]
    shape metal2 $ax0 $ybar0 1.0 $ybar1
    shape metal2 [expr {$width - 1.0}] $ybar0 $bx1 $ybar1

    # ports
    pin a     metal2 $ax0 $ybar0 1.0 $ybar1
    pin b     metal2 [expr {$width - 1.0}] $ybar0 $bx1 $ybar1
    pin clk   metal2 [expr {$kx - 0.2}] [expr {$ncy + 1.4}] [expr {$kx + 0.2}] [expr {$ncy + 1.8}]
    pin clkb  metal2 [expr {$kbx - 0.2}] [expr {$pcy - 4.85}] [expr {$kbx + 0.2}] [expr {$pcy - 4.45}]
    pin well  metal1 0 [expr {$ncy - 1.9}] $width [expr {$ncy - 1.67}]
    pin vdda  metal1 0 [expr {$pcy + 4.715}] $width [expr {$pcy + 4.945}]

    select top cell
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    writeall force
    gds write $name.gds
    puts "$name [format %.2f $width] x [format %.2f $height] um"
}

foreach {name n} {swtg 1 swtg2 2 swtg4 4 swtg8 8 swtg16 16} {
    swtg $name $n
}
quit -noprompt
