# Pad buffer compensation probe: sign-off decks run again with one part of the design resized
#
#   tclsh blocks/padbuf/compensation_probe.tcl [-decks DIR] [-out DIR] [-jobs N] CORNER BENCH [VARIANT ...]
#   tclsh blocks/padbuf/compensation_probe.tcl list | report [DIR]
#
# DIR holds BENCH/CORNER/{run.sp,cells.spice} and the .spiceinit copied out of a
# signoff sim ... --schematic --samples 0 run, because every signoff run empties its own folder.

package require Tcl 8.6

namespace eval ::padbuf::probe {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # passive constants of padbuf.spec: rppd sheet (Ohm), ends (Ohm um), width bias (um) and
    # cap_cmim area (fF/um2) and perimeter (fF/um) terms
    variable passives {sheet 260.0 end 70.0 width_bias 0.006 area 1.5 perimeter 0.19}

    # Each edit is {kind subckt element factor ?reference?}:
    #   width  MOS width and finger count times factor
    #   length MOS length times factor
    #   area   MOS width and length times the square root of factor, fingers likewise
    #   cap    cap_cmim square drawn for factor times the capacitance of reference (itself by default)
    #   rppd   rppd length drawn for factor times its resistance
    variable variants [dict create built {}]

    # Cc and Cff times scale, Rz over it (so the zero stays), and Rz times rz on top
    proc compensation {scale {rz 1.0}} {
        set edits {}
        foreach element {XCC1 XCC2 XCF1 XCF2} {
            lappend edits [list cap padbuf_core $element $scale]
        }
        foreach element {XRZ1 XRZ2} {
            lappend edits [list rppd padbuf_core $element [expr {$rz / $scale}]]
        }
        return $edits
    }

    proc devices {kind subckt elements factor} {
        return [lmap element $elements {list $kind $subckt $element $factor}]
    }

    # The tails mirror MB1, so narrower MB1 and MB3 give more tail current with the tails' own
    # size kept; MB3 stays equal to MB1 so that the PMOS bias leg keeps its 20 uA. The cells' gm
    # is kept, if asked, by W/L of the pair devices over the same ratio, through their width or
    # their length.
    proc tail_current {ratio {keep_gm ""}} {
        set edits [devices width padbuf_core {XMB1 XMB3} [expr {1.0 / $ratio}]]
        switch $keep_gm {
            width {lappend edits {*}[devices width gm_cell {XM1 XM2 XM3 XM4} [expr {1.0 / $ratio}]]}
            length {lappend edits {*}[devices length gm_cell {XM1 XM2 XM3 XM4} $ratio]}
        }
        return $edits
    }

    set cff_cc [list {cap padbuf_core XCF1 1.0 XCC1} {cap padbuf_core XCF2 1.0 XCC2}]
    set output_stage {XMD1 XMD2 XMK1 XMK2 XMF1 XMF2}
    foreach scale {0.8 0.65 0.5} {
        dict set variants comp_$scale [compensation $scale]
        dict set variants comp_${scale}_cff_cc [concat [compensation $scale] $cff_cc]
        foreach ratio {1.2} {
            dict set variants comp_${scale}_out_$ratio [concat [compensation $scale] \
                [devices width padbuf_core $output_stage $ratio]]
        }
    }
    foreach rz {0.7 1.4} {
        dict set variants comp_0.8_rz_$rz [compensation 0.8 $rz]
    }
    dict set variants cff_cc $cff_cc
    foreach ratio {1.25 1.5 0.8} {
        dict set variants tail_$ratio [tail_current $ratio]
        dict set variants tail_${ratio}_gm_kept [tail_current $ratio width]
    }
    dict set variants tail_1.25_gm_kept_by_length [tail_current 1.25 length]
    foreach scale {0.8 0.65} {
        dict set variants tail_1.25_gm_kept_comp_$scale [concat [tail_current 1.25 width] [compensation $scale]]
    }
    foreach ratio {0.8 0.64 0.5} {
        dict set variants pairs_width_$ratio [devices width gm_cell {XM1 XM2 XM3 XM4} $ratio]
    }
    dict set variants pairs_width_0.8_comp_0.9 [concat [devices width gm_cell {XM1 XM2 XM3 XM4} 0.8] [compensation 0.9]]
    dict set variants tail_1.25_pairs_width_0.64 [concat [tail_current 1.25] [devices width gm_cell {XM1 XM2 XM3 XM4} 0.64]]
    dict set variants tail_1.5_gm_kept_comp_0.8 [concat [tail_current 1.5 width] [compensation 0.8]]
    dict set variants tail_1.5_gm_kept_out_0.8 [concat [tail_current 1.5 width] [devices width padbuf_core $output_stage 0.8]]
    foreach ratio {0.9 1.1} {
        dict set variants tail_1.5_gm_kept_narrow_$ratio [concat [tail_current 1.5 width] \
            [devices width gm_cell {XM2 XM4} $ratio]]
    }
    foreach {ratio scale} {0.64 0.8 0.5 0.7} {
        dict set variants pairs_width_${ratio}_comp_$scale [concat [devices width gm_cell {XM1 XM2 XM3 XM4} $ratio] \
            [compensation $scale]]
    }
    dict set variants tail_1.25_pairs_width_0.64_comp_0.8 [concat [tail_current 1.25] \
        [devices width gm_cell {XM1 XM2 XM3 XM4} 0.64] [compensation 0.8]]
    foreach ratio {0.8 1.2} {
        dict set variants loads_$ratio [devices width padbuf_core {XML1 XML2 XML3 XML4} $ratio]
    }
    dict set variants steered_0.5 [devices width padbuf_core {XMS1 XMS2} 0.5]
    foreach ratio {0.8 1.2} {
        dict set variants out_$ratio [devices width padbuf_core $output_stage $ratio]
    }

