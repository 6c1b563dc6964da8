# Committed bench decks that splice the settle fragment against their sign-off rows

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root xschem measure.tcl]

cd $::root

# the fragment's title line marks a deck that splices it
set settle_mark [lindex [split [measure settle] \n] 0]

proc deck_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# end of the transient and settle_from of a deck, in s
proc settle_window {path text} {
    set stops {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?tran\s+\S+\s+(\S+)} $line -> stop]} {
            lappend stops $stop
        }
    }
    if {[llength $stops] != 1} {
        error "$path: [llength $stops] transient lines, expected one"
    }
    set froms [regexp -all -inline -line {^\s*let\s+settle_from\s*=\s*(.*?)\s*$} $text]
    if {[llength $froms] != 2} {
        error "$path: [expr {[llength $froms] / 2}] lines set settle_from, expected one"
    }
    set window {}
    foreach {key text} [list stop [lindex $stops 0] from [lindex $froms 1]] {
        if {[catch {::secda::netlist::number $text} value]} {
            error "$path: $key $value"
        }
        dict set window $key $value
    }
    return $window
}

# rows of a sign-off file and of the file it includes
proc signoff_rows {signoff} {
    set rows {}
    if {[dict exists $signoff include]} {
        set included [::secda::spec::limits [dict get $signoff include]]
        if {[dict exists $included spec]} {
            set rows [dict get $included spec]
        }
    }
    if {[dict exists $signoff spec]} {
        lappend rows {*}[dict get $signoff spec]
    }
    return $rows
}

# Every deck among decks that splices settle must be a bench of the sign-off file, be judged by
# a settle_us row with a max in us, and run for longer than that max after settle_from, since
# a run that never settles reports the time to its end.
proc settle_judge {path decks} {
    set signoff [::secda::spec::limits $path]
    set benches [dict create]
    if {[dict exists $signoff bench]} {
        foreach bench [dict get $signoff bench] {
            dict set benches [dict get $bench deck] [dict get $bench name]
        }
    }
    set rows [signoff_rows $signoff]
    set checked {}
    set problems {}
    set found 0
    foreach deck $decks {
        set text [deck_text $deck]
        if {[string first $::settle_mark $text] < 0} {
            continue
        }
        incr found
        if {![dict exists $benches $deck]} {
            lappend problems "$deck splices settle and is no bench of $path"
            continue
        }
        set bench [dict get $benches $deck]
        if {[catch {settle_window $deck $text} window]} {
            lappend problems $window
            continue
        }
        set run_us [expr {1e6 * ([dict get $window stop] - [dict get $window from])}]
        set judged 0
        foreach row $rows {
            if {![dict exists $row figure] || [dict get $row figure] ne "$bench.settle_us"} {
                continue
            }
            incr judged
            set name [dict get $row name]
            if {![dict exists $row max]} {
                lappend problems "$deck: row $name has no max"
                continue
            }
            if {![dict exists $row unit] || [dict get $row unit] ne "us"} {
                lappend problems "$deck: row $name is not in us"
                continue
            }
            set limit [dict get $row max]
            lappend checked [list $deck $name $limit [format %.6g $run_us]]
            if {$run_us <= $limit} {
                lappend problems "$deck: the transient runs [format %.6g $run_us] us after settle_from,\
                    not longer than the limit of $limit us of row $name"
            }
        }
        if {!$judged} {
            lappend problems "$deck: no row judges $bench.settle_us"
        }
    }
    if {!$found} {
        lappend problems "no deck splices settle"
    }
    dict create checked $checked problems $problems
}

proc case_decks {args} {
    lmap name $args {file join tests cases $name.sp}
}

# the committed decks
test benches-settle-1 {the committed decks that splice settle are those of startup, line and load} -body {
    set decks {}
    foreach deck [lsort [glob benches/*.sp]] {
        if {[string first $settle_mark [deck_text $deck]] >= 0} {
            lappend decks $deck
        }
    }
    return $decks
} -result {benches/padbuf_line.sp benches/padbuf_load.sp benches/padbuf_startup.sp}

test benches-settle-2 {every committed settle deck runs longer after settle_from than its row's limit} -body {
    set judgement [settle_judge signoff/padbuf.toml [lsort [glob benches/*.sp]]]
    foreach entry [dict get $judgement checked] {
        lassign $entry deck name limit run_us
        puts [format "| settle %-24s row %-10s limit %5s us  run after settle_from %6s us" $deck $name $limit $run_us]
    }
    list [llength [dict get $judgement checked]] [dict get $judgement problems]
} -result {3 {}}

# the check on small decks
test benches-settle-3 {a run 1.01 us long after settle_from for a limit of 1 us passes} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks settle_long]] problems
} -result {}

test benches-settle-4 {a run exactly as long as its limit fails} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks settle_short]] problems
} -result {{tests/cases/settle_short.sp: the transient runs 1 us after settle_from, not longer than the limit of 1 us of row short_step}}

test benches-settle-5 {a limit of 1.02 us on a run of 1.01 us fails, one of 1 us beside it passes} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks settle_long settle_two_rows]] problems
} -result {{tests/cases/settle_two_rows.sp: the transient runs 1.01 us after settle_from, not longer than the limit of 1.02 us of row two_rows_loose}}

test benches-settle-6 {a deck that splices settle and is no bench fails} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks settle_long settle_orphan]] problems
} -result {{tests/cases/settle_orphan.sp splices settle and is no bench of tests/cases/settle_signoff.toml}}

test benches-settle-7 {a bench with no settle_us row, or a row without a max or in ns, fails} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks settle_unjudged settle_odd_rows]] problems
} -result {{tests/cases/settle_unjudged.sp: no row judges unjudged.settle_us} {tests/cases/settle_odd_rows.sp: row odd_min has no max} {tests/cases/settle_odd_rows.sp: row odd_ns is not in us}}

test benches-settle-8 {no deck that splices settle fails} -body {
    dict get [settle_judge tests/cases/settle_signoff.toml [case_decks measure_rc]] problems
} -result {{no deck splices settle}}

test benches-settle-9 {a deck without a transient, with two, or with a garbled settle_from fails} -body {
    lmap {name text} {
        none "let settle_from = 1u\n"
        two "tran 1n 2u\n.tran 1n 3u\nlet settle_from = 1u\n"
        garbled "tran 1n 2u\nlet settle_from = soon\n"
        missing "tran 1n 2u\n"
        unset "tran 1n \$&stop\nlet settle_from = 1u\n"
    } {
        catch {settle_window $name.sp $text} message
        set message
    }
} -result {{none.sp: 0 transient lines, expected one} {two.sp: 2 transient lines, expected one} {garbled.sp: from 'soon' is not a SPICE number} {missing.sp: 0 lines set settle_from, expected one} {unset.sp: stop '$&stop' is not a SPICE number}}

test benches-settle-10 {units of the transient line and of settle_from} -body {
    dict map {key value} [settle_window deck.sp "tran 2n 10u 0 10n\nlet settle_from = 1e-6\n"] {
        format %.9g $value
    }
} -result {stop 1e-05 from 1e-06}

test benches-settle-11 {a missing sign-off file fails} -body {
    settle_judge tests/cases/nothing.toml {}
} -returnCodes error -match glob -result {*nothing.toml: limits file missing or unreadable}

cleanupTests
