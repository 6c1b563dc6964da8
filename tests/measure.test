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

# the first Error line in the log of a run of figures
proc first_error {name} {
    set channel [open [file join [temporaryDirectory] secda-tests [pid] measure-$name $name.log] r]
    set log [read $channel]
    close $channel
    lsearch -inline -regexp [split $log \n] {^Error:}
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

# distance from the target at stop in mV, counted from the middle of the 1 ns ramp at 1 us
proc settle_miss_hand_mv {r c stop} {
    expr {1e3 * exp(-($stop - 1.0005e-6) / ($r * $c))}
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

# Band-pass T = A0 (jf/fh1)(jf/fh2)/((1 + jf/fh1)(1 + jf/fh2)(1 + jf/fa)(1 + jf/f2)) of
# measure_bandpass, fa from ra and ca, f2 from r2 and c2, fh1 and fh2 from the high-pass sections.
# The crossings of |T| = 1 are found on a grid of 1000 points a decade and bisected.
proc bandpass_values {params} {
    dict merge {gm1 1e-3 ra 10e3 ca 15.9e-12 rh1 100e3 ch1 159e-12 gm2 1e-3 r2 10e3 c2 5.3e-12 rh2 1e9 ch2 1} $params
}

proc bandpass_corners {values} {
    dict with values {}
    set highs [list [expr {1.0 / (2.0 * $::pi * $rh1 * $ch1)}] [expr {1.0 / (2.0 * $::pi * $rh2 * $ch2)}]]
    set lows [list [expr {1.0 / (2.0 * $::pi * $ra * $ca)}] [expr {1.0 / (2.0 * $::pi * $r2 * $c2)}]]
    list [expr {$gm1 * $ra * $gm2 * $r2}] $highs $lows
}

proc bandpass_log_gain {corners frequency} {
    lassign $corners a0 highs lows
    set gain [expr {log($a0)}]
    foreach corner $highs {
        set x [expr {$frequency / $corner}]
        set gain [expr {$gain + log($x) - 0.5 * log(1.0 + $x * $x)}]
    }
    foreach corner $lows {
        set x [expr {$frequency / $corner}]
        set gain [expr {$gain - 0.5 * log(1.0 + $x * $x)}]
    }
    return $gain
}

proc bandpass_phase_deg {corners frequency} {
    lassign $corners a0 highs lows
    set phase 0.0
    foreach corner $highs {
        set phase [expr {$phase + 90.0 - atan($frequency / $corner) * 180.0 / $::pi}]
    }
    foreach corner $lows {
        set phase [expr {$phase - atan($frequency / $corner) * 180.0 / $::pi}]
    }
    return $phase
}

proc bandpass_hand {params} {
    bandpass_figures_hand [bandpass_corners [bandpass_values $params]]
}

# corners is the list {A0 {high-pass corners} {low-pass corners}} in Hz
proc bandpass_figures_hand {corners} {
    set crossings {}
    set previous [bandpass_log_gain $corners 1e-3]
    for {set step 1} {$step <= 15000} {incr step} {
        set frequency [expr {10.0 ** (-3.0 + $step / 1000.0)}]
        set gain [bandpass_log_gain $corners $frequency]
        if {($previous > 0) != ($gain > 0)} {
            set low [expr {10.0 ** (-3.0 + ($step - 1) / 1000.0)}]
            set high $frequency
            for {set halving 0} {$halving < 60} {incr halving} {
                set middle [expr {sqrt($low * $high)}]
                if {([bandpass_log_gain $corners $middle] > 0) == ($previous > 0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend crossings [expr {sqrt($low * $high)}]
        }
        set previous $gain
    }
    if {[llength $crossings] != 2} {
        error "bandpass_hand: [llength $crossings] crossings of 1"
    }
    lassign $crossings rise fall
    set rise_pm [expr {180.0 - [bandpass_phase_deg $corners $rise]}]
    set fall_pm [expr {180.0 + [bandpass_phase_deg $corners $fall]}]
    dict create rise_mhz [expr {$rise / 1e6}] ugf_mhz [expr {$fall / 1e6}] \
        rise_pm_deg $rise_pm fall_pm_deg $fall_pm pm_deg [expr {min($rise_pm, $fall_pm)}]
}

# every figure of bandpass_margin: phases within 0.5 degree, crossings within 1 %
proc bandpass_near {label params} {
    set results [run_netlist measure_bandpass $params {pm_deg ugf_mhz rise_mhz fall_pm_deg rise_pm_deg}]
    set hand [bandpass_hand $params]
    set verdicts {}
    foreach figure {pm_deg fall_pm_deg rise_pm_deg} {
        lappend verdicts [near "$label $figure" [dict get $results $figure] [dict get $hand $figure] 0.5 deg]
    }
    foreach figure {ugf_mhz rise_mhz} {
        set value [dict get $hand $figure]
        lappend verdicts [near "$label $figure" [dict get $results $figure] $value [expr {0.01 * $value}] MHz]
    }
    return $verdicts
}

# harmonics given as fractions of the fundamental
proc thd_hand_ratio {args} {
    set power 0.0
    foreach fraction $args {
        set power [expr {$power + $fraction * $fraction}]
    }
    expr {sqrt($power)}
}

proc thd_hand_db {args} {
    expr {20.0 * log10([thd_hand_ratio {*}$args])}
}

proc thd_near {label results args} {
    set ratio [thd_hand_ratio {*}$args]
    list [near "$label thd_db" [dict get $results thd_db] [thd_hand_db {*}$args] 0.5 dB] \
        [near "$label thd_pct" [dict get $results thd_pct] [expr {100.0 * $ratio}] [expr {5.0 * $ratio}] %]
}

# sqrt(4kTR) from 10 kHz to 10 MHz at 27 C
proc noise_hand_uv {r} {
    expr {1e6 * sqrt(4.0 * 1.380649e-23 * 300.15 * $r * (10e6 - 10e3))}
}

# least of a + 2 c x + 3 b x^2 over |x| <= span, at an edge or, where b > 0, at x = -c/(3b)
proc slope_hand_min {a b c span} {
    set slopes [list [expr {$a - 2.0 * $c * $span + 3.0 * $b * $span * $span}] \
        [expr {$a + 2.0 * $c * $span + 3.0 * $b * $span * $span}]]
    if {$b > 0 && abs($c / (3.0 * $b)) <= $span} {
        lappend slopes [expr {$a - $c * $c / (3.0 * $b)}]
    }
    tcl::mathfunc::min {*}$slopes
}

proc slope_near {label results a b c span} {
    set least [slope_hand_min $a $b $c $span]
    list [near "$label slope_min" [dict get $results slope_min] $least [expr {1e-3 * $least}] V/V] \
        [near "$label slope_0" [dict get $results slope_0] $a [expr {1e-3 * $a}] V/V]
}

# Series RLC from a step: the k-th extremum is exp(-k pi zeta / sqrt(1 - zeta^2)) of the step away
# from the target, at omega_d t = k pi, and s first crosses the target at omega_d t = pi - acos(zeta).
proc rlc_zeta {r l c} {
    expr {$r / 2.0 * sqrt($c / $l)}
}

proc rlc_extremum_mv {r l c step k} {
    set zeta [rlc_zeta $r $l $c]
    expr {1e3 * abs($step) * exp(-$k * $::pi * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

# the time at which omega_d t reaches angle, counted from the middle of the 1 ns ramp at 1 us
proc rlc_time {r l c angle} {
    set zeta [rlc_zeta $r $l $c]
    expr {1.0005e-6 + $angle * sqrt($l * $c) / sqrt(1.0 - $zeta * $zeta)}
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

test measure-read-3 {a run that prints no thd_db fails} -body {
    set deck [string map {"print thd_db\n" ""} [with_params [splice [case_text measure_thd.sp]] {third 1e-3}]]
    figures no-thd $deck {thd_db thd_pct}
} -returnCodes error -result {ngspice no-thd: measurement thd_db missing}

test measure-read-4 {a run that prints no vin_rms_uv fails} -body {
    set deck [string map {"print vin_rms_uv\n" ""} [splice [case_text measure_noise.sp]]]
    figures no-noise $deck vin_rms_uv
} -returnCodes error -result {ngspice no-noise: measurement vin_rms_uv missing}

test measure-read-5 {a run that prints no slope_min fails} -body {
    set deck [string map {"print slope_min\n" ""} [splice [case_text measure_slope.sp]]]
    figures no-slope $deck {slope_min slope_0}
} -returnCodes error -result {ngspice no-slope: measurement slope_min missing}

test measure-read-6 {a run that prints no overshoot_mv fails} -body {
    set deck [string map {"print overshoot_mv\n" ""} [splice [case_text measure_overshoot.sp]]]
    figures no-overshoot $deck overshoot_mv
} -returnCodes error -result {ngspice no-overshoot: measurement overshoot_mv missing}

test measure-read-7 {nan in a figure of thd, noise, slope or overshoot fails} -body {
    lmap figure {thd_db vin_rms_uv slope_min overshoot_mv} {
        catch {::secda::ngspice::parse "SECDA-BEGIN\n$figure = nan\nSECDA-END\n" nan-$figure} message
        string match "ngspice nan-$figure line 2: *" $message
    }
} -result {1 1 1 1}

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

# bandpass_margin on the tian probe
set bandpass_figures {pm_deg ugf_mhz rise_mhz fall_pm_deg rise_pm_deg}

test measure-bandpass-1 {one zero at DC and two poles: the falling margin is the lesser} -body {
    bandpass_near "bandpass falling" {}
} -result {within within within within within}

test measure-bandpass-2 {two zeros at DC and one pole: the rising margin is the lesser} -body {
    bandpass_near "bandpass rising" {rh2 100e3 ch2 796e-12 c2 1e-18}
} -result {within within within within within}

test measure-bandpass-3 {a peak of |t| just above 1: both crossings near the peak} -body {
    bandpass_near "bandpass peak 1.05" {gm1 10.5e-6}
} -result {within within within within within}

test measure-bandpass-4 {a peak of |t| just below 1 fails} -body {
    run_netlist measure_bandpass {gm1 9.5e-6} $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t never rises above 1 within the sweep*}

test measure-bandpass-5 {falling crossing at 8 GHz, inside the sweep} -body {
    bandpass_near "bandpass fall at 8 GHz" {ca 198.9e-15 c2 1e-21}
} -result {within within within within within}

test measure-bandpass-6 {falling crossing at 12 GHz, past the sweep: fails} -body {
    run_netlist measure_bandpass {ca 132.6e-15 c2 1e-21} $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t never falls back below 1 within the sweep*}

test measure-bandpass-7 {rising crossing at 1.2 Hz, inside the sweep} -body {
    bandpass_near "bandpass rise at 1.2 Hz" {ch1 13.26e-9}
} -result {within within within within within}

test measure-bandpass-8 {rising crossing at 0.8 Hz, below the sweep: fails} -body {
    run_netlist measure_bandpass {ch1 19.89e-9} $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t is above 1 at the lowest frequency*}

test measure-bandpass-9 {a loop of positive feedback fails} -body {
    run_netlist measure_bandpass {gm1 -1e-3} $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t does not lead at the lowest frequency*}

test measure-bandpass-10 {two bands above 1, so four crossings: fails} -body {
    run_case measure_bandpass {} $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t crosses 1 more than twice*}

test measure-bandpass-11 {the upper band alone: both margins within 0.5 degree, crossings within 1 %} -body {
    set results [run_case measure_bandpass {low 0} $bandpass_figures]
    set hand [bandpass_figures_hand {3.0 {1e6} {10e6}}]
    set verdicts {}
    foreach {figure bound unit} {pm_deg 0.5 deg fall_pm_deg 0.5 deg rise_pm_deg 0.5 deg ugf_mhz 0.01 MHz rise_mhz 0.01 MHz} {
        set value [dict get $hand $figure]
        if {$unit eq "MHz"} {
            set bound [expr {$bound * $value}]
        }
        lappend verdicts [near "upper band $figure" [dict get $results $figure] $value $bound $unit]
    }
    return $verdicts
} -result {within within within within within}

test measure-bandpass-12 {a loop gain of zeros fails with an ngspice Error line} -body {
    set deck [regsub -line {^let t = .*$} [splice [case_text measure_bandpass.sp]] {let t = 0*band_low}]
    list [catch {figures bandpass-zero $deck $bandpass_figures}] [first_error bandpass-zero]
} -result {1 {Error: argument out of range for db}}

test measure-bandpass-13 {a run without t fails with an ngspice Error line} -body {
    set deck [regsub -line {^let t = .*$} [splice [case_text measure_bandpass.sp]] {}]
    list [catch {figures bandpass-no-t $deck $bandpass_figures}] [first_error bandpass-no-t]
} -result {1 {Error: RHS "db(t)" invalid}}

test measure-bandpass-14 {a real loop gain fails, as it does not lead} -body {
    set deck [regsub -line {^let t = (.*)$} [splice [case_text measure_bandpass.sp]] {let t = mag(\1)}]
    figures bandpass-real $deck $bandpass_figures
} -returnCodes error -match glob -result {ngspice *Error: the loop gain t does not lead at the lowest frequency*}

test measure-bandpass-15 {a run that prints no rise_pm_deg fails} -body {
    set deck [string map {"print rise_pm_deg\n" ""} [netlist_case measure_bandpass]]
    figures bandpass-no-rise $deck $bandpass_figures
} -returnCodes error -result {ngspice bandpass-no-rise: measurement rise_pm_deg missing}

# settle
test measure-settle-1 {RC step into a 1 mV band: settling within 1 % of tau ln(1000), no miss} -body {
    set results [run_case measure_settle {band 1e-3} {settle_us settle_miss_mv}]
    set hand [settle_hand_us 1e3 1e-9 1e-3]
    list [near "settle 1 mV" [dict get $results settle_us] $hand [expr {0.01 * $hand}] us] \
        [dict get $results settle_miss_mv]
} -result {within 0.000000e+00}

test measure-settle-2 {band reached 0.2 us before the end: settling within 1 %, no miss} -body {
    set band [expr {exp(-6.8)}]
    set results [run_case measure_settle [list band $band stop 8u] {settle_us settle_miss_mv}]
    set hand [settle_hand_us 1e3 1e-9 $band]
    list [near "settle inside at the end" [dict get $results settle_us] $hand [expr {0.01 * $hand}] us] \
        [dict get $results settle_miss_mv]
} -result {within 0.000000e+00}

test measure-settle-3 {band reached 0.2 us after the end: the run's length from settle_from, the miss within 1 %} -body {
    set results [run_case measure_settle [list band [expr {exp(-7.2)}] stop 8u] {settle_us settle_miss_mv}]
    set miss [settle_miss_hand_mv 1e3 1e-9 8e-6]
    list [near "settle outside at the end" [dict get $results settle_us] 7.0 1e-6 us] \
        [near "settle miss at the end" [dict get $results settle_miss_mv] $miss [expr {0.01 * $miss}] mV]
} -result {within within}

test measure-settle-4 {never out of the band after settle_from: zero} -body {
    set results [run_case measure_settle {band 1e-3 from 9u} {settle_us settle_miss_mv}]
    list [dict get $results settle_us] [dict get $results settle_miss_mv]
} -result {0.000000e+00 0.000000e+00}

test measure-settle-5 {far outside the band, settle_from at the step: the whole run and the miss within 1 %} -body {
    set results [run_case measure_settle {band 1e-3 stop 3u} {settle_us settle_miss_mv}]
    set miss [settle_miss_hand_mv 1e3 1e-9 3e-6]
    list [near "settle 2 tau" [dict get $results settle_us] 2.0 1e-6 us] \
        [near "settle miss after 2 tau" [dict get $results settle_miss_mv] $miss [expr {0.01 * $miss}] mV]
} -result {within within}

test measure-settle-6 {a falling step outside the band at the end: the miss is a distance} -body {
    set results [run_case measure_settle {low 1 high 0 band 1e-3 stop 3u} {settle_us settle_miss_mv}]
    set miss [settle_miss_hand_mv 1e3 1e-9 3e-6]
    list [near "settle falling 2 tau" [dict get $results settle_us] 2.0 1e-6 us] \
        [near "settle falling miss" [dict get $results settle_miss_mv] $miss [expr {0.01 * $miss}] mV]
} -result {within within}

test measure-settle-7 {settle_from after the transient fails} -body {
    run_case measure_settle {band 1e-3 from 13u} {settle_us settle_miss_mv}
} -returnCodes error -match glob -result {ngspice *Error: the transient ends before settle_from*}

test measure-settle-8 {s of nan fails} -body {
    set deck [string map {"let s = v(out)\n" "let settle_huge = 1e308*10\nlet s = v(out) + settle_huge - settle_huge\n"} \
        [splice [case_text measure_settle.sp]]]
    figures settle-nan $deck {settle_us settle_miss_mv}
} -returnCodes error -match glob -result {ngspice *Error: s is not a finite number at every time point*}

test measure-settle-9 {a run without s fails with an ngspice Error line} -body {
    set deck [string map {"let s = v(out)\n" ""} [splice [case_text measure_settle.sp]]]
    list [catch {figures settle-no-s $deck {settle_us settle_miss_mv}}] [first_error settle-no-s]
} -result {1 {Error: RHS "abs(s - settle_target)" invalid}}

test measure-settle-10 {a run that prints no settle_miss_mv fails} -body {
    set deck [string map {"print settle_miss_mv\n" ""} [splice [case_text measure_settle.sp]]]
    figures no-miss $deck {settle_us settle_miss_mv}
} -returnCodes error -result {ngspice no-miss: measurement settle_miss_mv missing}

# thd
test measure-thd-1 {sine with a 3rd harmonic at 1e-3: -60 dB within 0.5 dB} -body {
    thd_near "3rd" [run_case measure_thd {third 1e-3} {thd_db thd_pct}] 1e-3
} -result {within within}

test measure-thd-2 {sine with a 2nd harmonic at 1e-3: -60 dB within 0.5 dB} -body {
    thd_near "2nd" [run_case measure_thd {second 1e-3} {thd_db thd_pct}] 1e-3
} -result {within within}

test measure-thd-3 {2nd harmonic at 2e-3 and 3rd at 1e-3: both counted} -body {
    thd_near "2nd 2e-3 3rd 1e-3" [run_case measure_thd {second 2e-3 third 1e-3} {thd_db thd_pct}] 2e-3 1e-3
} -result {within within}

test measure-thd-4 {2nd harmonic at 1e-3 and 3rd at 2e-3: both counted} -body {
    thd_near "2nd 1e-3 3rd 2e-3" [run_case measure_thd {second 1e-3 third 2e-3} {thd_db thd_pct}] 1e-3 2e-3
} -result {within within}

test measure-thd-5 {9th harmonic at 1e-3 counts, 10th at 1e-2 does not} -body {
    thd_near "9th and 10th" [run_case measure_thd {ninth 1e-3 tenth 1e-2} {thd_db thd_pct}] 1e-3
} -result {within within}

test measure-thd-6 {3rd harmonic only after 4 us: the window is the last 7 cycles} -body {
    thd_near "3rd after 4 us" [run_case measure_thd {third 1e-3 onset 4u} {thd_db thd_pct}] 1e-3
} -result {within within}

test measure-thd-7 {127 points for 7 cycles, just enough for the 9th harmonic} -body {
    thd_near "127 points" [run_case measure_thd {third 1e-3 points 127} {thd_db thd_pct}] 1e-3
} -result {within within}

test measure-thd-8 {a window of 13 cycles on a transient of 12 fails} -body {
    run_case measure_thd {third 1e-3 cycles 13} {thd_db thd_pct}
} -returnCodes error -match glob -result {ngspice *Error: the transient is shorter than thd_cycles periods*}

test measure-thd-9 {8 cycles in 1024 points fails} -body {
    run_case measure_thd {third 1e-3 cycles 8} {thd_db thd_pct}
} -returnCodes error -match glob -result {ngspice *Error: thd_cycles and thd_points have a common factor*}

test measure-thd-10 {125 points for 7 cycles fails} -body {
    run_case measure_thd {third 1e-3 points 125} {thd_db thd_pct}
} -returnCodes error -match glob -result {ngspice *Error: thd_points must exceed 18 thd_cycles for the 9th harmonic*}

test measure-thd-11 {an output with harmonics and no fundamental fails} -body {
    run_case measure_thd {amplitude 0 third 1e-3} {thd_db thd_pct}
} -returnCodes error -match glob -result {ngspice *Error: s has no component at thd_frequency*}

# noise
test measure-noise-1 {10 kOhm at unity gain: sqrt(4kTR) over 10 kHz to 10 MHz within 2 %} -body {
    set results [run_case measure_noise {r 10k gain 1} vin_rms_uv]
    set hand [noise_hand_uv 10e3]
    near "10k gain 1" [dict get $results vin_rms_uv] $hand [expr {0.02 * $hand}] uV
} -result within

test measure-noise-2 {10 kOhm ahead of a gain of 3: referred to the input within 2 %} -body {
    set results [run_case measure_noise {r 10k gain 3} vin_rms_uv]
    set hand [noise_hand_uv 10e3]
    near "10k gain 3" [dict get $results vin_rms_uv] $hand [expr {0.02 * $hand}] uV
} -result within

test measure-noise-3 {40 kOhm at unity gain: within 2 %} -body {
    set results [run_case measure_noise {r 40k gain 1} vin_rms_uv]
    set hand [noise_hand_uv 40e3]
    near "40k gain 1" [dict get $results vin_rms_uv] $hand [expr {0.02 * $hand}] uV
} -result within

test measure-noise-4 {a sweep ending at 1 MHz fails} -body {
    run_case measure_noise {stop 1meg} vin_rms_uv
} -returnCodes error -match glob -result {ngspice *Error: the noise sweep does not run from 10 kHz to 10 MHz*}

test measure-noise-5 {a sweep starting at 1 kHz fails} -body {
    run_case measure_noise {start 1k} vin_rms_uv
} -returnCodes error -match glob -result {ngspice *Error: the noise sweep does not run from 10 kHz to 10 MHz*}

# slope
test measure-slope-1 {compressive cubic swept to 1.2 V: least slope at 1 V, slope at 0, within 0.1 %} -body {
    slope_near "cubic" [run_case measure_slope {c 0} {slope_min slope_0}] 2 -0.3 0 1
} -result {within within}

test measure-slope-2 {least slope at the left edge} -body {
    slope_near "left" [run_case measure_slope {c 0.1} {slope_min slope_0}] 2 -0.3 0.1 1
} -result {within within}

test measure-slope-3 {least slope at the right edge} -body {
    slope_near "right" [run_case measure_slope {c -0.1} {slope_min slope_0}] 2 -0.3 -0.1 1
} -result {within within}

test measure-slope-4 {sweep ending at the span, least slope at its first point} -body {
    slope_near "sweep of 1 V" [run_case measure_slope {c 0.1 low -1 high 1} {slope_min slope_0}] 2 -0.3 0.1 1
} -result {within within}

test measure-slope-5 {sweep falling from 1.2 V, least slope at its last point} -body {
    slope_near "falling sweep" [run_case measure_slope {c 0.1 low 1.2 high -1.2 step -0.01} {slope_min slope_0}] 2 -0.3 0.1 1
} -result {within within}

test measure-slope-6 {7 mV steps, so neither edge nor 0 is a point of the sweep} -body {
    slope_near "7 mV steps" [run_case measure_slope {c -0.1 step 0.007} {slope_min slope_0}] 2 -0.3 -0.1 1
} -result {within within}

test measure-slope-7 {expansive cubic: least slope inside, at -1/3 V} -body {
    slope_near "inside" [run_case measure_slope {b 0.3 c 0.3} {slope_min slope_0}] 2 0.3 0.3 1
} -result {within within}

test measure-slope-8 {a sweep to 0.8 V for a span of 1 V fails} -body {
    run_case measure_slope {low -0.8 high 0.8} {slope_min slope_0}
} -returnCodes error -match glob -result {ngspice *Error: the dc sweep does not cover +-slope_span*}

# overshoot
test measure-overshoot-1 {RLC at zeta 0.25, rising step: first peak within 0.5 %} -body {
    set from [rlc_time 50 10e-6 1e-9 [expr {$pi - acos(0.25) / 2.0}]]
    set results [run_case measure_overshoot [list r 50 from $from] overshoot_mv]
    set hand [rlc_extremum_mv 50 10e-6 1e-9 1.0 1]
    near "zeta 0.25 rising" [dict get $results overshoot_mv] $hand [expr {0.005 * $hand}] mV
} -result within

test measure-overshoot-2 {RLC at zeta 0.25, falling step: first peak within 0.5 %} -body {
    set from [rlc_time 50 10e-6 1e-9 [expr {$pi - acos(0.25) / 2.0}]]
    set results [run_case measure_overshoot [list r 50 low 1 high 0 from $from] overshoot_mv]
    set hand [rlc_extremum_mv 50 10e-6 1e-9 1.0 1]
    near "zeta 0.25 falling" [dict get $results overshoot_mv] $hand [expr {0.005 * $hand}] mV
} -result within

test measure-overshoot-3 {RLC at zeta 0.5: first peak within 0.5 %} -body {
    set from [rlc_time 100 10e-6 1e-9 [expr {$pi - acos(0.5) / 2.0}]]
    set results [run_case measure_overshoot [list r 100 from $from] overshoot_mv]
    set hand [rlc_extremum_mv 100 10e-6 1e-9 1.0 1]
    near "zeta 0.5" [dict get $results overshoot_mv] $hand [expr {0.005 * $hand}] mV
} -result within

test measure-overshoot-4 {from past the first peak, the undershoot below the target counts} -body {
    set from [rlc_time 50 10e-6 1e-9 [expr {1.5 * $pi}]]
    set results [run_case measure_overshoot [list r 50 from $from] overshoot_mv]
    set hand [rlc_extremum_mv 50 10e-6 1e-9 1.0 2]
    near "zeta 0.25 undershoot" [dict get $results overshoot_mv] $hand [expr {0.005 * $hand}] mV
} -result within

test measure-overshoot-5 {from the step itself, the whole step counts} -body {
    set results [run_case measure_overshoot {r 50 from 1u} overshoot_mv]
    near "from the step" [dict get $results overshoot_mv] 1000.0 5.0 mV
} -result within

test measure-overshoot-6 {settle_from after the transient fails} -body {
    run_case measure_overshoot {from 9u} overshoot_mv
} -returnCodes error -match glob -result {ngspice *Error: the transient ends before settle_from*}

cleanupTests
