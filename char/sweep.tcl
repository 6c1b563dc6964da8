# Device characterisation sweeps for the SECDA lookup tables

package require Tcl 8.6

namespace eval ::char {
    variable devices {sg13_hv_nmos n sg13_hv_pmos p}
    variable quantities {ids gm gds gmb cgg cgs cgd vth vdss cgsol cgdol}
    variable columns {l vsb vds vgs id gm gds gmb cgg cgs cgd vth vdsat cgsol cgdol}
    variable units {m V V V A S S S F F F V V F F}
    variable width 5e-06
    variable script [file normalize [info script]]
    variable faults {
        error fatal warning {could not} {not found} failed {is not available}
        {singular matrix} {timestep too small} {iteration limit} unknown
        unrecognized {no such} abort cannot undefined
    }
}

proc ::char::default_axes {} {
    set vds {0.05 0.1 0.15 0.2 0.25 0.3}
    for {set i 4} {$i <= 33} {incr i} {
        lappend vds [format %.6g [expr {$i / 10.0}]]
    }
    set vgs {}
    for {set i 0} {$i <= 66} {incr i} {
        lappend vgs [format %.6g [expr {$i * 0.05}]]
    }
    return [dict create \
        l {0.45 0.6 0.8 1 1.5 2 3 4 6 8 10} \
        vsb {0 0.3 0.6 0.9 1.2} \
        vds $vds \
        vgs $vgs]
}

# Every value is rewritten with %.6g and must survive that unchanged, so the
# axis lines and the deck carry exactly the same numbers.
proc ::char::check_axis {name values} {
    if {[llength $values] == 0} {
        error "axis $name is empty"
    }
    set clean {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "axis $name: '$value' is not a number"
        }
        set text [format %.6g $value]
        if {$text != $value} {
            error "axis $name: $value does not print exactly with 6 digits"
        }
        if {[llength $clean] && $value <= [lindex $clean end]} {
            error "axis $name is not strictly ascending at $value"
        }
        lappend clean $text
    }
    if {$name eq "l"} {
        foreach value $clean {
            if {$value <= 0} {
                error "axis l: $value is not a positive length"
            }
        }
    }
    if {$name eq "vgs" && [llength $clean] > 1} {
        set first [lindex $clean 0]
        set step [expr {([lindex $clean end] - $first) / ([llength $clean] - 1.0)}]
        set index 0
        foreach value $clean {
            if {abs($value - ($first + $index * $step)) > 1e-9} {
                error "axis vgs must be evenly spaced for the dc sweep ($value breaks the step)"
            }
            incr index
        }
    }
    return $clean
}

# vgs sweep as start, stop and step of the ngspice dc command
proc ::char::sweep_range {vgs} {
    set first [lindex $vgs 0]
    set last [lindex $vgs end]
    if {[llength $vgs] == 1} {
        return [list $first $last 1]
    }
    set step [format %.6g [expr {($last - $first) / ([llength $vgs] - 1.0)}]]
    return [list $first $last $step]
}

proc ::char::vectors {device} {
    variable quantities
    set vectors {}
    foreach quantity $quantities {
        lappend vectors "@n.xm1.n${device}\[$quantity\]"
    }
    return $vectors
}

# Terminal sources for each polarity. The PMOS source sits at 3.3 V and every
# source is written as a positive magnitude (VSG, VSD, VBS).
proc ::char::terminals {polarity} {
    if {$polarity eq "n"} {
        return {
            supply {Vs s 0 0}
            gate Vgs gate_nodes {g s}
            drain Vds drain_nodes {d s}
            bulk Vsb bulk_nodes {s b}
            measured {v(d)-v(s) v(s)-v(b)}
        }
    }
    return {
        supply {Vs s 0 3.3}
        gate Vsg gate_nodes {s g}
        drain Vsd drain_nodes {s d}
        bulk Vbs bulk_nodes {b s}
        measured {v(s)-v(d) v(b)-v(s)}
    }
}

proc ::char::output_header {device polarity} {
    return [concat v-sweep [dict get [terminals $polarity] measured] [vectors $device]]
}