    # Pairs and tails drawn smaller or larger with W/L kept. The tails' mirror MB1 and MB3 go
    # with the tails, so their current stays.
    proc pairs_area {factor} {
        return [devices area gm_cell {XM1 XM2 XM3 XM4} $factor]
    }
    proc tails_area {factor} {
        return [concat [devices area gm_cell {XM5 XM6} $factor] [devices area padbuf_core {XMB1 XMB3} $factor]]
    }
    foreach factor {2 0.5 0.25 0.16} {
        dict set variants pairs_area_$factor [pairs_area $factor]
    }
    foreach factor {2 0.5} {
        dict set variants tails_area_$factor [tails_area $factor]
    }
    dict set variants wide_area_0.25 [devices area gm_cell {XM1 XM3} 0.25]
    dict set variants narrow_area_0.25 [devices area gm_cell {XM2 XM4} 0.25]
    dict set variants comp_0.35 [compensation 0.35]
    foreach rz {0.7 1.4} {
        dict set variants comp_0.5_rz_$rz [compensation 0.5 $rz]
    }
    foreach {factor scale} {0.5 0.65 0.25 0.8 0.25 0.65 0.25 0.5 0.16 0.5 0.16 0.35} {
        dict set variants pairs_area_${factor}_comp_$scale [concat [pairs_area $factor] [compensation $scale]]
    }
    dict set variants tails_area_0.5_comp_0.65 [concat [tails_area 0.5] [compensation 0.65]]
    dict set variants pairs_area_0.25_tails_area_0.5_comp_0.5 [concat [pairs_area 0.25] [tails_area 0.5] \
        [compensation 0.5]]

    # the tails' current, the pairs' area and the compensation together
    set narrow [devices width gm_cell {XM2 XM4} 0.9]
    foreach ratio {1.25 1.4 1.5} {
        foreach {factor scale} {0.25 0.5 0.25 0.65 0.16 0.5} {
            set edits [concat [pairs_area $factor] [tail_current $ratio width] [compensation $scale]]
            dict set variants tail_${ratio}_gm_kept_pairs_area_${factor}_comp_$scale $edits
            dict set variants tail_${ratio}_gm_kept_narrow_0.9_pairs_area_${factor}_comp_$scale [concat $edits $narrow]
        }
    }

