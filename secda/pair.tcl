# Transconductor of two unbalanced NMOS pairs with crossed outputs
#
# Pair A has its wide device on the positive input and pair B on the negative one, so the cell's
# differential current is I(vd) = IA(vd) - IA(-vd) for identical pairs. Each pair is solved for its
# common source node from the tables, and every small change (an input step, a threshold or beta
# error of one device, a tail error) is mapped through the linearised pair at that point.

namespace eval ::secda::pair {
    variable span 1.2
    variable step 0.01
    variable harmonics 9
    variable samples 64
    variable parameters {vt_w vt_n beta_w beta_n tail}
}

# cell keys: model l ratio narrow (um), tail_model tail_w tail_l (um), rdeg (ohm on the narrow
# device, rdeg / ratio on the wide one), mismatch {vt A_VT beta A_beta} in V um and um
# condition keys: corner temp vdd vcm drain itail
proc ::secda::pair::tables {cell condition} {
    set corner [dict get $condition corner]
    set temp [dict get $condition temp]
    set model [dict get $cell model]
    set tail_model [expr {[dict exists $cell tail_model] ? [dict get $cell tail_model] : $model}]
    return [list [::secda::table::get $model $corner $temp] [::secda::table::get $tail_model $corner $temp]]
}

# Drain current and conductances of width w (um), with a series source resistor r. A device
# driven below the table's lowest VGS is off, and it is read at that VGS, which overstates its
# leakage but keeps the device that turns off at a signal peak from rejecting the candidate.
proc ::secda::pair::device {table w l vg vd vs r} {
    set scale [expr {$w * 1e-6 / [dict get $table width]}]
    set floor [lindex [dict get $table axis vgs] 0]
    set current 0.0
    for {set step 0} {$step < 40} {incr step} {
        set source [expr {$vs + $current * $r}]
        set vgs [expr {$vg - $source}]
        set vds [expr {$vd - $source}]
        set read [expr {max($vgs, $floor)}]
        set id [expr {[::secda::table::value $table id $l $source $vds $read] * $scale}]
        set gm [expr {[::secda::table::value $table gm $l $source $vds $read] * $scale}]
        set gmb [expr {[::secda::table::value $table gmb $l $source $vds $read] * $scale}]
        set gds [expr {[::secda::table::value $table gds $l $source $vds $read] * $scale}]
        set gs [expr {$gm + $gmb + $gds}]
        if {$r == 0} {
            set current $id
            break
        }
        set next [expr {$current - ($id - $current) / (-$gs * $r - 1.0)}]
        if {abs($next - $current) <= 1e-12 * max(abs($next), 1e-9)} {
            set current $next
            break
        }
        set current $next
    }
    if {$step == 40} {
        error "degenerated device (w $w um, $r ohm) does not settle at vg $vg V"
    }
    return [dict create id $current gm $gm gs $gs gds $gds vgs $vgs vds $vds vsb $source \
        a [expr {1.0 / (1.0 + $gs * $r)}]]
}

proc ::secda::pair::widths {cell} {
    set narrow [dict get $cell narrow]
    set ratio [dict get $cell ratio]
    set rdeg [expr {[dict exists $cell rdeg] ? [dict get $cell rdeg] : 0.0}]
    return [list [expr {$narrow * $ratio}] $narrow [expr {double($rdeg) / $ratio}] $rdeg]
}

# tail gate voltage: a diode of the tail's size carrying the reference current
proc ::secda::pair::bias {cell condition} {
    lassign [tables $cell $condition] table tail_table
    return [::secda::mos::diode_vgs $tail_table [dict get $cell tail_w] [dict get $condition itail] [dict get $cell tail_l] 0]
}

# pair A at one differential input: common source node and the three devices
proc ::secda::pair::solve {cell condition vb vd {guess ""}} {
    lassign [tables $cell $condition] table tail_table
    lassign [widths $cell] ww wn rw rn
    set l [dict get $cell l]
    set vcm [dict get $condition vcm]
    set drain [dict get $condition drain]
    set gate_w [expr {$vcm + $vd / 2.0}]
    set gate_n [expr {$vcm - $vd / 2.0}]
    set vsb [dict get $table axis vsb]
    set low [lindex $vsb 0]
    set high [lindex $vsb end]
    set vs [expr {$guess eq "" ? $vcm - 0.8 : $guess}]
    set vs [expr {min($high, max($low, $vs))}]
    for {set step 0} {$step < 60} {incr step} {
        set w [device $table $ww $l $gate_w $drain $vs $rw]
        set n [device $table $wn $l $gate_n $drain $vs $rn]
        set t [device $tail_table [dict get $cell tail_w] [dict get $cell tail_l] $vb $vs 0 0]
        set residual [expr {[dict get $w id] + [dict get $n id] - [dict get $t id]}]
        set slope [expr {[dict get $w a] * [dict get $w gs] + [dict get $n a] * [dict get $n gs] + [dict get $t gds]}]
        set move [expr {$residual / $slope}]
        set move [expr {max(-0.1, min(0.1, $move))}]
        set next [expr {min($high, max($low, $vs + $move))}]
        if {abs($next - $vs) < 1e-9} {
            break
        }
        set vs $next
    }
    if {$step == 60} {
        error "pair at vd $vd V does not settle (common source near $vs V)"
    }
    if {abs($residual) > 1e-6 * [dict get $t id]} {
        error "pair at vd $vd V: the common source node leaves the table ($vs V)"
    }
    return [dict create vd $vd vs $vs w $w n $n t $t ia [expr {[dict get $w id] - [dict get $n id]}]]
}

