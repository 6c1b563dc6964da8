# Design procedure of the pad buffer
#
# The input cell XIN and the feedback cell XFB (gm_cell) sink their currents at xp and xn, where
# loads ML1 to ML4 (halves gated by xp and by xn, so they set the common mode of both nodes and
# leave the difference alone) and steered loads MS1, MS2 (gates on cmfb_amp's output) supply them.
# The drivers MD1, MD2 with sinks MK1, MK2 make the outputs; RZ and CC split the poles, CF feeds
# the input forward to the opposite first-stage node. The sense string RS with CS gives vcm.

namespace import ::secda::record::record ::secda::record::formula ::secda::spec::item ::secda::spec::number \
    ::secda::spec::judge

# inputs
set cell_sizes [::secda::read_sizes [item $spec cell]]
set amp_sizes [::secda::read_sizes [item $spec error_amplifier]]
set ibias [number $spec ibias]
set vcm [number $spec input_cm]
set vref [number $spec vref]
set amplitude [number $spec amplitude]
set frequency [number $spec frequency]
set cload [number $spec load_cap]
set rsource [number $spec source_resistance]
set swing_low [number $spec output_swing low]
set swing_high [number $spec output_swing high]
set swing_supply [number $spec output_swing supply]
set headroom [number $spec headroom]
set finger_max [number $spec finger_max]
set finger_step [number $spec finger_step]
set folder [file join build secda padbuf runs]

set nmos_model [item $spec sink model]
set pmos_model [item $spec driver model]
foreach part {load steered} {
    if {[item $spec $part model] ne $pmos_model} {
        error "[dict get $spec _file]: the $part must be $pmos_model, as the drivers are"
    }
}
foreach model [list $nmos_model $pmos_model] {
    dict set junction $model [number $spec junction $model]
}

set corners {}
foreach corner [dict get [::secda::spec::limits [item $spec limits]] corner] {
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    lappend corners $corner
}
set corner_names [lmap corner $corners {dict get $corner name}]

# the cell as the pair solver takes it
set cell_devices [dict get $cell_sizes devices]
set wide [dict get $cell_devices M1 w]
set narrow [dict get $cell_devices M2 w]
set cell [dict create model [dict get $cell_devices M1 model] l [dict get $cell_devices M1 l] \
    ratio [expr {int(round($wide / $narrow))}] narrow $narrow \
    tail_model [dict get $cell_devices M5 model] tail_w [dict get $cell_devices M5 w] tail_l [dict get $cell_devices M5 l]]
