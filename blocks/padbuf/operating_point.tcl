# Pad buffer sizing: devices and DC operating point at one corner

# passives at a corner against typical
proc cap_ratio {cap} {
    variable folder
    variable cap_cache
    if {[info exists cap_cache($cap)]} {
        return $cap_cache($cap)
    }
    set values {}
    foreach section [list cap_typ cap_$cap] {
        set deck [join [list "cap_cmim at $section" ".lib cornerCAP.lib $section" \
            "V1 a 0 dc 0 ac 1" "XC1 a 0 cap_cmim w=20e-6 l=20e-6 m=1" \
            ".control" "set num_threads=1" "ac lin 1 1e6 1e6" "echo SECDA-BEGIN" "print imag(-i(V1))" "echo SECDA-END" \
            ".endc" ".end"] \n]
        set results [::secda::ngspice::run $folder ${section} $deck\n]
        lappend values [lindex [dict values $results] 0]
    }
    set cap_cache($cap) [expr {[lindex $values 1] / [lindex $values 0]}]
    return $cap_cache($cap)
}

# Capacitance of one rppd segment to the substrate, both ends together, at a corner's section
# and the output common mode. The model spreads it along the resistor, so the sense string of
# 825 kOhm carries about half of the sense capacitors' value to the substrate.
proc rppd_substrate {res w l} {
    variable folder
    variable vref
    variable substrate_cache
    set key [format "%s %.3f %.3f" $res $w $l]
    if {[info exists substrate_cache($key)]} {
        return $substrate_cache($key)
    }
    set deck [join [list "rppd to substrate at res_$res" ".lib cornerRES.lib res_$res" \
        "V1 a 0 dc $vref ac 1" [format "XR1 a a 0 rppd w=%ge-6 l=%ge-6 m=1 b=0" $w $l] \
        ".control" "set num_threads=1" "ac lin 1 1e6 1e6" "let csub = imag(-i(V1)) / (2 * pi * 1e6)" "echo SECDA-BEGIN" "print csub" \
        "echo SECDA-END" ".endc" ".end"] \n]
    set results [::secda::ngspice::run $folder substrate_$res $deck\n]
    if {![dict exists $results csub] || ![string is double -strict [dict get $results csub]]
            || [dict get $results csub] <= 0} {
        error "rppd to substrate at res_$res: no positive csub in the run"
    }
    set substrate_cache($key) [dict get $results csub]
    return $substrate_cache($key)
}

proc tables {corner} {
    variable nmos_model
    variable pmos_model
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    return [list [::secda::table::get $nmos_model $process $temp] [::secda::table::get $pmos_model $process $temp]]
}

# widths on the finger grid, at most finger_max a finger
proc drawn {w} {
    variable finger_max
    variable finger_step
    return [lindex [::secda::mos::fingers [expr {max($finger_step, $w)}] $finger_max $finger_step 1] 1]
}

proc width_for {table gmid id l vsb vds} {
    return [drawn [::secda::mos::width_for_gmid $table $gmid $id $l $vsb $vds]]
}

proc scaled {w ratio} {
    return [drawn [expr {$w * $ratio}]]
}

# drain capacitance of a device to ground: junction and gate-drain overlap
proc drain_cap {table op w l} {
    variable junction
    set scale [expr {$w * 1e-6 / [dict get $table width]}]
    set overlap [::secda::table::value $table cgdol $l [dict get $op vsb] [dict get $op vds] [dict get $op vgs]]
    return [expr {[dict get $junction [dict get $table device]] * $w + $overlap * $scale}]
}

proc device_op {table w l vgs vds vsb} {
    set op [::secda::mos::op $table $w $l $vgs $vds $vsb]
    set scale [expr {$w * 1e-6 / [dict get $table width]}]
    foreach name {cgdol cgsol cgs} {
        dict set op $name [expr {abs([::secda::table::value $table $name $l $vsb $vds $vgs]) * $scale}]
    }
    return $op
}