    # Wider or shorter tails, with their mirror alike, lower the tails' VDSAT at the same current.
    proc tails_drawn {kind factor} {
        return [concat [devices $kind gm_cell {XM5 XM6} $factor] [devices $kind padbuf_core {XMB1 XMB3} $factor]]
    }
    foreach ratio {1.25 1.5} {
        dict set variants tail_${ratio}_gm_kept_tails_width_2 [concat [tail_current $ratio width] [tails_drawn width 2]]
        foreach scale {0.5 0.65} {
            dict set variants tail_${ratio}_gm_kept_tails_width_2_pairs_area_0.25_comp_$scale [concat [pairs_area 0.25] \
                [tail_current $ratio width] [tails_drawn width 2] [compensation $scale]]
        }
    }
    dict set variants tail_1.4_gm_kept_tails_width_2_pairs_area_0.25_comp_0.5 [concat [pairs_area 0.25] \
        [tail_current 1.4 width] [tails_drawn width 2] [compensation 0.5]]
    dict set variants tail_1.5_gm_kept_tails_width_3_pairs_area_0.25_comp_0.5 [concat [pairs_area 0.25] \
        [tail_current 1.5 width] [tails_drawn width 3] [compensation 0.5]]
    dict set variants tail_1.5_gm_kept_tails_length_0.67_pairs_area_0.25_comp_0.5 [concat [pairs_area 0.25] \
        [tail_current 1.5 width] [tails_drawn length 0.67] [compensation 0.5]]

    # less overdrive at ss_hot: a smaller step of the tail current, or wider narrow devices
    foreach scale {0.5 0.65} {
        dict set variants tail_1.1_gm_kept_pairs_area_0.25_comp_$scale [concat [pairs_area 0.25] \
            [tail_current 1.1 width] [compensation $scale]]
        foreach ratio {1.1 1.2} {
            dict set variants tail_1.25_gm_kept_narrow_${ratio}_pairs_area_0.25_comp_$scale [concat [pairs_area 0.25] \
                [tail_current 1.25 width] [compensation $scale] [devices width gm_cell {XM2 XM4} $ratio]]
        }
    }
    dict set variants tail_1.1_gm_kept_narrow_1.1_pairs_area_0.25_comp_0.65 [concat [pairs_area 0.25] \
        [tail_current 1.1 width] [compensation 0.65] [devices width gm_cell {XM2 XM4} 1.1]]
    dict set variants tail_1.25_gm_kept_pairs_area_0.16_comp_0.65 [concat [pairs_area 0.16] \
        [tail_current 1.25 width] [compensation 0.65]]
    dict set variants tail_1.25_gm_kept_narrow_1.05_pairs_area_0.16_comp_0.45 [concat [pairs_area 0.16] \
        [tail_current 1.25 width] [compensation 0.45] [devices width gm_cell {XM2 XM4} 1.05]]

    # a smaller tail step between the hot and cold corners
    dict set variants pairs_area_0.16_comp_0.4 [concat [pairs_area 0.16] [compensation 0.4]]
    set best [concat [pairs_area 0.16] [tail_current 1.2 width] [compensation 0.4]]
    dict set variants tail_1.2_gm_kept_narrow_0.95_pairs_area_0.16_comp_0.4 [concat $best \
        [devices width gm_cell {XM2 XM4} 0.95]]
    dict set variants tail_1.2_gm_kept_pairs_area_0.16_comp_0.4_out_1.1 [concat $best \
        [devices width padbuf_core $output_stage 1.1]]
    foreach ratio {0.95 0.975} {
        dict set variants tail_1.2_gm_kept_narrow_${ratio}_pairs_area_0.16_comp_0.4_out_1.1 [concat $best \
            [devices width gm_cell {XM2 XM4} $ratio] [devices width padbuf_core $output_stage 1.1]]
    }
    foreach ratio {1.15 1.2} {
        foreach widening {1.0 1.05} {
            foreach scale {0.4 0.45} {
                set edits [concat [pairs_area 0.16] [tail_current $ratio width] [compensation $scale]]
                set name tail_${ratio}_gm_kept
                if {$widening != 1.0} {
                    lappend edits {*}[devices width gm_cell {XM2 XM4} $widening]
                    append name _narrow_$widening
                }
                dict set variants ${name}_pairs_area_0.16_comp_$scale $edits
            }
        }
    }

