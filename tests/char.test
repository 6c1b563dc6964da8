package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sweep [file join $root char sweep.tcl]
set cases [file join $root tests cases]
source $sweep
source [file join $root secda table.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] secda-char-[pid]]
file delete -force $scratch
file mkdir $scratch

# Small grid that holds the hand-checked point (L 1 um, VGS 1.0, VDS 1.65, VSB 0.3)
set grid {--l {1 2} --vsb {0 0.3} --vds {0.05 1.65} --vgs {0 0.5 1 1.5}}

# Run the writer in the scratch folder; returns the exit code and the output
proc char_run_writer {args} {
    global scratch sweep
    set here [pwd]
    cd $scratch
    try {
        set code 0
        if {[catch {exec [info nameofexecutable] $sweep {*}$args 2>@1} output options]} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
                error "writer did not run: $output"
            }
            set code [lindex $errorcode 2]
        }
    } finally {
        cd $here
    }
    return [list $code $output]
}

proc char_read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc char_table_rows {path} {
    set rows {}
    foreach line [char_read_lines $path] {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    return $rows
}

proc char_table_point {path l vsb vds vgs} {
    foreach row [char_table_rows $path] {
        lassign $row rl rvsb rvds rvgs
        if {abs($rl - $l) < 1e-12 && abs($rvsb - $vsb) < 1e-9 && abs($rvds - $vds) < 1e-9 && abs($rvgs - $vgs) < 1e-9} {
            return [lrange $row 4 end]
        }
    }
    error "no row at l $l, vsb $vsb, vds $vds, vgs $vgs in $path"
}

# ngspice in the deck's own folder, with the kit selected
proc char_ngspice {folder deck} {
    global env
    set saved [array get env PDK]
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
        if {[llength $saved]} {
            set env(PDK) [lindex $saved 1]
        } else {
            unset env(PDK)
        }
    }
}

# Direct operating point of a deck from tests/cases, as name value pairs.
# The case decks print the first nine quantities only, so the copy gets one
# more print line for the gate overlap capacitances.
proc char_direct_op {name} {
    global scratch cases env
    set folder [file join $scratch op]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set text [join [char_read_lines [file join $cases $name]] \n]
    if {![regexp {@n\.xm1\.n(\w+)\[} $text -> device]} {
        error "no device vector in $name"
    }
    set print "print @n.xm1.n$device\[cgsol\] @n.xm1.n$device\[cgdol\]"
    if {![regsub {\n\.endc\n} $text "\n$print\n.endc\n" text]} {
        error "no .endc line in $name"
    }
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
    set log [char_ngspice $folder $name]
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@n\.xm1\.n\w+\[(\w+)\]\s*=\s*(\S+)$} [string trim $line] -> quantity value]} {
            dict set values $quantity $value
        }
    }
    return $values
}

proc char_compare_point {table deck polarity} {
    set row [char_table_point $table 1e-6 0.3 1.65 1.0]
    set direct [char_direct_op $deck]
    set report {}
    foreach quantity {ids gm gds gmb cgg cgs cgd vth vdss cgsol cgdol} value $row {
        if {![dict exists $direct $quantity]} {
            lappend report "$quantity missing from the op"
            continue
        }
        set expected [dict get $direct $quantity]
        if {$polarity eq "p" && $quantity in {ids vth vdss}} {
            set expected [expr {abs($expected)}]
        }
        if {abs($value - $expected) > 1e-3 * abs($expected)} {
            lappend report "$quantity table $value op $expected"
        }
    }
    return $report
}

# The writer removes its raw outputs once a table is written, so the
# L = 1 um NMOS deck it left is run again here for the parser cases
proc char_good_output {} {
    global scratch char_output
    if {[info exists char_output]} {
        return $char_output
    }
    set folder [file join $scratch build char sg13_hv_nmos_tt_27]
    file delete [file join $folder l_1.out]
    char_ngspice $folder l_1.sp
    set channel [open [file join $folder l_1.out] r]
    set char_output [read $channel]
    close $channel
    return $char_output
}

proc char_parse_text {text} {
    ::char::parse_output $text [::char::output_header sg13_hv_nmos n] \
        [dict create vsb {0 0.3} vds {0.05 1.65} vgs {0 0.5 1 1.5}]
}

set result [char_run_writer --device {sg13_hv_nmos sg13_hv_pmos} --corner tt --temp 27 --jobs 2 {*}$grid]
set nmos [file join $scratch build tables sg13_hv_nmos_tt_27.tbl]
set pmos [file join $scratch build tables sg13_hv_pmos_tt_27.tbl]

