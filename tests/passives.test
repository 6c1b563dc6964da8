source [file join [file dirname [info script]] lib.tcl]

# the lag network's rppd and cap_cmim, sized from the kit's formulas, against the kit's models
set sizes [::secda::read_sizes cmfb_amp]
set devices [dict get $sizes devices]
set figures [dict get $sizes figures]

test passives-1 {one rppd segment simulates at R_lag / segments within 3 %} -body {
    set segment [dict get $devices R1]
    set count [llength [lsearch -all [dict keys $devices] R*]]
    set deck [join [list "rppd segment" ".lib cornerRES.lib res_typ" \
        "V1 a 0 1" \
        "XR1 a 0 0 rppd w=[dict get $segment w]u l=[dict get $segment l]u m=1 b=0" \
        ".control" "set num_threads=1" "op" "echo SECDA-BEGIN" "print -1/i(V1)" "echo SECDA-END" ".endc" ".end"] \n]
    set results [::secda::ngspice::run [scratch rppd] rppd $deck\n]
    set simulated [lindex [dict values $results] 0]
    set predicted [expr {[dict get $figures R_lag] / $count}]
    set error [expr {abs($simulated - $predicted) / $predicted}]
    list [expr {$error < 0.03}] [format %.0f $predicted] [format %.0f $simulated]
} -match glob -result {1 *}

test passives-2 {the cap_cmim units in parallel simulate at C_lag within 3 %} -body {
    set unit [dict get $devices C1]
    set count [llength [lsearch -all [dict keys $devices] C*]]
    set frequency 1e6
    set deck [join [list "cap_cmim units" ".lib cornerCAP.lib cap_typ" \
        "V1 a 0 dc 0 ac 1" \
        "XC1 a 0 cap_cmim w=[dict get $unit w]u l=[dict get $unit l]u m=1" \
        ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" "echo SECDA-BEGIN" \
        "let c = -imag(i(V1)) / (2 * 3.14159265358979 * $frequency)" "print c" "echo SECDA-END" ".endc" ".end"] \n]
    set results [::secda::ngspice::run [scratch cmim] cmim $deck\n]
    set simulated [expr {$count * [lindex [dict values $results] 0]}]
    set predicted [dict get $figures C_lag]
    set error [expr {abs($simulated - $predicted) / $predicted}]
    list [expr {$error < 0.03}] [format %.3g $predicted] [format %.3g $simulated]
} -match glob -result {1 *}

cleanupTests
