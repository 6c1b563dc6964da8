# Pad buffer sizing: devices of padbuf_core, the predicted operating point and the design record

# devices of padbuf_core
set rz_width [number $spec compensation rz_width]
set sense_segments [number $spec sense segments]
set sense_width [number $spec sense width]
set fast_segments [number $spec fast segments]
set fast_width [number $spec fast width]
set devices [devices_of $design]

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
    record W_sink_total "W = I_out / (ID/W at gm/ID [number $spec sink gmid]), L $l_sink um, in fingers of at most $finger_max um" {} \
        $w_sink_total um
    formula W_sink {round((1 - share) * W_total / W_finger) * W_finger} [list share $share W_total $w_sink_total \
        W_finger [expr {[dict get $devices MK1 w] / [dict get $devices MK1 ng]}]] um \
        "the fixed sinks MK1, MK2 on vbs, in whole fingers like their diode MB9; the search tried shares of [join [item $spec fast shares] {, }]"
    formula I_fast {I_out * (1 - W_sink / W_total)} [list I_out $i_out W_sink [expr {double($w_sink)}] W_total [expr {double($w_sink_total)}]] A \
        "the part of each output's sink current that the fast sinks carry"
    record W_fast "W = I_fast / (ID/W at VGS = vbs = [format %.4g $vbs_tt] V, VDS = vref), L $l_fast um, the fast sinks MF1, MF2 on kf" {} \
        $w_fast um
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

