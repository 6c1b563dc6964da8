source [file join [file dirname [info script]] lib.tcl]

set table [::secda::table::load [synthetic_table [file join [scratch mos] good.tbl] overlap {cgsol cgdol}]]

# the synthetic table has vth = 0.6 + 0.1 vsb and vdsat = 0.1 + 0.1 vgs
test mos-op-1 {the operating point takes vth and vdsat from their own columns} -body {
    set point [::secda::mos::op $table 5 1 1.0 1 0.3]
    list [format %.4f [dict get $point vth]] [format %.4f [dict get $point vdsat]]
} -result {0.6300 0.2000}

test mos-op-2 {current and conductances scale with width from the table's 5 um} -body {
    set one [::secda::mos::op $table 5 1 1.0 1 0.3]
    set two [::secda::mos::op $table 10 1 1.0 1 0.3]
    lmap quantity {id gm gds cgg} {format %.4f [expr {[dict get $two $quantity] / [dict get $one $quantity]}]}
} -result {2.0000 2.0000 2.0000 2.0000}

test mos-op-3 {a bias outside the table fails and names the axis} -body {
    ::secda::mos::op $table 5 1 1.0 1 2.0
} -returnCodes error -match glob -result {lookup outside the table sg13_hv_nmos tt 27 C: vsb = 2 V*}

cleanupTests
