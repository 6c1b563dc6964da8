# Drain current noise tables

namespace eval ::secda::noise {
    variable cache [dict create]
    variable title "# secda noise table"
    variable needed {l vgs id gm density_10k density_10meg integrated}
    variable header_keys {device corner temp library width polarity vds vsb band columns units}
}

proc ::secda::noise::path {device corner temp} {
    return [::secda::table::path $device $corner $temp noise]
}

proc ::secda::noise::get {device corner temp} {
    set file [path $device $corner $temp]
    return [::secda::table::cached ::secda::noise::cache $file ::secda::noise::load \
        "noise table $file: missing (no noise table for $device at $corner, $temp C; run make noise-tables or make noise-tables-all)"]
}

proc ::secda::noise::forget {} {
    ::secda::table::forget ::secda::noise::cache
}

proc ::secda::noise::load {file} {
    variable title
    variable needed
    variable header_keys

    set lines [split [string trimright [::secda::table::read_text $file] \n] \n]
    if {[lindex $lines 0] ne $title} {
        error "noise table $file line 1: '[string range [lindex $lines 0] 0 60]' where '$title' belongs"
    }

    # header, up to the first line without a #
    set number [lsearch -not -glob $lines #*]
    if {$number < 0} {
        set number [llength $lines]
    }
    set header $number
    set table [::secda::table::header "noise table" $file [lrange $lines 0 $header-1] $header_keys \
        {device corner temp width polarity vds vsb}]
    set width [dict get $table width]
    if {![string is double -strict $width] || $width <= 0} {
        error "noise table $file: width '$width' is not a positive number"
    }
    foreach axis {l vgs} minimum {1 2} {
        if {![dict exists $table axis $axis]} {
            error "noise table $file: header has no axis '$axis'"
        }
        set values [dict get $table axis $axis]
        if {[llength $values] < $minimum} {
            error "noise table $file: axis $axis has fewer than $minimum values"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "noise table $file: axis $axis holds '$value', which is not a number"
            }
        }
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            if {$b <= $a} {
                error "noise table $file: axis $axis is not ascending at $b"
            }
        }
    }
    set columns [dict get $table columns]
    foreach column $needed {
        if {$column ni $columns} {
            error "noise table $file: no column '$column'"
        }
    }
    if {[llength [dict get $table units]] != [llength $columns]} {
        error "noise table $file: units line does not match the columns"
    }

    # rows, l outer and vgs inner
    set count [llength $columns]
    set lengths [dict get $table axis l]
    set vgs_axis [dict get $table axis vgs]
    set expected [expr {[llength $lengths] * [llength $vgs_axis]}]
    set rows [lrange $lines $header end]
    foreach column $columns {
        set data($column) {}
    }
    set index 0
    foreach line $rows {
        incr number
        if {$index >= $expected} {
            error "noise table $file line $number: row past the grid of $expected rows"
        }
        if {[catch {llength $line} size] || $size != $count} {
            error "noise table $file line $number: row does not hold $count values"
        }
        foreach column $columns value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "noise table $file line $number: '$value' in column $column is not a number"
            }
        }
        set l [lindex $lengths [expr {$index / [llength $vgs_axis]}]]
        set vgs [lindex $vgs_axis [expr {$index % [llength $vgs_axis]}]]
        set row [dict create]
        foreach column $columns value $line {
            dict set row $column $value
        }
        if {abs([dict get $row l] - $l) > 1e-9 * $l || abs([dict get $row vgs] - $vgs) > 1e-9 * max(1.0, abs($vgs))} {
            error "noise table $file line $number: l [dict get $row l], vgs [dict get $row vgs] where the grid order needs l $l, vgs $vgs"
        }
        foreach column {id gm density_10k density_10meg integrated} {
            if {[dict get $row $column] <= 0} {
                error "noise table $file line $number: $column [dict get $row $column] is not positive"
            }
        }
        if {$index % [llength $vgs_axis] && [dict get $row id] <= [lindex $data(id) end]} {
            error "noise table $file line $number: id [dict get $row id] does not rise with vgs"
        }
        foreach column $columns {
            lappend data($column) [dict get $row $column]
        }
        incr index
    }
    if {$index < $expected} {
        error "noise table $file line $number: truncated, $index rows where the grid needs $expected"
    }
    foreach column $columns {
        dict set table data $column $data($column)
    }
    return $table
}

