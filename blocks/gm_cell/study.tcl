# Transconductor study: each candidate cell at every locked corner of the pad buffer
#
#   tclsh blocks/gm_cell/study.tcl list            names of the candidates
#   tclsh blocks/gm_cell/study.tcl run NAME        build/study/transconductor/NAME.result
#   tclsh blocks/gm_cell/study.tcl report          doc/study/transconductor_runs.rst from the results

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root secda]
package require secda
cd $root

set results_folder build/study/transconductor
set report_file doc/study/transconductor_runs.rst
set record_file doc/study/transconductor_record.rst

# Design inputs shared by every candidate. Cc and the feedforward residual come from the plan's
# budget for the buffer; the loop gain at 3 MHz follows each candidate's gm0 at each corner.
set common [dict create vcm 1.65 vdd 3.3 drop 0.9 amplitude 1.0 headroom 0.05 draws 400 seed 20261224 \
    cc 0.52e-12 frequency 3e6 residual 0.25]
set mismatch {vt 7e-3 beta 5e-3}

# name, what it tries, cell, tail current per pair, bias; a ratio of "equiripple" is solved at tt, 27 C
set candidates [list \
    plain "two balanced pairs, the same total width and current as the reference" \
        [dict create l 2 ratio 1 narrow 13.5 tail_w 300 tail_l 3] 113.6e-6 fixed \
    reference "unbalanced pairs near the plan's second prototype, L 2 um, narrow 2.25 um" \
        [dict create l 2 ratio 11 narrow 2.25 tail_w 300 tail_l 3] 113.6e-6 fixed \
    equiripple_l2 "equiripple ratio at L 2 um" \
        [dict create l 2 ratio equiripple narrow 2.25 tail_w 300 tail_l 3] 113.6e-6 fixed \
    equiripple_l4 "equiripple ratio at L 4 um, narrow 4.5 um (the same W/L, four times the area)" \
        [dict create l 4 ratio equiripple narrow 4.5 tail_w 300 tail_l 3] 113.6e-6 fixed \
    degenerated "reference with 2 kOhm on the narrow device and 2 kOhm / ratio on the wide one" \
        [dict create l 2 ratio 11 narrow 2.25 tail_w 300 tail_l 3 rdeg 2000] 113.6e-6 fixed \
    narrow_18 "narrow device of 18 um2 (4.5 / 4 um)" \
        [dict create l 4 ratio 11 narrow 4.5 tail_w 300 tail_l 3] 113.6e-6 fixed \
    narrow_60 "narrow device of 60 um2 (15 / 4 um), lower overdrive" \
        [dict create l 4 ratio 11 narrow 15 tail_w 300 tail_l 3] 113.6e-6 fixed \
    narrow_72 "narrow device of 72 um2 (9 / 8 um), the reference's W/L" \
        [dict create l 8 ratio 11 narrow 9 tail_w 300 tail_l 3] 113.6e-6 fixed \
    tail_small "reference with 108 um2 tails (36 / 3 um)" \
        [dict create l 2 ratio 11 narrow 2.25 tail_w 36 tail_l 3] 113.6e-6 fixed \
    tail_large "reference with 1200 um2 tails (400 / 3 um)" \
        [dict create l 2 ratio 11 narrow 2.25 tail_w 400 tail_l 3] 113.6e-6 fixed \
    constant_gm "reference with the tail current of a constant-gm bias from an rppd" \
        [dict create l 2 ratio 11 narrow 2.25 tail_w 300 tail_l 3] 113.6e-6 constant_gm \
    narrow_60_cgm "narrow device of 60 um2 with a constant-gm bias" \
        [dict create l 4 ratio 11 narrow 15 tail_w 300 tail_l 3] 113.6e-6 constant_gm \
    equiripple_l8 "equiripple ratio at L 8 um, narrow 9 um (72 um2, the reference's W/L)" \
        [dict create l 8 ratio equiripple narrow 9 tail_w 300 tail_l 3] 113.6e-6 fixed \
    narrow_72_wide_tail "narrow device of 72 um2 with 1800 um2 tails (600 / 3 um), for headroom" \
        [dict create l 8 ratio 11 narrow 9 tail_w 600 tail_l 3] 113.6e-6 fixed \
    narrow_72_less_current "narrow device of 72 um2 with 100 uA tails, for headroom" \
        [dict create l 8 ratio 11 narrow 9 tail_w 300 tail_l 3] 100e-6 fixed \
    narrow_36 "narrow device of 36 um2 (9 / 4 um), twice the reference's W/L, for headroom" \
        [dict create l 4 ratio 11 narrow 9 tail_w 300 tail_l 3] 113.6e-6 fixed \
    narrow_72_short_tail "narrow device of 72 um2 with 600 um2 tails at L 1 um (600 / 1 um), for headroom" \
        [dict create l 8 ratio 11 narrow 9 tail_w 600 tail_l 1] 113.6e-6 fixed \
    equiripple_l8_short_tail "equiripple ratio at L 8 um with 1200 um2 tails at L 1 um (1200 / 1 um)" \
        [dict create l 8 ratio equiripple narrow 9 tail_w 1200 tail_l 1] 113.6e-6 fixed \
    equiripple_l8_short_tail_cgm "the same with the tail current of a constant-gm bias" \
        [dict create l 8 ratio equiripple narrow 9 tail_w 1200 tail_l 1] 113.6e-6 constant_gm \
    equiripple_l8_overdrive "equiripple ratio at L 8 um with a tail current that holds the pairs' overdrive" \
        [dict create l 8 ratio equiripple narrow 9 tail_w 300 tail_l 3] 113.6e-6 constant_overdrive \
    equiripple_l8_short_tail_overdrive "equiripple ratio at L 8 um, 1200 / 1 um tails, a tail current that holds the overdrive" \
        [dict create l 8 ratio equiripple narrow 9 tail_w 1200 tail_l 1] 113.6e-6 constant_overdrive \
    equiripple_l10_overdrive "equiripple ratio at L 10 um, narrow 11.25 um (112 um2), a tail current that holds the overdrive" \
        [dict create l 10 ratio equiripple narrow 11.25 tail_w 300 tail_l 3] 113.6e-6 constant_overdrive \
    equiripple_l10_overdrive_wide_tail "the same with 1800 um2 tails (600 / 3 um)" \
        [dict create l 10 ratio equiripple narrow 11.25 tail_w 600 tail_l 3] 113.6e-6 constant_overdrive \
    equiripple_l10_overdrive_large_tail "the same with 3600 um2 tails (1200 / 3 um)" \
        [dict create l 10 ratio equiripple narrow 11.25 tail_w 1200 tail_l 3] 113.6e-6 constant_overdrive \
]