    # a higher crossover for ss_hot, where the loop gain is least
    foreach {factor scale rz} {0.16 0.5 1.0 0.16 0.4 1.0 0.1 0.4 1.0 0.16 0.5 1.4 0.1 0.5 1.0 0.16 0.45 1.0 0.1 0.45 1.0} {
        set name tail_1.25_gm_kept_narrow_1.1_pairs_area_${factor}_comp_$scale
        if {$rz != 1.0} {
            append name _rz_$rz
        }
        dict set variants $name [concat [pairs_area $factor] [tail_current 1.25 width] [compensation $scale $rz] \
            [devices width gm_cell {XM2 XM4} 1.1]]
    }
    foreach factor {0.25 0.16} {
        set edits [concat [pairs_area $factor] [devices width gm_cell {XM1 XM2 XM3 XM4} 0.5] [compensation 0.5]]
        dict set variants pairs_width_0.5_area_${factor}_comp_0.5 $edits
        dict set variants pairs_width_0.5_narrow_0.9_area_${factor}_comp_0.5 [concat $edits $narrow]
    }
}

# a number with an optional SPICE scale suffix
proc ::padbuf::probe::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1.0}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# a length in metres, written as the deck wrote it (with a u suffix or as e-6)
proc ::padbuf::probe::length {metres like} {
    set um [format %.6g [expr {$metres * 1e6}]]
    if {[string match -nocase *u $like]} {
        return ${um}u
    }
    return ${um}e-6
}

# Line ranges {first last} of every copy of a subcircuit; the loop and ac decks hold their own
# copies of gm_cell and cmfb_amp besides cells.spice, and each copy is edited alike.
proc ::padbuf::probe::subcircuits {lines name} {
    set ranges {}
    set first -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set first $index
        } elseif {$keyword eq ".ends" && $first >= 0} {
            lappend ranges [list $first $index]
            set first -1
        }
    }
    return $ranges
}

proc ::padbuf::probe::parameter {words key} {
    foreach word $words {
        if {[regexp -nocase "^${key}=(.*)$" $word -> value]} {
            return $value
        }
    }
    error "no $key= on '[join $words]'"
}

proc ::padbuf::probe::set_parameter {words key value} {
    set index [lsearch -regexp -nocase $words "^${key}="]
    if {$index < 0} {
        error "no $key= on '[join $words]'"
    }
    return [lreplace $words $index $index $key=$value]
}

# capacitance (F) of a cap_cmim and resistance (Ohm) of an rppd from their drawn sizes
proc ::padbuf::probe::capacitance {words} {
    variable passives
    set w [expr {[number [parameter $words w]] * 1e6}]
    set l [expr {[number [parameter $words l]] * 1e6}]
    dict with passives {
        return [expr {1e-15 * ($area * $w * $l + 2 * $perimeter * ($w + $l))}]
    }
}

proc ::padbuf::probe::resistance {words} {
    variable passives
    set w [expr {[number [parameter $words w]] * 1e6}]
    set l [expr {[number [parameter $words l]] * 1e6}]
    dict with passives {
        return [expr {$sheet * $l / ($w + $width_bias) + $end / $w}]
    }
}

# side (um) of a square cap_cmim of a capacitance (F)
proc ::padbuf::probe::cmim_side {farads} {
    variable passives
    set femto [expr {$farads * 1e15}]
    dict with passives {
        return [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $area * $femto)) / (2 * $area)}]
    }
}

proc ::padbuf::probe::element_words {lines range element} {
    lassign $range first last
    for {set index $first} {$index <= $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string equal -nocase [lindex $words 0] $element]} {
            return [list $index $words]
        }
    }
    error "no element $element in .subckt [lindex [lindex $lines $first] 1]"
}

proc ::padbuf::probe::resized {words kind factor reference_words} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "factor '$factor' of [lindex $words 0] is not a positive number"
    }
    switch $kind {
        length {
            set l [parameter $words l]
            set words [set_parameter $words l [length [expr {[number $l] * $factor}] $l]]
        }
        width - area {
            set ratio [expr {$kind eq "width" ? $factor : sqrt($factor)}]
            set w [parameter $words w]
            set ng [parameter $words ng]
            if {![string is integer -strict $ng] || $ng < 1} {
                error "ng=$ng of [lindex $words 0] is not a finger count"
            }
            set words [set_parameter $words w [length [expr {[number $w] * $ratio}] $w]]
            set words [set_parameter $words ng [expr {max(1, round($ng * $ratio))}]]
            if {$kind eq "area"} {
                set l [parameter $words l]
                set words [set_parameter $words l [length [expr {[number $l] * $ratio}] $l]]
            }
        }
        cap {
            set side [cmim_side [expr {$factor * [capacitance $reference_words]}]]
            foreach key {w l} {
                set words [set_parameter $words $key [length [expr {$side * 1e-6}] [parameter $words $key]]]
            }
        }
        rppd {
            variable passives
            set target [expr {$factor * [resistance $words]}]
            set w_text [parameter $words w]
            set w [expr {[number $w_text] * 1e6}]
            dict with passives {
                set l [expr {($target - $end / $w) * ($w + $width_bias) / $sheet}]
            }
            if {$l <= 0} {
                error "[lindex $words 0] cannot be drawn for [format %.4g $target] Ohm"
            }
            set words [set_parameter $words l [length [expr {$l * 1e-6}] [parameter $words l]]]
        }
        default {
            error "unknown edit kind '$kind'"
        }
    }
    return $words
}