set gm_spec [::secda::spec::read [file join blocks [item $spec cell] [item $spec cell].spec]]
dict set cell mismatch [dict get $gm_spec mismatch]
set cell_options [dict create vcm $vcm vdd 3.3 drop [dict get $gm_spec drain_drop] amplitude [dict get $gm_spec amplitude] \
    headroom [dict get $gm_spec headroom] draws [dict get $gm_spec draws] seed [dict get $gm_spec seed] bias fixed \
    cc 1e-12 frequency $frequency residual 1.0 folder $folder]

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
# common mode
proc sink_op {design corner vsg_b5} {
    variable vref
    lassign [tables $corner] nmos pmos
    dict with design {}
    set vdd [dict get $corner vdd]
    lassign [fed_diode $pmos $w_b8 $l_bias $vsg_b5 $nmos $w_b9 $l_sink $vdd] vbs i_sd
    return [list $vbs $i_sd [device_op $nmos $w_sink $l_sink $vbs $vref 0]]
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
    lassign [sink_op $design $corner $vsg_b5] vbs i_sd sink
    dict set point MB8 [device_op $pmos $w_b8 $l_bias $vsg_b5 [expr {$vdd - $vbs}] 0]
    dict set point MB9 [device_op $nmos $w_b9 $l_sink $vbs $vbs 0]
    set i_out [dict get $sink id]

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
    foreach name {MG1 MG2} {
        dict set point $name $switch
    }
    return [dict create devices $point center $center vb $vb nodes [dict create vbt $vbt vcn $vcn nl $nl vbp $vbp \
        vbs $vbs vbc $vbc xp $xp cmo $cmo nd $nd amp_tail $node gs $gs tail [dict get $center vs]] \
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

# The cells over frequency at one corner, by an ngspice AC run of the sized gm_cell with its
# drains held at xp. The loop models take the transadmittance and the input admittance from it,
# because the cells' long pair devices lag well inside the loop's crossover and the tables hold
# no transcapacitances.
proc cell_response {corner op gm0} {
    variable cell_sizes
    variable vcm
    variable folder
    variable response_cache
    set name [dict get $corner name]
    set vb [dict get $op vb]
    set xp [dict get $op nodes xp]
    set key [format "%s %.4f %.3f" $name $vb $xp]
    if {[info exists response_cache($key)]} {
        return $response_cache($key)
    }
    set lines [list "gm_cell over frequency at $name" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]" \
        "Vb vbn 0 $vb" "Vp inp 0 dc $vcm ac 0.5" "Vn inn 0 dc $vcm ac 0.5 180" "Vop outp 0 $xp" "Von outn 0 $xp"]
    set nodes {M1 {outp inp sa} M2 {outn inn sa} M3 {outn inn sb} M4 {outp inp sb} M5 {sa vbn 0} M6 {sb vbn 0}}
    dict for {device terminals} $nodes {
        set size [dict get $cell_sizes devices $device]
        lappend lines [format "X%s %s 0 %s w=%gu l=%gu ng=%d m=1" $device $terminals [dict get $size model] \
            [dict get $size w] [dict get $size l] [dict get $size ng]]
    }
    lappend lines ".control" "set num_threads=1" "ac dec 20 1e3 1e10" \
        "let y = i(Von) - i(Vop)" "let yin = -2 * i(Vp)" "let n = length(frequency)" "let k = 0" "echo SECDA-BEGIN" \
        "while k < n" "let fk = real(frequency\[k\])" "let a = real(y\[k\])" "let b = imag(y\[k\])" \
        "let c = real(yin\[k\])" "let d = imag(yin\[k\])" \
        "echo f_\$&k = \$&fk" "echo yr_\$&k = \$&a" "echo yi_\$&k = \$&b" "echo gr_\$&k = \$&c" "echo gi_\$&k = \$&d" \
        "let k = k + 1" "end" "echo SECDA-END" ".endc" ".end"
    set results [::secda::ngspice::run $folder cell_$name [join $lines \n]\n]
    set response_cache($key) [::secda::loop::cell_table $results "cell response at $name" 1e10 $gm0]
    return $response_cache($key)
}

# small-signal stage of both loops at one corner
proc stage {design corner op} {
    variable cell
    variable cload
    variable rsource
    lassign [tables $corner] nmos pmos
    dict with design {}
    variable folder
    variable amp_sizes
    set rscale [::secda::pair::rppd_ratio [dict get $corner res] [dict get $corner temp] $folder]
    set cscale [cap_ratio [dict get $corner cap]]
    set devices [dict get $op devices]
    set center [dict get $op center]
    set celltable [::secda::table::get [dict get $cell model] [dict get $corner process] [dict get $corner temp]]
    set l [dict get $cell l]

    # cells: drain capacitance at each first-stage node and the input capacitance of one lead
    set c_cells 0.0
    set g_cells 0.0
    set c_in 0.0
    lassign [::secda::pair::widths $cell] ww wn
    set w [dict get $center w]
    set n [dict get $center n]
    set t [dict get $center t]
    set dvs [expr {0.5 * ([dict get $w a] * [dict get $w gm] - [dict get $n a] * [dict get $n gm]) /
        ([dict get $w a] * [dict get $w gs] + [dict get $n a] * [dict get $n gs] + [dict get $t gds])}]
    foreach {key width sense} [list w $ww -1 n $wn 1] {
        set device [dict get $center $key]
        set here [device_op $celltable $width $l [dict get $device vgs] [dict get $device vds] [dict get $device vsb]]
        set c_cells [expr {$c_cells + 2.0 * [drain_cap $celltable $here $width $l]}]
        set g_cells [expr {$g_cells + 2.0 * [dict get $device gds]}]
        set c_in [expr {$c_in + ([dict get $here cgs] + [dict get $here cgsol]) * (1.0 + $sense * 2.0 * $dvs)
            + [dict get $here cgdol]}]
    }

    # the feedback cell's tails follow the output common mode through their common source
    set dvs_cm [expr {([dict get $w a] * [dict get $w gm] + [dict get $n a] * [dict get $n gm]) /
        ([dict get $w a] * [dict get $w gs] + [dict get $n a] * [dict get $n gs] + [dict get $t gds])}]
    set gfb [expr {[dict get $t gds] * $dvs_cm}]

    set load [device_op $pmos $w_load $l_load [dict get $op devices ML1 vgs] [dict get $op devices ML1 vds] 0]
    set steer [dict get $devices MS1]
    set driver [dict get $devices MD1]
    set sink [dict get $devices MK1]
    set switch [dict get $devices MG1]
    set c1 [expr {$c_cells + [drain_cap $pmos $load $w_load $l_load] + [drain_cap $pmos $steer $w_steer $l_steer]
        + [drain_cap $nmos $switch $w_switch $l_switch]
        + [dict get $driver cgg] - [dict get $driver cgdol] + [dict get $load cgg]}]
    set g1 [expr {$g_cells + [dict get $load gds] + [dict get $steer gds] + [dict get $switch gds]}]
    set cgd [dict get $driver cgdol]
    variable junction
    set c2_common [expr {$cload + [dict get $junction [dict get $pmos device]] * $w_driver + [drain_cap $nmos $sink $w_sink $l_sink]
        + $c_in}]
    set g2_common [expr {[dict get $driver gds] + [dict get $sink gds]}]

    # error amplifier
    set amp [dict get $op amp]
    set amp_devices [dict get $amp_sizes devices]
    set c_nd [expr {[dict get $amp M3 cgg] + [dict get $amp M4 cgg]
        + [drain_cap $pmos [dict get $amp M3] [dict get $amp_devices M3 w] [dict get $amp_devices M3 l]]
        + [drain_cap $nmos [dict get $amp M1] [dict get $amp_devices M1 w] [dict get $amp_devices M1 l]]}]
    set c_a [expr {[drain_cap $pmos [dict get $amp M4] [dict get $amp_devices M4 w] [dict get $amp_devices M4 l]]
        + [drain_cap $nmos [dict get $amp M2] [dict get $amp_devices M2 w] [dict get $amp_devices M2 l]]
        + 2.0 * [dict get $steer cgg]}]
    set amp_figures [dict get $amp_sizes figures]

    set common [dict create gm0 0 g1 $g1 C1 [expr {$c1 * 1.0}] cff [expr {$cff * $cscale}] cc [expr {$cc * $cscale}] \
        rz [expr {$rz * $rscale}] cgd $cgd gm2 [dict get $driver gm] rs 0 cin $c_in]
    # the differential loop takes the feedback cell's gates from the measured input admittance
    set gm0 [expr {2.0 * [::secda::pair::response $center dvg_w 0.5 dvg_n -0.5]}]
    set response [cell_response $corner $op $gm0]
    set differential [dict merge $common [dict create gm0 $gm0 cell $response \
        g2 [expr {$g2_common + 1.0 / ($r_sense * $rscale)}] C2 [expr {$c2_common - $c_in + $c_sense * $cscale}]]]
    set cm [dict merge $common [dict create g1 [expr {$g1 + [dict get $load gm]}] C1 [expr {$c1 + $cff * $cscale}] \
        g2 $g2_common C2 $c2_common \
        rsense [expr {$r_sense * $rscale}] csense [expr {$c_sense * $cscale}] \
        cs [expr {[dict get $amp M2 cgg] + [dict get $devices MG3 cgg]}] \
        gma [dict get $amp M2 gm] pm [expr {[dict get $amp M3 gm] / (2 * acos(-1) * $c_nd)}] \
        ga [expr {[dict get $amp M2 gds] + [dict get $amp M4 gds]}] ca $c_a \
        rlag [expr {[dict get $amp_figures R_lag] * $rscale}] clag [expr {[dict get $amp_figures C_lag] * $cscale}] \
        gms [dict get $steer gm] gfb $gfb]]
    return [dict create differential $differential common $cm rscale $rscale cscale $cscale c_in $c_in]
}

# widths of one design at tt, 27 C, 3.3 V from its search parameters
proc design {itail i_out l_driver ff_ratio} {
    variable spec
    variable cell
    variable ibias
    variable vcm
    variable vref
    variable amp_sizes
    variable finger_max
    set typical [dict create name tt process tt vdd 3.3 temp 27 res typ cap typ]
    lassign [tables $typical] nmos pmos
    set vdd 3.3

    # the tails' diode in whole tail fingers, so it joins their array
    set l_tail [dict get $cell tail_l]
    set tail_finger [expr {[dict get $cell tail_w] / ceil([dict get $cell tail_w] / $finger_max)}]
    set fingers_b1 [expr {max(1, round([dict get $cell tail_w] * $ibias / $itail / $tail_finger))}]
    set w_b1 [format %.6g [expr {$fingers_b1 * $tail_finger}]]
    set l_cascode [number $spec bias cascode_length]
    set w_b2 [width_for $nmos [number $spec bias cascode_gmid] $ibias $l_cascode 0.6 0.9]
    set leg [number $spec bias leg]
    set sink_leg [number $spec bias sink_leg]
    set w_b3 [scaled $w_b1 [expr {$leg / $ibias}]]
    set w_b4 [scaled $w_b2 [expr {$leg / $ibias}]]

    # tail current at tt with the diode as drawn, for the load split
    set condition [dict create corner tt temp 27 vdd $vdd vcm $vcm drain [expr {$vdd - 0.9}] \
        itail [expr {$ibias * [dict get $cell tail_w] / $w_b1}]]
    set center [::secda::pair::solve $cell $condition [::secda::pair::bias $cell $condition] 0.0]
    set tail [dict get $center t id]

    set l_load [number $spec load length]
    set l_steer [number $spec steered length]
    set i_steer [number $spec steered current]
    set i_fixed [expr {2.0 * $tail - $i_steer}]
    set w_load [expr {2 * [width_for $pmos [number $spec load gmid] [expr {$i_fixed / 2}] $l_load 0 0.9]}]
    set l_bias [number $spec bias pmos_length]
    set w_b5 [width_for $pmos [number $spec bias pmos_gmid] $leg $l_bias 0 0.9]
    set w_b6 [scaled $w_b5 [expr {$ibias / $leg}]]


    # steered loads sit at the amplifier's own mirror voltage at tt
    set amp [dict get $amp_sizes devices]
    set amp_id [dict get $amp_sizes predicted M3 id]
    set vsg_a3 [vgs_of $pmos [dict get $amp M3 w] $amp_id [dict get $amp M3 l] 0 diode]
    set density [::secda::table::value $pmos id_w $l_steer 0 0.9 $vsg_a3]
    set w_steer [drawn [expr {$i_steer / $density * 1e6}]]

    set l_sink [number $spec sink length]
    set w_sink [width_for $nmos [number $spec sink gmid] $i_out $l_sink 0 $vref]

    # the sinks' diode is whole sink fingers, so the two share their finger width
    lassign [::secda::mos::fingers $w_sink $finger_max [number $spec finger_step] 1] sink_fingers
    set diode_fingers [expr {max(1, round($sink_fingers * $sink_leg / $i_out))}]
    set w_b9 [format %.6g [expr {$w_sink * $diode_fingers / $sink_fingers}]]
    set sink_leg [expr {$i_out * $diode_fingers / $sink_fingers}]
    set w_b8 [scaled $w_b5 [expr {$sink_leg / $leg}]]
    # the drivers carry I_out at the loads' VSG, which sets the first-stage common mode
    set vsg_load [::secda::table::vgs_for_gmid $pmos [number $spec load gmid] $l_load 0 0.9]
    set driver_density [::secda::table::value $pmos id_w $l_driver 0 [expr {$vdd - $vref}] $vsg_load]
    set vsg_b5 [vgs_of $pmos $w_b5 $leg $l_bias 0 diode]
    lassign [sink_op [dict create w_b8 $w_b8 l_bias $l_bias w_b9 $w_b9 l_sink $l_sink w_sink $w_sink] $typical $vsg_b5] - - sink
    set w_driver [drawn [expr {[dict get $sink id] / $driver_density * 1e6}]]

    # guard: the sensor carries the pull-up current halfway between its on and off levels
    set pull_up [number $spec guard pull_up]
    set w_pull [scaled $w_b5 [expr {$pull_up / $leg}]]
    set l_sensor [number $spec guard sensor_length]
    set trip [expr {([number $spec guard on_below] + [number $spec guard off_above]) / 2.0}]
    set w_sensor [drawn [expr {$pull_up / [::secda::table::value $nmos id_w $l_sensor 0 1.0 $trip] * 1e6}]]

    return [dict create itail $itail i_out $i_out l_driver $l_driver ff_ratio $ff_ratio ibias $ibias \
        l_tail $l_tail w_b1 $w_b1 fingers_b1 $fingers_b1 l_cascode $l_cascode w_b2 $w_b2 w_b3 $w_b3 w_b4 $w_b4 \
        l_load $l_load l_bias $l_bias w_load $w_load w_b5 $w_b5 w_b6 $w_b6 w_b8 $w_b8 w_b9 $w_b9 l_sink $l_sink w_sink $w_sink \
        w_driver $w_driver vsg_load $vsg_load l_steer $l_steer w_steer $w_steer i_fixed $i_fixed vsg_a3 $vsg_a3 \
        w_pull $w_pull l_sensor $l_sensor w_sensor $w_sensor trip $trip \
        w_switch [number $spec guard switch_width] l_switch [number $spec guard switch_length] \
        cc 0 rz 0 cff 0 r_sense 1e6 c_sense [number $spec sense cap]]
}

# Rz puts the zero on the output pole at a corner, with Cff counted in C1 (FF1)
proc zero_resistor {differential cc} {
    dict with differential {}
    set c1_total [expr {$C1 + $cff}]
    set pole [expr {$gm2 * $cc / ($c1_total * $C2 + $cc * ($c1_total + $C2))}]
    return [expr {1.0 / $gm2 + 1.0 / ($pole * $cc)}]
}

set margin_freqs [::secda::loop::frequencies 1e5 3e9 40]
set response_freqs [::secda::loop::frequencies 1e4 3e9 40]

proc loop_figures {stage} {
    variable margin_freqs
    variable response_freqs
    variable frequency
    variable rsource
    set differential [dict get $stage differential]
    set loop [::secda::loop::margin $margin_freqs \
        [::secda::loop::sweep [list ::secda::loop::differential $differential loop] $margin_freqs]]
    set closed [::secda::loop::response $response_freqs \
        [lmap f $response_freqs {::secda::loop::differential $differential closed $f}] $frequency]
    set source [dict replace $differential rs $rsource]
    set closed_rs [::secda::loop::response $response_freqs \
        [lmap f $response_freqs {::secda::loop::differential $source closed $f}] $frequency]
    set error [::secda::loop::magnitude [::secda::loop::differential $differential error $frequency]]
    set common [::secda::loop::margin $margin_freqs \
        [::secda::loop::sweep [list ::secda::loop::common [dict get $stage common]] $margin_freqs]]
    set input_pole [expr {1.0 / (2 * acos(-1) * $rsource * ([dict get $differential cff] + [dict get $stage c_in]))}]
    set inner [lindex [::secda::loop::common [dict get $stage common] 1.0 1] 0]
    return [dict create pm [dict get $loop pm_deg] ugf [dict get $loop ugf] gain [dict get $closed gain_db] \
        bw [dict get $closed bw] peak [dict get $closed peak_db] gain_rs [dict get $closed_rs gain_db] \
        bw_rs [dict get $closed_rs bw] peak_rs [dict get $closed_rs peak_db] error $error \
        cm_pm [dict get $common pm_deg] cm_ugf [dict get $common ugf] input_pole $input_pole inner $inner]
}

# stages at every corner for a design whose passives are set
proc stages {design points} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set result $name [stage $design $corner [dict get $points $name]]
    }
    return $result
}