proc ::char::deck_text {device polarity corner temp l axes output} {
    set terminal [terminals $polarity]
    set gate [dict get $terminal gate]
    set drain [dict get $terminal drain]
    set bulk [dict get $terminal bulk]
    set vectors [vectors $device]
    lassign [sweep_range [dict get $axes vgs]] start stop step

    set lines {}
    lappend lines "secda characterisation $device mos_$corner $temp C l=${l}u"
    lappend lines ".lib cornerMOShv.lib mos_$corner"
    lappend lines ".temp $temp"
    lappend lines [dict get $terminal supply]
    lappend lines "$gate [dict get $terminal gate_nodes] $start"
    lappend lines "$drain [dict get $terminal drain_nodes] [lindex [dict get $axes vds] 0]"
    lappend lines "$bulk [dict get $terminal bulk_nodes] [lindex [dict get $axes vsb] 0]"
    lappend lines "XM1 d g s b $device w=5u l=${l}u ng=1"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set appendwrite"
    lappend lines "save v(d) v(g) v(s) v(b) [join $vectors]"
    lappend lines "foreach vsb [join [dict get $axes vsb]]"
    lappend lines "  alter $bulk dc = \$vsb"
    lappend lines "  foreach vds [join [dict get $axes vds]]"
    lappend lines "    alter $drain dc = \$vds"
    lappend lines "    dc $gate $start $stop $step"
    lappend lines "    wrdata $output [join [dict get $terminal measured]] [join $vectors]"
    lappend lines "    destroy all"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Lines of an ngspice log that report a fault
proc ::char::log_problems {text} {
    variable faults
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set lower [string tolower $line]
        foreach fault $faults {
            if {[string first $fault $lower] >= 0} {
                lappend problems "log line $number: [string trim $line]"
                break
            }
        }
    }
    return $problems
}

# Read the wrdata output of one deck. Returns the eleven device quantities for
# every point in vsb, vds, vgs order, or raises an error naming the first
# line that does not fit the grid.
proc ::char::parse_output {text header axes} {
    set lines [split [string trimright $text \n] \n]
    set count [llength $lines]
    set width [llength $header]
    set vsb_axis [dict get $axes vsb]
    set vds_axis [dict get $axes vds]
    set vgs_axis [dict get $axes vgs]
    set sweeps [expr {[llength $vsb_axis] * [llength $vds_axis]}]
    set points [llength $vgs_axis]
    set number 0
    set sweep 0
    set rows {}

    foreach vsb $vsb_axis {
        foreach vds $vds_axis {
            if {$number >= $count} {
                error "output ends after $sweep of $sweeps sweeps"
            }
            set line [lindex $lines $number]
            incr number
            if {[regexp -all -inline {\S+} $line] ne $header} {
                error "line $number: expected the vector names of sweep [expr {$sweep + 1}] (vsb $vsb, vds $vds), found '[string range $line 0 120]'"
            }
            set point 0
            foreach vgs $vgs_axis {
                if {$number >= $count} {
                    error "output ends inside the sweep at vsb $vsb, vds $vds after $point of $points points"
                }
                set line [lindex $lines $number]
                incr number
                # NaN and Inf pass string is double, and both hold an n
                if {[string match -nocase *n* $line] || [catch {llength $line} size] || $size != $width} {
                    data_line_fault $line $number $width $vsb $vds $point $points
                }
                foreach field $line {
                    if {![string is double -strict $field]} {
                        data_line_fault $line $number $width $vsb $vds $point $points
                    }
                }
                lassign $line gate drain bulk
                if {abs($gate - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6 || abs($bulk - $vsb) > 1e-6} {
                    error "line $number: bias $gate, $drain, $bulk where the grid needs vgs $vgs, vds $vds, vsb $vsb"
                }
                lappend rows [lrange $line 3 end]
                incr point
            }
            incr sweep
        }
    }
    if {$number < $count} {
        error "line [expr {$number + 1}]: output continues past the grid"
    }
    return $rows
}

# Reason a data line cannot be read
proc ::char::data_line_fault {line number width vsb vds point points} {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] eq "v-sweep"} {
        error "line $number: sweep at vsb $vsb, vds $vds has $point points where the grid needs $points"
    }
    foreach field $fields {
        if {[regexp -nocase {^[-+]?(nan|inf)} $field]} {
            error "line $number: $field in the output"
        }
    }
    if {[llength $fields] != $width} {
        error "line $number: [llength $fields] fields where $width vectors are named"
    }
    foreach field $fields {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
            error "line $number: cannot read '$field' as a number"
        }
    }
    error "line $number: cannot read '[string range $line 0 120]'"
}