# A netlist with the edits applied to every copy of each named subcircuit. With required set the
# text must hold the subcircuit; without it (the deck beside cells.spice) a text without it is
# left alone. An element missing from a copy that is there is always an error.
proc ::padbuf::probe::apply {text edits {required 1}} {
    set lines [split $text \n]
    foreach edit $edits {
        lassign $edit kind subckt element factor reference
        if {$reference eq ""} {
            set reference $element
        }
        set ranges [subcircuits $lines $subckt]
        if {[llength $ranges] == 0} {
            if {$required} {
                error "no .subckt $subckt for $element"
            }
            continue
        }
        foreach range $ranges {
            lassign [element_words $lines $range $element] index words
            lassign [element_words $lines $range $reference] -> reference_words
            set lines [lreplace $lines $index $index [join [resized $words $kind $factor $reference_words]]]
        }
    }
    return [join $lines \n]
}

# the drawn value of an element of a subcircuit: C (F), R (Ohm) or W (m)
proc ::padbuf::probe::value {text subckt element} {
    set lines [split $text \n]
    set ranges [subcircuits $lines $subckt]
    if {[llength $ranges] == 0} {
        error "no .subckt $subckt for $element"
    }
    lassign [element_words $lines [lindex $ranges 0] $element] -> words
    set model [lindex $words [expr {[lsearch -glob $words *=*] - 1}]]
    switch -nocase $model {
        cap_cmim {return [capacitance $words]}
        rppd {return [resistance $words]}
        default {return [number [parameter $words w]]}
    }
}

# probes added to a thd deck, and the harmonics printed one by one
proc ::padbuf::probe::thd_deck {deck} {
    set anchor "let s = v(voutp) - v(voutn)"
    set marker "let thd_power = thd_power + thd_real*thd_real + thd_imaginary*thd_imaginary"
    foreach text [list $anchor $marker] {
        if {[string first $text $deck] < 0} {
            error "the thd deck has no line '$text'"
        }
    }
    set probes [join {
        "let probe_cm = (v(voutp) + v(voutn))/2"
        "meas tran cm_high max probe_cm from=2u"
        "meas tran cm_low min probe_cm from=2u"
        "let probe_first = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2"
        "meas tran first_high max probe_first from=2u"
        "meas tran first_low min probe_first from=2u"
        "let probe_error = v(vinp) - v(vinn) - v(voutp) + v(voutn)"
        "meas tran error_high max probe_error from=2u"
        "meas tran error_low min probe_error from=2u"
        "meas tran cmo_mean avg v(xdut.xcore.cmo) from=2u"
        "meas tran idd_mean avg i(vdd) from=2u"
    } \n]
    set level "let probe_level = 10*log10((thd_real*thd_real + thd_imaginary*thd_imaginary)/thd_fundamental)\necho harmonic_\$&thd_harmonic = \$&probe_level"
    return [string map [list $anchor "$anchor\n$probes" $marker "$marker\n$level"] $deck]
}

# figures that a bench's log must hold, and the row they make
variable ::padbuf::probe::figures {
    thd {thd_db harmonic_2 harmonic_3 harmonic_4 harmonic_5 harmonic_6 harmonic_7 harmonic_8 harmonic_9
        cm_high cm_low first_high first_low error_high error_low cmo_mean idd_mean}
    thd_rs {thd_db harmonic_2 harmonic_3 harmonic_4 harmonic_5 harmonic_6 harmonic_7 harmonic_8 harmonic_9}
    loop {pm_deg ugf_mhz}
    cmloop {pm_deg ugf_mhz}
    fastloop {pm_deg ugf_mhz rise_mhz}
    ac {gain_3mhz_db bw_mhz peak_db}
    ac_rs {gain_3mhz_db bw_mhz}
    noise {vin_rms_uv}
}

