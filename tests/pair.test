# Pair solver against ngspice decks of the cell and of the two-cell loop

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] cells.tcl]

cd $::root
set ::secda::pair::span 1.0
set cell {model sg13_hv_nmos l 2 ratio 11 narrow 2.25 tail_w 400 tail_l 3 mismatch {vt 7e-3 beta 5e-3}}
set condition {corner tt temp 27 vdd 3.3 vcm 1.65 drain 2.4 itail 125e-6}
set amplitude 1.0

# runs made once
proc memo {key script} {
    if {![info exists ::runs($key)]} {
        set ::runs($key) [uplevel 1 $script]
    }
    return $::runs($key)
}

proc curve {} {
    memo curve {::secda::pair::curve $::cell $::condition}
}

proc ripple {gm} {
    expr {100.0 * ([tcl::mathfunc::max {*}$gm] / [tcl::mathfunc::min {*}$gm] - 1.0)}
}

proc solver_gm {} {
    set gm [::secda::pair::cell_gm [curve]]
    dict create gm0 [::secda::pair::at [dict get $gm vd] [dict get $gm gm] 0.0] ripple [ripple [dict get $gm gm]]
}

proc deck_gm {} {
    memo cell {
        set gm [::cells::cell [scratch cell] $::cell $::condition $::secda::pair::span]
        dict create gm0 [::cells::interpolate [dict get $gm vd] [dict get $gm gm] 0.0] ripple [ripple [dict get $gm gm]]
    }
}

proc solver_loop {values} {
    set terms [memo terms {::secda::pair::static_terms [curve] $::amplitude}]
    set figures [::secda::pair::static_figures $terms $::amplitude $values]
    dict create thd_db [expr {20.0 * log10([dict get $figures thd])}] gain_db [dict get $figures gain_db]
}

proc deck_loop {values} {
    memo loop:$values {
        set folder [scratch loop-[string map {. -} [join [dict keys $values] _]]]
        set loop [::cells::loop $folder $::cell $::condition $::amplitude $values]
        ::cells::harmonics [dict get $loop vin] [dict get $loop vout] $::amplitude
    }
}

# comparisons, with the figures printed
proc near {label solver deck bound unit} {
    puts [format "%-16s solver %10.5g  deck %10.5g %s" $label $solver $deck $unit]
    if {abs($solver - $deck) <= $bound} {
        return within
    }
    return "solver $solver $unit, deck $deck $unit: more than $bound $unit apart"
}

proc same_sign {label solver deck unit} {
    puts [format "%-16s solver %+10.5f deck %+10.5f %s" $label $solver $deck $unit]
    if {$solver * $deck > 0} {
        return "same sign"
    }
    return "solver $solver $unit, deck $deck $unit"
}

# cell gm
test pair-gm-1 {centre gm of the cell within 5 %} -body {
    set solver [expr {1e6 * [dict get [solver_gm] gm0]}]
    set deck [expr {1e6 * [dict get [deck_gm] gm0]}]
    near gm0 $solver $deck [expr {0.05 * abs($deck)}] uS
} -result within

test pair-gm-2 {gm ripple over +-1 V within 3 percent points} -body {
    near "gm ripple" [dict get [solver_gm] ripple] [dict get [deck_gm] ripple] 3.0 %
} -result within

# two-cell loop
test pair-vt-1 {THD with a narrow device 3.5 mV off, within 3 dB} -body {
    set values {in.A.vt_n 3.5e-3}
    near "vt_n thd" [dict get [solver_loop $values] thd_db] [dict get [deck_loop $values] thd_db] 3.0 dB
} -result within

test pair-vt-2 {gain error with a narrow device 3.5 mV off, sign} -body {
    set values {in.A.vt_n 3.5e-3}
    same_sign "vt_n gain" [dict get [solver_loop $values] gain_db] [dict get [deck_loop $values] gain_db] dB
} -result {same sign}

test pair-tail-1 {THD with one tail 1 % high, within 3 dB} -body {
    set values {in.A.tail 0.01}
    near "tail thd" [dict get [solver_loop $values] thd_db] [dict get [deck_loop $values] thd_db] 3.0 dB
} -result within

test pair-tail-2 {gain error with one tail 1 % high, sign} -body {
    set values {in.A.tail 0.01}
    same_sign "tail gain" [dict get [solver_loop $values] gain_db] [dict get [deck_loop $values] gain_db] dB
} -result {same sign}

# Pair B is pair A taken at -vd with the opposite sign. Tails both high leave only odd
# harmonics, and tails apart each way leave no gain error; either case tells a pair B that
# is not mirrored.
test pair-mirror-1 {THD with both input tails 1 % high, within 3 dB} -body {
    set values {in.A.tail 0.01 in.B.tail 0.01}
    near "both tails thd" [dict get [solver_loop $values] thd_db] [dict get [deck_loop $values] thd_db] 3.0 dB
} -result within