# vgs at which a device carries id, for vds given or, with vds "diode", equal to vgs
proc vgs_of {table w id l vsb vds} {
    if {$vds eq "diode"} {
        return [::secda::mos::diode_vgs $table $w $id $l $vsb]
    }
    return [::secda::mos::vgs_for_current $table $w $id $l $vsb $vds]
}

# rppd of a width and a length, and the length for a resistance (segments in series)
proc rppd_length {r segments w} {
    variable spec
    set sheet [number $spec rppd sheet]
    set end [number $spec rppd end_resistance]
    set dw [number $spec rppd width_bias]
    return [expr {($r / $segments - $end / $w) * ($w + $dw) / $sheet}]
}

proc cmim_side {c} {
    variable spec
    set area [number $spec cap_cmim area]
    set perimeter [number $spec cap_cmim perimeter]
    set unit [expr {$c * 1e15}]
    return [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $area * $unit)) / (2 * $area)}]
}

# The pair at one corner with the tails mirrored from ibias: the solver's reference current is
# ibias times the tail-to-diode width ratio, so its bias equals the diode's. Figures of evaluate
# (mismatch, curve content, noise) are kept by tail current.
proc cell_figures {itail} {
    variable cell_cache
    variable cell
    variable cell_options
    variable corners
    if {[info exists cell_cache($itail)]} {
        return $cell_cache($itail)
    }
    set options [dict replace $cell_options itail $itail corners [lmap corner $corners {
        dict create name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
            temp [dict get $corner temp] res [dict get $corner res]}]]
    set cell_cache($itail) [::secda::pair::evaluate $cell $options]
    return $cell_cache($itail)
}

# the sink leg: MB8 at the PMOS diode's VSG into the diode MB9, and the sinks at the output
# common mode, the fixed part on vbs and the fast part on kf, which sits at vbs at DC
proc sink_op {design corner vsg_b5} {
    variable vref
    lassign [tables $corner] nmos pmos
    dict with design {}
    set vdd [dict get $corner vdd]
    lassign [fed_diode $pmos $w_b8 $l_bias $vsg_b5 $nmos $w_b9 $l_sink $vdd] vbs i_sd
    return [list $vbs $i_sd [device_op $nmos $w_sink $l_sink $vbs $vref 0] [device_op $nmos $w_fast $l_fast $vbs $vref 0]]
}

# an NMOS diode fed by a PMOS at a given VSG: the diode voltage and the current, by fixed point
proc fed_diode {pmos w_p l_p vsg nmos w_n l_n vdd} {
    set v 0.8
    for {set step 0} {$step < 30} {incr step} {
        set current [dict get [::secda::mos::op $pmos $w_p $l_p $vsg [expr {$vdd - $v}] 0] id]
        set next [vgs_of $nmos $w_n $current $l_n 0 diode]
        if {abs($next - $v) < 1e-6} {
            return [list $next $current]
        }
        set v $next
    }
    error "diode [dict get $nmos device] (w $w_n um) fed by [dict get $pmos device] (w $w_p um) does not settle"
}

