source [file join [file dirname [info script]] lib.tcl]

set pi [expr {acos(-1)}]

# T = A / ((1 + s/p1) (1 + s/p2)), |T| = 1 solved in closed form for w^2
proc two_pole {a p1 p2 f} {
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set d1 [::secda::loop::add {1.0 0.0} [::secda::loop::mul $s [list [expr {1.0 / $p1}] 0.0]]]
    set d2 [::secda::loop::add {1.0 0.0} [::secda::loop::mul $s [list [expr {1.0 / $p2}] 0.0]]]
    return [::secda::loop::div [list $a 0.0] [::secda::loop::mul $d1 $d2]]
}

proc two_pole_margin {a p1 p2} {
    # w^4 / (p1 p2)^2 + w^2 (1/p1^2 + 1/p2^2) + 1 - a^2 = 0
    set qa [expr {1.0 / ($p1 * $p2) ** 2}]
    set qb [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set qc [expr {1.0 - $a ** 2}]
    set w [expr {sqrt((-$qb + sqrt($qb ** 2 - 4 * $qa * $qc)) / (2 * $qa))}]
    set pm [expr {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / acos(-1)}]
    return [list [expr {$w / (2 * acos(-1))}] $pm]
}

test loop-margin-1 {two-pole loop: phase margin and crossing against the closed form} -body {
    set p1 [expr {2 * $pi * 1e3}]
    set p2 [expr {2 * $pi * 10e6}]
    set freqs [::secda::loop::frequencies 10 1e9 40]
    set result [::secda::loop::margin $freqs [lmap f $freqs {two_pole 1e4 $p1 $p2 $f}]]
    lassign [two_pole_margin 1e4 $p1 $p2] ugf pm
    list [expr {abs([dict get $result pm_deg] - $pm) < 0.5}] [expr {abs([dict get $result ugf] / $ugf - 1) < 0.01}] \
        [format %.0f $pm]
} -result {1 1 52}

test loop-margin-2 {a loop that never crosses 0 dB is an error, not a margin} -body {
    set freqs [::secda::loop::frequencies 10 1e6 40]
    ::secda::loop::margin $freqs [lmap f $freqs {two_pole 1e6 1e3 1e9 $f}]
} -returnCodes error -match glob -result {loop gain never falls through 0 dB*}

test loop-margin-3 {a third pole takes phase: the margin falls by atan(ugf / p3)} -body {
    set p1 [expr {2 * $pi * 1e3}]
    set p2 [expr {2 * $pi * 10e6}]
    set p3 [expr {2 * $pi * 200e6}]
    set freqs [::secda::loop::frequencies 10 1e9 40]
    set values [lmap f $freqs {::secda::loop::div [two_pole 1e4 $p1 $p2 $f] [list 1.0 [expr {2 * $pi * $f / $p3}]]}]
    set two [::secda::loop::margin $freqs [lmap f $freqs {two_pole 1e4 $p1 $p2 $f}]]
    set three [::secda::loop::margin $freqs $values]
    set lost [expr {atan([dict get $three ugf] * 2 * $pi / $p3) * 180 / $pi}]
    expr {[dict get $three pm_deg] < [dict get $two pm_deg] && abs([dict get $two pm_deg] - [dict get $three pm_deg] - $lost) < 1.5}
} -result 1

test loop-response-1 {first-order low-pass: -3 dB at the pole, gain at 3 MHz in closed form} -body {
    set pole 20e6
    set freqs [::secda::loop::frequencies 1e3 1e9 40]
    set values [lmap f $freqs {::secda::loop::div {1.0 0.0} [list 1.0 [expr {$f / $pole}]]}]
    set result [::secda::loop::response $freqs $values 3e6]
    set gain [expr {-10 * log10(1 + (3e6 / $pole) ** 2)}]
    list [expr {abs([dict get $result bw] / $pole - 1) < 0.005}] [expr {abs([dict get $result gain_db] - $gain) < 1e-3}] \
        [format %.3f [dict get $result peak_db]]
} -result {1 1 0.000}

test loop-response-2 {second-order low-pass of Q 2: the peak against the closed form} -body {
    set f0 50e6
    set q 2.0
    set freqs [::secda::loop::frequencies 1e3 1e9 200]
    set values [lmap f $freqs {
        set x [expr {$f / $f0}]
        ::secda::loop::div {1.0 0.0} [list [expr {1 - $x ** 2}] [expr {$x / $q}]]
    }]
    set result [::secda::loop::response $freqs $values 3e6]
    set peak [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q ** 2)))}]
    expr {abs([dict get $result peak_db] - $peak) < 0.01}
} -result 1

