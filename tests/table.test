source [file join [file dirname [info script]] lib.tcl]

set folder [scratch table]
set good [synthetic_table [file join $folder good.tbl]]

test table-load-1 {a complete table loads with its axes} -body {
    set table [::secda::table::load $good]
    list [dict get $table device] [llength [dict get $table axis vgs]] [llength [dict get $table data id]]
} -result {sg13_hv_nmos 5 90}

test table-value-1 {a point between grid lines interpolates exactly on a multilinear table} -body {
    set table [::secda::table::load $good]
    set id [::secda::table::value $table id 1.5 0.3 1.5 0.75]
    format %.6e $id
} -result [format %.6e [expr {1e-5 * 2.5 * 1.3 * 2.5}]]

test table-value-2 {derived gm/ID, gm/gds and fT} -body {
    set table [::secda::table::load $good]
    set gmid [::secda::table::value $table gmid 1 0 1 1]
    set id [::secda::table::value $table id 1 0 1 1]
    set ft [::secda::table::value $table ft 1 0 1 1]
    list [format %.4f $gmid] [format %.4e [expr {$ft * 2 * acos(-1) * 2e-14 / (15 * $id)}]] \
        [format %.4f [::secda::table::value $table id_w 1 0 1 1]]
} -result [list 15.0000 1.0000e+00 [format %.4f [expr {1e-5 * 2 * 2 / 5e-6}]]]

test table-overlap-1 {the overlap columns interpolate and add to cgg in cgg_total} -body {
    set table [::secda::table::load [synthetic_table [file join $folder overlap.tbl] overlap {cgsol cgdol}]]
    lmap quantity {cgg cgsol cgdol cgg_total} {
        format %.4e [::secda::table::value $table $quantity 1 0 1.5 1]
    }
} -result {2.0000e-14 2.0000e-15 1.7500e-15 2.3750e-14}

test table-overlap-2 {fT uses cgg_total on a table with the overlap columns and cgg on one without} -body {
    set with [::secda::table::load [synthetic_table [file join $folder overlap.tbl] overlap {cgsol cgdol}]]
    set without [::secda::table::load $good]
    set report {}
    foreach table [list $with $without] capacitance {2.35e-14 2e-14} {
        set gm [::secda::table::value $table gm 1 0 1 1]
        set ft [::secda::table::value $table ft 1 0 1 1]
        lappend report [format %.6f [expr {$ft * 2 * acos(-1) * $capacitance / $gm}]]
    }
    set report
} -result {1.000000 1.000000}

test table-overlap-3 {a table without the overlap columns loads, and cgg_total on it names the column} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table cgg_total 1 0 1 1
} -returnCodes error -match glob -result {*good.tbl: cgg_total needs the column 'cgsol', which the table lacks*}

test table-overlap-4 {an overlap column looked up on a table without it is an error} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table cgdol 1 0 1 1
} -returnCodes error -match glob -result {*good.tbl: the table has no column 'cgdol'*}

test table-overlap-5 {fT on a table with only one overlap column fails rather than use cgg} -body {
    set table [::secda::table::load [synthetic_table [file join $folder half.tbl] overlap cgsol]]
    ::secda::table::value $table ft 1 0 1 1
} -returnCodes error -match glob -result {*half.tbl: cgg_total needs the column 'cgdol', which the table lacks*}

test table-range-1 {a lookup past the top of an axis names the axis and the value} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table id 1 0 2.5 1
} -returnCodes error -match glob -result {*vds = 2.5 V, the table spans 0.1 to 2 V*}

test table-range-2 {a lookup below the bottom of an axis fails too} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table id 0.3 0 1 1
} -returnCodes error -match glob -result {*l = 0.3 um, the table spans 0.45 to 2 um*}

test table-range-3 {a gm/ID outside the table is an error, never an extrapolation} -body {
    set table [::secda::table::load $good]
    ::secda::table::vgs_for_gmid $table 25 1 0 1
} -returnCodes error -match glob -result {*gm/ID = 25*spans 10 to 20*}

test table-invert-1 {vgs for a gm/ID on the falling side} -body {
    set table [::secda::table::load $good]
    format %.4f [::secda::table::vgs_for_gmid $table 12.5 1 0 1]
} -result 1.5000

test table-invert-2 {vgs for a current density; a flat curve gives its first point} -body {
    set table [::secda::table::load $good]
    set density [::secda::table::value $table id_w 1 0 1 0.5]
    expr {[::secda::table::vgs_for_density $table $density 1 0 1] >= 0}
} -result 1

test table-bad-1 {a truncated table fails and names the file} -body {
    ::secda::table::load [synthetic_table [file join $folder short.tbl] drop_rows 7]
} -returnCodes error -match glob -result {*short.tbl: truncated or padded, 83 rows where the grid needs 90*}

test table-bad-2 {a table without its axis line fails} -body {
    ::secda::table::load [synthetic_table [file join $folder noaxis.tbl] drop_header {axis vds}]
} -returnCodes error -match glob -result {*noaxis.tbl: header has no axis 'vds'*}

test table-bad-3 {a garbled number fails with its line} -body {
    set path [synthetic_table [file join $folder garbled.tbl]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(4\.5e-07 0 0\.1 0\.5) \S+} $text "\n\\1 1.0e-0x"]
    close $channel
    ::secda::table::load $path
} -returnCodes error -match glob -result {*garbled.tbl line 16: '1.0e-0x' in column id is not a number*}

test table-bad-4 {a missing table names the device, corner and temperature} -body {
    set ::env(SECDA_TABLES) $folder
    ::secda::table::get sg13_hv_nmos nokit 27
} -cleanup {
    unset ::env(SECDA_TABLES)
} -returnCodes error -match glob -result {*missing (no table for sg13_hv_nmos at nokit, 27 C*}

test table-bad-5 {rows out of grid order fail} -body {
    set path [synthetic_table [file join $folder order.tbl] vgs {0 0.5 1 1.5 2}]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set first [lsearch -not -glob $lines #*]
    set swapped [lreplace $lines $first [expr {$first + 1}] [lindex $lines $first+1] [lindex $lines $first]]
    set channel [open $path w]
    puts $channel [join $swapped \n]
    close $channel
    ::secda::table::load $path
} -returnCodes error -match glob -result {*row 1 has vgs = 0.5 where the grid order needs 0*}

cleanupTests
