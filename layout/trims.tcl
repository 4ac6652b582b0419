# ----------------------------------------------------------------------
# trims.tcl   Switches of the five-bit MIM trim arrays
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

proc gate_switch {inst x y flip} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell swtg
    identify $inst
    if {$flip} { sideways }
    select clear
}

# Switch cell geometry (swtg, one finger)
set sw_w    5.17
set sw_h    16.62
set sw_p    [expr {$sw_w - 0.8}]
set sw_ncy  3.58
set sw_pcy  11.125

proc trims {name exits} {
    global sw_w sw_h sw_p sw_ncy sw_pcy
    foreach f [glob -nocomplain $name.mag $name.gds] { file delete $f }
    load $name

    # ------------------------------------------------------------------
    # Switch row, on/off pairs sharing the bottom-plate node
    # ------------------------------------------------------------------
    set y0     6.5
    set ncy    [expr {$y0 + $sw_ncy}]
    set pcy    [expr {$y0 + $sw_pcy}]
    set width  [expr {9 * $sw_p + $sw_w}]
    set bline  [expr {$y0 + $sw_h + 0.4}]
    for {set k 0} {$k < 5} {incr k} {
        set xon  [expr {2 * $k * $sw_p}]
        set xoff [expr {$xon + $sw_p}]
        gate_switch xon$k $xon $y0 1
        gate_switch xoff$k $xoff $y0 0
        set xa($k) [expr {$xon + $sw_w - 0.6 + 0.2}]

        # shared a bars
        shape metal2 [expr {$xon + $sw_w - 1.0}] [expr {$pcy + 3.0}] [expr {$xoff + 1.0}] [expr {$pcy + 3.6}]

        # off switch b bar to the vcm rail
        set xv [expr {$xoff + $sw_w - 0.8}]
        shape metal2 [expr {$xv - 0.2}] [expr {$ncy - 1.98}] [expr {$xv + 0.2}] [expr {$ncy - 0.7}]
        shape metal1 [expr {$xv - 0.2}] [expr {$ncy - 1.98}] [expr {$xv + 0.2}] [expr {$ncy - 1.6}]
        shape via1 [expr {$xv - 0.13}] [expr {$ncy - 1.92}] [expr {$xv + 0.13}] [expr {$ncy - 1.66}]

        # on switch b bar up to the b line
        shape metal2 [expr {$xon + 0.6}] [expr {$pcy + 3.0}] [expr {$xon + 1.0}] [expr {$bline + 0.3}]

        # gate pads: on (flipped) has clk right of centre, off has it left
        set c [expr {$xon + $sw_w / 2}]
        set gate($k,bit)  [list [expr {$c + 0.5}] [expr {$ncy + 1.6}]]
        set gate($k,bitb) [list [expr {$c - 0.5}] [expr {$pcy - 4.65}]]
        set c [expr {$xoff + $sw_w / 2}]
        lappend gate($k,bitb) [expr {$c - 0.5}] [expr {$ncy + 1.6}]
        lappend gate($k,bit)  [expr {$c + 0.5}] [expr {$pcy - 4.65}]
    }
    shape metal2 0.6 $bline [expr {8 * $sw_p + 1.0}] [expr {$bline + 0.3}]

    # ------------------------------------------------------------------
    # Bit buses below the row, gate drops in metal3
    # ------------------------------------------------------------------
    for {set k 0} {$k < 5} {incr k} {
        foreach net {bit bitb} idx [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set yb [expr {0.4 + 0.6 * $idx}]
            shape metal2 0 $yb [expr {$width - 1.3}] [expr {$yb + 0.3}]
            pin $net$k metal2 0 $yb 0.3 [expr {$yb + 0.3}]
            foreach {x y} $gate($k,$net) {
                shape metal3 [expr {$x - 0.17}] [expr {$yb - 0.03}] [expr {$x + 0.17}] [expr {$y + 0.17}]
                shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                shape via2 [expr {$x - 0.14}] [expr {$yb + 0.01}] [expr {$x + 0.14}] [expr {$yb + 0.29}]
            }
        }
    }

    # ------------------------------------------------------------------
    # Bit nodes out of the top edge in metal2, for the units in cap1
    # ------------------------------------------------------------------
    # Each node rises in metal3 past the b line and turns to its exit on
    # its own level; the levels keep the turns off the other exits.
    set h 27.0
    set levels {25.9 25.2 24.5 24.5 25.2}
    for {set k 0} {$k < 5} {incr k} {
        set xd $xa($k)
        set xe [lindex $exits $k]
        set yl [lindex $levels $k]
        shape metal3 [expr {$xd - 0.17}] [expr {$pcy + 3.11}] [expr {$xd + 0.17}] [expr {$yl + 0.19}]
        shape via2 [expr {$xd - 0.14}] [expr {$pcy + 3.16}] [expr {$xd + 0.14}] [expr {$pcy + 3.44}]
        via2_pad $xd $yl
        shape metal2 [expr {min($xd, $xe) - 0.2}] [expr {$yl - 0.15}] [expr {max($xd, $xe) + 0.2}] [expr {$yl + 0.15}]
        shape metal2 [expr {$xe - 0.2}] [expr {$yl - 0.15}] [expr {$xe + 0.2}] $h
        box [expr {$xe - 0.2}]um [expr {$h - 0.3}]um [expr {$xe + 0.2}]um ${h}um
        label e$k c metal2
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    pin b    metal2 0.6 $bline 1.0 [expr {$bline + 0.3}]
    shape metal1 0 [expr {$ncy - 1.9}] 0.4 [expr {$ncy - 1.67}]
    shape metal1 0 [expr {$pcy + 4.715}] 0.4 [expr {$pcy + 4.945}]
    pin vcm  metal1 0 [expr {$ncy - 1.9}] 0.4 [expr {$ncy - 1.67}]
    pin vdda metal1 0 [expr {$pcy + 4.715}] 0.4 [expr {$pcy + 4.945}]

    select top cell
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($h * 200)}]"
    writeall force $name
    gds write $name.gds
    puts "$name [format %.2f $width] x [format %.2f $h] um"
}

# Exits from the left edge. They clear the bottom-plate drops of cap1
# above the cells (cd and ci plates).
trims trims {26.0 27.0 28.0 29.0 30.0}
trims trimc {26.2 27.2 28.2 29.2 30.2}
quit -noprompt
