# Drain current noise sweeps for the SECDA noise tables

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval ::char::noise {
    variable columns {l vgs id gm density_10k density_10meg integrated}
    variable units {m V A S A2/Hz A2/Hz A2}
    variable vds 1
    variable vsb 0
    variable low 10000
    variable high 10000000
    variable per_decade 20
    variable script [file normalize [info script]]
}

proc ::char::noise::default_axes {} {
    set vgs {}
    for {set i 6} {$i <= 50} {incr i} {
        lappend vgs [format %.6g [expr {$i * 0.05}]]
    }
    return [dict create l [dict get [::char::default_axes] l] vgs $vgs]
}

proc ::char::noise::frequency_count {} {
    variable low
    variable high
    variable per_decade
    return [expr {round(log10(double($high) / $low) * $per_decade) + 1}]
}

# The drain source is the only branch at the drain node, so a CCVS on it turns the
# whole drain current noise into v(out) at 1 V/A. The PMOS sources are written as
# magnitudes (VSG, VSD, VBS) as in the device tables.
proc ::char::noise::deck_text {device polarity corner temp l vgs_axis} {
    variable vds
    variable vsb
    variable low
    variable high
    variable per_decade
    set terminal [::char::terminals $polarity]
    set gate [dict get $terminal gate]
    set drain [dict get $terminal drain]
    lassign [dict get $terminal measured] drain_voltage
    if {$polarity eq "n"} {
        set gate_voltage v(g)-v(s)
    } else {
        set gate_voltage v(s)-v(g)
    }
    set vector @n.xm1.n$device

    set lines {}
    lappend lines "secda noise characterisation $device mos_$corner $temp C l=${l}u"
    lappend lines ".lib cornerMOShv.lib mos_$corner"
    lappend lines ".temp $temp"
    lappend lines [dict get $terminal supply]
    lappend lines "$gate [dict get $terminal gate_nodes] [lindex $vgs_axis 0] ac 1"
    lappend lines "$drain [dict get $terminal drain_nodes] $vds"
    lappend lines "[dict get $terminal bulk] [dict get $terminal bulk_nodes] $vsb"
    lappend lines "Hsense out 0 $drain 1"
    lappend lines "XM1 d g s b $device w=5u l=${l}u ng=1"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set sqrnoise"
    lappend lines "foreach vgs [join $vgs_axis]"
    lappend lines "  alter $gate dc = \$vgs"
    lappend lines "  op"
    lappend lines "  let gate = $gate_voltage"
    lappend lines "  let drain = $drain_voltage"
    lappend lines "  let current = abs($vector\[ids\])"
    lappend lines "  let transconductance = $vector\[gm\]"
    lappend lines "  echo secda-op \$&gate \$&drain \$&current \$&transconductance"
    lappend lines "  destroy all"
    lappend lines "  noise v(out) $gate dec $per_decade $low $high"
    lappend lines "  setplot noise1"
    lappend lines "  let count = length(frequency)"
    lappend lines "  let first = frequency\[0\]"
    lappend lines "  let last = frequency\[count - 1\]"
    lappend lines "  let density_low = onoise_spectrum\[0\]"
    lappend lines "  let density_high = onoise_spectrum\[count - 1\]"
    lappend lines "  echo secda-spectrum \$&first \$&last \$&count \$&density_low \$&density_high"
    lappend lines "  setplot noise2"
    lappend lines "  echo secda-total \$&onoise_total"
    lappend lines "  destroy all"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Rows of one deck from its log: id, gm, the two densities and the integral for every
# vgs of the axis, or an error naming the first log line that does not fit
proc ::char::noise::parse_log {text vgs_axis} {
    variable vds
    variable low
    variable high
    set expected [list op spectrum total]
    set fields [dict create op 4 spectrum 5 total 1]
    set count [frequency_count]
    set rows {}
    set point 0
    set step 0
    set number 0
    set row {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![regexp {^secda-(\S+)(.*)$} $line -> kind rest]} {
            continue
        }
        set place "log line $number"
        if {$point >= [llength $vgs_axis]} {
            error "$place: output continues past the vgs axis"
        }
        set vgs [lindex $vgs_axis $point]
        set want [lindex $expected $step]
        if {$kind ne $want} {
            error "$place: secda-$kind where secda-$want of vgs $vgs belongs"
        }
        set values [regexp -all -inline {\S+} $rest]
        if {[llength $values] != [dict get $fields $kind]} {
            error "$place: [llength $values] values in secda-$kind where [dict get $fields $kind] belong"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$place: cannot read '$value' as a number"
            }
        }
        switch -- $kind {
            op {
                lassign $values gate drain current transconductance
                if {abs($gate - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6} {
                    error "$place: bias vgs $gate, vds $drain where the grid needs vgs $vgs, vds $vds"
                }
                if {$current <= 0 || $transconductance <= 0} {
                    error "$place: id $current A, gm $transconductance S at vgs $vgs, where both must be positive"
                }
                set row [list $current $transconductance]
            }
            spectrum {
                lassign $values first last points density_low density_high
                if {abs($first - $low) > 1e-6 * $low || abs($last - $high) > 1e-6 * $high || $points != $count} {
                    error "$place: spectrum of $points points from $first to $last Hz where $count points from $low to $high Hz belong"
                }
                if {$density_low <= 0 || $density_high <= 0} {
                    error "$place: noise density not positive at vgs $vgs"
                }
                lappend row $density_low $density_high
            }
            total {
                set integrated [lindex $values 0]
                if {$integrated <= 0} {
                    error "$place: integrated noise $integrated not positive at vgs $vgs"
                }
                lappend row $integrated
                lappend rows $row
                incr point
            }
        }
        set step [expr {($step + 1) % 3}]
    }
    if {$point < [llength $vgs_axis] || $step != 0} {
        error "log ends after $point of [llength $vgs_axis] vgs points"
    }
    return $rows
}

