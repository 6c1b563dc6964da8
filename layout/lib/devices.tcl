# Unit devices, each drawn by the kit's Magic generator into its own cell

namespace eval layout {
    variable cells [dict create]
    variable contact_size 0.16
    variable column_half_width 0.13
}

# Bounding box of the listed paint types inside a search area, or {} if none
proc layout::measure {types {area {-1000 -1000 1000 1000}}} {
    lassign $area x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $types
    set found [select bbox]
    select clear
    lassign $found fx0 fy0 fx1 fy1
    if {$fx1 - $fx0 <= 0.005 && $fy1 - $fy0 <= 0.005} {
        return {}
    }
    return $found
}

proc layout::new_cell {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return 0
    }
    cellname create $name
    load $name
    return 1
}

# Back to the cell being assembled, after a unit cell was drawn
proc layout::resume {} {
    variable top
    if {[info exists top]} {
        load $top
    }
}

proc layout::begin {name} {
    variable top $name
    drc off
    units microns
    cellname create $name
    load $name
}

# A cell name from the unit's parameters, such as cmfb_amp_nmos_w2p5_l2_f2
proc layout::unit_name {prefix kind args} {
    set name ${prefix}_$kind
    foreach {key value} $args {
        append name _$key[string map {. p - m} [format %g $value]]
    }
    return $name
}

proc layout::mos_types {model} {
    switch -- $model {
        sg13_hv_nmos {return {polarity n diff hvndiff contact hvndc gate hvnfet}}
        sg13_hv_pmos {return {polarity p diff hvpdiff contact hvpdc gate hvpfet}}
    }
    error "layout: no unit generator for model $model"
}

# A MOS unit of FINGERS fingers, each FINGER_WIDTH wide, with gate contacts
# along the bottom only and no vias, so that the parent cell routes every
# terminal.  Returns the unit geometry in the cell's own coordinates.
proc layout::mos_unit {name model finger_width length fingers} {
    variable cells
    variable contact_size
    variable column_half_width
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }
    set types [mos_types $model]

    # Under 0.3 um the generator draws dogbone diffusions, whose contact
    # columns come within 0.18 um (M1.b) of the gate contacts
    if {$finger_width < 0.3} {
        error "layout: $name has fingers of $finger_width um, under the 0.3 um this library draws"
    }

    set parameters [sg13g2::${model}_defaults]
    dict set parameters w $finger_width
    dict set parameters l $length
    dict set parameters nf $fingers
    foreach {key value} {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
                         conn_gates 1 gate_ring 0 doports 0} {
        dict set parameters $key $value
    }
    sg13g2::${model}_draw $parameters

    # Source and drain columns alternate from the left, drain first
    set contacts [measure [dict get $types contact]]
    if {$contacts eq {}} {
        error "layout: $name has no diffusion contacts"
    }
    lassign $contacts cx0 cy0 cx1 cy1
    set pitch [expr {($cx1 - $cx0 - $contact_size) / $fingers}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [snap [expr {$cx0 + $contact_size / 2.0 + $k * $pitch}]]
        set probe [list [- $x 0.02] $cy0 [+ $x 0.02] $cy1]
        if {[measure [dict get $types contact] $probe] eq {}} {
            error "layout: $name has no contact column at x = $x"
        }
        lappend columns [list $x [expr {$k % 2 == 0 ? "d" : "s"}]]
    }

    # Columns of narrow fingers hold too little Metal1 for M1.d (0.09 um2),
    # so they grow upwards, away from the gate contacts
    set minimum_height 0.36
    if {$cy1 - $cy0 < $minimum_height} {
        set cy1 [snap [+ $cy0 $minimum_height]]
        foreach column $columns {
            vwire m1 [lindex $column 0] $cy0 $cy1 [* 2 $column_half_width]
        }
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [snap [expr {([lindex $columns $k 0] + [lindex $columns $k+1 0]) / 2.0}]]
    }

    set strip [measure pc]
    set core [measure [join [list [dict get $types diff] [dict get $types contact] \
                                 [dict get $types gate] poly pc m1] ,]]
    set unit [dict create cell $name model $model polarity [dict get $types polarity] \
                  finger_width $finger_width length $length fingers $fingers \
                  columns $columns gates $gates \
                  column_y0 $cy0 column_y1 $cy1 column_half_width $column_half_width \
                  gate_y0 [lindex $strip 1] gate_y1 [lindex $strip 3] core $core]
    dict set cells $name $unit
    resume
    return $unit
}

# An rppd segment with single contacts at both ends and no bar contact
# (CntB.h1), no guard ring and no vias
proc layout::rppd_unit {name width length} {
    variable cells
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }
    set parameters [sg13g2::rppd_defaults]
    dict set parameters w $width
    dict set parameters l $length
    foreach {key value} {bar 0 guard 0 vias 0 doports 0 nx 1 m 1} {
        dict set parameters $key $value
    }
    sg13g2::rppd_draw $parameters

    # Without vias the end contacts carry too little Metal1 for M1.d
    # (0.09 um2), so each end gets a pad of the strap width
    variable m1_width
    set body [measure pres]
    lassign $body bx0 by0 bx1 by1
    foreach end {top bottom} area [list [list -1000 $by1 1000 1000] [list -1000 -1000 1000 $by0]] {
        set pad [measure m1 $area]
        if {$pad eq {}} {
            error "layout: $name lacks its $end contact"
        }
        lassign $pad x0 y0 x1 y1
        hwire m1 [expr {($y0 + $y1) / 2.0}] $x0 $x1 [max $m1_width [- $y1 $y0]]
        set $end [measure m1 $area]
    }
    set unit [dict create cell $name body $body top $top bottom $bottom \
                  core [measure pres,poly,pc,m1]]
    dict set cells $name $unit
    resume
    return $unit
}

# A cap_cmim unit, drawn without a guard ring (the generator turns a
# guarded cap_cmim into a cap_rfcmim)
proc layout::cmim_unit {name width length} {
    variable cells
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $width
    dict set parameters l $length
    foreach {key value} {doports 0 nx 1 ny 1 guard 0} {
        dict set parameters $key $value
    }
    sg13g2::cap_cmim_draw $parameters
    # The top plate is the contact between the MIM and TopMetal1
    set unit [dict create cell $name mim [measure mimcap] \
                  bottom [measure m5] top [measure mimcc]]
    dict set cells $name $unit
    resume
    return $unit
}

# Place CELL with its origin at (x, y) in the edit cell
proc layout::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    select clear
}

# size of the top cell, then its GDS
proc layout::write_top {name gds} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    puts [format "%s: %.2f um x %.2f um, %.0f um2" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
              [expr {($x1 - $x0) * ($y1 - $y0)}]]
    gds write $gds
    puts "$name: wrote $gds"
}
