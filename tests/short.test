source [file join [file dirname [info script]] lib.tcl]

namespace eval ::short {
    source [file join $::root blocks padbuf short.tcl]
}

set good "thd_db = -6.2500000e+01\nthd_pct = 7.4989421e-02\n"

# a candidate of the pick with one max row of limit 1 and a cost
proc picked {name value cost} {
    dict create name $name cost $cost rows [dict create thd [::secda::search::bound thd [list $value] max 1 dB]]
}

# parse

test short-parse-1 {a clean log gives each figure once} -body {
    ::short::short_parse $good {thd_db thd_pct} run.log
} -result {thd_db -62.5 thd_pct 0.074989421}

test short-parse-2 {a missing figure is an error} -body {
    list [catch {::short::short_parse "thd_db = -62.5\n" {thd_db thd_pct} run.log} message] $message
} -result {1 {run.log: no thd_pct in the run}}

test short-parse-3 {a garbled number is an error} -body {
    list [catch {::short::short_parse "thd_db = -6.25e+0x1\nthd_pct = 0.07\n" {thd_db thd_pct} run.log} message] $message
} -result {1 {run.log line 1: thd_db is '-6.25e+0x1', not a number}}

test short-parse-4 {an ngspice error line voids the run, whatever it printed} -body {
    list [catch {::short::short_parse "Error: no such vector s\n$good" {thd_db thd_pct} run.log} message] $message
} -result {1 {run.log line 1: Error: no such vector s}}

test short-parse-5 {a run stopped at its point count, a nonzero exit and a figure printed twice are errors} -body {
    list [catch {::short::short_parse "tran simulation interrupted\n$good" {thd_db thd_pct} run.log}] \
        [catch {::short::short_parse $good {thd_db thd_pct} run.log 1}] \
        [catch {::short::short_parse "$good$good" {thd_db thd_pct} run.log}]
} -result {1 1 1}

test short-parse-6 {nan is no number} -body {
    catch {::short::short_parse "thd_db = nan\nthd_pct = 0.07\n" {thd_db thd_pct} run.log}
} -result 1

# the point count

set rc_deck "rc\nV1 in 0 sin(0 1 1meg)\nR1 in out 1k\nC1 out 0 1n\n.control\ntran 10n 10u 0 10n\nlet last = time\[length(time) - 1\]\nprint last\n.endc\n.end\n"

test short-bound-1 {every transient of the control block is stopped after the count} -body {
    ::short::short_bound "t\n.control\nop\ntran 1n 1u\n.endc\n.end" 500
} -result "t\n.control\nop\nstop after 500\ntran 1n 1u\n.endc\n.end"

test short-bound-2 {a .tran card, which the control block cannot bound, and a count that is not whole are refused} -body {
    list [catch {::short::short_bound "t\n.tran 1n 1u\n.end" 500}] [catch {::short::short_bound $rc_deck 1e5}] \
        [catch {::short::short_bound $rc_deck 0}]
} -result {1 1 1}

