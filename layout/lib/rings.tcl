# Guard rings, tie strips and the latch-up distance

namespace eval layout {
    variable ring_width 0.36
    variable ring_space 0.6
    variable nwell_overlap 0.62
    variable latchup_distance 20.0
}

proc layout::tie_types {kind} {
    switch -- $kind {
        p {return {diff hvpsd contact hvpsc}}
        n {return {diff hvnsd contact hvnsc}}
        plv {return {diff psd contact psc}}
    }
    error "layout: unknown tie kind $kind"
}

# A straight tie: Activ over the whole box, one line of contacts along the
# middle and Metal1 over the contacts
proc layout::tie_strip {kind x0 y0 x1 y1} {
    variable contact_size
    variable m1_width
    set types [tie_types $kind]
    rect [dict get $types diff] $x0 $y0 $x1 $y1
    set inset 0.07
    if {$x1 - $x0 >= $y1 - $y0} {
        set y [expr {($y0 + $y1) / 2.0}]
        hwire [dict get $types contact] $y [+ $x0 $inset] [- $x1 $inset] $contact_size
        hwire m1 $y [+ $x0 $inset] [- $x1 $inset] $m1_width
    } else {
        set x [expr {($x0 + $x1) / 2.0}]
        vwire [dict get $types contact] $x [+ $y0 $inset] [- $y1 $inset] $contact_size
        vwire m1 $x [+ $y0 $inset] [- $y1 $inset] $m1_width
    }
}

# A closed ring whose Activ starts at the inner box.  Kind p ties the
# substrate, n ties an n-well drawn over the ring and all it encloses, plv
# is a low-voltage substrate ring for passives.  Returns the Metal1 centre
# lines of the four sides.
proc layout::ring {kind inner} {
    variable ring_width
    variable nwell_overlap
    lassign $inner x0 y0 x1 y1
    set w $ring_width
    set outer [list [- $x0 $w] [- $y0 $w] [+ $x1 $w] [+ $y1 $w]]
    lassign $outer ox0 oy0 ox1 oy1
    tie_strip $kind $ox0 $oy0 $ox1 $y0
    tie_strip $kind $ox0 $y1 $ox1 $oy1
    tie_strip $kind $ox0 $oy0 $x0 $oy1
    tie_strip $kind $x1 $oy0 $ox1 $oy1
    if {$kind eq "n"} {
        set well [bbox_grow $outer $nwell_overlap]
        rect nwell {*}$well
        set extent $well
    } else {
        set extent $outer
    }
    set half [expr {$w / 2.0}]
    return [dict create kind $kind inner $inner outer $outer extent $extent \
                bottom [snap [- $y0 $half]] top [snap [+ $y1 $half]] \
                left [snap [- $x0 $half]] right [snap [+ $x1 $half]]]
}

# Ring around the cores in BOXES, at the ring spacing
proc layout::ring_around {kind boxes} {
    variable ring_space
    set inner [bbox_grow [bbox_union $boxes] $ring_space]
    latchup_check $inner
    return [ring $kind $inner]
}

# Every N+ Activ outside an n-well must lie within 20 um of a substrate
# tie (LU.b), and n-well rings are held to the same distance.  A ring too
# large for that is refused here instead of at DRC.
proc layout::latchup_check {inner} {
    variable latchup_distance
    lassign $inner x0 y0 x1 y1
    set reach [expr {min($x1 - $x0, $y1 - $y0) / 2.0}]
    if {$reach > $latchup_distance} {
        error "layout: ring interior $inner is more than $latchup_distance um from its ties"
    }
}
