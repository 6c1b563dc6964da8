# Candidate search over a block's targets

package require csv

namespace eval ::secda::search {}

# A candidate is a dict of
#   parameters  name value pairs that tell it apart (L_pair 4 L_load 8)
#   units       name -> unit of a parameter, where it has one
#   rows        name -> verdict, as spec::judge returns it, for targets and for the procedure's own bounds
#   cost        the figure to make least among the candidates that meet every row
#   data        anything the procedure keeps
# or, for a candidate that could not be evaluated, parameters and failure (the reason).
proc ::secda::search::bound {name values bound limit unit} {
    set scale [expr {$limit == 0 ? 1.0 : abs(double($limit))}]
    set verdict {}
    foreach value $values {
        set margin [expr {$bound eq "min" ? $value - $limit : $limit - $value}]
        if {$verdict eq "" || $margin < [dict get $verdict margin]} {
            set verdict [dict create margin $margin relative [expr {$margin / $scale}] \
                value $value bound $bound limit $limit unit $unit]
        }
    }
    if {$verdict eq ""} {
        error "bound $name: no value"
    }
    return $verdict
}

# A candidate evaluated by a script. A lookup outside the tables rejects that candidate with its
# reason; any other error stops the search.
proc ::secda::search::try_candidate {parameters units script} {
    if {[catch {uplevel 1 $script} candidate options]} {
        if {![string match "lookup outside the table*" $candidate]} {
            return -options $options $candidate
        }
        return [dict create parameters $parameters units $units failure $candidate]
    }
    return $candidate
}

# least relative margin over the rows of one candidate
proc ::secda::search::least {candidate} {
    if {[dict exists $candidate failure]} {
        return -Inf
    }
    set least Inf
    dict for {name verdict} [dict get $candidate rows] {
        set least [expr {min($least, [dict get $verdict relative])}]
    }
    return $least
}

proc ::secda::search::misses {candidate} {
    set count 0
    dict for {name verdict} [dict get $candidate rows] {
        incr count [expr {[dict get $verdict margin] < 0}]
    }
    return $count
}

proc ::secda::search::label {candidate} {
    set words {}
    foreach {name value} [dict get $candidate parameters] {
        set unit ""
        if {[dict exists $candidate units $name]} {
            set unit " [dict get $candidate units $name]"
        }
        lappend words "$name $value$unit"
    }
    return [join $words ", "]
}

# Whether candidate a is a better near miss than b: fewer rows missed, then the larger least
# relative margin. Rows named in yield count only between candidates that tie on the others.
proc ::secda::search::better {a b {yield {}}} {
    if {[llength $yield]} {
        set kept_a [dict filter [dict get $a rows] script {name verdict} {expr {$name ni $yield}}]
        set kept_b [dict filter [dict get $b rows] script {name verdict} {expr {$name ni $yield}}]
        set first_a [dict replace $a rows $kept_a]
        set first_b [dict replace $b rows $kept_b]
        if {[misses $first_a] != [misses $first_b] || [least $first_a] != [least $first_b]} {
            return [better $first_a $first_b]
        }
    }
    set misses_a [misses $a]
    set misses_b [misses $b]
    if {$misses_a != $misses_b} {
        return [expr {$misses_a < $misses_b}]
    }
    return [expr {[least $a] > [least $b]}]
}

# The cheapest candidate that meets every row. When none does, the error names the best near
# miss and its figure for each row it misses. Every candidate goes to the table, a CSV file.
proc ::secda::search::choose {candidates table} {
    set chosen [best $candidates $table]
    if {[least $chosen] >= 0} {
        return $chosen
    }
    error "no candidate meets the targets; the best, [label $chosen], misses [join [misses_of $chosen] {; }]\
        ([llength $candidates] candidates in $table)"
}

# The cheapest candidate that meets every row, or else the best near miss, without an error: for a
# block whose procedure must still deliver a design when a row is out of reach. The caller records
# the misses, which misses_of lists; choose turns them into an error. The rows named in yield are
# those that the block gives up first, so they weigh in a near miss only as better says.
proc ::secda::search::best {candidates table {yield {}}} {
    if {![llength $candidates]} {
        error "no candidate to choose from"
    }
    write $table $candidates
    set chosen {}
    set near {}
    foreach candidate $candidates {
        if {[dict exists $candidate failure]} {
            continue
        }
        if {[least $candidate] >= 0 && ($chosen eq "" || [dict get $candidate cost] < [dict get $chosen cost])} {
            set chosen $candidate
        }
        if {$near eq "" || [better $candidate $near $yield]} {
            set near $candidate
        }
    }
    if {$chosen ne ""} {
        return $chosen
    }
    if {$near eq ""} {
        set failure [dict get [lindex $candidates 0] failure]
        error "no candidate could be evaluated; [label [lindex $candidates 0]]: $failure"
    }
    return $near
}

# rows of a candidate that miss, as "name value unit against bound limit unit"
proc ::secda::search::misses_of {candidate} {
    set result {}
    dict for {name verdict} [dict get $candidate rows] {
        if {[dict get $verdict margin] < 0} {
            dict with verdict {
                lappend result [string trim [format "%s %.4g %s against %s %.4g %s" $name $value $unit $bound $limit $unit]]
            }
        }
    }
    return $result
}

# one CSV row a candidate: its parameters, each row's figure and margin, the cost, the verdict and a note
proc ::secda::search::write {table candidates} {
    set first {}
    foreach candidate $candidates {
        if {![dict exists $candidate failure]} {
            set first $candidate
            break
        }
    }
    set names [expr {$first eq "" ? {} : [dict keys [dict get $first rows]]}]
    set header [dict keys [dict get [lindex $candidates 0] parameters]]
    foreach name $names {
        lappend header $name [string cat $name _margin]
    }
    lappend header cost meets note
    set lines [list [::csv::join $header]]
    foreach candidate $candidates {
        set row [dict values [dict get $candidate parameters]]
        if {[dict exists $candidate failure]} {
            lappend row {*}[lrepeat [expr {2 * [llength $names] + 1}] ""] no [dict get $candidate failure]
            lappend lines [::csv::join $row]
            continue
        }
        foreach name $names {
            if {![dict exists $candidate rows $name]} {
                error "candidate [label $candidate] has no row $name"
            }
            set verdict [dict get $candidate rows $name]
            lappend row [format %.6g [dict get $verdict value]] [format %.6g [dict get $verdict margin]]
        }
        lappend row [format %.6g [dict get $candidate cost]] [expr {[least $candidate] >= 0 ? "yes" : "no"}] ""
        lappend lines [::csv::join $row]
    }
    ::secda::write_file $table [join $lines \n]\n
}
