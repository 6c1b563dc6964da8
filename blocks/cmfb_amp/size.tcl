# Design procedure of the common-mode error amplifier
#
# An NMOS pair with a PMOS mirror load and an NMOS tail, followed by a series rppd and
# cap_cmim from the output to vss (the lag network that gives the PI response).

namespace import ::secda::record::record ::secda::record::formula ::secda::spec::item ::secda::spec::number \
    ::secda::spec::judge

set corner [item $spec corner]
set temperatures [item $spec temperatures]
set vdd [number $spec supply nominal]
set vcm [number $spec input_cm nominal]
set input_cms [list [number $spec input_cm low] $vcm [number $spec input_cm high]]
set supplies [list [number $spec supply low] $vdd [number $spec supply high]]
set finger_max [number $spec finger_max]
set finger_step [number $spec finger_step]
set headroom [number $spec tail_headroom]

set pair_model [item $spec pair model]
set load_model [item $spec load model]
set tail_model [item $spec tail model]

proc tables {temp} {
    variable corner
    variable pair_model
    variable load_model
    return [list [::secda::table::get $pair_model $corner $temp] [::secda::table::get $load_model $corner $temp]]
}

# node voltages and device operating points at one condition, found from the tables
proc solve {sizes temp vdd vcm} {
    lassign [tables $temp] nmos pmos
    dict with sizes {}
    set vbn [::secda::mos::diode_vgs $nmos $w5 $itail $l5 0]
    set vtail 0.6
    for {set step 0} {$step < 60} {incr step} {
        set i5 [dict get [::secda::mos::op $nmos $w5 $l5 $vbn $vtail 0] id]
        set i1 [expr {$i5 / 2.0}]
        set vsg3 [::secda::mos::diode_vgs $pmos $w3 $i1 $l3 0]
        set vnd [expr {$vdd - $vsg3}]
        set vgs1 [::secda::mos::vgs_for_current $nmos $w1 $i1 $l1 $vtail [expr {$vnd - $vtail}]]
        set next [expr {$vcm - $vgs1}]
        if {abs($next - $vtail) < 1e-6} {
            break
        }
        set vtail $next
    }
    if {$step == 60} {
        error "operating point at $temp C, vdd $vdd V, input $vcm V does not settle"
    }
    set pair [::secda::mos::op $nmos $w1 $l1 $vgs1 [expr {$vnd - $vtail}] $vtail]
    set load [::secda::mos::op $pmos $w3 $l3 $vsg3 $vsg3 0]
    return [dict create vbn $vbn tail $vtail nd $vnd out $vnd \
        M1 $pair M2 $pair M3 $load M4 $load \
        M5 [::secda::mos::op $nmos $w5 $l5 $vbn $vtail 0] \
        Mbias [::secda::mos::op $nmos $w5 $l5 $vbn $vbn 0]]
}

proc gain_db {point} {
    set gm [dict get $point M2 gm]
    set gds [expr {[dict get $point M2 gds] + [dict get $point M4 gds]}]
    return [expr {20.0 * log10($gm / $gds)}]
}

# input-referred offset sigma from the Pelgrom constants of the pair and the loads
proc offset_sigma {sizes point} {
    variable spec
    variable pair_model
    variable load_model
    dict with sizes {}
    set vt_n [number $spec mismatch $pair_model vt]
    set beta_n [number $spec mismatch $pair_model beta]
    set vt_p [number $spec mismatch $load_model vt]
    set beta_p [number $spec mismatch $load_model beta]
    set gmid1 [dict get $point M1 gmid]
    set ratio [expr {[dict get $point M3 gm] / [dict get $point M1 gm]}]
    set area_pair [expr {$w1 * $l1}]
    set area_load [expr {$w3 * $l3}]
    return [expr {sqrt(2.0 * $vt_n**2 / $area_pair + 2.0 * ($beta_n / $gmid1)**2 / $area_pair
        + $ratio**2 * 2.0 * $vt_p**2 / $area_load + 2.0 * ($beta_p / $gmid1)**2 / $area_load)}]
}