# record: fast common-mode path (review FC1)
dict with design {
    record C_gate_kf {C_gate = 2 C_gg(MF) at tt, both fast sinks' gates on kf} {} $c_gate F
    formula R_fast {1 / (2 * pi * f_corner * (2 * C_fast + C_gate))} [list f_corner $f_fast C_fast $c_fast C_gate $c_gate] ohm \
        "the corner of the high-pass from the outputs to kf; the search tried [join [lmap f [item $spec fast corners] {expr {$f / 1e6}}] {, }] MHz"
    formula l_rf {(R_fast / segments - R_end / w) * (w + dw) / R_sheet} [list R_fast $r_fast segments $fast_segments \
        R_end [number $spec rppd end_resistance] w $fast_width dw [number $spec rppd width_bias] R_sheet [number $spec rppd sheet]] um
}
set tt_common [dict get $stages tt common]
formula C_eff_tt {2 * gm_f * R_f * C_f} [list gm_f [dict get $tt_common gmf] R_f [dict get $tt_common rf] C_f [dict get $tt_common cf]] F \
    "the common-mode capacitance that each output shows below the fast path's corner, which the slow loop must slew at start-up"
formula I_push_tt {I_steered * gm_driver / gm_loads} [list I_steered [dict get $currents steered] \
    gm_driver [dict get $tt_common gm2] gm_loads [dict get $tt_common gml]] A \
    "the common-mode current that each output gets when the steered load of its side turns off"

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
foreach {name device} {C_c CC1 C_ff CF1 C_sense CS1 C_fast CK1} {
    record side_$name {side s of a square cap_cmim with C_area s^2 + 4 C_perimeter s = C} {} [dict get $devices $device w] um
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
        cm_inner inner {} 1 fast_pm fast_pm deg 1 fast_rise fast_rise MHz 1e-6 fast_ugf fast_ugf MHz 1e-6 \
        fast_gain fast_gain {} 1 cm_hold_6mhz cm_hold {} 1 c_eff c_eff F 1 push push A 1 lift lift_us us 1 \
        steered steered A 1 cm_load cm_load_mv mV 1 load_dip load_dip_mv mV 1 load_slew load_slew_us us 1 \
        load_recover load_recover_us us 1} {
    foreach name $corner_names {
        record ${label}_$name "$label at $name, from the loop models and the tables" {} \
            [expr {$scale * [dict get $figures $name $key]}] $unit
    }
}

# record: distortion, with the parts of the third harmonic in dB of the output
proc decibels {value} {
    return [expr {20 * log10([::secda::loop::magnitude $value])}]
}
foreach name $corner_names {
    set distortion [dict get $figures $name distortion]
    record thd_error_$name "THD of the cells' error at $name: curve content x |vin_cell - vout| / vin at 3 MHz" \
        [list content [dict get $figures $name content] error [dict get $figures $name error]] \
        [expr {20 * log10([dict get $figures $name thd_error])}] dB
    record cm_ripple_x_$name "2f common mode of xp and xn at $name, peak, from the cells' source nodes through both loops" \
        [list I_cm [::secda::loop::magnitude [dict get $distortion drawn_cm]] I_gate [::secda::loop::magnitude [dict get $distortion gate_cm]]] \
        [expr {1e3 * [::secda::loop::magnitude [dict get $distortion vcx]]}] mV
    record cm_ripple_out_$name "2f common mode of the outputs at $name, peak" {} \
        [expr {1e3 * [::secda::loop::magnitude [dict get $distortion vco]]}] mV
    set inputs {}
    dict for {part value} [dict get $distortion parts] {
        lappend inputs h3_$part [format %.2f [decibels $value]]
    }
    record thd_dynamic_$name "THD at $name: the error's harmonics, its third added as phasors to the output stage's, the loads', the feedback cell's and its gates' (dB)" \
        $inputs [expr {20 * log10([dict get $figures $name thd_dynamic])}] dB
}

# the model against the thd deck of the short runs on the chosen design
foreach name {tt ff_cold} {
    if {![dict exists $short chosen bench thd $name]} {
        error "short runs: no thd run at $name to hold the model against"
    }
    formula thd_bench_less_model_$name {THD_bench - THD_SECDA} [list THD_bench [dict get $short chosen bench thd $name] \
        THD_SECDA [expr {20 * log10([dict get $figures $name thd_dynamic])}]] dB \
        "the thd deck on this design's netlist in the short runs, against thd_dynamic_$name"
}

# record: range of the steered loads against a load step's common mode and the mirrors' mismatch
# (DR7, FC4)
foreach name $corner_names {
    set point [dict get $points $name]
    set sigma [steer_sigma $design $point]
    set common [dict get $stages $name common]
    formula load_needed_$name {I_step / 2 * gm_loads / gm_driver} [list I_step $load_step gm_loads [dict get $common gml] \
        gm_driver [dict get $common gm2]] A "the steered current that the load step's common mode takes from each side"
    formula steer_range_$name {I_steered / (I_needed + 3 * sigma * I_fixed)} [list I_steered [dict get $point currents steered] \
        I_needed [dict get $figures $name load_needed] sigma $sigma I_fixed [dict get $point currents fixed]] {} \
        "sigma from the Pelgrom terms of MB9, MB8, MB5, MB3 and MB1 whole and of MK, MF, MD and the loads of one side by half; below 1 the loop runs out of steered current"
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
    record halved_thd_$name "THD at $name with driver and sink widths halved" {} \
        [expr {20 * log10([dict get $halved_figures $name thd_dynamic])}] dB
}

# the cells on their own rows, at each tail current
foreach cell_tried $cells_tried {
    if {[dict exists $cell_tried failure]} {
        set data [dict get $cell_tried data]
        record [format "cell_margin_L%g_W%g_T%g_I%g" [dict get $data l] [dict get $data narrow] [dict get $data tail_w] \
                [dict get $cell_tried parameters I_tail]] \
            "the cell with [::secda::search::label $cell_tried] could not be solved: [dict get $cell_tried failure]" {} -Inf ""
        continue
    }
    set missed [::secda::search::misses_of $cell_tried]
    set data [dict get $cell_tried data]
    record [format "cell_margin_L%g_W%g_T%g_I%g" [dict get $data l] [dict get $data narrow] [dict get $data tail_w] \
            [dict get $cell_tried parameters I_tail]] \
        "least relative margin of the cell's own rows with [::secda::search::label $cell_tried]: [expr {[llength $missed] ? "misses [join $missed {; }]" : "meets every row"}]" \
        {} [::secda::search::least $cell_tried] ""
}

# record: short bench runs on the chosen design
set short_chosen [dict get $short chosen]
set short_bench [dict get $short_chosen bench]
set short_corner [dict get $short rs_corner]
dict for {name value} [dict get $short_bench thd] {
    record thd_bench_$name "THD at $name from the thd deck on this design's netlist" {} $value dB
}
dict for {name value} [dict get $short_bench startup] {
    record settle_bench_$name "start-up at $name from the startup deck on this design's netlist" {} $value us
}
record gain_3mhz_5k_bench_$short_corner "gain at 3 MHz through [format %g $rsource] ohm a lead at $short_corner, ac_rs deck" {} \
    [dict get $short_bench ac_rs $short_corner gain_3mhz_db] dB
record bw_5k_bench_$short_corner "bandwidth through [format %g $rsource] ohm a lead at $short_corner, ac_rs deck" {} \
    [dict get $short_bench ac_rs $short_corner bw_mhz] MHz
set static [dict get $short_bench static]
formula thd_static_3sigma_bench_tt {mean + 3 * sigma} [list mean [dict get $static thd_mean] sigma [dict get $static thd_sigma]] % \
    "static THD of the two-cell deck over [dict get $static samples] mismatch samples at tt, one seed a deck"
formula gain_static_3sigma_bench_tt {abs(mean) + 3 * sigma} [list mean [dict get $static gain_mean] sigma [dict get $static gain_sigma]] dB \
    "static gain error of the same samples"
foreach point [dict get $short points] {
    lassign $point resistance value
    record thd_rs_[format %g $resistance]ohm_$short_corner "THD at $short_corner through [format %g $resistance] ohm a lead, thd_rs deck" \
        {} $value dB
}
set largest [dict get $short largest]
set limit [dict get $short limit]
set point_words [join [lmap point [dict get $short points] {format "%.2f dB at %g ohm" [lindex $point 1] [lindex $point 0]}] ", "]
if {$largest eq ""} {
    set source_words "No source resistance tried holds THD at $limit dB at $short_corner: the chosen design gives $point_words."
} else {
    record R_source_max_$short_corner "largest source resistance tried at which THD holds $limit dB at $short_corner" {} $largest ohm
    set source_words "THD holds $limit dB at $short_corner up to a source resistance of [format %g $largest] ohm a lead of those tried ($point_words)."
}

# the short runs in words, and the trade table
set short_candidates [dict get $short candidates]
set candidate_words [join [lmap candidate $short_candidates {format "Candidate %s is %s" [dict get $candidate name] [dict get $candidate label]}] ". "]
set step_words [join [lmap {step outcome} [dict get $short steps] {format "The %s step chose %s" $step [dict get $outcome reason]}] ". "]
set settings [dict get $short settings]
set short_words "The short decks ran on the best candidate of each of the search's [llength $short_candidates] best cells, in its order, each on the schematic's netlist with the candidate's sizes: thd at [join [dict get $settings thd_corners] {, }], startup at every corner, ac_rs and thd_rs at $short_corner, thd_rs at [join [lmap r [dict get $settings resistances] {format %g $r}] {, }] ohm a lead, and the two-cell deck over [dict get $settings samples] mismatch samples at tt with seeds [dict get $settings seed] to [expr {[dict get $settings seed] + [dict get $settings samples] - 1}]. Their figures take the model's place in the rows where they ran, and THD through [format %g $rsource] ohm becomes a row of its own. $candidate_words. $step_words. Over all rows with the benches' figures [dict get $short pick reason]."
set bench_misses [::secda::search::misses_of $short_chosen]
set bench_verdict [expr {[llength $bench_misses] ? "With the benches' figures it misses [join $bench_misses {; }]." : "With the benches' figures it meets every row."}]
set trade [short_rst [short_trade $short]]

set verdict [expr {[llength $misses] ? "It misses [join $misses {; }]." : "It meets every target."}]
set halved_words [expr {[llength $expected] ? "With the driver and sink widths halved, SECDA expects [join $expected {, }] to fail, rows the chosen design meets." : "With the driver and sink widths halved, SECDA expects no row that the chosen design meets to fail, so the planted fault may stand as a listed miss."}]
set runner_words [join [lmap candidate [lrange $runners 0 2] {
    format "%s (least margin %.3g, %d rows missed)" [::secda::search::label $candidate] \
        [::secda::search::least $candidate] [::secda::search::misses $candidate]}] "; "]
set intro [list "The pad buffer holds two gm_cell transconductors (XIN, XFB), fixed and steered PMOS loads, PMOS drivers with NMOS sinks, Miller capacitors with zero resistors, feedforward capacitors, the fast common-mode path (MF1, MF2 on kf, CK1, CK2, RF and the switch MG5), the sense string, the start-up guard, the bias legs and cmfb_amp (XCM), all in padbuf_core. The search tried [llength $tried] candidates and chose [::secda::search::label $chosen]. $verdict The runners-up are $runner_words. $halved_words $bench_verdict Figures come from the tables, an ngspice AC run of gm_cell for the cells' transadmittance, and the loop models at the seven locked corners. The benches' figures against them at tt, ss_cold and ss_hot are in Pad buffer: predictions against the benches." $short_words $trade $source_words]

set result [dict create devices $devices predicted $predicted intro $intro \
    bench [dict create iref $ibias cload $cload] \
    nodes [dict get $typical nodes] \
    figures [dict create chosen [::secda::search::label $chosen] misses $misses halved_expected $expected \
        cell [dict merge [dict filter $cell key l narrow ratio tail_w tail_l] [dict create itail [dict get $design itail]]] \
        corners [dict map {name values} $figures {dict filter $values key pm ugf bw gain peak bw_rs gain_rs peak_rs cm_pm cm_ugf idd_ma noise_uv thd_dynamic thd_static settle_us \
            fast_pm fast_ugf fast_rise steered load_needed c_eff cm_load_mv load_dip_mv load_recover_us}] \
        short_chosen [dict get $short_chosen name] source_resistance [dict create corner $short_corner limit $limit \
            points [dict get $short points] largest $largest] \
        halved [dict map {name values} $halved_figures {dict filter $values key pm bw gain thd_dynamic idd_ma}]] \
    condition [dict create corner tt temp 27 vdd 3.3 vcm $vcm iref $ibias]]
