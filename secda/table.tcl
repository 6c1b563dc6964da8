# Device lookup tables

package require math::interpolate

namespace eval ::secda::table {
    variable cache [dict create]
    variable axes {l vsb vds vgs}
    variable stored {id gm gds gmb cgg cgs cgd vth vdsat}
    variable overlap {cgsol cgdol}
    variable derived {gmid gm_gds ft id_w cgg_total}
    variable header_keys {device corner temp library width polarity axis columns units}
}

proc ::secda::table::path {device corner temp} {
    set folder build/tables
    if {[info exists ::env(SECDA_TABLES)]} {
        set folder $::env(SECDA_TABLES)
    }
    return [file join $folder ${device}_${corner}_${temp}.tbl]
}

proc ::secda::table::get {device corner temp} {
    variable cache
    set file [path $device $corner $temp]
    if {![dict exists $cache $file]} {
        if {![file exists $file]} {
            error "table $file: missing (no table for $device at $corner, $temp C; run make tables or make tables-all)"
        }
        dict set cache $file [load $file]
    }
    return [dict get $cache $file]
}

proc ::secda::table::forget {} {
    variable cache
    set cache [dict create]
}

proc ::secda::table::load {file} {
    variable axes
    variable stored
    variable header_keys

    set channel [open $file r]
    set text [read $channel]
    close $channel

    set table [dict create file $file]
    # header lines come first; the rest is read as one list of numbers
    if {[regexp -indices -line {^[ \t]*[^#\s]} $text found]} {
        set start [lindex $found 0]
    } else {
        set start [string length $text]
    }
    set head [string range $text 0 $start-1]
    set body [string range $text $start end]
    set offset [regexp -all {\n} $head]
    foreach line [split $head \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] ne "#"} {
            error "table $file: unexpected line '$line' in the header"
        }
        set words [string trim [string range $line 1 end]]
        set key [lindex $words 0]
        set rest [lrange $words 1 end]
        switch -- $key {
            axis {
                dict set table axis [lindex $rest 0] [lrange $rest 1 end]
            }
            deck {
                dict lappend table deck [lindex $rest 0]
            }
            default {
                if {$key in $header_keys} {
                    dict set table $key $rest
                }
            }
        }
    }

    foreach key $header_keys {
        if {![dict exists $table $key]} {
            error "table $file: header has no '$key' line"
        }
    }
    foreach key {device corner temp width polarity} {
        dict set table $key [lindex [dict get $table $key] 0]
    }
    foreach axis $axes {
        if {![dict exists $table axis $axis]} {
            error "table $file: header has no axis '$axis'"
        }
        set values [dict get $table axis $axis]
        if {[llength $values] < 2} {
            error "table $file: axis $axis has fewer than two values"
        }
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
                error "table $file: axis $axis is not an ascending list of numbers"
            }
        }
    }
    set columns [dict get $table columns]
    foreach column [concat $axes $stored] {
        if {$column ni $columns} {
            error "table $file: no column '$column'"
        }
    }
    if {[llength [dict get $table units]] != [llength $columns]} {
        error "table $file: units line does not match the columns"
    }

    # rows in grid order, vgs fastest
    set expected 1
    foreach axis $axes {
        set expected [expr {$expected * [llength [dict get $table axis $axis]]}]
    }
    set lines [split [string trimright $body] \n]
    set count [llength $lines]
    if {$count != $expected} {
        error "table $file: truncated or padded, $count rows where the grid needs $expected"
    }
    set width [llength $columns]
    if {[catch {llength $body} size] || $size != $count * $width
            || [catch {::tcl::mathop::+ {*}$body} sum] || $sum != $sum} {
        # find the line at fault
        set number $offset
        foreach line $lines {
            incr number
            if {[catch {llength $line} length] || $length != $width} {
                error "table $file line $number: row does not hold $width values"
            }
            foreach column $columns value $line {
                if {![string is double -strict $value] || $value != $value} {
                    error "table $file line $number: '$value' in column $column is not a number"
                }
            }
        }
        error "table $file: the rows do not add up to $count rows of $width numbers"
    }
    foreach column $columns values [columns_of $width $body] {
        set data($column) $values
    }
    # grid order: the axis columns as the header's axis lines repeat them, else a numeric scan
    set stride 1
    foreach axis [lreverse $axes] {
        set values [dict get $table axis $axis]
        set size [llength $values]
        set pattern {}
        foreach value $values {
            lappend pattern {*}[lrepeat $stride $value]
        }
        set want [lrepeat [expr {$count / ($stride * $size)}] {*}$pattern]
        if {$data($axis) ne $want} {
            set index 0
            foreach value $data($axis) expect $want {
                if {abs($value - $expect) > 1e-9 * max(1.0, abs($expect))} {
                    error "table $file: row [expr {$index + 1}] has $axis = $value where the grid order needs $expect"
                }
                incr index
            }
        }
        set stride [expr {$stride * $size}]
    }

    foreach column $columns {
        dict set table data $column $data($column)
    }
    return $table
}

