# Design procedure of the pad buffer
#
# The input cell XIN and the feedback cell XFB (gm_cell) sink their currents at xp and xn, where
# loads ML1 to ML4 (halves gated by xp and by xn, so they set the common mode of both nodes and
# leave the difference alone) and steered loads MS1, MS2 (gates on cmfb_amp's output) supply them.
# The drivers MD1, MD2 with sinks MK1, MK2 make the outputs; RZ and CC split the poles, CF feeds
# the input forward to the opposite first-stage node. The sense string RS with CS gives vcm.
#
# The parts beside this file hold the operating point, the loop models, the search's figures and
# rows, and the record; this file reads the inputs and runs the search.

namespace import ::secda::record::record ::secda::record::formula ::secda::spec::item ::secda::spec::number \
    ::secda::spec::judge

# inputs
set amp_sizes [::secda::read_sizes [item $spec error_amplifier]]
set ibias [number $spec ibias]
set vcm [number $spec input_cm]
set vref [number $spec vref]
set amplitude [number $spec amplitude]
set frequency [number $spec frequency]
set cload [number $spec load_cap]
set rsource [number $spec source_resistance]
set late [number $spec startup late]
set band [number $spec startup band]
set load_step [number $spec load_step]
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

# The cell's candidates from its own .spec. Each is judged first on the cell's own rows, with the
# cell's bias, and those that meet them go into the buffer's search with every buffer candidate.
set gm_spec [::secda::spec::read [file join blocks [item $spec cell] [item $spec cell].spec]]
source [file join blocks [item $spec cell] cell.tcl]
set cell_list [cell_candidates $gm_spec]
set cell_finger_max [number $gm_spec finger_max]
set cell_unit_fingers [number $gm_spec unit_fingers]
set cell_options [dict create vcm $vcm vdd 3.3 drop [dict get $gm_spec drain_drop] amplitude [dict get $gm_spec amplitude] \
    headroom [dict get $gm_spec headroom] draws [dict get $gm_spec draws] seed [dict get $gm_spec seed] bias fixed \
    cc 1e-12 frequency $frequency residual 1.0 folder $folder]

# The cell in use: the pair solver's dict, its devices, and the caches that hold its figures
proc use_cell {candidate} {
    variable cell
    variable cell_sizes
    variable cell_finger_max
    variable cell_unit_fingers
    foreach cache {cell_cache response_cache dynamics_cache} {
        variable $cache
        array unset $cache
    }
    set cell $candidate
    set cell_sizes [dict create devices [cell_devices $candidate $cell_finger_max $cell_unit_fingers]]
}

foreach part {operating_point loops search} {
    source [file join blocks padbuf $part.tcl]
}

# the cells on their own rows, at the buffer's corners
set own_corners [lmap corner $corners {dict create name [dict get $corner name] process [dict get $corner process] \
    vdd [dict get $corner vdd] temp [dict get $corner temp] res [dict get $corner res]}]
set own_options [cell_own_options $gm_spec $own_corners [file join $folder cell]]
set cells_tried {}
foreach candidate $cell_list {
    lassign [cell_parameters $candidate] parameters units
    lappend cells_tried [dict create parameters $parameters units $units cost 0 data $candidate \
        rows [cell_rows $gm_spec [::secda::pair::evaluate $candidate $own_options]]]
}
set cells_kept [lmap tried $cells_tried {expr {[::secda::search::least $tried] >= 0 ? $tried : [continue]}}]
if {![llength $cells_kept]} {
    set cells_kept [list [::secda::search::best $cells_tried [file join build secda padbuf cells.csv]]]
}

# Candidate search over the kept cells and the buffer's own parameters: the cheapest in supply
# current that meets every row, the cell's own rows with the buffer's, or the best near miss
set tried {}
foreach kept $cells_kept {
    use_cell [dict get $kept data]
    foreach itail [item $spec tail_currents] {
        foreach i_out [item $spec output_currents] {
            foreach l_driver [item $spec driver lengths] {
                foreach ratio [item $spec feedforward_ratios] {
                    foreach share [item $spec fast shares] {
                        foreach corner [item $spec fast corners] {
                            set arguments [list $itail $i_out $l_driver $ratio $share $corner]
                            lassign [parameters {*}$arguments] parameters units
                            set candidate [::secda::search::try_candidate $parameters $units [list evaluate {*}$arguments]]
                            dict set candidate parameters [concat [dict get $kept parameters] [dict get $candidate parameters]]
                            dict set candidate units [dict merge [dict get $kept units] [dict get $candidate units]]
                            if {![dict exists $candidate failure]} {
                                dict set candidate data cell [dict get $kept data]
                                dict for {row verdict} [dict get $kept rows] {
                                    dict set candidate rows cell_$row $verdict
                                }
                            }
                            lappend tried $candidate
                        }
                    }
                }
            }
        }
    }
}
set chosen [::secda::search::best $tried $candidates_file]
use_cell [dict get $chosen data cell]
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
    w_sink [scaled [dict get $design w_sink] $halved_factor] w_fast [scaled [dict get $design w_fast] $halved_factor]]
set halved_points [points_of $halved]
if {[dict exists $halved_points failure]} {
    error "halved output stage: [dict get $halved_points failure]"
}
set halved_figures [figures $halved $halved_points [stages $halved $halved_points]]
set halved_rows [rows $halved_figures]

source [file join blocks padbuf record.tcl]