# change of IA for small changes: dvg_w dvg_n (gates), vt_w vt_n (thresholds), beta_w beta_n
# (relative beta) and tail (relative tail current), each defaulting to zero
proc ::secda::pair::response {point args} {
    set change [dict merge {dvg_w 0 dvg_n 0 vt_w 0 vt_n 0 beta_w 0 beta_n 0 tail 0} $args]
    set w [dict get $point w]
    set n [dict get $point n]
    set t [dict get $point t]
    set drive_w [expr {[dict get $w a] * ([dict get $w id] * [dict get $change beta_w]
        + [dict get $w gm] * ([dict get $change dvg_w] - [dict get $change vt_w]))}]
    set drive_n [expr {[dict get $n a] * ([dict get $n id] * [dict get $change beta_n]
        + [dict get $n gm] * ([dict get $change dvg_n] - [dict get $change vt_n]))}]
    set slope [expr {[dict get $w a] * [dict get $w gs] + [dict get $n a] * [dict get $n gs] + [dict get $t gds]}]
    set dvs [expr {($drive_w + $drive_n - [dict get $t id] * [dict get $change tail]) / $slope}]
    set di_w [expr {$drive_w - [dict get $w a] * [dict get $w gs] * $dvs}]
    set di_n [expr {$drive_n - [dict get $n a] * [dict get $n gs] * $dvs}]
    return [expr {$di_w - $di_n}]
}

# pair A over the differential grid: vd, IA, gA, tail node, tail vdsat and the sensitivities; for
# the common-mode path also the tail current, the share of a change of the tail node's current that
# each device takes (fw, fn) and the node's conductance (slope)
proc ::secda::pair::curve {cell condition} {
    variable span
    variable step
    variable parameters
    lassign [tables $cell $condition] table tail_table
    set vb [bias $cell $condition]
    set count [expr {int(round($span / $step))}]
    set points [dict create]
    foreach direction {1 -1} {
        set guess ""
        for {set index 0} {$index <= $count} {incr index} {
            set vd [expr {$direction * $index * $step}]
            set point [solve $cell $condition $vb $vd $guess]
            set guess [dict get $point vs]
            dict set points [expr {$direction * $index}] $point
        }
    }
    set curve [dict create vd {} ia {} ga {} vs {} vdsat {} tail {} fw {} fn {} slope {} bias $vb]
    foreach name $parameters {
        dict set curve s_$name {}
    }
    for {set index -$count} {$index <= $count} {incr index} {
        set point [dict get $points $index]
        dict lappend curve vd [dict get $point vd]
        dict lappend curve ia [dict get $point ia]
        dict lappend curve ga [response $point dvg_w 0.5 dvg_n -0.5]
        dict lappend curve vs [dict get $point vs]
        set t [dict get $point t]
        dict lappend curve tail [dict get $t id]
        set slope [expr {[dict get $point w a] * [dict get $point w gs] + [dict get $point n a] * [dict get $point n gs]
            + [dict get $t gds]}]
        dict lappend curve fw [expr {[dict get $point w a] * [dict get $point w gs] / $slope}]
        dict lappend curve fn [expr {[dict get $point n a] * [dict get $point n gs] / $slope}]
        dict lappend curve slope $slope
        dict lappend curve vdsat [::secda::table::value $tail_table vdsat [dict get $cell tail_l] 0 [dict get $t vds] [dict get $t vgs]]
        foreach name $parameters {
            dict lappend curve s_$name [response $point $name 1.0]
        }
        if {$index == 0} {
            dict set curve center $point
        }
    }
    return $curve
}

# the cell from pair A's curve: current and gm over the grid, symmetric about zero
proc ::secda::pair::cell_gm {curve} {
    set ia [dict get $curve ia]
    set ga [dict get $curve ga]
    set current {}
    set gm {}
    foreach a $ia b [lreverse $ia] c $ga d [lreverse $ga] {
        lappend current [expr {$a - $b}]
        lappend gm [expr {$c + $d}]
    }
    return [dict create vd [dict get $curve vd] current $current gm $gm]
}

# linear interpolation on the grid
proc ::secda::pair::at {grid values x} {
    variable step
    set first [lindex $grid 0]
    set position [expr {($x - $first) / $step}]
    set index [expr {int(floor($position))}]
    if {$index < 0 || $index > [llength $grid] - 1 || ($index == [llength $grid] - 1 && $position > $index)} {
        error "differential input $x V is outside the solved span"
    }
    if {$index == [llength $grid] - 1} {
        return [lindex $values end]
    }
    set weight [expr {$position - $index}]
    return [expr {(1.0 - $weight) * [lindex $values $index] + $weight * [lindex $values $index+1]}]
}

