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

# the cell's candidates from its own .spec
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

foreach part {operating_point loops distortion search} {
    source [file join blocks padbuf $part.tcl]
}

# Candidate search over the cells and the buffer's own parameters: the cheapest in supply current
# that meets every row, or the best near miss. The cell's own rows are judged at the buffer's tail
# current, from the same solver figures as the buffer's, so that cell and buffer agree.
set tried {}
set cells_tried {}
foreach cell_candidate $cell_list {
    use_cell $cell_candidate
    lassign [cell_parameters $cell_candidate] cell_words cell_units
    foreach itail [item $spec tail_currents] {
        set words [concat $cell_words [list I_tail [expr {1e6 * $itail}]]]
        set own [::secda::search::try_candidate $words $cell_units {cell_rows $gm_spec [cell_figures $itail]}]
        if {[dict exists $own failure]} {
            lappend cells_tried [dict replace $own data $cell_candidate]
            continue
        }
        lappend cells_tried [dict create parameters $words units [dict merge $cell_units {I_tail uA}] cost 0 rows $own \
            data $cell_candidate]
        foreach i_out [item $spec output_currents] {
            foreach l_driver [item $spec driver lengths] {
                foreach ratio [item $spec feedforward_ratios] {
                    foreach share [item $spec fast shares] {
                        foreach corner [item $spec fast corners] {
                            set arguments [list $itail $i_out $l_driver $ratio $share $corner]
                            lassign [parameters {*}$arguments] parameters units
                            set candidate [::secda::search::try_candidate $parameters $units [list evaluate {*}$arguments]]
                            dict set candidate parameters [concat $cell_words [dict get $candidate parameters]]
                            dict set candidate units [dict merge $cell_units [dict get $candidate units]]
                            if {![dict exists $candidate failure]} {
                                dict set candidate data cell $cell_candidate
                                dict for {row verdict} $own {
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
set rows_last [item $spec rows_last]
set model_chosen [::secda::search::best $tried $candidates_file $rows_last]

# Short bench runs on the best candidate of each of the best cells, in the search's order, whose
# figures decide where they and the model disagree. Candidates of one cell share its static
# figures, so the runs compare cells.
source [file join blocks padbuf short.tcl]
set ranked [short_ranked $tried $rows_last]
if {[lindex $ranked 0] ne $model_chosen} {
    error "short runs: the search's order does not start with its choice"
}
set cells_seen {}
set distinct {}
foreach candidate $ranked {
    if {[dict get $candidate data cell] ni $cells_seen} {
        lappend cells_seen [dict get $candidate data cell]
        lappend distinct $candidate
    }
}
set short [short_stage [concat $distinct [lmap candidate $ranked {expr {$candidate in $distinct ? [continue] : $candidate}}]] \
    $rows_last]
set chosen [dict get $short chosen candidate]
use_cell [dict get $chosen data cell]
puts "secda: trade of the short runs' candidates\n[short_text [short_trade $short]]"
set design [dict get $chosen data design]
set points [dict get $chosen data points]
set figures [dict get $chosen data figures]
set stages [dict get $chosen data stages]
set misses [::secda::search::misses_of $chosen]
set runners [lsort -command [list apply {{yield a b} {expr {[::secda::search::better $a $b $yield] ? -1 : 1}}} [item $spec rows_last]] \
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

# the distortion model's inputs at the chosen design, which its tests take up without a search
set lines [list "# generated by secda size padbuf (blocks/padbuf/size.tcl); do not edit"]
foreach name {frequency amplitude cell vcm junction nmos_model pmos_model design corners points stages} {
    lappend lines [list variable $name [set $name]]
}
::secda::write_file [file join build secda padbuf distortion_point.tcl] [join $lines \n]\n