proc candidate {name} {
    global candidates
    foreach {candidate about cell itail bias} $candidates {
        if {$candidate eq $name} {
            return [list $about $cell $itail $bias]
        }
    }
    error "study: no candidate '$name'"
}

proc corners {} {
    set limits [::secda::spec::limits signoff/padbuf.limits.toml]
    set corners {}
    foreach corner [dict get $limits corner] {
        set res typ
        if {[dict exists $corner res]} {
            set res [dict get $corner res]
        }
        lappend corners [dict create name [dict get $corner name] process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] res $res]
    }
    return $corners
}

proc run {name} {
    global common mismatch results_folder
    lassign [candidate $name] about cell itail bias
    dict set cell model sg13_hv_nmos
    dict set cell mismatch $mismatch
    set options [dict merge $common [dict create corners [corners] itail $itail bias $bias \
        folder [file join $results_folder $name.runs]]]
    set started [clock milliseconds]
    if {[dict get $cell ratio] eq "equiripple"} {
        set typical [dict create corner tt temp 27 vdd [dict get $common vdd] vcm [dict get $common vcm] \
            drain [expr {[dict get $common vdd] - [dict get $common drop]}] itail $itail]
        dict set cell ratio [format %.3f [::secda::pair::equiripple $cell $typical 4.0 14.0 0.01]]
    }
    # a candidate whose curves leave the tables is kept with its reason
    set failure ""
    set figures {}
    if {[catch {::secda::pair::evaluate $cell $options} figures]} {
        if {![string match "lookup outside the table*" $figures]} {
            error $figures $::errorInfo
        }
        set failure $figures
        set figures {}
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text "# generated by blocks/gm_cell/study.tcl run $name on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC\n"
    append text [list set about $about] \n [list set cell $cell] \n [list set options [dict remove $options corners]] \n
    append text [list set figures $figures] \n [list set failure $failure] \n [list set seconds $seconds] \n
    ::secda::write_file [file join $results_folder $name.result] $text
    puts "study: $name in $seconds s"
}

proc load_result {name} {
    global results_folder
    set path [file join $results_folder $name.result]
    if {![file readable $path]} {
        error "study: no result for $name ($path); run tclsh blocks/gm_cell/study.tcl run $name"
    }
    set reader [interp create -safe]
    set channel [open $path r]
    interp eval $reader [read $channel]
    close $channel
    set result [dict create]
    foreach key {about cell options figures failure seconds} {
        dict set result $key [interp eval $reader [list set $key]]
    }
    interp delete $reader
    return $result
}

proc db {ratio} {
    return [format %.1f [expr {20.0 * log10($ratio)}]]
}

proc table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc report {} {
    global candidates report_file common
    set summary {}
    set sections {}
    set best ""
    foreach {name about cell itail bias} $candidates {
        set result [load_result $name]
        set figures [dict get $result figures]
        set cell [dict get $result cell]
        if {[dict get $result failure] ne ""} {
            lappend summary [list $name [format %.3g [dict get $cell ratio]] - - - - - - \
                "rejected: [dict get $result failure] (the curves span +-1.2 V)"]
            continue
        }
        lassign [::secda::pair::worst $figures thd_total] thd_corner thd_worst
        lassign [::secda::pair::worst $figures gain_3sigma_db] gain_corner gain_worst
        set static_worst [lindex [::secda::pair::worst $figures thd_static_3sigma] 1]
        set feedforward_worst [lindex [::secda::pair::worst $figures thd_feedforward] 1]
        set plain_worst [lindex [::secda::pair::worst $figures thd_plain] 1]
        lassign [::secda::pair::worst $figures noise_uv] noise_corner noise_worst
        set reason [::secda::pair::rejection $figures]
        set rejected [expr {$reason ne ""}]
        set headroom [lindex [lsort -real [lmap {corner values} $figures {dict get $values headroom}]] 0]
        lappend summary [list $name [format %.3g [dict get $cell ratio]] [db $plain_worst] [db $feedforward_worst] \
            [db $static_worst] "[db $thd_worst] ($thd_corner)" "[format %.3f $gain_worst] ($gain_corner)" \
            "[format %.0f $noise_worst] ($noise_corner)" \
            [expr {$rejected ? "rejected: $reason" : [format %+.3f $headroom]}]]
        if {!$rejected && ($best eq "" || $thd_worst < [lindex $best 1])} {
            set best [list $name $thd_worst $thd_corner $gain_worst $gain_corner]
        }
        set rows {}
        dict for {corner values} $figures {
            dict with values {}
            lappend rows [list $corner [format %.1f [expr {1e6 * $itail}]] [format %.3f $tail_node] \
                [format %+.3f $headroom] [format %.1f [expr {1e6 * $gm0}]] [format %.1f $ripple_pct] \
                [format %.1f $loop_gain] [db $thd_plain] [db $thd_feedforward] [db $thd_static_3sigma] \
                [db $thd_total] [format %.3f $gain_3sigma_db] [format %.0f $noise_uv]]
        }
        set sizes [dict get $result cell]
        set title "$name: $about"
        lappend sections $title [string repeat - [string length $title]] "" \
            [format "L %s um, narrow %s um, ratio %s, tails %s / %s um, %s uA per tail, %s bias%s. Evaluated in %.0f s." \
                [dict get $sizes l] [dict get $sizes narrow] [dict get $sizes ratio] [dict get $sizes tail_w] \
                [dict get $sizes tail_l] [format %.1f [expr {1e6 * $itail}]] [string map {_ -} $bias] \
                [expr {[dict exists $sizes rdeg] ? ", [dict get $sizes rdeg] ohm degeneration" : ""}] \
                [dict get $result seconds]] "" \
            [table {corner {I_tail (uA)} {tail node (V)} {headroom (V)} {gm0 (uS)} {ripple (%)} {loop gain} \
                {THD plain (dB)} {THD feedforward (dB)} {THD static 3 sigma (dB)} {THD total (dB)} {gain 3 sigma (dB)} {noise (uV)}} $rows] ""
    }
    set lines [list "Transconductor candidates" "=========================" "" \
        "This file is generated by \`\`tclsh blocks/gm_cell/study.tcl report\`\` from the results of \`\`make study\`\`; edit the study script, never this file." ""]
    lappend lines [table {candidate ratio {THD plain, worst (dB)} {THD feedforward, worst (dB)} {THD static 3 sigma, worst (dB)} \
        {THD total, worst (dB)} {gain 3 sigma, worst (dB)} {noise, worst (uV)} {least headroom (V)}} $summary] ""
    if {$best ne ""} {
        lassign $best name thd corner gain gain_corner
        lappend lines [format "The best candidate by its worst total THD is %s, with %s dB at %s; its worst gain error at 3 sigma is %.3f dB at %s." \
            $name [db $thd] $corner $gain $gain_corner] ""
    }
    lappend lines {*}$sections
    ::secda::write_file $report_file [join $lines \n]\n
    puts "study: $report_file written"
    if {$best ne ""} {
        record_best [lindex $best 0] [lindex $best 2]
    }
}

# the equations behind the best candidate's figures at its worst corner, as a design record
proc record_best {name corner} {
    global record_file
    set result [load_result $name]
    set cell [dict get $result cell]
    set options [dict get $result options]
    set values [dict get $result figures $corner]
    namespace eval ::study {
        namespace import ::secda::record::record ::secda::record::formula
    }
    ::secda::record::clear
    namespace eval ::study [list set cell $cell]
    namespace eval ::study [list set options $options]
    namespace eval ::study [list set values $values]
    namespace eval ::study {
        set l [dict get $cell l]
        set narrow [dict get $cell narrow]
        set ratio [dict get $cell ratio]
        record I_tail {I_tail at this corner, from the bias} [list bias_fixed [expr {[dict get $options bias] eq "fixed"}]] [dict get $values itail] A
        record V_tail {common source node at vd = 0, solved from the tables} {} [dict get $values tail_node] V
        record headroom {least V_tail - VDSAT_tail - headroom over |vd| <= A} [list A [dict get $options amplitude] headroom [dict get $options headroom]] [dict get $values headroom] V
        record gm0 {gm of the cell at vd = 0, from the linearised pairs} {} [dict get $values gm0] S
        record D {harmonic content (2 to 9) of cos(wt) gm0 / gm(A sin(wt)), by DFT over 64 points} [list A [dict get $options amplitude]] [dict get $values content] 1
        set loop [formula T_f {gm0 / (2 * pi * Cc * f)} [list gm0 [dict get $values gm0] Cc [dict get $options cc] f [dict get $options frequency]] 1 "loop gain of the Miller loop at f"]
        set plain [formula THD_plain {D / T_f} [list D [dict get $values content] T_f $loop] 1]
        set feedforward [formula THD_feedforward {D * r / T_f} [list D [dict get $values content] r [dict get $options residual] T_f $loop] 1 "r is the Miller current left to the cells"]
        formula sigma_VT_narrow {A_VT / sqrt(W_narrow * L)} [list A_VT [dict get $cell mismatch vt] W_narrow $narrow L $l] V
        formula sigma_VT_wide {A_VT / sqrt(ratio * W_narrow * L)} [list A_VT [dict get $cell mismatch vt] ratio $ratio W_narrow $narrow L $l] V
        record THD_static_3sigma {mean + 3 sigma of the linear THD of vout - vin = (dI_in - dI_fb) / gm, over 400 fixed-seed draws of VT, beta and tail errors of both cells} \
            [list draws [dict get $options draws] seed [dict get $options seed]] [dict get $values thd_static_3sigma] 1
        formula THD_total {sqrt(THD_feedforward^2 + THD_static_3sigma^2)} [list THD_feedforward $feedforward THD_static_3sigma [dict get $values thd_static_3sigma]] 1 "the static and dynamic errors taken as uncorrelated"
        formula THD_total_dB {20 * log10(THD_total)} [list THD_total [dict get $values thd_total]] dB
        record gain_3sigma {|mean| + 3 sigma of the gain error of the same draws} {} [dict get $values gain_3sigma_db] dB
        record noise {sqrt(4 sum (dI_A/dx_j)^2 S_j) / gm0 over 10 kHz to 10 MHz, x_j each device's threshold or the tail current} {} [expr {1e-6 * [dict get $values noise_uv]}] V
    }
    set title "Design record of the best candidate, $name, at $corner"
    set text [::secda::record::rst gm_cell $title {} \
        "This record is generated by \`\`tclsh blocks/gm_cell/study.tcl report\`\` from the study's results; edit the study script, never this file."]
    ::secda::write_file $record_file $text
    puts "study: $record_file written"
}

switch -- [lindex $argv 0] {
    list {
        puts [join [lmap {name about cell itail bias} $candidates {set name}] \n]
    }
    run {
        run [lindex $argv 1]
    }
    report {
        report
    }
    default {
        puts stderr "usage: tclsh blocks/gm_cell/study.tcl list | run NAME | report"
        exit 1
    }
}
