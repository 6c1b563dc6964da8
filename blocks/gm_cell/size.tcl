# Design procedure of the transconductor cell
#
# Pair A (M1 wide on inp, M2 narrow on inn) and pair B (M3 wide on inn, M4 narrow on inp), each
# with its own tail (M5, M6) from the bias vbn. The inp devices drain to outp, the inn devices to
# outn. The cell is evaluated by the pair solver at the pad buffer's corners.

namespace import ::secda::record::record ::secda::record::formula ::secda::spec::item ::secda::spec::number \
    ::secda::spec::judge

source [file join blocks gm_cell cell.tcl]
set model [item $spec model]
set ratio [number $spec ratio]
set tail_l [number $spec tail length]
set bias [item $spec bias]
set finger_max [number $spec finger_max]
set unit_fingers [number $spec unit_fingers]
set amplitude [number $spec amplitude]

# the pad buffer's locked corners
set corners {}
foreach corner [dict get [::secda::spec::limits signoff/padbuf.limits.toml] corner] {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    lappend corners [dict create name [dict get $corner name] process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] res $res]
}

# The pad buffer's sizing chose the cell among the candidates, with the buffer's rows and the
# cell's own, and its tail current; the cell must be one of the candidates as this .spec lists
# them now.
set chosen_cell [dict get [::secda::read_sizes padbuf] figures cell]
set cell ""
foreach candidate [cell_candidates $spec] {
    if {[dict get $candidate l] == [dict get $chosen_cell l] && [dict get $candidate narrow] == [dict get $chosen_cell narrow]
            && [dict get $candidate tail_w] == [dict get $chosen_cell tail_w]} {
        set cell $candidate
    }
}
if {$cell eq ""} {
    error "the pad buffer's sizes chose L [dict get $chosen_cell l] um, narrow [dict get $chosen_cell narrow] um,\
        tail [dict get $chosen_cell tail_w] um, which is no candidate of [dict get $spec _file]; size padbuf again"
}
set length [dict get $cell l]
set narrow [dict get $cell narrow]
set tail_w [dict get $cell tail_w]

set itail [dict get $chosen_cell itail]
set options [cell_own_options $spec $corners $itail [file join build secda gm_cell runs]]
set figures [::secda::pair::evaluate $cell $options]
lassign [cell_parameters $cell] parameters units
set candidate [dict create parameters $parameters units $units cost 0 data {} rows [cell_rows $spec $figures]]
set chosen [::secda::search::best [list $candidate] $candidates_file]
set misses [::secda::search::misses_of $chosen]

set devices [cell_devices $cell $finger_max $unit_fingers]
set unit_width [expr {$narrow / 2.0}]
set tail_fingers [dict get $devices M5 ng]

# operating point at tt, 27 C, zero differential input, from the solver's centre point
set typical [dict create corner tt temp 27 vdd [number $spec supply_typical] vcm [number $spec input_cm] \
    drain [expr {[number $spec supply_typical] - [number $spec drain_drop]}] itail $itail]
set vb [::secda::pair::bias $cell $typical]
set point [::secda::pair::solve $cell $typical $vb 0.0]
set predicted [dict create]
foreach {names key} {{M1 M3} w {M2 M4} n {M5 M6} t} {
    set device [dict get $point $key]
    foreach name $names {
        dict set predicted $name [dict create vgs [dict get $device vgs] vds [dict get $device vds] \
            vsb [dict get $device vsb] id [dict get $device id] gm [dict get $device gm] \
            gds [dict get $device gds]]
    }
}

# record
record L {L = the pad buffer's choice among the candidates} {} $length um
formula W_wide {ratio * W_narrow} [list ratio $ratio W_narrow $narrow] um
formula W_unit {W_narrow / 2} [list W_narrow $narrow] um "the narrow device is two units"
formula W_finger {W_unit / fingers} [list W_unit $unit_width fingers $unit_fingers] um
formula ng_tail {ceil(W_tail / finger_max)} [list W_tail $tail_w finger_max $finger_max] 1
record V_bn {VGS of a diode of the tail's size at I_tail, tt, 27 C} [list I_tail $itail] $vb V
record V_tail {common source node at vd = 0, tt, 27 C, solved from the tables} {} [dict get $point vs] V
set itails [dict create]
dict for {name values} $figures {
    dict set itails $name [dict get $values itail]
    record I_tail_$name "tail current at $name, from the $bias bias" {} [dict get $values itail] A
}
foreach {label key unit scale sense} {gm0 gm0 uS 1e6 least ripple ripple_pct % 1 greatest \
        noise_two_cells noise_uv uV 1 greatest thd_static_3sigma thd_static_3sigma % 100 greatest \
        gain_3sigma gain_3sigma_db dB 1 greatest headroom headroom V 1 least} {
    set where ""
    dict for {name values} $figures {
        set value [expr {$scale * [dict get $values $key]}]
        if {$where eq "" || ($sense eq "least" ? $value < $extreme : $value > $extreme)} {
            set where $name
            set extreme $value
        }
    }
    record ${label}_$sense "$sense $label over the corners, at $where, from the pair solver" {} $extreme $unit
}

set intro [list "The transconductor cell holds two unbalanced NMOS pairs with crossed outputs (M1 to M4) and their tails (M5, M6). The pad buffer's sizing chose this candidate, L = $length um with a narrow device of $narrow um and tails of $tail_w um, among the [llength [cell_candidates $spec]] of the cell's .spec, with the width ratio $ratio. The figures come from the pair solver at the pad buffer's seven corners, with the tail current of a $bias bias. [expr {[llength $misses] ? "It misses [join $misses {; }]." : "It meets every target."}]"]
set result [dict create devices $devices predicted $predicted intro $intro \
    bench [dict create Mbias [dict create model $model w [format %.6g $tail_w] l $tail_l ng $tail_fingers] itail $itails] \
    nodes [dict create vbn $vb tail [dict get $point vs]] \
    figures [dict map {name values} $figures {dict filter $values key itail gm0 ripple_pct noise_uv thd_static_3sigma gain_3sigma_db headroom}] \
    condition [dict create corner tt temp 27 vdd [number $spec supply_typical] vcm [number $spec input_cm] \
        drain [expr {[number $spec supply_typical] - [number $spec drain_drop]}] iref $itail]]