proc ::char::noise::table_rows {rows l vgs_axis} {
    set text ""
    set length [format %.6e [expr {$l * 1e-6}]]
    foreach vgs $vgs_axis row $rows {
        append text "$length [format %.6e $vgs] " [format "%.6e %.6e %.6e %.6e %.6e" {*}$row] \n
    }
    return $text
}

proc ::char::noise::table_header {table axes} {
    variable columns
    variable units
    variable vds
    variable vsb
    variable low
    variable high
    variable per_decade
    set lines {}
    lappend lines "# secda noise table"
    lappend lines "# generated by char/noise.tcl; do not edit"
    lappend lines "# device [dict get $table device]"
    lappend lines "# corner [dict get $table corner]"
    lappend lines "# temp [dict get $table temp]"
    lappend lines "# library cornerMOShv.lib mos_[dict get $table corner]"
    lappend lines "# width $::char::width"
    foreach l [dict get $axes l] {
        lappend lines "# deck [dict get $table decks $l]"
    }
    lappend lines "# polarity [dict get $table polarity]"
    lappend lines "# vds $vds"
    lappend lines "# vsb $vsb"
    lappend lines "# band $low $high"
    lappend lines "# per_decade $per_decade"
    set lengths {}
    foreach l [dict get $axes l] {
        lappend lengths [format %.6g [expr {$l * 1e-6}]]
    }
    lappend lines "# axis l [join $lengths]"
    lappend lines "# axis vgs [join [dict get $axes vgs]]"
    lappend lines "# columns [join $columns]"
    lappend lines "# units [join $units]"
    return "[join $lines \n]\n"
}

# Job pool, at most --jobs ngspice runs at once. The logs are small, so they are
# parsed in the event loop as each run ends.