test loop-response-3 {a response that never falls 3 dB is an error} -body {
    set freqs [::secda::loop::frequencies 1e3 1e6 40]
    ::secda::loop::response $freqs [lmap f $freqs {list 1.0 0.0}] 3e3
} -returnCodes error -match glob -result {response: the gain never falls*}

# a two-stage Miller amplifier: DC loop gain, unity closed loop at DC, and the Miller integrator
set stage [dict create gm0 200e-6 g1 2e-6 C1 1e-12 cff 0 cc 0.5e-12 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12 rs 0 cin 0]

test loop-differential-1 {low-frequency loop gain gm0 gm2 / (g1 g2), and T/(1+T) closed} -body {
    set low [::secda::loop::differential $stage loop 1.0]
    set closed [::secda::loop::differential $stage closed 1.0]
    set dc [expr {200e-6 * 5e-3 / (2e-6 * 40e-6)}]
    list [expr {abs([lindex $low 0] / $dc - 1) < 1e-3}] [expr {abs([::secda::loop::magnitude $closed] - $dc / (1 + $dc)) < 1e-6}]
} -result {1 1}

# gm0 / (2 pi f Cc) with the first-order terms of the output conductances kept
test loop-differential-2 {between the poles the loop gain is gm0 gm2 / (2 pi f (Cc gm2 + g2 (C1 + Cc) + g1 (C2 + Cc)))} -body {
    set value [::secda::loop::differential $stage loop 1e6]
    set expected [expr {200e-6 * 5e-3 / (2 * acos(-1) * 1e6 * (0.5e-12 * 5e-3 + 40e-6 * 1.5e-12 + 2e-6 * 5.5e-12))}]
    expr {abs([::secda::loop::magnitude $value] / $expected - 1) < 0.005}
} -result 1

test loop-differential-3 {Cff equal to Cc cancels the cells' Miller error at 3 MHz} -body {
    set plain [::secda::loop::magnitude [::secda::loop::differential $stage error 3e6]]
    set fed [::secda::loop::magnitude [::secda::loop::differential [dict replace $stage cff 0.5e-12] error 3e6]]
    list [expr {$fed < $plain / 5}] [expr {abs($plain * 200e-6 / (2 * acos(-1) * 3e6 * 0.5e-12) - 1) < 0.05}]
} -result {1 1}

test loop-differential-4 {a source resistance in each lead makes an input pole at 1 / (2 pi Rs (Cin + Cff))} -body {
    set source [dict replace $stage rs 5e3 cin 1e-12 cff 0 g2 1.0]
    set freqs [::secda::loop::frequencies 1e3 1e9 100]
    # with the output stage shorted the loop is slow; compare the input node alone
    set pole [expr {1.0 / (2 * acos(-1) * 5e3 * 1e-12)}]
    set at [::secda::loop::differential [dict replace $stage rs 5e3 cin 1e-12] closed $pole]
    set ideal [::secda::loop::differential $stage closed $pole]
    expr {abs([::secda::loop::magnitude $at] / [::secda::loop::magnitude $ideal] - sqrt(0.5)) < 0.05}
} -result 1

# a cell measured over frequency in place of gm0 and cin
proc measured_cell {gm0 cin delay} {
    set freqs [::secda::loop::frequencies 1e3 3e9 20]
    set y {}
    set yin {}
    foreach f $freqs {
        set angle [expr {-2 * acos(-1) * $f * $delay}]
        lappend y [list [expr {$gm0 * cos($angle)}] [expr {$gm0 * sin($angle)}]]
        lappend yin [list 0.0 [expr {2 * acos(-1) * $f * $cin}]]
    }
    return [dict create freqs $freqs y $y yin $yin]
}

