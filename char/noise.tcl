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
    set lines [list "# secda noise table" "# generated by char/noise.tcl; do not edit" \
        {*}[::char::device_lines $table $axes]]
    lappend lines "# vds $vds"
    lappend lines "# vsb $vsb"
    lappend lines "# band $low $high"
    lappend lines "# per_decade $per_decade"
    lappend lines [::char::length_line $axes]
    lappend lines "# axis vgs [join [dict get $axes vgs]]"
    lappend lines "# columns [join $columns]"
    lappend lines "# units [join $units]"
    return "[join $lines \n]\n"
}

# Job parts. The decks run in the pool of char/sweep.tcl, and the logs are small, so they
# are parsed in the event loop as each run ends.

proc ::char::noise::deck {job polarity corner temp axes} {
    ::char::write_file [dict get $job deck] [deck_text [dict get $job device] $polarity $corner $temp \
        [dict get $job l] [dict get $axes vgs]]
    return $job
}

proc ::char::noise::finish {job log status} {
    variable ::char::state
    set problems [::char::run_problems $job $log $status]
    if {![llength $problems]} {
        try {
            set rows [parse_log $log [dict get $state(axes) vgs]]
        } on error message {
            lappend problems "[file tail [dict get $job log]] $message"
        }
    }
    if {[llength $problems]} {
        ::char::fail $job $problems
        return
    }
    dict set state(tables) [dict get $job table] rows [dict get $job l] \
        [table_rows $rows [dict get $job l] [dict get $state(axes) vgs]]
    ::char::settle [dict get $job table]
}

proc ::char::noise::rows_text {table l} {
    return [dict get $table rows $l]
}

# Command line

proc ::char::noise::usage {} {
    return "usage: tclsh char/noise.tcl --device LIST --corner LIST --temp LIST\
        \[--out DIR\] \[--decks DIR\] \[--jobs N\] \[--timeout SECONDS\] \[--l LIST\] \[--vgs LIST\]"
}

proc ::char::noise::check_axes {axes} {
    if {[llength [dict get $axes vgs]] < 2} {
        error "axis vgs needs two values at least"
    }
}

proc ::char::noise::main {arguments} {
    return [::char::write_tables $arguments [dict create \
        usage [usage] decks build/noise axes [default_axes] rule ::char::noise::check_axes \
        suffix noise noun "noise table" deck ::char::noise::deck \
        header ::char::noise::table_header rows ::char::noise::rows_text \
        finish {run ::char::noise::finish} start {run {cannot start ngspice}}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::char::noise::script} {
    exit [::char::noise::main $::argv]
}
