# Measurement fragments of benches/measure against hand figures on small networks

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root xschem measure.tcl]

cd $::root

set pi [expr {acos(-1.0)}]

proc case_text {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# xschem runs a tcleval value through subst at the global level, and so does this
proc splice {text} {
    uplevel #0 [list subst $text]
}

# The last .param of a name wins, so overrides go just ahead of .end
proc with_params {deck params} {
    set lines [split [string trimright $deck] \n]
    if {![regexp -nocase {^\.end\s*$} [lindex $lines end]]} {
        error "deck does not close with .end"
    }
    set lines [lrange $lines 0 end-1]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    return [join $lines \n]\n
}

proc figures {name deck names} {
    set folder [scratch measure-$name]
    set results [::secda::ngspice::run $folder $name $deck]
    ::secda::ngspice::require $results $names $name
    return $results
}

proc run_case {name params names} {
    set tag $name[join [lmap {key value} $params {format -%s-%s $key $value}] ""]
    figures $tag [with_params [splice [case_text $name.sp]] $params] $names
}

# netlisted as benches/netlist.sh does it, with the project's xschemrc
proc netlist_case {name} {
    if {[info exists ::netlists($name)]} {
        return $::netlists($name)
    }
    set folder [scratch xschem-$name]
    file mkdir [file join $::env(HOME) .xschem]
    set log [file join $folder $name.log]
    set schematic [file join $::root tests cases $name.sch]
    if {[catch {exec sh -c {: | exec xschem "$@"} xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
            --tcl {set undo_type memory} -o $folder $schematic >& $log}]} {
        error "xschem failed on $schematic, see $log"
    }
    set path [file join $folder $name.spice]
    if {![file exists $path]} {
        error "xschem wrote no $path, see $log"
    }
    set channel [open $path r]
    set netlist [read $channel]
    close $channel
    if {[string first {IS MISSING} $netlist] >= 0} {
        error "$path has missing symbols"
    }
    if {[regexp -line {^\?$} $netlist]} {
        error "a tcleval of $schematic failed, see $path"
    }
    set ::netlists($name) $netlist
    return $netlist
}

proc run_netlist {name params names} {
    set tag $name[join [lmap {key value} $params {format -%s-%s $key $value}] ""]
    figures $tag [with_params [netlist_case $name] $params] $names
}

proc near {label measured hand bound unit} {
    puts [format "| measure %-30s measured %11.6g  hand %11.6g %s" $label $measured $hand $unit]
    if {abs($measured - $hand) <= $bound} {
        return within
    }
    return "measured $measured $unit, hand $hand $unit: more than [format %.4g $bound] $unit apart"
}

# hand figures
proc rc_pole_hz {r c} {
    expr {1.0 / (2.0 * $::pi * $r * $c)}
}

# bw_mhz is where |h| is exactly 3 dB down, 0.24 % below the pole of a single RC
proc rc_corner_hz {r c} {
    expr {[rc_pole_hz $r $c] * sqrt(10.0 ** 0.3 - 1.0)}
}

proc rc_gain_db {r c frequency} {
    expr {-10.0 * log10(1.0 + ($frequency / [rc_pole_hz $r $c]) ** 2)}
}

# |H| = 1/sqrt((1 - x^2)^2 + (x/Q)^2) with x = f/f0
proc rlc_peak_db {q} {
    if {$q <= sqrt(0.5)} {
        return 0.0
    }
    expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}
}

proc rlc_corner_hz {r l c} {
    set q [expr {sqrt($l / $c) / $r}]
    set b [expr {2.0 - 1.0 / ($q * $q)}]
    set x2 [expr {($b + sqrt($b * $b - 4.0 * (1.0 - 10.0 ** 0.3))) / 2.0}]
    expr {sqrt($x2) / (2.0 * $::pi * sqrt($l * $c))}
}

# tau ln(step/band) in us
proc settle_hand_us {r c band} {
    expr {1e6 * $r * $c * log(1.0 / $band)}
}