test pair-mirror-2 {gain error with the input tails 1 % apart each way, within 0.005 dB} -body {
    set values {in.A.tail 0.01 in.B.tail -0.01}
    near "apart tails gain" [dict get [solver_loop $values] gain_db] [dict get [deck_loop $values] gain_db] 0.005 dB
} -result within

test pair-feedback-1 {gain error with a feedback tail 1 % high, sign} -body {
    set values {fb.A.tail 0.01}
    same_sign "feedback gain" [dict get [solver_loop $values] gain_db] [dict get [deck_loop $values] gain_db] dB
} -result {same sign}

# the decks themselves
test cells-loop-1 {matched cells: vout follows vin within 10 uV} -body {
    set loop [::cells::loop [scratch matched] $cell $condition $amplitude]
    set worst 0.0
    foreach vin [dict get $loop vin] vout [dict get $loop vout] {
        set worst [expr {max($worst, abs($vout - $vin))}]
    }
    expr {$worst < 1e-5 ? "within" : "vout - vin reaches $worst V"}
} -result within

test cells-loop-2 {a perturbation naming no device fails} -body {
    ::cells::loop [scratch nodevice] $cell $condition $amplitude {in.C.vt_n 3.5e-3}
} -returnCodes error -result {cells: perturbation in.C.vt_n names no device of the deck (cells in fb, pairs A B, parameters vt_w vt_n tail)}

test cells-loop-3 {a beta error, which the deck does not model, fails} -body {
    ::cells::loop [scratch nobeta] $cell $condition $amplitude {fb.B.beta_w 0.01}
} -returnCodes error -match glob -result {cells: perturbation fb.B.beta_w names no device*}

test cells-run-1 {a deck that writes no sweep data fails} -body {
    set folder [scratch nodata]
    set deck "no data\nV1 a 0 DC 0\nR1 a 0 1k\n.control\nset num_threads=1\ndc V1 -1 1.0025 0.005\nlet out = v(a)\n"
    append deck "let points = length(out)\necho SECDA-BEGIN\nprint points\necho SECDA-END\n.endc\n.end\n"
    ::cells::run $folder nodata $deck out 401 1.0
} -returnCodes error -match glob -result {cells: */nodata.data missing, ngspice wrote no sweep data}

proc sweep_file {name text} {
    set path [file join [scratch $name] sweep.data]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test cells-read-1 {a garbled field fails with its line} -body {
    ::cells::read_sweep [sweep_file garbled " v-sweep out\n -1.0 2.0\n 0.0 2.0e\n 1.0 2.0\n"] out 3
} -returnCodes error -match glob -result {cells: */sweep.data line 3: cannot read '2.0e' as a number}

test cells-read-2 {a NaN fails} -body {
    ::cells::read_sweep [sweep_file nan " v-sweep out\n -1.0 2.0\n 0.0 nan\n 1.0 2.0\n"] out 3
} -returnCodes error -match glob -result {cells: */sweep.data line 3: cannot read 'nan' as a number}

test cells-read-3 {a short file fails} -body {
    ::cells::read_sweep [sweep_file short " v-sweep out\n -1.0 2.0\n 0.0 2.0\n"] out 3
} -returnCodes error -match glob -result {cells: */sweep.data holds 2 points where 3 were expected}

test cells-read-4 {other columns fail} -body {
    ::cells::read_sweep [sweep_file columns " v-sweep output\n -1.0 2.0\n 0.0 2.0\n 1.0 2.0\n"] out 3
} -returnCodes error -match glob -result {cells: */sweep.data line 1: columns 'v-sweep output' where 'v-sweep out' were expected}

test cells-harmonics-1 {a square term gives HD2 of c A / 2 and no gain error} -body {
    set vin {}
    set vout {}
    for {set index -200} {$index <= 200} {incr index} {
        set x [expr {$index * 0.005}]
        lappend vin $x
        lappend vout [expr {$x + 0.01 * $x * $x}]
    }
    set figures [::cells::harmonics $vin $vout 1.0]
    list [expr {abs([dict get $figures thd] / 0.005 - 1.0) < 1e-4}] [expr {abs([dict get $figures gain_db]) < 1e-6}]
} -result {1 1}

test cells-harmonics-2 {a sweep coarser than 5 mV fails} -body {
    ::cells::harmonics {-1.0 -0.99 -0.98} {-1.0 -0.99 -0.98} 1.0
} -returnCodes error -match glob -result {cells: sweep step * V at -1.0 V, where 0.005 V or finer is needed}

cleanupTests
