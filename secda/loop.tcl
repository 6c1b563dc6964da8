# Small-signal models of the pad buffer's two loops, solved by nodal analysis over frequency

namespace eval ::secda::loop {
    variable pi [expr {acos(-1)}]
}

# complex numbers as {re im}
proc ::secda::loop::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc ::secda::loop::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc ::secda::loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::secda::loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0.0} {
        error "loop: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::secda::loop::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc ::secda::loop::phase {a} {
    lassign $a re im
    return [expr {atan2($im, $re)}]
}

proc ::secda::loop::real {value} {
    return [list [expr {double($value)}] 0.0]
}

# admittances at angular frequency w: g + jwC, and a series R and C
proc ::secda::loop::shunt {w g c} {
    return [list [expr {double($g)}] [expr {$w * $c}]]
}

proc ::secda::loop::series_rc {w r c} {
    if {$c == 0} {
        return {0.0 0.0}
    }
    return [div {1.0 0.0} [list [expr {double($r)}] [expr {-1.0 / ($w * $c)}]]]
}

# A x = b for a small complex system, by Gaussian elimination with partial pivoting
proc ::secda::loop::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[magnitude [lindex $matrix $i $k]] > [magnitude [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {[magnitude [lindex $matrix $pivot $k]] == 0.0} {
            error "loop: singular node equations"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [sub [lindex $matrix $i $j] [mul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [sub [lindex $vector $i] [mul $factor [lindex $vector $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $matrix $i $j] [lindex $x $j]]]
        }
        lset x $i [div $sum [lindex $matrix $i $i]]
    }
    return $x
}

# frequencies from f0 to f1 at a number of points a decade
proc ::secda::loop::frequencies {f0 f1 {per_decade 200}} {
    set count [expr {int(ceil(log10(double($f1) / $f0) * $per_decade))}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$f0 * 10.0 ** (double($i) / $per_decade)}]
    }
    return $result
}

