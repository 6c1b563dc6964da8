# SECDA's figures of gm_cell against its bench decks at the sizing corner

source [file join [file dirname [info script]] lib.tcl]

cd $::root

# runs made once
proc memo {key script} {
    if {![info exists ::runs($key)]} {
        set ::runs($key) [uplevel 1 $script]
    }
    return $::runs($key)
}

proc sizes {} {
    memo sizes {::secda::read_sizes gm_cell}
}

# the sizing condition and the cell in the pair solver's terms
proc condition {} {
    set condition [dict get [sizes] condition]
    dict create corner [dict get $condition corner] temp [dict get $condition temp] vdd [dict get $condition vdd] \
        vcm [dict get $condition vcm] drain [dict get $condition drain] itail [dict get $condition iref]
}

proc cell {} {
    set devices [dict get [sizes] devices]
    dict create model [dict get $devices M2 model] l [dict get $devices M2 l] narrow [dict get $devices M2 w] \
        ratio [expr {int(round([dict get $devices M1 w] / [dict get $devices M2 w]))}] \
        tail_model [dict get $devices M5 model] tail_w [dict get $devices M5 w] tail_l [dict get $devices M5 l]
}

proc predicted {key} {
    dict get [sizes] figures [dict get [condition] corner] $key
}

# A bench deck as signoff sim runs it: the kit's models and the temperature ahead of the deck,
# vdd and the corner's parameters after it, where the last .param wins
proc bench_run {bench {parameters {}}} {
    set path [file join $::root benches gm_cell_$bench.sp]
    if {![file readable $path]} {
        error "bench $bench: $path missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set condition [condition]
    set corner [dict get $condition corner]
    set itail [dict get [sizes] bench itail $corner]
    set deck [list "* gm_cell $bench bench at $corner, run by tests/gm_cell.test" \
        ".lib cornerMOShv.lib mos_$corner" ".temp [dict get $condition temp]"]
    lappend deck {*}[lsearch -all -inline -not -regexp [lrange $lines 1 end] {(?i)^\.end\s*$}]
    lappend deck ".param vdd=[dict get $condition vdd]" ".param itail=$itail"
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    lappend deck .end

    set folder [scratch bench-$bench-[string map {. -} [join $parameters -]]]
    file copy -force [file join [::secda::ngspice::kit_root] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder $bench.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b $bench.sp >& $bench.log}]
    cd $here
    set channel [open [file join $folder $bench.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        error "bench $bench: ngspice failed, see [file join $folder $bench.log]"
    }
    return $log
}

# The name = number lines of a bench log. An error line, a name printed never or twice, or a
# value that is no finite number fails.
proc bench_figures {bench log names} {
    foreach line [split $log \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)} $line]} {
            error "bench $bench: ngspice reports '[string trim $line]'"
        }
    }
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line -nocase "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $log]
        set count [expr {[llength $values] / 2}]
        if {$count == 0} {
            error "bench $bench printed no $name"
        }
        if {$count > 1} {
            error "bench $bench printed $name $count times"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "bench $bench: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc positive {bench figures name} {
    if {[dict get $figures $name] <= 0} {
        error "bench $bench: $name is [dict get $figures $name], not positive"
    }
}

proc read_gm {log} {
    set figures [bench_figures gm $log {gm0_us ripple_pct}]
    positive gm $figures gm0_us
    return $figures
}

proc read_noise {log} {
    set figures [bench_figures noise $log vin_rms_uv]
    positive noise $figures vin_rms_uv
    return $figures
}

proc read_twocell {log} {
    set figures [bench_figures twocell $log {residual_uv thd_pct thd_db gain_db}]
    positive twocell $figures thd_pct
    dict with figures {}
    if {abs($thd_db - 20.0 * log10($thd_pct / 100.0)) > 0.01} {
        error "bench twocell: thd_db $thd_db does not follow from thd_pct $thd_pct"
    }
    return $figures
}

proc bench {name {parameters {}}} {
    memo bench:$name:$parameters {read_$name [bench_run $name $parameters]}
}

# comparisons, with the figures reported
proc near {label secda bench bound unit} {
    puts [format "| gm_cell %-22s secda %10.5g  bench %10.5g %s" $label $secda $bench $unit]
    if {abs($secda - $bench) <= $bound} {
        return within
    }
    return "secda $secda $unit, bench $bench $unit: more than [format %.4g $bound] $unit apart"
}

proc same_sign {label secda bench unit} {
    puts [format "| gm_cell %-22s secda %+10.5f  bench %+10.5f %s" $label $secda $bench $unit]
    if {$secda * $bench > 0} {
        return "same sign"
    }
    return "secda $secda $unit, bench $bench $unit"
}

# the planted mismatch: M2 of the input cell, the narrow device of its pair A, 3.5 mV high
set offset 3.5e-3

proc solver_loop {values} {
    memo loop:$values {
        set curve [::secda::pair::curve [cell] [condition]]
        set figures [::secda::pair::static_figures [::secda::pair::static_terms $curve 1.0] 1.0 $values]
        dict create thd_db [expr {20.0 * log10([dict get $figures thd])}] gain_db [dict get $figures gain_db]
    }
}