proc ::char::noise::launch {job} {
    variable state
    set here [pwd]
    cd [dict get $job folder]
    try {
        set channel [open |[list ngspice -b [file tail [dict get $job deck]] 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation lf
    set state(log,$channel) ""
    set state(job,$channel) $job
    set state(timer,$channel) [after [expr {$state(timeout) * 1000}] [list ::char::noise::expire $channel]]
    fileevent $channel readable [list ::char::noise::collect $channel]
    incr state(running)
}

# closed at once, because a grandchild of the killed ngspice could hold the pipe open
proc ::char::noise::expire {channel} {
    variable state
    catch {exec kill {*}[pid $channel]}
    fileevent $channel readable {}
    catch {append state(log,$channel) [read $channel]}
    catch {close $channel}
    complete $channel "ngspice ran past the time limit of $state(timeout) s"
}

proc ::char::noise::collect {channel} {
    variable state
    append state(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    after cancel $state(timer,$channel)
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set status "ngspice killed by [lindex $code 2]"}
            default {set status "ngspice: [string trim $message]"}
        }
    }
    complete $channel $status
}

proc ::char::noise::complete {channel status} {
    variable state
    set job $state(job,$channel)
    set log $state(log,$channel)
    unset state(job,$channel) state(log,$channel) state(timer,$channel)
    incr state(running) -1
    finish $job $log $status
    schedule
}

proc ::char::noise::fail {job problems} {
    variable state
    foreach problem $problems {
        lappend state(failures) "[dict get $job deck]: $problem"
    }
    dict set state(tables) [dict get $job table] failed 1
}

proc ::char::noise::finish {job log status} {
    variable state
    ::char::write_file [dict get $job log] $log
    set problems [::char::log_problems $log]
    if {$status ne ""} {
        set problems [linsert $problems 0 $status]
    }
    if {![llength $problems]} {
        try {
            set rows [parse_log $log [dict get $state(axes) vgs]]
        } on error message {
            lappend problems "[file tail [dict get $job log]] $message"
        }
    }
    if {[llength $problems]} {
        fail $job $problems
        return
    }
    set key [dict get $job table]
    dict set state(tables) $key rows [dict get $job l] \
        [table_rows $rows [dict get $job l] [dict get $state(axes) vgs]]
    set pending [expr {[dict get $state(tables) $key pending] - 1}]
    dict set state(tables) $key pending $pending
    if {$pending == 0 && ![dict get $state(tables) $key failed]} {
        assemble $key
    }
}

# Written under a temporary name and renamed, so a failed build leaves no table
proc ::char::noise::assemble {key} {
    variable state
    set table [dict get $state(tables) $key]
    set path [dict get $table path]
    set text [table_header $table $state(axes)]
    foreach l [dict get $state(axes) l] {
        append text [dict get $table rows $l]
    }
    try {
        ::char::write_file $path.tmp $text
        file rename -force $path.tmp $path
    } on error message {
        file delete -force $path.tmp
        lappend state(failures) "$path: $message"
        dict set state(tables) $key failed 1
        return
    }
    set count [expr {[llength [dict get $state(axes) l]] * [llength [dict get $state(axes) vgs]]}]
    puts "char: wrote $path ($count rows)"
}

proc ::char::noise::schedule {} {
    variable state
    while {$state(running) < $state(jobs) && [llength $state(queue)]} {
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        if {[dict get $state(tables) [dict get $job table] failed]} {
            continue
        }
        try {
            launch $job
        } on error message {
            fail $job [list "cannot start ngspice: $message"]
        }
    }
    if {$state(running) == 0 && ![llength $state(queue)]} {
        set state(done) 1
    }
}

# A script error inside the event loop would otherwise leave vwait waiting
# for ever, so it ends the run as a failure and stops the running jobs.
proc ::char::noise::crash {message options} {
    variable state
    lappend state(failures) "internal error: $message"
    foreach key [array names state job,*] {
        catch {exec kill {*}[pid [string range $key 4 end]]}
    }
    dict for {name table} $state(tables) {
        dict set state(tables) $name failed 1
    }
    set state(queue) {}
    set state(done) 1
}

# Command line

proc ::char::noise::usage {} {
    return "usage: tclsh char/noise.tcl --device LIST --corner LIST --temp LIST\
        \[--out DIR\] \[--decks DIR\] \[--jobs N\] \[--timeout SECONDS\] \[--l LIST\] \[--vgs LIST\]"
}

# Option values may come as one Tcl list or as several shell words, as in char/sweep.tcl
proc ::char::noise::options {arguments} {
    set settings [dict create out build/tables decks build/noise timeout 600]
    set axes [default_axes]
    set words [dict create]
    set option ""
    foreach argument $arguments {
        if {[string match --* $argument]} {
            set option $argument
            if {[dict exists $words $option]} {
                error "option $option is given twice"
            }
            dict set words $option {}
        } elseif {$option eq ""} {
            error "'$argument' is not an option"
        } else {
            dict lappend words $option $argument
        }
    }
    dict for {option list} $words {
        if {![llength $list]} {
            error "option $option has no value"
        }
        if {[catch {concat {*}[join $list]} value]} {
            error "option $option: '[join $list]' is not a list"
        }
        switch -- $option {
            --device - --corner - --temp {
                dict set settings [string range $option 2 end] $value
            }
            --out - --decks - --jobs - --timeout {
                if {[llength $value] != 1} {
                    error "option $option takes one value"
                }
                dict set settings [string range $option 2 end] [lindex $value 0]
            }
            --l - --vgs {
                dict set axes [string range $option 2 end] $value
            }
            default {
                error "unknown option $option"
            }
        }
    }
    foreach key {device corner temp} {
        if {![dict exists $settings $key] || ![llength [dict get $settings $key]]} {
            error "--$key is required"
        }
    }
    if {![dict exists $settings jobs]} {
        dict set settings jobs [::char::processors]
    }
    foreach key {jobs timeout} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "--$key needs a positive whole number, not '$value'"
        }
    }
    foreach axis {l vgs} {
        dict set axes $axis [::char::check_axis $axis [dict get $axes $axis]]
    }
    if {[llength [dict get $axes vgs]] < 2} {
        error "axis vgs needs two values at least"
    }
    set temps {}
    foreach temp [dict get $settings temp] {
        if {![string is double -strict $temp] || [format %.6g $temp] != $temp} {
            error "--temp: '$temp' is not a temperature in degrees C"
        }
        lappend temps [format %.6g $temp]
    }
    dict set settings temp $temps
    foreach corner [dict get $settings corner] {
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            error "--corner: '$corner' is not a library section suffix"
        }
    }
    dict set settings axes $axes
    return $settings
}

