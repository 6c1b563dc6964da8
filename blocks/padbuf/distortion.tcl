# Pad buffer sizing: the third harmonic of the common-mode path

# The cells' curves at a corner as the operating point solves them, at the input common mode and
# 10 mV above it, with the pair devices' gate capacitances along the curve and the capacitance of
# each pair's source node to ground (source junctions, the tail's drain junction and overlap)
proc cell_dynamics {corner op} {
    variable cell
    variable vcm
    variable junction
    variable dynamics_cache
    set condition [dict create corner [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd] \
        vcm $vcm drain [dict get $op nodes xp] itail [expr {[dict get $op center t id]}]]
    set key [format "%s %.4f %.4g" [dict get $corner name] [dict get $op nodes xp] [dict get $condition itail]]
    if {[info exists dynamics_cache($key)]} {
        return $dynamics_cache($key)
    }
    set delta 0.01
    set curve [::secda::pair::curve $cell $condition]
    set shifted [::secda::pair::curve $cell [dict replace $condition vcm [expr {$vcm + $delta}]]]
    set caps [::secda::pair::gate_caps $cell $condition $curve]

    lassign [::secda::pair::widths $cell] ww wn
    lassign [::secda::pair::tables $cell $condition] table tail_table
    set t [dict get $curve center t]
    set overlap [expr {abs([::secda::table::value $tail_table cgdol [dict get $cell tail_l] 0 [dict get $t vds] [dict get $t vgs]])
        * [dict get $cell tail_w] * 1e-6 / [dict get $tail_table width]}]
    set cj [expr {[dict get $junction [dict get $cell model]] * ($ww + $wn + [dict get $cell tail_w]) + $overlap}]

    # each tail's gate-drain and other gate capacitance, its gm, and the source node's admittance
    # at the curve's centre, for the ripple that the source nodes couple into the tails' gates
    set scale [expr {[dict get $cell tail_w] * 1e-6 / [dict get $tail_table width]}]
    set at [list [dict get $cell tail_l] 0 [dict get $t vds] [dict get $t vgs]]
    set cgd [expr {$overlap + abs([::secda::table::value $tail_table cgd {*}$at]) * $scale}]
    set c_gate [expr {[::secda::table::value $tail_table cgg_total {*}$at] * $scale - $cgd}]
    set node_c [expr {$cj + [lindex [dict get $caps cgs_w] [expr {[llength [dict get $curve vd]] / 2}]]
        + [lindex [dict get $caps cgs_n] [expr {[llength [dict get $curve vd]] / 2}]]}]
    set tail [dict create gm [dict get $t gm] cgd $cgd c_gate $c_gate node_g [::secda::pair::at [dict get $curve vd] \
        [dict get $curve slope] 0.0] node_c $node_c]
    set dynamics_cache($key) [dict create curve $curve shifted $shifted caps $caps delta $delta cj $cj tail $tail]
    return $dynamics_cache($key)
}

# second derivatives of a device's drain current from the tables, by central differences: over
# VGS (a), across VGS and VDS (b) and over VDS (c), for the device's width
proc curvature {table w l op} {
    set step 0.01
    set vgs [dict get $op vgs]
    set vds [dict get $op vds]
    set vsb [dict get $op vsb]
    set gm [list apply {{table w l vgs vds vsb} {dict get [::secda::mos::op $table $w $l $vgs $vds $vsb] gm}}]
    set gds [list apply {{table w l vgs vds vsb} {dict get [::secda::mos::op $table $w $l $vgs $vds $vsb] gds}}]
    set a [expr {([{*}$gm $table $w $l [expr {$vgs + $step}] $vds $vsb] - [{*}$gm $table $w $l [expr {$vgs - $step}] $vds $vsb])
        / (2.0 * $step)}]
    set b [expr {([{*}$gm $table $w $l $vgs [expr {$vds + $step}] $vsb] - [{*}$gm $table $w $l $vgs [expr {$vds - $step}] $vsb])
        / (2.0 * $step)}]
    set c [expr {([{*}$gds $table $w $l $vgs [expr {$vds + $step}] $vsb] - [{*}$gds $table $w $l $vgs [expr {$vds - $step}] $vsb])
        / (2.0 * $step)}]
    return [list $a $b $c]
}

# One cell's currents for a differential input of phasor v (v(t) = Re(v exp(jwt))) and a gate
# common mode of phasor vc at 2f. The solver takes a sine, so the phasors are turned to its phase
# and the harmonics turned back.
proc cell_at {dynamics v vc} {
    variable frequency
    dict with dynamics {}
    set shift [expr {[::secda::loop::phase $v] + acos(0.0)}]
    set turned [::secda::loop::mul $vc [list [expr {cos(-2.0 * $shift)}] [expr {sin(-2.0 * $shift)}]]]
    set result [::secda::pair::cell_currents $curve $caps $shifted $delta $cj [::secda::loop::magnitude $v] \
        $frequency $turned]
    dict for {name phasors} $result {
        set k 0
        dict set result $name [lmap phasor $phasors {
            incr k
            ::secda::loop::mul $phasor [list [expr {cos($k * $shift)}] [expr {sin($k * $shift)}]]
        }]
    }
    return $result
}

