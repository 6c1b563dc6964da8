# ngspice runs

namespace eval ::secda::ngspice {
    variable begin SECDA-BEGIN
    variable end SECDA-END
    variable faults {
        {error} {fatal} {could not} {not found} {failed} {is not available}
        {singular matrix} {timestep too small} {unknown} {no such} {aborted}
        {cannot} {undefined}
    }
}

proc ::secda::ngspice::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "ngspice: PDK_ROOT does not hold ihp-sg13g2"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# Run one deck in its own folder and return the name = value pairs it printed between
# the markers. The deck must echo SECDA-BEGIN and SECDA-END around its results.
proc ::secda::ngspice::run {folder name deck} {
    file mkdir $folder
    set spiceinit [file join [kit_root] libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {[llength $saved]} {
        set ::env(PDK) [lindex $saved 1]
    } else {
        unset ::env(PDK)
    }

    set channel [open [file join $folder $name.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        set first [lsearch -inline -regexp [split $log \n] {(?i)error|undefined|not found|could not}]
        error "ngspice $path: exit with error ([string trim $first]); log [file join $folder $name.log]"
    }
    return [parse $log $path]
}

# name = value pairs between the markers; any ngspice fault or other line is an error
proc ::secda::ngspice::parse {log source} {
    variable begin
    variable end
    variable faults
    set results [dict create]
    set inside 0
    set seen_begin 0
    set seen_end 0
    set number 0
    foreach line [split $log \n] {
        incr number
        set text [string trim $line]
        set lower [string tolower $text]
        foreach fault $faults {
            if {[string first $fault $lower] >= 0} {
                error "ngspice $source line $number: $text"
            }
        }
        if {$text eq $begin} {
            set inside 1
            set seen_begin 1
            continue
        }
        if {$text eq $end} {
            set inside 0
            set seen_end 1
            continue
        }
        if {!$inside || $text eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $text -> key value] || ![string is double -strict $value]} {
            error "ngspice $source line $number: unparsed result line '$text'"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice $source line $number: $key is $value"
        }
        dict set results $key $value
    }
    if {!$seen_begin || !$seen_end} {
        error "ngspice $source: results incomplete (no $begin/$end pair); the run stopped early"
    }
    return $results
}

proc ::secda::ngspice::require {results names source} {
    foreach name $names {
        if {![dict exists $results $name]} {
            error "ngspice $source: measurement $name missing"
        }
    }
}
