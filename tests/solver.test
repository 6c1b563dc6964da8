source [file join [file dirname [info script]] lib.tcl]

# An ideal square-law NMOS: id = beta/2 (vgs - vt)^2 above vt, no body effect, beta 1e-4 A/V^2
# for the table's 5 um. A trickle of 1e-15 A stands for the off state, and an output conductance
# of 1e-20 S for none, because the lookup takes logarithms of id and gds.
proc square_law_table {path} {
    set beta 1e-4
    set vt 0.5
    set axes [dict create l {2e-06 3e-06} vsb {0 0.5 1 1.5 2} vds {0 1 2 3} vgs {}]
    for {set index -100} {$index <= 300} {incr index} {
        dict lappend axes vgs [format %.6g [expr {$index * 0.01}]]
    }
    set lines [list "# secda device table" "# device sg13_hv_nmos" "# corner tt" "# temp 27" \
        "# library cornerMOShv.lib mos_tt" "# width 5e-06" "# deck square law" "# polarity n"]
    foreach axis {l vsb vds vgs} {
        lappend lines "# axis $axis [dict get $axes $axis]"
    }
    lappend lines "# columns l vsb vds vgs id gm gds gmb cgg cgs cgd vth vdsat" "# units m V V V A S S S F F F V V"
    foreach l [dict get $axes l] {
        foreach vsb [dict get $axes vsb] {
            foreach vds [dict get $axes vds] {
                foreach vgs [dict get $axes vgs] {
                    set overdrive [expr {max(0.0, $vgs - $vt)}]
                    lappend lines [format "%s %s %s %s %.12e %.12e 1e-20 0 1e-14 8e-15 -1e-16 %s %.6g" $l $vsb $vds $vgs \
                        [expr {$beta / 2.0 * $overdrive ** 2 + 1e-15}] [expr {$beta * $overdrive}] $vt $overdrive]
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set square [scratch square]
square_law_table [file join $square sg13_hv_nmos_tt_27.tbl]

# narrow device of the table's width, so sqrt(itail / beta) = 0.8 V and the band edge sits near 0.96 V
set square_cell {model sg13_hv_nmos l 2 ratio 9 narrow 5 tail_w 50 tail_l 2 mismatch {vt 7e-3 beta 5e-3}}
set square_condition {corner tt temp 27 vdd 3.3 vcm 1.65 drain 2.4 itail 64e-6}

proc with_tables {folder script} {
    set saved [expr {[info exists ::env(SECDA_TABLES)] ? $::env(SECDA_TABLES) : ""}]
    set ::env(SECDA_TABLES) $folder
    ::secda::table::forget
    try {
        uplevel 1 $script
    } finally {
        if {$saved eq ""} {
            unset ::env(SECDA_TABLES)
        } else {
            set ::env(SECDA_TABLES) $saved
        }
        ::secda::table::forget
    }
}

test solver-closed-1 {the loop error of gm = gm0 (1 - c v^2) has D = c A^2 / 4} -body {
    set grid {}
    set gm {}
    for {set index -120} {$index <= 120} {incr index} {
        set v [expr {$index * 0.01}]
        lappend grid $v
        lappend gm [expr {2e-4 * (1.0 - 0.01 * $v * $v)}]
    }
    set content [::secda::pair::loop_error $grid $gm 1.0]
    expr {abs($content / (0.01 / 4.0) - 1.0) < 0.02}
} -result 1

test solver-closed-2 {HD3 = (f / ft) c A^2 / 4, with the loop gain ft / f} -body {
    set expected [expr {20.0 * log10(3.0 / 55.0 * 0.01 / 4.0)}]
    format %.3f [expr {[::secda::pair::thd_db [expr {0.01 / 4.0}] [expr {55.0 / 3.0}] 1.0] - $expected}]
} -result 0.000

test solver-closed-3 {a feedforward residual of 0.1 takes 20 dB off; a zero loop gain fails} -body {
    list [format %.3f [expr {[::secda::pair::thd_db 0.01 10 1.0] - [::secda::pair::thd_db 0.01 10 0.1]}]] \
        [catch {::secda::pair::thd_db 0.01 0 1.0}]
} -result {20.000 1}

test solver-square-1 {on a square-law table the equiripple ratio is 9.45 (thesis on the pad buffer, chapter 3)} -body {
    with_tables $square {
        set ratio [::secda::pair::equiripple $square_cell $square_condition 6.0 14.0 0.01]
    }
    list [expr {abs($ratio / 9.4537 - 1.0) < 0.02}] [format %.2f $ratio]
} -match glob -result {1 *}

test solver-square-2 {on a square-law table the two tails carry 1.05 gm0 Vdmax, to 2 %} -body {
    with_tables $square {
        set gm [::secda::pair::cell_gm [::secda::pair::curve [dict replace $square_cell ratio 9.4537] $square_condition]]
    }
    set gm0 [dict get [::secda::pair::shape [dict get $gm vd] [dict get $gm gm]] gm0]
    set edge [::secda::pair::band_edge [dict get $gm vd] [dict get $gm gm]]
    set factor [expr {2.0 * [dict get $square_condition itail] / ($gm0 * $edge)}]
    list [expr {abs($factor / 1.05133 - 1.0) < 0.02}] [format %.3f $factor] [format %.3f $edge]
} -match glob -result {1 * *}

test solver-square-3 {the square-law cell's current is odd and its gm even} -body {
    with_tables $square {
        set gm [::secda::pair::cell_gm [::secda::pair::curve $square_cell $square_condition]]
    }
    set current [dict get $gm current]
    set values [dict get $gm gm]
    list [format %.3g [expr {[lindex $current 0] + [lindex $current end]}]] \
        [format %.3g [expr {[lindex $values 10] - [lindex $values end-10]}]]
} -result {0 0}

test solver-headroom-1 {a tail node just below VDSAT plus the headroom is a negative margin, just above a positive one} -body {
    set curve {vd {-1 0 1} vs {0.30001 0.4 0.5} vdsat {0.25 0.25 0.25}}
    set above [lindex [::secda::pair::headroom $curve 1.0 0.05] 0]
    dict set curve vs {0.29999 0.4 0.5}
    set below [lindex [::secda::pair::headroom $curve 1.0 0.05] 0]
    list [expr {$above > 0}] [expr {$below < 0}]
} -result {1 1}

test solver-headroom-2 {the least margin is found at either peak, and points past the amplitude are left out} -body {
    lmap case [list [::secda::pair::headroom {vd {-1.2 -1 0 1} vs {0.1 0.4 0.5 0.35} vdsat {0.25 0.25 0.25 0.25}} 1.0 0.05] \
        [::secda::pair::headroom {vd {-1 0 1 1.2} vs {0.35 0.5 0.4 0.1} vdsat {0.25 0.25 0.25 0.25}} 1.0 0.05]] {
        format "%.3f %g" {*}$case
    }
} -result {{0.050 1} {0.050 -1}}

test solver-reject-1 {a tail 1 mV below its headroom at one corner rejects the candidate, in either order} -body {
    set figures {tt {headroom 0.02 headroom_at 1.0} ss_hot {headroom -0.001 headroom_at -1.0}}
    set reversed {ss_hot {headroom -0.001 headroom_at -1.0} tt {headroom 0.02 headroom_at 1.0}}
    list [::secda::pair::rejection $figures] [::secda::pair::rejection $reversed] \
        [::secda::pair::rejection {tt {headroom 0.001 headroom_at 1.0}}]
} -result {{tail below VDSAT plus the headroom by 1 mV at ss_hot, vd -1.00 V} {tail below VDSAT plus the headroom by 1 mV at ss_hot, vd -1.00 V} {}}

test solver-reject-2 {figures without headroom, or none at all, fail} -body {
    list [catch {::secda::pair::rejection {tt {thd 1}}} message] $message [catch {::secda::pair::rejection {}}]
} -result {1 {rejection: corner tt has no headroom} 1}

test solver-noise-1 {a tail's current error reaches the output with the weight (k - 1) / (k + 1) of a square-law pair} -body {
    with_tables $square {
        set point [::secda::pair::solve $square_cell $square_condition [::secda::pair::bias $square_cell $square_condition] 0.0]
    }
    set weight [expr {[::secda::pair::response $point tail 1.0] / [dict get $point t id]}]
    format %.4f [expr {$weight / ((9.0 - 1.0) / (9.0 + 1.0))}]
} -result 1.0000

test solver-widths-1 {the wide device gets rdeg / ratio, also from whole numbers} -body {
    ::secda::pair::widths {narrow 2.25 ratio 11 rdeg 10}
} -result {24.75 2.25 0.9090909090909091 10}

test solver-noise-2 {a 1 kOhm resistor at 27 C gives 12.87 uV rms over 10 kHz to 10 MHz (4 k T R B by hand)} -body {
    format %.2f [expr {1e6 * sqrt([::secda::pair::resistor_noise 27 1000])}]
} -result 12.87

test solver-bias-1 {on a square law, 10 % more gm0 or 10 % more overdrive takes 21 % more tail current} -body {
    with_tables $square {
        set gm0 [::secda::pair::center_gm $square_cell $square_condition]
        set overdrive [::secda::pair::center_overdrive $square_cell $square_condition]
        set for_gm [::secda::pair::constant_gm_current $square_cell $square_condition [expr {1.1 * $gm0}]]
        set for_overdrive [::secda::pair::constant_overdrive_current $square_cell $square_condition [expr {1.1 * $overdrive}]]
    }
    lmap current [list $for_gm $for_overdrive] {format %.3f [expr {$current / [dict get $square_condition itail]}]}
} -result {1.210 1.210}

test solver-bias-2 {an overdrive no tail current reaches fails and names the corner} -body {
    with_tables $square {
        ::secda::pair::constant_overdrive_current $square_cell $square_condition -1.0
    }
} -returnCodes error -match glob -result {constant-overdrive bias: no tail current reaches -1 at tt 27 C*}

test solver-worst-1 {the worst corner is the one with the greatest figure, in both orders} -body {
    list [::secda::pair::worst {tt {thd 0.001} ss_hot {thd 0.002}} thd] \
        [::secda::pair::worst {ss_hot {thd 0.002} tt {thd 0.001}} thd]
} -result {{ss_hot 0.002} {ss_hot 0.002}}

test solver-worst-2 {a corner without the figure, or no corner at all, fails} -body {
    list [catch {::secda::pair::worst {tt {thd 1} ss_hot {gain 1}} thd} message] $message \
        [catch {::secda::pair::worst {} thd}]
} -result {1 {worst: corner ss_hot has no thd} 1}

test solver-tables-1 {a corner whose table is missing fails and names the table} -body {
    with_tables $square {
        ::secda::pair::curve $square_cell [dict replace $square_condition corner ss temp -40]
    }
} -returnCodes error -match glob -result {*sg13_hv_nmos_ss_-40.tbl: missing*}

test solver-static-1 {a threshold shift on the same device of both cells cancels; on one cell it does not} -body {
    with_tables $square {
        set curve [::secda::pair::curve [dict replace $square_cell ratio 9.4537] $square_condition]
    }
    set terms [::secda::pair::static_terms $curve 0.8]
    set both [::secda::pair::static_figures $terms 0.8 {in.A.vt_n 3.5e-3 fb.A.vt_n 3.5e-3}]
    set one [::secda::pair::static_figures $terms 0.8 {in.A.vt_n 3.5e-3}]
    list [expr {[dict get $both thd] < 1e-9}] [expr {[dict get $one thd] > 1e-5}] \
        [catch {::secda::pair::static_figures $terms 0.8 {in.C.vt_n 1e-3}} message] $message
} -result {1 1 1 {static_figures: no mismatch parameter in.C.vt_n}}

cleanupTests
