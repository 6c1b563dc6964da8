# Pad buffer sizing: a design from its search parameters, its figures and rows

# a candidate's parameters as the search prints them, and their units
proc parameters {itail i_out l_driver ff_ratio share corner} {
    return [list [list I_tail [expr {1e6 * $itail}] I_out [expr {1e6 * $i_out}] L_driver $l_driver Cff_ratio $ff_ratio \
        fast_share $share fast_corner [expr {1e-6 * $corner}]] {I_tail uA I_out uA L_driver um fast_corner MHz}]
}

# widths of one design at tt, 27 C, 3.3 V from its search parameters
proc design {itail i_out l_driver ff_ratio share corner} {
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
    set l_fast [number $spec fast length]
    set w_total [width_for $nmos [number $spec sink gmid] $i_out $l_sink 0 $vref]

    # The fixed sinks and their diode are whole fingers of one width, so they mirror alike. The
    # fast sinks carry the rest of I_out at vbs on a length of their own, short enough that their
    # gates load kf less than the capacitors drive it.
    lassign [::secda::mos::fingers $w_total $finger_max [number $spec finger_step] 1] sink_fingers w_total
    set sink_finger [expr {$w_total / $sink_fingers}]
    set fixed_fingers [expr {max(1, round((1.0 - $share) * $sink_fingers))}]
    set w_sink [format %.6g [expr {$fixed_fingers * $sink_finger}]]
    set diode_fingers [expr {max(1, round($sink_fingers * $sink_leg / $i_out))}]
    set w_b9 [format %.6g [expr {$sink_finger * $diode_fingers}]]
    set sink_leg [expr {$i_out * $diode_fingers / $sink_fingers}]
    set w_b8 [scaled $w_b5 [expr {$sink_leg / $leg}]]
    set vsg_b5 [vgs_of $pmos $w_b5 $leg $l_bias 0 diode]
    set vbs [lindex [fed_diode $pmos $w_b8 $l_bias $vsg_b5 $nmos $w_b9 $l_sink $vdd] 0]
    set i_fast [expr {$i_out * ($sink_fingers - $fixed_fingers) / double($sink_fingers)}]
    set w_fast [drawn [expr {$i_fast / [::secda::table::value $nmos id_w $l_fast 0 $vref $vbs] * 1e6}]]

    # the drivers carry I_out at the loads' VSG, which sets the first-stage common mode
    set vsg_load [::secda::table::vgs_for_gmid $pmos [number $spec load gmid] $l_load 0 0.9]
    set driver_density [::secda::table::value $pmos id_w $l_driver 0 [expr {$vdd - $vref}] $vsg_load]
    lassign [sink_op [dict create w_b8 $w_b8 l_bias $l_bias w_b9 $w_b9 l_sink $l_sink w_sink $w_sink w_fast $w_fast \
        l_fast $l_fast] \
        $typical $vsg_b5] - - sink fast
    set w_driver [drawn [expr {([dict get $sink id] + [dict get $fast id]) / $driver_density * 1e6}]]

    # fast path: the rppd from vbs to kf puts the corner of the high-pass at kf where asked
    set c_fast [number $spec fast cap]
    set c_gate [expr {2.0 * [dict get $fast cgg]}]
    set r_fast [expr {1.0 / (2 * acos(-1) * $corner * (2.0 * $c_fast + $c_gate))}]

    # guard: the sensor carries the pull-up current halfway between its on and off levels
    set pull_up [number $spec guard pull_up]
    set w_pull [scaled $w_b5 [expr {$pull_up / $leg}]]
    set l_sensor [number $spec guard sensor_length]
    set trip [expr {([number $spec guard on_below] + [number $spec guard off_above]) / 2.0}]
    set w_sensor [drawn [expr {$pull_up / [::secda::table::value $nmos id_w $l_sensor 0 1.0 $trip] * 1e6}]]

    return [dict create itail $itail i_out $i_out l_driver $l_driver ff_ratio $ff_ratio share $share f_fast $corner \
        w_fast $w_fast l_fast $l_fast w_sink_total $w_total i_fast $i_fast vbs_tt $vbs c_fast $c_fast r_fast $r_fast c_gate $c_gate ibias $ibias \
        l_tail $l_tail w_b1 $w_b1 fingers_b1 $fingers_b1 l_cascode $l_cascode w_b2 $w_b2 w_b3 $w_b3 w_b4 $w_b4 \
        l_load $l_load l_bias $l_bias w_load $w_load w_b5 $w_b5 w_b6 $w_b6 w_b8 $w_b8 w_b9 $w_b9 l_sink $l_sink w_sink $w_sink \
        w_driver $w_driver vsg_load $vsg_load l_steer $l_steer w_steer $w_steer i_fixed $i_fixed vsg_a3 $vsg_a3 \
        w_pull $w_pull l_sensor $l_sensor w_sensor $w_sensor trip $trip \
        w_switch [number $spec guard switch_width] l_switch [number $spec guard switch_length] \
        cc 0 rz 0 cff 0 r_sense 1e6 c_sense [number $spec sense cap]]
}