# ngspice on an RC deck of at least 1000 points: held at 200 it reports the stop and the parse
# refuses the run; at 100000 it finishes at 10 us
proc bounded_run {name points} {
    set folder [scratch $name]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [::short::short_bound $::rc_deck $points]
    close $channel
    set status [catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1"} log]
    list [catch {::short::short_parse $log last [file join $folder run.log] $status} figures] $figures
}

test short-bound-3 {ngspice held at its point count is an error, and a run within it finishes} -body {
    lassign [bounded_run short-bound-3a 200] failed_short message
    lassign [bounded_run short-bound-3b 100000] failed_long figures
    list $failed_short [string match "*stop*after 200*" $message] $failed_long [format %.3g [dict get $figures last]]
} -result {1 1 0 1e-05}

# the committed figures

test short-fixture-1 {a garbled line and a key given twice are refused} -body {
    set folder [scratch short-fixture-1]
    set key [string repeat a 64]
    set results {}
    foreach {name text} [list garbled "$key {thd tt} thd_db=-6x\n" twice "$key {thd tt} thd_db=-62\n$key {thd ss} thd_db=-61\n" \
            unlabelled "$key thd_db=-62\n"] {
        set path [file join $folder $name.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend results [catch {::short::short_fixture_read $path}]
    }
    set results
} -result {1 1 1}

test short-fixture-2 {what is written reads back, and only an unknown key or changed names run again} -body {
    set path [file join [scratch short-fixture-2] runs.txt]
    set one [string repeat 1 64]
    set two [string repeat 2 64]
    ::short::short_fixture_write $path [dict create $one {label {thd ss_cold} figures {thd_db -61.25 thd_pct 0.0866}}]
    set fixture [::short::short_fixture_read $path]
    set jobs [list [dict create key $one label {thd ss_cold} names {thd_db thd_pct}] \
        [dict create key $two label {thd ss_hot} names {thd_db thd_pct}]]
    lassign [::short::short_figures $jobs $fixture {apply {{jobs} {
        set out {}
        foreach job $jobs {dict set out [dict get $job key] {thd_db -70 thd_pct 0.03}}
        return [list $out {}]}}}] results ran
    list [dict get $results $one thd_db] [expr {$ran eq [list $two]}] [dict get $results $two thd_db]
} -result {-61.25 1 -70}

test short-fixture-4 {with every key known nothing runs} -body {
    set key [string repeat 4 64]
    ::short::short_figures [list [dict create key $key label {thd tt} names thd_db]] \
        [dict create $key {label {thd tt} figures {thd_db -61}}] {apply {{jobs} {error "ran"}}}
} -result [list [dict create [string repeat 4 64] {thd_db -61}] {} {}]

test short-fixture-3 {a runner that gives no figures and reports no failure is an error, one that reports it passes it on} -body {
    set jobs [list [dict create key [string repeat 3 64] label {thd tt} names thd_db]]
    list [catch {::short::short_figures $jobs {} {apply {{jobs} {list {} {}}}}}] \
        [lindex [::short::short_figures $jobs {} {apply {{jobs} {list {} {{thd tt: no thd_db in the run}}}}}] 2]
} -result {1 {{thd tt: no thd_db in the run}}}

# the pick

test short-pick-1 {of candidates meeting every row the cheaper is chosen, in both orders} -body {
    set a [picked A 0.5 1.2]
    set b [picked B 0.8 1.1]
    list [dict get [::short::short_pick [list $a $b]] chosen name] [dict get [::short::short_pick [list $b $a]] chosen name]
} -result {B B}

test short-pick-2 {a cheaper candidate that misses is passed over, in both orders} -body {
    set a [picked A 1.01 1.0]
    set b [picked B 0.99 1.3]
    list [dict get [::short::short_pick [list $a $b]] chosen name] [dict get [::short::short_pick [list $b $a]] chosen name]
} -result {B B}

test short-pick-3 {when none meets, the larger least margin wins, in both orders, and the reason names it} -body {
    set a [picked A 1.2 1.0]
    set b [picked B 1.05 1.3]
    set first [::short::short_pick [list $a $b]]
    set second [::short::short_pick [list $b $a]]
    list [dict get $first chosen name] [dict get $second chosen name] [string match "*B has the largest least relative margin*" \
        [dict get $first reason]]
} -result {B B 1}

test short-pick-4 {a row given up first weighs only after the others, in both orders, and the chosen keeps every row} -body {
    set a [dict create name A cost 1 rows [dict create thd [::secda::search::bound thd {1.01} max 1 dB] \
        pole [::secda::search::bound pole {1} min 5 ""]]]
    set b [dict create name B cost 1 rows [dict create thd [::secda::search::bound thd {1.2} max 1 dB] \
        pole [::secda::search::bound pole {4.9} min 5 ""]]]
    set first [::short::short_pick [list $a $b] pole]
    set second [::short::short_pick [list $b $a] pole]
    list [dict get $first chosen name] [dict get $second chosen name] [dict get [::short::short_pick [list $a $b]] chosen name] \
        [dict exists $first chosen rows pole] [string match "*given up first (pole) left out*" [dict get $first reason]]
} -result {A A B 1 1}

test short-step-1 {a step judges its own rows only, in both orders} -body {
    set a [dict create name A rows [dict create thd [::secda::search::bound thd {0.5} max 1 dB] \
        startup [::secda::search::bound startup {4} max 3 us]]]
    set b [dict create name B rows [dict create thd [::secda::search::bound thd {0.9} max 1 dB] \
        startup [::secda::search::bound startup {2} max 3 us]]]
    set words {apply {{candidate} {return ""}}}
    list [dict get [::short::short_step [list $a $b] thd $words] chosen] [dict get [::short::short_step [list $b $a] thd $words] chosen] \
        [dict get [::short::short_step [list $a $b] startup $words] chosen] [dict get [::short::short_step [list $b $a] startup $words] chosen]
} -result {A A B B}

test short-worst-1 {the worst corner is the highest figure, in both orders} -body {
    list [::short::short_worst {tt -65 ss_cold -61}] [::short::short_worst {ss_cold -61 tt -65}]
} -result {{ss_cold -61} {ss_cold -61}}

# largest source resistance

test short-source-1 {THD just past -60 dB at 2 kOhm leaves 1 kOhm, in any order of the points} -body {
    set points {{0 -66.0} {1000 -62.3} {2000 -59.99} {5000 -55.0}}
    list [::short::short_largest_source $points -60] [::short::short_largest_source [lreverse $points] -60]
} -result {1000 1000}

test short-source-2 {THD just inside -60 dB at 2 kOhm gives 2 kOhm} -body {
    ::short::short_largest_source {{0 -66.0} {1000 -62.3} {2000 -60.01} {5000 -55.0}} -60
} -result 2000

test short-source-3 {a resistance past a miss does not count, and a miss at the least gives none} -body {
    list [::short::short_largest_source {{0 -66.0} {1000 -59.9} {2000 -60.5}} -60] \
        [::short::short_largest_source {{0 -59.5} {1000 -61}} -60]
} -result {0 {}}

test short-source-5 {THD at 5 kOhm is found whether the resistance is written 5e3 or 5000.0, and a missing one is an error} -body {
    list [::short::short_at {{0 -66} {5e3 -58}} 5000.0] [::short::short_at {{0 -66} {5000.0 -58}} 5e3] \
        [catch {::short::short_at {{0 -66}} 5e3}]
} -result {-58 -58 1}

test short-source-4 {no point or a garbled THD is an error} -body {
    list [catch {::short::short_largest_source {} -60}] [catch {::short::short_largest_source {{0 -6x}} -60}]
} -result {1 1}

test short-agree-1 {THD through 0 ohm must match the thd deck at the same corner within 0.1 dB} -body {
    list [catch {::short::short_agree {thd {ss_cold -50.31} thd_rs {ss_cold {{0 -50.30} {5e3 -49.5}}}} ss_cold}] \
        [catch {::short::short_agree {thd {ss_cold -50.31} thd_rs {ss_cold {{0 -50.45} {5e3 -49.5}}}} ss_cold}] \
        [catch {::short::short_agree {thd {ss_cold -50.45} thd_rs {ss_cold {{0 -50.31} {5e3 -49.5}}}} ss_cold}]
} -result {0 1 1}

# static figures against a hand calculation: THD 0.1, 0.2, 0.3 % has mean 0.2 and sigma 0.1, so
# 0.5 at 3 sigma; gain -0.01, -0.03, -0.02 dB has mean -0.02 and sigma 0.01, so 0.05

test short-static-1 {mean plus 3 sigma of the samples, the gain's mean taken by size} -body {
    set samples [list {thd_pct 0.1 gain_db -0.01} {thd_pct 0.3 gain_db -0.03} {thd_pct 0.2 gain_db -0.02}]
    set static [::short::short_static $samples]
    list [format %.4f [dict get $static thd_3sigma]] [format %.4f [dict get $static gain_3sigma]]
} -result {0.5000 0.0500}

test short-static-2 {one sample gives no sigma} -body {
    catch {::short::short_static [list {thd_pct 0.1 gain_db -0.01}]}
} -result 1

# decks

test short-deck-1 {the deck's own cells are replaced by the netlist, the header after the title and the tail before .end} -body {
    set deck "title\nxdut a b padbuf\n.subckt padbuf a b\nR1 a b 1k\n.ends\n.control\ntran 1n 1u\n.endc\n.end\n"
    ::short::short_deck $deck padbuf padbuf.spice {{.temp -40}} {{.param vdd=3.0}}
} -result "title\n.temp -40\nxdut a b padbuf\n.control\ntran 1n 1u\n.endc\n.include padbuf.spice\n.param vdd=3.0\n.end\n"

test short-deck-2 {a cell the deck lacks, and a deck without .end, are errors} -body {
    list [catch {::short::short_deck "t\nR1 a 0 1\n.end\n" padbuf n.spice {} {}}] \
        [catch {::short::short_deck "t\n.subckt padbuf a\n.ends\n" padbuf n.spice {} {}}]
} -result {1 1}

test short-source-resistors-1 {both source resistors take the value, and a deck without two is refused} -body {
    list [::short::short_source "t\nRinp vinp inp 5k\nRinn vinn inn 5k\n.end" 2000] \
        [catch {::short::short_source "t\nRinp vinp inp 5k\n.end" 2000}]
} -result [list "t\nRinp vinp inp 2000\nRinn vinn inn 2000\n.end" 1]

test short-netlist-1 {every drawn kit device takes its size, and a device without one is an error} -body {
    set template ".subckt padbuf_core a b\nXM1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1\nXR1 a b rppd w=1e-6 l=2e-6 b=0 m=1\n.ends"
    set sizes [dict create M1 {model sg13_hv_nmos w 10 l 2 ng 4} R1 {model rppd w 0.5 l 12.3 b 0}]
    list [::short::short_netlist $template $sizes] [catch {::short::short_netlist $template [dict remove $sizes R1]}] \
        [catch {::short::short_netlist $template [dict set sizes M9 {model sg13_hv_nmos w 1 l 1 ng 1}]}]
} -result [list ".subckt padbuf_core a b\nXM1 a b a a sg13_hv_nmos w=10u l=2u ng=4 m=1\nXR1 a b rppd w=0.5e-6 l=12.3e-6 b=0 m=1\n.ends" 1 1]

# Deliberate test bug, in a copy of the procedures only: short_source leaves the resistors at
# the deck's own 5 kOhm. The 0 ohm run then reads the THD of the 5 kOhm run, here taken from the
# figures of one design, and the agreement check must catch it.
test short-agree-2 {a source setting that does nothing is caught by the agreement with the thd deck} -body {
    namespace eval ::planted {
        source [file join $::root blocks padbuf short.tcl]
        proc short_source {text resistance} {
            return $text
        }
    }
    set deck "t\nRinp srcp vinp 5k m=1\nRinn srcn vinn 5k m=1\n.end"
    set thd [dict create 0 -50.31 5000 -49.53]
    set points [lmap resistance {0 5000} {
        set text [::planted::short_source $deck $resistance]
        regexp {Rinp \S+ \S+ (\S+)} $text -> written
        list $resistance [dict get $thd [expr {$written eq "5k" ? 5000 : $resistance}]]
    }]
    catch {::planted::short_agree [dict create thd {ss_cold -50.31} thd_rs [dict create ss_cold $points]] ss_cold}
} -result 1

cleanupTests
