# Pins, Metal2 drops, Metal3 tracks and straps

namespace eval layout {
    variable track_pitch 0.6
    variable channel_margin 0.9
    variable jumper_clearance 0.7
}

# Via1 and Metal2 over a pin, returned as the y range the Metal2 covers
proc layout::pin_contact {pin} {
    variable m2_width
    variable via_size
    variable via_endcap
    set x [dict get $pin x]
    set y0 [+ [dict get $pin y0] 0.05]
    set y1 [- [dict get $pin y1] 0.05]
    if {[dict get $pin kind] eq "column" && $y1 - $y0 >= $via_size} {
        via1_strip $x $y0 $y1
        set m2_y0 [- $y0 $via_endcap]
        set m2_y1 [+ $y1 $via_endcap]
        vwire m2 $x $m2_y0 $m2_y1 $m2_width
        return [list $m2_y0 $m2_y1]
    }
    # Gates, and columns of narrow fingers, take one cut with its Metal1 end
    # caps across the column
    set y [snap [expr {([dict get $pin y0] + [dict get $pin y1]) / 2.0}]]
    via 1 $x $y h v
    set reach [expr {$via_size / 2.0 + $via_endcap}]
    return [list [- $y $reach] [+ $y $reach]]
}

# Metal2 from the pin to height Y, ending in a cut to the layer there:
# Metal3 (a track) or Metal1 (a ring side)
proc layout::pin_drop {pin y target} {
    variable m2_width
    variable via_size
    variable via_endcap
    lassign [pin_contact $pin] m2_y0 m2_y1
    set x [dict get $pin x]
    set reach [expr {$via_size / 2.0 + $via_endcap}]
    if {$y > $m2_y1} {
        vwire m2 $x $m2_y0 [+ $y $reach] $m2_width
    } else {
        vwire m2 $x [- $y $reach] $m2_y1 $m2_width
    }
    switch -- $target {
        m3 {via 2 $x $y v h}
        m1 {via 1 $x $y h v}
        default {error "layout: pin_drop to $target"}
    }
}

# Inside a row every terminal is Metal1.  A pin gets Via1 and leaves on a
# vertical Metal2 line over its own column or gate, so lines of one row
# never meet, and ends on a horizontal Metal3 track of the channel beside
# the row.
#
# Tracks of a channel above Y0.  LOWER holds the nets reached from the row
# below, UPPER those reached from the row above, so that no Metal2 line from
# below meets one from above.  A net in both halves is joined by a jumper.
proc layout::channel {y0 lower upper} {
    variable track_pitch
    variable channel_margin
    set tracks [dict create lower {} upper {}]
    set y [+ $y0 $channel_margin]
    foreach half {lower upper} nets [list $lower $upper] {
        foreach net $nets {
            dict set tracks $half $net [snap $y]
            set y [+ $y $track_pitch]
        }
    }
    set top [snap [+ [- $y $track_pitch] $channel_margin]]
    return [dict create y0 $y0 top $top tracks $tracks]
}

proc layout::track_y {channel half net} {
    return [dict get $channel tracks $half $net]
}

