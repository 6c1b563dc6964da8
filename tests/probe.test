source [file join [file dirname [info script]] lib.tcl]
package require math::statistics

# Lookups at off-grid biases drawn from a fixed seed, against ngspice operating points of a
# 10 um device (two fingers of the table width). The gate bias of a point is set from the
# threshold that ngspice reports, so the points do not depend on the table.

set seed 20261224
set count 60
set stray_count 10
set conditions {{tt 27} {ff -40}}
set devices {sg13_hv_nmos sg13_hv_pmos}
set goals {id {0.02 0.05} gm {0.02 0.05} gds {0.05 {}}}
set gmid_limit 25.0
set probe_tables [dict create]

# tables of the extreme corner, built here because make builds tt only
proc probe_table {device corner temp} {
    set name ${device}_${corner}_${temp}
    if {[dict exists $::probe_tables $name]} {
        return [dict get $::probe_tables $name]
    }
    if {$corner eq "tt"} {
        dict set ::probe_tables $name [::secda::table::get $device $corner $temp]
        return [dict get $::probe_tables $name]
    }
    set folder [file join $::root build probe tables]
    set path [file join $folder $name.tbl]
    set sweep [file join $::root char sweep.tcl]
    if {![file exists $path] || [file mtime $path] < [file mtime $sweep]} {
        exec [info nameofexecutable] $sweep --device $::devices --corner $corner --temp $temp \
            --out $folder --decks [file join $::root build probe char] --jobs 4 2>@1
    }
    dict set ::probe_tables $name [::secda::table::load $path]
    return [dict get $::probe_tables $name]
}

proc probe_draw {low high step} {
    return [format %.6g [expr {$step * round(($low + ($high - $low) * rand()) / $step)}]]
}

# L on the axis for the accuracy points; the stray points fall between two axis values
proc probe_points {lengths count stray} {
    set points {}
    for {set index 0} {$index < $count + $stray} {incr index} {
        if {$index < $count} {
            set l [lindex $lengths [expr {int(rand() * [llength $lengths])}]]
        } else {
            set lower [expr {int(rand() * ([llength $lengths] - 1))}]
            set a [lindex $lengths $lower]
            set b [lindex $lengths $lower+1]
            set l [probe_draw [expr {$a + 0.01}] [expr {$b - 0.01}] 0.01]
        }
        lappend points [dict create l $l vsb [probe_draw 0 1 0.001] vds [probe_draw 0.2 2.5 0.001] \
            overdrive [probe_draw -0.1 0.6 0.001] stray [expr {$index >= $count}]]
    }
    return $points
}