# Cc and Rz: the least Cc whose phase margin holds the target at every corner, by bisection.
# For each Cc, Rz is the factor of the resistor that puts the zero on the ff_cold output pole
# which gives the largest least margin. The factors stop at 1, because a larger Rz raises the
# crossover into the lag of the cells' transadmittance.
# Cff follows Cc.
proc compensate {design points} {
    variable spec
    variable corners
    set target [dict get $spec targets phase_margin min]
    set low [number $spec compensation cc_min]
    set high [number $spec compensation cc_max]
    set step [number $spec compensation cc_step]
    set worst_corner [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] ff_cold]
    set at [lindex $worst_corner 0]
    set tried [dict create]
    foreach cc [list $high $low] {
        dict set tried $cc [try_compensation $design $points $cc $at]
    }
    if {[dict get $tried $high least] < $target} {
        return [dict get $tried $high]
    }
    while {$high - $low > $step} {
        set middle [expr {$step * round(($low + $high) / 2.0 / $step)}]
        if {$middle <= $low || $middle >= $high} {
            break
        }
        set result [try_compensation $design $points $middle $at]
        dict set tried $middle $result
        if {[dict get $result least] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {[dict get $tried $low least] >= $target} {
        return [dict get $tried $low]
    }
    return [dict get $tried $high]
}

proc try_compensation {design points cc at} {
    variable spec
    variable margin_freqs
    dict set design cc $cc
    dict set design cff [expr {[dict get $design ff_ratio] * $cc}]
    dict set design rz 1000.0
    set stage [stage $design $at [dict get $points [dict get $at name]]]
    set differential [dict get $stage differential]

    # the corner's Rz on its own output pole, drawn at the typical value
    set on_pole [expr {[zero_resistor $differential [dict get $differential cc]] / [dict get $stage rscale]}]
    set best ""
    foreach factor [item $spec compensation rz_factors] {
        dict set design rz [expr {$factor * $on_pole}]
        dict set design rz_factor $factor
        set stages [stages $design $points]
        set least Inf
        dict for {name stage} $stages {
            set pm [dict get [::secda::loop::margin $margin_freqs \
                [::secda::loop::sweep [list ::secda::loop::differential [dict get $stage differential] loop] $margin_freqs]] pm_deg]
            set least [expr {min($least, $pm)}]
        }
        if {$best eq "" || $least > [dict get $best least]} {
            set best [dict create design $design stages $stages least $least]
        }
    }
    return $best
}

# every figure of a compensated design at every corner
proc figures {design points stages} {
    variable corners
    variable cell
    variable amp_sizes
    variable spec
    variable vref
    set cells [cell_figures [dict get $design itail]]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set point [dict get $points $name]
        set stage [dict get $stages $name]
        set loop [loop_figures $stage]
        set values [dict get $cells $name]

        # distortion of the cells' error current, and the static part of mismatch apart
        set thd_dynamic [expr {[dict get $values content] * [dict get $loop error]}]

        # noise: the two cells and the four loads, input-referred through gm0
        set gm0 [dict get $stage differential gm0]
        set sum [expr {(1e-6 * [dict get $values noise_uv]) ** 2}]
        # two load halves and one steered load on each node
        foreach {device count width length} [list ML1 2 [expr {[dict get $design w_load] / 2.0}] [dict get $design l_load] \
                MS1 1 [dict get $design w_steer] [dict get $design l_steer]] {
            set drain [::secda::noise::drain [item $spec load model] [dict get $corner process] [dict get $corner temp] \
                $length [expr {$count * [dict get $point devices $device id]}] [expr {$count * $width}]]
            set sum [expr {$sum + 2.0 * [dict get $drain integrated] / $gm0 ** 2}]
        }

        # supply current, with the bias reference
        set currents [dict get $point currents]
        set idd [expr {[dict get $currents ibias] + [dict get $currents leg] + [dict get $currents sink_leg]
            + [dict get $currents amp] + [dict get $currents amp_tail] + [dict get $currents pull_up]
            + 4.0 * [dict get $currents tail] + 2.0 * [dict get $currents out]}]

        # common-mode error: the amplifier's offset and the finite gain at its output level
        set amp [dict get $point amp]
        set gain [expr {[dict get $amp M2 gm] / ([dict get $amp M2 gds] + [dict get $amp M4 gds])}]
        set systematic [expr {1e3 * ([dict get $point nodes cmo] - [dict get $point nodes nd]) / $gain}]
        set random [dict get $amp_sizes figures offset_3sigma_mv]

        # start-up: the lag capacitor slews from the rail, the outputs slew, then the PI doublet settles
        set common [dict get $stage common]
        set slew_lag [expr {[dict get $common clag] * ([dict get $corner vdd] - [dict get $point nodes cmo]) / [dict get $currents amp_tail]}]
        set slew_out [expr {([dict get $stage differential C2] + [dict get $common cc]) * $vref / [dict get $currents out]}]
        set doublet [expr {1.0 / (2 * acos(-1) * [dict get $amp_sizes figures f_pole])}]
        set settle [expr {1e6 * ($slew_lag + $slew_out + log($vref / 0.02) / (2 * acos(-1) * 1e6))}]

        dict set result $name [dict merge $loop [dict create thd_dynamic $thd_dynamic \
            thd_static [dict get $values thd_static_3sigma] gain_sigma3 [dict get $values gain_3sigma_db] \
            noise_uv [expr {1e6 * sqrt($sum)}] cells_noise_uv [dict get $values noise_uv] idd_ma [expr {1e3 * $idd}] \
            cm_systematic_mv $systematic cm_random_mv $random settle_us $settle tail_headroom [dict get $values headroom] \
            gm0 $gm0 content [dict get $values content]]]
    }
    return $result
}