test loop-cell-1 {a measured cell of constant gm0 and a gate capacitance gives the scalar model} -body {
    set scalar [dict replace $stage C2 5.5e-12 cin 0.5e-12 rs 5e3]
    set measured [dict replace $stage cin 0 rs 5e3 cell [measured_cell 200e-6 0.5e-12 0]]
    set result {}
    foreach what {loop closed} {
        foreach f {1e5 3e6 3e7} {
            set a [::secda::loop::differential $scalar $what $f]
            set b [::secda::loop::differential $measured $what $f]
            lappend result [expr {[::secda::loop::magnitude [::secda::loop::sub $a $b]] < 1e-3 * [::secda::loop::magnitude $a]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test loop-cell-2 {a cell that lags by a delay takes 360 f_u delay degrees at the same crossing} -body {
    set freqs [::secda::loop::frequencies 1e5 1e9 100]
    set plain [dict replace $stage cell [measured_cell 200e-6 0 0]]
    set slow [dict replace $stage cell [measured_cell 200e-6 0 2e-9]]
    set a [::secda::loop::margin $freqs [::secda::loop::sweep [list ::secda::loop::differential $plain loop] $freqs]]
    set b [::secda::loop::margin $freqs [::secda::loop::sweep [list ::secda::loop::differential $slow loop] $freqs]]
    set lost [expr {360.0 * [dict get $a ugf] * 2e-9}]
    list [expr {abs([dict get $b ugf] / [dict get $a ugf] - 1) < 0.01}] \
        [expr {abs([dict get $a pm_deg] - [dict get $b pm_deg] - $lost) < 1.0}] [expr {$lost > 10}]
} -result {1 1 1}

test loop-cell-3 {a frequency outside the measured cell, or a short table, is an error; integer frequencies interpolate in log f} -body {
    set cell [measured_cell 200e-6 0 0]
    list [catch {::secda::loop::differential [dict replace $stage cell $cell] loop 1e10} message] $message \
        [catch {::secda::loop::interpolated [dict create freqs {1e3} y {{1 0}}] y 1e3} other] $other \
        [lmap value [::secda::loop::interpolated [dict create freqs {1000 1100} y {{1 0} {2 4}}] y 1050] \
            expected [list [expr {1 + log(1.05) / log(1.1)}] [expr {4 * log(1.05) / log(1.1)}]] {
            expr {abs($value - $expected) < 1e-12}
        }]
} -result {1 {loop: 1e10 Hz lies outside the cell's measured frequencies} 1 {loop: the cell's y needs one value at each of two or more frequencies} {1 1}}

# name = value pairs as the cell's AC run prints them
proc cell_results {count f_end low} {
    set results [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {1e3 * ($f_end / 1e3) ** (double($k) / ($count - 1))}]
        dict set results f_$k $f
        dict set results yr_$k [expr {$k == 0 ? $low : 200e-6}]
        dict set results yi_$k [expr {-1e-12 * $f}]
        dict set results gr_$k 0.0
        dict set results gi_$k [expr {1e-12 * $f}]
    }
    return $results
}

test loop-cell-4 {the cell's AC run: a transadmittance 24 % off gm0 passes, 26 % off fails, in both senses} -body {
    set result {}
    foreach low {248e-6 152e-6 252e-6 148e-6} {
        lappend result [catch {::secda::loop::cell_table [cell_results 50 1e10 $low] run 1e10 200e-6}]
    }
    set table [::secda::loop::cell_table [cell_results 50 1e10 200e-6] run 1e10 200e-6]
    lappend result [llength [dict get $table freqs]] [lindex [dict get $table y] 1 0]
} -result {0 0 1 1 50 0.0002}

test loop-cell-5 {an AC run that stops short or lacks a value fails} -body {
    set short [catch {::secda::loop::cell_table [cell_results 50 1e9 200e-6] run 1e10 200e-6} one]
    set results [dict remove [cell_results 50 1e10 200e-6] yi_7]
    set missing [catch {::secda::loop::cell_table $results run 1e10 200e-6} two]
    set empty [catch {::secda::loop::cell_table {} run 1e10 200e-6} three]
    list $short [string match "*stopped short*" $one] $missing $two $empty [string match "*0 points*" $three]
} -result {1 1 1 {run: yi_7 missing} 1 1}

test loop-common-1 {common-mode loop: negative feedback, and the gain falls as the amplifier integrates} -body {
    set cm [dict create rsense 1e6 csense 0.3e-12 cs 0.1e-12 gma 140e-6 pm 100e6 ga 0.6e-6 ca 50e-15 \
        rlag 8.5e3 clag 7.5e-12 gms 50e-6 gfb 0 g1 2e-6 C1 1.5e-12 cc 0.5e-12 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12]
    set low [::secda::loop::common $cm 10.0]
    set high [::secda::loop::common $cm 1e6]
    list [expr {[lindex $low 0] > 0}] [expr {[::secda::loop::magnitude $low] > 100 * [::secda::loop::magnitude $high]}]
} -result {1 1}

# T = A (s/p1)^n / ((1 + s/p1)^n (1 + s/p2) (1 + s/p3)): band-pass, rising through 0 dB below p1
proc band_pass {a n p1 p2 p3 f} {
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set value [list $a 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set value [::secda::loop::mul $value [::secda::loop::div [::secda::loop::mul $s [list [expr {1.0 / $p1}] 0.0]] \
            [::secda::loop::add {1.0 0.0} [::secda::loop::mul $s [list [expr {1.0 / $p1}] 0.0]]]]]
    }
    foreach p [list $p2 $p3] {
        set value [::secda::loop::div $value [::secda::loop::add {1.0 0.0} [::secda::loop::mul $s [list [expr {1.0 / $p}] 0.0]]]]
    }
    return $value
}

test loop-band-1 {band-pass loop gain A s/p1 / ((1 + s/p1)(1 + s/p2)): both crossings and margins in closed form} -body {
    set p1 [expr {2 * $pi * 10e3}]
    set p2 [expr {2 * $pi * 10e6}]
    set a 100.0
    set freqs [::secda::loop::frequencies 10 1e10 100]
    set result [::secda::loop::band_margin $freqs [lmap f $freqs {band_pass $a 1 $p1 $p2 1e30 $f}]]
    # |T|^2 = a^2 x^2 / ((1 + x^2)(1 + x^2 r^2)), x = w/p1, r = p1/p2: a quadratic in x^2
    set r [expr {$p1 / $p2}]
    set qa [expr {$r ** 2}]
    set qb [expr {1 + $r ** 2 - $a ** 2}]
    set root [expr {sqrt($qb ** 2 - 4 * $qa)}]
    set x_rise [expr {sqrt((-$qb - $root) / (2 * $qa))}]
    set x_fall [expr {sqrt((-$qb + $root) / (2 * $qa))}]
    set phase_rise [expr {90 - (atan($x_rise) + atan($x_rise * $r)) * 180 / $pi}]
    set phase_fall [expr {90 - (atan($x_fall) + atan($x_fall * $r)) * 180 / $pi}]
    list [expr {abs([dict get $result rise] / ($x_rise * $p1 / (2 * $pi)) - 1) < 0.01}] \
        [expr {abs([dict get $result ugf] / ($x_fall * $p1 / (2 * $pi)) - 1) < 0.01}] \
        [expr {abs([dict get $result rise_pm_deg] - (180 - abs($phase_rise))) < 0.5}] \
        [expr {abs([dict get $result fall_pm_deg] - (180 - abs($phase_fall))) < 0.5}] \
        [expr {[dict get $result pm_deg] == [dict get $result fall_pm_deg]}] [format %.0f [dict get $result fall_pm_deg]]
} -result {1 1 1 1 1 91}

test loop-band-2 {the lesser margin is taken in both orders: a third pole lowers the falling one, a second zero the rising one} -body {
    set p1 [expr {2 * $pi * 10e3}]
    set p2 [expr {2 * $pi * 10e6}]
    set freqs [::secda::loop::frequencies 10 1e10 100]
    set late [::secda::loop::band_margin $freqs [lmap f $freqs {band_pass 100.0 1 $p1 $p2 $p2 $f}]]
    set early [::secda::loop::band_margin $freqs [lmap f $freqs {band_pass 30.0 2 $p1 $p2 1e30 $f}]]
    list [expr {[dict get $late fall_pm_deg] < [dict get $late rise_pm_deg]}] \
        [expr {[dict get $late pm_deg] == [dict get $late fall_pm_deg]}] \
        [expr {[dict get $early rise_pm_deg] < [dict get $early fall_pm_deg]}] \
        [expr {[dict get $early pm_deg] == [dict get $early rise_pm_deg]}]
} -result {1 1 1 1}

test loop-band-3 {a band-pass gain that never reaches 0 dB, or starts above it, is an error} -body {
    set p1 [expr {2 * $pi * 10e3}]
    set p2 [expr {2 * $pi * 10e6}]
    set freqs [::secda::loop::frequencies 10 1e10 100]
    set low [catch {::secda::loop::band_margin $freqs [lmap f $freqs {band_pass 0.5 1 $p1 $p2 1e30 $f}]} one]
    set above [lrange $freqs 300 end]
    set high [catch {::secda::loop::band_margin $above [lmap f $above {band_pass 100.0 1 $p1 $p2 1e30 $f}]} two]
    list $low [string match "*does not rise*" $one] $high [string match "*does not rise*" $two]
} -result {1 1 1 1}

# a fast path alone: no steered current, no feedback cell and no Miller capacitor, so the output
# is one node and the loop gain is 2 gmf Ycf / (Yk (Y2 + Ycf) + 2 Ycf Y2)
proc fast_alone {} {
    return [dict create rsense 1e6 csense 0.3e-12 cs 0.1e-12 gma 0 pm 100e6 ga 0.6e-6 ca 50e-15 \
        rlag 8.5e3 clag 7.5e-12 gms 50e-6 gfb 0 g1 2e-6 C1 1.5e-12 cc 0 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12 \
        cf 1e-12 rf 2e3 ck 20e-12 gmf 1.5e-3]
}

test loop-fast-1 {fast path against its closed form at three frequencies, and its low-frequency capacitance 2 gmf Rf Cf} -body {
    set stage [fast_alone]
    set good 1
    foreach f {1e4 1e6 1e8} {
        set w [expr {2 * $pi * $f}]
        set ycf [list 0.0 [expr {$w * 1e-12}]]
        set yk [list [expr {1 / 2e3}] [expr {$w * 20e-12}]]
        set ys [list 1e-6 [expr {$w * 0.3e-12}]]
        set half [list 0.0 [expr {$w * 0.05e-12}]]
        set y2 [::secda::loop::add [list 40e-6 [expr {$w * 5e-12}]] \
            [::secda::loop::div [::secda::loop::mul $ys $half] [::secda::loop::add $ys $half]]]
        set den [::secda::loop::add [::secda::loop::mul $yk [::secda::loop::add $y2 $ycf]] \
            [::secda::loop::mul {2.0 0.0} [::secda::loop::mul $ycf $y2]]]
        set hand [::secda::loop::div [::secda::loop::mul [list [expr {2 * 1.5e-3}] 0.0] $ycf] $den]
        set model [::secda::loop::fast $stage $f]
        if {[::secda::loop::magnitude [::secda::loop::sub $model $hand]] > 1e-6 * [::secda::loop::magnitude $hand]} {
            set good 0
        }
    }
    # far below the corner the fast sinks' current is s 2 gmf Rf Cf per volt of output
    set w [expr {2 * $pi * 1e3}]
    set output [::secda::loop::output_cm $stage 1e3 out]
    set current [::secda::loop::div {1.0 0.0} $output]
    set c_eff [expr {([lindex $current 1] / $w) - 5e-12 - 1e-12}]
    list $good [expr {abs($c_eff / (2 * 1.5e-3 * 2e3 * 1e-12) - 1) < 0.05}]
} -result {1 1}

test loop-fast-2 {without the capacitor the fast path is absent: the common-mode loop and output are as before} -body {
    set cm [dict create rsense 1e6 csense 0.3e-12 cs 0.1e-12 gma 140e-6 pm 100e6 ga 0.6e-6 ca 50e-15 \
        rlag 8.5e3 clag 7.5e-12 gms 50e-6 gfb 0 g1 2e-6 C1 1.5e-12 cc 0.5e-12 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12]
    set none [dict merge $cm {cf 0 rf 1e3 ck 1e-12 gmf 1e-3}]
    set a [::secda::loop::common $cm 1e5]
    set b [::secda::loop::common $none 1e5]
    set fast [::secda::loop::fast $none 1e5]
    list [expr {[::secda::loop::magnitude [::secda::loop::sub $a $b]] < 1e-12}] [::secda::loop::magnitude $fast]
} -result {1 0.0}

test loop-fast-3 {a stage that lacks a fast-path key is an error} -body {
    set stage [dict remove [fast_alone] gmf]
    ::secda::loop::fast $stage 1e6
} -returnCodes error -match glob -result {*gmf*}

# a gate node k (admittance yg) whose transconductance gm pulls on node c (admittance yo); the
# loop gain at the split between k and c is gm / (yo + yg), whatever the gate loads
proc split_pair {gm yo yg} {
    return [list [list $yg {0.0 0.0}] [list [list $gm 0.0] $yo]]
}

test loop-tian-1 {double injection on a split node: gm / (yo + yg) with the gate's load, and a probe the wrong way round reads another gain} -body {
    set yo {40e-6 30e-6}
    set yg {5e-6 20e-6}
    set hand [::secda::loop::div {1e-3 0.0} [::secda::loop::add $yo $yg]]
    set right [::secda::loop::tian [split_pair 1e-3 $yo $yg] 0 1]
    set unloaded [::secda::loop::tian [split_pair 1e-3 $yo {0.0 0.0}] 0 1]
    set reversed [::secda::loop::tian [split_pair 1e-3 $yo $yg] 1 0]
    list [expr {[::secda::loop::magnitude [::secda::loop::sub $right $hand]] < 1e-9 * [::secda::loop::magnitude $hand]}] \
        [expr {abs([::secda::loop::magnitude $unloaded] - 1e-3 / [::secda::loop::magnitude $yo]) < 1e-9}] \
        [expr {[::secda::loop::magnitude [::secda::loop::sub $reversed $hand]] > 0.1 * [::secda::loop::magnitude $hand]}]
} -result {1 1 1}

test loop-tian-2 {a probe on one node, a node outside the matrix or a short row is an error} -body {
    set matrix [split_pair 1e-3 {1e-4 0.0} {1e-5 0.0}]
    list [catch {::secda::loop::tian $matrix 1 1} one] $one [catch {::secda::loop::tian $matrix 0 2} two] $two \
        [catch {::secda::loop::tian [list {{1e-5 0.0}} [lindex $matrix 1]] 0 1} three] $three
} -result {1 {loop: the probe needs two different nodes of the 2, not 1 and 1} 1 {loop: the probe needs two different nodes of the 2, not 0 and 2} 1 {loop: row 0 of the node matrix has 1 entries, not 2}}

test loop-string-1 {one rppd segment is a pi of csub / 2 at each end; many approach the RC line (g / R) coth g, with g = sqrt(s R C)} -body {
    set w [expr {2 * $pi * 1e6}]
    lassign [::secda::loop::string_ports $w 800e3 0.3e-12 1 0.1e-12] y11 y12 y21 y22
    set series [list [expr {1 / 800e3}] [expr {$w * 0.3e-12}]]
    set end [::secda::loop::add $series [list 0.0 [expr {$w * 0.05e-12}]]]
    set pi_ok [expr {[::secda::loop::magnitude [::secda::loop::sub $y11 $end]] < 1e-9 * [::secda::loop::magnitude $end]
        && [::secda::loop::magnitude [::secda::loop::add $y21 $series]] < 1e-9 * [::secda::loop::magnitude $series]
        && $y12 eq $y21 && $y11 eq $y22}]

    # the line alone, without the bridge, from the product of sR and sC over its whole length
    lassign [::secda::loop::string_ports $w 800e3 0.0 400 [expr {0.6e-12 / 400}]] l11 l12 l21 l22
    set x [expr {sqrt($w * 800e3 * 0.6e-12 / 2)}]
    set g [list $x $x]
    set e [list [expr {exp($x) * cos($x)}] [expr {exp($x) * sin($x)}]]
    set einv [::secda::loop::div {1.0 0.0} $e]
    set cosh [::secda::loop::mul {0.5 0.0} [::secda::loop::add $e $einv]]
    set sinh [::secda::loop::mul {0.5 0.0} [::secda::loop::sub $e $einv]]
    set y0 [::secda::loop::div $g {800e3 0.0}]
    set line11 [::secda::loop::div [::secda::loop::mul $y0 $cosh] $sinh]
    set line21 [::secda::loop::div [::secda::loop::mul {-1.0 0.0} $y0] $sinh]
    list $pi_ok [expr {[::secda::loop::magnitude [::secda::loop::sub $l11 $line11]] < 1e-3 * [::secda::loop::magnitude $line11]}] \
        [expr {[::secda::loop::magnitude [::secda::loop::sub $l21 $line21]] < 1e-3 * [::secda::loop::magnitude $line21]}] \
        [format %.2f $x]
} -result {1 1 1 1.23}

test loop-string-2 {a string of no segments, a fraction of one or a negative capacitance is an error} -body {
    set w [expr {2 * $pi * 1e6}]
    list [catch {::secda::loop::string_ports $w 800e3 0.3e-12 0 1e-15}] [catch {::secda::loop::string_ports $w 800e3 0.3e-12 2.5 1e-15}] \
        [catch {::secda::loop::string_ports $w 800e3 0.3e-12 4 -1e-15} message] $message
} -result {1 1 1 {loop: a string needs one or more segments, a positive resistance and no negative capacitance, not 4, 800e3, -1e-15}}

test loop-bias-1 {Rf into a live vbs: far below the corners each output carries 2 Cf (gmf (Rf + 1/gb) + gmk / gb); a stiff vbs is a ground} -body {
    set stage [dict merge [fast_alone] {gb 100e-6 cb 0 gmk 1e-3 cgk 0}]
    set w [expr {2 * $pi * 100.0}]
    set current [::secda::loop::div {1.0 0.0} [::secda::loop::output_cm $stage 100.0 out]]
    set c_eff [expr {[lindex $current 1] / $w - 5e-12 - 1e-12}]
    set hand [expr {2 * 1e-12 * (1.5e-3 * (2e3 + 1 / 100e-6) + 1e-3 / 100e-6)}]
    set stiff [dict replace $stage gb 1e6]
    set grounded [fast_alone]
    set same 1
    foreach f {1e4 1e6 1e8} {
        foreach what {fast common} {
            set a [::secda::loop::$what $stiff $f]
            set b [::secda::loop::$what $grounded $f]
            if {[::secda::loop::magnitude [::secda::loop::sub $a $b]] > 1e-4 * [::secda::loop::magnitude $b]} {
                set same 0
            }
        }
    }
    list [expr {abs($c_eff / $hand - 1) < 0.02}] $same [catch {::secda::loop::fast [dict remove $stage gmk] 1e6} message] $message
} -result {1 1 1 {loop: the sink bias node needs gmk}}

# name = value pairs as the cell's common-mode run prints them: a draw of g + s c from each node
proc cell_common_results {count f_end g c} {
    set results [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {1e3 * ($f_end / 1e3) ** (double($k) / ($count - 1))}]
        dict set results fc_$k $f
        dict set results cr_$k $g
        dict set results ci_$k [expr {2 * acos(-1) * $f * $c}]
        dict set results hr_$k 0.0
        dict set results hi_$k [expr {2 * acos(-1) * $f * 1e-12}]
    }
    return $results
}

test loop-cell-common-1 {the measured common-mode cell is taken over gfb, and gfb counts without it; a table of a pure gfb and gate capacitance gives the scalar model, also below its first frequency} -body {
    set base [dict create rsense 1e6 csense 0.3e-12 cs 0.1e-12 gma 140e-6 pm 100e6 ga 0.6e-6 ca 50e-15 \
        rlag 8.5e3 clag 7.5e-12 gms 50e-6 gfb 3e-6 g1 2e-6 C1 1.5e-12 cc 0.5e-12 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12]
    set table [::secda::loop::cell_common_table [cell_common_results 60 1e10 3e-6 0] run 1e10]
    set measured [dict replace $base C2 4e-12 cell $table]
    set freqs [dict get $table common_freqs]
    set result {}
    foreach f [list 3e2 [lindex $freqs 20] [lindex $freqs 30]] {
        set a [::secda::loop::common $base $f]
        set b [::secda::loop::common $measured $f]
        set c [::secda::loop::common [dict replace $measured gfb 30e-6] $f]
        set d [::secda::loop::common [dict replace $base gfb 30e-6] $f]
        lappend result [expr {[::secda::loop::magnitude [::secda::loop::sub $a $b]] < 1e-9 * [::secda::loop::magnitude $a]
            && $b eq $c && [::secda::loop::magnitude [::secda::loop::sub $a $d]] > 1e-6 * [::secda::loop::magnitude $a]}]
    }
    set result
} -result {1 1 1}

test loop-cell-common-2 {a common-mode run that stops short, lacks a value or prints a word for one fails} -body {
    set short [catch {::secda::loop::cell_common_table [cell_common_results 50 1e9 3e-6 0] run 1e10} one]
    set results [dict remove [cell_common_results 50 1e10 3e-6 0] hi_7]
    set missing [catch {::secda::loop::cell_common_table $results run 1e10} two]
    set garbled [catch {::secda::loop::cell_common_table [dict replace [cell_common_results 50 1e10 3e-6 0] cr_3 x1.2] run 1e10} three]
    list $short [string match "*stopped short*" $one] $missing $two $garbled $three
} -result {1 1 1 {run: hi_7 missing} 1 {run: cr_3 is not a number}}

test loop-solve-1 {complex elimination against a hand-solved pair} -body {
    lassign [::secda::loop::solve {{{1 1} {2 0}} {{0 1} {1 -1}}} {{3 1} {1 0}}] x y
    # check A x = b
    set r1 [::secda::loop::add [::secda::loop::mul {1 1} $x] [::secda::loop::mul {2 0} $y]]
    set r2 [::secda::loop::add [::secda::loop::mul {0 1} $x] [::secda::loop::mul {1 -1} $y]]
    expr {abs([lindex $r1 0] - 3) < 1e-12 && abs([lindex $r1 1] - 1) < 1e-12 && abs([lindex $r2 0] - 1) < 1e-12 && abs([lindex $r2 1]) < 1e-12}
} -result 1

test loop-solve-2 {a singular system is an error} -body {
    ::secda::loop::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {2 0}}
} -returnCodes error -result {loop: singular node equations}

# At DC the loop holds the output against a current into x or into the output: with
# g1 vx - gm0 vout = ix and gm2 vx + g2 vout = iout, vout = -1 / (gm0 + g1 g2 / gm2) per ampere
# into x and 1 / (g2 + gm2 gm0 / g1) per ampere into the output.
test loop-differential-5 {currents into x and into the output against the closed loop's DC solution, in both senses} -body {
    set stage [dict create gm0 200e-6 g1 2e-6 C1 1e-12 cff 0 cc 0.5e-12 rz 0 cgd 0 gm2 5e-3 g2 40e-6 C2 5e-12 rs 0 cin 0]
    set x [::secda::loop::differential $stage x 1.0]
    set out [::secda::loop::differential $stage out 1.0]
    lassign [::secda::loop::differential $stage nodes 1.0] vin vx vout
    set closed [::secda::loop::differential $stage closed 1.0]
    list [expr {abs([lindex $x 0] * (200e-6 + 2e-6 * 40e-6 / 5e-3) + 1) < 1e-3}] \
        [expr {abs([lindex $out 0] * (40e-6 + 5e-3 * 200e-6 / 2e-6) - 1) < 1e-3}] \
        [lindex $vin 0] [expr {[::secda::loop::magnitude [::secda::loop::sub $vout $closed]] < 1e-12}] \
        [catch {::secda::loop::differential $stage outputs 1.0} message] $message
} -result {1 1 1.0 1 1 {differential: 'outputs' is none of loop, closed, error, nodes, x and out}}

test loop-common-nodes-1 {common-mode node voltages for currents into x and the outputs match output_cm and add} -body {
    set stage [dict merge [fast_alone] {gma 140e-6 cc 0.5e-12}]
    set f 6e6
    set x [::secda::loop::common_nodes $stage $f {1.0 0.0} {0.0 0.0}]
    set out [::secda::loop::common_nodes $stage $f {0.0 0.0} {1.0 0.0}]
    set both [::secda::loop::common_nodes $stage $f {0.0 2.0} {-3.0 0.0}]
    set sum [::secda::loop::add [::secda::loop::mul {0.0 2.0} [lindex $x 1]] [::secda::loop::mul {-3.0 0.0} [lindex $out 1]]]
    list [llength $x] [::secda::loop::magnitude [::secda::loop::sub [lindex $x 1] [::secda::loop::output_cm $stage $f x]]] \
        [::secda::loop::magnitude [::secda::loop::sub [lindex $out 1] [::secda::loop::output_cm $stage $f out]]] \
        [expr {[::secda::loop::magnitude [::secda::loop::sub [lindex $both 1] $sum]] < 1e-9 * [::secda::loop::magnitude $sum]}]
} -result {3 0.0 0.0 1}

cleanupTests
