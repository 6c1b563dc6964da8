# Device lookup tables

namespace eval ::secda::table {
    variable cache [dict create]
    variable serial 0
    variable hints [dict create]
    variable axes {l vsb vds vgs}
    variable stored {id gm gds gmb cgg cgs cgd vth vdsat}
    variable overlap {cgsol cgdol}
    variable derived {gmid gm_gds ft id_w cgg_total}
    variable header_keys {device corner temp library width polarity axis columns units}
}

proc ::secda::table::path {device corner temp {suffix tbl}} {
    set folder build/tables
    if {[info exists ::env(SECDA_TABLES)]} {
        set folder $::env(SECDA_TABLES)
    }
    return [file join $folder ${device}_${corner}_${temp}.$suffix]
}

proc ::secda::table::get {device corner temp} {
    set file [path $device $corner $temp]
    return [cached ::secda::table::cache $file ::secda::table::load \
        "table $file: missing (no table for $device at $corner, $temp C; run make tables or make tables-all)"]
}

# A table file, loaded once into the cache dict named, also for the noise tables
proc ::secda::table::cached {cache file loader missing} {
    upvar #0 $cache tables
    if {![dict exists $tables $file]} {
        if {![file exists $file]} {
            error $missing
        }
        dict set tables $file [{*}$loader $file]
    }
    return [dict get $tables $file]
}

proc ::secda::table::forget {{cache ::secda::table::cache}} {
    set $cache [dict create]
}

