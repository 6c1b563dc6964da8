# Shared set-up of the tcltest files

package require tcltest
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root secda]
package require secda

file mkdir [file join $::root build tests]
configure -tmpdir [file join $::root build tests]

proc scratch {name} {
    set folder [file join [temporaryDirectory] secda-tests [pid] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A synthetic table on which the lookup is exact: ln(id) is a polynomial of at most third
# degree in each bias, gm, gds and gmb are its derivatives times id, and the other columns
# are linear. gm/ID falls linearly with vgs from 20 to 10 (curve falling), or rises to 17 at
# vgs 0.5 and falls to 8 at vgs 2 (curve peaked).
# overlap lists the gate overlap columns to write (cgsol, cgdol or both).
proc synthetic_table {path args} {
    set options [dict merge {
        device sg13_hv_nmos corner tt temp 27 polarity n
        l {4.5e-07 1e-06 2e-06} vsb {0 0.6} vds {0.1 1 2} vgs {0 0.5 1 1.5 2}
        drop_rows 0 drop_header "" overlap {} curve falling
    } $args]
    dict with options {}
    set lines [list "# secda device table" "# device $device" "# corner $corner" "# temp $temp" \
        "# library cornerMOShv.lib mos_$corner" "# width 5e-06" "# deck synthetic" "# polarity $polarity"]
    foreach axis {l vsb vds vgs} {
        lappend lines "# axis $axis [set $axis]"
    }
    lappend lines "# columns [concat {l vsb vds vgs id gm gds gmb cgg cgs cgd vth vdsat} $overlap]" \
        "# units m V V V A S S S F F F V V[string repeat { F} [llength $overlap]]"
    if {$drop_header ne ""} {
        set lines [lsearch -all -inline -not -glob $lines "# $drop_header *"]
    }
    set rows {}
    foreach a $l {
        foreach b $vsb {
            foreach c $vds {
                foreach d $vgs {
                    set id [synthetic_id $curve $a $b $c $d]
                    set gmid [synthetic_gmid $curve $d]
                    set row [format "%.6g %.6g %.6g %.6g %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
                        $a $b $c $d $id [expr {$gmid * $id}] [expr {0.2 * $id}] [expr {0.5 * $id}] \
                        [expr {1e-14 * (1 + $d)}] 8e-15 -1e-16 [expr {0.6 + 0.1 * $b}] [expr {0.1 + 0.1 * $d}]]
                    set capacitances [dict create cgsol 2e-15 cgdol [expr {1e-15 * (1 + 0.5 * $c)}]]
                    foreach column $overlap {
                        append row [format " %.9e" [dict get $capacitances $column]]
                    }
                    lappend rows $row
                }
            }
        }
    }
    if {$drop_rows} {
        set rows [lrange $rows 0 end-$drop_rows]
    }
    set channel [open $path w]
    puts $channel [join [concat $lines $rows] \n]
    close $channel
    return $path
}

# drain current of the synthetic table at l (m), vsb, vds and vgs
proc synthetic_id {curve l vsb vds vgs} {
    if {$curve eq "falling"} {
        set rise [expr {20.0 * ($vgs - 1) - 2.5 * ($vgs * $vgs - 1)}]
    } else {
        set rise [expr {16.0 * ($vgs - 1) + 2.0 * ($vgs ** 2 - 1) - 4.0 / 3.0 * ($vgs ** 3 - 1)}]
    }
    return [expr {1e-5 * (1 + 1e6 * $l) * exp($rise + 0.2 * $vds - 0.5 * $vsb)}]
}

proc synthetic_gmid {curve vgs} {
    if {$curve eq "falling"} {
        return [expr {20.0 - 5.0 * $vgs}]
    }
    return [expr {16.0 + 4.0 * $vgs - 4.0 * $vgs * $vgs}]
}
