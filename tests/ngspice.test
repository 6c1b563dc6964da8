source [file join [file dirname [info script]] lib.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test ngspice-parse-1 {results between the markers} -body {
    set results [::secda::ngspice::parse [case ngspice_op.out] op]
    list [dict size $results] [dict get $results {@n.xdut.xm1.nsg13_hv_nmos[gm]}]
} -result {3 1.501123e-04}

test ngspice-parse-2 {a garbled result line fails} -body {
    ::secda::ngspice::parse [case ngspice_garbled.out] op
} -returnCodes error -match glob -result {*unparsed result line '@n.xdut.xm1.nsg13_hv_nmos*extra'}

test ngspice-parse-3 {output cut before the end marker fails} -body {
    ::secda::ngspice::parse [case ngspice_cut.out] op
} -returnCodes error -match glob -result {*results incomplete*}

test ngspice-parse-4 {an ngspice error line fails} -body {
    ::secda::ngspice::parse [case ngspice_error.out] op
} -returnCodes error -match glob -result {*Error: no such vector*}

test ngspice-require-1 {a missing measurement fails} -body {
    ::secda::ngspice::require [dict create a 1] {a b} op
} -returnCodes error -result {ngspice op: measurement b missing}

test ngspice-run-1 {a deck that ngspice rejects fails} -body {
    ::secda::ngspice::run [scratch ngspice-run] bad "bad deck\n.lib cornerMOShv.lib mos_nokit\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho SECDA-BEGIN\nprint v(a)\necho SECDA-END\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice*}

test ngspice-run-2 {a clean deck returns its results} -body {
    set results [::secda::ngspice::run [scratch ngspice-run2] good "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho SECDA-BEGIN\nprint v(b)\necho SECDA-END\n.endc\n.end\n"]
    dict get $results v(b)
} -result 7.500000e-01

cleanupTests
