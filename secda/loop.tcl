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

# The cell under a common-mode drive from the name = value pairs of its AC run (fc_K, cr_K, ci_K,
# hr_K, hi_K): the current it draws from each drain node and the admittance of one lead, both per
# volt on both gates. The run must reach f_end.
proc ::secda::loop::cell_common_table {results source f_end} {
    set freqs {}
    set y {}
    set yin {}
    for {set k 0} {[dict exists $results fc_$k]} {incr k} {
        foreach name [list cr_$k ci_$k hr_$k hi_$k] {
            if {![dict exists $results $name]} {
                error "$source: $name missing"
            }
            if {![string is double -strict [dict get $results $name]]} {
                error "$source: $name is not a number"
            }
        }
        lappend freqs [dict get $results fc_$k]
        lappend y [list [dict get $results cr_$k] [dict get $results ci_$k]]
        lappend yin [list [dict get $results hr_$k] [dict get $results hi_$k]]
    }
    if {[llength $freqs] < 2 || [lindex $freqs end] < 0.9 * $f_end} {
        error "$source: [llength $freqs] common-mode points up to [lindex $freqs end] Hz, the run stopped short of $f_end Hz"
    }
    return [dict create common_freqs $freqs common_y $y common_yin $yin]
}

# Differential half of the buffer in differential voltages. Keys:
#   gm0 (the cells' d(i_outp - i_outn)/dvd), g1 C1 (first-stage node to ground, without Cff),
#   cff, cc rz (Miller branch), cgd (driver gate-drain), gm2 g2 C2 (output), rs cin (source
#   resistance in each lead and the input capacitance of one lead; rs 0 for an ideal source)
#   cell, optional: the cells measured over frequency, a dict of freqs, y (d(i_outp - i_outn)/dvd
#   as {re im}) and yin (the admittance of one lead under a differential drive). It stands in for
#   gm0 and cin, so C2 must then leave the feedback cell's gates out.
# Returns T (loop gain, feedback cell input driven alone) or H (closed loop vout / vsource), and
# the cells' error (vin_cell - vout) / vsource for the distortion estimate. With nodes it returns
# vin, vx and vout for 1 V at the source, and with x or out the closed loop's vout for 1 A of
# difference current into the first-stage nodes or the outputs, the source held at zero.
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
    if {$what ni {loop closed error nodes x out}} {
        error "differential: '$what' is none of loop, closed, error, nodes, x and out"
    }
    set fb [expr {$what eq "loop" ? $zero : [mul {-1.0 0.0} $gm]}]
    set driven [expr {$what in {loop x out} ? 0.0 : 1.0}]
    # unknowns: vin (cell input), vx, vout
    if {$rs > 0} {
        set row_in [list [add [shunt $w [expr {1.0 / $rs}] $cff] $yin] [list 0.0 [expr {$w * $cff}]] $zero]
        set source [expr {$driven / $rs}]
    } else {
        set row_in [list {1.0 0.0} $zero $zero]
        set source $driven
    }
    set row_x [list $ycell $y1 [sub $fb $yxo]]
    set row_o [list $zero [sub [list $gm2 0.0] $yxo] $y2]
    set drive [expr {$what eq "loop" ? $gm : $what eq "x" ? {1.0 0.0} : $zero}]
    set drive_out [expr {$what eq "out" ? {1.0 0.0} : $zero}]
    lassign [solve [list $row_in $row_x $row_o] [list [list $source 0.0] $drive $drive_out]] vin vx vout
    switch $what {
        loop {
            return [mul {-1.0 0.0} $vout]
        }
        error {
            return [sub $vin $vout]
        }
        nodes {
            return [list $vin $vx $vout]
        }
    }
    return $vout
}

# Loop gain by Tian's double injection, as the loop benches read it. The matrix holds the node
# admittances of the circuit with the loop split at a probe: a voltage source from node a to node b
# (v(a) - v(b) = injected voltage) and a current injected into node b. Returns
# T = -(D + L) / (D + 1 + L), with D the voltage at b for a unit voltage and L the current from b
# through the probe towards a for a unit current.
proc ::secda::loop::tian {matrix a b} {
    set n [llength $matrix]
    if {$a == $b || $a < 0 || $b < 0 || $a >= $n || $b >= $n} {
        error "loop: the probe needs two different nodes of the $n, not $a and $b"
    }
    set zero {0.0 0.0}

    # the probe's current as one more unknown, leaving a and entering b
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $n} {
            error "loop: row $i of the node matrix has [llength $row] entries, not $n"
        }
        lappend row [expr {$i == $a ? {1.0 0.0} : $i == $b ? {-1.0 0.0} : $zero}]
        lappend rows $row
    }
    set constraint [lrepeat [expr {$n + 1}] $zero]
    lset constraint $a {1.0 0.0}
    lset constraint $b {-1.0 0.0}
    lappend rows $constraint

    set vector [lrepeat [expr {$n + 1}] $zero]
    lset vector end {1.0 0.0}
    set drive [lindex [solve $rows $vector] $b]
    set vector [lrepeat [expr {$n + 1}] $zero]
    lset vector $b {1.0 0.0}
    set load [mul {-1.0 0.0} [lindex [solve $rows $vector] end]]
    set sum [add $drive $load]
    return [div [mul {-1.0 0.0} $sum] [add $sum {1.0 0.0}]]
}