# Drain current noise of a device of width w_um carrying id_a, at the current density of the
# table device. Both results scale with the width, the flicker part because its area grows
# with W at equal density.
proc ::secda::noise::drain {device corner temp l_um id_a w_um} {
    return [lookup [get $device $corner $temp] $l_um $id_a $w_um]
}

proc ::secda::noise::lookup {table l_um id_a w_um} {
    set name "[dict get $table device] [dict get $table corner] [dict get $table temp] C"
    foreach {label value} [list l $l_um id $id_a w $w_um] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "noise lookup in [dict get $table file]: $label = '$value' is not a positive number"
        }
    }

    # L must lie on the axis; the noise is not interpolated in L
    set lengths [dict get $table axis l]
    set l [expr {$l_um * 1e-6}]
    set low [lindex $lengths 0]
    set high [lindex $lengths end]
    if {$l < $low * (1 - 1e-9) || $l > $high * (1 + 1e-9)} {
        error [format "noise lookup outside the table %s: l = %.6g um, the table spans %.6g to %.6g um" \
            $name $l_um [expr {$low * 1e6}] [expr {$high * 1e6}]]
    }
    set place -1
    foreach value $lengths {
        incr place
        if {abs($value - $l) <= 1e-9 * $value} {
            break
        }
        if {$value > $l} {
            set axis [lmap value $lengths {format %.6g [expr {$value * 1e6}]}]
            error [format "noise lookup in the table %s: l = %.6g um is not on the table's L axis (%s um)" \
                $name $l_um [join $axis {, }]]
        }
    }

    # bracket the current density along vgs, in log of ID/W
    set width [dict get $table width]
    set count [llength [dict get $table axis vgs]]
    set first [expr {$place * $count}]
    set last [expr {$first + $count - 1}]
    set currents [lrange [dict get $table data id] $first $last]
    set density [expr {$id_a / ($w_um * 1e-6)}]
    set target [expr {$density * $width}]
    set bottom [lindex $currents 0]
    set top [lindex $currents end]
    if {$target < $bottom * (1 - 1e-9) || $target > $top * (1 + 1e-9)} {
        error [format "noise lookup outside the table %s: ID/W = %.6g A/m at l = %.6g um, the table spans %.6g to %.6g A/m" \
            $name $density $l_um [expr {$bottom / $width}] [expr {$top / $width}]]
    }
    set index [lsearch -real -sorted -bisect $currents $target]
    set index [expr {min(max($index, 0), $count - 2)}]
    set a [lindex $currents $index]
    set b [lindex $currents $index+1]
    set weight [expr {(log($target) - log($a)) / (log($b) - log($a))}]
    set weight [expr {min(1.0, max(0.0, $weight))}]

    # power law between the rows, scaled to the width
    set scale [expr {$w_um * 1e-6 / $width}]
    set result [dict create]
    foreach {key column} {integrated integrated density density_10meg density_10k density_10k gm gm} {
        set data [dict get $table data $column]
        set lower [lindex $data [expr {$first + $index}]]
        set upper [lindex $data [expr {$first + $index + 1}]]
        dict set result $key [expr {$scale * exp((1 - $weight) * log($lower) + $weight * log($upper))}]
    }
    set vgs_axis [dict get $table axis vgs]
    dict set result vgs [expr {(1 - $weight) * [lindex $vgs_axis $index] + $weight * [lindex $vgs_axis $index+1]}]
    return $result
}
