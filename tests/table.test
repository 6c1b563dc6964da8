source [file join [file dirname [info script]] lib.tcl]

set folder [scratch table]
set good [synthetic_table [file join $folder good.tbl]]

test table-load-1 {a complete table loads with its axes} -body {
    set table [::secda::table::load $good]
    list [dict get $table device] [llength [dict get $table axis vgs]] [llength [dict get $table data id]]
} -result {sg13_hv_nmos 5 90}

# analytic value of the synthetic table at l in um
proc exact {quantity l vsb vds vgs {curve falling}} {
    set id [synthetic_id $curve [expr {$l * 1e-6}] $vsb $vds $vgs]
    switch -- $quantity {
        id {return $id}
        gm {return [expr {[synthetic_gmid $curve $vgs] * $id}]}
        gds {return [expr {0.2 * $id}]}
        gmb {return [expr {0.5 * $id}]}
        vth {return [expr {0.6 + 0.1 * $vsb}]}
        vdsat {return [expr {0.1 + 0.1 * $vgs}]}
    }
}

# largest relative difference between lookups and the analytic values
proc worst {table points {curve falling}} {
    set worst 0.0
    foreach point $points {
        foreach quantity {id gm gds gmb vth vdsat} {
            set want [exact $quantity {*}$point $curve]
            set got [::secda::table::value $table $quantity {*}$point]
            set worst [expr {max($worst, abs($got - $want) / abs($want))}]
        }
    }
    return $worst
}

test table-value-1 {a point between grid lines on every bias axis is exact on the synthetic table} -body {
    set table [::secda::table::load $good]
    expr {[worst $table {{1 0.3 1.5 0.75} {0.45 0.45 0.4 1.8} {2 0.1 1.9 0.1}}] < 1e-9}
} -result 1

test table-value-2 {derived gm/ID, gm/gds and fT} -body {
    set table [::secda::table::load $good]
    set gmid [::secda::table::value $table gmid 1 0 1 1]
    set id [::secda::table::value $table id 1 0 1 1]
    set ft [::secda::table::value $table ft 1 0 1 1]
    list [format %.4f $gmid] [format %.4f [::secda::table::value $table gm_gds 1 0 1 1]] \
        [format %.4e [expr {$ft * 2 * acos(-1) * 2e-14 / (15 * $id)}]] \
        [format %.6e [::secda::table::value $table id_w 1 0 1 1]]
} -result [list 15.0000 75.0000 1.0000e+00 [format %.6e [expr {1e-5 * 2 * exp(0.2) / 5e-6}]]]

test table-value-3 {just below and just above a grid line of each bias axis, exact on the synthetic table} -body {
    set table [::secda::table::load $good]
    set points {}
    foreach offset {-1e-6 1e-6} {
        lappend points [list 1 [expr {0.3 + $offset}] 1 1.25] [list 1 0.3 [expr {1 + $offset}] 1.25] \
            [list 1 0.3 1.5 [expr {1 + $offset}]]
    }
    lappend points {1 1e-6 0.1 0} {1 0.6 2 2} {1 0.599999 1.999999 1.999999}
    expr {[worst $table $points] < 1e-9}
} -result 1

test table-value-4 {every grid point of the synthetic table returns its row} -body {
    set table [::secda::table::load $good]
    set points {}
    foreach l {0.45 1 2} {
        foreach vsb {0 0.6} {
            foreach vds {0.1 1 2} {
                foreach vgs {0 0.5 1 1.5 2} {
                    lappend points [list $l $vsb $vds $vgs]
                }
            }
        }
    }
    expr {[worst $table $points] < 1e-9}
} -result 1

test table-value-5 {grid points of a kit table return the stored row} -body {
    set table [::secda::table::get sg13_hv_pmos tt 27]
    set axes [dict get $table axis]
    set sizes [lmap axis {l vsb vds vgs} {llength [dict get $axes $axis]}]
    set report {}
    foreach {il ivsb ivds ivgs} {0 0 0 0  3 1 10 14  6 4 35 66  10 2 7 20  2 3 20 30} {
        set row [expr {((($il * [lindex $sizes 1] + $ivsb) * [lindex $sizes 2]) + $ivds) * [lindex $sizes 3] + $ivgs}]
        set bias [list [expr {[lindex [dict get $axes l] $il] * 1e6}] [lindex [dict get $axes vsb] $ivsb] \
            [lindex [dict get $axes vds] $ivds] [lindex [dict get $axes vgs] $ivgs]]
        foreach quantity {id gm gds gmb cgg vth vdsat} {
            set stored [lindex [dict get $table data $quantity] $row]
            set looked [::secda::table::value $table $quantity {*}$bias]
            if {abs($looked - $stored) > 1e-12 * abs($stored)} {
                lappend report "$quantity at $bias: stored $stored, looked up $looked"
            }
        }
    }
    set report
} -result {}