# devices of padbuf_core for one design
proc mos {model w l} {
    variable finger_max
    variable finger_step
    lassign [::secda::mos::fingers $w $finger_max $finger_step 1] count width
    return [dict create model $model w $width l $l ng $count]
}

proc devices_of {design} {
    variable spec
    variable nmos_model
    variable pmos_model
    variable amp_sizes
    set rz_width [number $spec compensation rz_width]
    set sense_segments [number $spec sense segments]
    set sense_width [number $spec sense width]
    set fast_segments [number $spec fast segments]
    set fast_width [number $spec fast width]
    set l_rz [format %.2f [rppd_length [dict get $design rz] 1 $rz_width]]
    set l_sense [format %.2f [rppd_length [dict get $design r_sense] $sense_segments $sense_width]]
    set l_rf [format %.2f [rppd_length [dict get $design r_fast] $fast_segments $fast_width]]
    foreach {name value} [list cc [dict get $design cc] cff [dict get $design cff] cs [dict get $design c_sense] \
            cf [dict get $design c_fast]] {
        set side($name) [format %.2f [expr {0.05 * round([cmim_side $value] / 0.05)}]]
    }
    set devices [dict create]
    dict with design {
        foreach {names model w l} [list {ML1 ML2 ML3 ML4} $pmos_model [expr {$w_load / 2.0}] $l_load {MS1 MS2} $pmos_model $w_steer $l_steer \
                {MD1 MD2} $pmos_model $w_driver $l_driver {MK1 MK2} $nmos_model $w_sink $l_sink \
                {MF1 MF2} $nmos_model $w_fast $l_fast \
                {MG1 MG2 MG5} $nmos_model $w_switch $l_switch MG3 $nmos_model $w_sensor $l_sensor MG4 $pmos_model $w_pull $l_bias \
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
    for {set index 1} {$index <= $fast_segments} {incr index} {
        dict set devices RF$index [dict create model rppd w $fast_width l $l_rf b 0]
    }
    foreach {names key} {{CC1 CC2} cc {CF1 CF2} cff {CS1 CS2} cs {CK1 CK2} cf} {
        foreach name $names {
            dict set devices $name [dict create model cap_cmim w $side($key) l $side($key)]
        }
    }
    return $devices
}

# every figure of a compensated design at every corner
proc figures {design points stages} {
    variable fast_freqs
    variable late
    variable band
    variable load_step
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

        # distortion of the cells' error current and of the common-mode path, mismatch apart
        set thd_error [expr {[dict get $values content] * [dict get $loop error]}]
        set distortion [harmonics $design $corner $point $stage]
        set thd_dynamic [dict get $distortion thd]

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

        # Start-up. The lag capacitor slews from the rail and the outputs rise with the guard on,
        # which also holds kf at vbs. From the guard's trip level the slow loop lifts the outputs
        # with the whole steered current, which reaches each output multiplied by the mirror of
        # fixed loads and driver. Below its corner the fast path makes each output look like
        # 2 gm_f R_f C_f more capacitance (review FC1). The copy whose inputs arrive late starts
        # that last part from the trip level after the delay.
        set common [dict get $stage common]
        set c_eff [expr {2.0 * [dict get $common gmf] * [dict get $common rf] * [dict get $common cf]}]
        set push [expr {[dict get $currents steered] * [dict get $common gm2] / [dict get $common gml]}]
        set trip [dict get $design trip]
        set slew_lag [expr {[dict get $common clag] * ([dict get $corner vdd] - [dict get $point nodes cmo]) / [dict get $currents amp_tail]}]
        set slew_out [expr {([dict get $common C2] + [dict get $common cc]) * $trip / [dict get $currents out]}]
        set lift [expr {([dict get $common C2] + [dict get $common cc] + $c_eff) * ($vref - $trip) / $push}]
        set tail_time [expr {log(($vref - $trip) / $band) / (2 * acos(-1) * [dict get $loop cm_ugf])}]
        set settle [expr {1e6 * max($slew_lag + $slew_out + $lift + $tail_time, $late + $lift + $tail_time)}]

        # Common-mode range: the steered current that a load step's common mode takes away. Within
        # the range the output common mode moves by the step over the loop's DC gain; past it the
        # current that the loads cannot give up falls on the outputs' own conductance.
        set needed [expr {$load_step / 2.0 * [dict get $common gml] / [dict get $common gm2]}]
        set z_dc [lindex [::secda::loop::output_cm $common 10.0 out] 0]
        set deficit [expr {max(0.0, $needed - [dict get $currents steered]) * [dict get $common gm2] / [dict get $common gml]}]
        set cm_load [expr {$systematic - 1e3 * ($load_step / 2.0 * $z_dc + $deficit / [dict get $common g2])}]

        # After the step the output common mode dips by about the step times the peak of the
        # outputs' common-mode impedance with both loops closed, which the fast path sets above its
        # corner and C_eff below it. The amplifier then slews its lag capacitor over the steered
        # current's change with its tail current, and the loop settles from the dip into the load
        # bench's 2 mV band.
        set z_peak 0.0
        foreach f $fast_freqs {
            set z_peak [expr {max($z_peak, [::secda::loop::magnitude [::secda::loop::output_cm $common $f out]])}]
        }
        set dip [expr {$load_step / 2.0 * $z_peak}]
        set cmo_step [expr {$needed / [dict get $common gms]}]
        set load_slew [expr {[dict get $common clag] * $cmo_step / [dict get $currents amp_tail]}]
        set load_recover [expr {$load_slew + max(0.0, log($dip / 2e-3)) / (2 * acos(-1) * [dict get $loop cm_ugf])}]

        dict set result $name [dict merge $loop [dict create thd_dynamic $thd_dynamic thd_error $thd_error distortion $distortion \
            thd_static [dict get $values thd_static_3sigma] gain_sigma3 [dict get $values gain_3sigma_db] \
            noise_uv [expr {1e6 * sqrt($sum)}] cells_noise_uv [dict get $values noise_uv] idd_ma [expr {1e3 * $idd}] \
            cm_systematic_mv $systematic cm_random_mv $random settle_us $settle tail_headroom [dict get $values headroom] \
            gm0 $gm0 content [dict get $values content] c_eff $c_eff push $push lift_us [expr {1e6 * $lift}] \
            steered [dict get $currents steered] load_needed $needed cm_load_mv $cm_load \
            load_dip_mv [expr {-1e3 * $dip}] load_slew_us [expr {1e6 * $load_slew}] load_recover_us [expr {1e6 * $load_recover}]]]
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
    set sided [list MK1 $nmos_model $w_sink $l_sink MF1 $nmos_model $w_fast $l_fast MD1 $pmos_model $w_driver $l_driver \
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
        steer_range {} fast_pm {}]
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
        dict lappend spans steer_range [expr {[dict get $point currents steered] / ([dict get $figures $name load_needed]
            + 3.0 * [steer_sigma $design $point] * [dict get $point currents fixed])}]
        dict lappend spans fast_pm [dict get $figures $name fast_pm]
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
        steer_range [::secda::search::bound steer_range [dict get $spans steer_range] min [number $spec steered range] ""] \
        fast_phase_margin [::secda::search::bound fast_phase_margin [dict get $spans fast_pm] min [number $spec fast phase_margin] deg]]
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
        set g [expr {[dict get $point devices MD1 gds] + [dict get $point devices MK1 gds] + [dict get $point devices MF1 gds]}]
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

proc evaluate {itail i_out l_driver ff_ratio share corner} {
    lassign [parameters $itail $i_out $l_driver $ff_ratio $share $corner] parameters units
    set design [design $itail $i_out $l_driver $ff_ratio $share $corner]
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

