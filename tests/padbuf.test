source [file join [file dirname [info script]] lib.tcl]

# SECDA's operating point of every sized device of padbuf_core against ngspice on the schematic
test padbuf-prediction-1 {the prediction check of padbuf passes} -body {
    set failed [catch {exec tclsh [file join $::root bin secda] check padbuf 2>@1} output]
    foreach line [split $output \n] {
        if {[string match FAIL* $line] || [string match "prediction check*" $line]} {
            puts "| $line"
        }
    }
    set failed
} -result 0

# setsizes on a bench, with the sizes of padbuf and its bias current changed to 25 uA
proc bench_sizes {folder} {
    set channel [open [file join $::root build secda padbuf sizes.tcl] r]
    set text [read $channel]
    close $channel
    set sizes [file join $folder sizes.tcl]
    set channel [open $sizes w]
    puts $channel $text
    puts $channel "dict set bench iref 25e-6"
    close $channel
    return $sizes
}

proc set_bench_sizes {sizes bench out} {
    lassign [chan pipe] reader writer
    close $writer
    set command [list xschem -x -q --rcfile [file join $::root xschem xschemrc] \
        --tcl "set undo_type memory; set sizes_file $sizes; set sizes_part bench; set out_file $out" \
        --script [file join $::root xschem setsizes.tcl] $bench]
    set failed [catch {exec {*}$command <@ $reader 2>@1} output]
    close $reader
    return [list $failed $output]
}