# phase in degrees along a response, unwrapped from the first point
proc ::secda::loop::unwrapped {values} {
    set result {}
    set previous ""
    set offset 0.0
    foreach value $values {
        set p [expr {[phase $value] * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$p + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$p + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set previous [expr {$p + $offset}]
        lappend result $previous
    }
    return $result
}

# Phase margin and unity-gain frequency of a loop gain T, where the closed loop is T / (1 + T):
# 180 degrees plus the phase where |T| first falls through 1, both interpolated in log frequency
proc ::secda::loop::margin {freqs values} {
    set phases [unwrapped $values]
    set previous ""
    foreach f $freqs value $values p $phases {
        set db [expr {20.0 * log10([magnitude $value])}]
        if {$previous ne "" && [lindex $previous 1] >= 0.0 && $db < 0.0} {
            lassign $previous f0 db0 p0
            set t [expr {$db0 / ($db0 - $db)}]
            set ugf [expr {$f0 * ($f / $f0) ** $t}]
            set crossing [expr {$p0 + $t * ($p - $p0)}]
            # the phase at low frequency is near 0 or a multiple of -360
            set start [lindex $phases 0]
            set turns [expr {round($start / 360.0)}]
            return [dict create pm_deg [expr {180.0 + $crossing - 360.0 * $turns}] ugf [expr {double($ugf)}]]
        }
        set previous [list $f $db $p]
    }
    error "loop gain never falls through 0 dB between [lindex $freqs 0] and [lindex $freqs end] Hz"
}

# Margins of a band-pass loop gain, which rises through 0 dB and falls through it again: at each
# crossing the distance of its phase from -180 degrees, either way round, and the lesser of the two
proc ::secda::loop::band_margin {freqs values} {
    set phases [unwrapped $values]
    set crossings {}
    set previous ""
    foreach f $freqs value $values p $phases {
        set db [expr {20.0 * log10([magnitude $value])}]
        if {$previous ne ""} {
            lassign $previous f0 db0 p0
            if {($db0 < 0.0 && $db >= 0.0) || ($db0 >= 0.0 && $db < 0.0)} {
                set t [expr {$db0 / ($db0 - $db)}]
                set phase [expr {$p0 + $t * ($p - $p0)}]
                set wrapped [expr {$phase - 360.0 * round($phase / 360.0)}]
                lappend crossings [list [expr {$db < 0.0 ? "fall" : "rise"}] [expr {$f0 * ($f / $f0) ** $t}] \
                    [expr {180.0 - abs($wrapped)}]]
            }
        }
        set previous [list $f $db $p]
    }
    set rise [lsearch -inline -index 0 $crossings rise]
    set fall [lsearch -inline -index 0 [lreverse $crossings] fall]
    if {$rise eq "" || $fall eq "" || [lindex $fall 1] < [lindex $rise 1]} {
        error "band-pass loop gain does not rise through 0 dB and fall back between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }
    return [dict create pm_deg [expr {min([lindex $rise 2], [lindex $fall 2])}] rise_pm_deg [lindex $rise 2] \
        fall_pm_deg [lindex $fall 2] rise [lindex $rise 1] ugf [lindex $fall 1]]
}

# Closed-loop figures of a response H: gain at a frequency (dB), the -3 dB frequency below the
# lowest-frequency gain, and the peak above the lowest-frequency gain (dB, 0 when monotone)
proc ::secda::loop::response {freqs values at} {
    set low [expr {20.0 * log10([magnitude [lindex $values 0]])}]
    set peak 0.0
    set bandwidth ""
    set gain ""
    set previous ""
    foreach f $freqs value $values {
        set db [expr {20.0 * log10([magnitude $value])}]
        set peak [expr {max($peak, $db - $low)}]
        if {$previous ne ""} {
            lassign $previous f0 db0
            if {$gain eq "" && $f0 <= $at && $f >= $at} {
                set t [expr {log($at / $f0) / log($f / $f0)}]
                set gain [expr {$db0 + $t * ($db - $db0)}]
            }
            if {$bandwidth eq "" && $db0 >= $low - 3.0 && $db < $low - 3.0} {
                set t [expr {($db0 - ($low - 3.0)) / ($db0 - $db)}]
                set bandwidth [expr {$f0 * ($f / $f0) ** $t}]
            }
        }
        set previous [list $f $db]
    }
    if {$gain eq ""} {
        error "response: $at Hz lies outside the sweep"
    }
    if {$bandwidth eq ""} {
        error "response: the gain never falls 3 dB below its low-frequency value"
    }
    return [dict create gain_db $gain bw [expr {double($bandwidth)}] peak_db $peak]
}

# a measured complex quantity at f, linear in log frequency between its points
proc ::secda::loop::interpolated {table key f} {
    set freqs [dict get $table freqs]
    set values [dict get $table $key]
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        error "loop: the cell's $key needs one value at each of two or more frequencies"
    }
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "loop: $f Hz lies outside the cell's measured frequencies"
    }
    set i 1
    while {[lindex $freqs $i] < $f} {
        incr i
    }
    set f0 [lindex $freqs [expr {$i - 1}]]
    set f1 [lindex $freqs $i]
    set t [expr {$f1 == $f0 ? 0.0 : log(double($f) / $f0) / log(double($f1) / $f0)}]
    lassign [lindex $values [expr {$i - 1}]] r0 i0
    lassign [lindex $values $i] r1 i1
    return [list [expr {$r0 + $t * ($r1 - $r0)}] [expr {$i0 + $t * ($i1 - $i0)}]]
}

# A cell's response from the name = value pairs of its AC run (f_K, yr_K, yi_K, gr_K, gi_K), which
# must reach f_end, and whose lowest-frequency transadmittance must lie within 25 % of gm0
proc ::secda::loop::cell_table {results source f_end gm0} {
    set freqs {}
    set y {}
    set yin {}
    for {set k 0} {[dict exists $results f_$k]} {incr k} {
        foreach name [list yr_$k yi_$k gr_$k gi_$k] {
            if {![dict exists $results $name]} {
                error "$source: $name missing"
            }
        }
        lappend freqs [dict get $results f_$k]
        lappend y [list [dict get $results yr_$k] [dict get $results yi_$k]]
        lappend yin [list [dict get $results gr_$k] [dict get $results gi_$k]]
    }
    if {[llength $freqs] < 2 || [lindex $freqs end] < 0.9 * $f_end} {
        error "$source: [llength $freqs] points up to [lindex $freqs end] Hz, the run stopped short of $f_end Hz"
    }
    set low [lindex $y 0 0]
    if {abs($low / $gm0 - 1) > 0.25} {
        error [format "%s: %.3g S at %g Hz against gm0 %.3g S from the tables" $source $low [lindex $freqs 0] $gm0]
    }
    return [dict create freqs $freqs y $y yin $yin]
}

# Differential half of the buffer in differential voltages. Keys:
#   gm0 (the cells' d(i_outp - i_outn)/dvd), g1 C1 (first-stage node to ground, without Cff),
#   cff, cc rz (Miller branch), cgd (driver gate-drain), gm2 g2 C2 (output), rs cin (source
#   resistance in each lead and the input capacitance of one lead; rs 0 for an ideal source)
#   cell, optional: the cells measured over frequency, a dict of freqs, y (d(i_outp - i_outn)/dvd
#   as {re im}) and yin (the admittance of one lead under a differential drive). It stands in for
#   gm0 and cin, so C2 must then leave the feedback cell's gates out.
# Returns T (loop gain, feedback cell input driven alone) or H (closed loop vout / vsource), and
# the cells' error (vin_cell - vout) / vsource for the distortion estimate.
proc ::secda::loop::differential {stage what f} {
    variable pi
    dict with stage {}
    set w [expr {2.0 * $pi * $f}]
    if {[info exists cell]} {
        set gm [interpolated $cell y $f]
        set yin [interpolated $cell yin $f]
    } else {
        set gm [real $gm0]
        set yin [shunt $w 0 $cin]
    }
    set yxo [add [series_rc $w $rz $cc] [shunt $w 0 $cgd]]
    set y1 [add [shunt $w $g1 [expr {$C1 + $cff}]] $yxo]
    set y2 [add [shunt $w $g2 $C2] $yxo]
    if {[info exists cell]} {
        set y2 [add $y2 $yin]
    }
    set ycell [add $gm [shunt $w 0 $cff]]
    set zero {0.0 0.0}
    set fb [expr {$what eq "loop" ? $zero : [mul {-1.0 0.0} $gm]}]
    # unknowns: vin (cell input), vx, vout
    if {$rs > 0} {
        set row_in [list [add [shunt $w [expr {1.0 / $rs}] $cff] $yin] [list 0.0 [expr {$w * $cff}]] $zero]
        set source [expr {$what eq "loop" ? 0.0 : 1.0 / $rs}]
    } else {
        set row_in [list {1.0 0.0} $zero $zero]
        set source [expr {$what eq "loop" ? 0.0 : 1.0}]
    }
    set row_x [list $ycell $y1 [sub $fb $yxo]]
    set row_o [list $zero [sub [list $gm2 0.0] $yxo] $y2]
    set drive [expr {$what eq "loop" ? $gm : $zero}]
    lassign [solve [list $row_in $row_x $row_o] [list [list $source 0.0] $drive $zero]] vin vx vout
    if {$what eq "loop"} {
        return [mul {-1.0 0.0} $vout]
    }
    if {$what eq "error"} {
        return [sub $vin $vout]
    }
    return $vout
}

# Common-mode loop, broken at the error amplifier's input. Keys:
#   sense: rsense csense (each side), cs (sense node to ground, the amplifier and guard gates)
#   amplifier: gma (its pair), pm (its mirror pole, Hz), ga ca (output node), rlag clag
#   gms (steered load gm, each side), gfb (current the feedback cell draws from each first-stage
#   node per volt of output common mode, through its tails' output conductance; 0 for none),
#   g1 C1 cc rz cgd gm2 g2 C2 as in the differential model
#   fast path, optional: cf (each output to kf), rf (kf to the sink bias), ck (kf to ground,
#   the fast sinks' gates and the switch), gmf (fast sink gm, each side)
# With inner, the loop through the feedback cell alone (cmfb path cut) is returned instead.
proc ::secda::loop::common {stage f {inner 0}} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo
    dict with stage {}
    set feedback [sub [list $gfb 0.0] $yxo]
    set forward [sub [list $gm2 0.0] $yxo]
    lassign [fast_parts $stage $w] ycf yk gmf
    set zero {0.0 0.0}
    set matrix [list [list $y1 $feedback $zero] [list $forward [add $y2 $ycf] [sub [list $gmf 0.0] $ycf]] \
        [list $zero [mul {-2.0 0.0} $ycf] [add $yk [mul {2.0 0.0} $ycf]]]]
    if {$inner} {
        # the feedback cell's draw driven by a unit output, the output left free
        lset matrix 0 1 [mul {-1.0 0.0} $yxo]
        lassign [solve $matrix [list [list [expr {-$gfb}] 0.0] $zero $zero]] vx vout
        return $vout
    }
    lassign [solve $matrix [list $ix_per_volt $zero $zero]] vx vout
    return [mul {-1.0 0.0} [mul $divider $vout]]
}

