# Block specification and locked limits

package require json

namespace eval ::secda::spec {
    namespace export item number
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
    return $spec
}

# value at a key path, or an error naming the file and the item
proc ::secda::spec::item {spec args} {
    if {![dict exists $spec {*}$args]} {
        error "[dict get $spec _file]: missing item [join $args /]"
    }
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