# The tails' gate node vbt at w for a sum of the four source nodes' phasors. Each tail's gate-drain
# capacitance couples its source node into vbt, where the diode MB1 (g_diode) and the other gate
# capacitances hold it. A tail current that vbt raises pulls its source node down through the
# node's admittance, which closes a loop around the coupling. Returns vbt and the extra
# current that each tail then draws from the drains.
proc tail_gate {tail w sources g_diode c_other} {
    dict with tail {}
    set jw [list 0.0 $w]
    set divider [::secda::loop::div [::secda::loop::mul $jw [list $cgd 0.0]] \
        [::secda::loop::shunt $w $g_diode [expr {$c_other + 4.0 * ($cgd + $c_gate)}]]]
    set y_node [::secda::loop::shunt $w $node_g $node_c]
    set loop [::secda::loop::div [::secda::loop::mul $divider [list [expr {4.0 * $gm}] 0.0]] $y_node]
    set vbt [::secda::loop::div [::secda::loop::mul $divider $sources] [::secda::loop::add {1.0 0.0} $loop]]
    set drawn [::secda::loop::div [::secda::loop::mul [list [expr {$gm * $node_g}] 0.0] $vbt] $y_node]
    return [list $vbt $drawn]
}

# the third-harmonic phasor of the product of a 2f phasor and an f phasor
proc mix {a b} {
    return [::secda::loop::mul {0.5 0.0} [::secda::loop::mul $a $b]]
}

proc scale {factor a} {
    return [::secda::loop::mul [list $factor 0.0] $a]
}