# Fast common-mode path, broken between the capacitors' node and the fast sinks' gates, with
# the slow loop closed. Keys as for common; the gate side loads the capacitors' node as in the
# circuit, so the result is the loop gain that a Tian probe there reads.
proc ::secda::loop::fast {stage f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo
    dict with stage {}
    lassign [fast_parts $stage $w] ycf yk gmf
    # the slow loop's steered current per volt of output common mode
    set slow [mul $ix_per_volt $divider]
    set feedback [sub [sub [list $gfb 0.0] $yxo] $slow]
    set forward [sub [list $gm2 0.0] $yxo]
    set zero {0.0 0.0}
    set matrix [list [list $y1 $feedback $zero] [list $forward [add $y2 $ycf] [mul {-1.0 0.0} $ycf]] \
        [list $zero [mul {-2.0 0.0} $ycf] [add $yk [mul {2.0 0.0} $ycf]]]]
    lassign [solve $matrix [list $zero [list [expr {-$gmf}] 0.0] $zero]] vx vout vnode
    return [mul {-1.0 0.0} $vnode]
}

# Output common mode at f, both loops closed, for 1 A of common-mode current into each first-stage
# node (at x) or into each output (at out)
proc ::secda::loop::output_cm {stage f at} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo
    dict with stage {}
    lassign [fast_parts $stage $w] ycf yk gmf
    set slow [mul $ix_per_volt $divider]
    set feedback [sub [sub [list $gfb 0.0] $yxo] $slow]
    set forward [sub [list $gm2 0.0] $yxo]
    set zero {0.0 0.0}
    set matrix [list [list $y1 $feedback $zero] [list $forward [add $y2 $ycf] [sub [list $gmf 0.0] $ycf]] \
        [list $zero [mul {-2.0 0.0} $ycf] [add $yk [mul {2.0 0.0} $ycf]]]]
    set drive [expr {$at eq "x" ? [list {1.0 0.0} $zero $zero] : [list $zero {1.0 0.0} $zero]}]
    lassign [solve $matrix $drive] vx vout
    return $vout
}

