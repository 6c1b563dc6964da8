# Pad buffer sizing: small-signal stages, loop figures and compensation

# The cells over frequency at one corner, by an ngspice AC run of the sized gm_cell with its
# drains held at xp. The loop models take the transadmittance and the input admittance from it,
# because the cells' long pair devices lag well inside the loop's crossover and the tables hold
# no transcapacitances. A second run drives both gates together for the common-mode loops, where
# the feedback cell's sources follow the outputs and their capacitance draws current from xp and xn.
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
        "let y = i(Von) - i(Vop)" "let yin = -2 * i(Vp)" "set differential = \$curplot" \
        "alter @Vn\[acphase\] = 0" "alter @Vn\[acmag\] = 1" "alter @Vp\[acmag\] = 1" "ac dec 20 1e3 1e10" \
        "let ycm = -(i(Vop) + i(Von)) / 2" "let yincm = -i(Vp)" "set common_run = \$curplot" "setplot \$differential" \
        "let n = length(frequency)" "let k = 0" "echo SECDA-BEGIN" \
        "while k < n" "let fk = real(frequency\[k\])" "let a = real(y\[k\])" "let b = imag(y\[k\])" \
        "let c = real(yin\[k\])" "let d = imag(yin\[k\])" \
        "echo f_\$&k = \$&fk" "echo yr_\$&k = \$&a" "echo yi_\$&k = \$&b" "echo gr_\$&k = \$&c" "echo gi_\$&k = \$&d" \
        "let k = k + 1" "end" "setplot \$common_run" "let n = length(frequency)" "let k = 0" \
        "while k < n" "let fk = real(frequency\[k\])" "let a = real(ycm\[k\])" "let b = imag(ycm\[k\])" \
        "let c = real(yincm\[k\])" "let d = imag(yincm\[k\])" \
        "echo fc_\$&k = \$&fk" "echo cr_\$&k = \$&a" "echo ci_\$&k = \$&b" "echo hr_\$&k = \$&c" "echo hi_\$&k = \$&d" \
        "let k = k + 1" "end" "echo SECDA-END" ".endc" ".end"
    set results [::secda::ngspice::run $folder cell_$name [join $lines \n]\n]
    set response_cache($key) [dict merge [::secda::loop::cell_table $results "cell response at $name" 1e10 $gm0] \
        [::secda::loop::cell_common_table $results "cell response at $name" 1e10]]
    return $response_cache($key)
}

