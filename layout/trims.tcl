# ----------------------------------------------------------------------
# trims.tcl   Five-bit MIM trim arrays with their switches
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
set out [file normalize [file join [file dirname [info script]] .. build layout]]
cd $out
drc off
snap internal

proc unit {inst u x y} {
    global unit_cell
    set unit_cell [mim_cell $inst $u $u]
    select cell $inst
    move to ${x}um ${y}um
    select clear
}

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

proc trims {name u} {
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
    # Unit array: eight columns of four, one bit per column except
    # column 0, which holds bit 1 twice and bit 0 once
    # ------------------------------------------------------------------
    set cw   [expr {$u + 1.86}]
    set px   [expr {$u + 3.05}]
    set py   [expr {$u + 1.6}]
    set ytr  [expr {$bline + 0.9}]
    set ya   [expr {$ytr + 4.3}]
    set bits {1 4 3 4 2 4 3 4}

    # Shift the array until no strip pad sits on a drop passing its track
    set mid [expr {($width - 7 * $px - $cw) / 2}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12 13 -13 14 -14 15 -15} {
        set xa0 [expr {$mid + 0.25 * $step}]
        set clear 1
        for {set c 0} {$c < 8} {incr c} {
            set xs [expr {$xa0 + $c * $px + $cw - 0.26}]
            foreach k {0 1 2 3 4} {
                if {[lindex $bits $c] > $k && abs($xs - $xa($k)) < 0.8} { set clear 0 }
            }
        }
        if {$clear} break
    }

    set n 0
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$xa0 + $c * $px}]
        set rows [expr {$c == 0 ? 3 : 4}]
        for {set row 0} {$row < $rows} {incr row} {
            unit c[incr n] $u $x [expr {$ya + $row * $py}]
        }
        set bit [lindex $bits $c]
        set xt [expr {$x + 0.2 + $u / 2}]
        set xb [expr {$x + $cw - 0.26}]
        shape metal4 [expr {$xt - 0.25}] $ya [expr {$xt + 0.25}] [expr {$ya + 4 * $py}]
        set strip_top [expr {$ya + ($bit == 1 ? 1 : 3) * $py + $u + 0.4}]
        set yt [expr {$ytr + 0.6 * (4 - $bit)}]
        shape metal4 [expr {$xb - 0.24}] [expr {$yt - 0.1}] [expr {$xb + 0.24}] $strip_top
        shape metal3 [expr {$xb - 0.25}] [expr {$yt - 0.1}] [expr {$xb + 0.25}] [expr {$yt + 0.4}]
        shape via3 [expr {$xb - 0.16}] [expr {$yt - 0.01}] [expr {$xb + 0.16}] [expr {$yt + 0.31}]
        shape via2 [expr {$xb - 0.14}] [expr {$yt + 0.01}] [expr {$xb + 0.14}] [expr {$yt + 0.29}]
        lappend span($bit) $xb
        if {$c == 0} {
            # bit 0 unit (row 2) leaves through its plate and metal2
            set x0 [expr {$x + $u + 0.9}]
            set yt0 [expr {$ytr + 2.4}]
            set yv [expr {$ya + 2 * $py + 0.2}]
            shape via2 [expr {$x0 - 0.14}] $yv [expr {$x0 + 0.14}] [expr {$yv + 0.28}]
            shape metal2 [expr {$x0 - 0.15}] $yt0 [expr {$x0 + 0.15}] [expr {$yv + 0.33}]
            lappend span(0) $x0
        }
    }
    set ytop [expr {$ya + 4 * $py}]
    shape metal4 $xa0 $ytop [expr {$xa0 + 7 * $px + $cw}] [expr {$ytop + 0.6}]
    pin t metal4 $xa0 $ytop [expr {$xa0 + 7 * $px + $cw}] [expr {$ytop + 0.6}]

    # ------------------------------------------------------------------
    # Bottom-plate tracks and drops to the shared a bars
    # ------------------------------------------------------------------
    for {set k 0} {$k < 5} {incr k} {
        set yt [expr {$ytr + 0.6 * (4 - $k)}]
        set xd $xa($k)
        set xs [concat $span($k) $xd]
        shape metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $yt [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.3}]
        shape metal3 [expr {$xd - 0.17}] [expr {$pcy + 3.11}] [expr {$xd + 0.17}] [expr {$yt + 0.32}]
        shape via2 [expr {$xd - 0.14}] [expr {$pcy + 3.16}] [expr {$xd + 0.14}] [expr {$pcy + 3.44}]
        shape via2 [expr {$xd - 0.14}] [expr {$yt + 0.01}] [expr {$xd + 0.14}] [expr {$yt + 0.29}]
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
    set h [expr {$ytop + 0.6}]
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($h * 200)}]"
    global unit_cell
    writeall force $name $unit_cell
    gds write $name.gds
    puts "$name [format %.2f $width] x [format %.2f $h] um"
}

trims trims 1.07
trims trimc 1.73
quit -noprompt