proc ::padbuf::probe::read_figures {bench log} {
    variable figures
    if {![dict exists $figures $bench]} {
        error "unknown bench '$bench' (one of [dict keys $figures])"
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "the $bench run failed: [string trim $line]"
        }
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)} $line -> name value] && $name in [dict get $figures $bench]} {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "$name reads '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name [dict get $figures $bench] {
        if {![dict exists $found $name]} {
            error "the $bench run printed no $name"
        }
    }

    # The harmonics are echoed one by one beside the fragment's own sum, so they must add up to it.
    if {[dict exists $found harmonic_2]} {
        set power 0.0
        foreach harmonic {2 3 4 5 6 7 8 9} {
            set power [expr {$power + 10 ** ([dict get $found harmonic_$harmonic] / 10.0)}]
        }
        set sum [expr {10 * log10($power)}]
        if {abs($sum - [dict get $found thd_db]) > 0.01} {
            error [format "the harmonics add up to %.3f dB, not to thd_db %.3f dB" $sum [dict get $found thd_db]]
        }
    }
    return $found
}

proc ::padbuf::probe::row {bench found} {
    dict with found {}
    switch $bench {
        thd {
            return [format "thd %7.2f dB  h2 %7.2f  h3 %7.2f  h5 %7.2f  error %5.2f %%  output cm %5.1f mVpp  first cm %5.1f mVpp  cmo %.3f V  idd %.3f mA" \
                $thd_db $harmonic_2 $harmonic_3 $harmonic_5 [expr {50.0 * ($error_high - $error_low)}] \
                [expr {1e3 * ($cm_high - $cm_low)}] [expr {1e3 * ($first_high - $first_low)}] $cmo_mean \
                [expr {-1e3 * $idd_mean}]]
        }
        thd_rs {return [format "thd %7.2f dB  h3 %7.2f  h5 %7.2f" $thd_db $harmonic_3 $harmonic_5]}
        noise {return [format "noise %6.1f uV" $vin_rms_uv]}
        loop - cmloop {return [format "pm %6.2f deg  ugf %6.2f MHz" $pm_deg $ugf_mhz]}
        fastloop {return [format "pm %6.2f deg  rise %6.2f MHz  fall %6.2f MHz" $pm_deg $rise_mhz $ugf_mhz]}
        ac {return [format "gain_3mhz %+.4f dB  bw %6.2f MHz  peak %5.2f dB" $gain_3mhz_db $bw_mhz $peak_db]}
        ac_rs {return [format "gain_3mhz %+.4f dB  bw %6.2f MHz" $gain_3mhz_db $bw_mhz]}
    }
}

proc ::padbuf::probe::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::padbuf::probe::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice runs, at most jobs at a time, each in its own folder
proc ::padbuf::probe::run_all {folders jobs} {
    variable running 0
    variable failed {}
    set queue $folders
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue folder]
            set channel [open |[list sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$?"] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::padbuf::probe::finished $channel $folder]
            incr running
        }
        vwait ::padbuf::probe::running
    }
    return $failed
}

proc ::padbuf::probe::finished {channel folder} {
    variable running
    variable failed
    variable status
    append status($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $channel
    if {[string trim $status($folder)] ne "0"} {
        lappend failed $folder
    }
    incr running -1
}

# results.tsv as a dict: variant, then "bench corner", then figure; a later line of the same run wins
proc ::padbuf::probe::read_results {text} {
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] < 4} {
            error "results line $number has no figures: '$line'"
        }
        lassign $fields corner bench name
        set found [dict create]
        foreach field [lrange $fields 3 end] {
            if {![regexp {^([a-z_0-9]+)=([-+0-9.eE]+)$} $field -> key value] || ![string is double -strict $value]} {
                error "results line $number: '$field' is not a figure"
            }
            dict set found $key $value
        }
        dict set results $name "$bench $corner" $found
    }
    return $results
}

# the least figure of a bench over the corners run, as {value corner}
proc ::padbuf::probe::least {runs bench key} {
    set best {}
    dict for {run found} $runs {
        lassign $run run_bench corner
        if {$run_bench ne $bench || ![dict exists $found $key]} {
            continue
        }
        set value [dict get $found $key]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $corner]
        }
    }
    return $best
}