# first widths of one candidate, from the gm/ID targets at the nominal point
proc candidate {l1 l3} {
    variable spec
    variable corner
    variable finger_max
    variable finger_step
    lassign [tables 27] nmos pmos
    set itail [number $spec tail_current]
    set l5 [number $spec tail length]
    set w1 [::secda::mos::width_for_gmid $nmos [number $spec pair gmid] [expr {$itail / 2}] $l1 0.6 1.5]
    set w3 [::secda::mos::width_for_gmid $pmos [number $spec load gmid] [expr {$itail / 2}] $l3 0 1.1]
    set w5 [::secda::mos::width_for_gmid $nmos [number $spec tail gmid] $itail $l5 0 0.6]
    set sizes [dict create itail $itail l1 $l1 l3 $l3 l5 $l5]
    foreach {name width} [list 1 $w1 3 $w3 5 $w5] {
        lassign [::secda::mos::fingers $width $finger_max $finger_step 2] count rounded
        dict set sizes ng$name $count
        dict set sizes w$name $rounded
    }
    return $sizes
}

# widen the pair until the offset target holds; gain, current and headroom over temperature,
# supply and input common mode
proc evaluate {l1 l3} {
    variable spec
    variable temperatures
    variable vdd
    variable vcm
    variable input_cms
    variable supplies
    variable finger_max
    variable finger_step
    variable headroom
    set sizes [candidate $l1 $l3]
    for {set step 0} {$step < 20} {incr step} {
        set point [solve $sizes 27 $vdd $vcm]
        set sigma [offset_sigma $sizes $point]
        set offset [expr {3e3 * $sigma}]
        if {[dict get [judge $spec offset [list [expr {-$offset}] $offset]] margin] >= 0} {
            break
        }
        lassign [::secda::mos::fingers [expr {[dict get $sizes w1] * 1.25}] $finger_max $finger_step 2] count rounded
        dict set sizes ng1 $count
        dict set sizes w1 $rounded
    }
    set gains {}
    set currents {}
    set spans {}
    foreach temp $temperatures {
        foreach supply $supplies {
            foreach input $input_cms {
                set here [solve $sizes $temp $supply $input]
                lappend gains [gain_db $here]
                lappend currents [expr {1e6 * ([dict get $here M5 id] + [dict get $here Mbias id])}]
                lappend spans [expr {[dict get $here M5 vds] - [dict get $here M5 vdsat]}]
            }
        }
    }
    set area [expr {2 * [dict get $sizes w1] * $l1 + 2 * [dict get $sizes w3] * $l3}]
    set rows [dict create \
        dc_gain [judge $spec dc_gain $gains] \
        offset [judge $spec offset [list [expr {-$offset}] $offset]] \
        supply_current [judge $spec supply_current $currents] \
        tail_headroom [::secda::search::bound tail_headroom $spans min $headroom V]]
    return [dict create parameters [list L_pair $l1 L_load $l3] units {L_pair um L_load um} rows $rows cost $area \
        data [dict create sizes $sizes point $point sigma $sigma]]
}

# candidate search: the least gate area that meets every target and the tail headroom
set tried {}
foreach l1 [item $spec pair lengths] {
    foreach l3 [item $spec load lengths] {
        lappend tried [::secda::search::try_candidate [list L_pair $l1 L_load $l3] {L_pair um L_load um} \
            [list evaluate $l1 $l3]]
    }
}
set chosen [::secda::search::choose $tried $candidates_file]
set sizes [dict get $chosen data sizes]
set point [dict get $chosen data point]
set sigma [dict get $chosen data sigma]
set gain_min [dict get $chosen rows dc_gain value]
set idd_max [dict get $chosen rows supply_current value]
set span_min [dict get $chosen rows tail_headroom value]
dict with sizes {}

# record of the chosen design
lassign [tables 27] nmos pmos
record I_tail {I_tail = tail_current} [list tail_current $itail] $itail A
record L_pair {L_pair = least gate area among the candidates that meet every target and the tail headroom} \
    [list A0_min $gain_min offset_3sigma [expr {3e3 * $sigma}] I_dd_max $idd_max] $l1 um
record L_load {L_load = chosen with L_pair} [list A0_min $gain_min] $l3 um
record L_tail {L_tail = tail length} {} $l5 um
record W_pair {W_pair = I_tail/2 / (ID/W at gm/ID_pair), widened for offset, ng even} \
    [list I_tail $itail gmid_target [number $spec pair gmid] ng $ng1] $w1 um
record W_load {W_load = I_tail/2 / (ID/W at gm/ID_load), ng even} \
    [list I_tail $itail gmid_target [number $spec load gmid] ng $ng3] $w3 um
record W_tail {W_tail = I_tail / (ID/W at gm/ID_tail), ng even} \
    [list I_tail $itail gmid_target [number $spec tail gmid] ng $ng5] $w5 um
