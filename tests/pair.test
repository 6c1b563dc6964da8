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

proc deck_sweep {} {
    memo cell {::cells::cell [scratch cell] $::cell $::condition $::secda::pair::span}
}

proc deck_gm {} {
    set gm [deck_sweep]
    dict create gm0 [::cells::interpolate [dict get $gm vd] [dict get $gm gm] 0.0] ripple [ripple [dict get $gm gm]]
}

# pair A's tail node, solver and deck, in mV
proc tail_node {vd} {
    set curve [curve]
    set sweep [deck_sweep]
    list [expr {1e3 * [::secda::pair::at [dict get $curve vd] [dict get $curve vs] $vd]}] \
        [expr {1e3 * [::cells::interpolate [dict get $sweep vd] [dict get $sweep node] $vd]}]
}

# The noise tables hold lengths on their L axis only, so the noise case has a 3 um tail
set noise_cell [dict replace $cell tail_l 3]

# one cell's input noise in uV rms: total, tails alone and pairs alone
proc solver_noise {} {
    memo solver_noise {
        set curve [::secda::pair::curve $::noise_cell $::condition]
        set total [expr {[::secda::pair::noise $::noise_cell $::condition $curve] / sqrt(2.0)}]
        set point [dict get $curve center]
        set tail [dict get $point t]
        set drain [::secda::noise::drain [dict get $::noise_cell model] [dict get $::condition corner] \
            [dict get $::condition temp] [dict get $::noise_cell tail_l] [dict get $tail id] [dict get $::noise_cell tail_w]]
        set weight [expr {[::secda::pair::response $point tail 1.0] / [dict get $tail id]}]
        set gm0 [expr {2.0 * [::secda::pair::response $point dvg_w 0.5 dvg_n -0.5]}]
        set tails [expr {sqrt(2.0 * $weight ** 2 * [dict get $drain integrated]) / $gm0}]
        dict create total [expr {1e6 * $total}] tails [expr {1e6 * $tails}] pairs [expr {1e6 * sqrt($total ** 2 - $tails ** 2)}]
    }
}

# The deck with ideal tails of the same current gives the pairs alone
proc deck_noise {} {
    memo deck_noise {
        set table [::secda::noise::get [dict get $::noise_cell model] [dict get $::condition corner] [dict get $::condition temp]]
        foreach have [dict get $table band] want $::cells::band {
            if {$have eq "" || $want eq "" || $have != $want} {
                error "noise table band [dict get $table band] Hz, deck band $::cells::band Hz"
            }
        }
        set full [::cells::noise [scratch noise] $::noise_cell $::condition]
        set ideal [::cells::noise [scratch noise-ideal] $::noise_cell $::condition [dict get $full tail]]
        set total [expr {1e6 * sqrt([dict get $full inoise])}]
        set pairs [expr {1e6 * sqrt([dict get $ideal inoise])}]
        if {$pairs >= $total} {
            error "deck noise: $pairs uV with ideal tails, $total uV with the tails"
        }
        dict create total $total tails [expr {sqrt($total ** 2 - $pairs ** 2)}] pairs $pairs
    }
}

# rsh_rppd of one section of the kit's cornerRES.lib
proc sheet {section} {
    set path [file join [::secda::ngspice::kit_root] libs.tech ngspice models cornerRES.lib]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set inside ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> name]} {
            set inside $name
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set inside ""
        } elseif {$inside eq $section && [regexp {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} $line -> value]} {
            return $value
        }
    }
    error "$path: no rsh_rppd in section $section"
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

test pair-node-1 {tail node of pair A at vd = -1 V within 10 mV} -body {
    near "tail node -1 V" {*}[tail_node -1.0] 10.0 mV
} -result within

test pair-node-2 {tail node of pair A at vd = 0 within 10 mV} -body {
    near "tail node 0 V" {*}[tail_node 0.0] 10.0 mV
} -result within

test pair-node-3 {tail node of pair A at vd = +1 V within 10 mV} -body {
    near "tail node +1 V" {*}[tail_node 1.0] 10.0 mV
} -result within

# Noise of one cell at vd = 0, where the solver's figure is of two cells. The noise tables are
# taken at VDS 1 V and VSB 0, while here the tails sit at VDS 0.49 V and the pairs at VSB 0.49 V.
test pair-noise-1 {input noise of one cell, 10 kHz to 10 MHz, within 15 %} -body {
    set deck [dict get [deck_noise] total]
    near "noise" [dict get [solver_noise] total] $deck [expr {0.15 * $deck}] uV
} -result within

