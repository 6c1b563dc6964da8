# Transconductor cell: the candidates of its .spec, their devices and their own rows. The pad
# buffer's sizing chooses among the candidates and the cell's sizing draws the one it chose.

# Every candidate of the cell's .spec: each pair length with each gate area of the narrow device
# and each tail width, the width ratio whole. The area sets the pairs' matching, so a longer pair
# gets a narrower device of the same area. The narrow device is two units, and its finger width
# is put on the grid on which the kit's generator draws it.
proc cell_candidates {spec} {
    set model [::secda::spec::item $spec model]
    set ratio [::secda::spec::number $spec ratio]
    if {$ratio != round($ratio)} {
        error "[dict get $spec _file]: ratio $ratio is not a whole number of narrow devices"
    }
    set lengths [::secda::spec::item $spec search lengths]
    set areas [::secda::spec::item $spec search narrow_areas]
    set tails [::secda::spec::item $spec search tail_widths]
    set tail_l [::secda::spec::number $spec tail length]
    set grid [::secda::spec::number $spec finger_grid]
    set unit_fingers [::secda::spec::number $spec unit_fingers]
    foreach list [list $lengths $areas $tails] name {lengths narrow_areas tail_widths} {
        if {![llength $list]} {
            error "[dict get $spec _file]: search $name is empty"
        }
        foreach value $list {
            if {![string is double -strict $value] || $value <= 0} {
                error "[dict get $spec _file]: search $name holds '$value', not a positive number"
            }
        }
    }
    set candidates {}
    foreach length $lengths {
        foreach area $areas {
            foreach tail_w $tails {
                set finger [expr {$grid * round(double($area) / $length / (2 * $unit_fingers) / $grid)}]
                lappend candidates [dict create model $model l $length ratio [expr {int($ratio)}] \
                    narrow [format %.4g [expr {2 * $unit_fingers * $finger}]] tail_model $model tail_w $tail_w tail_l $tail_l \
                    mismatch [::secda::spec::item $spec mismatch]]
            }
        }
    }
    return $candidates
}

# a candidate's parameters as a search prints them, and their units
proc cell_parameters {cell} {
    return [list [list L_pair [dict get $cell l] W_narrow [dict get $cell narrow] W_tail [dict get $cell tail_w]] \
        {L_pair um W_narrow um W_tail um}]
}

# Devices of a candidate: unit devices of unit_fingers fingers, the narrow device two units and
# the wide one two units a step of the ratio; the tails in fingers of at most finger_max.
proc cell_devices {cell finger_max unit_fingers} {
    set model [dict get $cell model]
    set narrow [dict get $cell narrow]
    set ratio [dict get $cell ratio]
    set length [dict get $cell l]
    set finger [expr {$narrow / 2.0 / $unit_fingers}]
    if {$finger > $finger_max} {
        error "cell: a finger of $finger um is wider than finger_max $finger_max um"
    }
    set wide [expr {$narrow * $ratio}]
    set tail_w [dict get $cell tail_w]
    set tail_fingers [expr {int(ceil($tail_w / $finger_max))}]
    set devices [dict create]
    foreach {name width fingers} [list M1 $wide [expr {2 * $unit_fingers * $ratio}] M2 $narrow [expr {2 * $unit_fingers}] \
            M3 $wide [expr {2 * $unit_fingers * $ratio}] M4 $narrow [expr {2 * $unit_fingers}]] {
        dict set devices $name [dict create model $model w [format %.6g $width] l $length ng $fingers]
    }
    foreach name {M5 M6} {
        dict set devices $name [dict create model [dict get $cell tail_model] w [format %.6g $tail_w] \
            l [dict get $cell tail_l] ng $tail_fingers]
    }
    return $devices
}

# The cell's own rows from the pair solver's figures at the corners: gm0, ripple and one cell's
# noise (1/sqrt(2) of the two cells' that the solver gives) at every corner, the static THD and
# gain at 3 sigma at tt and ss_cold, and the tail's headroom.
proc cell_rows {spec figures} {
    set gm0 [lmap {name values} $figures {expr {1e6 * [dict get $values gm0]}}]
    set ripple [lmap {name values} $figures {dict get $values ripple_pct}]
    set noise [lmap {name values} $figures {expr {[dict get $values noise_uv] / sqrt(2.0)}}]
    set sampled {}
    set gains {}
    foreach name {tt ss_cold} {
        if {![dict exists $figures $name]} {
            error "cell rows: no figures at $name"
        }
        lappend sampled [expr {100.0 * [dict get $figures $name thd_static_3sigma]}]
        lappend gains [dict get $figures $name gain_3sigma_db] [expr {-[dict get $figures $name gain_3sigma_db]}]
    }
    set headroom [::secda::spec::number $spec headroom]
    set spans [lmap {name values} $figures {expr {[dict get $values headroom] + $headroom}}]
    return [dict create \
        gm0 [::secda::spec::judge $spec gm0 $gm0] ripple [::secda::spec::judge $spec ripple $ripple] \
        noise [::secda::spec::judge $spec noise $noise] thd_mismatch [::secda::spec::judge $spec thd_mismatch $sampled] \
        gain_mismatch [::secda::spec::judge $spec gain_mismatch $gains] \
        tail_headroom [::secda::search::bound tail_headroom $spans min $headroom V]]
}

# the options with which the cell is judged on its own, at the given corners and tail current
proc cell_own_options {spec corners itail folder} {
    return [dict create corners $corners vcm [::secda::spec::number $spec input_cm] \
        vdd [::secda::spec::number $spec supply_typical] drop [::secda::spec::number $spec drain_drop] \
        amplitude [::secda::spec::number $spec amplitude] headroom [::secda::spec::number $spec headroom] \
        draws [::secda::spec::number $spec draws] seed [::secda::spec::number $spec seed] \
        itail $itail bias [::secda::spec::item $spec bias] \
        cc 0.52e-12 frequency 3e6 residual 0.25 folder $folder]
}