set gate_area [formula gate_area {2 * W_pair * L_pair + 2 * W_load * L_load} [list W_pair $w1 L_pair $l1 W_load $w3 L_load $l3] um2 \
    "gate area of the pair and the loads, the cost of the search"]
if {abs($gate_area - [dict get $chosen cost]) > 1e-9 * $gate_area} {
    error "gate_area: the record gives $gate_area um2, the search [dict get $chosen cost] um2"
}

record V_bn {V_bn = VGS of the bias diode (copy of the tail) at I_tail} [list I_tail $itail] [dict get $point vbn] V
record V_tail {V_tail = vcm - VGS_pair(I_D, VSB = V_tail)} [list vcm $vcm VGS_pair [dict get $point M1 vgs]] [dict get $point tail] V
formula V_nd {vdd - VSG_load} [list vdd $vdd VSG_load [dict get $point M3 vgs]] V
formula V_out {V_nd} [list V_nd [dict get $point nd]] V "matched pair and loads"
foreach name {M1 M3 M5} {
    set device [dict get $point $name]
    record gmid_$name {gm/ID from the table at the bias} \
        [list VGS [dict get $device vgs] VDS [dict get $device vds] VSB [dict get $device vsb]] [dict get $device gmid] 1/V
}
set gm2 [formula gm_pair {gmid * I_D} [list gmid [dict get $point M2 gmid] I_D [dict get $point M2 id]] S]
set gds_out [formula g_out {gds_M2 + gds_M4} [list gds_M2 [dict get $point M2 gds] gds_M4 [dict get $point M4 gds]] S]
formula A0_tt27 {20 * log10(gm_pair / g_out)} [list gm_pair $gm2 g_out $gds_out] dB
record A0_min {A0_min = least A0 over temperatures, supplies and input common mode} \
    [list target [dict get $chosen rows dc_gain limit]] $gain_min dB
record span_min {least VDS_tail - VDSAT_tail over the same conditions} \
    [list tail_headroom $headroom] $span_min V
set mismatch_inputs [list \
    Avt_n [number $spec mismatch $pair_model vt] Ab_n [number $spec mismatch $pair_model beta] \
    Avt_p [number $spec mismatch $load_model vt] Ab_p [number $spec mismatch $load_model beta] \
    gmid_pair [dict get $point M1 gmid] gm_ratio [expr {[dict get $point M3 gm] / [dict get $point M1 gm]}] \
    A_pair [expr {$w1 * $l1}] A_load [expr {$w3 * $l3}]]
set sigma_mv [formula sigma_offset \
    {1e3 * sqrt(2 * Avt_n^2 / A_pair + 2 * (Ab_n / gmid_pair)^2 / A_pair + gm_ratio^2 * 2 * Avt_p^2 / A_load + 2 * (Ab_p / gmid_pair)^2 / A_load)} \
    $mismatch_inputs mV "gm_ratio is gm_load / gm_pair"]
if {abs($sigma_mv - 1e3 * $sigma) > 1e-9 * $sigma_mv} {
    error "sigma_offset: the record gives $sigma_mv mV, the search [expr {1e3 * $sigma}] mV"
}
formula offset_3sigma {3 * sigma_offset} [list sigma_offset $sigma_mv] mV
set idd [formula I_dd {1e6 * (I_tail + I_ref)} [list I_tail [dict get $point M5 id] I_ref [dict get $point Mbias id]] uA \
    "the bench's bias diode draws from vdd too"]
record I_dd_max {greatest I_dd over temperatures, supplies and input common mode} \
    [list target [dict get $chosen rows supply_current limit]] $idd_max uA

# lag network
set segments [number $spec lag segments]
set units [number $spec lag units]
set rwidth [number $spec lag width]
set gain_p [number $spec lag proportional_gain]
set zero [number $spec lag zero_hz]
set r_total [formula R_lag {K_p / gm_pair} [list K_p $gain_p gm_pair $gm2] ohm]
set sheet [number $spec lag sheet]
set end [number $spec lag end_resistance]
set bias [number $spec lag width_bias]
set r_exact [formula l_segment {(R_lag / segments - R_end / w) * (w + dw) / R_sheet} \
    [list R_lag $r_total segments $segments R_end $end w $rwidth dw $bias R_sheet $sheet] um]
