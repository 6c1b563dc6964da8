# Layout of the transconductor cell from the SECDA sizes

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]

proc size {name} {
    return [dict get $::devices $name]
}

proc outer {ring index} {
    return [lindex [dict get $ring outer] $index]
}

# Unit and its one-finger dummy
proc mos_units {device fingers} {
    set finger_width [expr {double([dict get $device w]) / [dict get $device ng]}]
    set model [dict get $device model]
    set length [dict get $device l]
    set kind [string range $model end-3 end]
    set unit [layout::mos_unit [layout::unit_name gm_cell $kind w $finger_width l $length f $fingers] \
                  $model $finger_width $length $fingers]
    set dummy [layout::mos_unit [layout::unit_name gm_cell $kind w $finger_width l $length f 1] \
                   $model $finger_width $length 1]
    return [list $unit $dummy]
}

# Nets of a row, wide unit first
proc pattern_nets {pattern members terminals} {
    set nets {}
    foreach terminal $terminals {
        foreach key {A B} {
            if {$key ni $pattern} continue
            set net [dict get $members $key nets $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Pair rows, narrow units (B) in the centre column
proc pair_patterns {wide narrow rows} {
    set total [expr {$wide + $narrow}]
    if {$rows % 2 != 0 || $narrow % 2 != 0 || $narrow > $rows || $total % $rows != 0} {
        error "$wide wide and $narrow narrow units do not fold into $rows rows"
    }
    set columns [expr {$total / $rows}]
    if {$columns % 2 == 0} {
        error "$columns units a row leave no centre column for the narrow units"
    }
    set first [expr {($rows - $narrow) / 2}]
    set patterns {}
    for {set r 0} {$r < $rows} {incr r} {
        set pattern [lrepeat $columns A]
        if {$r >= $first && $r < $first + $narrow} {
            lset pattern [expr {$columns / 2}] B
        }
        lappend patterns $pattern
    }
    return $patterns
}

# One pair in its own ring, with a channel between each two rows.  Drains
# leave upwards, gates and sources downwards.
proc pair_block {x y patterns unit dummy members} {
    set rows {}
    set channels {}
    set pins {}
    foreach pattern $patterns {
        if {[llength $rows] > 0} {
            set below [lindex $rows end]
            set channel [layout::channel [lindex [dict get $below core] 3] \
                             [pattern_nets [lindex $patterns [llength $rows]-1] $members d] \
                             [pattern_nets $pattern $members {g s}]]
            lappend channels $channel
            set y [dict get $channel top]
        }
        set row [layout::row $x $y $pattern $members $dummy]
        lappend rows $row
        lappend pins [layout::row_pins $row {d up s down}]
    }

    set cores [lmap row $rows {dict get $row core}]
    set ring [layout::ring_around p $cores]
    foreach row $rows {
        layout::tie_dummies $row $ring
    }
    set routed {}
    for {set r 1} {$r < [llength $rows]} {incr r} {
        lappend routed [layout::route_channel [lindex $channels $r-1] \
                            [layout::pins_where [lindex $pins $r-1] direction up] \
                            [layout::pins_where [lindex $pins $r] direction down]]
    }
    return [dict create ring $ring channels $routed \
                bottom_pins [layout::pins_where [lindex $pins 0] direction down] \
                top_pins [layout::pins_where [lindex $pins end] direction up] \
                top_nets [pattern_nets [lindex $patterns end] $members d]]
}

proc core_width {unit} {
    lassign [dict get $unit core] x0 - x1
    return [- $x1 $x0]
}

# Row width with dummies
proc row_width {pattern unit dummy} {
    set count [llength $pattern]
    return [expr {$count * [core_width $unit] + 2 * [core_width $dummy] + ($count + 1) * $layout::unit_gap}]
}

proc build {root} {
    foreach {first second} {M1 M3 M2 M4 M5 M6} {
        foreach key {model w l ng} {
            if {[dict get [size $first] $key] != [dict get [size $second] $key]} {
                error "$first and $second differ in $key, the two pairs need one size"
            }
        }
    }
    foreach key {model l} {
        if {[dict get [size M1] $key] ne [dict get [size M2] $key]} {
            error "M1 and M2 differ in $key, the pair needs one unit"
        }
    }
    set finger [expr {double([dict get [size M2] w]) / [dict get [size M2] ng]}]
    if {abs($finger - double([dict get [size M1] w]) / [dict get [size M1] ng]) > 1e-9} {
        error "M1 and M2 differ in finger width, the pair needs one unit"
    }

    file mkdir [file join $root build layout]
    set gds [file join $root build layout gm_cell.gds]
    file delete -force $gds

    # Tail rows at the bottom, each in its own ring, then pair B and pair A
    # in their rings, Metal3 channels between the rings and a Metal2 bus
    # on the right
    layout::begin gm_cell
    set ring_offset [expr {$layout::ring_width + $layout::ring_space}]

    # Units
    set pair_fingers [expr {[dict get [size M2] ng] / 2}]
    set narrow_units [expr {[dict get [size M2] ng] / $pair_fingers}]
    set wide_units [expr {[dict get [size M1] ng] / $pair_fingers}]
    if {[dict get [size M1] ng] % $pair_fingers != 0} {
        error "M1 does not split into units of $pair_fingers fingers"
    }
    lassign [mos_units [size M1] $pair_fingers] pair_unit pair_dummy
    set tail_fingers 10
    set tail_units [expr {[dict get [size M5] ng] / $tail_fingers}]
    if {[dict get [size M5] ng] % $tail_fingers != 0 || $tail_units % 2 != 0} {
        error "M5 does not split into an even count of units of $tail_fingers fingers"
    }
    lassign [mos_units [size M5] $tail_fingers] tail_unit tail_dummy

    # Tail array, A B B A and B A A B rows in turn
    set tail_members [dict create A [dict create unit $tail_unit nets {d sa g vbn s vss}] \
                          B [dict create unit $tail_unit nets {d sb g vbn s vss}]]
    set tail_rows {}
    set tail_rings {}
    set tail_pins {}
    set channels {}
    set y 0.0
    for {set r 0} {$r < $tail_units / 2} {incr r} {
        set pattern [expr {$r % 2 == 0 ? {A B B A} : {B A A B}}]
        set row [layout::row 0 $y $pattern $tail_members $tail_dummy]
        set ring [layout::ring_around p [list [dict get $row core]]]
        layout::tie_dummies $row $ring
        set pins [layout::row_pins $row {d up s down}]
        layout::route_to_ring [layout::pins_where $pins net vss] [dict get $ring bottom]
        if {$r == 0} {
            set channel [layout::channel [- [outer $ring 1] [* 2 $layout::channel_margin]] {} {vbn}]
            lappend channels [layout::route_channel $channel {} [layout::pins_where $pins net vbn]]
        } else {
            lappend channels [layout::route_channel $channel \
                                  [layout::pins_where [lindex $tail_pins end] net {sa sb}] \
                                  [layout::pins_where $pins net vbn]]
        }
        lappend tail_rows $row
        lappend tail_rings $ring
        lappend tail_pins $pins
        if {$r < $tail_units / 2 - 1} {
            set channel [layout::channel [outer $ring 3] {sa sb} {vbn}]
            set y [+ [dict get $channel top] $ring_offset]
        }
    }
    lassign [dict get [lindex $tail_rows 0] core] array_x0 - array_x1

    # Pairs, identical but for their nets, centred over the tails
    set patterns [pair_patterns $wide_units $narrow_units 4]
    set pair_width [row_width [lindex $patterns 0] $pair_unit $pair_dummy]
    set pair_x [expr {($array_x0 + $array_x1 - $pair_width) / 2.0}]
    set below_nets {sa sb}
    set below_pins [layout::pins_where [lindex $tail_pins end] net {sa sb}]
    set below_ring [lindex $tail_rings end]
    set pair_rings {}
    # pair B, then pair A
    foreach nets {{outn outp inn inp sb} {outp outn inp inn sa}} {
        lassign $nets wide_drain narrow_drain wide_gate narrow_gate source
        set members [dict create \
                         A [dict create unit $pair_unit nets [list d $wide_drain g $wide_gate s $source]] \
                         B [dict create unit $pair_unit nets [list d $narrow_drain g $narrow_gate s $source]]]
        set channel [layout::channel [outer $below_ring 3] $below_nets \
                         [pattern_nets [lindex $patterns 0] $members {g s}]]
        set block [pair_block $pair_x [+ [dict get $channel top] $ring_offset] $patterns \
                       $pair_unit $pair_dummy $members]
        lappend channels [layout::route_channel $channel $below_pins [dict get $block bottom_pins]]
        lappend channels {*}[dict get $block channels]
        lappend pair_rings [dict get $block ring]
        set below_nets [dict get $block top_nets]
        set below_pins [dict get $block top_pins]
        set below_ring [dict get $block ring]
    }
    set channel [layout::channel [outer $below_ring 3] $below_nets {}]
    lappend channels [layout::route_channel $channel $below_pins {}]

    # Rings joined by a Metal1 spine on the left
    set spine_x [dict get [lindex $tail_rings 0] left]
    foreach ring $pair_rings {
        set middle [layout::snap [expr {([dict get $ring bottom] + [dict get $ring top]) / 2.0}]]
        layout::hwire m1 $middle [- $spine_x [/ $layout::m1_width 2.0]] [dict get $ring left] $layout::m1_width
    }
    layout::vwire m1 $spine_x [dict get [lindex $tail_rings 0] bottom] \
        [+ $middle [/ $layout::m1_width 2.0]] $layout::m1_width

    # Metal2 bus, one line a net, right of the rings and jumpers
    set right [outer [lindex $tail_rings 0] 2]
    foreach channel $channels {
        set right [max $right [dict get $channel right]]
    }
    set bus_x [+ $right 1.0]
    set bus [dict create]
    foreach net {sa sb vbn inp inn outp outn} {
        dict set bus $net [dict create x [layout::snap $bus_x] y0 1e9 y1 -1e9]
        set bus_x [+ $bus_x $layout::track_pitch]
    }
    foreach channel $channels {
        dict for {half nets} [dict get $channel extent] {
            foreach net [dict keys $nets] {
                set x [dict get $bus $net x]
                set y [layout::track_y $channel $half $net]
                layout::track_extend $channel $half $net $x
                layout::via 2 $x $y v h
                dict set bus $net y0 [min [dict get $bus $net y0] $y]
                dict set bus $net y1 [max [dict get $bus $net y1] $y]
            }
        }
    }
    dict for {net line} $bus {
        layout::vwire m2 [dict get $line x] [- [dict get $line y0] 0.145] [+ [dict get $line y1] 0.145] \
            $layout::m2_width
    }

    # Ports, in the subcircuit's order
    set index 0
    foreach name {inp inn outp outn vbn} {
        set x [dict get $bus $name x]
        set y [dict get $bus $name y1]
        layout::label_port $name m2 [- $x 0.1] [- $y 0.4] [+ $x 0.1] $y [incr index]
    }
    set ring [lindex $tail_rings 0]
    set x [+ [dict get $ring left] 1.0]
    set y [dict get $ring bottom]
    layout::label_port vss m1 $x [- $y 0.13] [+ $x 0.4] [+ $y 0.13] [incr index]

    layout::write_top gm_cell $gds
}

# Magic exits with 0 after a script error, so errors end it here
if {[catch {
    source [file join $root layout lib load.tcl]
    source [file join $root build secda gm_cell sizes.tcl]
    build $root
} message]} {
    puts stderr "gm_cell: $message"
    exit 1
}
exit 0