# DC operating point of every branch at one corner, for one design
proc operating_point {design corner} {
    variable cell
    variable ibias
    variable vcm
    variable vref
    variable amp_sizes
    variable spec
    lassign [tables $corner] nmos pmos
    dict with design {}
    set vdd [dict get $corner vdd]
    set point [dict create]

    # ibias diodes: MB1 (the tails' diode), MB2 above it, whose gate is the cascode bias
    set vbt [vgs_of $nmos $w_b1 $ibias $l_tail 0 diode]
    set vgs_b2 [vgs_of $nmos $w_b2 $ibias $l_cascode $vbt diode]
    set vcn [expr {$vbt + $vgs_b2}]
    dict set point MB1 [device_op $nmos $w_b1 $l_tail $vbt $vbt 0]
    dict set point MB2 [device_op $nmos $w_b2 $l_cascode $vgs_b2 $vgs_b2 $vbt]

    # cascoded leg MB3, MB4 into the PMOS diode MB5
    set nl $vbt
    for {set step 0} {$step < 30} {incr step} {
        set i_leg [dict get [::secda::mos::op $nmos $w_b3 $l_tail $vbt $nl 0] id]
        set next [expr {$vcn - [vgs_of $nmos $w_b4 $i_leg $l_cascode $nl [expr {$vdd / 2 - $nl}]]}]
        if {abs($next - $nl) < 1e-6} {
            break
        }
        set nl $next
    }
    set vsg_b5 [vgs_of $pmos $w_b5 $i_leg $l_bias 0 diode]
    set vbp [expr {$vdd - $vsg_b5}]
    dict set point MB3 [device_op $nmos $w_b3 $l_tail $vbt $nl 0]
    dict set point MB4 [device_op $nmos $w_b4 $l_cascode [expr {$vcn - $nl}] [expr {$vbp - $nl}] $nl]
    dict set point MB5 [device_op $pmos $w_b5 $l_bias $vsg_b5 $vsg_b5 0]

    # sinks from the diode MB9 fed by MB8, at the output common mode
    lassign [sink_op $design $corner $vsg_b5] vbs i_sd sink fast
    dict set point MB8 [device_op $pmos $w_b8 $l_bias $vsg_b5 [expr {$vdd - $vbs}] 0]
    dict set point MB9 [device_op $nmos $w_b9 $l_sink $vbs $vbs 0]
    set i_out [expr {[dict get $sink id] + [dict get $fast id]}]

    # drivers carry the sink current at the output common mode
    set vsg_d [vgs_of $pmos $w_driver $i_out $l_driver 0 [expr {$vdd - $vref}]]
    set xp [expr {$vdd - $vsg_d}]
    set driver [device_op $pmos $w_driver $l_driver $vsg_d [expr {$vdd - $vref}] 0]

    # cells with their drains at xp
    set condition [dict create corner [dict get $corner process] temp [dict get $corner temp] vdd $vdd \
        vcm $vcm drain $xp itail [expr {$ibias * [dict get $cell tail_w] / $w_b1}]]
    set vb [::secda::pair::bias $cell $condition]
    set center [::secda::pair::solve $cell $condition $vb 0.0]
    set tail [dict get $center t id]

    # fixed loads at vbp; the steered loads carry the rest of two tails
    set fixed [device_op $pmos $w_load $l_load $vsg_d $vsg_d 0]
    set i_steer [expr {2.0 * $tail - [dict get $fixed id]}]
    if {$i_steer <= 0} {
        return [dict create failure [format "fixed loads out-source two tails by %.3g uA at %s" \
            [expr {-1e6 * $i_steer}] [dict get $corner name]]]
    }
    set vsg_s [vgs_of $pmos $w_steer $i_steer $l_steer 0 $vsg_d]
    set cmo [expr {$vdd - $vsg_s}]
    set steered [device_op $pmos $w_steer $l_steer $vsg_s $vsg_d 0]

    # error amplifier's bias from MB6 into MB7, a copy of its own tail
    set amp [dict get $amp_sizes devices]
    set w_a5 [dict get $amp M5 w]
    set l_a5 [dict get $amp M5 l]
    lassign [fed_diode $pmos $w_b6 $l_bias $vsg_b5 $nmos $w_a5 $l_a5 $vdd] vbc i_cm
    dict set point MB6 [device_op $pmos $w_b6 $l_bias $vsg_b5 [expr {$vdd - $vbc}] 0]
    dict set point MB7 [device_op $nmos $w_a5 $l_a5 $vbc $vbc 0]

    # error amplifier at vcm = vref, its output at cmo
    set w_a1 [dict get $amp M1 w]
    set l_a1 [dict get $amp M1 l]
    set w_a3 [dict get $amp M3 w]
    set l_a3 [dict get $amp M3 l]
    set node 0.7
    for {set step 0} {$step < 40} {incr step} {
        set i_a [dict get [::secda::mos::op $nmos $w_a5 $l_a5 $vbc $node 0] id]
        set vgs_a [vgs_of $nmos $w_a1 [expr {$i_a / 2}] $l_a1 $node [expr {max(0.05, $cmo - $node)}]]
        set next [expr {$vref - $vgs_a}]
        if {abs($next - $node) < 1e-6} {
            break
        }
        set node $next
    }
    set vsg_a3 [vgs_of $pmos $w_a3 [expr {$i_a / 2}] $l_a3 0 diode]
    set nd [expr {$vdd - $vsg_a3}]
    set a2 [device_op $nmos $w_a1 $l_a1 $vgs_a [expr {$cmo - $node}] $node]
    set a4 [device_op $pmos $w_a3 $l_a3 $vsg_a3 [expr {$vdd - $cmo}] 0]
    set a3 [device_op $pmos $w_a3 $l_a3 $vsg_a3 $vsg_a3 0]
    set a1 [device_op $nmos $w_a1 $l_a1 $vgs_a [expr {$nd - $node}] $node]

    # start-up guard: sensor MG3 at vcm = vref, pull-up MG4 from vbp, switches MG1, MG2 off
    set gs [guard_node $design $corner $vsg_b5 $vref]
    dict set point MG3 [device_op $nmos $w_sensor $l_sensor $vref $gs 0]
    dict set point MG4 [device_op $pmos $w_pull $l_bias $vsg_b5 [expr {$vdd - $gs}] 0]
    set switch [device_op $nmos $w_switch $l_switch $gs $xp 0]
    # the switch that holds kf at vbs while the guard is on; it has no VDS and is off, so the
    # table's least VDS stands in
    dict set point MG5 [device_op $nmos $w_switch $l_switch [expr {max(0.0, $gs - $vbs)}] 0.05 $vbs]

    set half [device_op $pmos [expr {$w_load / 2.0}] $l_load $vsg_d $vsg_d 0]
    foreach name {ML1 ML2 ML3 ML4} {
        dict set point $name $half
    }
    foreach name {MS1 MS2} {
        dict set point $name $steered
    }
    foreach name {MD1 MD2} {
        dict set point $name $driver
    }
    foreach name {MK1 MK2} {
        dict set point $name $sink
    }
    foreach name {MF1 MF2} {
        dict set point $name $fast
    }
    foreach name {MG1 MG2} {
        dict set point $name $switch
    }
    return [dict create devices $point center $center vb $vb nodes [dict create vbt $vbt vcn $vcn nl $nl vbp $vbp \
        vbs $vbs kf $vbs vbc $vbc xp $xp cmo $cmo nd $nd amp_tail $node gs $gs tail [dict get $center vs]] \
        currents [dict create ibias $ibias leg $i_leg sink_leg $i_sd out $i_out tail $tail steered $i_steer \
        fixed [dict get $fixed id] amp $i_cm amp_tail $i_a pull_up [dict get $point MG4 id] \
        switch [dict get $switch id]] \
        amp [dict create M1 $a1 M2 $a2 M3 $a3 M4 $a4]]
}

# guard gate: the sensor MG3 at a vcm against the pull-up MG4 at its gate drive, by bisection
proc guard_node {design corner vsg vcm_value} {
    lassign [tables $corner] nmos pmos
    dict with design {}
    set vdd [dict get $corner vdd]
    set low [expr {max(0.05, $vdd - 3.3)}]
    set high [expr {min(3.3, $vdd - 0.05)}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set down [dict get [::secda::mos::op $nmos $w_sensor $l_sensor $vcm_value $middle 0] id]
        set up [dict get [::secda::mos::op $pmos $w_pull $l_bias $vsg [expr {$vdd - $middle}] 0] id]
        if {$down > $up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}
