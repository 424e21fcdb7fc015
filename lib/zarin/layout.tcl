# ============================================================================
# layout.tcl -- drawn sizes and the Magic layout of a sized driver
# ============================================================================

namespace eval zarin::layout {
    # Manufacturing grid of the kit (um).
    variable grid 0.005
}

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------
# The device generators draw each finger on the grid, so the total width of a
# device is its finger width on the grid times the fingers. The schematic and
# the layout both take these sizes, and LVS compares like with like.

proc zarin::layout::snap {value} {
    variable grid
    return [zarin::size::fmt [expr {round($value / $grid) * $grid}]]
}

proc zarin::layout::drawn {design} {
    set sizes [dict create]
    set side [snap [dict get $design cb_side_um]]
    foreach cap {CN CP} {
        dict set sizes $cap [dict create model cap_mim_m3_1 W $side L $side]
    }
    dict for {device terminals} $zarin::size::topology {
        set polarity [lindex $terminals 0]
        lassign [dict get $design devices $device] width length fingers
        set finger [snap [expr {double($width) / $fingers}]]
        dict set sizes $device [dict create model ${polarity}fet_01v8_lvt \
            W [zarin::size::fmt [expr {$finger * $fingers}]] L [snap $length] nf $fingers finger $finger]
    }
    return $sizes
}
