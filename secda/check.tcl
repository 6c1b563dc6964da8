# Prediction check: SECDA's operating point against ngspice on the schematic netlist

namespace eval ::secda::check {
    variable tolerance 0.15
    variable quantities {id gm gds}
    variable off_current 1e-9
    variable instance {@n.xdut.%sx%s.n%s[%s]}
}

# where a block's sized devices sit: the subcircuit, its instance path below the harness's
# xdut, and the subcircuits of other blocks inside it, which their own checks cover. A harness
# may define check_scope to return such a dict.
proc ::secda::check::scope {block} {
    if {[llength [info procs ::secda::check::check_scope]]} {
        return [dict merge [dict create subckt $block path "" skip {}] [::secda::check::check_scope]]
    }
    return [dict create subckt $block path "" skip {}]
}

# devices on one side only
proc ::secda::check::presence {sized netlisted} {
    set problems {}
    foreach name [lsort [dict keys $sized]] {
        if {![dict exists $netlisted $name]} {
            lappend problems "$name: sized by SECDA but not in the netlist"
        } elseif {[dict get $sized $name model] ne [dict get $netlisted $name model]} {
            lappend problems "$name: sized as [dict get $sized $name model], netlisted as [dict get $netlisted $name model]"
        }
    }
    foreach name [lsort [dict keys $netlisted]] {
        if {![dict exists $sized $name]} {
            lappend problems "$name: in the netlist but not sized by SECDA"
        }
    }
    return $problems
}

# rows of device quantity predicted simulated error, and the problems past the tolerance
proc ::secda::check::compare {predicted simulated} {
    variable tolerance
    variable quantities
    variable off_current
    set rows {}
    set problems {}
    foreach name [lsort [dict keys $predicted]] {
        if {![dict exists $simulated $name]} {
            lappend problems "$name: predicted but not simulated"
            continue
        }
        # a device predicted off must be off; its leakage is no operating point to compare
        if {[dict exists $predicted $name id] && abs([dict get $predicted $name id]) < $off_current} {
            if {![dict exists $simulated $name id]} {
                lappend problems "$name: id missing"
            } elseif {abs([dict get $simulated $name id]) >= $off_current} {
                lappend problems [format "%s: predicted off (%.3g A), simulated %.4g A" $name \
                    [dict get $predicted $name id] [dict get $simulated $name id]]
            } else {
                lappend rows [list $name off [dict get $predicted $name id] [dict get $simulated $name id] 0.0]
            }
            continue
        }
        foreach quantity $quantities {
            if {![dict exists $predicted $name $quantity] || ![dict exists $simulated $name $quantity]} {
                lappend problems "$name: $quantity missing"
                continue
            }
            set want [expr {abs([dict get $predicted $name $quantity])}]
            set got [expr {abs([dict get $simulated $name $quantity])}]
            if {$got == 0.0} {
                lappend problems "$name: simulated $quantity is zero"
                continue
            }
            set error [expr {($want - $got) / $got}]
            lappend rows [list $name $quantity $want $got $error]
            if {abs($error) > $tolerance} {
                lappend problems [format "%s: %s predicted %.4g, simulated %.4g, %+.1f %% off" $name $quantity $want $got [expr {100 * $error}]]
            }
        }
    }
    foreach name [lsort [dict keys $simulated]] {
        if {![dict exists $predicted $name]} {
            lappend problems "$name: simulated but not predicted"
        }
    }
    return [list $rows $problems]
}

# ngspice operating point of the netlist in the block's harness, which run has sourced
proc ::secda::check::simulate {block sizes netlist folder} {
    variable quantities
    variable instance
    set path [dict get [scope $block] path]
    set condition [dict get $sizes condition]
    set corner [dict get $condition corner]
    set lines [list "* prediction check of $block, written by secda check" \
        ".lib cornerMOShv.lib mos_$corner" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".include [file normalize $netlist]" ".temp [dict get $condition temp]"]
    lappend lines {*}[harness $sizes]
    lappend lines ".control" "set num_threads=1" "op" "echo SECDA-BEGIN"
    set names {}
    dict for {name device} [dict get $sizes devices] {
        set model [dict get $device model]
        if {![string match sg13_* $model]} {
            continue
        }
        lappend names $name
        foreach quantity $quantities {
            set vector [format $instance $path [string tolower $name] $model [expr {$quantity eq "id" ? "ids" : $quantity}]]
            lappend lines "print $vector"
        }
    }
    lappend lines "echo SECDA-END" ".endc" ".end"
    set results [::secda::ngspice::run $folder ${block}_op [join $lines \n]\n]
    set simulated [dict create]
    foreach name $names {
        set model [dict get $sizes devices $name model]
        foreach quantity $quantities {
            set vector [format $instance $path [string tolower $name] $model [expr {$quantity eq "id" ? "ids" : $quantity}]]
            if {![dict exists $results $vector]} {
                error "prediction check: ngspice printed no $vector"
            }
            dict set simulated $name $quantity [dict get $results $vector]
        }
    }
    return $simulated
}

# SECDA's operating point of every sized MOS, looked up again at the bias the sizing found
proc ::secda::check::predict {sizes} {
    set condition [dict get $sizes condition]
    set predicted [dict create]
    dict for {name bias} [dict get $sizes predicted] {
        set device [dict get $sizes devices $name]
        set table [::secda::table::get [dict get $device model] [dict get $condition corner] [dict get $condition temp]]
        set point [::secda::mos::op $table [dict get $device w] [dict get $device l] \
            [dict get $bias vgs] [dict get $bias vds] [dict get $bias vsb]]
        dict set predicted $name [dict filter $point key id gm gds]
    }
    return $predicted
}

proc ::secda::check::run {block} {
    set sizes [::secda::read_sizes $block]
    set netlist [file join build xschem $block.spice]
    catch {rename ::secda::check::check_scope {}}
    source [file join blocks $block harness.tcl]
    set where [scope $block]
    set problems [presence [dict get $sizes devices] [::secda::netlist::devices $netlist [dict get $where subckt] [dict get $where skip]]]
    set simulated [simulate $block $sizes $netlist [file join build check $block]]
    lassign [compare [predict $sizes] $simulated] rows more
    lappend problems {*}$more

    puts [format "%-6s %-4s %12s %12s %8s" device qty predicted simulated error]
    foreach row $rows {
        lassign $row name quantity want got error
        puts [format "%-6s %-4s %12.4g %12.4g %+7.1f%%" $name $quantity $want $got [expr {100 * $error}]]
    }
    foreach problem $problems {
        puts "FAIL $problem"
    }
    if {[llength $problems]} {
        puts "prediction check of $block: FAIL, [llength $problems] problems"
        return 1
    }
    variable tolerance
    puts "prediction check of $block: PASS, [llength $rows] values within [format %g [expr {100 * $tolerance}]] %"
    return 0
}