# Route the pins of the rows below (LOWER_PINS) and above (UPPER_PINS) to
# their tracks, then draw the tracks and the jumpers, which stand to the
# right of every pin.  Returns the channel with each track's x extent.
proc layout::route_channel {channel lower_pins upper_pins} {
    variable m3_width
    variable m2_width
    variable track_pitch
    variable jumper_clearance
    set extents [dict create]
    set right -1e9
    foreach half {lower upper} pins [list $lower_pins $upper_pins] {
        foreach pin $pins {
            set net [dict get $pin net]
            set y [track_y $channel $half $net]
            pin_drop $pin $y m3
            set x [dict get $pin x]
            if {[dict exists $extents $half $net]} {
                lassign [dict get $extents $half $net] x0 x1
                dict set extents $half $net [list [min $x0 $x] [max $x1 $x]]
            } else {
                dict set extents $half $net [list $x $x]
            }
            set right [max $right $x]
        }
    }

    set jumper_x [+ $right $jumper_clearance]
    set jumpers [dict create]
    foreach net [dict keys [dict get $channel tracks lower]] {
        if {![dict exists $channel tracks upper $net]} continue
        dict set jumpers $net [snap $jumper_x]
        set jumper_x [+ $jumper_x $track_pitch]
    }
    dict for {net x} $jumpers {
        foreach half {lower upper} {
            if {![dict exists $extents $half $net]} {
                dict set extents $half $net [list $x $x]
            }
            lassign [dict get $extents $half $net] x0 x1
            dict set extents $half $net [list [min $x0 $x] [max $x1 $x]]
        }
        set y0 [track_y $channel lower $net]
        set y1 [track_y $channel upper $net]
        vwire m2 $x [- $y0 0.145] [+ $y1 0.145] $m2_width
        via 2 $x $y0 v h
        via 2 $x $y1 v h
    }

    dict for {half nets} $extents {
        dict for {net span} $nets {
            lassign $span x0 x1
            hwire m3 [track_y $channel $half $net] [- $x0 0.3] [+ $x1 0.3] $m3_width
            dict set channel extent $half $net [list [- $x0 0.3] [+ $x1 0.3]]
        }
    }
    dict set channel right [snap [- $jumper_x $track_pitch]]
    return $channel
}

# Extend a track to X and return the new extent
proc layout::track_extend {channel half net x} {
    variable m3_width
    lassign [dict get $channel extent $half $net] x0 x1
    set x0 [min $x0 [- $x 0.3]]
    set x1 [max $x1 [+ $x 0.3]]
    hwire m3 [track_y $channel $half $net] $x0 $x1 $m3_width
    dict set channel extent $half $net [list $x0 $x1]
    return $channel
}

# Pins straight to a side of their ring (sources on a supply)
proc layout::route_to_ring {pins y} {
    foreach pin $pins {
        pin_drop $pin $y m1
    }
}

# Split a row's pins by the ring side or channel half they go to
proc layout::pins_where {pins key values} {
    set result {}
    foreach pin $pins {
        if {[dict get $pin $key] in $values} {
            lappend result $pin
        }
    }
    return $result
}

# Vertical Metal2 from a cut into Metal1 at (x, y0) to another at (x, y1)
proc layout::m1_link {x y0 y1} {
    variable m2_width
    vwire m2 $x [- [min $y0 $y1] 0.145] [+ [max $y0 $y1] 0.145] $m2_width
    via 1 $x $y0 h v
    via 1 $x $y1 h v
}

# Metal3 at (x, y_metal3) down or up to Metal1 at (x, y_metal1)
proc layout::m3_to_m1 {x y_metal3 y_metal1} {
    variable m2_width
    vwire m2 $x [- [min $y_metal3 $y_metal1] 0.145] [+ [max $y_metal3 $y_metal1] 0.145] $m2_width
    via 2 $x $y_metal3 v h
    via 1 $x $y_metal1 h v
}

# Vertical Metal2 joining Metal3 at (x, y0) and at (x, y1)
proc layout::m3_link {x y0 y1} {
    variable m2_width
    vwire m2 $x [- [min $y0 $y1] 0.145] [+ [max $y0 $y1] 0.145] $m2_width
    via 2 $x $y0 v h
    via 2 $x $y1 v h
}

# A Metal1 strap from the right side of the first of CANDIDATES that
# overlaps TARGET in height to the left side of TARGET
proc layout::ring_link {args} {
    variable m1_width
    set target [lindex $args end]
    lassign [dict get $target outer] tx0 ty0 tx1 ty1
    foreach ring [lrange $args 0 end-1] {
        lassign [dict get $ring outer] rx0 ry0 rx1 ry1
        set low [max $ty0 $ry0]
        set high [min $ty1 $ry1]
        if {$high - $low < 1.0} continue
        hwire m1 [expr {($low + $high) / 2.0}] [dict get $ring right] [dict get $target left] $m1_width
        return
    }
    error "layout: no ring beside the ring at [dict get $target outer] to link to"
}