# sense divider, steered current per volt at the amplifier input, and the stage admittances
proc ::secda::loop::common_parts {stage w} {
    dict with stage {}
    set f [expr {$w / (2.0 * acos(-1))}]
    set ys [shunt $w [expr {1.0 / $rsense}] $csense]
    set ysense [shunt $w 0 $cs]
    # sense node from the outputs, and the load it puts on each output
    set divider [div [mul {2.0 0.0} $ys] [add [mul {2.0 0.0} $ys] $ysense]]
    set half [shunt $w 0 [expr {$cs / 2.0}]]
    set load [div [mul $ys $half] [add $ys $half]]
    # amplifier output for 1 V at its input, with the mirror's pole and zero
    set mirror [div {1.0 0.0} [list 1.0 [expr {$f / $pm}]]]
    set current [mul [list [expr {-$gma / 2.0}] 0.0] [add {1.0 0.0} $mirror]]
    set ya [add [shunt $w $ga $ca] [series_rc $w $rlag $clag]]
    set va [div $current $ya]
    # steered current into each first-stage node, then the second stage
    set ix [mul [list [expr {-$gms}] 0.0] $va]
    set yxo [add [series_rc $w $rz $cc] [shunt $w 0 $cgd]]
    set y1 [add [shunt $w $g1 $C1] $yxo]
    set y2 [add [add [shunt $w $g2 $C2] $yxo] $load]
    return [list $divider $ix $y1 $y2 $yxo]
}

# the fast path's coupling capacitor, the gate node's admittance and the fast sinks' gm; without
# a fast path the gate node is tied to ground and couples nothing
proc ::secda::loop::fast_parts {stage w} {
    if {![dict exists $stage cf] || [dict get $stage cf] == 0} {
        return [list {0.0 0.0} {1.0 0.0} 0.0]
    }
    dict with stage {}
    return [list [shunt $w 0 $cf] [shunt $w [expr {1.0 / $rf}] $ck] $gmf]
}

proc ::secda::loop::sweep {script freqs} {
    set values {}
    foreach f $freqs {
        lappend values [{*}$script $f]
    }
    return $values
}
