# Block specification and locked limits

package require json

namespace eval ::secda::spec {
    namespace export item number judge
    # key paths read and target bounds judged, for each spec file
    variable reads [dict create]
    variable judged [dict create]
    variable target_keys {min max margin}
}

# A .spec file is a Tcl dict with # comment lines. Bracketed commands in it run in a safe interpreter, so a value
# may be written as an expression, but the file can reach no file, channel or process.
proc ::secda::spec::read {file} {
    if {![file readable $file]} {
        error "$file: specification missing or unreadable"
    }
    set channel [open $file r]
    set text {}
    foreach line [split [::read $channel] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append text $line \n
        }
    }
    close $channel

    set safe [interp create -safe]
    try {
        set spec [interp eval $safe [list subst -novariables $text]]
    } on error message {
        error "$file: $message"
    } finally {
        interp delete $safe
    }
    if {[catch {dict size $spec}] || [llength $spec] % 2} {
        error "$file: not a Tcl dict of keys and values"
    }
    dict set spec _file $file
    forget $file
    return $spec
}

proc ::secda::spec::forget {file} {
    variable reads
    variable judged
    dict set reads $file {}
    dict set judged $file {}
}

# value at a key path, or an error naming the file and the item
proc ::secda::spec::item {spec args} {
    variable reads
    if {![dict exists $spec {*}$args]} {
        error "[dict get $spec _file]: missing item [join $args /]"
    }
    dict lappend reads [dict get $spec _file] $args
    return [dict get $spec {*}$args]
}

proc ::secda::spec::number {spec args} {
    set value [item $spec {*}$args]
    if {![string is double -strict $value]} {
        error "[dict get $spec _file]: item [join $args /] = '$value' is not a number"
    }
    return $value
}

# the locked limits, read by Python's TOML reader
proc ::secda::spec::limits {file} {
    if {![file readable $file]} {
        error "$file: limits file missing or unreadable"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $file 2>@1} text]} {
        error "$file: cannot read the limits: $text"
    }
    return [json::json2dict $text]
}

# every target at least as tight as its locked row; every binding row has a target
proc ::secda::spec::compare {spec limits} {
    set file [dict get $spec _file]
    set rows [dict create]
    foreach row [dict get $limits spec] {
        dict set rows [dict get $row name] $row
    }
    set problems {}
    dict for {name target} [item $spec targets] {
        if {![dict exists $rows $name]} {
            lappend problems "$file: target $name has no row in the locked limits"
            continue
        }
        set row [dict get $rows $name]
        foreach bound {min max} {
            set has_limit [dict exists $row $bound]
            set has_target [dict exists $target $bound]
            if {$has_limit && !$has_target} {
                lappend problems "$file: target $name has no $bound, the limit has $bound = [dict get $row $bound]"
                continue
            }
            if {!$has_target} {
                continue
            }
            set value [dict get $target $bound]
            if {![string is double -strict $value]} {
                lappend problems "$file: target $name $bound = '$value' is not a number"
                continue
            }
            if {!$has_limit} {
                continue
            }
            set limit [dict get $row $bound]
            if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
                lappend problems "$file: target $name $bound = $value is looser than the limit $limit"
            }
        }
    }
    dict for {name row} $rows {
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        if {!$stretch && ![dict exists [item $spec targets] $name]} {
            lappend problems "$file: binding row $name has no target"
        }
    }
    return $problems
}

# A predicted figure against its target: the least margin over the values and the target's bounds,
# where it is least, and the margin relative to that bound. Only a target judged here counts as used.
proc ::secda::spec::judge {spec name values} {
    variable judged
    set file [dict get $spec _file]
    if {![dict exists $spec targets $name]} {
        error "$file: no target $name"
    }
    set target [dict get $spec targets $name]
    if {![llength $values]} {
        error "$file: target $name judged on no value"
    }
    set unit ""
    if {[dict exists $spec _units $name]} {
        set unit [dict get $spec _units $name]
    }
    set verdict {}
    foreach bound {min max} {
        if {![dict exists $target $bound]} {
            continue
        }
        set limit [dict get $target $bound]
        if {![string is double -strict $limit]} {
            error "$file: target $name $bound = '$limit' is not a number"
        }
        dict lappend judged $file [list $name $bound]
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "$file: target $name judged on '$value', which is not a number"
            }
        }
        set here [::secda::search::bound $name $values $bound $limit $unit]
        if {$verdict eq "" || [dict get $here relative] < [dict get $verdict relative]} {
            set verdict $here
        }
    }
    if {$verdict eq ""} {
        error "$file: target $name has neither min nor max"
    }
    return $verdict
}

# Keys that the procedure never read, and targets or bounds that it never judged. A key counts as
# read when it or a key below it was read; a target's margin is a note and needs no use.
proc ::secda::spec::unused {spec} {
    variable reads
    variable judged
    variable target_keys
    set file [dict get $spec _file]
    set read [expr {[dict exists $reads $file] ? [dict get $reads $file] : {}}]
    set used [expr {[dict exists $judged $file] ? [dict get $judged $file] : {}}]
    set problems {}
    dict for {key value} $spec {
        if {[string index $key 0] eq "_" || $key eq "targets"} {
            continue
        }
        lappend problems {*}[unread $file $read [list $key] $value]
    }
    if {![dict exists $spec targets]} {
        return $problems
    }
    dict for {name target} [dict get $spec targets] {
        if {[catch {dict keys $target} keys]} {
            lappend problems "$file: target $name is not a dict of bounds"
            continue
        }
        foreach key $keys {
            if {$key ni $target_keys} {
                lappend problems "$file: unknown key targets/$name/$key (a target has min, max and margin)"
            }
        }
        foreach bound {min max} {
            if {[dict exists $target $bound] && [list $name $bound] ni $used} {
                lappend problems "$file: target $name $bound = [dict get $target $bound] is not used by the procedure; remove it or size for it"
            }
        }
    }
    return $problems
}

proc ::secda::spec::unread {file read path value} {
    if {$path in $read} {
        return {}
    }
    set below 0
    foreach other $read {
        if {[llength $other] > [llength $path] && [lrange $other 0 [llength $path]-1] eq $path} {
            set below 1
            break
        }
    }
    if {!$below || [catch {dict keys $value} keys] || [llength $value] % 2} {
        return [list "$file: unknown key [join $path /] (the procedure never reads it)"]
    }
    set problems {}
    foreach key $keys {
        lappend problems {*}[unread $file $read [concat $path [list $key]] [dict get $value $key]]
    }
    return $problems
}