proc ::char::noise::main {arguments} {
    variable state
    array unset state

    try {
        set settings [options $arguments]
    } on error message {
        puts stderr "char: $message"
        puts stderr [usage]
        return 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "char: PDK_ROOT is not set"
        return 1
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        puts stderr "char: no kit .spiceinit at $spiceinit"
        return 1
    }
    set ::env(PDK) ihp-sg13g2

    set axes [dict get $settings axes]
    set out [dict get $settings out]
    set decks [dict get $settings decks]
    set state(axes) $axes
    set state(jobs) [dict get $settings jobs]
    set state(timeout) [dict get $settings timeout]
    set state(queue) {}
    set state(running) 0
    set state(failures) {}
    set state(tables) [dict create]
    set state(done) 0

    # decks and job list
    file mkdir $out
    foreach device [dict get $settings device] {
        if {![dict exists $::char::devices $device]} {
            puts stderr "char: unknown device $device (known: [dict keys $::char::devices])"
            return 2
        }
        set polarity [dict get $::char::devices $device]
        foreach corner [dict get $settings corner] {
            foreach temp [dict get $settings temp] {
                set name ${device}_${corner}_${temp}
                if {[dict exists $state(tables) $name]} {
                    continue
                }
                set path [file join $out $name.noise]
                file delete -force $path $path.tmp
                set folder [file join $decks $name]
                file mkdir $folder
                file copy -force $spiceinit [file join $folder .spiceinit]
                set table [dict create name $name path $path device $device corner $corner \
                    temp $temp polarity $polarity failed 0 \
                    pending [llength [dict get $axes l]] decks {} rows {}]
                foreach l [dict get $axes l] {
                    set deck [file join $folder l_$l.sp]
                    ::char::write_file $deck [deck_text $device $polarity $corner $temp $l [dict get $axes vgs]]
                    dict set table decks $l $deck
                    lappend state(queue) [dict create table $name deck $deck l $l \
                        folder [file normalize $folder] log [file join $folder l_$l.log]]
                }
                dict set state(tables) $name $table
            }
        }
    }

    interp bgerror {} [list ::char::noise::crash]
    schedule
    if {!$state(done)} {
        vwait ::char::noise::state(done)
    }

    if {[llength $state(failures)]} {
        foreach failure $state(failures) {
            puts stderr "char: $failure"
        }
        set failed {}
        dict for {name table} $state(tables) {
            if {[dict get $table failed]} {
                lappend failed $name
            }
        }
        puts stderr "char: no noise table written for [join $failed {, }]"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::char::noise::script} {
    exit [::char::noise::main $::argv]
}