# Common-mode loop, broken at the error amplifier's input. Keys:
#   sense: rsense csense (each side), cs (sense node to ground, the gates on it that stay still),
#     optional segments csub (the string of each side is so many rppd segments in series, each
#     with csub to the substrate, half at either end) and cgda (gate-drain capacitance of the
#     amplifier's input device, whose drain is the amplifier output)
#   amplifier: gma (its pair), pm (its mirror pole, Hz), ga ca (output node), rlag clag
#   gms (steered load gm, each side), gfb (current the feedback cell draws from each first-stage
#   node per volt of output common mode, through its tails' output conductance; 0 for none),
#   g1 C1 cc rz cgd gm2 g2 C2 as in the differential model
#   fast path, optional: cf (each output to kf), rf (kf to the sink bias), ck (kf to ground,
#   the fast sinks' gates and the switch), gmf (fast sink gm, each side), cgf (fast sink
#   gate-drain, each side)
#   sink bias, optional: gb cb (vbs to ground), gmk (fixed sink gm, each side), cgk (fixed sink
#   gate-drain, each side); without gb the sink bias is an AC ground
#   cell, optional: the cells measured over frequency as cell_table and cell_common_table give
#   them; the common-mode draw stands in for gfb and the lead admittance is added to C2, so C2
#   must then leave the feedback cell's gates out
# With inner, the loop through the feedback cell alone (cmfb path cut) is returned instead.
proc ::secda::loop::common {stage f {inner 0}} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo yfb
    dict with stage {}
    set matrix [cm_matrix $stage $w $y1 $y2 $yxo [sub $yfb $yxo]]
    set zero {0.0 0.0}
    set drive [lrepeat [llength $matrix] $zero]
    if {$inner} {
        # the feedback cell's draw driven by a unit output, the output left free
        lset matrix 0 1 [mul {-1.0 0.0} $yxo]
        lset drive 0 [list [expr {-$gfb}] 0.0]
        return [lindex [solve $matrix $drive] 1]
    }
    lset drive 0 $ix_per_volt
    set vout [lindex [solve $matrix $drive] 1]
    return [mul {-1.0 0.0} [mul $divider $vout]]
}

# Node equations of the output common mode, per side: the first-stage node (0), the output (1),
# kf (2), then with split the capacitors' node apart from kf, then vbs where the stage has it.
# feedback is the current drawn from the first-stage node per volt of output.
proc ::secda::loop::cm_matrix {stage w y1 y2 yxo feedback {split 0}} {
    lassign [fast_parts $stage $w] ycf yk gmf ycgf
    lassign [bias_parts $stage $w] yb gmk ycgk
    set zero {0.0 0.0}
    set k 2
    set c [expr {$split ? 3 : 2}]
    set b [expr {$yb eq "" ? -1 : $c + 1}]
    set n [expr {$b < 0 ? $c + 1 : $b + 1}]
    set matrix [lrepeat $n [lrepeat $n $zero]]
    set stamp [list apply {{matrix i j y} {
        lset matrix $i $j [::secda::loop::add [lindex $matrix $i $j] $y]
        return $matrix
    }}]
    # a two-terminal admittance, y per side between an output and a node common to both sides
    set bridge [list apply {{stamp matrix out node y} {
        set matrix [{*}$stamp $matrix $out $out $y]
        set matrix [{*}$stamp $matrix $out $node [::secda::loop::mul {-1.0 0.0} $y]]
        set matrix [{*}$stamp $matrix $node $out [::secda::loop::mul {-2.0 0.0} $y]]
        return [{*}$stamp $matrix $node $node [::secda::loop::mul {2.0 0.0} $y]]
    }} $stamp]

    # first stage and output
    set matrix [{*}$stamp $matrix 0 0 $y1]
    set matrix [{*}$stamp $matrix 0 1 $feedback]
    set matrix [{*}$stamp $matrix 1 0 [sub [list [dict get $stage gm2] 0.0] $yxo]]
    set matrix [{*}$stamp $matrix 1 1 $y2]

    # fast path: the capacitors, the gates with their gate-drain capacitance, the sinks
    set matrix [{*}$bridge $matrix 1 $c $ycf]
    set matrix [{*}$bridge $matrix 1 $k $ycgf]
    set matrix [{*}$stamp $matrix 1 $k [list $gmf 0.0]]
    set matrix [{*}$stamp $matrix $k $k $yk]

    # vbs with the fixed sinks on it
    if {$b >= 0} {
        set matrix [{*}$stamp $matrix $b $b $yb]
        set matrix [{*}$bridge $matrix 1 $b $ycgk]
        set matrix [{*}$stamp $matrix 1 $b [list $gmk 0.0]]
    }

    # Rf from kf to vbs, or to ground where vbs is still
    if {[has_fast $stage]} {
        set yf [list [expr {1.0 / [dict get $stage rf]}] 0.0]
        set matrix [{*}$stamp $matrix $k $k $yf]
        if {$b >= 0} {
            set matrix [{*}$stamp $matrix $k $b [mul {-1.0 0.0} $yf]]
            set matrix [{*}$stamp $matrix $b $k [mul {-1.0 0.0} $yf]]
            set matrix [{*}$stamp $matrix $b $b $yf]
        }
    }
    return $matrix
}