# T = A0/((1 + jf/f1)(1 + jf/f2)), the first pole from ra || rb and c1, the second from r2 and c2
proc loop_hand {params {nets 1}} {
    set values [dict merge {gm1 1e-3 ra 200e3 rb 200e3 c1 1.6e-9 gm2 1e-3 r2 10e3 c2 8e-12} $params]
    dict with values {}
    set r1 [expr {$ra * $rb / ($ra + $rb)}]
    set a0 [expr {$nets * $gm1 * $r1 * $gm2 * $r2}]
    set f1 [expr {1.0 / (2.0 * $::pi * $r1 * $c1)}]
    set f2 [expr {1.0 / (2.0 * $::pi * $r2 * $c2)}]
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set u [expr {(-$b + sqrt($b * $b - 4.0 * $a * (1.0 - $a0 * $a0))) / (2.0 * $a)}]
    set ugf [expr {sqrt($u)}]
    set pm [expr {180.0 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180.0 / $::pi}]
    dict create ugf_mhz [expr {$ugf / 1e6}] pm_deg $pm
}

# splicing
test measure-splice-1 {a fragment comes back as the file's text} -body {
    set channel [open [file join $::root benches measure loop_margin.ctl] r]
    set text [read $channel]
    close $channel
    expr {[measure loop_margin] eq [string trimright $text \n]}
} -result 1

test measure-splice-2 {an unknown fragment fails} -body {
    measure nokit
} -returnCodes error -match glob -result {measure: no fragment */benches/measure/nokit.ctl}

test measure-splice-3 {xschem splices the fragments into the netlist verbatim} -body {
    set netlist [netlist_case measure_loop]
    list [expr {[string first [measure tian] $netlist] >= 0}] [expr {[string first [measure loop_margin] $netlist] >= 0}] \
        [regexp -line {^Vprobe b a dc 0 ac 0$} $netlist] [regexp -line {^Iprobe 0 a dc 0 ac 0$} $netlist] \
        [regexp -line {^\.csparam tian_nets=1$} $netlist]
} -result {1 1 1 1 1}

# ac_response
test measure-ac-1 {RC low-pass: bandwidth within 0.2 %, gain at 3 MHz within 0.02 dB, no peak} -body {
    set results [run_case measure_rc {r 1e3 c 100e-12} {gain_3mhz_db bw_mhz peak_db}]
    set hand_bw [expr {[rc_corner_hz 1e3 100e-12] / 1e6}]
    list [near "RC bw_mhz" [dict get $results bw_mhz] $hand_bw [expr {0.002 * $hand_bw}] MHz] \
        [near "RC gain_3mhz_db" [dict get $results gain_3mhz_db] [rc_gain_db 1e3 100e-12 3e6] 0.02 dB] \
        [near "RC peak_db" [dict get $results peak_db] 0.0 1e-9 dB]
} -result {within within within}

test measure-ac-2 {RLC low-pass at Q = 2: peak within 0.05 dB, bandwidth past the peak within 0.2 %} -body {
    set results [run_case measure_rlc {r 50} {gain_3mhz_db bw_mhz peak_db}]
    set hand_bw [expr {[rlc_corner_hz 50 10e-6 1e-9] / 1e6}]
    list [near "RLC Q=2 peak_db" [dict get $results peak_db] [rlc_peak_db 2.0] 0.05 dB] \
        [near "RLC Q=2 bw_mhz" [dict get $results bw_mhz] $hand_bw [expr {0.002 * $hand_bw}] MHz]
} -result {within within}

test measure-ac-3 {RLC low-pass at Q = 0.5: no peak, bandwidth within 0.2 %} -body {
    set results [run_case measure_rlc {r 200} {gain_3mhz_db bw_mhz peak_db}]
    set hand_bw [expr {[rlc_corner_hz 200 10e-6 1e-9] / 1e6}]
    list [near "RLC Q=0.5 peak_db" [dict get $results peak_db] 0.0 1e-9 dB] \
        [near "RLC Q=0.5 bw_mhz" [dict get $results bw_mhz] $hand_bw [expr {0.002 * $hand_bw}] MHz]
} -result {within within}

test measure-ac-4 {a response that never falls 3 dB within the sweep fails} -body {
    run_case measure_rc {c 1e-18} {gain_3mhz_db bw_mhz peak_db}
} -returnCodes error -match glob -result {ngspice *Error: measure*}