# Sigma of the steered current that the common-mode loop must find, relative to the fixed load
# current, from Pelgrom terms of the mirrors between ibias and the output balance. Devices shared
# by both sides count whole; those of one side count half, because the loop sets the common mode.
proc steer_sigma {design point} {
    variable spec
    variable nmos_model
    variable pmos_model
    dict with design {}
    set shared [list MB9 $nmos_model $w_b9 $l_sink MB8 $pmos_model $w_b8 $l_bias MB5 $pmos_model $w_b5 $l_bias \
        MB3 $nmos_model $w_b3 $l_tail MB1 $nmos_model $w_b1 $l_tail]
    set sided [list MK1 $nmos_model $w_sink $l_sink MD1 $pmos_model $w_driver $l_driver \
        ML1 $pmos_model $w_load $l_load]
    set sum 0.0
    foreach {list weight} [list $shared 1.0 $sided 0.5] {
        foreach {name model w l} $list {
            set op [dict get $point devices $name]
            set gmid [expr {[dict get $op gm] / [dict get $op id]}]
            set area [expr {$w * $l}]
            set sum [expr {$sum + $weight * (($gmid * [number $spec mismatch $model vt]) ** 2
                + [number $spec mismatch $model beta] ** 2) / $area}]
        }
    }
    return [expr {sqrt($sum)}]
}