# Fast common-mode path, broken between the capacitors' node and the fast sinks' gates (kf) with
# the slow loop closed, read by Tian's double injection as the fastloop bench does. Keys as for
# common.
proc ::secda::loop::fast {stage f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo yfb
    if {![has_fast $stage]} {
        return {0.0 0.0}
    }
    # the slow loop's steered current per volt of output common mode
    set slow [mul $ix_per_volt $divider]
    set feedback [sub [sub $yfb $yxo] $slow]
    return [tian [cm_matrix $stage $w $y1 $y2 $yxo $feedback 1] 2 3]
}

# Output common mode at f, both loops closed, for 1 A of common-mode current into each first-stage
# node (at x) or into each output (at out)
proc ::secda::loop::output_cm {stage f at} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo yfb
    set slow [mul $ix_per_volt $divider]
    set matrix [cm_matrix $stage $w $y1 $y2 $yxo [sub [sub $yfb $yxo] $slow]]
    set drive [lrepeat [llength $matrix] {0.0 0.0}]
    lset drive [expr {$at eq "x" ? 0 : 1}] {1.0 0.0}
    return [lindex [solve $matrix $drive] 1]
}

# Common-mode node voltages at f, both loops closed, for complex currents into each first-stage
# node and into each output: the first-stage node, the output, kf, then vbs where the stage has it
proc ::secda::loop::common_nodes {stage f into_x into_out} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [common_parts $stage $w] divider ix_per_volt y1 y2 yxo yfb
    set slow [mul $ix_per_volt $divider]
    set matrix [cm_matrix $stage $w $y1 $y2 $yxo [sub [sub $yfb $yxo] $slow]]
    set drive [lrepeat [llength $matrix] {0.0 0.0}]
    lset drive 0 $into_x
    lset drive 1 $into_out
    return [solve $matrix $drive]
}

