# Pad buffer THD study: a thd deck of the last signoff run, as built and with one cause removed
#
#   tclsh blocks/padbuf/thd_study.tcl [CORNER [VARIANT ...]]
#                                                the deck of CORNER (tt by default), one row a variant:
#                                                THD, harmonics 2, 3 and 5, the output and first-stage
#                                                common-mode ripple, the peak of vin - vout over the 1 V
#                                                peak input and the input cell's source swing
#
# The variants are experiments on copies of the deck, never the design:
#   built            the deck as signoff ran it
#   ideal_tails      the cells' tails M5, M6 replaced by ideal sources at their own operating current
#   input_cm         both inputs carry the output common mode as well, so the two cells see the same one
#   output_cm_held   a stiff conductance holds the outputs' common mode at its operating level
#   first_cm_held    the same for the common mode of xp and xn
#   fb_buffered      the feedback cell's gates driven by ideal copies of the outputs
#   cells_linear     both cells replaced by linear transconductors at their operating point
#   drivers_linear   MD1, MD2 replaced by their small-signal model (current, gm, gds and capacitances)
#   sinks_linear     MK1, MK2, MF1, MF2 replaced in the same way
#   output_linear    drivers and sinks linear together
#   no_cff           the feedforward capacitors removed
#   cff_equal_cc     the feedforward capacitors drawn as large as Cc
#   first_held_*     first_cm_held together with one of the others
#   half_frequency   the same bench at 1.5 MHz, to see how the distortion scales with frequency

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set only [lrange $argv 1 end]
set source build/signoff/padbuf/spec/thd/$corner
set spiceinit build/signoff/padbuf/spice/.spiceinit
foreach path [list $source/run.sp $source/cells.spice $spiceinit] {
    if {![file readable $path]} {
        puts stderr "thd_study: $path missing; run signoff sim signoff/padbuf.toml thd --corner $corner --schematic first"
        exit 1
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_deck {folder deck cells} {
    variable spiceinit
    file mkdir $folder
    spill $folder/run.sp $deck
    spill $folder/cells.spice $cells
    file copy -force $spiceinit $folder/.spiceinit
    if {[catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} log]} {
        puts stderr "thd_study: ngspice failed in $folder"
        exit 1
    }
    spill $folder/run.log $log
    return $log
}

proc replace {text from to what} {
    if {[string first $from $text] < 0} {
        puts stderr "thd_study: '$from' not found in the $what"
        exit 1
    }
    return [string map [list $from $to] $text]
}

proc insert_before {text anchor lines what} {
    return [replace $text $anchor "[join $lines \n]\n$anchor" $what]
}

set deck [slurp $source/run.sp]
set cells [slurp $source/cells.spice]
set control_start [string first ".control" $deck]
set control_end [string first ".endc" $deck]
if {$control_start < 0 || $control_end < 0} {
    puts stderr "thd_study: the thd deck has no control block"
    exit 1
}

# operating point of the devices that the linear variants replace
set devices {
    md1 xdut.xcore.xmd1.nsg13_hv_pmos md2 xdut.xcore.xmd2.nsg13_hv_pmos
    mk1 xdut.xcore.xmk1.nsg13_hv_nmos mk2 xdut.xcore.xmk2.nsg13_hv_nmos
    mf1 xdut.xcore.xmf1.nsg13_hv_nmos mf2 xdut.xcore.xmf2.nsg13_hv_nmos
    m1 xdut.xcore.xin.xm1.nsg13_hv_nmos m2 xdut.xcore.xin.xm2.nsg13_hv_nmos
    m3 xdut.xcore.xin.xm3.nsg13_hv_nmos m4 xdut.xcore.xin.xm4.nsg13_hv_nmos
    m5 xdut.xcore.xin.xm5.nsg13_hv_nmos m6 xdut.xcore.xin.xm6.nsg13_hv_nmos
}
set quantities {ids gm gmb gds vgs vds cgg cgsol cgdol cjd}
set lines {".control" "set num_threads=1" "op"}
dict for {name device} $devices {
    foreach quantity $quantities {
        lappend lines "let study_value = @n.$device\[$quantity\]" "echo op_${name}_$quantity = \$&study_value"
    }
}
lappend lines ".endc"
set op_deck [string replace $deck $control_start [expr {$control_end + 4}] [join $lines \n]]
set log [run_deck build/study/padbuf_thd/$corner/op $op_deck $cells]
set op [dict create]
foreach line [split $log \n] {
    if {[regexp {^op_([a-z0-9]+)_([a-z]+) = (\S+)} $line -> name quantity value]} {
        dict set op $name $quantity $value
    }
}
dict for {name device} $devices {
    foreach quantity $quantities {
        if {![dict exists $op $name $quantity]} {
            puts stderr "thd_study: the operating point printed no $quantity of $device"
            exit 1
        }
    }
}

proc q {name quantity} {
    variable op
    return [dict get $op $name $quantity]
}

# A device as its small-signal model about the operating point. PSP prints a PMOS's ids, vgs and
# vds as positive, so the PMOS current runs from source to drain with the signs turned round.
proc linear_device {name type drain gate source} {
    set ids [q $name ids]
    set gm [q $name gm]
    set gds [q $name gds]
    set vgs [q $name vgs]
    set vds [q $name vds]
    if {$type eq "p"} {
        set current "$ids+$gm*(v($source)-v($gate)-$vgs)+$gds*(v($source)-v($drain)-$vds)"
        set from $source
        set to $drain
    } else {
        set current "$ids+$gm*(v($gate)-v($source)-$vgs)+$gds*(v($drain)-v($source)-$vds)"
        set from $drain
        set to $source
    }
    return [join [list "Bstudy_$name $from $to I=$current" \
        "Cstudy_${name}_g $gate $source [expr {[q $name cgg] + [q $name cgsol]}]" \
        "Cstudy_${name}_gd $gate $drain [q $name cgdol]" \
        "Cstudy_${name}_d $drain $source [q $name cjd]"] \n]
}

# the input cell's differential transconductance with its drains held, from its devices
proc cell_gm0 {} {
    set result 0.0
    foreach {wide narrow tail wide_sign} {m1 m2 m5 1 m3 m4 m6 -1} {
        set gw [q $wide gm]
        set gn [q $narrow gm]
        set loss_w [expr {$gw + [q $wide gmb] + [q $wide gds]}]
        set loss_n [expr {$gn + [q $narrow gmb] + [q $narrow gds]}]
        set vw [expr {0.5 * $wide_sign}]
        set vn [expr {-0.5 * $wide_sign}]
        set vs [expr {($gw * $vw + $gn * $vn) / ($loss_w + $loss_n + [q $tail gds])}]
        set iw [expr {$gw * $vw - $loss_w * $vs}]
        set in [expr {$gn * $vn - $loss_n * $vs}]
        set result [expr {$result + $wide_sign * ($iw - $in)}]
    }
    return $result
}

# probes and the harmonics each printed as the fragment sums them
set marker "let thd_power = thd_power + thd_real*thd_real + thd_imaginary*thd_imaginary"
set after "let s = v(voutp) - v(voutn)"
set probes [join {
    "let study_cm = (v(voutp) + v(voutn))/2"
    "meas tran cm_high max study_cm from=2u"
    "meas tran cm_low min study_cm from=2u"
    "let study_first = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2"
    "meas tran first_high max study_first from=2u"
    "meas tran first_low min study_first from=2u"
    "let study_error = v(vinp) - v(vinn) - v(voutp) + v(voutn)"
    "meas tran error_high max study_error from=2u"
    "meas tran error_low min study_error from=2u"
} \n]
set source_probes [join {
    "meas tran source_high max v(xdut.xcore.xin.sa) from=2u"
    "meas tran source_low min v(xdut.xcore.xin.sa) from=2u"
} \n]
set deck [replace $deck $after "$after\n$probes" deck]
set deck [replace $deck $marker "$marker\nlet thd_level = 10*log10((thd_real*thd_real + thd_imaginary*thd_imaginary)/thd_fundamental)\necho harmonic_\$&thd_harmonic = \$&thd_level" deck]
set cells_line ".ends padbuf_core"
set core_line "XCORE vinp vinn voutp voutn voutp voutn vcm"
set control ".control"

# A common mode held at its own operating level: the hold node follows it through 1 ms, so it
# keeps the DC solution and stands still over the 4.3 us run, and 1 S pulls both nodes alike.
proc hold {tag plus minus} {
    return [list "Bstudy_${tag}_cm study_${tag}_cm 0 V=(v($plus)+v($minus))/2" \
        "Rstudy_${tag}_hold study_${tag}_cm study_${tag}_hold 1meg" "Cstudy_${tag}_hold study_${tag}_hold 0 1n" \
        "Bstudy_${tag}_p $plus 0 I=1*(v(study_${tag}_cm)-v(study_${tag}_hold))" \
        "Bstudy_${tag}_n $minus 0 I=1*(v(study_${tag}_cm)-v(study_${tag}_hold))"]
}

# variants
set tail_current [q m5 ids]
set tails [list \
    {XM5 sa vbn vss vss sg13_hv_nmos w=1200u l=3u ng=240 m=1} "I5 sa vss $tail_current" \
    {XM6 sb vbn vss vss sg13_hv_nmos w=1200u l=3u ng=240 m=1} "I6 sb vss [q m6 ids]"]
set follow {
    {Vinp vinp GND sin({vcm} 0.5 3meg)}
    "Vinp vinp0 GND sin({vcm} 0.5 3meg)\nBinp vinp GND V=v(vinp0)+(v(voutp)+v(voutn))/2-{vcm}"
    {Vinn vinn GND sin({vcm} 0.5 3meg 0 0 180)}
    "Vinn vinn0 GND sin({vcm} 0.5 3meg 0 0 180)\nBinn vinn GND V=v(vinn0)+(v(voutp)+v(voutn))/2-{vcm}"
}
set gm0 [cell_gm0]
set cell_start [string first ".subckt gm_cell " $cells]
set cell_end [string first ".ends" $cells $cell_start]
set linear_cell [join [list ".subckt gm_cell inp inn outp outn vbn vss" \
    "Bstudy_outp outp vss I=[expr {[q m1 ids] + [q m4 ids]}]+[expr {$gm0 / 2}]*(v(inp)-v(inn))" \
    "Bstudy_outn outn vss I=[expr {[q m2 ids] + [q m3 ids]}]-[expr {$gm0 / 2}]*(v(inp)-v(inn))" ".ends"] \n]
set drivers [list \
    {XMD1 voutp xp vdd vdd sg13_hv_pmos w=210.7u l=0.45u ng=43 m=1} [linear_device md1 p voutp xp vdd] \
    {XMD2 voutn xn vdd vdd sg13_hv_pmos w=210.7u l=0.45u ng=43 m=1} [linear_device md2 p voutn xn vdd]]
set sinks [list \
    {XMK1 voutp vbs vss vss sg13_hv_nmos w=210u l=4u ng=42 m=1} [linear_device mk1 n voutp vbs vss] \
    {XMK2 voutn vbs vss vss sg13_hv_nmos w=210u l=4u ng=42 m=1} [linear_device mk2 n voutn vbs vss] \
    {XMF1 voutp kf vss vss sg13_hv_nmos w=255u l=2u ng=51 m=1} [linear_device mf1 n voutp kf vss] \
    {XMF2 voutn kf vss vss sg13_hv_nmos w=255u l=2u ng=51 m=1} [linear_device mf2 n voutn kf vss]]
set cff {
    {XCF1 vinn xp cap_cmim w=32.05e-6 l=32.05e-6 m=1} {}
    {XCF2 vinp xn cap_cmim w=32.05e-6 l=32.05e-6 m=1} {}
}
set cff_cc {
    {XCF1 vinn xp cap_cmim w=32.05e-6 l=32.05e-6 m=1} {XCF1 vinn xp cap_cmim w=34.75e-6 l=34.75e-6 m=1}
    {XCF2 vinp xn cap_cmim w=32.05e-6 l=32.05e-6 m=1} {XCF2 vinp xn cap_cmim w=34.75e-6 l=34.75e-6 m=1}
}

set half_frequency {
    {sin({vcm} 0.5 3meg)} {sin({vcm} 0.5 1.5meg)}
    {sin({vcm} 0.5 3meg 0 0 180)} {sin({vcm} 0.5 1.5meg 0 0 180)}
    {tran 2.28n 4.3333u 0 0.25n} {tran 4.56n 8.6667u 0 0.25n}
    {let thd_frequency = 3e6} {let thd_frequency = 1.5e6}
    {from=2u} {from=4u}
}
set first_held [list core_lines [hold first xp xn]]
set buffered [list cells [list $core_line "XCORE vinp vinn voutp voutn study_fbp study_fbn vcm" \
    ".ends padbuf\n" "Estudy_fbp study_fbp vss voutp vss 1\nEstudy_fbn study_fbn vss voutn vss 1\n.ends padbuf\n"]]

set variants [list \
    built {} \
    ideal_tails [list cells $tails] \
    input_cm [list deck $follow] \
    output_cm_held [list deck_lines [hold out voutp voutn]] \
    first_cm_held $first_held \
    fb_buffered $buffered \
    cells_linear [list cell $linear_cell] \
    drivers_linear [list cells $drivers] \
    sinks_linear [list cells $sinks] \
    output_linear [list cells [concat $drivers $sinks]] \
    no_cff [list cells $cff] \
    cff_equal_cc [list cells $cff_cc] \
    first_held_drivers_linear [concat $first_held [list cells $drivers]] \
    first_held_fb_buffered [concat $first_held $buffered] \
    first_held_tails_ideal [concat $first_held [list cells $tails]] \
    first_held_fb_buffered_cff_equal_cc [concat $first_held $buffered [list cells $cff_cc]] \
    half_frequency [list deck $half_frequency] \
    half_frequency_first_held [concat $first_held [list deck $half_frequency]]]

puts [format "%s: cell gm0 %.3f mS, tail %.1f uA, driver %.1f uA gm %.2f mS" $corner [expr {1e3 * $gm0}] \
    [expr {1e6 * $tail_current}] [expr {1e6 * [q md1 ids]}] [expr {1e3 * [q md1 gm]}]]
foreach {variant changes} $variants {
    if {[llength $only] > 0 && $variant ni $only} {
        continue
    }
    set text $deck
    set library $cells
    set has_source [expr {"cell" ni [dict keys $changes]}]
    if {$has_source} {
        set text [replace $text $probes "$probes\n$source_probes" "deck of $variant"]
    }
    foreach {kind change} $changes {
        switch $kind {
            deck {
                foreach {from to} $change {
                    set text [replace $text $from $to "deck of $variant"]
                }
            }
            cells {
                foreach {from to} $change {
                    set library [replace $library $from $to "cells of $variant"]
                }
            }
            deck_lines {
                set text [insert_before $text $control $change "deck of $variant"]
            }
            core_lines {
                set library [insert_before $library $cells_line $change "cells of $variant"]
            }
            cell {
                set library [string replace $library $cell_start [expr {$cell_end + 4}] $change]
            }
        }
    }
    set log [run_deck build/study/padbuf_thd/$corner/$variant $text $library]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(thd_db|harmonic_[0-9]|cm_high|cm_low|first_high|first_low|error_high|error_low|source_high|source_low)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set needed {thd_db harmonic_2 harmonic_3 harmonic_5 cm_high cm_low first_high first_low error_high error_low}
    if {$has_source} {
        lappend needed source_high source_low
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            puts stderr "thd_study: $variant printed no $name; see build/study/padbuf_thd/$corner/$variant"
            exit 1
        }
    }
    set swing [expr {$has_source ? [format "%.2f to %.2f V" [dict get $figures source_low] [dict get $figures source_high]] : "-"}]
    puts [format "%-35s thd %7.2f dB  h2 %7.2f  h3 %7.2f  h5 %7.2f dB  error %.2f %%  output cm %5.1f mVpp  first cm %5.1f mVpp  XIN source %s" \
        $variant [dict get $figures thd_db] [dict get $figures harmonic_2] [dict get $figures harmonic_3] \
        [dict get $figures harmonic_5] [expr {50.0 * ([dict get $figures error_high] - [dict get $figures error_low])}] \
        [expr {1e3 * ([dict get $figures cm_high] - [dict get $figures cm_low])}] \
        [expr {1e3 * ([dict get $figures first_high] - [dict get $figures first_low])}] $swing]
}
