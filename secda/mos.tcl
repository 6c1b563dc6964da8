# MOS sizing from the tables (lengths and widths in um)

namespace eval ::secda::mos {}

# total width that carries id at a gm/ID
proc ::secda::mos::width_for_gmid {table gmid id l vsb vds} {
    set vgs [::secda::table::vgs_for_gmid $table $gmid $l $vsb $vds]
    set density [::secda::table::value $table id_w $l $vsb $vds $vgs]
    return [expr {$id / $density * 1e6}]
}

# finger count and rounded width: fingers at most finger_max wide, on a step grid, count a multiple of 'multiple'
proc ::secda::mos::fingers {width finger_max step multiple} {
    if {$width <= 0} {
        error "fingers: width $width um is not positive"
    }
    set count [expr {int(ceil($width / double($finger_max) - 1e-9))}]
    set count [expr {max($multiple, $multiple * int(ceil($count / double($multiple))))}]
    set finger [expr {$step * round($width / $count / $step)}]
    if {$finger < $step} {
        set finger $step
    }
    return [list $count [format %.6g [expr {$finger * $count}]]]
}

# vgs at which width w carries id
proc ::secda::mos::vgs_for_current {table w id l vsb vds} {
    return [::secda::table::vgs_for_density $table [expr {$id / ($w * 1e-6)}] $l $vsb $vds]
}

# diode: vgs equals vds
proc ::secda::mos::diode_vgs {table w id l vsb} {
    set vgs 1.0
    for {set step 0} {$step < 40} {incr step} {
        set next [vgs_for_current $table $w $id $l $vsb $vgs]
        if {abs($next - $vgs) < 1e-6} {
            return $next
        }
        set vgs $next
    }
    error "diode of [dict get $table device] (w $w um, l $l um, $id A) does not settle"
}

# operating point of a device of width w: current from the table, gm from gm/ID, cgg with the overlaps
proc ::secda::mos::op {table w l vgs vds vsb} {
    set scale [expr {$w * 1e-6 / [dict get $table width]}]
    set id [expr {[::secda::table::value $table id_w $l $vsb $vds $vgs] * $w * 1e-6}]
    set gmid [::secda::table::value $table gmid $l $vsb $vds $vgs]
    return [dict create \
        vgs $vgs vds $vds vsb $vsb id $id gmid $gmid gm [expr {$gmid * $id}] \
        gds [expr {[::secda::table::value $table gds $l $vsb $vds $vgs] * $scale}] \
        vth [::secda::table::value $table vth $l $vsb $vds $vgs] \
        vdsat [::secda::table::value $table vdsat $l $vsb $vds $vgs] \
        cgg [expr {[::secda::table::value $table cgg_total $l $vsb $vds $vgs] * $scale}]]
}