# own bounds: headroom of the output stage at the swing extremes, loads, the amplifier's output
# range, the start-up guard at its on and off levels, the input pole
proc bounds {design points figures} {
    variable corners
    variable spec
    variable headroom
    variable swing_low
    variable swing_high
    variable swing_supply
    set spans [dict create driver {} sink {} load {} steer {} amp_low {} amp_high {} guard_on {} guard_off {} input_pole {} tail {} inner {} \
        steer_range {}]
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [tables $corner] nmos pmos
        set point [dict get $points $name]
        set vdd [dict get $corner vdd]
        set i_out [dict get $point currents out]
        if {$vdd == $swing_supply} {
            set vsd [expr {$vdd - $swing_high}]
            set vsg [vgs_of $pmos [dict get $design w_driver] $i_out [dict get $design l_driver] 0 $vsd]
            dict lappend spans driver [expr {$vsd - [::secda::table::value $pmos vdsat [dict get $design l_driver] 0 $vsd $vsg]}]
            set sink [dict get $point devices MK1]
            dict lappend spans sink [expr {$swing_low - [dict get $sink vdsat]}]
        }
        foreach {key device} {load ML1 steer MS1} {
            set op [dict get $point devices $device]
            dict lappend spans $key [expr {[dict get $op vds] - [dict get $op vdsat]}]
        }
        set amp [dict get $point amp]
        set cmo [dict get $point nodes cmo]
        dict lappend spans amp_low [expr {$cmo - [dict get $point nodes amp_tail] - [dict get $amp M2 vdsat]}]
        dict lappend spans amp_high [expr {$vdd - $cmo - [dict get $amp M4 vdsat]}]

        # guard on at the low level out-sinks a fixed load with x near vdd; off at the high level
        set vsg_pull [dict get $point devices MB5 vgs]
        set gs_on [guard_node $design $corner $vsg_pull [number $spec guard on_below]]
        set on [dict get [::secda::mos::op $nmos [dict get $design w_switch] [dict get $design l_switch] $gs_on \
            [expr {$vdd - 0.3}] 0] id]
        dict lappend spans guard_on [expr {$on / [dict get $point currents fixed]}]
        set gs_off [guard_node $design $corner $vsg_pull [number $spec guard off_above]]
        set off [dict get [::secda::mos::op $nmos [dict get $design w_switch] [dict get $design l_switch] $gs_off \
            [dict get $point nodes xp] 0] id]
        dict lappend spans guard_off [expr {1e9 * $off}]
        dict lappend spans steer_range [expr {[dict get $point currents steered] / (3.0 * [steer_sigma $design $point] * [dict get $point currents fixed])}]
        dict lappend spans input_pole [expr {[dict get $figures $name input_pole] / [dict get $figures $name bw]}]
        dict lappend spans tail [dict get $figures $name tail_headroom]
        dict lappend spans inner [dict get $figures $name inner]
    }
    set leak [expr {1e9 * [number $spec guard leak]}]
    return [dict create \
        driver_headroom [::secda::search::bound driver_headroom [dict get $spans driver] min $headroom V] \
        sink_headroom [::secda::search::bound sink_headroom [dict get $spans sink] min $headroom V] \
        load_headroom [::secda::search::bound load_headroom [dict get $spans load] min $headroom V] \
        steer_headroom [::secda::search::bound steer_headroom [dict get $spans steer] min $headroom V] \
        amp_output_low [::secda::search::bound amp_output_low [dict get $spans amp_low] min $headroom V] \
        amp_output_high [::secda::search::bound amp_output_high [dict get $spans amp_high] min $headroom V] \
        guard_on [::secda::search::bound guard_on [dict get $spans guard_on] min 2.0 ""] \
        guard_off [::secda::search::bound guard_off [dict get $spans guard_off] max $leak nA] \
        input_pole [::secda::search::bound input_pole [dict get $spans input_pole] min 5.0 ""] \
        tail_headroom [::secda::search::bound tail_headroom [dict get $spans tail] min 0.0 V] \
        cm_inner_loop [::secda::search::bound cm_inner_loop [dict get $spans inner] max 0.5 ""] \
        steer_range [::secda::search::bound steer_range [dict get $spans steer_range] min [number $spec steered range] ""]]
}

