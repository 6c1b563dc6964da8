# Design procedure of the transconductor cell
#
# Pair A (M1 wide on inp, M2 narrow on inn) and pair B (M3 wide on inn, M4 narrow on inp), each
# with its own tail (M5, M6) from the bias vbn. The inp devices drain to outp, the inn devices to
# outn. The cell is evaluated by the pair solver at the pad buffer's corners.

namespace import ::secda::record::record ::secda::record::formula ::secda::spec::item ::secda::spec::number \
    ::secda::spec::judge

set model [item $spec model]
set length [number $spec length]
set narrow [number $spec narrow]
set ratio [number $spec ratio]
set tail_w [number $spec tail width]
set tail_l [number $spec tail length]
set itail [number $spec tail_current]
set bias [item $spec bias]
set finger_max [number $spec finger_max]
set unit_fingers [number $spec unit_fingers]
set amplitude [number $spec amplitude]

if {$ratio != round($ratio)} {
    error "[dict get $spec _file]: ratio $ratio is not a whole number of narrow devices"
}

# the pad buffer's locked corners
set corners {}
foreach corner [dict get [::secda::spec::limits signoff/padbuf.limits.toml] corner] {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    lappend corners [dict create name [dict get $corner name] process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] res $res]
}

set cell [dict create model $model l $length ratio [expr {int($ratio)}] narrow $narrow \
    tail_model $model tail_w $tail_w tail_l $tail_l mismatch [item $spec mismatch]]
set options [dict create corners $corners vcm [number $spec input_cm] vdd [number $spec supply_typical] \
    drop [number $spec drain_drop] amplitude $amplitude headroom [number $spec headroom] \
    draws [number $spec draws] seed [number $spec seed] itail $itail bias $bias \
    cc 0.52e-12 frequency 3e6 residual 0.25 folder [file join build secda gm_cell runs]]
set figures [::secda::pair::evaluate $cell $options]

# one cell's noise is 1/sqrt(2) of the two cells' that the solver gives
set gm0 [lmap {name values} $figures {expr {1e6 * [dict get $values gm0]}}]
set ripple [lmap {name values} $figures {dict get $values ripple_pct}]
set noise [lmap {name values} $figures {expr {[dict get $values noise_uv] / sqrt(2.0)}}]
set sampled {}
set gains {}
foreach name {tt ss_cold} {
    lappend sampled [expr {100.0 * [dict get $figures $name thd_static_3sigma]}]
    lappend gains [dict get $figures $name gain_3sigma_db] [expr {-[dict get $figures $name gain_3sigma_db]}]
}
set spans [lmap {name values} $figures {expr {[dict get $values headroom] + [number $spec headroom]}}]
set candidate [dict create parameters [list L $length ratio $ratio] units {L um} cost 0 data {} rows [dict create \
    gm0 [judge $spec gm0 $gm0] ripple [judge $spec ripple $ripple] noise [judge $spec noise $noise] \
    thd_mismatch [judge $spec thd_mismatch $sampled] gain_mismatch [judge $spec gain_mismatch $gains] \
    tail_headroom [::secda::search::bound tail_headroom $spans min [number $spec headroom] V]]]
::secda::search::choose [list $candidate] $candidates_file

# devices: unit devices of unit_fingers fingers, the narrow device two units
set unit_width [expr {$narrow / 2.0}]
set finger [expr {$unit_width / $unit_fingers}]
if {$finger > $finger_max} {
    error "[dict get $spec _file]: a finger of $finger um is wider than finger_max $finger_max um"
}
set wide [expr {$narrow * $ratio}]
set tail_fingers [expr {int(ceil($tail_w / $finger_max))}]
set devices [dict create]
foreach {name width fingers} [list M1 $wide [expr {2 * $unit_fingers * int($ratio)}] M2 $narrow [expr {2 * $unit_fingers}] \
        M3 $wide [expr {2 * $unit_fingers * int($ratio)}] M4 $narrow [expr {2 * $unit_fingers}]] {
    dict set devices $name [dict create model $model w [format %.6g $width] l $length ng $fingers]
}
foreach name {M5 M6} {
    dict set devices $name [dict create model $model w [format %.6g $tail_w] l $tail_l ng $tail_fingers]
}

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
record L {L = the study's best candidate} {} $length um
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

set intro [list "The transconductor cell holds two unbalanced NMOS pairs with crossed outputs (M1 to M4) and their tails (M5, M6). The sizes are the best candidate of the transconductor study at L = $length um, with the width ratio rounded to $ratio. The figures come from the pair solver at the pad buffer's seven corners, with the tail current of a $bias bias."]
set result [dict create devices $devices predicted $predicted intro $intro \
    bench [dict create Mbias [dict create model $model w [format %.6g $tail_w] l $tail_l ng $tail_fingers] itail $itails] \
    nodes [dict create vbn $vb tail [dict get $point vs]] \
    figures [dict map {name values} $figures {dict filter $values key itail gm0 ripple_pct noise_uv thd_static_3sigma gain_3sigma_db headroom}] \
    condition [dict create corner tt temp 27 vdd [number $spec supply_typical] vcm [number $spec input_cm] \
        drain [expr {[number $spec supply_typical] - [number $spec drain_drop]}] iref $itail]]