# Rows into columns. The loop is made a proc of its own for each width, because a foreach
# body built at run time is compiled again on every pass, which made loading ten times slower.
proc ::secda::table::columns_of {width body} {
    set name ::secda::table::columns_$width
    if {[info commands $name] eq ""} {
        set names {}
        set append {}
        set results {}
        for {set index 0} {$index < $width} {incr index} {
            lappend names value$index
            append append "lappend column$index \$value$index\n"
            append results " \$column$index"
        }
        set setup [join [lmap index [lsort -integer [lmap n $names {string range $n 5 end}]] {string cat "set column$index {}"}] \n]
        proc $name {body} "$setup\nforeach [list $names] \$body {\n$append}\nreturn \[list$results\]"
    }
    return [$name $body]
}

# axis position: lower index and weight of the upper neighbour
proc ::secda::table::bracket {table axis value} {
    set values [dict get $table axis $axis]
    if {![string is double -strict $value]} {
        error "lookup in [dict get $table file]: $axis = '$value' is not a number"
    }
    set low [lindex $values 0]
    set high [lindex $values end]
    set tolerance [expr {1e-9 * max(1.0, abs($high))}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        set unit V
        if {$axis eq "l"} {
            lassign [list [expr {$value * 1e6}] [expr {$low * 1e6}] [expr {$high * 1e6}] um] value low high unit
        }
        error [format "lookup outside the table %s %s %s C: %s = %.6g %s, the table spans %.6g to %.6g %s" \
            [dict get $table device] [dict get $table corner] [dict get $table temp] $axis $value $unit $low $high $unit]
    }
    set index [lsearch -real -sorted -bisect $values $value]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $values] - 1} {
        set index [expr {[llength $values] - 2}]
    }
    set a [lindex $values $index]
    set b [lindex $values $index+1]
    set weight [expr {($value - $a) / double($b - $a)}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    return [list $index $weight]
}

# stored column at a point, multilinear in l, vsb, vds and vgs
proc ::secda::table::raw {table column l vsb vds vgs} {
    variable axes
    set sizes {}
    set places {}
    foreach axis $axes value [list $l $vsb $vds $vgs] {
        lappend sizes [llength [dict get $table axis $axis]]
        lappend places [bracket $table $axis $value]
    }
    lassign $sizes nl nvsb nvds nvgs
    lassign $places pl pvsb pvds pvgs
    set data [dict get $table data $column]
    set sum 0.0
    foreach {il wl} [corners $pl] {
        foreach {ivsb wvsb} [corners $pvsb] {
            foreach {ivds wvds} [corners $pvds] {
                foreach {ivgs wvgs} [corners $pvgs] {
                    set weight [expr {$wl * $wvsb * $wvds * $wvgs}]
                    if {$weight == 0.0} {
                        continue
                    }
                    set index [expr {(($il * $nvsb + $ivsb) * $nvds + $ivds) * $nvgs + $ivgs}]
                    set sum [expr {$sum + $weight * [lindex $data $index]}]
                }
            }
        }
    }
    return $sum
}

proc ::secda::table::corners {place} {
    lassign $place index weight
    return [list $index [expr {1.0 - $weight}] [expr {$index + 1}] $weight]
}

# one quantity of the table device at a bias; gmid, gm_gds, ft, id_w and cgg_total are derived
proc ::secda::table::value {table quantity l vsb vds vgs} {
    variable stored
    variable overlap
    set l [expr {$l * 1e-6}]
    switch -- $quantity {
        gmid {
            set gm [raw $table gm $l $vsb $vds $vgs]
            set id [raw $table id $l $vsb $vds $vgs]
            return [expr {$gm / $id}]
        }
        gm_gds {
            return [expr {[raw $table gm $l $vsb $vds $vgs] / [raw $table gds $l $vsb $vds $vgs]}]
        }
        ft {
            set gm [raw $table gm $l $vsb $vds $vgs]
            # one overlap column without the other fails in total_gate, never falls back to cgg
            if {[dict exists $table data cgsol] || [dict exists $table data cgdol]} {
                set cgg [total_gate $table $l $vsb $vds $vgs]
            } else {
                set cgg [raw $table cgg $l $vsb $vds $vgs]
            }
            return [expr {$gm / (2.0 * acos(-1) * $cgg)}]
        }
        id_w {
            return [expr {[raw $table id $l $vsb $vds $vgs] / [dict get $table width]}]
        }
        cgg_total {
            return [total_gate $table $l $vsb $vds $vgs]
        }
        default {
            if {$quantity in $overlap && ![dict exists $table data $quantity]} {
                error "lookup in [dict get $table file]: the table has no column '$quantity' (rebuild it with char/sweep.tcl)"
            }
            if {$quantity ni $stored && $quantity ni $overlap} {
                error "lookup in [dict get $table file]: no quantity '$quantity'"
            }
            return [raw $table $quantity $l $vsb $vds $vgs]
        }
    }
}

