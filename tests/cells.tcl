# ngspice decks of the transconductor cell, to check secda/pair.tcl

namespace eval ::cells {
    variable finger 5.0
    variable step 0.005
    variable transresistance 1e10
    variable settle 1e-5
    variable options {reltol=1e-7 abstol=1e-15 vntol=1e-9}
    variable samples 64
    variable band {10000 10000000}
}

proc ::cells::fingers {width} {
    variable finger
    return [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
}

# Perturbations are named as in secda/pair.tcl (in.A.vt_n, fb.B.tail); thresholds in volts,
# tails as a fraction of itail. The deck has no beta error, so beta names are refused too.
proc ::cells::perturbations {values names} {
    dict for {key value} $values {
        if {![regexp {^(\w+)\.([AB])\.(vt_w|vt_n|tail)$} $key -> name] || $name ni $names} {
            error "cells: perturbation $key names no device of the deck (cells $names, pairs A B, parameters vt_w vt_n tail)"
        }
        if {![string is double -strict $value]} {
            error "cells: perturbation $key is '$value', not a number"
        }
    }
}

proc ::cells::value {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

proc ::cells::header {title cell condition} {
    variable options
    set tail_model [expr {[dict exists $cell tail_model] ? [dict get $cell tail_model] : [dict get $cell model]}]
    set tail_w [dict get $cell tail_w]
    return [list $title \
        ".lib cornerMOShv.lib mos_[dict get $condition corner]" \
        ".temp [dict get $condition temp]" \
        ".options $options" \
        "Vdd vdd 0 DC [dict get $condition vdd]" \
        "Vcm cm 0 DC [dict get $condition vcm]" \
        "Iref vdd bias DC [dict get $condition itail]" \
        "X_reference bias bias 0 0 $tail_model w=${tail_w}u l=[dict get $cell tail_l]u ng=[fingers $tail_w] m=1"]
}

# One cell: pair A wide on the positive gate, pair B wide on the negative gate. Every drain
# has its own source at the drain voltage, and every gate its own threshold source. The
# degeneration rdeg is on the narrow device and rdeg / ratio on the wide one.
proc ::cells::cell_lines {name cell condition positive negative values} {
    set narrow [dict get $cell narrow]
    set wide [expr {[dict get $cell ratio] * $narrow}]
    set narrow_resistance [expr {[dict exists $cell rdeg] ? [dict get $cell rdeg] : 0.0}]
    set wide_resistance [expr {double($narrow_resistance) / [dict get $cell ratio]}]
    set model [dict get $cell model]
    set tail_model [expr {[dict exists $cell tail_model] ? [dict get $cell tail_model] : $model}]
    set tail_w [dict get $cell tail_w]
    set l [dict get $cell l]
    set drain [dict get $condition drain]
    set lines {}
    foreach pair {A B} {
        set gates [expr {$pair eq "A" ? [list $positive $negative] : [list $negative $positive]}]
        set common c_${name}_$pair
        foreach side {w n} width [list $wide $narrow] resistance [list $wide_resistance $narrow_resistance] gate $gates {
            set device ${name}_${pair}_$side
            set width [format %.6g $width]
            set source $common
            if {$resistance > 0} {
                set source s_$device
                lappend lines "R_$device $source $common $resistance"
            }
            lappend lines "Vt_$device $gate g_$device DC [value $values $name.$pair.vt_$side]" \
                "X_$device d_$device g_$device $source 0 $model w=${width}u l=${l}u ng=[fingers $width] m=1" \
                "Vd_$device d_$device 0 DC $drain"
        }
        lappend lines "X_${name}_${pair}_t $common bias 0 0 $tail_model w=${tail_w}u l=[dict get $cell tail_l]u ng=[fingers $tail_w] m=1"
        set fraction [value $values $name.$pair.tail]
        if {$fraction != 0} {
            lappend lines "I_${name}_${pair}_t $common 0 DC [expr {$fraction * [dict get $condition itail]}]"
        }
    }
    return $lines
}

# Output current (I = Aw + Bn - An - Bw) as an ngspice expression; a drain source carries -id
proc ::cells::current {name} {
    return "i(vd_${name}_a_n) + i(vd_${name}_b_w) - i(vd_${name}_a_w) - i(vd_${name}_b_n)"
}

# sweep from -extent to extent; the stop is half a step past so ngspice keeps the last point
proc ::cells::sweep_line {source extent} {
    variable step
    set count [expr {int(round($extent / $step))}]
    set extent [expr {$count * $step}]
    return [list "dc $source [expr {-$extent}] [expr {$extent + 0.5 * $step}] $step" [expr {2 * $count + 1}] $extent]
}

proc ::cells::control {sweep vectors data} {
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        $sweep {*}$vectors "wrdata $data [join [lmap line $vectors {lindex $line 1}]]" \
        "let points = length([lindex $vectors 0 1])" "echo SECDA-BEGIN" "print points" "echo SECDA-END" ".endc" ".end"]
}

# Run a deck whose sweep goes to a data file, and read the columns back
proc ::cells::run {folder name deck names points extent} {
    set data [file join $folder $name.data]
    file delete -force $data
    set results [::secda::ngspice::run $folder $name $deck]
    ::secda::ngspice::require $results points $name
    if {[dict get $results points] != $points} {
        error "cells: $name swept [dict get $results points] points where $points were asked"
    }
    set columns [read_sweep $data $names $points]
    set grid [dict get $columns v-sweep]
    if {abs([lindex $grid 0] + $extent) > 1e-9 || abs([lindex $grid end] - $extent) > 1e-9} {
        error "cells: $data sweeps [lindex $grid 0] to [lindex $grid end] V, not -$extent to $extent V"
    }
    return $columns
}

# Columns of a wrdata file by name; a missing file, another header, a short file or a
# field that is not a finite number fails with the line
proc ::cells::read_sweep {path names points} {
    if {![file exists $path]} {
        error "cells: $path missing, ngspice wrote no sweep data"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [concat v-sweep $names]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $header} {
        error "cells: $path line 1: columns '$found' where '$header' were expected"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "cells: $path holds [llength $rows] points where $points were expected"
    }
    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach row $rows {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $header]} {
            error "cells: $path line $number: [llength $fields] fields where [llength $header] columns are named"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "cells: $path line $number: cannot read '$field' as a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set result [dict create]
    foreach name $header column $columns {
        dict set result $name $column
    }
    return $result
}

# One cell over vd = -span..span: vd, I, gm by central differences and pair A's tail node
proc ::cells::cell {folder cell condition span} {
    variable step
    lassign [sweep_line Vdiff [expr {$span + $step}]] sweep points extent
    set deck [concat [header "secda cell check: one cell" $cell $condition] \
        [list "Vdiff diff 0 DC 0" "Ep p cm diff 0 0.5" "En n cm diff 0 -0.5"] \
        [cell_lines dut $cell $condition p n {}] \
        [control $sweep [list "let current = [current dut]" "let node = v(c_dut_a)"] cell.data]]
    set columns [run $folder cell "[join $deck \n]\n" {current node} $points $extent]
    set grid [dict get $columns v-sweep]
    set current [dict get $columns current]
    set vd {}
    set output {}
    set node {}
    set gm {}
    for {set index 1} {$index < $points - 1} {incr index} {
        lappend vd [lindex $grid $index]
        lappend output [lindex $current $index]
        lappend node [lindex [dict get $columns node] $index]
        lappend gm [expr {([lindex $current $index+1] - [lindex $current $index-1])
            / ([lindex $grid $index+1] - [lindex $grid $index-1])}]
    }
    return [dict create vd $vd current $output gm $gm node $node]
}

# Two cells in a loop: vout is set so that I_in(vin) = I_fb(vout), by a behavioural source
# of high transresistance. Returns vin, vout and the residual as an input voltage.
# The source saturates at twice the amplitude, because unbounded it lets the operating point
# settle at megavolts with the feedback cell off (seen with a feedback tail 1 % high).
proc ::cells::loop {folder cell condition amplitude {values {}}} {
    variable transresistance
    variable settle
    perturbations $values {in fb}
    lassign [sweep_line Vin $amplitude] sweep points extent
    set limit [expr {2.0 * $extent}]
    set deck [concat [header "secda cell check: two-cell loop" $cell $condition] \
        [list "Vin vin 0 DC 0" "Eip ip cm vin 0 0.5" "Ein in cm vin 0 -0.5" \
            "Efp fp cm vout 0 0.5" "Efn fn cm vout 0 -0.5" \
            "Bout vout 0 V = $limit * tanh($transresistance / $limit * ([current in] - ([current fb])))"] \
        [cell_lines in $cell $condition ip in $values] \
        [cell_lines fb $cell $condition fp fn $values] \
        [control $sweep [list "let output = v(vout)" "let input = [current in]" "let feedback = [current fb]"] loop.data]]
    set columns [run $folder loop "[join $deck \n]\n" {output input feedback} $points $extent]
    set vin [dict get $columns v-sweep]
    set input [dict get $columns input]
    set residual {}
    set worst 0.0
    for {set index 0} {$index < $points} {incr index} {
        set previous [expr {max(0, $index - 1)}]
        set next [expr {min($points - 1, $index + 1)}]
        set gm [expr {([lindex $input $next] - [lindex $input $previous]) / ([lindex $vin $next] - [lindex $vin $previous])}]
        if {$gm <= 0} {
            error "cells: the input cell has gm $gm S at vin [lindex $vin $index] V, so the loop has no gain"
        }
        set error [expr {([lindex $input $index] - [lindex [dict get $columns feedback] $index]) / $gm}]
        lappend residual $error
        if {abs($error) > abs($worst)} {
            set worst $error
            set where [lindex $vin $index]
        }
    }
    if {abs($worst) > $settle} {
        error "cells: the loop does not settle, residual [format %.3g $worst] V at vin $where V (bound $settle V)"
    }
    return [dict create vin $vin vout [dict get $columns output] residual $residual]
}

proc ::cells::interpolate {grid values x} {
    set count [llength $grid]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$x < $first - 1e-12 || $x > $last + 1e-12} {
        error "cells: $x V is outside the sweep ($first to $last V)"
    }
    set index [expr {min($count - 2, max(0, int(floor(($x - $first) / ($last - $first) * ($count - 1)))))}]
    while {$index > 0 && [lindex $grid $index] > $x} {
        incr index -1
    }
    while {$index < $count - 2 && [lindex $grid $index+1] < $x} {
        incr index
    }
    set low [lindex $grid $index]
    set high [lindex $grid $index+1]
    set weight [expr {($x - $low) / ($high - $low)}]
    return [expr {(1.0 - $weight) * [lindex $values $index] + $weight * [lindex $values $index+1]}]
}