# readers
test measure-read-1 {a run that prints no bw_mhz fails} -body {
    set deck [string map {"print bw_mhz\n" ""} [splice [case_text measure_rc.sp]]]
    figures no-bw $deck {gain_3mhz_db bw_mhz peak_db}
} -returnCodes error -result {ngspice no-bw: measurement bw_mhz missing}

test measure-read-2 {bw_mhz = nan fails} -body {
    ::secda::ngspice::parse "SECDA-BEGIN\ngain_3mhz_db = -6.58\nbw_mhz = nan\npeak_db = 0\nSECDA-END\n" nan-bw
} -returnCodes error -match glob -result {ngspice nan-bw line 3: *}

# loop_margin on the tian probe
test measure-loop-1 {two-pole loop: phase margin within 1 degree, unity-gain frequency within 2 %} -body {
    set results [run_netlist measure_loop {} {pm_deg ugf_mhz}]
    set hand [loop_hand {}]
    list [near "loop pm_deg" [dict get $results pm_deg] [dict get $hand pm_deg] 1.0 deg] \
        [near "loop ugf_mhz" [dict get $results ugf_mhz] [dict get $hand ugf_mhz] [expr {0.02 * [dict get $hand ugf_mhz]}] MHz]
} -result {within within}

test measure-loop-2 {two-pole loop with its second pole low: phase margin within 1 degree, ugf within 2 %} -body {
    set results [run_netlist measure_loop {c2 40p} {pm_deg ugf_mhz}]
    set hand [loop_hand {c2 40e-12}]
    list [near "loop c2=40p pm_deg" [dict get $results pm_deg] [dict get $hand pm_deg] 1.0 deg] \
        [near "loop c2=40p ugf_mhz" [dict get $results ugf_mhz] [dict get $hand ugf_mhz] [expr {0.02 * [dict get $hand ugf_mhz]}] MHz]
} -result {within within}

test measure-loop-3 {differential loop broken at two nets: phase margin within 1 degree, ugf within 2 %} -body {
    set results [run_netlist measure_loop_pair {} {pm_deg ugf_mhz}]
    set hand [loop_hand {} 2]
    list [near "pair pm_deg" [dict get $results pm_deg] [dict get $hand pm_deg] 1.0 deg] \
        [near "pair ugf_mhz" [dict get $results ugf_mhz] [dict get $hand ugf_mhz] [expr {0.02 * [dict get $hand ugf_mhz]}] MHz]
} -result {within within}

test measure-loop-4 {a loop gain that never reaches 1 fails} -body {
    run_netlist measure_loop {gm1 0.5u} {pm_deg ugf_mhz}
} -returnCodes error -match glob -result {ngspice *Error: measure*}

test measure-loop-5 {a probe turned round fails} -body {
    run_netlist measure_loop_reversed {} {pm_deg ugf_mhz}
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t is not positive*}

# settle
test measure-settle-1 {RC step into a 1 mV band: settling within 1 % of tau ln(1000)} -body {
    set results [run_case measure_settle {band 1e-3} settle_us]
    set hand [settle_hand_us 1e3 1e-9 1e-3]
    near "settle 1 mV" [dict get $results settle_us] $hand [expr {0.01 * $hand}] us
} -result within

test measure-settle-2 {band reached 0.2 us before the end: settling within 1 %} -body {
    set band [expr {exp(-6.8)}]
    set results [run_case measure_settle [list band $band stop 8u] settle_us]
    set hand [settle_hand_us 1e3 1e-9 $band]
    near "settle inside at the end" [dict get $results settle_us] $hand [expr {0.01 * $hand}] us
} -result within

test measure-settle-3 {band reached 0.2 us after the end: fails} -body {
    run_case measure_settle [list band [expr {exp(-7.2)}] stop 8u] settle_us
} -returnCodes error -match glob -result {ngspice *Error: s is still outside the settling band*}

test measure-settle-4 {never out of the band after settle_from: zero} -body {
    dict get [run_case measure_settle {band 1e-3 from 9u} settle_us] settle_us
} -result 0.000000e+00

cleanupTests