# Table rows of one L, with the PMOS current and voltages as magnitudes
proc ::char::table_rows {rows polarity l axes} {
    set data [string repeat "%.6e " 10]%.6e\n
    set vgs_texts {}
    foreach vgs [dict get $axes vgs] {
        lappend vgs_texts [format %.6e $vgs]
    }
    set length [format %.6e [expr {$l * 1e-6}]]
    set text ""
    set index 0
    foreach vsb [dict get $axes vsb] {
        foreach vds [dict get $axes vds] {
            set prefix "$length [format %.6e $vsb] [format %.6e $vds]"
            foreach vgs $vgs_texts {
                set values [lindex $rows $index]
                if {$polarity eq "p"} {
                    lassign $values id gm gds gmb cgg cgs cgd vth vdsat cgsol cgdol
                    set values [list [expr {abs($id)}] $gm $gds $gmb $cgg $cgs $cgd \
                        [expr {abs($vth)}] [expr {abs($vdsat)}] $cgsol $cgdol]
                }
                append text "$prefix $vgs " [format $data {*}$values]
                incr index
            }
        }
    }
    return $text
}

proc ::char::table_header {table axes} {
    variable columns
    variable units
    set lines [list "# secda device table" {*}[device_lines $table $axes]]
    lappend lines [length_line $axes]
    foreach axis {vsb vds vgs} {
        lappend lines "# axis $axis [join [dict get $axes $axis]]"
    }
    lappend lines "# columns [join $columns]"
    lappend lines "# units [join $units]"
    return "[join $lines \n]\n"
}

# Header lines of the device, corner, library and decks of a table, for both writers
proc ::char::device_lines {table axes} {
    variable width
    set lines {}
    lappend lines "# device [dict get $table device]"
    lappend lines "# corner [dict get $table corner]"
    lappend lines "# temp [dict get $table temp]"
    lappend lines "# library cornerMOShv.lib mos_[dict get $table corner]"
    lappend lines "# width $width"
    foreach l [dict get $axes l] {
        lappend lines "# deck [dict get $table decks $l]"
    }
    lappend lines "# polarity [dict get $table polarity]"
    return $lines
}

# L axis line, in metres
proc ::char::length_line {axes} {
    set lengths {}
    foreach l [dict get $axes l] {
        lappend lengths [format %.6g [expr {$l * 1e-6}]]
    }
    return "# axis l [join $lengths]"
}

proc ::char::write_file {path text} {
    set channel [open $path w]
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc ::char::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Job pool
#
# Each deck of a device table passes through two jobs that share the pool: the
# ngspice run, then a parse in a child tclsh that checks the output and writes
# the table rows of that L. Parsing in children keeps the single event loop from
# becoming the bottleneck when many ngspice runs finish at once. The noise
# writer runs its decks in the same pool and reads their small logs in the loop.

proc ::char::launch {job} {
    variable state
    variable script
    if {[dict get $job kind] eq "run"} {
        set here [pwd]
        cd [dict get $job folder]
        try {
            set channel [open |[list ngspice -b [file tail [dict get $job deck]] 2>@1] r]
        } finally {
            cd $here
        }
    } else {
        set command [list [info nameofexecutable] $script --parse \
            [dict get $job device] [dict get $job output] [dict get $job rows] \
            [dict get $job l] [dict get $state(axes) vsb] [dict get $state(axes) vds] \
            [dict get $state(axes) vgs]]
        set channel [open |[concat $command [list 2>@1]] r]
    }
    fconfigure $channel -blocking 0 -translation lf
    set state(log,$channel) ""
    set state(job,$channel) $job
    set state(timer,$channel) [after [expr {$state(timeout) * 1000}] [list ::char::expire $channel]]
    fileevent $channel readable [list ::char::collect $channel]
    incr state(running)
}

# The job is closed at once instead of waiting for end of file, because a
# grandchild of a killed process could hold the pipe open.
proc ::char::expire {channel} {
    variable state
    catch {exec kill {*}[pid $channel]}
    fileevent $channel readable {}
    catch {append state(log,$channel) [read $channel]}
    catch {close $channel}
    set job $state(job,$channel)
    set program [expr {[dict get $job kind] eq "run" ? "ngspice" : "parser"}]
    complete $channel "$program ran past the time limit of $state(timeout) s"
}

proc ::char::collect {channel} {
    variable state
    append state(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    after cancel $state(timer,$channel)
    fconfigure $channel -blocking 1
    set job $state(job,$channel)
    set program [expr {[dict get $job kind] eq "run" ? "ngspice" : "parser"}]
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "$program exited with status [lindex $code 2]"}
            CHILDKILLED {set status "$program killed by [lindex $code 2]"}
            default {set status "$program: [string trim $message]"}
        }
    }
    complete $channel $status
}

proc ::char::complete {channel status} {
    variable state
    set job $state(job,$channel)
    set log $state(log,$channel)
    unset state(job,$channel) state(log,$channel) state(timer,$channel)
    incr state(running) -1
    {*}[dict get $state(writer) finish [dict get $job kind]] $job $log $status
    schedule
}