# One instance per point with its own sources; the PMOS body sits at 3.3 V and its
# biases are magnitudes, as in the table.
proc probe_deck {device corner temp points vectors} {
    set lines [list "probe of $device at mos_$corner, $temp C" ".lib cornerMOShv.lib mos_$corner" ".temp $temp"]
    set pmos [string match *pmos $device]
    lappend lines [expr {$pmos ? "Vb b 0 3.3" : "Vb b 0 0"}]
    set index 0
    foreach point $points {
        incr index
        dict with point {}
        if {$pmos} {
            lappend lines "Vs$index s$index b [expr {-$vsb}]" "Vg$index s$index g$index $vgs" "Vd$index s$index d$index $vds"
        } else {
            lappend lines "Vs$index s$index b $vsb" "Vg$index g$index s$index $vgs" "Vd$index d$index s$index $vds"
        }
        lappend lines "XP$index d$index g$index s$index b $device w=10u l=${l}u ng=2"
    }
    lappend lines ".control" "set num_threads=1" "op" "echo SECDA-BEGIN"
    for {set index 1} {$index <= [llength $points]} {incr index} {
        foreach vector $vectors {
            lappend lines "print @n.xp$index.n$device\[$vector\]"
        }
    }
    lappend lines "echo SECDA-END" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc probe_simulate {device corner temp points vectors name} {
    set folder [file join $::root build probe $name]
    set results [::secda::ngspice::run $folder $name [probe_deck $device $corner $temp $points $vectors]]
    set rows {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        set row {}
        foreach vector $vectors {
            set key "@n.xp$index.n$device\[$vector\]"
            if {![dict exists $results $key]} {
                error "probe: ngspice printed no $key"
            }
            lappend row [expr {abs([dict get $results $key])}]
        }
        lappend rows $row
    }
    return $rows
}

# gate bias from the simulated threshold at vgs 1 V, then the operating point there
proc probe_run {device corner temp points} {
    set name probe_${device}_${corner}_$temp
    set first [lmap point $points {dict replace $point vgs 1.0}]
    set thresholds [probe_simulate $device $corner $temp $first vth ${name}_vth]
    set biased {}
    foreach point $points threshold $thresholds {
        lappend biased [dict replace $point vth $threshold \
            vgs [format %.3f [expr {$threshold + [dict get $point overdrive]}]]]
    }
    set simulated [probe_simulate $device $corner $temp $biased {ids gm gds} $name]
    set table [probe_table $device $corner $temp]
    set results {}
    foreach point $biased values $simulated {
        lassign $values id gm gds
        dict set point simulated [dict create id $id gm $gm gds $gds]
        dict set point gmid [expr {$gm / $id}]
        if {[catch {::secda::mos::op $table 10 [dict get $point l] [dict get $point vgs] \
                [dict get $point vds] [dict get $point vsb]} lookup]} {
            dict set point refused $lookup
        } else {
            foreach quantity {id gm gds} {
                set want [dict get $point simulated $quantity]
                dict set point error $quantity [expr {(abs([dict get $lookup $quantity]) - $want) / $want}]
            }
        }
        lappend results $point
    }
    return $results
}

proc probe_regions {point} {
    set gmid [dict get $point gmid]
    set regions all
    if {$gmid > 15} {
        lappend regions {gm/ID > 15}
    } elseif {$gmid >= 8} {
        lappend regions {gm/ID 8-15}
    } else {
        lappend regions {gm/ID < 8}
    }
    if {[dict get $point vds] < 0.4} {
        lappend regions {VDS < 0.4}
    }
    return $regions
}

# median, 90th percentile and maximum of the error magnitudes, in %
proc probe_spread {errors} {
    set sizes [lmap error $errors {expr {abs($error)}}]
    set median [::math::statistics::median $sizes]
    set ninetieth [lindex [::math::statistics::quantiles $sizes 0.9] 0]
    set maximum [::tcl::mathfunc::max {*}$sizes]
    return [lmap value [list $median $ninetieth $maximum] {expr {100.0 * $value}}]
}

# region table of one run, as report lines
proc probe_report {label results} {
    set lines [list [format "| %-22s | %-11s | %3s | %-22s | %-22s | %-22s |" $label region n \
        "id median/90th/max %" "gm median/90th/max %" "gds median/90th/max %"]]
    foreach region {all {gm/ID > 15} {gm/ID 8-15} {gm/ID < 8} {VDS < 0.4}} {
        set errors [dict create id {} gm {} gds {}]
        set n 0
        foreach point $results {
            if {[dict exists $point refused] || $region ni [probe_regions $point]} {
                continue
            }
            incr n
            foreach quantity {id gm gds} {
                dict lappend errors $quantity [dict get $point error $quantity]
            }
        }
        if {$n == 0} {
            continue
        }
        set line [format "| %-22s | %-11s | %3d |" "" $region $n]
        foreach quantity {id gm gds} {
            set spread [lmap value [probe_spread [dict get $errors $quantity]] {format %.2f $value}]
            append line [format " %-22s |" [join $spread " / "]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc probe_point_text {point} {
    return [format "L %s um, VGS %s (VT %+.3f V), VDS %s, VSB %s, gm/ID %.1f" [dict get $point l] \
        [dict get $point vgs] [dict get $point overdrive] [dict get $point vds] [dict get $point vsb] [dict get $point gmid]]
}

proc probe_select {results stray} {
    lmap point $results {expr {[dict get $point stray] == $stray ? $point : [continue]}}
}

# every run in a fixed order, so that each draws the same points
expr {srand($seed)}
set runs [dict create]
foreach condition $conditions {
    lassign $condition corner temp
    foreach device $devices {
        set table [probe_table $device $corner $temp]
        set lengths [lmap value [dict get $table axis l] {format %.6g [expr {$value * 1e6}]}]
        set results [probe_run $device $corner $temp [probe_points $lengths $count $stray_count]]
        dict set runs "$device $corner $temp" $results

        set accuracy [probe_select $results 0]
        puts [probe_report "$device $corner $temp C" $accuracy]
        set strays [probe_select $results 1]
        set refused [llength [lmap point $strays {expr {[dict exists $point refused] ? 1 : [continue]}}]]
        if {$refused < [llength $strays]} {
            puts [probe_report "L between axis values" $strays]
        }
        set above [llength [lmap point $accuracy {expr {[dict get $point gmid] > $gmid_limit ? 1 : [continue]}}]]
        puts "| $above of [llength $accuracy] points above gm/ID $gmid_limit, outside the goals;\
            $refused of [llength $strays] lookups at L between the axis values refused"
        foreach point $accuracy {
            if {[dict exists $point refused]} {
                continue
            }
            set past {}
            dict for {quantity goal} $goals {
                set error [dict get $point error $quantity]
                if {abs($error) > [lindex $goal 0]} {
                    lappend past [format "%s %+.2f %%" $quantity [expr {100 * $error}]]
                }
            }
            if {[llength $past]} {
                puts "| past 2 % in id or gm or 5 % in gds: [join $past {, }] at [probe_point_text $point]"
            }
        }
    }
}

# the goals on the points up to the gm/ID limit
proc probe_goal {results quantity ninetieth maximum} {
    set errors {}
    set worst {}
    foreach point [probe_select $results 0] {
        if {[dict get $point gmid] > $::gmid_limit} {
            continue
        }
        if {[dict exists $point refused]} {
            return "refused on the axis: [probe_point_text $point]: [dict get $point refused]"
        }
        set error [dict get $point error $quantity]
        lappend errors $error
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $point]
        }
    }
    lassign [probe_spread $errors] median spread largest
    set problems {}
    if {$spread > 100 * $ninetieth} {
        lappend problems [format "%s 90th percentile %.2f %% over %.0f %%" $quantity $spread [expr {100 * $ninetieth}]]
    }
    if {$maximum ne "" && $largest > 100 * $maximum} {
        lappend problems [format "%s maximum %+.2f %% at %s" $quantity [expr {100 * [lindex $worst 0]}] \
            [probe_point_text [lindex $worst 1]]]
    }
    return $problems
}

dict for {run results} $runs {
    set name probe-[string map {" " -} $run]
    dict for {quantity goal} $goals {
        lassign $goal ninetieth maximum
        set label [format "%s: %s within %.0f %% at the 90th percentile" $run $quantity [expr {100 * $ninetieth}]]
        if {$maximum ne ""} {
            append label [format " and %.0f %% at most" [expr {100 * $maximum}]]
        }
        test $name-$quantity "$label, up to gm/ID $gmid_limit" -body {
            probe_goal $results $quantity $ninetieth $maximum
        } -result {}
    }
    test $name-length "$run: a length between the axis values is refused with the axis named" -body {
        set problems {}
        foreach point [probe_select $results 1] {
            if {![dict exists $point refused]} {
                lappend problems "not refused: L [dict get $point l] um"
            } elseif {![string match "*L = [dict get $point l] um is not on the L axis (*" [dict get $point refused]]} {
                lappend problems "unclear refusal: [dict get $point refused]"
            }
        }
        set problems
    } -result {}
}

cleanupTests
