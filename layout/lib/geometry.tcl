# Boxes, wires and vias on the 5 nm grid, in micrometres

namespace eval layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable grid 0.005

    # Wire widths stay at or under the wide-metal thresholds (Metal1 0.3 um,
    # Metal2 to Metal5 0.39 um) so that only the plain spacing rules apply.
    variable m1_width 0.26
    variable m2_width 0.2
    variable m3_width 0.3
    variable pad_size 0.38
    variable via_size 0.2
    variable via_endcap 0.045
    variable topmetal1_width 1.64
}

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::rect {type x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $type
}

proc layout::square {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc layout::vwire {type x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $type [- $x $half] $y0 [+ $x $half] $y1
}

proc layout::hwire {type y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $type $x0 [- $y $half] $x1 [+ $y $half]
}

# Metal layer names by level: 1 to 5, then 6 for TopMetal1
proc layout::metal {level} {
    return [lindex {{} m1 m2 m3 m4 m5 m6} $level]
}

proc layout::via_type {lower} {
    return [lindex {{} via1 via2 via3 via4 via5} $lower]
}

# One cut between metal LOWER and LOWER+1 at (x, y).  The lower metal gets
# its end cap along LOWER_DIRECTION (h or v), the upper metal along
# UPPER_DIRECTION.  Metal1 needs 0.01 um of enclosure where the others need
# 0.005 um, so Metal1 grows by 0.005 um more on every side.
proc layout::via {lower x y {lower_direction h} {upper_direction v}} {
    variable via_size
    variable via_endcap
    set half [expr {$via_size / 2.0}]
    set extra [expr {$lower == 1 ? 0.005 : 0.0}]
    foreach {level direction grow} [list $lower $lower_direction $extra [+ $lower 1] $upper_direction 0.0] {
        set dx [expr {$half + $grow + ($direction eq "h" ? $via_endcap : 0.0)}]
        set dy [expr {$half + $grow + ($direction eq "v" ? $via_endcap : 0.0)}]
        rect [metal $level] [- $x $dx] [- $y $dy] [+ $x $dx] [+ $y $dy]
    }
    square [via_type $lower] $x $y $via_size
}

# A column of cuts between Metal1 and Metal2 filling a vertical strip
proc layout::via1_strip {x y0 y1} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect via1 [- $x $half] $y0 [+ $x $half] $y1
}

# Stacked vias from metal FROM up to metal TO at (x, y), with square pads
# large enough for the Metal2 to Metal4 minimum area (0.144 um2)
proc layout::stack {x y from to} {
    variable pad_size
    variable via_size
    variable topmetal1_width
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.82
            square via5 $x $y 0.62
            square m6 $x $y $topmetal1_width
        } else {
            square [metal $level] $x $y $pad_size
            square [metal [+ $level 1]] $x $y $pad_size
            square [via_type $level] $x $y $via_size
        }
    }
}

proc layout::label_port {name layer x0 y0 x1 y1 index} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc layout::bbox_union {boxes} {
    set result {}
    foreach b $boxes {
        if {$b eq {}} continue
        if {$result eq {}} {set result $b; continue}
        lassign $result x0 y0 x1 y1
        lassign $b a0 b0 a1 b1
        set result [list [min $x0 $a0] [min $y0 $b0] [max $x1 $a1] [max $y1 $b1]]
    }
    return $result
}

proc layout::bbox_grow {b amount} {
    lassign $b x0 y0 x1 y1
    return [list [- $x0 $amount] [- $y0 $amount] [+ $x1 $amount] [+ $y1 $amount]]
}

proc layout::bbox_move {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]]
}
