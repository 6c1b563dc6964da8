source [file join [file dirname [info script]] lib.tcl]

set predicted [dict create M1 {id 1e-5 gm 1.5e-4 gds 3e-7} M3 {id 1e-5 gm 8e-5 gds 2e-7}]

proc simulated {args} {
    set values [dict create M1 {id 1e-5 gm 1.5e-4 gds 3e-7} M3 {id 1e-5 gm 8e-5 gds 2e-7}]
    foreach {name quantity value} $args {
        dict set values $name $quantity $value
    }
    return $values
}

test check-compare-1 {equal values pass} -body {
    lassign [::secda::check::compare $predicted [simulated]] rows problems
    list [llength $rows] $problems
} -result {6 {}}

test check-compare-2 {a prediction 14.9 % high passes, 15.1 % high fails} -body {
    set inside [lindex [::secda::check::compare $predicted [simulated M1 gm [expr {1.5e-4 / 1.149}]]] 1]
    set outside [lindex [::secda::check::compare $predicted [simulated M1 gm [expr {1.5e-4 / 1.151}]]] 1]
    list [llength $inside] $outside
} -result {0 {{M1: gm predicted 0.00015, simulated 0.0001303, +15.1 % off}}}

test check-compare-3 {a prediction 15.1 % low fails} -body {
    lindex [::secda::check::compare $predicted [simulated M3 gds [expr {2e-7 / 0.849}]]] 1
} -result {{M3: gds predicted 2e-07, simulated 2.356e-07, -15.1 % off}}

test check-compare-4 {a negative simulated current (PMOS) is compared by magnitude} -body {
    lindex [::secda::check::compare $predicted [simulated M3 id -1e-5]] 1
} -result {}

test check-compare-5 {a device predicted but not simulated, and the reverse} -body {
    set values [simulated]
    dict unset values M3
    dict set values M9 {id 1 gm 1 gds 1}
    lindex [::secda::check::compare $predicted $values] 1
} -result {{M3: predicted but not simulated} {M9: simulated but not predicted}}

test check-compare-6 {a device predicted off passes while it simulates below 1 nA, and fails just above} -body {
    set off [dict replace $predicted M5 {id 3e-12 gm 9e-11 gds 2e-12}]
    set quiet [simulated M5 id 0.99e-9]
    dict set quiet M5 gm 2e-10
    dict set quiet M5 gds 5e-12
    set leaking [dict replace $quiet M5 [dict replace [dict get $quiet M5] id 1.01e-9]]
    list [lindex [::secda::check::compare $off $quiet] 1] [lindex [::secda::check::compare $off $leaking] 1]
} -result {{} {{M5: predicted off (3e-12 A), simulated 1.01e-09 A}}}

test check-compare-7 {a device predicted on is compared even when the simulation has it off} -body {
    lindex [::secda::check::compare $predicted [simulated M1 id 1e-12]] 1
} -result {{M1: id predicted 1e-05, simulated 1e-12, +999999900.0 % off}}

test check-scope-1 {a netlist reader that leaves out the calls of other blocks, and still refuses an unknown one} -body {
    set path [file join [scratch netlist4] block.spice]
    set channel [open $path w]
    puts $channel ".subckt top a b vss\nXIN a b vss gm_cell\nXM1 a b vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1\n.ends\n"
    close $channel
    set kept [dict keys [::secda::netlist::devices $path top {gm_cell cmfb_amp}]]
    list $kept [catch {::secda::netlist::devices $path top {cmfb_amp}} message] \
        [string match "*device XIN in top uses 'gm_cell', which is no kit device" $message]
} -result {M1 1 1}

test check-presence-1 {a device sized but not netlisted, and one netlisted but not sized} -body {
    ::secda::check::presence [dict create M1 {model sg13_hv_nmos} R1 {model rppd}] \
        [dict create M1 {model sg13_hv_nmos} C1 {model cap_cmim}]
} -result {{R1: sized by SECDA but not in the netlist} {C1: in the netlist but not sized by SECDA}}

test check-presence-2 {a device of another kind fails} -body {
    ::secda::check::presence [dict create M1 {model sg13_hv_nmos}] [dict create M1 {model sg13_hv_pmos}]
} -result {{M1: sized as sg13_hv_nmos, netlisted as sg13_hv_pmos}}