test pair-noise-2 {input noise of the pairs alone within 15 %} -body {
    set deck [dict get [deck_noise] pairs]
    near "pairs noise" [dict get [solver_noise] pairs] $deck [expr {0.15 * $deck}] uV
} -result within

test pair-noise-3 {input noise of the tails alone within 15 %} -body {
    set deck [dict get [deck_noise] tails]
    near "tails noise" [dict get [solver_noise] tails] $deck [expr {0.15 * $deck}] uV
} -result within

# rppd corners of the constant-gm bias, against the kit's sheet resistances
test pair-rppd-1 {rppd at res_bcs over res_typ, 27 C, within 2 % of the sheet ratio} -body {
    set kit [expr {[sheet res_bcs] / [sheet res_typ]}]
    near "rppd bcs (kit)" [::secda::pair::rppd_ratio bcs 27 [scratch rppd]] $kit [expr {0.02 * $kit}] ""
} -result within

test pair-rppd-2 {rppd at res_wcs over res_typ, 27 C, within 2 % of the sheet ratio} -body {
    set kit [expr {[sheet res_wcs] / [sheet res_typ]}]
    near "rppd wcs (kit)" [::secda::pair::rppd_ratio wcs 27 [scratch rppd]] $kit [expr {0.02 * $kit}] ""
} -result within

test pair-rppd-3 {a resistor corner the kit lacks fails, naming the section} -body {
    ::secda::pair::rppd_ratio nokit 27 [scratch rppd-nokit]
} -returnCodes error -match glob -result {ngspice *exit with error (ERROR, library file cornerRES.lib, section definition res_nokit not found)*}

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

test cells-read-5 {a sweep without the tail node fails} -body {
    ::cells::read_sweep [sweep_file node " v-sweep current\n -1.0 2.0\n 0.0 2.0\n 1.0 2.0\n"] {current node} 3
} -returnCodes error -match glob -result {cells: */sweep.data line 1: columns 'v-sweep current' where 'v-sweep current node' were expected}

proc noise_log {args} {
    set values [dict merge {inoise 1.1e-08 onoise 3.7e-16 first 10000 last 1E+07 node 0.486 tail 1.2e-04} $args]
    set lines [list "No. of Data Rows : 61" SECDA-BEGIN]
    dict for {key value} $values {
        if {$value ne "-"} {
            lappend lines "$key = $value"
        }
    }
    ::cells::noise_results [::secda::ngspice::parse [join [concat $lines SECDA-END] \n] noise.sp] noise.sp
}

test cells-noise-1 {a noise log reads back; a garbled value fails} -body {
    list [dict get [noise_log] inoise] [catch {noise_log inoise 1.1e-08x} message] $message
} -result {1.1e-08 1 {ngspice noise.sp line 3: unparsed result line 'inoise = 1.1e-08x'}}

test cells-noise-2 {a noise log without the input noise, or cut short, fails} -body {
    list [catch {noise_log inoise -} message] $message \
        [catch {::secda::ngspice::parse "SECDA-BEGIN\ninoise = 1e-08" noise.sp} message] $message
} -result {1 {ngspice noise.sp: measurement inoise missing} 1 {ngspice noise.sp: results incomplete (no SECDA-BEGIN/SECDA-END pair); the run stopped early}}

test cells-noise-3 {noise over another band or of no power fails} -body {
    list [catch {noise_log last 1E+06} message] $message [catch {noise_log inoise 0} message] $message
} -result {1 {cells: noise.sp: noise from 10000 to 1E+06 Hz where 10000 to 10000000 Hz were asked} 1 {cells: noise.sp: inoise 0 is not positive}}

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

test pair-off-1 {a device driven below the table's lowest VGS is read there, a garbled table still fails} -body {
    set table [::secda::table::get sg13_hv_nmos tt 27]
    set at_floor [::secda::pair::device $table 10 2 1.0 2.4 1.0 0]
    set below [::secda::pair::device $table 10 2 0.95 2.4 1.0 0]
    set on [::secda::pair::device $table 10 2 1.8 2.4 1.0 0]
    list [expr {[dict get $below id] == [dict get $at_floor id]}] [expr {[dict get $below id] < 1e-3 * [dict get $on id]}] \
        [format %.2f [dict get $below vgs]] \
        [catch {::secda::pair::device [dict replace $table axis [dict create vgs {}]] 10 2 0.95 2.4 1.0 0}]
} -result {1 1 -0.05 1}

cleanupTests
