# The transconductor's candidates, their devices and their own rows

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root blocks gm_cell cell.tcl]

proc case_spec {args} {
    set spec [::secda::spec::read [file join $::root tests cases cell_candidates.spec]]
    foreach {key value} $args {
        dict set spec {*}$key $value
    }
    return $spec
}

# corner figures as the pair solver gives them, at tt and ss_cold
proc corner_figures {thd_tt thd_ss} {
    set one {gm0 150e-6 ripple_pct 8.0 noise_uv 150.0 gain_3sigma_db 0.02 headroom 0.2}
    return [dict create tt [dict merge $one [dict create thd_static_3sigma $thd_tt]] \
        ss_cold [dict merge $one [dict create thd_static_3sigma $thd_ss]]]
}

test cell-1 {every length with every area and tail, the area kept over the length} -body {
    lmap candidate [cell_candidates [case_spec]] {list [dict get $candidate l] [dict get $candidate narrow]}
} -result {{4 28} {4 40} {10 11.2} {10 16}}

test cell-7 {a narrow device off the generator's grid is drawn on it: 18 um2 at 4 um in four fingers} -body {
    lmap candidate [cell_candidates [case_spec {search lengths} 4 {search narrow_areas} {18 112}]] {dict get $candidate narrow}
} -result {4.52 28}

test cell-2 {an empty axis or a garbled value fails} -body {
    list [catch {cell_candidates [case_spec {search lengths} {}]} one] [string match "*lengths is empty*" $one] \
        [catch {cell_candidates [case_spec {search tail_widths} {1200 x}]} two] [string match "*'x'*" $two] \
        [catch {cell_candidates [case_spec {search narrow_areas} {-1}]} three] [string match "*'-1'*" $three] \
        [catch {cell_candidates [case_spec ratio 8.5]} four] [string match "*whole number*" $four]
} -result {1 1 1 1 1 1 1 1}

test cell-3 {devices: the wide device nine narrow ones, the narrow one two units, tails in whole fingers} -body {
    set devices [cell_devices [lindex [cell_candidates [case_spec]] 2] 5.0 2]
    list [dict get $devices M1 w] [dict get $devices M1 ng] [dict get $devices M2 w] [dict get $devices M2 ng] \
        [dict get $devices M5 w] [dict get $devices M5 ng] [dict get $devices M6 l]
} -result {100.8 36 11.2 4 1200 240 3}

test cell-4 {a unit finger past finger_max fails} -body {
    list [catch {cell_devices [lindex [cell_candidates [case_spec]] 1] 5.0 2} message] [string match "*wider than finger_max*" $message]
} -result {1 1}

test cell-5 {static THD just past the row at either corner, in both orders, is the miss} -body {
    set spec [case_spec]
    lmap figures [list [corner_figures 0.00099 0.00050] [corner_figures 0.00101 0.00050] [corner_figures 0.00050 0.00101]] {
        set verdict [dict get [cell_rows $spec $figures] thd_mismatch]
        list [format %.3f [dict get $verdict value]] [expr {[dict get $verdict margin] >= 0}]
    }
} -result {{0.099 1} {0.101 0} {0.101 0}}

test cell-6 {figures without ss_cold fail} -body {
    list [catch {cell_rows [case_spec] [dict remove [corner_figures 0.0005 0.0005] ss_cold]} message] \
        [string match "*no figures at ss_cold*" $message]
} -result {1 1}

cleanupTests