test table-length-1 {a length between the axis values is refused, naming the axis} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table id 1.5 0.3 1.5 0.75
} -returnCodes error -result {lookup in the table sg13_hv_nmos tt 27 C: L = 1.5 um is not on the L axis (0.45, 1, 2 um), and lengths between the axis values are not interpolated}

test table-length-2 {a length 2 ppm off the axis value is refused, 0.5 ppm off is taken} -body {
    set table [::secda::table::load $good]
    list [catch {::secda::table::value $table id 1.000002 0 1 1}] \
        [format %.6e [::secda::table::value $table id 1.0000005 0 1 1]]
} -result [list 1 [format %.6e [exact id 1 0 1 1]]]

test table-op-1 {operating point of a 5 um by 1 um device on the synthetic table} -body {
    set table [::secda::table::load [synthetic_table [file join $folder overlap.tbl] overlap {cgsol cgdol}]]
    set point [::secda::mos::op $table 5 1 1.0 1 0.3]
    list [format %.2f [dict get $point vth]] [format %.2f [dict get $point vdsat]] \
        [format %.6e [dict get $point id]] [format %.4f [dict get $point gmid]]
} -result [list 0.63 0.20 [format %.6e [exact id 1 0.3 1 1.0]] 15.0000]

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

test table-range-4 {vgs 1 mV past the top of the axis fails, the top itself is taken} -body {
    set table [::secda::table::load $good]
    list [catch {::secda::table::value $table id 1 0 1 2.001} message] $message \
        [format %.6e [::secda::table::value $table id 1 0 1 2]]
} -result [list 1 {lookup outside the table sg13_hv_nmos tt 27 C: vgs = 2.001 V, the table spans 0 to 2 V} \
    [format %.6e [exact id 1 0 1 2]]]

test table-range-5 {a negative vsb and a current density above the table fail} -body {
    set table [::secda::table::load $good]
    list [catch {::secda::table::value $table id 1 -0.01 1 1} message] $message \
        [catch {::secda::table::vgs_for_density $table 1e12 1 0 1} message] $message
} -match glob -result {1 {*vsb = -0.01 V, the table spans 0 to 0.6 V} 1 {*ID/W = 1e12, the table spans * to *}}

test table-range-6 {a bias that is no number fails with its name} -body {
    set table [::secda::table::load $good]
    ::secda::table::value $table id 1 0 1 high
} -returnCodes error -match glob -result {*good.tbl: vgs = 'high' is not a number}

test table-invert-1 {vgs for a gm/ID on the falling side} -body {
    set table [::secda::table::load $good]
    format %.4f [::secda::table::vgs_for_gmid $table 12.5 1 0 1]
} -result 1.5000

test table-invert-2 {vgs for a current density between grid lines returns the vgs it came from} -body {
    set table [::secda::table::load $good]
    set density [::secda::table::value $table id_w 1 0.3 1.5 0.8]
    format %.9f [::secda::table::vgs_for_density $table $density 1 0.3 1.5]
} -result 0.800000000

test table-invert-3 {on a gm/ID curve that rises to its peak and falls, the falling side is taken} -body {
    set table [::secda::table::load [synthetic_table [file join $folder peaked.tbl] curve peaked]]
    list [format %.4f [::secda::table::vgs_for_gmid $table 16 1 0 1]] \
        [format %.4f [::secda::table::vgs_for_gmid $table 16.5 1 0 1]] \
        [format %.2f [::secda::table::vgs_for_gmid $table 16.99999 1 0 1]] \
        [catch {::secda::table::vgs_for_gmid $table 17.1 1 0 1}]
} -result [list 1.0000 [format %.4f [expr {(1 + sqrt(0.5)) / 2}]] 0.50 1]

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

test table-bad-6 {a table with a drain current of zero fails, because the lookup takes its logarithm} -body {
    set path [synthetic_table [file join $folder zero.tbl]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(1e-06 0\.6 2 0\.5) \S+} $text "\n\\1 0.000000000e+00"]
    close $channel
    ::secda::table::load $path
} -returnCodes error -match glob -result {*zero.tbl line 71: id = 0.000000000e+00 is not positive, and the lookup interpolates its logarithm}

test table-bad-7 {a table with a negative gds fails} -body {
    set path [synthetic_table [file join $folder negative.tbl]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(4\.5e-07 0 0\.1 0 \S+ \S+) \S+} $text "\n\\1 -1.0e-12"]
    close $channel
    ::secda::table::load $path
} -returnCodes error -match glob -result {*negative.tbl line 15: gds = -1.0e-12 is not positive, and the lookup interpolates its logarithm}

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