# Fourier coefficients (cosine, sine) of harmonics 1 to N of a waveform sampled over one period
proc ::secda::pair::fourier {samples} {
    variable harmonics
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set result {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set a 0.0
        set b 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $index * $k / $count}]
            set a [expr {$a + $value * cos($angle)}]
            set b [expr {$b + $value * sin($angle)}]
            incr index
        }
        lappend result [expr {2.0 * $a / $count}] [expr {2.0 * $b / $count}]
    }
    return $result
}

# harmonic content, rms of harmonics 2 to N over the fundamental
proc ::secda::pair::content {coefficients} {
    set fundamental [expr {hypot([lindex $coefficients 0], [lindex $coefficients 1])}]
    set sum 0.0
    foreach {a b} [lrange $coefficients 2 end] {
        set sum [expr {$sum + $a * $a + $b * $b}]
    }
    return [expr {sqrt($sum) / $fundamental}]
}

# harmonic content D of the loop error cos(wt) gm0 / gm(A sin(wt)) over the cell's gm curve
proc ::secda::pair::loop_error {grid gm amplitude} {
    variable samples
    set pi [expr {acos(-1)}]
    set center [at $grid $gm 0.0]
    set waveform {}
    for {set index 0} {$index < $samples} {incr index} {
        set angle [expr {2.0 * $pi * $index / $samples}]
        lappend waveform [expr {cos($angle) * $center / [at $grid $gm [expr {$amplitude * sin($angle)}]]}]
    }
    return [content [fourier $waveform]]
}

# THD in dB from D, the loop gain magnitude at the signal frequency and the fraction of the
# Miller current that the cells still carry (1 with plain Miller compensation)
proc ::secda::pair::thd_db {content loop_gain residual} {
    if {$loop_gain <= 0 || $residual <= 0 || $content <= 0} {
        error "thd_db: D $content, loop gain $loop_gain and residual $residual must be positive"
    }
    return [expr {20.0 * log10($content * $residual / $loop_gain)}]
}

# Static error of the two-cell loop, for each mismatch parameter: the Fourier coefficients of
# vout - vin per unit of that parameter, with vin = A sin(wt). The input cell's error adds, the
# feedback cell's subtracts; pair B of a cell enters at -vd with the opposite sign.
proc ::secda::pair::static_terms {curve amplitude} {
    variable samples
    variable parameters
    set grid [dict get $curve vd]
    set gm [dict get [cell_gm $curve] gm]
    set pi [expr {acos(-1)}]
    set terms [dict create]
    foreach name $parameters {
        set sensitivity [dict get $curve s_$name]
        foreach {cell cell_sign} {in 1 fb -1} {
            foreach {pair pair_sign} {A 1 B -1} {
                set waveform {}
                for {set index 0} {$index < $samples} {incr index} {
                    set vin [expr {$amplitude * sin(2.0 * $pi * $index / $samples)}]
                    set s [at $grid $sensitivity [expr {$pair_sign * $vin}]]
                    lappend waveform [expr {$cell_sign * $pair_sign * $s / [at $grid $gm $vin]}]
                }
                dict set terms $cell.$pair.$name [fourier $waveform]
            }
        }
    }
    return $terms
}

# output harmonics for one set of parameter values: THD (ratio) and gain error (dB)
proc ::secda::pair::static_figures {terms amplitude values} {
    variable harmonics
    set sum [lrepeat [expr {2 * $harmonics}] 0.0]
    dict for {name value} $values {
        if {![dict exists $terms $name]} {
            error "static_figures: no mismatch parameter $name"
        }
        set sum [lmap s $sum c [dict get $terms $name] {expr {$s + $value * $c}}]
    }
    # vout = A sin(wt) + error; the fundamental's sine coefficient carries A
    lset sum 1 [expr {[lindex $sum 1] + $amplitude}]
    set fundamental [expr {hypot([lindex $sum 0], [lindex $sum 1])}]
    return [dict create thd [content $sum] gain_db [expr {20.0 * log10($fundamental / $amplitude)}]]
}

# one sigma of each mismatch parameter from the Pelgrom constants and the gate areas
proc ::secda::pair::sigmas {cell curve} {
    set l [dict get $cell l]
    lassign [widths $cell] ww wn
    set avt [dict get $cell mismatch vt]
    set abeta [dict get $cell mismatch beta]
    set tail_area [expr {[dict get $cell tail_w] * [dict get $cell tail_l]}]
    set t [dict get $curve center t]
    set gmid_tail [expr {[dict get $t gm] / [dict get $t id]}]
    set tail_vt [expr {$avt / sqrt($tail_area)}]
    set tail_beta [expr {$abeta / sqrt($tail_area)}]
    return [dict create \
        vt_w [expr {$avt / sqrt($ww * $l)}] vt_n [expr {$avt / sqrt($wn * $l)}] \
        beta_w [expr {$abeta / sqrt($ww * $l)}] beta_n [expr {$abeta / sqrt($wn * $l)}] \
        tail [expr {hypot($gmid_tail * $tail_vt, $tail_beta)}]]
}

