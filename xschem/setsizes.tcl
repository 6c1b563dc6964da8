# Writes the SECDA sizes into a schematic through xschem's own commands, run from the project root:
#
#   : | xschem -x -q --rcfile xschem/xschemrc \
#       --tcl "set undo_type memory; set sizes_file build/secda/cmfb_amp/sizes.tcl; set sizes_part devices" \
#       --script xschem/setsizes.tcl xschem/cmfb_amp.sch
#
# sizes_part is devices for the block schematic or bench for a testbench, and
# out_file (default: the loaded schematic) can redirect the result. xschem
# sends its messages to /dev/null unless stdin is a pipe or a terminal, hence
# the ": |".

proc fail {message} {
    puts stderr "setsizes: $message"
    exit 1
}

proc number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what is not a positive number: '$value'"
    }
    return [format %.10g $value]
}

proc count {value what minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        fail "$what is not a whole number of at least $minimum: '$value'"
    }
    return $value
}

# Kit devices and the properties we write, with the unit suffix each takes.
# The kit's rppd and cap_cmim symbols evaluate w and l in their labels, so
# those get an exponent rather than an SI suffix.
set device_fields {
    sg13_hv_nmos {w u l u ng {}}
    sg13_hv_pmos {w u l u ng {}}
    rppd {w e-6 l e-6 b {}}
    cap_cmim {w e-6 l e-6}
}

proc instance_exists {name} {
    return [expr {![catch {xschem getprop instance $name name}]}]
}

proc instance_count {name} {
    set count 0
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        if {[xschem getprop instance $i name] eq $name} {
            incr count
        }
    }
    return $count
}

proc size_device {name entry} {
    global device_fields
    if {[catch {dict size $entry}] || ![dict exists $entry model]} {
        fail "$name: entry has no model: $entry"
    }
    set model [dict get $entry model]
    if {![dict exists $device_fields $model]} {
        fail "$name: no sizing rule for model $model"
    }
    if {![instance_exists $name]} {
        fail "instance $name is not in [xschem get schname]"
    }
    set drawn [xschem getprop instance $name model]
    if {$drawn ne $model} {
        fail "$name is drawn as $drawn but sized as $model"
    }
    set fields [dict get $device_fields $model]
    dict for {key value} $entry {
        if {$key ne "model" && ![dict exists $fields $key]} {
            fail "$name: unexpected field $key"
        }
    }
    dict for {key suffix} $fields {
        if {![dict exists $entry $key]} {
            fail "$name: field $key is missing"
        }
        set value [dict get $entry $key]
        switch -- $key {
            ng {set text [count $value "$name ng" 1]}
            b {set text [count $value "$name b" 0]}
            default {set text [number $value "$name $key"]$suffix}
        }
        set_property $name $key $text
    }
}

proc set_property {name key text} {
    xschem setprop -fast instance $name $key $text
    set written [xschem getprop instance $name $key]
    if {$written ne $text} {
        fail "$name $key reads back as '$written' after writing '$text'"
    }
}

# A testbench parameter is a spice_parameters instance named after it. An entry with one value a
# corner gives it the value at the sizing corner, which the deck holds as its default.
proc parameter_value {name entry} {
    global sizes
    if {[llength $entry] == 1} {
        return [number $entry $name]
    }
    set corner [dict get $sizes(condition) corner]
    if {[catch {dict get $entry $corner} value]} {
        fail "$name holds no value at the sizing corner $corner: $entry"
    }
    return [number $value "$name at $corner"]
}

proc sized_instances {} {
    global device_fields
    set names {}
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        set model [xschem getprop instance $i model]
        if {[dict exists $device_fields $model]} {
            lappend names [xschem getprop instance $i name]
        }
    }
    return $names
}

proc write_schematic {out_file} {
    set temporary $out_file.[pid].tmp.sch
    if {[catch {xschem saveas $temporary} message] || ![file exists $temporary]} {
        file delete -force $temporary
        fail "saveas $temporary failed: $message"
    }
    file rename -force $temporary $out_file
}

proc main {} {
    global sizes_file sizes_part out_file sizes

    if {![info exists sizes_file]} {
        fail "set sizes_file with --tcl"
    }
    if {![info exists sizes_part]} {
        set sizes_part devices
    }
    if {$sizes_part ni {devices bench}} {
        fail "sizes_part must be devices or bench, not '$sizes_part'"
    }
    if {![info exists out_file]} {
        set out_file [xschem get schname]
    }
    if {[xschem get instances] == 0} {
        fail "no schematic loaded, or it is empty: [xschem get schname]"
    }

    # sizes file
    if {[catch {
        set channel [open $sizes_file]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $sizes_file: $message"
    }
    set reader [interp create -safe]
    if {[catch {interp eval $reader $text} message]} {
        fail "$sizes_file: $message"
    }
    foreach variable {block devices bench condition} {
        if {[catch {interp eval $reader [list set $variable]} value]} {
            fail "$sizes_file does not set $variable"
        }
        set sizes($variable) $value
    }
    interp delete $reader

    if {$sizes_part eq "devices"} {
        set drawn [file rootname [file tail [xschem get schname]]]
        if {$drawn ni [list $sizes(block) $sizes(block)_core]} {
            fail "$sizes_file is for block $sizes(block), not $drawn"
        }
        dict for {name entry} $sizes(devices) {
            size_device $name $entry
        }
        foreach name [sized_instances] {
            if {![dict exists $sizes(devices) $name]} {
                fail "instance $name is drawn but $sizes_file has no size for it"
            }
        }
    } else {
        if {![instance_exists xdut]} {
            fail "testbench has no instance xdut"
        }
        set symbol [file tail [xschem getprop instance xdut cell::name]]
        if {$symbol ni [list $sizes(block).sym $sizes(block)_core.sym]} {
            fail "xdut is $symbol, but $sizes_file is for block $sizes(block)"
        }
        # xschem sets the first instance of a name, so a source named like a .param would take
        # the value and leave the .param behind. We refuse a bench that names two instances alike.
        dict for {name entry} $sizes(bench) {
            set count [instance_count $name]
            if {$count == 0} {
                fail "instance $name is not in [xschem get schname]"
            }
            if {$count > 1} {
                fail "$count instances of [xschem get schname] are named $name"
            }
            if {[xschem getprop instance $name cell::type] eq "spice_parameters"} {
                set_property $name value "$name=[parameter_value $name $entry]"
            } elseif {[llength $entry] > 1} {
                size_device $name $entry
            } else {
                set_property $name value [number $entry $name]
            }
        }
    }

    write_schematic $out_file
}

if {[catch main message]} {
    fail $message
}
exit 0
