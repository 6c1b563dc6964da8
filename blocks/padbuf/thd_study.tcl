# Pad buffer THD study: the tt thd deck of the last signoff run, as built and with one cause removed
#
#   tclsh blocks/padbuf/thd_study.tcl      prints THD, the 3rd and 5th harmonics, the output common-mode
#                                          ripple and the input cell's source swing of each variant
#
# The variants are experiments on copies of the deck, never the design:
#   built        the deck as signoff ran it
#   ideal_tails  the cells' tails M5, M6 replaced by ideal 100 uA sources (no drain capacitance, no gds)
#   input_cm     both inputs carry the output common mode as well, so the two cells see the same one

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set source build/signoff/padbuf/spec/thd/tt
set spiceinit build/signoff/padbuf/spice/.spiceinit
foreach path [list $source/run.sp $source/cells.spice $spiceinit] {
    if {![file readable $path]} {
        puts stderr "thd_study: $path missing; run signoff run signoff/padbuf.toml first"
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

set deck [slurp $source/run.sp]
set cells [slurp $source/cells.spice]

# each harmonic printed as the fragment sums it
set marker "let thd_power = thd_power + thd_real*thd_real + thd_imaginary*thd_imaginary"
if {[string first $marker $deck] < 0} {
    puts stderr "thd_study: the thd deck no longer sums its harmonics as this study expects"
    exit 1
}
set after "let s = v(voutp) - v(voutn)"
if {[string first $after $deck] < 0} {
    puts stderr "thd_study: the thd deck no longer forms s as this study expects"
    exit 1
}
set probes [join {
    "let study_cm = (v(voutp) + v(voutn))/2"
    "meas tran cm_high max study_cm from=2u"
    "meas tran cm_low min study_cm from=2u"
    "meas tran source_high max v(xdut.xcore.xin.sa) from=2u"
    "meas tran source_low min v(xdut.xcore.xin.sa) from=2u"
} \n]
set deck [string map [list $after "$after\n$probes"] $deck]
set deck [string map [list $marker "$marker\nlet thd_level = 10*log10((thd_real*thd_real + thd_imaginary*thd_imaginary)/thd_fundamental)\necho harmonic_\$&thd_harmonic = \$&thd_level"] $deck]

set tails {
    {XM5 sa vbn vss vss sg13_hv_nmos w=1200u l=3u ng=240 m=1} {I5 sa vss 100u}
    {XM6 sb vbn vss vss sg13_hv_nmos w=1200u l=3u ng=240 m=1} {I6 sb vss 100u}
}
set follow {
    {Vinp vinp GND sin({vcm} 0.5 3meg)}
    "Vinp vinp0 GND sin({vcm} 0.5 3meg)\nBinp vinp GND V=v(vinp0)+(v(voutp)+v(voutn))/2-{vcm}"
    {Vinn vinn GND sin({vcm} 0.5 3meg 0 0 180)}
    "Vinn vinn0 GND sin({vcm} 0.5 3meg 0 0 180)\nBinn vinn GND V=v(vinn0)+(v(voutp)+v(voutn))/2-{vcm}"
}

foreach {variant deck_map cells_map} [list built {} {} ideal_tails {} $tails input_cm $follow {}] {
    set folder build/study/padbuf_thd/$variant
    file mkdir $folder
    set text [string map $deck_map $deck]
    set library [string map $cells_map $cells]
    if {$text eq $deck && $deck_map ne ""} {
        puts stderr "thd_study: $variant changes nothing in the deck"
        exit 1
    }
    if {$library eq $cells && $cells_map ne ""} {
        puts stderr "thd_study: $variant changes nothing in the cells"
        exit 1
    }
    spill $folder/run.sp $text
    spill $folder/cells.spice $library
    file copy -force $spiceinit $folder/.spiceinit
    set log [exec sh -c "cd $folder && ngspice -b run.sp 2>&1"]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(thd_db|harmonic_[0-9]|cm_high|cm_low|source_high|source_low)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {thd_db harmonic_3 harmonic_5 cm_high cm_low source_high source_low} {
        if {![dict exists $figures $name]} {
            puts stderr "thd_study: $variant printed no $name; see $folder"
            exit 1
        }
    }
    puts [format "%-12s thd %7.2f dB  h3 %7.2f dB  h5 %7.2f dB  output cm %.0f mVpp  XIN source %.2f to %.2f V" $variant \
        [dict get $figures thd_db] [dict get $figures harmonic_3] [dict get $figures harmonic_5] \
        [expr {1e3 * ([dict get $figures cm_high] - [dict get $figures cm_low])}] \
        [dict get $figures source_low] [dict get $figures source_high]]
}