# Gate capacitances of the output sinks as drawn, by an ngspice AC run at the corner: each
# device's gate-drain capacitance with the drain driven, and its whole gate capacitance with the
# gate driven. The tables come from single-finger devices and put the gate-drain overlap of these
# many-finger sinks about half as high again, which the fast path's gates feel as Miller load.
proc sink_caps {corner op design} {
    variable nmos_model
    variable finger_max
    variable finger_step
    variable vref
    variable folder
    variable sink_cache
    set name [dict get $corner name]
    set vbs [dict get $op nodes vbs]
    set key [format "%s %.4f %s" $name $vbs [dict filter $design key w_fast l_fast w_sink l_sink]]
    if {[info exists sink_cache($key)]} {
        return $sink_cache($key)
    }
    set lines [list "output sinks at $name" ".lib cornerMOShv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    foreach {device w l} [list fast [dict get $design w_fast] [dict get $design l_fast] \
            sink [dict get $design w_sink] [dict get $design l_sink]] {
        lassign [::secda::mos::fingers $w $finger_max $finger_step 1] count width
        foreach {copy gate_ac drain_ac} {d 0 1 g 1 0} {
            lappend lines "Vg$device$copy g$device$copy 0 dc $vbs ac $gate_ac" \
                "Vd$device$copy d$device$copy 0 dc $vref ac $drain_ac" \
                [format "X%s%s d%s%s g%s%s 0 0 %s w=%gu l=%gu ng=%d m=1" $device $copy $device $copy $device $copy \
                    $nmos_model $width $l $count]
        }
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
        "let cgd_fast = imag(i(Vgfastd)) / (2 * pi * 1e6)" "let cgg_fast = imag(-i(Vgfastg)) / (2 * pi * 1e6)" \
        "let cgd_sink = imag(i(Vgsinkd)) / (2 * pi * 1e6)" "let cgg_sink = imag(-i(Vgsinkg)) / (2 * pi * 1e6)" \
        "echo SECDA-BEGIN" "print cgd_fast" "print cgg_fast" "print cgd_sink" "print cgg_sink" "echo SECDA-END" ".endc" ".end"
    set results [::secda::ngspice::run $folder sinks_$name [join $lines \n]\n]
    foreach quantity {cgd_fast cgg_fast cgd_sink cgg_sink} {
        if {![dict exists $results $quantity] || [dict get $results $quantity] <= 0} {
            error "sinks at $name: no positive $quantity in the run"
        }
    }
    set sink_cache($key) $results
    return $results
}

# small-signal stage of both loops at one corner
proc stage {design corner op} {
    variable spec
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
    set fast [dict get $devices MF1]
    set switch [dict get $devices MG1]
    set c1 [expr {$c_cells + [drain_cap $pmos $load $w_load $l_load] + [drain_cap $pmos $steer $w_steer $l_steer]
        + [drain_cap $nmos $switch $w_switch $l_switch]
        + [dict get $driver cgg] - [dict get $driver cgdol] + [dict get $load cgg]}]
    set g1 [expr {$g_cells + [dict get $load gds] + [dict get $steer gds] + [dict get $switch gds]}]
    set cgd [dict get $driver cgdol]
    variable junction
    set c2_common [expr {$cload + [dict get $junction [dict get $pmos device]] * $w_driver + [drain_cap $nmos $sink $w_sink $l_sink]
        + [drain_cap $nmos $fast $w_fast $l_fast] + $c_in}]
    set g2_common [expr {[dict get $driver gds] + [dict get $sink gds] + [dict get $fast gds]}]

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
        g2 [expr {$g2_common + 1.0 / ($r_sense * $rscale)}] \
        C2 [expr {$c2_common - $c_in + ($c_sense + $c_fast) * $cscale}]]]
    # For the common mode the two fast capacitors meet at kf, which the fast sinks' gates, the
    # switch to vbs and the rppd load; for the difference kf is still and each is a capacitor
    # to ground.
    set caps [sink_caps $corner $op $design]
    set c_kf [expr {2.0 * ([dict get $caps cgg_fast] - [dict get $caps cgd_fast])
        + [drain_cap $nmos [dict get $devices MG5] $w_switch $l_switch]}]

    # vbs is the diode MB9 with the gates of the fixed sinks, and Rf brings kf's current to it
    set diode [dict get $devices MB9]
    set c_vbs [expr {2.0 * ([dict get $caps cgg_sink] - [dict get $caps cgd_sink]) + [dict get $diode cgg]
        + [drain_cap $nmos $diode $w_b9 $l_sink] + [drain_cap $pmos [dict get $devices MB8] $w_b8 $l_bias]}]
    set g_vbs [expr {[dict get $diode gm] + [dict get $diode gds] + [dict get $devices MB8 gds]}]

    # the sense string's substrate capacitance, and the error amplifier's input, whose source
    # follows the gate by about half
    set segments [number $spec sense segments]
    set width [number $spec sense width]
    set csub [rppd_substrate [dict get $corner res] $width [rppd_length $r_sense $segments $width]]
    set input [dict get $amp M2]
    set c_sense_node [expr {[dict get $input cgg] - ([dict get $input cgs] + [dict get $input cgsol]) / 2.0
        - [dict get $input cgdol] + [dict get $devices MG3 cgg]}]

    # The feedback cell's common-mode draw and gates come from its AC run, and the sinks'
    # gate-drain capacitances bridge the outputs to kf and vbs.
    set cm [dict merge $common [dict create g1 [expr {$g1 + [dict get $load gm]}] C1 [expr {$c1 + $cff * $cscale}] \
        g2 $g2_common C2 [expr {$c2_common - $c_in - [dict get $sink cgdol] - [dict get $fast cgdol]}] cell $response \
        rsense [expr {$r_sense * $rscale}] csense [expr {$c_sense * $cscale}] segments $segments csub $csub \
        cs $c_sense_node cgda [dict get $input cgdol] \
        gma [dict get $amp M2 gm] pm [expr {[dict get $amp M3 gm] / (2 * acos(-1) * $c_nd)}] \
        ga [expr {[dict get $amp M2 gds] + [dict get $amp M4 gds]}] ca $c_a \
        rlag [expr {[dict get $amp_figures R_lag] * $rscale}] clag [expr {[dict get $amp_figures C_lag] * $cscale}] \
        gms [dict get $steer gm] gfb $gfb \
        gml [dict get $load gm] cf [expr {$c_fast * $cscale}] rf [expr {$r_fast * $rscale}] ck $c_kf gmf [dict get $fast gm] \
        cgf [dict get $caps cgd_fast] gb $g_vbs cb $c_vbs gmk [dict get $sink gm] cgk [dict get $caps cgd_sink]]]
    return [dict create differential $differential common $cm rscale $rscale cscale $cscale c_in $c_in]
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
set fast_freqs [::secda::loop::frequencies 1e3 3e9 40]

# How much the fast path holds the output common mode at a frequency: the output's response to the
# cells' common-mode current at the first-stage nodes with the fast path, against without it, both
# with the slow loop closed
proc cm_hold {stage f} {
    set with [::secda::loop::output_cm [dict get $stage common] $f x]
    set without [::secda::loop::output_cm [dict remove [dict get $stage common] cf] $f x]
    return [expr {[::secda::loop::magnitude $with] / [::secda::loop::magnitude $without]}]
}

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

    # A fast path whose loop gain never reaches 1 holds nothing, and counts as no margin.
    variable fast_freqs
    set fast_values [::secda::loop::sweep [list ::secda::loop::fast [dict get $stage common]] $fast_freqs]
    if {[catch {::secda::loop::band_margin $fast_freqs $fast_values} fast]} {
        set fast [dict create pm_deg 0.0 rise_pm_deg 0.0 fall_pm_deg 0.0 rise 0.0 ugf 0.0]
    }
    set peak_gain 0.0
    foreach value $fast_values {
        set peak_gain [expr {max($peak_gain, [::secda::loop::magnitude $value])}]
    }
    return [dict create pm [dict get $loop pm_deg] ugf [dict get $loop ugf] gain [dict get $closed gain_db] \
        bw [dict get $closed bw] peak [dict get $closed peak_db] gain_rs [dict get $closed_rs gain_db] \
        bw_rs [dict get $closed_rs bw] peak_rs [dict get $closed_rs peak_db] error $error \
        cm_pm [dict get $common pm_deg] cm_ugf [dict get $common ugf] input_pole $input_pole inner $inner \
        fast_pm [dict get $fast pm_deg] fast_rise_pm [dict get $fast rise_pm_deg] fast_fall_pm [dict get $fast fall_pm_deg] \
        fast_rise [dict get $fast rise] fast_ugf [dict get $fast ugf] fast_gain $peak_gain \
        cm_hold [cm_hold $stage [expr {2.0 * $frequency}]]]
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