# Two-port admittances {y11 y12 y21 y22} of a string of rppd segments of total resistance r, each
# segment with csub to the substrate split between its ends, bridged by a capacitance c
proc ::secda::loop::string_ports {w r c segments csub} {
    if {![string is integer -strict $segments] || $segments < 1 || $r <= 0 || $csub < 0} {
        error "loop: a string needs one or more segments, a positive resistance and no negative capacitance, not $segments, $r, $csub"
    }
    # chain matrix of one segment: shunt, series, shunt
    set yend [list 0.0 [expr {$w * $csub / 2.0}]]
    set zseg [list [expr {double($r) / $segments}] 0.0]
    set one [add {1.0 0.0} [mul $zseg $yend]]
    set section [list $one $zseg [mul $yend [add {2.0 0.0} [mul $zseg $yend]]] $one]
    set chain {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    for {set i 0} {$i < $segments} {incr i} {
        lassign $chain a b cc d
        lassign $section e f g h
        set chain [list [add [mul $a $e] [mul $b $g]] [add [mul $a $f] [mul $b $h]] \
            [add [mul $cc $e] [mul $d $g]] [add [mul $cc $f] [mul $d $h]]]
    }
    lassign $chain a b cc d
    set bridge [list 0.0 [expr {$w * $c}]]
    set y11 [add [div $d $b] $bridge]
    set y22 [add [div $a $b] $bridge]
    set y12 [sub [div [sub [mul $b $cc] [mul $a $d]] $b] $bridge]
    set y21 [sub [div {-1.0 0.0} $b] $bridge]
    return [list $y11 $y12 $y21 $y22]
}

# sense divider, steered current per volt at the amplifier input, and the stage admittances
proc ::secda::loop::common_parts {stage w} {
    dict with stage {}
    set f [expr {$w / (2.0 * acos(-1))}]
    # amplifier output for 1 V at its input, with the mirror's pole and zero
    set mirror [div {1.0 0.0} [list 1.0 [expr {$f / $pm}]]]
    set current [mul [list [expr {-$gma / 2.0}] 0.0] [add {1.0 0.0} $mirror]]
    set ya [add [shunt $w $ga $ca] [series_rc $w $rlag $clag]]
    set va [div $current $ya]

    # sense node from the outputs, and the load it puts on each output; the amplifier's input
    # device carries its own output back onto the sense node through its gate-drain capacitance
    set segments [expr {[info exists segments] ? $segments : 1}]
    set csub [expr {[info exists csub] ? $csub : 0.0}]
    set cgda [expr {[info exists cgda] ? $cgda : 0.0}]
    lassign [string_ports $w $rsense $csense $segments $csub] y11 y12 y21 y22
    set ysense [add [shunt $w 0 $cs] [mul [shunt $w 0 $cgda] [sub {1.0 0.0} $va]]]
    set divider [div [mul {-2.0 0.0} $y21] [add [mul {2.0 0.0} $y22] $ysense]]
    set load [add $y11 [mul $y12 $divider]]

    # steered current into each first-stage node, then the second stage
    set ix [mul [list [expr {-$gms}] 0.0] $va]
    set yxo [add [series_rc $w $rz $cc] [shunt $w 0 $cgd]]
    set y1 [add [shunt $w $g1 $C1] $yxo]
    set y2 [add [add [shunt $w $g2 $C2] $yxo] $load]
    if {[info exists cell] && [dict exists $cell common_freqs]} {
        lassign [common_cell $cell $f] yfb yin
        set y2 [add $y2 $yin]
    } else {
        set yfb [list [expr {double($gfb)}] 0.0]
    }
    return [list $divider $ix $y1 $y2 $yxo $yfb]
}

# The feedback cell's common-mode draw from each first-stage node and one lead's admittance at f.
# Below the run's first frequency each is a conductance and a capacitance, as there.
proc ::secda::loop::common_cell {cell f} {
    set table [dict create freqs [dict get $cell common_freqs] y [dict get $cell common_y] yin [dict get $cell common_yin]]
    set first [lindex [dict get $table freqs] 0]
    if {$f >= $first} {
        return [list [interpolated $table y $f] [interpolated $table yin $f]]
    }
    set result {}
    foreach key {y yin} {
        lassign [lindex [dict get $table $key] 0] re im
        lappend result [list $re [expr {$im * $f / $first}]]
    }
    return $result
}

# the fast path's coupling capacitor, the gate node's admittance, the fast sinks' gm and their
# gate-drain capacitance; without a fast path the gate node is tied to ground and couples nothing.
# Rf is left out of the gate node here, because it runs to vbs where the stage has that node.
proc ::secda::loop::fast_parts {stage w} {
    if {![has_fast $stage]} {
        return [list {0.0 0.0} {1.0 0.0} 0.0 {0.0 0.0}]
    }
    dict with stage {}
    set cgf [expr {[info exists cgf] ? $cgf : 0.0}]
    foreach key {rf ck gmf} {
        if {![info exists $key]} {
            error "loop: the fast path needs $key"
        }
    }
    return [list [shunt $w 0 $cf] [shunt $w 0 $ck] $gmf [shunt $w 0 $cgf]]
}

proc ::secda::loop::has_fast {stage} {
    return [expr {[dict exists $stage cf] && [dict get $stage cf] != 0}]
}

# vbs as a node: its admittance to ground, the fixed sinks' gm and gate-drain capacitance; an
# empty admittance where the stage holds vbs still
proc ::secda::loop::bias_parts {stage w} {
    if {![dict exists $stage gb]} {
        return [list "" 0.0 {0.0 0.0}]
    }
    dict with stage {}
    foreach key {cb gmk cgk} {
        if {![info exists $key]} {
            error "loop: the sink bias node needs $key"
        }
    }
    return [list [shunt $w $gb $cb] $gmk [shunt $w 0 $cgk]]
}

proc ::secda::loop::sweep {script freqs} {
    set values {}
    foreach f $freqs {
        lappend values [{*}$script $f]
    }
    return $values
}
