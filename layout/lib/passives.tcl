# Resistor segments in series and MIM units in parallel

namespace eval layout {
    variable resistor_gap 1.0
    variable capacitor_gap 2.4
}

proc layout::pad_of {item end} {
    return [bbox_move [dict get $item unit $end] [dict get $item x] [dict get $item y]]
}

# Resistor units side by side from X, the tops of their cores at TOP, in
# series from the first unit's top end.  Links alternate between the
# bottom and the top ends, so the free end of the last unit is at its top
# for an even count.
proc layout::resistor_chain {units x top} {
    variable resistor_gap
    set placed {}
    set cores {}
    foreach unit $units {
        lassign [dict get $unit core] cx0 cy0 cx1 cy1
        set ox [snap [- $x $cx0]]
        set oy [snap [- $top $cy1]]
        place [dict get $unit cell] $ox $oy
        set item [dict create unit $unit x $ox y $oy]
        lappend placed $item
        lappend cores [bbox_move [dict get $unit core] $ox $oy]
        set x [expr {$x + ($cx1 - $cx0) + $resistor_gap}]
    }

    # Series links in Metal1, at the height of the left pad
    for {set k 0} {$k < [llength $placed] - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
        lassign [pad_of [lindex $placed $k] $end] ax0 ay0 ax1 ay1
        lassign [pad_of [lindex $placed $k+1] $end] bx0 by0 bx1 by1
        rect m1 $ax0 $ay0 $bx1 $ay1
        rect m1 $bx0 [min $ay0 $by0] $bx1 [max $ay1 $by1]
    }

    set last_end [expr {[llength $placed] % 2 == 0 ? "top" : "bottom"}]
    return [dict create core [bbox_union $cores] \
                first [pad_of [lindex $placed 0] top] \
                last [pad_of [lindex $placed end] $last_end] last_end $last_end]
}

# MIM units in a row from (x, y), the lower left corner of the first
# bottom plate.  Bottom plates are joined in Metal5, top plates by a
# TopMetal1 bridge across each gap.
proc layout::capacitor_bank {units x y} {
    variable capacitor_gap
    variable topmetal1_width
    set plates {}
    foreach unit $units {
        lassign [dict get $unit bottom] bx0 by0 bx1 by1
        set ox [snap [- $x $bx0]]
        set oy [snap [- $y $by0]]
        place [dict get $unit cell] $ox $oy
        lappend plates [dict create bottom [bbox_move [dict get $unit bottom] $ox $oy] \
                            top [bbox_move [dict get $unit top] $ox $oy] \
                            mim [bbox_move [dict get $unit mim] $ox $oy]]
        set mim_margin [expr {[lindex [dict get $unit mim] 0] - $bx0}]
        set x [expr {$x + ($bx1 - $bx0) + $capacitor_gap - 2 * $mim_margin}]
    }

    for {set k 0} {$k < [llength $plates] - 1} {incr k} {
        set a [lindex $plates $k]
        set b [lindex $plates $k+1]
        lassign [dict get $a bottom] ax0 ay0 ax1 ay1
        lassign [dict get $b bottom] bx0 by0 bx1 by1
        rect m5 $ax1 [max $ay0 $by0] $bx0 [min $ay1 $by1]
        lassign [dict get $a top] ax0 ay0 ax1 ay1
        lassign [dict get $b top] bx0 by0 bx1 by1
        set middle [expr {([max $ay0 $by0] + [min $ay1 $by1]) / 2.0}]
        hwire m6 $middle $ax1 $bx0 $topmetal1_width
    }

    set bottoms {}
    foreach plate $plates {
        lappend bottoms [dict get $plate bottom]
    }
    return [dict create plates $plates bottom [bbox_union $bottoms]]
}