# figures of one corner set judged against the targets and own rows
proc rows {figures} {
    variable spec
    set values [dict create]
    dict for {name corner} $figures {
        dict with corner {}
        dict lappend values gain $gain
        dict lappend values bw [expr {$bw / 1e6}]
        dict lappend values gain_rs $gain_rs
        dict lappend values bw_rs [expr {$bw_rs / 1e6}]
        dict lappend values thd [expr {20 * log10($thd_dynamic)}]
        dict lappend values thd_mismatch [expr {100 * hypot($thd_dynamic, $thd_static)}]
        dict lappend values gain_mismatch [expr {abs($gain) + $gain_sigma3}]
        dict lappend values noise $noise_uv
        dict lappend values cm_error [expr {$cm_systematic_mv + $cm_random_mv}] [expr {$cm_systematic_mv - $cm_random_mv}]
        dict lappend values idd $idd_ma
        dict lappend values cm_pm $cm_pm
        dict lappend values pm $pm
        dict lappend values settle $settle_us
    }
    return [dict create \
        gain_3mhz [judge $spec gain_3mhz [dict get $values gain]] \
        bandwidth [judge $spec bandwidth [dict get $values bw]] \
        thd [judge $spec thd [dict get $values thd]] \
        noise [judge $spec noise [dict get $values noise]] \
        cm_error [judge $spec cm_error [dict get $values cm_error]] \
        supply_current [judge $spec supply_current [dict get $values idd]] \
        cm_phase_margin [judge $spec cm_phase_margin [dict get $values cm_pm]] \
        startup [judge $spec startup [dict get $values settle]] \
        phase_margin [judge $spec phase_margin [dict get $values pm]] \
        bandwidth_rs [::secda::search::bound bandwidth_rs [dict get $values bw_rs] min 30 MHz] \
        gain_3mhz_rs [::secda::search::bound gain_3mhz_rs [lmap g [dict get $values gain_rs] {expr {abs($g)}}] max 0.1 dB] \
        thd_mismatch [::secda::search::bound thd_mismatch [dict get $values thd_mismatch] max 0.1 %] \
        gain_mismatch [::secda::search::bound gain_mismatch [dict get $values gain_mismatch] max 0.1 dB]]
}

# sense resistors: their load below the share of the least output conductance over the corners
proc sense_resistance {points} {
    variable spec
    set least Inf
    dict for {name point} $points {
        set g [expr {[dict get $point devices MD1 gds] + [dict get $point devices MK1 gds]}]
        set least [expr {min($least, $g)}]
    }
    return [list [expr {1.0 / ([number $spec sense conductance_share] * $least)}] $least]
}

proc points_of {design} {
    variable corners
    set points [dict create]
    foreach corner $corners {
        set point [operating_point $design $corner]
        if {[dict exists $point failure]} {
            return [dict create failure [dict get $point failure]]
        }
        dict set points [dict get $corner name] $point
    }
    return $points
}

proc evaluate {itail i_out l_driver ff_ratio} {
    set parameters [list I_tail [expr {1e6 * $itail}] I_out [expr {1e6 * $i_out}] L_driver $l_driver Cff_ratio $ff_ratio]
    set units {I_tail uA I_out uA L_driver um}
    set design [design $itail $i_out $l_driver $ff_ratio]
    set points [points_of $design]
    if {[dict exists $points failure]} {
        return [dict create parameters $parameters units $units failure [dict get $points failure]]
    }
    lassign [sense_resistance $points] r_sense g_out
    dict set design r_sense $r_sense
    set compensated [compensate $design $points]
    set design [dict get $compensated design]
    set stages [dict get $compensated stages]
    set figures [figures $design $points $stages]
    set rows [dict merge [rows $figures] [bounds $design $points $figures]]
    set worst 0.0
    dict for {name values} $figures {
        set worst [expr {max($worst, [dict get $values idd_ma])}]
    }
    return [dict create parameters $parameters units $units rows $rows cost $worst \
        data [dict create design $design points $points stages $stages figures $figures g_out $g_out]]
}

# candidate search: the cheapest in supply current that meets every row, or the best near miss
set tried {}
foreach itail [item $spec tail_currents] {
    foreach i_out [item $spec output_currents] {
        foreach l_driver [item $spec driver lengths] {
            foreach ratio [item $spec feedforward_ratios] {
                lappend tried [::secda::search::try_candidate \
                    [list I_tail [expr {1e6 * $itail}] I_out [expr {1e6 * $i_out}] L_driver $l_driver Cff_ratio $ratio] \
                    {I_tail uA I_out uA L_driver um} [list evaluate $itail $i_out $l_driver $ratio]]
            }
        }
    }
}
set chosen [::secda::search::best $tried $candidates_file]
set design [dict get $chosen data design]
set points [dict get $chosen data points]
set figures [dict get $chosen data figures]
set stages [dict get $chosen data stages]
set misses [::secda::search::misses_of $chosen]
set runners [lsort -command {apply {{a b} {expr {[::secda::search::better $a $b] ? -1 : 1}}}} \
    [lmap candidate $tried {expr {[dict exists $candidate failure] || $candidate eq $chosen ? [continue] : $candidate}}]]

# the planted fault's design: driver and sink widths halved, compensation kept (review DR4, FF3)
set halved_factor [number $spec halved_output_stage]
set halved [dict replace $design w_driver [scaled [dict get $design w_driver] $halved_factor] \
    w_sink [scaled [dict get $design w_sink] $halved_factor]]
set halved_points [points_of $halved]
if {[dict exists $halved_points failure]} {
    error "halved output stage: [dict get $halved_points failure]"
}
set halved_figures [figures $halved $halved_points [stages $halved $halved_points]]
set halved_rows [rows $halved_figures]

# devices of padbuf_core
proc mos {model w l} {
    variable finger_max
    variable finger_step
    lassign [::secda::mos::fingers $w $finger_max $finger_step 1] count width
    return [dict create model $model w $width l $l ng $count]
}

