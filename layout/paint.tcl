# ----------------------------------------------------------------------
# paint.tcl   Painting procedures shared by the layout scripts
# ----------------------------------------------------------------------

proc shape {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    label $name c $layer
    port make
}

# ======================================================================
# Vias and risers
# ======================================================================

proc via2_at {x y} { shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3_at {x y} { shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc via4_at {x y} { shape via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}] }

proc via2_pad {x y} {
    shape metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2_at $x $y
}

proc via3_pad {x y} {
    shape metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3_at $x $y
}

# metal4 tab to metal5
proc via4_pad {x y} {
    shape metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    shape metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via4_at $x $y
}

# metal2 to metal4
proc stack23 {x y} {
    via2_pad $x $y
    via3_pad $x $y
}

proc riser {x y0 y1} { shape metal3 [expr {$x - 0.17}] [expr {min($y0,$y1) - 0.19}] [expr {$x + 0.17}] [expr {max($y0,$y1) + 0.19}] }

# ======================================================================
# MIM capacitors
# ======================================================================

# Kit capacitor instance inst of w by l um; returns its cell definition
proc mim_cell {inst w l} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p wmin 1.0
    dict set p lmin 1.0
    dict set p w $w
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$p
    tech unlock *
    return [instance list celldef $inst]
}

# Kit capacitor with its plate centred on (cx, cy). Its bottom plate
# leaves on metal4 through a strip 1.16 to 1.64 um beyond the plate,
# on the right, or on the left when flipped.
proc mim {inst w l cx cy {flip 0}} {
    global mim_cells
    lappend mim_cells [mim_cell $inst $w $l]
    select cell $inst
    if {$flip} { sideways }
    set margin [expr {$flip ? 1.66 : 0.2}]
    move to [expr {$cx - $w / 2.0 - $margin}]um [expr {$cy - $l / 2.0 - 0.2}]um
    select clear
}