test char-1.1 {writer builds both tables and removes its raw outputs} -body {
    list [lindex $result 0] [file exists $nmos] [file exists $pmos] \
        [lsort [glob -nocomplain -tails -directory [file join $scratch build char sg13_hv_nmos_tt_27] *]]
} -result {0 1 1 {l_1.log l_1.sp l_2.log l_2.sp}}

test char-1.2 {NMOS header has every key, the decks and the columns} -body {
    set header {}
    foreach line [char_read_lines $nmos] {
        if {[string index $line 0] eq "#"} {
            lappend header $line
        }
    }
    join $header \n
} -result [join {
    {# secda device table}
    {# device sg13_hv_nmos}
    {# corner tt}
    {# temp 27}
    {# library cornerMOShv.lib mos_tt}
    {# width 5e-06}
    {# deck build/char/sg13_hv_nmos_tt_27/l_1.sp}
    {# deck build/char/sg13_hv_nmos_tt_27/l_2.sp}
    {# polarity n}
    {# axis l 1e-06 2e-06}
    {# axis vsb 0 0.3}
    {# axis vds 0.05 1.65}
    {# axis vgs 0 0.5 1 1.5}
    {# columns l vsb vds vgs id gm gds gmb cgg cgs cgd vth vdsat cgsol cgdol}
    {# units m V V V A S S S F F F V V F F}
} \n]

test char-1.3 {PMOS header names the device, library and polarity} -body {
    set found {}
    foreach line [char_read_lines $pmos] {
        if {[regexp {^# (device|library|polarity|deck) (.*)$} $line -> key value]} {
            lappend found $key $value
        }
    }
    set found
} -result {device sg13_hv_pmos library {cornerMOShv.lib mos_tt} deck build/char/sg13_hv_pmos_tt_27/l_1.sp deck build/char/sg13_hv_pmos_tt_27/l_2.sp polarity p}

test char-2.1 {rows follow l, vsb, vds, vgs order and fill the grid} -body {
    set report {}
    foreach table [list $nmos $pmos] {
        set expected {}
        foreach l {1e-6 2e-6} {
            foreach vsb {0 0.3} {
                foreach vds {0.05 1.65} {
                    foreach vgs {0 0.5 1 1.5} {
                        lappend expected [format "%.6e %.6e %.6e %.6e" $l $vsb $vds $vgs]
                    }
                }
            }
        }
        set rows [char_table_rows $table]
        lappend report [llength $rows]
        foreach row $rows want $expected {
            if {[join [lrange $row 0 3]] ne $want || [llength $row] != 15} {
                lappend report "[file tail $table]: row '$row' where '$want' belongs"
                break
            }
            foreach value $row {
                if {![regexp {^-?[0-9]\.[0-9]{6}e[-+][0-9]{2}$} $value]} {
                    lappend report "[file tail $table]: '$value' is not %.6e"
                    break
                }
            }
        }
    }
    set report
} -result {32 32}

test char-3.1 {NMOS table point equals a direct ngspice op} -body {
    char_compare_point $nmos char_op_nmos.sp n
} -result {}

test char-3.2 {PMOS table point equals a direct ngspice op, as magnitudes} -body {
    char_compare_point $pmos char_op_pmos.sp p
} -result {}

# The gate current of an AC run holds every gate capacitance at once, so a
# missing overlap term or a doubled one shows here
test char-3.3 {NMOS cgg_total equals the gate capacitance of an AC run within 5 %} -body {
    set folder [file join $scratch ac]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder gate.sp] w]
    puts $channel [join {
        "gate capacitance of sg13_hv_nmos from an ac run"
        ".lib cornerMOShv.lib mos_tt" ".temp 27"
        "Vd d 0 1.65" "Vg g 0 1.0 ac 1" "Vs s 0 0" "Vb b 0 -0.3"
        "XM1 d g s b sg13_hv_nmos w=5u l=1u ng=1"
        ".control" "set num_threads=1" "ac dec 1 1k 100k"
        "let gate = -imag(i(vg)) / (2 * pi * frequency)" "print gate"
        ".endc" ".end"
    } \n]
    close $channel
    set log [char_ngspice $folder gate.sp]
    set table [::secda::table::load $nmos]
    set total [::secda::table::value $table cgg_total 1 0.3 1.65 1.0]
    set report {}
    set count 0
    foreach line [split $log \n] {
        if {[regexp {^\d+\s+(\S+)\s+(\S+),} [string trim $line] -> frequency gate]} {
            incr count
            if {abs($total - $gate) > 0.05 * abs($gate)} {
                lappend report "at $frequency Hz: ac $gate, table cgg_total $total"
            }
        }
    }
    if {$count != 3} {
        lappend report "$count frequency points in the ac output where 3 belong"
    }
    set report
} -result {}

test char-4.1 {library without the corner fails and leaves no table} -body {
    set tables [file join $scratch build tables]
    set stale [file join $tables sg13_hv_nmos_nokit_27.tbl]
    set channel [open $stale w]
    puts $channel "# secda device table"
    close $channel
    lassign [char_run_writer --device sg13_hv_nmos --corner {tt nokit} --temp 27 --jobs 2 {*}$grid] code output
    list [expr {$code != 0}] \
        [string match "*build/char/sg13_hv_nmos_nokit_27/l_1.sp*ERROR*mos_nokit not found*" $output] \
        [file exists $stale] [glob -nocomplain -tails -directory $tables *nokit*] \
        [file exists $nmos]
} -result {1 1 0 {} 1}

test char-4.2 {unevenly spaced vgs axis is refused before any run} -body {
    char_run_writer --device sg13_hv_nmos --corner tt --temp 27 --vgs {0 0.5 1.2}
} -match glob -result {2 {*vgs must be evenly spaced*}}

test char-5.1 {parser reads the writer's own output} -body {
    set rows [char_parse_text [char_good_output]]
    list [llength $rows] [llength [lindex $rows 0]]
} -result {16 11}

test char-5.2 {output cut inside a sweep fails} -body {
    set lines [split [string trimright [char_good_output] \n] \n]
    char_parse_text [join [lrange $lines 0 end-2] \n]
} -returnCodes error -result {output ends inside the sweep at vsb 0.3, vds 1.65 after 2 of 4 points}

test char-5.3 {output cut after a whole sweep fails} -body {
    set lines [split [string trimright [char_good_output] \n] \n]
    char_parse_text [join [lrange $lines 0 end-5] \n]
} -returnCodes error -result {output ends after 3 of 4 sweeps}

test char-5.4 {sweep with a point missing fails} -body {
    set lines [split [char_good_output] \n]
    char_parse_text [join [lreplace $lines 4 4] \n]
} -returnCodes error -result {line 5: sweep at vsb 0, vds 0.05 has 3 points where the grid needs 4}

test char-5.5 {point missing inside a sweep fails} -body {
    set lines [split [char_good_output] \n]
    char_parse_text [join [lreplace $lines 2 2] \n]
} -returnCodes error -result {line 3: bias 1.00000000e+00, 5.00000000e-02, 0.00000000e+00 where the grid needs vgs 0.5, vds 0.05, vsb 0}

test char-5.6 {NaN in the data fails} -body {
    set lines [split [char_good_output] \n]
    set line [lindex $lines 3]
    lset lines 3 [string map [list [lindex $line 5] nan] $line]
    char_parse_text [join $lines \n]
} -returnCodes error -result {line 4: nan in the output}

test char-5.7 {garbled data line fails} -body {
    set lines [split [char_good_output] \n]
    lset lines 2 [string replace [lindex $lines 2] 40 44 "#?x$"]
    char_parse_text [join $lines \n]
} -returnCodes error -match glob -result {line 3: *}

test char-5.8 {missing vector in the header fails} -body {
    set lines [split [char_good_output] \n]
    lset lines 0 [string map {@n.xm1.nsg13_hv_nmos[gmb] {}} [lindex $lines 0]]
    char_parse_text [join $lines \n]
} -returnCodes error -match glob -result {line 1: expected the vector names of sweep 1 (vsb 0, vds 0.05)*}

test char-5.9 {bias that does not match the grid fails} -body {
    set lines [split [char_good_output] \n]
    lset lines 1 [string map {5.00000000e-02 6.00000000e-02} [lindex $lines 1]]
    char_parse_text [join $lines \n]
} -returnCodes error -match glob -result {line 2: bias * where the grid needs vgs 0, vds 0.05, vsb 0}

test char-5.10 {output past the grid fails} -body {
    set lines [split [string trimright [char_good_output] \n] \n]
    char_parse_text [join [concat $lines [list [lindex $lines end]]] \n]
} -returnCodes error -result {line 21: output continues past the grid}

test char-5.11 {an ngspice error line in the log is reported} -body {
    set channel [open [file join $scratch build char sg13_hv_nmos_tt_27 l_1.log] r]
    set log [read $channel]
    close $channel
    list [::char::log_problems $log] \
        [llength [::char::log_problems "$log\nError: no such vector @n.xm1.nsg13_hv_nmos\[idz\]\n"]]
} -result {{} 1}

file delete -force $scratch
cleanupTests