test check-netlist-1 {the netlist reader finds kit devices with continuation lines} -body {
    set path [file join [scratch netlist] block.spice]
    set channel [open $path w]
    puts $channel ".subckt blk a b vss\nXM1 a b vss vss sg13_hv_nmos w=20u\n+ l=2u ng=4 m=1\nXR1 a b vss rppd w=0.5e-6 l=20e-6 m=1 b=0\n.ends\n"
    close $channel
    set devices [::secda::netlist::devices $path blk]
    list [dict keys $devices] [dict get $devices M1 parameters l] [dict get $devices R1 nodes]
} -result {{M1 R1} 2u {a b vss}}

test check-netlist-2 {an element that is no kit device fails} -body {
    set path [file join [scratch netlist2] block.spice]
    set channel [open $path w]
    puts $channel ".subckt blk a b\nR1 a b 1k\n.ends\n"
    close $channel
    ::secda::netlist::devices $path blk
} -returnCodes error -match glob -result {*element 'R1' in blk is not a kit device call}

test check-netlist-3 {a missing subcircuit fails} -body {
    set path [file join [scratch netlist3] block.spice]
    set channel [open $path w]
    puts $channel ".subckt other a b\n.ends\n"
    close $channel
    ::secda::netlist::devices $path blk
} -returnCodes error -match glob -result {*no subcircuit blk}

test check-number-1 {SPICE numbers with scale suffixes} -body {
    lmap text {20u 0.5e-6 1meg 3k 2.5p 7} {format %.4g [::secda::netlist::number $text]}
} -result {2e-05 5e-07 1e+06 3000 2.5e-12 7}

# SECDA's lookup of a 10 um by 2 um NMOS against a direct operating point of the same device;
# the worst relative error of id, gm and gds
proc single_device {vgs vds vsb} {
    set table [::secda::table::get sg13_hv_nmos tt 27]
    set lookup [::secda::mos::op $table 10 2 $vgs $vds $vsb]
    set deck [join [list \
        "single device" ".lib cornerMOShv.lib mos_tt" \
        "Vd d 0 [expr {$vds + $vsb}]" "Vg g 0 [expr {$vgs + $vsb}]" "Vs s 0 $vsb" "Vb b 0 0" \
        "XM1 d g s b sg13_hv_nmos w=10u l=2u ng=2 m=1" \
        ".control" "set num_threads=1" "op" "echo SECDA-BEGIN" \
        "print @n.xm1.nsg13_hv_nmos\[ids\]" "print @n.xm1.nsg13_hv_nmos\[gm\]" "print @n.xm1.nsg13_hv_nmos\[gds\]" \
        "echo SECDA-END" ".endc" ".end"] \n]
    set results [::secda::ngspice::run [scratch single] single $deck\n]
    set simulated [dict create M1 [dict create \
        id [dict get $results {@n.xm1.nsg13_hv_nmos[ids]}] \
        gm [dict get $results {@n.xm1.nsg13_hv_nmos[gm]}] \
        gds [dict get $results {@n.xm1.nsg13_hv_nmos[gds]}]]]
    lassign [::secda::check::compare [dict create M1 $lookup] $simulated] rows problems
    set worst 0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 4]))}]
    }
    return $worst
}

test check-table-1 {table lookup between grid points within 1 % of ngspice at the same bias} -body {
    expr {[single_device 1.025 1.45 0.45] < 0.01}
} -result 1

test check-table-2 {table lookup on a grid point within 0.1 % of ngspice (two fingers of the table's width)} -body {
    expr {[single_device 1.0 1.5 0.6] < 0.001}
} -result 1

test check-run-1 {the verdict line states the tolerance in force} -body {
    set script [file join [scratch check-run] run.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::root secda]]
    puts $channel "package require secda"
    puts $channel [list cd $::root]
    puts $channel "set ::secda::check::tolerance 0.5"
    puts $channel "exit \[::secda::check::run cmfb_amp\]"
    close $channel
    lindex [split [string trim [exec tclsh $script]] \n] end
} -result {prediction check of cmfb_amp: PASS, 15 values within 50 %}

cleanupTests