set r_length [format %.2f [formula l_drawn {0.01 * round(l_segment / 0.01)} [list l_segment $r_exact] um]]
set c_total [formula C_lag {1 / (2 * pi * f_zero * R_lag)} [list f_zero $zero R_lag $r_total] F]
set c_unit [formula C_unit {1e15 * C_lag / units} [list C_lag $c_total units $units] fF]
set area_cap [number $spec lag cap_area]
set perimeter [number $spec lag cap_perimeter]
set cap_inputs [list C_unit $c_unit C_area $area_cap C_perimeter $perimeter]
set side [formula cap_side {(-4 * C_perimeter + sqrt(16 * C_perimeter^2 + 4 * C_area * C_unit)) / (2 * C_area)} \
    $cap_inputs um "the side s of a square unit with C_area s^2 + 4 C_perimeter s = C_unit"]
set side [format %.2f [formula cap_drawn {0.05 * round(cap_side / 0.05)} [list cap_side $side] um]]
set c_drawn [formula C_drawn {C_area * s^2 + 4 * C_perimeter * s} [list C_area $area_cap C_perimeter $perimeter s $side] fF]
if {abs($c_drawn / $c_unit - 1) > 0.01} {
    error [format "cap_cmim unit of %s um gives %.4g fF where C_lag / units is %.4g fF" $side $c_drawn $c_unit]
}
set load [number $spec load_cap]
set pole [formula f_pole {g_out / (2 * pi * (C_lag + C_load))} [list g_out $gds_out C_lag $c_total C_load $load] Hz \
    "the PI integrator corner; the bandwidth stretch row of 20 MHz cannot hold with a lag network"]

# candidates tried, for the record
set intro [list "The error amplifier is an NMOS pair (M1, M2) with a PMOS mirror load (M3, M4) and an NMOS tail (M5) mirrored from the bias diode outside the block. Its output drives the gates of the steered loads and a series rppd and cap_cmim to vss, which give the PI response of the common-mode loop. Figures are at $corner, 27 C, $vdd V and $vcm V unless a row says otherwise."]
set lines {}
foreach candidate $tried {
    set label [::secda::search::label $candidate]
    if {[dict exists $candidate failure]} {
        lappend lines "$label: [dict get $candidate failure], rejected"
        continue
    }
    set rows [dict get $candidate rows]
    set met [expr {[::secda::search::least $candidate] >= 0}]
    lappend lines [format "%s: A0_min %.1f dB, offset %.2f mV (3 sigma), I_dd %.2f uA, tail span %.3f V, gate area %.0f um2%s" \
        $label [dict get $rows dc_gain value] [expr {abs([dict get $rows offset value])}] \
        [dict get $rows supply_current value] [dict get $rows tail_headroom value] [dict get $candidate cost] \
        [expr {$met ? "" : ", rejected"}]]
}
lappend intro "Candidates tried:\n\n[join [lmap line $lines {string cat "- " $line}] \n]"

set devices [dict create]
foreach {name model w l ng} [list M1 $pair_model $w1 $l1 $ng1 M2 $pair_model $w1 $l1 $ng1 \
        M3 $load_model $w3 $l3 $ng3 M4 $load_model $w3 $l3 $ng3 M5 $tail_model $w5 $l5 $ng5] {
    dict set devices $name [dict create model $model w $w l $l ng $ng]
}
for {set index 1} {$index <= $segments} {incr index} {
    dict set devices R$index [dict create model rppd w $rwidth l $r_length b 0]
}
for {set index 1} {$index <= $units} {incr index} {
    dict set devices C$index [dict create model cap_cmim w $side l $side]
}
set bench [dict create Mbias [dict create model $tail_model w $w5 l $l5 ng $ng5] iref $itail cload $load]
set predicted [dict create]
foreach name {M1 M2 M3 M4 M5} {
    set device [dict get $point $name]
    dict set predicted $name [dict filter $device key vgs vds vsb id gm gds]
}
set nodes [dict create vbn [dict get $point vbn] tail [dict get $point tail] nd [dict get $point nd] out [dict get $point out]]
set figures [dict create R_lag $r_total C_lag $c_total A0_min $gain_min \
    offset_3sigma_mv [expr {3e3 * $sigma}] idd_ua $idd idd_max_ua $idd_max f_pole $pole]
set result [dict create devices $devices bench $bench predicted $predicted nodes $nodes figures $figures intro $intro \
    condition [dict create corner $corner temp 27 vdd $vdd vcm $vcm iref $itail]]