set rz_width [number $spec compensation rz_width]
set sense_segments [number $spec sense segments]
set sense_width [number $spec sense width]
set l_rz [format %.2f [rppd_length [dict get $design rz] 1 $rz_width]]
set l_sense [format %.2f [rppd_length [dict get $design r_sense] $sense_segments $sense_width]]
foreach {name value} [list cc [dict get $design cc] cff [dict get $design cff] cs [dict get $design c_sense]] {
    set side($name) [format %.2f [expr {0.05 * round([cmim_side $value] / 0.05)}]]
}
set devices [dict create]
dict with design {
    foreach {names model w l} [list {ML1 ML2 ML3 ML4} $pmos_model [expr {$w_load / 2.0}] $l_load {MS1 MS2} $pmos_model $w_steer $l_steer \
            {MD1 MD2} $pmos_model $w_driver $l_driver {MK1 MK2} $nmos_model $w_sink $l_sink \
            {MG1 MG2} $nmos_model $w_switch $l_switch MG3 $nmos_model $w_sensor $l_sensor MG4 $pmos_model $w_pull $l_bias \
            MB1 $nmos_model $w_b1 $l_tail MB2 $nmos_model $w_b2 $l_cascode MB3 $nmos_model $w_b3 $l_tail \
            MB4 $nmos_model $w_b4 $l_cascode MB5 $pmos_model $w_b5 $l_bias MB6 $pmos_model $w_b6 $l_bias \
            MB7 $nmos_model [dict get $amp_sizes devices M5 w] [dict get $amp_sizes devices M5 l] \
            MB8 $pmos_model $w_b8 $l_bias MB9 $nmos_model $w_b9 $l_sink] {
        foreach name $names {
            dict set devices $name [mos $model $w $l]
        }
    }
}
foreach name {RZ1 RZ2} {
    dict set devices $name [dict create model rppd w $rz_width l $l_rz b 0]
}
for {set index 1} {$index <= 2 * $sense_segments} {incr index} {
    dict set devices RS$index [dict create model rppd w $sense_width l $l_sense b 0]
}
foreach {names key} {{CC1 CC2} cc {CF1 CF2} cff {CS1 CS2} cs} {
    foreach name $names {
        dict set devices $name [dict create model cap_cmim w $side($key) l $side($key)]
    }
}

# predicted operating point at tt, 27 C, 3.3 V, zero differential input
set typical [dict get $points tt]
set predicted [dict create]
dict for {name device} $devices {
    if {![string match sg13_* [dict get $device model]]} {
        continue
    }
    set op [dict get $typical devices $name]
    dict set predicted $name [dict filter $op key vgs vds vsb id gm gds]
}

# record: budget
set currents [dict get $typical currents]
record I_bias {I_bias = the reference current sunk into ibias} {} $ibias A
formula W_MB1 {fingers * W_finger} [list fingers [dict get $design fingers_b1] \
    W_finger [expr {[dict get $cell tail_w] / ceil([dict get $cell tail_w] / $finger_max)}]] um \
    "the tails' diode in whole tail fingers, nearest to W_tail I_bias / I_tail"
formula I_tail {I_bias * W_tail / W_MB1} [list I_bias $ibias W_tail [dict get $cell tail_w] W_MB1 [dict get $design w_b1]] A \
    "each of the four tails, a fixed mirror of ibias; the search tried [join [item $spec tail_currents] {, }] A"