# Third harmonic of the output at one corner for a differential sine of peak 2 A, as phasors per
# volt of output (x(t) = Re(X exp(jkwt))), with the THD that it makes together with the other
# harmonics of the loop error. The error term follows the cells' gm over the error's own phase.
# The common-mode path starts at the cells' source nodes, which rise at both peaks of the signal:
# both cells draw a 2f common-mode current from xp and xn, and the feedback cell a 2f gate current
# from the outputs. Both loops' common-mode model turns these into the 2f ripple of xp and xn, the
# outputs, kf and vbs. The ripple reaches the difference at 3f in four ways. The drivers and sinks
# mix it with the signal at the outputs, and the loads do so at xp and xn. The feedback cell, whose
# gates carry the output ripple, no longer cancels the input cell's 3f current at x, and its gates
# draw a 3f current from the outputs. Each part closes through the differential loop at 3f.
proc harmonics {design corner op stage} {
    variable frequency
    variable amplitude
    lassign [tables $corner] nmos pmos
    set peak [expr {2.0 * $amplitude}]
    set f $frequency
    set differential [dict get $stage differential]
    set common [dict get $stage common]
    set dynamics [cell_dynamics $corner $op]
    dict with dynamics {}

    # the signal at f, per volt of differential source, then for the sine's peak
    set vin [list 0.0 [expr {-$peak}]]
    lassign [::secda::loop::differential $differential nodes $f] - vx vout
    set vxd [::secda::loop::mul $vx $vin]
    set vod [::secda::loop::mul $vout $vin]

    # loop error over the cells' gm: e(t) = Re(E vin exp(jwt)) gm0 / gm(vin(t))
    set error [::secda::loop::mul [::secda::loop::differential $differential error $f] $vin]
    set gm_curve [::secda::pair::cell_gm $curve]
    set grid [dict get $gm_curve vd]
    set gm [dict get $gm_curve gm]
    set gm0 [::secda::pair::at $grid $gm 0.0]
    set samples 64
    set waveform {}
    for {set index 0} {$index < $samples} {incr index} {
        set angle [expr {2.0 * acos(-1) * $index / $samples}]
        set linear [expr {[lindex $error 0] * cos($angle) - [lindex $error 1] * sin($angle)}]
        lappend waveform [expr {$linear * $gm0 / [::secda::pair::at $grid $gm [expr {$peak * sin($angle)}]]}]
    }
    set coefficients [::secda::pair::fourier $waveform]
    set error_terms {}
    for {set k 2} {$k <= $::secda::pair::harmonics} {incr k} {
        lappend error_terms $k [scale [expr {-1.0 / $peak}] [::secda::pair::phasor $coefficients $k]]
    }

    # The cells' 2f common-mode currents: the input cell at vin, the feedback cell at vout with
    # its gates' common mode still, since the loop model already holds its linear response.
    set input [cell_at $dynamics $vin {0.0 0.0}]
    set still [cell_at $dynamics $vod {0.0 0.0}]
    set drawn [::secda::loop::add [lindex [dict get $input cm] 1] [lindex [dict get $still cm] 1]]
    set gate [lindex [dict get $still gate_cm] 1]

    # The four source nodes' ripple lifts the tails' gates, and all four tails draw more together,
    # each half from either node.
    set sources [scale 2.0 [::secda::loop::add [lindex [dict get $input source] 1] [lindex [dict get $still source] 1]]]
    set diode [dict get $op devices MB1]
    lassign [tail_gate $tail [expr {4.0 * acos(-1) * $f}] $sources [expr {[dict get $diode gm] + [dict get $diode gds]}] \
        [expr {[dict get $diode cgg] - [dict get $diode cgdol] + [dict get $op devices MB3 cgg]}]] vbt tail_drawn
    set drawn [::secda::loop::add $drawn [scale 2.0 $tail_drawn]]
    set nodes [::secda::loop::common_nodes $common [expr {2.0 * $f}] [scale -1.0 $drawn] [scale -1.0 $gate]]
    lassign $nodes vcx vco vkf vbs
    if {$vbs eq ""} {
        set vbs {0.0 0.0}
    }

    # The feedback cell with its gates' common mode on the output ripple. Its 3f drain difference
    # enters x crossed, against the input cell's, and its 3f gate difference loads the outputs.
    set moving [cell_at $dynamics $vod $vco]
    set into_x_cells [::secda::loop::sub [lindex [dict get $moving diff] 2] [lindex [dict get $input diff] 2]]
    set into_out_gate [scale -1.0 [lindex [dict get $moving gate_diff] 2]]

    # drivers (PMOS, VSG and VSD fall as xp and the output rise) and sinks mix the ripple with the signal
    set driver [dict get $op devices MD1]
    lassign [curvature $pmos [dict get $design w_driver] [dict get $design l_driver] $driver] a_d b_d c_d
    lassign [curvature $nmos [dict get $design w_fast] [dict get $design l_fast] [dict get $op devices MF1]] - b_f c_f
    lassign [curvature $nmos [dict get $design w_sink] [dict get $design l_sink] [dict get $op devices MK1]] - b_k c_k
    set into_out_stage [::secda::loop::add [scale $a_d [mix $vcx $vxd]] \
        [scale $b_d [::secda::loop::add [mix $vcx $vod] [mix $vco $vxd]]]]
    set into_out_stage [::secda::loop::add $into_out_stage [scale [expr {$c_d - $c_f - $c_k}] [mix $vco $vod]]]
    set into_out_stage [::secda::loop::sub $into_out_stage \
        [::secda::loop::add [scale $b_f [mix $vkf $vod]] [scale $b_k [mix $vbs $vod]]]]

    # The loads' halves on each node are gated by xp and by xn, so their gate curvature cancels in
    # the difference and their drain terms mix the ripple with the signal. The steered loads' gates
    # sit on the amplifier, which is still at 2f.
    lassign [curvature $pmos [dict get $design w_load] [dict get $design l_load] [dict get $op devices ML1]] - b_l c_l
    lassign [curvature $pmos [dict get $design w_steer] [dict get $design l_steer] [dict get $op devices MS1]] - - c_s
    set into_x_loads [scale [expr {$b_l + $c_l + $c_s}] [mix $vcx $vxd]]

    # each 3f current through the closed differential loop
    set z_x [::secda::loop::differential $differential x [expr {3.0 * $f}]]
    set z_out [::secda::loop::differential $differential out [expr {3.0 * $f}]]
    set parts [dict create \
        error [dict get $error_terms 3] \
        stage [scale [expr {1.0 / $peak}] [::secda::loop::mul $z_out $into_out_stage]] \
        loads [scale [expr {1.0 / $peak}] [::secda::loop::mul $z_x $into_x_loads]] \
        feedback_cell [scale [expr {1.0 / $peak}] [::secda::loop::mul $z_x $into_x_cells]] \
        feedback_gate [scale [expr {1.0 / $peak}] [::secda::loop::mul $z_out $into_out_gate]]]
    set third {0.0 0.0}
    dict for {name value} $parts {
        set third [::secda::loop::add $third $value]
    }

    # THD: the third harmonic as the sum of its parts, the others of the error term alone
    set rest 0.0
    dict for {k value} $error_terms {
        if {$k != 3} {
            set rest [expr {$rest + [::secda::loop::magnitude $value] ** 2}]
        }
    }
    return [dict create parts $parts third $third thd [expr {sqrt($rest + [::secda::loop::magnitude $third] ** 2)}] \
        drawn_cm $drawn tail_drawn $tail_drawn vbt $vbt gate_cm $gate vcx $vcx vco $vco vkf $vkf vbs $vbs vxd $vxd vod $vod \
        into_x_cells $into_x_cells into_x_loads $into_x_loads into_out_gate $into_out_gate into_out_stage $into_out_stage \
        z_x $z_x z_out $z_out driver_curvature [list $a_d $b_d $c_d] load_curvature [list $b_l $c_l $c_s] cj $cj]
}