# THD (harmonics 2 to 9) and gain error of vout for vin = amplitude sin(wt), sampled from the sweep
proc ::cells::harmonics {vin vout amplitude} {
    variable samples
    variable step
    foreach low [lrange $vin 0 end-1] high [lrange $vin 1 end] {
        if {$high - $low > $step * (1 + 1e-6) || $high <= $low} {
            error "cells: sweep step [expr {$high - $low}] V at $low V, where $step V or finer is needed"
        }
    }
    set pi [expr {acos(-1)}]
    set waveform {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend waveform [interpolate $vin $vout [expr {$amplitude * sin(2.0 * $pi * $index / $samples)}]]
    }
    set coefficients [::secda::pair::fourier $waveform]
    set thd [::secda::pair::content $coefficients]
    set fundamental [expr {hypot([lindex $coefficients 0], [lindex $coefficients 1])}]
    return [dict create thd $thd thd_db [expr {20.0 * log10($thd)}] gain_db [expr {20.0 * log10($fundamental / $amplitude)}]]
}

# One cell's noise at vd = 0 over the band (inoise V^2, onoise A^2 at 1 V/A), pair A's tail
# node and tail current. With ideal set to a current, the tails become noiseless sources of it.
proc ::cells::noise {folder cell condition {ideal ""}} {
    variable band
    lassign $band low high
    set lines [cell_lines dut $cell $condition p n {}]
    if {$ideal ne ""} {
        set lines [lmap line $lines {regsub {^X_(dut_[AB])_t (\S+) .*$} $line "I_\\1_t \\2 0 DC $ideal"}]
    }
    set deck [concat [header "secda cell check: noise of one cell" $cell $condition] \
        [list "Vdiff diff 0 DC 0 AC 1" "Ep p cm diff 0 0.5" "En n cm diff 0 -0.5"] $lines \
        [list "H_A_w out x1 Vd_dut_A_w -1" "H_A_n x1 x2 Vd_dut_A_n 1" \
            "H_B_w x2 x3 Vd_dut_B_w 1" "H_B_n x3 0 Vd_dut_B_n -1"] \
        [list ".control" "set num_threads=1" "set sqrnoise" "op" \
            "let node = v(c_dut_a)" "let tail = -i(Vd_dut_A_w) - i(Vd_dut_A_n)" \
            "noise v(out) Vdiff dec 20 $low $high" "setplot noise1" \
            "let first = frequency\[0\]" "let last = frequency\[length(frequency) - 1\]" "setplot noise2" \
            "echo SECDA-BEGIN" "echo inoise = \$&inoise_total" "echo onoise = \$&onoise_total" \
            "echo first = \$&noise1.first" "echo last = \$&noise1.last" \
            "echo node = \$&op1.node" "echo tail = \$&op1.tail" "echo SECDA-END" ".endc" ".end"]]
    set name noise
    set results [::secda::ngspice::run $folder $name "[join $deck \n]\n"]
    return [noise_results $results [file join $folder $name.sp]]
}

# band as asked, noise and tail current positive
proc ::cells::noise_results {results source} {
    variable band
    lassign $band low high
    ::secda::ngspice::require $results {inoise onoise first last node tail} $source
    dict with results {}
    if {abs($first - $low) > 1e-6 * $low || abs($last - $high) > 1e-6 * $high} {
        error "cells: $source: noise from $first to $last Hz where $low to $high Hz were asked"
    }
    foreach key {inoise onoise tail} {
        if {[dict get $results $key] <= 0} {
            error "cells: $source: $key [dict get $results $key] is not positive"
        }
    }
    return [dict create inoise $inoise onoise $onoise node $node tail $tail]
}