proc ::char::fail {job problems} {
    variable state
    foreach problem $problems {
        lappend state(failures) "[dict get $job deck]: $problem"
    }
    dict set state(tables) [dict get $job table] failed 1
}

# Faults of an ended ngspice run, whose log is kept beside the deck
proc ::char::run_problems {job log status} {
    write_file [dict get $job log] $log
    set problems [log_problems $log]
    if {$status ne ""} {
        set problems [linsert $problems 0 $status]
    }
    return $problems
}

proc ::char::finish_run {job log status} {
    variable state
    set problems [run_problems $job $log $status]
    if {![llength $problems] && ![file exists [dict get $job output]]} {
        lappend problems "no output file [dict get $job output]"
    }
    if {[llength $problems]} {
        fail $job $problems
        return
    }
    # parse jobs go first, so finished tables are written early
    dict set job kind parse
    set state(queue) [linsert $state(queue) 0 $job]
}

proc ::char::finish_parse {job log status} {
    if {$status ne "" || ![file exists [dict get $job rows]]} {
        set problems {}
        foreach line [split [string trim $log] \n] {
            lappend problems "[file tail [dict get $job output]] $line"
        }
        if {$status ne ""} {
            lappend problems $status
        } else {
            lappend problems "no rows file [dict get $job rows]"
        }
        fail $job $problems
        return
    }
    settle [dict get $job table]
}

# One deck of a table is done, and the last one writes the table
proc ::char::settle {key} {
    variable state
    set pending [expr {[dict get $state(tables) $key pending] - 1}]
    dict set state(tables) $key pending $pending
    if {$pending == 0 && ![dict get $state(tables) $key failed]} {
        assemble $key
    }
}

# Written under a temporary name and renamed, so a failed build leaves no table
proc ::char::assemble {key} {
    variable state
    set table [dict get $state(tables) $key]
    set path [dict get $table path]
    set temporary $path.tmp
    try {
        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel [{*}[dict get $state(writer) header] $table $state(axes)]
        foreach l [dict get $state(axes) l] {
            puts -nonewline $channel [{*}[dict get $state(writer) rows] $table $l]
        }
        close $channel
        file rename -force $temporary $path
    } on error message {
        catch {close $channel}
        file delete -force $temporary
        lappend state(failures) "$path: $message"
        dict set state(tables) $key failed 1
        return
    }
    # raw outputs take about 4 MB per deck and are kept only for a failed table
    file delete {*}[dict get $table raw]
    set count 1
    foreach values [dict values $state(axes)] {
        set count [expr {$count * [llength $values]}]
    }
    puts "char: wrote $path ($count rows)"
}

proc ::char::schedule {} {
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
            fail $job [list "[dict get $state(writer) start [dict get $job kind]]: $message"]
        }
    }
    if {$state(running) == 0 && ![llength $state(queue)]} {
        set state(done) 1
    }
}