# cgg with the gate overlap capacitances, which the PSP model reports apart from cgg
proc ::secda::table::total_gate {table l vsb vds vgs} {
    variable overlap
    set total [raw $table cgg $l $vsb $vds $vgs]
    foreach column $overlap {
        if {![dict exists $table data $column]} {
            error "lookup in [dict get $table file]: cgg_total needs the column '$column', which the table lacks (rebuild it with char/sweep.tcl)"
        }
        set total [expr {$total + [raw $table $column $l $vsb $vds $vgs]}]
    }
    return $total
}

# vgs that gives a gm/ID, on the falling side of the gm/ID curve
proc ::secda::table::vgs_for_gmid {table gmid l vsb vds} {
    set curve [along_vgs $table $l $vsb $vds]
    set peak 0
    set best -1.0
    set index 0
    foreach {vgs gm id} $curve {
        if {$id > 0 && $gm / $id > $best} {
            set best [expr {$gm / $id}]
            set peak $index
        }
        incr index
    }
    set points {}
    foreach {vgs gm id} [lrange $curve [expr {3 * $peak}] end] {
        lappend points [expr {$gm / $id}] $vgs
    }
    return [invert $table gm/ID $gmid $points]
}

# vgs that gives a drain current per metre of width
proc ::secda::table::vgs_for_density {table density l vsb vds} {
    set width [dict get $table width]
    set points {}
    foreach {vgs gm id} [along_vgs $table $l $vsb $vds] {
        lappend points [expr {$id / $width}] $vgs
    }
    return [invert $table ID/W $density $points]
}

# gm and id from the stored columns at every vgs of the grid, from the eight vgs rows around (l, vsb, vds)
proc ::secda::table::along_vgs {table l vsb vds} {
    set nvsb [llength [dict get $table axis vsb]]
    set nvds [llength [dict get $table axis vds]]
    set nvgs [llength [dict get $table axis vgs]]
    set pl [bracket $table l [expr {$l * 1e-6}]]
    set pvsb [bracket $table vsb $vsb]
    set pvds [bracket $table vds $vds]
    set gm_data [dict get $table data gm]
    set id_data [dict get $table data id]
    set gm [lrepeat $nvgs 0.0]
    set id [lrepeat $nvgs 0.0]
    foreach {il wl} [corners $pl] {
        foreach {ivsb wvsb} [corners $pvsb] {
            foreach {ivds wvds} [corners $pvds] {
                set weight [expr {$wl * $wvsb * $wvds}]
                if {$weight == 0.0} {
                    continue
                }
                set first [expr {(($il * $nvsb + $ivsb) * $nvds + $ivds) * $nvgs}]
                set last [expr {$first + $nvgs - 1}]
                set gm [lmap sum $gm value [lrange $gm_data $first $last] {expr {$sum + $weight * $value}}]
                set id [lmap sum $id value [lrange $id_data $first $last] {expr {$sum + $weight * $value}}]
            }
        }
    }
    set curve {}
    foreach vgs [dict get $table axis vgs] a $gm b $id {
        lappend curve $vgs $a $b
    }
    return $curve
}

# points are pairs of quantity and vgs, monotonic in the quantity
proc ::secda::table::invert {table name target points} {
    if {![string is double -strict $target]} {
        error "lookup in [dict get $table file]: $name = '$target' is not a number"
    }
    set ordered {}
    foreach {x vgs} $points {
        lappend ordered [list $x $vgs]
    }
    set ordered [lsort -real -index 0 $ordered]
    set low [lindex $ordered 0 0]
    set high [lindex $ordered end 0]
    if {$target < $low || $target > $high} {
        error "lookup outside the table [dict get $table device] [dict get $table corner] [dict get $table temp] C: $name = $target, the table spans [format %.4g $low] to [format %.4g $high]"
    }
    return [math::interpolate::interp-linear [join $ordered] $target]
}