proc ::padbuf::probe::figure {runs bench corner key format} {
    if {![dict exists $runs "$bench $corner" $key]} {
        return -
    }
    return [format $format [dict get $runs "$bench $corner" $key]]
}

# the study's tables, one row a variant, in the order of the variants dict
proc ::padbuf::probe::report {results variants} {
    set columns {
        {THD ff_cold (dB)} {THD ss_cold (dB)} {THD ss_hot (dB)} {THD tt (dB)} {least phase margin (deg)}
        {5k gain 3 MHz (dB)} {5k bandwidth (MHz)} {5k THD (dB)} {peaking (dB)} {supply ff_cold (mA)}
    }
    set text "Compensation probe runs\n=======================\n\n"
    append text "This file is generated by ``tclsh blocks/padbuf/compensation_probe.tcl report`` from the probe's\n"
    append text "results.tsv. Edit the probe script, never this file. The 5 kOhm figures and the peaking of the\n"
    append text "ac bench are at ss_cold, and the supply current is the thd bench's mean at ff_cold.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - variant\n"
    foreach column $columns {
        append text "     - $column\n"
    }
    dict for {name -} $variants {
        if {![dict exists $results $name]} {
            continue
        }
        set runs [dict get $results $name]
        set margin [least $runs loop pm_deg]
        set cells [lmap corner {ff_cold ss_cold ss_hot tt} {figure $runs thd $corner thd_db %.2f}]
        lappend cells [expr {$margin eq "" ? "-" : [format "%.1f (%s)" {*}$margin]}]
        lappend cells [figure $runs ac_rs ss_cold gain_3mhz_db %+.3f] [figure $runs ac_rs ss_cold bw_mhz %.1f] \
            [figure $runs thd_rs ss_cold thd_db %.2f] [figure $runs ac ss_cold peak_db %.2f]
        set supply [figure $runs thd ff_cold idd_mean %.6g]
        lappend cells [expr {$supply eq "-" ? "-" : [format %.3f [expr {-1e3 * $supply}]]}]
        append text "   * - $name\n"
        foreach cell $cells {
            append text "     - $cell\n"
        }
    }
    append text "\nThe differential loop's phase margin (deg) and crossover (MHz) at each corner run, and the least\n"
    append text "margins of the two common-mode loops where they were run.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - variant\n"
    set corners {ff_hot ff_cold tt ss_cold ss_hot}
    foreach corner $corners {
        append text "     - $corner\n"
    }
    append text "     - common-mode loop, least\n     - fast path, least\n"
    dict for {name -} $variants {
        if {![dict exists $results $name]} {
            continue
        }
        set runs [dict get $results $name]
        append text "   * - $name\n"
        foreach corner $corners {
            set margin [figure $runs loop $corner pm_deg %.1f]
            set crossover [figure $runs loop $corner ugf_mhz %.1f]
            append text "     - [expr {$margin eq "-" ? "-" : "$margin, $crossover"}]\n"
        }
        foreach bench {cmloop fastloop} {
            set margin [least $runs $bench pm_deg]
            append text "     - [expr {$margin eq "" ? "-" : [format "%.1f (%s)" {*}$margin]}]\n"
        }
    }
    set every {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    set complete [dict keys [dict filter $results script {name runs} {
        expr {[dict exists $variants $name] && [llength [lmap corner $every {
            if {[dict exists $runs "thd $corner"]} {set corner} else continue
        }]] == [llength $every]}
    }]]
    if {[llength $complete] > 0} {
        append text "\nThe variants run at all seven corners. THD and gains are in dB, bandwidths in MHz and margins in deg.\n\n"
        append text ".. list-table::\n   :header-rows: 1\n\n"
        foreach column {variant corner THD {5k THD} {gain 3 MHz} bandwidth {5k gain 3 MHz} {5k bandwidth} margin} {
            append text [expr {$column eq "variant" ? "   * - " : "     - "}]$column\n
        }
        dict for {name -} $variants {
            if {$name ni $complete} {
                continue
            }
            set runs [dict get $results $name]
            foreach corner $every {
                append text "   * - $name\n     - $corner\n"
                foreach {bench key format} {thd thd_db %.2f thd_rs thd_db %.2f ac gain_3mhz_db %+.3f ac bw_mhz %.1f
                        ac_rs gain_3mhz_db %+.3f ac_rs bw_mhz %.1f loop pm_deg %.1f} {
                    append text "     - [figure $runs $bench $corner $key $format]\n"
                }
            }
        }
    }
    append text "\nThe variants resize these elements, each in every copy of its subcircuit.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - variant\n     - edits (kind, subcircuit, element, factor)\n"
    dict for {name edits} $variants {
        if {[dict exists $results $name]} {
            set described [expr {[llength $edits] == 0 ? "none" : [join [lmap edit $edits {lreplace $edit 3 3 [format %.4g [lindex $edit 3]]}] ", "]}]
            append text "   * - $name\n     - $described\n"
        }
    }
    return $text
}

proc ::padbuf::probe::main {arguments} {
    variable variants
    variable root
    lappend ::auto_path [file join $root secda]
    package require secda
    cd $root

    set spec [::secda::spec::read blocks/padbuf/padbuf.spec]
    variable passives [dict create sheet [::secda::spec::number $spec rppd sheet] \
        end [::secda::spec::number $spec rppd end_resistance] width_bias [::secda::spec::number $spec rppd width_bias] \
        area [::secda::spec::number $spec cap_cmim area] perimeter [::secda::spec::number $spec cap_cmim perimeter]]

    if {[lindex $arguments 0] eq "report"} {
        set out [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "build/study/padbuf_probe/runs"}]
        set path [file join $out results.tsv]
        if {![file readable $path]} {
            error "$path missing; run the probe first"
        }
        spill doc/study/compensation_probe_runs.rst [report [read_results [slurp $path]] $variants]
        return
    }
    if {$arguments eq "list"} {
        dict for {name edits} $variants {
            puts [format "%-22s %s" $name [join [lmap edit $edits {join $edit " "}] ", "]]
        }
        return
    }
    set decks build/study/padbuf_probe/decks
    set out build/study/padbuf_probe/runs
    set jobs 1
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -decks {set decks $value}
            -out {set out $value}
            -jobs {set jobs $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] < 2} {
        error "usage: compensation_probe.tcl \[-decks DIR\] \[-out DIR\] \[-jobs N\] CORNER BENCH \[VARIANT ...\]"
    }
    set names [lassign $arguments corner bench]
    if {[llength $names] == 0} {
        set names [dict keys $variants]
    }
    set source [file join $decks $bench $corner]
    set spiceinit [file join $decks .spiceinit]
    foreach path [list $source/run.sp $source/cells.spice $spiceinit] {
        if {![file readable $path]} {
            error "$path missing; copy the run folders of a signoff sim of $bench at $corner into $decks"
        }
    }
    set deck [slurp $source/run.sp]
    set cells [slurp $source/cells.spice]
    if {$bench in {thd thd_rs}} {
        set deck [thd_deck $deck]
    }

    foreach name $names {
        if {![dict exists $variants $name]} {
            error "unknown variant '$name'"
        }
    }

    set folders {}
    foreach name $names {
        set edits [dict get $variants $name]
        set folder [file normalize [file join $out $bench $corner $name]]
        file mkdir $folder
        spill $folder/run.sp [apply $deck $edits 0]
        spill $folder/cells.spice [apply $cells $edits]
        file copy -force $spiceinit $folder/.spiceinit
        lappend folders $folder
    }
    set failed [run_all $folders $jobs]
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed {, }]"
    }

    set results [open [file join $out results.tsv] a]
    foreach name $names folder $folders {
        set cells [slurp $folder/cells.spice]
        set found [read_figures $bench [slurp $folder/run.log]]
        set sizes [format "Cc %.3f pF  Cff %.3f pF  Rz %.2f kOhm" [expr {1e12 * [value $cells padbuf_core XCC1]}] \
            [expr {1e12 * [value $cells padbuf_core XCF1]}] [expr {1e-3 * [value $cells padbuf_core XRZ1]}]]
        puts [format "%-8s %-7s %-20s %s  (%s)" $corner $bench $name [row $bench $found] $sizes]
        puts $results [join [concat [list $corner $bench $name] [dict values [dict map {key value} $found {
            set value "$key=$value"}]]] \t]
    }
    close $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::padbuf::probe::main $argv} message]} {
        puts stderr "compensation_probe: $message"
        exit 1
    }
}