# A script error inside the event loop would otherwise leave vwait waiting
# for ever, so it ends the run as a failure and stops the running jobs.
proc ::char::crash {message options} {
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

# Device table parts

# Deck of one L, with the output and rows files of its two jobs
proc ::char::device_deck {job polarity corner temp axes} {
    variable state
    set deck [dict get $job deck]
    set l [dict get $job l]
    set key [dict get $job table]
    set output [file rootname $deck].out
    set rows [file rootname $deck].rows
    file delete -force $output $rows
    write_file $deck [deck_text [dict get $job device] $polarity $corner $temp $l $axes [file tail $output]]
    dict set state(tables) $key rows $l $rows
    dict set state(tables) $key raw [concat [dict get $state(tables) $key raw] [list $rows $output]]
    return [dict merge $job [dict create output $output rows $rows]]
}

proc ::char::rows_text {table l} {
    return [read_file [dict get $table rows $l]]
}

# Child side of a parse job
proc ::char::parse_deck {device output rows l vsb vds vgs} {
    variable devices
    set polarity [dict get $devices $device]
    set axes [dict create vsb $vsb vds $vds vgs $vgs]
    set data [parse_output [read_file $output] [output_header $device $polarity] $axes]
    write_file $rows.tmp [table_rows $data $polarity $l $axes]
    file rename -force $rows.tmp $rows
}

# Command line

proc ::char::usage {} {
    return "usage: tclsh char/sweep.tcl --device LIST --corner LIST --temp LIST\
        \[--out DIR\] \[--decks DIR\] \[--jobs N\] \[--timeout SECONDS\]\
        \[--l LIST\] \[--vsb LIST\] \[--vds LIST\] \[--vgs LIST\]"
}

proc ::char::processors {} {
    foreach command {nproc {getconf _NPROCESSORS_ONLN}} {
        if {![catch {exec {*}$command} count] && [string is integer -strict [string trim $count]]} {
            return [string trim $count]
        }
    }
    error "cannot count the processors (nproc and getconf failed); give --jobs"
}

# Option values may come as one Tcl list or as several shell words, so that
# --temp {-40 27} works from a shell too, where the braces do not group. Each
# axis of axes, the writer's defaults, is an option too, and rule is the
# writer's own check of the axes, if any.
proc ::char::options {arguments decks axes rule} {
    set settings [dict create out build/tables decks $decks timeout 600]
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
        set name [string range $option 2 end]
        switch -- $option {
            --device - --corner - --temp {
                dict set settings $name $value
            }
            --out - --decks - --jobs - --timeout {
                if {[llength $value] != 1} {
                    error "option $option takes one value"
                }
                dict set settings $name [lindex $value 0]
            }
            default {
                if {![dict exists $axes $name]} {
                    error "unknown option $option"
                }
                dict set axes $name $value
            }
        }
    }
    foreach key {device corner temp} {
        if {![dict exists $settings $key] || ![llength [dict get $settings $key]]} {
            error "--$key is required"
        }
    }
    if {![dict exists $settings jobs]} {
        dict set settings jobs [processors]
    }
    foreach key {jobs timeout} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "--$key needs a positive whole number, not '$value'"
        }
    }
    foreach axis [dict keys $axes] {
        dict set axes $axis [check_axis $axis [dict get $axes $axis]]
    }
    if {[llength $rule]} {
        {*}$rule $axes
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

# Body of both writers. The writer dict holds what differs between them:
#   usage, decks, axes, rule   usage text, default deck folder and axes, axis check
#   suffix, noun               table file suffix, table name in the failure report
#   deck                       writes the deck of one job and returns the job
#   header, rows               table header, and the stored rows of one L
#   finish, start              by job kind, how a job ends and a failed start reads
proc ::char::write_tables {arguments writer} {
    variable devices
    variable state
    array unset state

    try {
        set settings [options $arguments [dict get $writer decks] [dict get $writer axes] \
            [dict get $writer rule]]
    } on error message {
        puts stderr "char: $message"
        puts stderr [dict get $writer usage]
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
    set state(writer) $writer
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
        if {![dict exists $devices $device]} {
            puts stderr "char: unknown device $device (known: [dict keys $devices])"
            return 2
        }
        set polarity [dict get $devices $device]
        foreach corner [dict get $settings corner] {
            foreach temp [dict get $settings temp] {
                set name ${device}_${corner}_${temp}
                if {[dict exists $state(tables) $name]} {
                    continue
                }
                set path [file join $out $name.[dict get $writer suffix]]
                file delete -force $path $path.tmp
                set folder [file join $decks $name]
                file mkdir $folder
                file copy -force $spiceinit [file join $folder .spiceinit]
                dict set state(tables) $name [dict create name $name path $path device $device \
                    corner $corner temp $temp polarity $polarity failed 0 \
                    pending [llength [dict get $axes l]] decks {} rows {} raw {}]
                foreach l [dict get $axes l] {
                    set deck [file join $folder l_$l.sp]
                    dict set state(tables) $name decks $l $deck
                    set job [dict create kind run table $name deck $deck l $l device $device \
                        folder [file normalize $folder] log [file join $folder l_$l.log]]
                    lappend state(queue) [{*}[dict get $writer deck] $job $polarity $corner $temp $axes]
                }
            }
        }
    }

    interp bgerror {} [list ::char::crash]
    schedule
    if {!$state(done)} {
        vwait ::char::state(done)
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
        puts stderr "char: no [dict get $writer noun] written for [join $failed {, }]"
        return 1
    }
    return 0
}

proc ::char::main {arguments} {
    return [write_tables $arguments [dict create \
        usage [usage] decks build/char axes [default_axes] rule {} \
        suffix tbl noun table deck ::char::device_deck \
        header ::char::table_header rows ::char::rows_text \
        finish {run ::char::finish_run parse ::char::finish_parse} \
        start {run {cannot start run job} parse {cannot start parse job}}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "--parse"} {
        if {[catch {::char::parse_deck {*}[lrange $::argv 1 end]} message]} {
            puts $message
            exit 1
        }
        exit 0
    }
    exit [::char::main $::argv]
}