record I_tail_tt {tail current at tt at the tail node, from the pair solver} {} [dict get $currents tail] A
record I_leg {I_leg = I_bias W_MB3 / W_MB1, cascoded by MB4 from the ibias node} [list W_MB3 [dict get $design w_b3]] [dict get $currents leg] A
record I_fixed {I_fixed = 2 I_tail - I_steered at tt} [list I_steered [number $spec steered current]] [dict get $design i_fixed] A
record I_out {I_out = the search's output current a side} {} [dict get $design i_out] A
record I_sink_tt {sink current at tt at the output common mode} {} [dict get $currents out] A
set idd_tt [formula I_dd_tt {I_bias + I_leg + I_sink_leg + I_amp_bias + I_amp_tail + I_pull_up + 4 * I_tail + 2 * I_out} \
    [list I_bias $ibias I_leg [dict get $currents leg] I_sink_leg [dict get $currents sink_leg] \
    I_amp_bias [dict get $currents amp] I_amp_tail [dict get $currents amp_tail] I_pull_up [dict get $currents pull_up] \
    I_tail [dict get $currents tail] I_out [dict get $currents out]] A "supply current at tt with the bias reference"]

# record: devices
dict with design {
    record W_driver "W = I_out / (ID/W at VSG_load = $vsg_load V), L $l_driver um" {} $w_driver um
    record W_sink "W = I_out / (ID/W at gm/ID [number $spec sink gmid]), L $l_sink um" {} $w_sink um
    record W_load "W = I_fixed / (ID/W at gm/ID [number $spec load gmid]), L $l_load um, in four halves ML1 to ML4" {} $w_load um
    record W_MB5 "W = I_leg / (ID/W at gm/ID [number $spec bias pmos_gmid]), L $l_bias um, the diode of vbp for MB6, MB8 and MG4" {} $w_b5 um
    record W_steer "W at which I_steered flows at the error amplifier's own VSG $vsg_a3 V, L $l_steer um" \
        [list I_steered [number $spec steered current]] $w_steer um
    record W_sensor "W at which the guard sensor carries the pull-up current at vcm = $trip V, L $l_sensor um" \
        [list I_pull_up [number $spec guard pull_up]] $w_sensor um
}
set g_out [dict get $chosen data g_out]
formula R_sense {1 / (share * g_out_min)} [list share [number $spec sense conductance_share] g_out_min $g_out] ohm \
    "each side, so that its load stays below the share of the least output conductance over the corners"
formula l_sense {(R_sense / segments - R_end / w) * (w + dw) / R_sheet} [list R_sense [dict get $design r_sense] \
    segments $sense_segments R_end [number $spec rppd end_resistance] w $sense_width dw [number $spec rppd width_bias] \
    R_sheet [number $spec rppd sheet]] um
formula f_sense {1 / (2 * pi * R_sense / 2 * 2 * C_sense)} [list R_sense [dict get $design r_sense] C_sense [dict get $design c_sense]] Hz \
    "above this the sense network is capacitive, so it adds no pole to the common-mode loop (DR5)"

# record: compensation
set ff_cold_stage [dict get $stages ff_cold differential]
record C_c {C_c = least Cc whose phase margin meets the target at every corner (bisection)} \
    [list PM_target [dict get $spec targets phase_margin min]] [dict get $design cc] F
record R_z {R_z = k (1 / gm2 + (C1 C2 + Cc (C1 + C2)) / (gm2 Cc^2)) / r_ff_cold, k of the zero on the output pole at ff_cold} \
    [list k [dict get $design rz_factor] gm2 [dict get $ff_cold_stage gm2] \
    C1 [expr {[dict get $ff_cold_stage C1] + [dict get $ff_cold_stage cff]}] \
    C2 [dict get $ff_cold_stage C2] r_ff_cold [dict get $stages ff_cold rscale]] [dict get $design rz] ohm \
    "k is the factor of [join [item $spec compensation rz_factors] {, }] with the largest least phase margin; C1 counts Cff and its drain, gate and overlap parts (review FF1)"
formula C_ff {ratio * C_c} [list ratio [dict get $design ff_ratio] C_c [dict get $design cc]] F
formula l_rz {(R_z - R_end / w) * (w + dw) / R_sheet} [list R_z [dict get $design rz] R_end [number $spec rppd end_resistance] \
    w $rz_width dw [number $spec rppd width_bias] R_sheet [number $spec rppd sheet]] um
foreach {name key} {C_c cc C_ff cff C_sense cs} {
    record side_$name {side s of a square cap_cmim with C_area s^2 + 4 C_perimeter s = C} {} $side($key) um
}
record C1_tt {first-stage node capacitance at tt without Cff: cells' drains, loads, guard, driver gate} {} \
    [dict get $stages tt differential C1] F
record C_in_tt {input capacitance of one lead at tt, the cell's gates with their source motion} {} [dict get $stages tt c_in] F
foreach name {tt ff_cold} {
    set response [dict get $stages $name differential cell]
    foreach f {1e6 10e6 30e6} {
        set y [::secda::loop::interpolated $response y $f]
        record cell_lag_[expr {int($f / 1e6)}]mhz_$name "phase lag of the cells' transadmittance at $name, from an ngspice AC run of gm_cell" \
            {} [expr {-180.0 / acos(-1) * atan2([lindex $y 1], [lindex $y 0])}] deg
    }
}

# record: figures at every corner
foreach {label key unit scale} {pm pm deg 1 ugf ugf MHz 1e-6 bw bw MHz 1e-6 gain_3mhz gain dB 1 peak peak dB 1 \
        bw_5k bw_rs MHz 1e-6 gain_3mhz_5k gain_rs dB 1 cm_pm cm_pm deg 1 cm_ugf cm_ugf MHz 1e-6 idd idd_ma mA 1 \
        noise noise_uv uV 1 cm_systematic cm_systematic_mv mV 1 settle settle_us us 1 \
        cm_inner inner {} 1} {
    foreach name $corner_names {
        record ${label}_$name "$label at $name, from the loop models and the tables" {} \
            [expr {$scale * [dict get $figures $name $key]}] $unit
    }
}
foreach name $corner_names {
    record thd_dynamic_$name "THD of the cells' error at $name: curve content x |vin_cell - vout| / vin at 3 MHz" \
        [list content [dict get $figures $name content] error [dict get $figures $name error]] \
        [expr {20 * log10([dict get $figures $name thd_dynamic])}] dB
}

# record: range of the steered loads against the mirrors' mismatch (DR7)
foreach name $corner_names {
    set point [dict get $points $name]
    set sigma [steer_sigma $design $point]
    formula steer_range_$name {I_steered / (3 * sigma * I_fixed)} [list I_steered [dict get $point currents steered] \
        sigma $sigma I_fixed [dict get $point currents fixed]] {} \
        "sigma from the Pelgrom terms of MB9, MB8, MB5, MB3 and MB1 whole and of MK, MD and the loads of one side by half; below 1 the loop runs out of steered current"
}

# record: the halved output stage
set expected {}
dict for {row verdict} $halved_rows {
    if {[dict get $verdict margin] < 0 && [dict get $chosen rows $row margin] >= 0} {
        lappend expected $row
    }
}
foreach {label key unit scale} {gain_3mhz gain dB 1 bw bw MHz 1e-6 pm pm deg 1} {
    foreach name {ss_hot ff_cold} {
        record halved_${label}_$name "$label at $name with driver and sink widths halved" {} \
            [expr {$scale * [dict get $halved_figures $name $key]}] $unit
    }
}
foreach name {ss_hot ff_cold} {
    record halved_thd_$name "THD of the cells' error at $name with driver and sink widths halved" {} \
        [expr {20 * log10([dict get $halved_figures $name thd_dynamic])}] dB
}

set verdict [expr {[llength $misses] ? "It misses [join $misses {; }]." : "It meets every target."}]
set halved_words [expr {[llength $expected] ? "With the driver and sink widths halved, SECDA expects [join $expected {, }] to fail, rows the chosen design meets." : "With the driver and sink widths halved, SECDA expects no row that the chosen design meets to fail, so the planted fault may stand as a listed miss."}]
set runner_words [join [lmap candidate [lrange $runners 0 2] {
    format "%s (least margin %.3g, %d rows missed)" [::secda::search::label $candidate] \
        [::secda::search::least $candidate] [::secda::search::misses $candidate]}] "; "]
set intro [list "The pad buffer holds two gm_cell transconductors (XIN, XFB), fixed and steered PMOS loads, PMOS drivers with NMOS sinks, Miller capacitors with zero resistors, feedforward capacitors, the sense string, the start-up guard, the bias legs and cmfb_amp (XCM), all in padbuf_core. The search tried [llength $tried] candidates and chose [::secda::search::label $chosen]. $verdict The runners-up are $runner_words. $halved_words Figures come from the tables, an ngspice AC run of gm_cell for the cells' transadmittance, and the loop models at the seven locked corners. The benches' figures against them at tt and ss_hot are in Pad buffer: predictions against the benches."]

set result [dict create devices $devices predicted $predicted intro $intro \
    bench [dict create iref $ibias cload $cload] \
    nodes [dict get $typical nodes] \
    figures [dict create chosen [::secda::search::label $chosen] misses $misses halved_expected $expected \
        corners [dict map {name values} $figures {dict filter $values key pm ugf bw gain peak bw_rs gain_rs peak_rs cm_pm cm_ugf idd_ma noise_uv thd_dynamic thd_static settle_us}] \
        halved [dict map {name values} $halved_figures {dict filter $values key pm bw gain thd_dynamic idd_ma}]] \
    condition [dict create corner tt temp 27 vdd 3.3 vcm $vcm iref $ibias]]