proc ::secda::table::load {file} {
    variable axes
    variable stored
    variable header_keys

    set text [read_text $file]

    # header lines come first; the rest is read as one list of numbers
    if {[regexp -indices -line {^[ \t]*[^#\s]} $text found]} {
        set start [lindex $found 0]
    } else {
        set start [string length $text]
    }
    set head [string range $text 0 $start-1]
    set body [string range $text $start end]
    set offset [regexp -all {\n} $head]
    set table [header table $file [split $head \n] $header_keys {device corner temp width polarity}]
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

    # the lookup takes the logarithms of id and gds
    foreach column {id gds} {
        if {[::tcl::mathfunc::min {*}$data($column)] > 0} {
            continue
        }
        set number $offset
        foreach value $data($column) {
            incr number
            if {$value <= 0} {
                error "table $file line $number: $column = $value is not positive, and the lookup interpolates its logarithm"
            }
        }
    }

    foreach column $columns {
        dict set table data $column $data($column)
    }
    variable serial
    dict set table serial [incr serial]
    dict set table shape [lmap axis {vsb vds vgs} {llength [dict get $table axis $axis]}]
    return $table
}

proc ::secda::table::read_text {file} {
    set channel [open $file r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Header of a table file, for the noise tables too. Each key named must have its line, and
# the single keys keep their first word. Axis lines go under axis and the decks in a list.
proc ::secda::table::header {kind file lines keys single} {
    set table [dict create file $file]
    set number 0
    foreach text $lines {
        incr number
        set line [string trim $text]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] ne "#"} {
            error "$kind $file: unexpected line '$line' in the header"
        }
        set words [string trim [string range $line 1 end]]
        if {[catch {llength $words}]} {
            error "$kind $file line $number: cannot read the header line '$text'"
        }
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
                if {$key in $keys} {
                    dict set table $key $rest
                }
            }
        }
    }

    foreach key $keys {
        if {![dict exists $table $key]} {
            error "$kind $file: header has no '$key' line"
        }
    }
    foreach key $single {
        dict set table $key [lindex [dict get $table $key] 0]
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

# Lookups
#
# The drain current is interpolated as ln(id) in cubic Hermite steps whose slopes are the
# table's own derivatives: -gmb/id along VSB, gds/id along VDS and gm/id along VGS, in that
# order. gm/id takes a Hermite step along VSB as well, whose slope d(gm/id)/dvsb equals
# d(-gmb/id)/dvgs and comes from differences along the fine VGS axis. gds/id is interpolated
# as its logarithm because it falls by decades at the edge of saturation, and the other
# columns follow four-point Lagrange cubics. Grid points come back to rounding. L is not
# interpolated, so a lookup must use a length of the axis.

proc ::secda::table::outside {table axis value low high} {
    set unit V
    if {$axis eq "l"} {
        lassign [list [expr {$value * 1e6}] [expr {$low * 1e6}] [expr {$high * 1e6}] um] value low high unit
    }
    error [format "lookup outside the table %s %s %s C: %s = %.6g %s, the table spans %.6g to %.6g %s" \
        [dict get $table device] [dict get $table corner] [dict get $table temp] $axis $value $unit $low $high $unit]
}

proc ::secda::table::number {table name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "lookup in [dict get $table file]: $name = '$value' is not a number"
    }
}

# row block of a length in metres, which must be on the l axis
proc ::secda::table::length_index {table l} {
    number $table l $l
    set values [dict get $table axis l]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$l < $low * (1 - 1e-9) || $l > $high * (1 + 1e-9)} {
        outside $table l $l $low $high
    }
    set index 0
    foreach value $values {
        if {abs($l - $value) <= 1e-6 * $value} {
            return $index
        }
        incr index
    }
    set lengths [lmap value $values {format %.6g [expr {$value * 1e6}]}]
    error [format "lookup in the table %s %s %s C: L = %.6g um is not on the L axis (%s um), and lengths between the axis values are not interpolated" \
        [dict get $table device] [dict get $table corner] [dict get $table temp] [expr {$l * 1e6}] [join $lengths {, }]]
}

# Place on a bias axis: the lower node of the interval, the first node of the Lagrange
# stencil and its weights, and the fraction and length of the interval
proc ::secda::table::place {table axis value} {
    number $table $axis $value
    set values [dict get $table axis $axis]
    set count [llength $values]
    set low [lindex $values 0]
    set high [lindex $values end]
    set tolerance [expr {1e-9 * max(1.0, abs($high))}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        outside $table $axis $value $low $high
    }
    set value [expr {min($high, max($low, $value))}]
    set index [lsearch -real -sorted -bisect $values $value]
    set index [expr {min($count - 2, max(0, $index))}]
    set start [lindex $values $index]
    set step [expr {[lindex $values $index+1] - $start}]

    set size [expr {min(4, $count)}]
    set first [expr {min(max($index - 1, 0), $count - $size)}]
    set nodes [lrange $values $first [expr {$first + $size - 1}]]
    set weights {}
    foreach node $nodes {
        set weight 1.0
        foreach other $nodes {
            if {$other != $node} {
                set weight [expr {$weight * ($value - $other) / ($node - $other)}]
            }
        }
        lappend weights $weight
    }
    return [list $index $first $weights [expr {($value - $start) / $step}] $step]
}

# Slopes of a Hermite step of ln(id), held to the Fritsch-Carlson bounds so that the step is
# monotonic. Far below threshold gds is leakage, and gds/id there is no slope of ln(id).
proc ::secda::table::monotonic {step y0 s0 y1 s1} {
    set secant [expr {($y1 - $y0) / $step}]
    if {$secant == 0.0} {
        return {0.0 0.0}
    }
    set alpha [expr {max(0.0, $s0 / $secant)}]
    set beta [expr {max(0.0, $s1 / $secant)}]
    set size [expr {hypot($alpha, $beta)}]
    if {$size > 3.0} {
        set alpha [expr {3.0 * $alpha / $size}]
        set beta [expr {3.0 * $beta / $size}]
    }
    return [list [expr {$alpha * $secant}] [expr {$beta * $secant}]]
}

# cubic Hermite step from y0 to y1 with the slopes s0 and s1, at the fraction t of the step
proc ::secda::table::hermite {t step y0 s0 y1 s1} {
    set u [expr {1.0 - $t}]
    return [expr {(1.0 + 2.0 * $t) * $u * $u * $y0 + $t * $u * $u * $step * $s0
        + $t * $t * (3.0 - 2.0 * $t) * $y1 - $t * $t * $u * $step * $s1}]
}

proc ::secda::table::monotonic_hermite {t step y0 s0 y1 s1} {
    lassign [monotonic $step $y0 $s0 $y1 $s1] s0 s1
    return [hermite $t $step $y0 $s0 $y1 $s1]
}

# ln(id), gm/id, gds/id and d ln(id)/dvsb at (vsb, vds) on the vgs row ivgs; with full 0,
# ln(id) alone
proc ::secda::table::row {table il pvsb pvds ivgs {full 1}} {
    lassign [dict get $table shape] nvsb nvds nvgs
    lassign $pvsb jvsb firstb weightsb tvsb stepb
    lassign $pvds kvds firstd weightsd tvds stepd
    set ids [dict get $table data id]
    set gms [dict get $table data gm]
    set gdss [dict get $table data gds]
    set gmbs [dict get $table data gmb]
    set vgs [dict get $table axis vgs]
    set back [expr {$ivgs > 0 ? 1 : 0}]
    set ahead [expr {$ivgs < $nvgs - 1 ? 1 : 0}]
    set span [expr {[lindex $vgs $ivgs+$ahead] - [lindex $vgs $ivgs-$back]}]
    set plane [expr {$nvds * $nvgs}]
    set at [expr {$kvds - $firstd}]

    # along vsb at each vds node of the stencil; ln(id) is needed at the two around vds only
    set ys {}
    set gates {}
    set drains {}
    set bulks {}
    set position 0
    foreach weightd $weightsd {
        set inner [expr {$position == $at || $position == $at + 1}]
        set k [expr {$firstd + $position}]
        incr position
        if {!$full && !$inner} {
            lappend ys 0.0
            lappend gates 0.0
            lappend drains 1.0
            lappend bulks 0.0
            continue
        }
        set drain 0.0
        set bulk 0.0
        set index [expr {(($il * $nvsb + $firstb) * $nvds + $k) * $nvgs + $ivgs}]
        set j $firstb
        foreach weightb $weightsb {
            if {$weightb != 0.0} {
                set current [lindex $ids $index]
                set drain [expr {$drain + $weightb * log([lindex $gdss $index] / $current)}]
                set bulk [expr {$bulk - $weightb * [lindex $gmbs $index] / $current}]
            }
            if {$j == $jvsb || $j == $jvsb + 1} {
                set current [lindex $ids $index]
                set low [expr {$index - $back}]
                set high [expr {$index + $ahead}]
                set node($j) [list [expr {log($current)}] [expr {-[lindex $gmbs $index] / $current}] \
                    [expr {[lindex $gms $index] / $current}] \
                    [expr {([lindex $gmbs $low] / [lindex $ids $low] - [lindex $gmbs $high] / [lindex $ids $high]) / $span}]]
            }
            incr index $plane
            incr j
        }
        lassign $node($jvsb) y0 s0 g0 t0
        lassign $node([expr {$jvsb + 1}]) y1 s1 g1 t1
        lappend ys [expr {$inner ? [monotonic_hermite $tvsb $stepb $y0 $s0 $y1 $s1] : 0.0}]
        lappend gates [hermite $tvsb $stepb $g0 $t0 $g1 $t1]
        lappend drains [expr {exp($drain)}]
        lappend bulks $bulk
    }

    # along vds
    set y [monotonic_hermite $tvds $stepd [lindex $ys $at] [lindex $drains $at] [lindex $ys $at+1] [lindex $drains $at+1]]
    if {!$full} {
        return $y
    }
    return [list $y {*}[blend $weightsd $gates $drains $bulks]]
}

# ln(id), gm/id, gds/id and d ln(id)/dvsb at a bias between the vgs rows
proc ::secda::table::current {table il pvsb pvds pvgs} {
    lassign $pvgs ivgs first weights t step
    set ys {}
    set gates {}
    set drains {}
    set bulks {}
    set index $first
    foreach weight $weights {
        lassign [row $table $il $pvsb $pvds $index] y gate drain bulk
        lappend ys $y
        lappend gates $gate
        lappend drains $drain
        lappend bulks $bulk
        incr index
    }
    set at [expr {$ivgs - $first}]
    set y [monotonic_hermite $t $step [lindex $ys $at] [lindex $gates $at] [lindex $ys $at+1] [lindex $gates $at+1]]
    return [list $y {*}[blend $weights $gates $drains $bulks]]
}

# gm/id, gds/id (as its logarithm) and d ln(id)/dvsb weighted over a stencil
proc ::secda::table::blend {weights gates drains bulks} {
    set gate 0.0
    set drain 0.0
    set bulk 0.0
    foreach weight $weights g $gates r $drains s $bulks {
        set gate [expr {$gate + $weight * $g}]
        set drain [expr {$drain + $weight * log($r)}]
        set bulk [expr {$bulk + $weight * $s}]
    }
    return [list $gate [expr {exp($drain)}] $bulk]
}

# The device at a bias (l in um): id, gm, gds and gmb, and the nodes and weights of the
# cubic stencil for the other columns. The last point is kept, because an operating point
# asks for several quantities at one bias.
proc ::secda::table::point {table l vsb vds vgs} {
    variable last
    set key [list [dict get $table serial] $l $vsb $vds $vgs]
    if {[info exists last] && [lindex $last 0] eq $key} {
        return [lindex $last 1]
    }
    set il [length_index $table [expr {$l * 1e-6}]]
    set pvsb [place $table vsb $vsb]
    set pvds [place $table vds $vds]
    set pvgs [place $table vgs $vgs]
    lassign [current $table $il $pvsb $pvds $pvgs] y gate drain bulk
    set id [expr {exp($y)}]

    lassign [dict get $table shape] nvsb nvds nvgs
    lassign $pvsb - firstb weightsb
    lassign $pvds - firstd weightsd
    lassign $pvgs - firstg weightsg
    set stencil {}
    set j $firstb
    foreach weightb $weightsb {
        set k $firstd
        foreach weightd $weightsd {
            set index [expr {(($il * $nvsb + $j) * $nvds + $k) * $nvgs + $firstg}]
            foreach weightg $weightsg {
                set weight [expr {$weightb * $weightd * $weightg}]
                if {$weight != 0.0} {
                    lappend stencil $index $weight
                }
                incr index
            }
            incr k
        }
        incr j
    }
    set result [dict create id $id gm [expr {$gate * $id}] gds [expr {$drain * $id}] \
        gmb [expr {-$bulk * $id}] stencil $stencil]
    set last [list $key $result]
    return $result
}

# a column other than id, gm, gds and gmb at a point
proc ::secda::table::column {table point column} {
    set data [dict get $table data $column]
    set sum 0.0
    foreach {index weight} [dict get $point stencil] {
        set sum [expr {$sum + $weight * [lindex $data $index]}]
    }
    return $sum
}

# one quantity of the table device at a bias; gmid, gm_gds, ft, id_w and cgg_total are derived
proc ::secda::table::value {table quantity l vsb vds vgs} {
    variable stored
    variable overlap
    if {$quantity ni $stored && $quantity ni $overlap && $quantity ni {gmid gm_gds ft id_w cgg_total}} {
        error "lookup in [dict get $table file]: no quantity '$quantity'"
    }
    if {$quantity in $overlap && ![dict exists $table data $quantity]} {
        error "lookup in [dict get $table file]: the table has no column '$quantity' (rebuild it with char/sweep.tcl)"
    }
    set point [point $table $l $vsb $vds $vgs]
    switch -- $quantity {
        id - gm - gds - gmb {
            return [dict get $point $quantity]
        }
        gmid {
            return [expr {[dict get $point gm] / [dict get $point id]}]
        }
        gm_gds {
            return [expr {[dict get $point gm] / [dict get $point gds]}]
        }
        ft {
            # one overlap column without the other fails in total_gate, never falls back to cgg
            if {[dict exists $table data cgsol] || [dict exists $table data cgdol]} {
                set cgg [total_gate $table $point]
            } else {
                set cgg [column $table $point cgg]
            }
            return [expr {[dict get $point gm] / (2.0 * acos(-1) * $cgg)}]
        }
        id_w {
            return [expr {[dict get $point id] / [dict get $table width]}]
        }
        cgg_total {
            return [total_gate $table $point]
        }
        default {
            return [column $table $point $quantity]
        }
    }
}

# cgg with the gate overlap capacitances, which the PSP model reports apart from cgg
proc ::secda::table::total_gate {table point} {
    variable overlap
    set total [column $table $point cgg]
    foreach name $overlap {
        if {![dict exists $table data $name]} {
            error "lookup in [dict get $table file]: cgg_total needs the column '$name', which the table lacks (rebuild it with char/sweep.tcl)"
        }
        set total [expr {$total + [column $table $point $name]}]
    }
    return $total
}

proc ::secda::table::beyond {table name value low high} {
    error "lookup outside the table [dict get $table device] [dict get $table corner] [dict get $table temp] C: $name = $value, the table spans [format %.4g $low] to [format %.4g $high]"
}

# vgs that gives a drain current per metre of width: the two vgs rows around it by
# bisection, then the root of the Hermite step between them by Newton steps kept inside
# a shrinking bracket
proc ::secda::table::vgs_for_density {table density l vsb vds} {
    number $table ID/W $density
    set width [dict get $table width]
    set il [length_index $table [expr {$l * 1e-6}]]
    set pvsb [place $table vsb $vsb]
    set pvds [place $table vds $vds]
    set vgs [dict get $table axis vgs]
    set goal [expr {$density > 0 ? log($density * $width) : -Inf}]

    # A run of lookups on one device mostly lands between the same two rows, so the rows
    # of the last lookup are tried first.
    variable hints
    set key [list [dict get $table serial] $il]
    set lower ""
    if {[dict exists $hints $key]} {
        set guess [dict get $hints $key]
        lassign [row $table $il $pvsb $pvds $guess] y0 s0
        lassign [row $table $il $pvsb $pvds [expr {$guess + 1}]] y1 s1
        if {$y0 <= $goal && $goal <= $y1} {
            set lower $guess
            set upper [expr {$guess + 1}]
        }
    }
    if {$lower eq ""} {
        set lower 0
        set upper [expr {[llength $vgs] - 1}]
        set low [expr {exp([row $table $il $pvsb $pvds $lower 0]) / $width}]
        set high [expr {exp([row $table $il $pvsb $pvds $upper 0]) / $width}]
        if {$density < $low || $density > $high} {
            beyond $table ID/W $density $low $high
        }
        while {$upper - $lower > 1} {
            set middle [expr {($lower + $upper) / 2}]
            if {[row $table $il $pvsb $pvds $middle 0] <= $goal} {
                set lower $middle
            } else {
                set upper $middle
            }
        }
        lassign [row $table $il $pvsb $pvds $lower] y0 s0
        lassign [row $table $il $pvsb $pvds $upper] y1 s1
        dict set hints $key $lower
    }
    set start [lindex $vgs $lower]
    set step [expr {[lindex $vgs $upper] - $start}]
    lassign [monotonic $step $y0 $s0 $y1 $s1] s0 s1
    set a 0.0
    set b 1.0
    set t [expr {$y1 == $y0 ? 0.0 : ($goal - $y0) / ($y1 - $y0)}]
    for {set pass 0} {$pass < 60} {incr pass} {
        set u [expr {1.0 - $t}]
        set y [hermite $t $step $y0 $s0 $y1 $s1]
        if {$y <= $goal} {
            set a $t
        } else {
            set b $t
        }
        set slope [expr {6.0 * $t * $u * ($y1 - $y0) + $step * ($u * (1.0 - 3.0 * $t) * $s0 + $t * (3.0 * $t - 2.0) * $s1)}]
        set next [expr {$slope > 0.0 ? $t - ($y - $goal) / $slope : -1.0}]
        if {$next <= $a || $next >= $b} {
            set next [expr {0.5 * ($a + $b)}]
        }
        if {abs($next - $t) < 1e-14} {
            break
        }
        set t $next
    }
    return [expr {$start + $t * $step}]
}

# vgs that gives a gm/ID, on the falling side of the gm/ID curve
proc ::secda::table::vgs_for_gmid {table gmid l vsb vds} {
    number $table gm/ID $gmid
    set il [length_index $table [expr {$l * 1e-6}]]
    set pvsb [place $table vsb $vsb]
    set pvds [place $table vds $vds]
    set vgs [dict get $table axis vgs]
    set curve {}
    for {set index 0} {$index < [llength $vgs]} {incr index} {
        lappend curve [lindex [row $table $il $pvsb $pvds $index] 1]
    }
    set peak 0
    set index 0
    foreach value $curve {
        if {$value > [lindex $curve $peak]} {
            set peak $index
        }
        incr index
    }
    set falling [lrange $curve $peak end]
    set low [::tcl::mathfunc::min {*}$falling]
    set high [lindex $curve $peak]
    if {$gmid < $low || $gmid > $high} {
        beyond $table gm/ID $gmid $low $high
    }
    set lower $peak
    while {$lower < [llength $curve] - 1 && [lindex $curve $lower+1] > $gmid} {
        incr lower
    }
    if {$lower == [llength $curve] - 1} {
        return [lindex $vgs end]
    }
    set a [lindex $vgs $lower]
    set b [lindex $vgs $lower+1]
    for {set pass 0} {$pass < 40} {incr pass} {
        set middle [expr {0.5 * ($a + $b)}]
        if {[value $table gmid $l $vsb $vds $middle] > $gmid} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [expr {0.5 * ($a + $b)}]
}