# readers
test gm_cell-read-1 {a gm log reads back; a missing or garbled figure fails} -body {
    set good "gm_center = 1.77e-04\ngm0_us = 1.777250e+02\nripple_pct = 6.035786e+00\n"
    list [dict get [read_gm $good] gm0_us] \
        [catch {read_gm "gm0_us = 1.777250e+02\n"} message] $message \
        [catch {read_gm "gm0_us = 1.77725e+02x\nripple_pct = 6.0\n"} message] $message \
        [catch {read_gm "gm0_us = -1.77e+02\nripple_pct = 6.0\n"} message] $message
} -result {1.777250e+02 1 {bench gm printed no ripple_pct} 1 {bench gm: gm0_us is '1.77725e+02x', not a number} 1 {bench gm: gm0_us is -1.77e+02, not positive}}

test gm_cell-read-2 {a noise log reads back; a missing, garbled or repeated figure fails} -body {
    list [dict get [read_noise "vin_rms_uv = 1.145361e+02\n"] vin_rms_uv] \
        [catch {read_noise "No. of Data Rows : 61\n"} message] $message \
        [catch {read_noise "vin_rms_uv = nan\n"} message] $message \
        [catch {read_noise "vin_rms_uv = 1.1e+02\nvin_rms_uv = 1.2e+02\n"} message] $message
} -result {1.145361e+02 1 {bench noise printed no vin_rms_uv} 1 {bench noise: vin_rms_uv is 'nan', not a number} 1 {bench noise printed vin_rms_uv 2 times}}

test gm_cell-read-3 {a twocell log reads back; an error line, a missing or inconsistent figure fails} -body {
    set good "residual_uv = 6.56e-01\nthd_pct = 4.433306e-02\nthd_db = -6.70654e+01\ngain_db = -1.81576e-02\n"
    list [dict get [read_twocell $good] thd_db] \
        [catch {read_twocell "Error: the two-cell loop does not settle, its residual reaches 12 uV\n$good"} message] $message \
        [catch {read_twocell [string map {gain_db gain} $good]} message] $message \
        [catch {read_twocell [string map {-6.70654e+01 -5.70654e+01} $good]} message] $message
} -result {-6.70654e+01 1 {bench twocell: ngspice reports 'Error: the two-cell loop does not settle, its residual reaches 12 uV'} 1 {bench twocell printed no gain_db} 1 {bench twocell: thd_db -5.70654e+01 does not follow from thd_pct 4.433306e-02}}

# one cell
test gm_cell-gm-1 {centre gm of one cell within 10 %} -body {
    set bench [dict get [bench gm] gm0_us]
    near gm0 [expr {1e6 * [predicted gm0]}] $bench [expr {0.10 * $bench}] uS
} -result within

test gm_cell-gm-2 {gm ripple over +-1 V within 3 points} -body {
    near "gm ripple" [predicted ripple_pct] [dict get [bench gm] ripple_pct] 3.0 %
} -result within

# The ss_hot tail current at tt models: the deck's own itail must give way to the later one
test gm_cell-gm-3 {centre gm at another tail current, set after the deck's own, within 10 %} -body {
    set itail [dict get [sizes] bench itail ss_hot]
    set bench [dict get [bench gm [list itail $itail]] gm0_us]
    set secda [expr {1e6 * [::secda::pair::center_gm [cell] [dict replace [condition] itail $itail]]}]
    near "gm0 at ss_hot itail" $secda $bench [expr {0.10 * $bench}] uS
} -result within

test gm_cell-noise-1 {input noise of one cell, 10 kHz to 10 MHz, within 20 %} -body {
    set bench [dict get [bench noise] vin_rms_uv]
    near noise [expr {[predicted noise_uv] / sqrt(2.0)}] $bench [expr {0.20 * $bench}] uV
} -result within

# two cells in a loop
test gm_cell-twocell-1 {matched cells: no THD and no gain error to speak of} -body {
    set figures [bench twocell]
    puts [format "| gm_cell %-22s bench %10.5g dB, gain %+.3g dB" "matched thd" [dict get $figures thd_db] [dict get $figures gain_db]]
    list [expr {[dict get $figures thd_db] < -100}] [expr {abs([dict get $figures gain_db]) < 1e-4}]
} -result {1 1}

test gm_cell-twocell-2 {THD with M2 of the input cell 3.5 mV high, within 3 dB} -body {
    near "thd, M2 3.5 mV" [dict get [solver_loop [list in.A.vt_n $offset]] thd_db] \
        [dict get [bench twocell [list m2_offset $offset]] thd_db] 3.0 dB
} -result within

test gm_cell-twocell-3 {gain error with M2 of the input cell 3.5 mV high, sign} -body {
    same_sign "gain, M2 3.5 mV" [dict get [solver_loop [list in.A.vt_n $offset]] gain_db] \
        [dict get [bench twocell [list m2_offset $offset]] gain_db] dB
} -result {same sign}

cleanupTests
