# Rows of unit devices: common-centroid pairs and interdigitated mirrors

namespace eval layout {
    variable unit_gap 0.5
}

# Split a schematic MOS into UNITS equal units.  Returns the finger width
# and the fingers of one unit, so that UNITS units in parallel give back
# the schematic's w and ng.
proc layout::mos_split {device units} {
    set w [dict get $device w]
    set ng [dict get $device ng]
    if {$ng % $units != 0} {
        error "layout: ng = $ng does not split into $units units"
    }
    return [list [expr {double($w) / $ng}] [expr {$ng / $units}]]
}

# A B B A for two units of each device, A B B A A B B A for four, and so on
proc layout::common_centroid_pattern {units} {
    if {$units == 1} {
        return {A B}
    }
    if {$units % 2 != 0} {
        error "layout: a common-centroid pair needs an even number of units, not $units"
    }
    set pattern {}
    for {set k 0} {$k < $units / 2} {incr k} {
        lappend pattern A B B A
    }
    return $pattern
}

proc layout::interdigitated_pattern {units} {
    set pattern {}
    for {set k 0} {$k < $units} {incr k} {
        lappend pattern A B
    }
    return $pattern
}

# Place a dummy, the units named by PATTERN and a second dummy from left to
# right, with the cores' left edge at X and bottom at Y.  MEMBERS maps each
# pattern key to {unit UNIT nets {d NET g NET s NET}}.
proc layout::row {x y pattern members dummy} {
    variable unit_gap
    set keys [concat dummy $pattern dummy]
    set placed {}
    set cores {}
    foreach key $keys {
        if {$key eq "dummy"} {
            set unit $dummy
            set nets {}
        } else {
            set unit [dict get $members $key unit]
            set nets [dict get $members $key nets]
        }
        lassign [dict get $unit core] cx0 cy0 cx1 cy1
        set ox [snap [- $x $cx0]]
        set oy [snap [- $y $cy0]]
        place [dict get $unit cell] $ox $oy
        lappend placed [dict create key $key unit $unit nets $nets x $ox y $oy]
        lappend cores [bbox_move [dict get $unit core] $ox $oy]
        set x [expr {$x + ($cx1 - $cx0) + $unit_gap}]
    }
    return [dict create placed $placed core [bbox_union $cores]]
}

# The row's terminals as pins, in the parent's coordinates.  Columns of
# dummies are left out.  DIRECTIONS gives up or down for d and s; gates are
# contacted along the bottom and always leave downwards, from the gate
# nearest the middle of the unit.
proc layout::row_pins {row directions} {
    set pins {}
    foreach item [dict get $row placed] {
        if {[dict get $item key] eq "dummy"} continue
        set unit [dict get $item unit]
        set ox [dict get $item x]
        set oy [dict get $item y]
        set nets [dict get $item nets]
        foreach column [dict get $unit columns] {
            lassign $column cx terminal
            lappend pins [dict create kind column net [dict get $nets $terminal] \
                              x [snap [+ $ox $cx]] \
                              y0 [snap [+ $oy [dict get $unit column_y0]]] \
                              y1 [snap [+ $oy [dict get $unit column_y1]]] \
                              direction [dict get $directions $terminal]]
        }
        set gates [dict get $unit gates]
        set gx [lindex $gates [expr {[llength $gates] / 2}]]
        set gy [expr {$oy + ([dict get $unit gate_y0] + [dict get $unit gate_y1]) / 2.0}]
        lappend pins [dict create kind gate net [dict get $nets g] x [snap [+ $ox $gx]] \
                          y0 [snap $gy] y1 [snap $gy] direction down]
    }
    return $pins
}

# Tie every terminal of the row's end dummies to the ring's Metal1: a bar
# across the tops of the columns, the outer column down to the gate
# contacts, and the gate contacts out to the ring's side
proc layout::tie_dummies {row ring} {
    variable m1_width
    set placed [dict get $row placed]
    foreach index {0 end} side {left right} {
        set item [lindex $placed $index]
        set unit [dict get $item unit]
        set ox [dict get $item x]
        set oy [dict get $item y]
        set xs {}
        foreach column [dict get $unit columns] {
            lappend xs [+ $ox [lindex $column 0]]
        }
        set half [dict get $unit column_half_width]
        set top [+ $oy [dict get $unit column_y1]]
        set bottom [+ $oy [dict get $unit column_y0]]
        set gate_y0 [+ $oy [dict get $unit gate_y0]]
        set gate_y1 [+ $oy [dict get $unit gate_y1]]
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        rect m1 [- $xmin $half] [- $top $m1_width] [+ $xmax $half] $top
        if {$side eq "left"} {
            set outer $xmin
            set ring_x [dict get $ring left]
        } else {
            set outer $xmax
            set ring_x [dict get $ring right]
        }
        rect m1 [- $outer $half] $gate_y0 [+ $outer $half] $bottom
        rect m1 $ring_x $gate_y0 $outer $gate_y1
    }
}