# Mismatch over a fixed-seed draw of every parameter of both cells: the mean and sigma of the
# linear THD and of the gain error, and their 3 sigma figures (THD mean + 3 sigma; gain |mean| + 3 sigma)
proc ::secda::pair::mismatch {terms sigmas amplitude {draws 400} {seed 20261224}} {
    expr {srand($seed)}
    set thd {}
    set gain {}
    set names [dict keys $terms]
    for {set draw 0} {$draw < $draws} {incr draw} {
        set values [dict create]
        foreach name $names {
            set sigma [dict get $sigmas [lindex [split $name .] end]]
            dict set values $name [expr {$sigma * [normal]}]
        }
        set figures [static_figures $terms $amplitude $values]
        lappend thd [dict get $figures thd]
        lappend gain [dict get $figures gain_db]
    }
    lassign [moments $thd] thd_mean thd_sigma
    lassign [moments $gain] gain_mean gain_sigma
    return [dict create thd_mean $thd_mean thd_sigma $thd_sigma thd_3sigma [expr {$thd_mean + 3.0 * $thd_sigma}] \
        gain_mean $gain_mean gain_sigma $gain_sigma gain_3sigma [expr {abs($gain_mean) + 3.0 * $gain_sigma}]]
}

proc ::secda::pair::normal {} {
    set u [expr {max(rand(), 1e-300)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

proc ::secda::pair::moments {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# least tail margin VDS - VDSAT - headroom over |vd| up to the amplitude
proc ::secda::pair::headroom {curve amplitude headroom} {
    set least Inf
    set where 0
    foreach vd [dict get $curve vd] vs [dict get $curve vs] vdsat [dict get $curve vdsat] {
        if {abs($vd) > $amplitude + 1e-9} {
            continue
        }
        set margin [expr {$vs - $vdsat - $headroom}]
        if {$margin < $least} {
            set least $margin
            set where $vd
        }
    }
    return [list $least $where]
}

# the worst of a figure over named results: the name and value where it is greatest
proc ::secda::pair::worst {results key} {
    set name ""
    set value -Inf
    dict for {corner figures} $results {
        if {![dict exists $figures $key]} {
            error "worst: corner $corner has no $key"
        }
        if {[dict get $figures $key] > $value} {
            set name $corner
            set value [dict get $figures $key]
        }
    }
    if {$name eq ""} {
        error "worst: no results"
    }
    return [list $name $value]
}

# cell gm at the centre, the valley beyond it and the outer peak beyond that
proc ::secda::pair::shape {grid gm} {
    set center [expr {([llength $grid] - 1) / 2}]
    set gm0 [lindex $gm $center]
    set valley $center
    for {set index [expr {$center + 1}]} {$index < [llength $gm]} {incr index} {
        if {[lindex $gm $index] > [lindex $gm $index-1]} {
            break
        }
        set valley $index
    }
    set peak $valley
    for {set index $valley} {$index < [llength $gm]} {incr index} {
        if {[lindex $gm $index] > [lindex $gm $peak]} {
            set peak $index
        }
    }
    return [dict create gm0 $gm0 valley [lindex $grid $valley] gm_valley [lindex $gm $valley] \
        peak [lindex $grid $peak] gm_peak [lindex $gm $peak]]
}

# Width ratio at which the outer gm peaks equal the centre value (three equal maxima), by
# bisection between low and high
proc ::secda::pair::equiripple {cell condition {low 3.0} {high 30.0} {tolerance 0.005}} {
    set excess {}
    foreach ratio [list $low $high] {
        dict set cell ratio $ratio
        set gm [cell_gm [curve $cell $condition]]
        set shape [shape [dict get $gm vd] [dict get $gm gm]]
        lappend excess [expr {[dict get $shape gm_peak] - [dict get $shape gm0]}]
    }
    if {[lindex $excess 0] * [lindex $excess 1] > 0} {
        error "equiripple: the outer peak does not cross the centre gm between ratios $low and $high"
    }
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        dict set cell ratio $middle
        set gm [cell_gm [curve $cell $condition]]
        set shape [shape [dict get $gm vd] [dict get $gm gm]]
        if {[dict get $shape gm_peak] - [dict get $shape gm0] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# edge of the equiripple band: where gm beyond the outer peak falls to the valley value
proc ::secda::pair::band_edge {grid gm} {
    set shape [shape $grid $gm]
    set floor [dict get $shape gm_valley]
    set previous_v [dict get $shape peak]
    set previous_g [dict get $shape gm_peak]
    foreach v $grid g $gm {
        if {$v <= [dict get $shape peak]} {
            continue
        }
        if {$g <= $floor} {
            return [expr {$previous_v + ($floor - $previous_g) * ($v - $previous_v) / ($g - $previous_g)}]
        }
        set previous_v $v
        set previous_g $g
    }
    error "band_edge: gm stays above the valley value to the end of the span"
}

# rppd of one size at a corner against tt at 27 C, from an ngspice operating point
proc ::secda::pair::rppd_ratio {res temp folder} {
    variable rppd_cache
    set key $res/$temp
    if {[info exists rppd_cache($key)]} {
        return $rppd_cache($key)
    }
    set values {}
    foreach {section degrees} [list res_typ 27 res_$res $temp] {
        set deck [join [list "rppd at $section $degrees C" ".lib cornerRES.lib $section" ".temp $degrees" \
            "V1 a 0 1" "XR1 a 0 0 rppd w=1e-6 l=20e-6 m=1 b=0" \
            ".control" "set num_threads=1" "op" "echo SECDA-BEGIN" "print -1/i(V1)" "echo SECDA-END" ".endc" ".end"] \n]
        set results [::secda::ngspice::run $folder rppd_${section}_$degrees $deck\n]
        lappend values [lindex [dict values $results] 0]
    }
    set rppd_cache($key) [expr {[lindex $values 1] / [lindex $values 0]}]
    return $rppd_cache($key)
}

# gm0 of the cell at one condition, from the centre point alone
proc ::secda::pair::center_gm {cell condition} {
    set point [solve $cell $condition [bias $cell $condition] 0.0]
    return [expr {2.0 * [response $point dvg_w 0.5 dvg_n -0.5]}]
}

# Tail current that a constant-gm bias gives at a condition: the cell's gm0 follows 1 / R of the
# bias rppd, so gm0 = gm0_tt / ratio, found by the secant method on the tail current
proc ::secda::pair::constant_gm_current {cell condition target} {
    return [secant [list apply {{cell condition current} {
        ::secda::pair::center_gm $cell [dict replace $condition itail $current]
    }} $cell $condition] [dict get $condition itail] $target "constant-gm bias" $condition]
}

# overdrive VGS - VTH of the wide device at the centre
proc ::secda::pair::center_overdrive {cell condition} {
    lassign [tables $cell $condition] table
    set point [solve $cell $condition [bias $cell $condition] 0.0]
    set w [dict get $point w]
    set vth [::secda::table::value $table vth [dict get $cell l] [dict get $w vsb] [dict get $w vds] [dict get $w vgs]]
    return [expr {[dict get $w vgs] - $vth}]
}

# Tail current of a bias that holds the pairs' overdrive, so that the current follows the mobility:
# the overdrive at the centre equals the target, by the secant method on the tail current
proc ::secda::pair::constant_overdrive_current {cell condition target} {
    return [secant [list apply {{cell condition current} {
        ::secda::pair::center_overdrive $cell [dict replace $condition itail $current]
    }} $cell $condition] [dict get $condition itail] $target "constant-overdrive bias" $condition]
}

proc ::secda::pair::secant {function start target what condition} {
    set failure "$what: no tail current reaches [format %.4g $target] at [dict get $condition corner] [dict get $condition temp] C"
    try {
        set currents [list $start [expr {1.1 * $start}]]
        set errors [lmap current $currents {expr {[{*}$function $current] - $target}}]
        for {set step 0} {$step < 30} {incr step} {
            lassign $currents a b
            lassign $errors fa fb
            if {$fb == $fa} {
                break
            }
            set next [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
            set next [expr {max(0.2 * $b, min(5.0 * $b, $next))}]
            set error [expr {[{*}$function $next] - $target}]
            set currents [list $b $next]
            set errors [list $fb $error]
            if {abs($error) < 1e-5 * abs($target)} {
                return $next
            }
        }
    } trap {} {message} {
        error "$failure ($message)"
    }
    error $failure
}

# Figures of one candidate at every corner. options: corners (name process vdd temp res), vcm,
# drop (drain = vdd - drop), itail, bias (fixed or constant_gm), amplitude, loop_gain or cc and
# frequency, residual, headroom, draws, seed, vdd (typical), folder (for the rppd runs)
proc ::secda::pair::evaluate {cell options} {
    variable span
    variable step
    set amplitude [dict get $options amplitude]
    # the curves span +-1.2 V, or the amplitude where that is larger
    set saved $span
    set span [expr {$step * ceil(max(1.2, $amplitude) / $step - 1e-9)}]
    try {
        set results [dict create]
        set reference ""
        foreach corner [dict get $options corners] {
            set condition [dict create corner [dict get $corner process] temp [dict get $corner temp] \
                vdd [dict get $corner vdd] vcm [dict get $options vcm] \
                drain [expr {[dict get $corner vdd] - [dict get $options drop]}] itail [dict get $options itail]]
            if {[dict get $options bias] eq "constant_overdrive"} {
                if {$reference eq ""} {
                    set typical [dict create corner tt temp 27 vdd [dict get $options vdd] vcm [dict get $options vcm] \
                        drain [expr {[dict get $options vdd] - [dict get $options drop]}] itail [dict get $options itail]]
                    set reference [center_overdrive $cell $typical]
                }
                dict set condition itail [constant_overdrive_current $cell $condition $reference]
            } elseif {[dict get $options bias] eq "constant_gm"} {
                if {$reference eq ""} {
                    set typical [dict create corner tt temp 27 vdd [dict get $options vdd] vcm [dict get $options vcm] \
                        drain [expr {[dict get $options vdd] - [dict get $options drop]}] itail [dict get $options itail]]
                    set reference [center_gm $cell $typical]
                }
                set ratio [rppd_ratio [dict get $corner res] [dict get $corner temp] [dict get $options folder]]
                dict set condition itail [constant_gm_current $cell $condition [expr {$reference / $ratio}]]
            } elseif {[dict get $options bias] ne "fixed"} {
                error "evaluate: bias '[dict get $options bias]' is none of fixed, constant_gm and constant_overdrive"
            }
            dict set results [dict get $corner name] [corner_figures $cell $condition $options]
        }
    } finally {
        set span $saved
    }
    return $results
}

# Input-referred noise of the two cells over the band of the noise tables, in V rms. Each
# device's drain noise current enters as its own threshold or tail error would, so the tails
# carry the weight of the pair's split at the centre, (k - 1) / (k + 1) for a square law.
proc ::secda::pair::noise {cell condition curve} {
    set point [dict get $curve center]
    set corner [dict get $condition corner]
    set temp [dict get $condition temp]
    set model [dict get $cell model]
    set tail_model [expr {[dict exists $cell tail_model] ? [dict get $cell tail_model] : $model}]
    lassign [widths $cell] ww wn
    set sum 0.0
    foreach {device name width} [list w vt_w $ww n vt_n $wn] {
        set op [dict get $point $device]
        set drain [::secda::noise::drain $model $corner $temp [dict get $cell l] [dict get $op id] $width]
        set gain [expr {[response $point $name 1.0] / [dict get $op gm]}]
        set sum [expr {$sum + $gain ** 2 * [dict get $drain integrated]}]
    }
    # a degeneration resistor's noise voltage acts as its device's threshold would
    lassign [widths $cell] ww wn rw rn
    foreach name {vt_w vt_n} resistor [list $rw $rn] {
        set sum [expr {$sum + [response $point $name 1.0] ** 2 * [resistor_noise $temp $resistor]}]
    }
    set tail [dict get $point t]
    set drain [::secda::noise::drain $tail_model $corner $temp [dict get $cell tail_l] [dict get $tail id] [dict get $cell tail_w]]
    set gain [expr {[response $point tail 1.0] / [dict get $tail id]}]
    set sum [expr {$sum + $gain ** 2 * [dict get $drain integrated]}]
    # two pairs a cell, two cells
    set gm0 [expr {2.0 * [response $point dvg_w 0.5 dvg_n -0.5]}]
    return [expr {sqrt(4.0 * $sum) / $gm0}]
}

# thermal noise voltage of a resistor over the band of the noise tables, V^2
proc ::secda::pair::resistor_noise {temp resistance} {
    return [expr {4.0 * 1.380649e-23 * ($temp + 273.15) * $resistance * (10e6 - 10e3)}]
}

proc ::secda::pair::corner_figures {cell condition options} {
    set amplitude [dict get $options amplitude]
    set curve [curve $cell $condition]
    set cell_curve [cell_gm $curve]
    set grid [dict get $cell_curve vd]
    set gm [dict get $cell_curve gm]
    set gm0 [at $grid $gm 0.0]
    set inside [lmap v $grid g $gm {expr {abs($v) <= $amplitude + 1e-9 ? $g : [continue]}}]
    set ripple [expr {100.0 * ([tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]) / $gm0}]
    set content [loop_error $grid $gm $amplitude]
    # loop gain ft / f of the Miller loop, ft = gm0 / (2 pi Cc), where Cc is given
    if {[dict exists $options cc]} {
        set loop_gain [expr {$gm0 / (2.0 * acos(-1) * [dict get $options cc] * [dict get $options frequency])}]
    } else {
        set loop_gain [dict get $options loop_gain]
    }
    set plain [expr {$content / $loop_gain}]
    set feedforward [expr {$content * [dict get $options residual] / $loop_gain}]
    lassign [headroom $curve $amplitude [dict get $options headroom]] margin where
    set terms [static_terms $curve $amplitude]
    set mismatch [mismatch $terms [sigmas $cell $curve] $amplitude [dict get $options draws] [dict get $options seed]]
    set static [dict get $mismatch thd_3sigma]
    return [dict create itail [dict get $condition itail] gm0 $gm0 ripple_pct $ripple content $content loop_gain $loop_gain \
        thd_plain $plain thd_feedforward $feedforward thd_static_3sigma $static \
        thd_total [expr {hypot($feedforward, $static)}] gain_3sigma_db [dict get $mismatch gain_3sigma] \
        gain_sigma_db [dict get $mismatch gain_sigma] headroom $margin headroom_at $where \
        tail_node [dict get $curve center vs] noise_uv [expr {1e6 * [noise $cell $condition $curve]}]]
}

# A candidate whose tail leaves VDSAT plus the headroom at any corner within the signal peaks
# is rejected; the reason names the worst corner
proc ::secda::pair::rejection {figures} {
    set least Inf
    set where ""
    dict for {corner values} $figures {
        if {![dict exists $values headroom]} {
            error "rejection: corner $corner has no headroom"
        }
        if {[dict get $values headroom] < $least} {
            set least [dict get $values headroom]
            set where $corner
        }
    }
    if {$where eq ""} {
        error "rejection: no corners"
    }
    if {$least < 0} {
        return [format "tail below VDSAT plus the headroom by %.0f mV at %s, vd %+.2f V" \
            [expr {-1e3 * $least}] $where [dict get $figures $where headroom_at]]
    }
    return ""
}

# Gate capacitances of pair A over its curve: cgs with the source overlap, and the whole gate
# capacitance, of the wide and the narrow device at each grid point. The charge model takes no
# degeneration, because its resistors would put the devices' sources apart from the common one.
proc ::secda::pair::gate_caps {cell condition curve} {
    lassign [widths $cell] ww wn rw rn
    if {$rn != 0} {
        error "gate_caps: the gate charge model takes no source degeneration"
    }
    lassign [tables $cell $condition] table
    set l [dict get $cell l]
    set vcm [dict get $condition vcm]
    set drain [dict get $condition drain]
    set result [dict create cgs_w {} cgs_n {} cgg_w {} cgg_n {}]
    foreach vd [dict get $curve vd] vs [dict get $curve vs] {
        foreach {key width gate} [list w $ww [expr {$vcm + $vd / 2.0}] n $wn [expr {$vcm - $vd / 2.0}]] {
            set scale [expr {$width * 1e-6 / [dict get $table width]}]
            set vgs [expr {$gate - $vs}]
            set vds [expr {$drain - $vs}]
            set cgs [expr {abs([::secda::table::value $table cgs $l $vs $vds $vgs])
                + abs([::secda::table::value $table cgsol $l $vs $vds $vgs])}]
            dict lappend result cgs_$key [expr {$cgs * $scale}]
            dict lappend result cgg_$key [expr {[::secda::table::value $table cgg_total $l $vs $vds $vgs] * $scale}]
        }
    }
    return $result
}

# complex phasor X of harmonic k, x(t) = Re(X exp(j k w t)), from the coefficients of fourier
proc ::secda::pair::phasor {coefficients k} {
    return [list [lindex $coefficients [expr {2 * $k - 2}]] [expr {-[lindex $coefficients [expr {2 * $k - 1}]]}]]
}

# The currents of one cell over a period of vd = A sin(wt), with its gates' common mode moving by
# vc = Re(Vc exp(2jwt)) about the curve's. Each pair's common source is a node of its own: the
# devices pull it towards the curve's level (plus the common-mode slope times vc) with the curve's
# conductance, and the gate-source capacitances and the junctions cj load it, so it lags the curve
# by a few nanoseconds, which the 3f gate current feels. The pair devices share the node's current
# as they share a change of the tail current. Returns the phasors of harmonics 1 to 3 of the
# current drawn from each drain node in common mode (cm) and in difference (diff, outp less outn),
# and of the gate current in common mode (gate_cm, per lead) and in difference (gate_diff, inp
# less inn), and of the mean of the two source nodes (source). The common mode holds the tails'
# own current, which follows the source node through their output conductance. The difference
# leaves out the static curve, whose distortion is the loop error's.
#   curve, caps: pair A at the cell's common mode; shifted: pair A at a common mode delta higher
proc ::secda::pair::cell_currents {curve caps shifted delta cj amplitude frequency vc {samples 512} {periods 3}} {
    foreach key {vd vs tail fw fn slope ia} {
        if {![dict exists $curve $key] || ![dict exists $shifted $key]} {
            error "cell_currents: the curve has no $key"
        }
    }
    foreach key {cgs_w cgs_n cgg_w cgg_n} {
        if {![dict exists $caps $key] || [llength [dict get $caps $key]] != [llength [dict get $curve vd]]} {
            error "cell_currents: the gate capacitances have no $key over the curve"
        }
    }
    if {$cj <= 0 || $frequency <= 0 || $amplitude <= 0} {
        error "cell_currents: cj $cj, frequency $frequency and amplitude $amplitude must be positive"
    }
    set grid [dict get $curve vd]
    set pi [expr {acos(-1)}]
    lassign $vc vc_re vc_im
    set w [expr {2.0 * $pi * $frequency}]
    set dt [expr {1.0 / ($frequency * $samples)}]
    set slope_vs [lmap a [dict get $shifted vs] b [dict get $curve vs] {expr {($a - $b) / $delta}}]
    set slope_ia [lmap a [dict get $shifted ia] b [dict get $curve ia] {expr {($a - $b) / $delta}}]

    # each pair's gate rates, the source node's pull and load, and the curve's figures; pair B sits at -vd
    foreach pair {A B} sign {1 -1} {
        foreach name {dgw dgn target static tail fw fn g cgs_w cgs_n cgg_w cgg_n drive load} {
            set wave($pair,$name) {}
        }
        for {set index 0} {$index < $samples} {incr index} {
            set angle [expr {2.0 * $pi * $index / $samples}]
            set vd [expr {$sign * $amplitude * sin($angle)}]
            set rate_d [expr {$sign * $amplitude * $w * cos($angle)}]
            set common [expr {$vc_re * cos(2.0 * $angle) - $vc_im * sin(2.0 * $angle)}]
            set rate_c [expr {-2.0 * $w * ($vc_re * sin(2.0 * $angle) + $vc_im * cos(2.0 * $angle))}]
            set dgw [expr {$rate_c + $rate_d / 2.0}]
            set dgn [expr {$rate_c - $rate_d / 2.0}]
            set target [expr {[at $grid [dict get $curve vs] $vd] + [at $grid $slope_vs $vd] * $common}]
            set g [at $grid [dict get $curve slope] $vd]
            lappend wave($pair,dgw) $dgw
            lappend wave($pair,dgn) $dgn
            lappend wave($pair,target) $target
            lappend wave($pair,static) [expr {[at $grid $slope_ia $vd] * $common}]
            lappend wave($pair,g) $g
            foreach name {tail fw fn} {
                lappend wave($pair,$name) [at $grid [dict get $curve $name] $vd]
            }
            foreach name {cgs_w cgs_n cgg_w cgg_n} {
                lappend wave($pair,$name) [at $grid [dict get $caps $name] $vd]
            }
            set cw [lindex $wave($pair,cgs_w) end]
            set cn [lindex $wave($pair,cgs_n) end]
            # C dvs/dt = drive - g vs
            lappend wave($pair,drive) [expr {$g * $target + $cw * $dgw + $cn * $dgn}]
            lappend wave($pair,load) [list $g [expr {$cj + $cw + $cn}]]
        }
    }

    # The source node by the trapezoidal rule over whole periods from the curve's level, which is
    # stable at any step, because the node's time constant can be shorter than a step.
    foreach pair {A B} {
        set vs [lindex $wave($pair,target) 0]
        for {set period 0} {$period < $periods} {incr period} {
            set trace($pair) {}
            set rate($pair) {}
            for {set index 0} {$index < $samples} {incr index} {
                set next [expr {($index + 1) % $samples}]
                lassign [lindex $wave($pair,load) $index] g0 c0
                lassign [lindex $wave($pair,load) $next] g1 c1
                set k0 [expr {([lindex $wave($pair,drive) $index] - $g0 * $vs) / $c0}]
                lappend trace($pair) $vs
                lappend rate($pair) $k0
                set vs [expr {($vs + $dt / 2.0 * ($k0 + [lindex $wave($pair,drive) $next] / $c1)) / (1.0 + $dt / 2.0 * $g1 / $c1)}]
            }
        }
    }

    # drain and gate currents of each pair: w drains to outp in pair A and to outn in pair B
    set zeros [lrepeat $samples 0.0]
    foreach node {outp outn inp inn} {
        set sum($node) $zeros
    }
    foreach pair {A B} {
        set drain_w {}
        set drain_n {}
        set gate_w {}
        set gate_n {}
        foreach vs $trace($pair) dvs $rate($pair) target $wave($pair,target) g $wave($pair,g) fw $wave($pair,fw) \
                fn $wave($pair,fn) tail $wave($pair,tail) static $wave($pair,static) dgw $wave($pair,dgw) \
                dgn $wave($pair,dgn) cw $wave($pair,cgs_w) cn $wave($pair,cgs_n) gw $wave($pair,cgg_w) gn $wave($pair,cgg_n) {
            set excess [expr {$g * ($target - $vs)}]
            lappend drain_w [expr {$tail / 2.0 + $fw * $excess + $static / 2.0}]
            lappend drain_n [expr {$tail / 2.0 + $fn * $excess - $static / 2.0}]
            lappend gate_w [expr {$gw * $dgw - $cw * $dvs}]
            lappend gate_n [expr {$gn * $dgn - $cn * $dvs}]
        }
        set order [expr {$pair eq "A" ? {outp outn inp inn} : {outn outp inn inp}}]
        foreach node $order values [list $drain_w $drain_n $gate_w $gate_n] {
            set sum($node) [lmap x $sum($node) y $values {expr {$x + $y}}]
        }
    }
    set result [dict create]
    foreach {name values} [list source [lmap a $trace(A) b $trace(B) {expr {($a + $b) / 2.0}}] \
            cm [lmap x $sum(outp) y $sum(outn) {expr {($x + $y) / 2.0}}] \
            diff [lmap x $sum(outp) y $sum(outn) {expr {$x - $y}}] \
            gate_cm [lmap x $sum(inp) y $sum(inn) {expr {($x + $y) / 2.0}}] \
            gate_diff [lmap x $sum(inp) y $sum(inn) {expr {$x - $y}}]] {
        set coefficients [fourier $values]
        dict set result $name [lmap k {1 2 3} {phasor $coefficients $k}]
    }
    return $result
}