test padbuf-benches-1 {setsizes writes the bias current of every padbuf bench into its .param iref} -body {
    set folder [scratch padbuf-benches-1]
    set sizes [bench_sizes $folder]
    set wrong {}
    foreach bench [lsort [glob [file join $::root xschem tb padbuf_*.sch]]] {
        set out [file join $folder [file tail $bench]]
        lassign [set_bench_sizes $sizes $bench $out] failed output
        if {$failed} {
            lappend wrong [file tail $bench] $output
            continue
        }
        set channel [open $out r]
        set named [regexp -all -inline -line {^C .*\{name=iref .*$} [read $channel]]
        close $channel
        if {[llength $named] != 1 || ![string match "*value=iref=2.5e-05*" [lindex $named 0]]} {
            lappend wrong [file tail $bench] $named
        }
    }
    set wrong
} -result {}

test padbuf-benches-2 {setsizes refuses a bench whose source is named like its .param iref} -body {
    set folder [scratch padbuf-benches-2]
    set sizes [bench_sizes $folder]
    set channel [open [file join $::root xschem tb padbuf_op.sch] r]
    set text [read $channel]
    close $channel
    set bench [file join $folder padbuf_op.sch]
    set channel [open $bench w]
    puts -nonewline $channel [string map {name=Iref_src name=iref} $text]
    close $channel
    lassign [set_bench_sizes $sizes $bench [file join $folder out.sch]] failed output
    list $failed [string match "*2 instances of * are named iref*" $output]
} -result {1 1}

# predictions against a signoff run
source [file join [file dirname [file dirname [file normalize [info script]]]] blocks padbuf compare.tcl]

# the cases hold tt and ss_hot, where the product also compares ss_cold
set product_corners $::padbuf::compare::corners
set ::padbuf::compare::corners {tt ss_hot}

proc case_values {} {
    set channel [open [file join [file dirname [info script]] cases padbuf_values.csv] r]
    set text [read $channel]
    close $channel
    return $text
}

proc predictions {} {
    set corner [dict create bw 60e6 gain 0.02 pm 68.0 cm_pm 63.3 idd_ma 1.347 bw_rs 8.6e6 gain_rs -0.53 \
        thd_dynamic 6e-4 thd_static 8e-4 noise_uv 258.0 settle_us 2.4 fast_pm 110.0 cm_load_mv -2.0]
    return [dict create tt $corner ss_hot [dict replace $corner bw 50e6 pm 72.9 thd_dynamic 7e-4 noise_uv 278.0 \
        settle_us 2.5 fast_pm 112.0]]
}

proc rounded {rows} {
    lmap row $rows {lmap value $row {expr {[string is double -strict $value] ? [format %.4g $value] : $value}}}
}

proc compared {text name} {
    return [rounded [lsearch -all -inline -index 0 [::padbuf::compare::table [predictions] \
        [::padbuf::compare::values $text case]] $name]]
}

proc failure {predicted text} {
    catch {::padbuf::compare::table $predicted [::padbuf::compare::values $text case]} message
    return $message
}

# the case with its lines of one row and place replaced
proc replaced {row place lines} {
    set kept [lsearch -all -inline -not -glob [split [string trim [case_values]] \n] "$row,$place,*"]
    return [join [concat $kept $lines] \n]
}

test padbuf-compare-1 {bench less SECDA in the row's unit, bandwidth from Hz to MHz} -body {
    set rows [::padbuf::compare::table [predictions] [::padbuf::compare::values [case_values] case]]
    lmap row [lrange $rows 0 1] {lmap value $row {expr {[string is double $value] ? [format %.4g $value] : $value}}}
} -result {{bandwidth tt 60 61.5 1.5} {bandwidth ss_hot 50 52 2}}

test padbuf-compare-2 {the phase margin row pairs with pm, sense of the difference kept} -body {
    set rows [::padbuf::compare::table [predictions] [::padbuf::compare::values [case_values] case]]
    set row [lsearch -inline -index 0 $rows phase_margin]
    format %.2f [lindex $row 4]
} -result -0.50

test padbuf-compare-3 {a garbled line, a missing header or a missing corner is an error} -body {
    set text [case_values]
    set garbled [string map {61.5 sixty} $text]
    set short [join [lsearch -all -inline -not [split $text \n] *ss_hot*] \n]
    list [catch {::padbuf::compare::values $garbled case} one] $one \
        [catch {::padbuf::compare::values [join [lrange [split $text \n] 1 end] \n] case} two] [string match "*not a signoff values file*" $two] \
        [catch {::padbuf::compare::table [predictions] [::padbuf::compare::values $short case]} three] $three
} -result {1 {case line 2: 'sixty' is not a number} 1 1 1 {the signoff run has no bandwidth at ss_hot}}

# The thd bench's drive, analysis and measurement on small networks in place of the buffer. Its
# sources, .param lines and control block are taken from the committed deck.
proc thd_case {name network} {
    set channel [open [file join $::root benches padbuf_thd.sp] r]
    set deck [read $channel]
    close $channel
    set sources [regexp -all -inline -line {^Vin[pn] .*$} $deck]
    set params [regexp -all -inline -line {^\.param vcm=.*$} $deck]
    if {[llength $sources] != 2 || ![regexp {\n(\.control\n.*?\n\.endc)\n} $deck -> control]} {
        error "benches/padbuf_thd.sp has no Vinp, Vinn and control block"
    }
    set folder [scratch padbuf-thd-$name]
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join [concat [list "* thd bench on $name"] $sources $params $network [list $control .end]] \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    set channel [open [file join $folder $name.log] r]
    set log [read $channel]
    close $channel
    if {$failed || [string first Error $log] >= 0} {
        error "ngspice on the thd bench with $name failed, see [file join $folder $name.log]"
    }
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(thd_db|thd_pct)\s*=\s*(\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

# one RC low-pass a side at 50 MHz, the buffer's bandwidth
test padbuf-thd-1 {the thd bench reads a linear network below -90 dB} -body {
    set figures [thd_case rc {{Rp vinp voutp 637} {Cp voutp 0 5p} {Rn vinn voutn 637} {Cn voutn 0 5p}}]
    puts "| thd bench on an RC network: thd_db [dict get $figures thd_db]"
    expr {[dict get $figures thd_db] < -90}
} -result 1

# s = x - 0.01 x^3 of x = sin(wt) has a third harmonic of 0.0025 / (1 - 0.0075), -51.98 dB. The
# cube is written as a product, because ngspice raises the magnitude of a negative base.
test padbuf-thd-2 {the thd bench reads a cubic network within 0.01 dB of its hand figure} -body {
    set figures [thd_case cubic {
        {Ex x 0 vinp vinn 1}
        {Bp voutp 0 v = 1.65 + 0.5*(v(x) - 0.01*v(x)*v(x)*v(x))}
        {Bn voutn 0 v = 1.65 - 0.5*(v(x) - 0.01*v(x)*v(x)*v(x))}
    }]
    set hand [expr {20.0 * log10(0.0025 / 0.9925)}]
    puts "| thd bench on a cubic network: thd_db [dict get $figures thd_db], hand [format %.3f $hand]"
    expr {abs([dict get $figures thd_db] - $hand) < 0.01}
} -result 1

test padbuf-compare-4 {THD in dB from the predicted dynamic THD, noise in uV} -body {
    concat [compared [case_values] thd] [compared [case_values] noise]
} -result {{thd tt -64.44 -63 1.437} {thd ss_hot -63.1 -62.5 0.598} {noise tt 258 262 4} {noise ss_hot 278 281.5 3.5}}

test padbuf-compare-5 {the mismatch row takes the greater of its two lines in either order, against the quadrature sum} -body {
    set place "\"tt, 3sigma of 30 samples\""
    set lines [list "thd_mismatch,$place,0.1001,%,schematic" "thd_mismatch,$place,0.1002,%,schematic"]
    list [lindex [compared [replaced thd_mismatch $place $lines] thd_mismatch] 0] \
        [lindex [compared [replaced thd_mismatch $place [lreverse $lines]] thd_mismatch] 0]
} -result {{thd_mismatch {tt, 3sigma of 30 samples} 0.1 0.1002 0.0002} {thd_mismatch {tt, 3sigma of 30 samples} 0.1 0.1002 0.0002}}

test padbuf-compare-6 {the mismatch row runs at tt only, which the table says at ss_hot} -body {
    set rows [::padbuf::compare::table [predictions] [::padbuf::compare::values [case_values] case]]
    set row [lindex [lsearch -all -inline -index 0 $rows thd_mismatch] 1]
    set text [::padbuf::compare::document [list $row] case]
    list [rounded [list $row]] \
        [string match "*   \* - thd_mismatch\n     - ss_hot\n     - 0.1063\n     - not run, the row runs at tt only\n     - \n*" $text]
} -result {{{thd_mismatch ss_hot 0.1063 {not run, the row runs at tt only} {}}} 1}

test padbuf-compare-7 {the mismatch row needs its low and high line, at 3 sigma, at tt} -body {
    set place "\"tt, 3sigma of 30 samples\""
    set one [replaced thd_mismatch $place [list "thd_mismatch,$place,0.1296,%,schematic"]]
    set three [replaced thd_mismatch $place [list "thd_mismatch,$place,0.0412,%,schematic" \
        "thd_mismatch,$place,0.1296,%,schematic" "thd_mismatch,$place,0.1296,%,schematic"]]
    set plain [replaced thd_mismatch $place [list "thd_mismatch,tt,0.1296,%,schematic"]]
    set sigma [string map {3sigma sigma} [case_values]]
    set other [string map {"tt, 3sigma" "ss_hot, 3sigma"} [case_values]]
    list [failure [predictions] $one] [failure [predictions] $three] [failure [predictions] $plain] \
        [failure [predictions] $sigma] [failure [predictions] $other]
} -result {{the signoff run has 1 values of thd_mismatch at tt, 3sigma of 30 samples, not the low and the high end} {the signoff run has 3 values of thd_mismatch at tt, 3sigma of 30 samples, not the low and the high end} {the signoff run has no thd_mismatch at tt, 3sigma over mismatch} {the signoff run has no thd_mismatch at tt, 3sigma over mismatch} {the signoff run has no thd_mismatch at tt, 3sigma over mismatch}}

test padbuf-compare-8 {a missing THD or noise figure on either side, a repeated line or a garbled figure is an error} -body {
    set no_noise [replaced noise ss_hot {}]
    set no_thd [replaced thd tt {}]
    set twice [replaced noise tt {noise,tt,262.0,uV,schematic noise,tt,262.5,uV,schematic}]
    set garbled [string map {-62.5 -62.5dB} [case_values]]
    set static [predictions]
    dict unset static ss_hot thd_static
    set dynamic [predictions]
    dict unset dynamic tt thd_dynamic
    list [failure [predictions] $no_noise] [failure [predictions] $no_thd] [failure [predictions] $twice] \
        [failure [predictions] $garbled] [failure $static [case_values]] [failure $dynamic [case_values]]
} -result {{the signoff run has no noise at ss_hot} {the signoff run has no thd at tt} {the signoff run has 2 values of noise at tt, not 1} {case line 18: '-62.5dB' is not a number} {the sizing has no thd_static at ss_hot} {the sizing has no thd_dynamic at tt}}

test padbuf-compare-9 {start-up, the fast path's margin and the loaded common mode pair with their predictions} -body {
    concat [compared [case_values] startup] [compared [case_values] fast_phase_margin] [compared [case_values] cm_error_load]
} -result {{startup tt 2.4 2.9 0.5} {startup ss_hot 2.5 3.1 0.6} {fast_phase_margin tt 110 105 -5} {fast_phase_margin ss_hot 112 108 -4} {cm_error_load tt -2 -3 -1} {cm_error_load ss_hot -2 -4 -2}}

test padbuf-compare-10 {the product compares at tt, ss_cold and ss_hot} -body {
    set product_corners
} -result {tt ss_cold ss_hot}

# SECDA's start-up time against the startup bench of the last sign-off run, whose values file is
# kept beside the tests. Without the fast path's 2 gm_f R_f C_f the prediction at tt falls to about 2.2 us, which fails.
test padbuf-startup-1 {the start-up prediction holds within a factor of 1.5 of the startup bench at tt} -body {
    set file [file join [file dirname [info script]] fixtures padbuf_signoff_values.csv]
    set channel [open $file r]
    set measured [::padbuf::compare::values [read $channel] $file]
    close $channel
    lassign [::padbuf::compare::measurement $measured startup tt] - bench
    set predicted [dict get [::secda::read_sizes padbuf] figures corners tt settle_us]
    puts "| start-up at tt: bench [format %.3g $bench] us, SECDA [format %.3g $predicted] us"
    set ratio [expr {$bench / $predicted}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

cleanupTests
