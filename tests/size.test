source [file join [file dirname [info script]] lib.tcl]

# a copy of the project's inputs for one block, to break one thing in
proc project_copy {name} {
    set folder [scratch $name]
    file mkdir [file join $folder blocks] [file join $folder signoff]
    file copy [file join $::root blocks cmfb_amp] [file join $folder blocks cmfb_amp]
    file copy [file join $::root signoff cmfb_amp.limits.toml] [file join $folder signoff]
    return $folder
}

proc edit {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "edit: '$from' not in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# exit code and output of the secda command in a folder
proc secda_in {folder tables args} {
    set saved [pwd]
    cd $folder
    set environment [list SECDA_TABLES=$tables]
    set status [catch {exec env {*}$environment tclsh [file join $::root bin secda] {*}$args 2>@1} output]
    cd $saved
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# which of the files made from the sizes exist, with any partial copies; the candidates table
# is left out, because a failed search writes it
proc written {folder} {
    set saved [pwd]
    cd $folder
    set found {}
    foreach path [lsearch -all -inline -not [::secda::built_from_sizes cmfb_amp] *candidates.csv] {
        lappend found [expr {[file exists $path] || [file exists $path.partial]}]
    }
    cd $saved
    return $found
}

# stand-ins for the files of an earlier build, which a new sizing run must remove
proc plant_earlier_build {folder} {
    set saved [pwd]
    cd $folder
    foreach path [::secda::built_from_sizes cmfb_amp] {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "earlier build"
        close $channel
    }
    cd $saved
}

# the spec with items set to new values, through its parsed form rather than its text
proc respec {folder args} {
    set path [file join $folder blocks cmfb_amp cmfb_amp.spec]
    set spec [::secda::spec::read $path]
    dict unset spec _file
    foreach {key value} $args {
        dict set spec {*}$key $value
    }
    set channel [open $path w]
    dict for {key value} $spec {
        puts $channel [list $key $value]
    }
    close $channel
}

set nothing [lrepeat [expr {[llength [::secda::built_from_sizes cmfb_amp]] - 1}] 0]

set tables [file join $::root build tables]

test size-bad-1 {a spec with a missing key fails, names file and item, writes nothing} -body {
    set folder [project_copy size-missing]
    edit [file join $folder blocks cmfb_amp cmfb_amp.spec] "input_cm \{nominal 1.65 low 1.45 high 1.85\}" ""
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result [list 1 {*blocks/cmfb_amp/cmfb_amp.spec: *missing item input_cm/nominal*} $nothing]

test size-bad-2 {a spec value outside the tables fails and names the axis} -body {
    set folder [project_copy size-outside]
    edit [file join $folder blocks cmfb_amp cmfb_amp.spec] "lengths \{1 1.5 2 3 4\}" "lengths \{20\}"
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result [list 1 {*cmfb_amp.spec: sizing failed: *lookup outside the table sg13_hv_nmos tt 27 C: l = 20 um, the table spans 0.45 to 10 um*} $nothing]

test size-bad-3 {a missing table fails and names it} -body {
    set folder [project_copy size-notable]
    file mkdir [file join $folder empty]
    list {*}[secda_in $folder [file join $folder empty] size cmfb_amp] [written $folder]
} -match glob -result [list 1 {*sg13_hv_*_tt_*.tbl: missing*} $nothing]

test size-bad-4 {a truncated table fails and names it} -body {
    set folder [project_copy size-truncated]
    set cut [file join $folder cut]
    file mkdir $cut
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach temp {-40 27 125} {
            set source [open [file join $tables ${device}_tt_$temp.tbl] r]
            set target [open [file join $cut ${device}_tt_$temp.tbl] w]
            for {set line 0} {$line < 2000} {incr line} {
                puts $target [gets $source]
            }
            close $source
            close $target
        }
    }
    list {*}[secda_in $folder $cut size cmfb_amp] [written $folder]
} -match glob -result [list 1 {*_tt_*.tbl: truncated or padded, * rows where the grid needs *} $nothing]

test size-bad-5 {a target just looser than its locked limit stops the sizing} -body {
    set folder [project_copy size-loose]
    set limits [::secda::spec::limits [file join $folder signoff cmfb_amp.limits.toml]]
    set row [lsearch -inline -index 1 [dict get $limits spec] dc_gain]
    set loose [expr {[dict get $row min] - 0.01}]
    respec $folder {targets dc_gain min} $loose
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder] $loose
} -match glob -result [list 1 {*cmfb_amp.spec: target dc_gain min = 39.99 is looser than the limit 40*} $nothing 39.99]

test size-unknown-1 {a key that the procedure never reads stops the sizing, named with its file} -body {
    set folder [project_copy size-unknown]
    set channel [open [file join $folder blocks cmfb_amp cmfb_amp.spec] a]
    puts $channel "load_capacitance 2e-12"
    close $channel
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -result [list 1 {secda: blocks/cmfb_amp/cmfb_amp.spec: unknown key load_capacitance (the procedure never reads it)} $nothing]

test size-unused-1 {a target that the procedure does not size for is refused as unused} -body {
    set folder [project_copy size-unused]
    respec $folder {targets bandwidth} {min 25}
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -result [list 1 {secda: blocks/cmfb_amp/cmfb_amp.spec: target bandwidth min = 25 is not used by the procedure; remove it or size for it} $nothing]

test size-unused-2 {a supply current target just below every candidate's stops the sizing with the best figure,\
        removes the earlier build and writes the candidates} -body {
    set folder [project_copy size-current]
    plant_earlier_build $folder
    respec $folder {targets supply_current max} 40
    lassign [secda_in $folder $tables size cmfb_amp] status message
    set candidates [file join $folder build secda cmfb_amp candidates.csv]
    set channel [open $candidates r]
    set rows [llength [split [string trim [read $channel]] \n]]
    close $channel
    lassign [secda_in $folder $tables check cmfb_amp] check_status check_message
    list $status $message [written $folder] $rows $check_status $check_message
} -match glob -result [list 1 {*no candidate meets the targets; the best, L_pair * um, L_load * um, misses supply_current 40.1* uA against max 40 uA (25 candidates in build/secda/cmfb_amp/candidates.csv)} $nothing 26 1 {*sizes.tcl: missing; run secda size cmfb_amp}]

test size-best-1 {an unreachable gain names the best candidate and its gain} -body {
    set folder [project_copy size-gain]
    respec $folder {targets dc_gain min} 80
    secda_in $folder $tables size cmfb_amp
} -match glob -result {1 {*no candidate meets the targets; the best, L_pair 4 um, L_load 8 um, misses dc_gain 51.* dB against min 80 dB (25 candidates in *)}}

test size-fault-1 {a sign flip in the cap_cmim side formula stops the sizing (planted in a copy)} -body {
    set folder [project_copy size-cap-sign]
    set saved [pwd]
    cd $folder
    set patched [catch {exec patch -p1 -i [file join $::root tests faults cap_side_sign.patch] 2>@1} output]
    cd $saved
    list $patched {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result [list 0 1 {*sizing failed: cap_cmim unit of * um gives * fF where C_lag / units is * fF} $nothing]

test check-bad-1 {an ngspice run that errors fails the prediction check} -body {
    set folder [project_copy check-ngspice]
    file mkdir [file join $folder build secda cmfb_amp] [file join $folder build xschem]
    file copy [file join $::root build secda cmfb_amp sizes.tcl] [file join $folder build secda cmfb_amp]
    file copy [file join $::root build xschem cmfb_amp.spice] [file join $folder build xschem]
    set path [file join $folder build xschem cmfb_amp.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {(\nXM5 [^\n]*) w=\S+} $text {\1 w={nokit}}]
    close $channel
    secda_in $folder $tables check cmfb_amp
} -match glob -result {1 {*ngspice*Undefined parameter \[nokit\]*}}

# ngspice takes an unknown parameter on a subcircuit call without a word, so this case is a listed miss
test check-bad-3 {a misspelt instance parameter in the netlist fails the prediction check} -body {
    set folder [project_copy check-unknown]
    file mkdir [file join $folder build secda cmfb_amp] [file join $folder build xschem]
    file copy [file join $::root build secda cmfb_amp sizes.tcl] [file join $folder build secda cmfb_amp]
    file copy [file join $::root build xschem cmfb_amp.spice] [file join $folder build xschem]
    edit [file join $folder build xschem cmfb_amp.spice] "XM5 tail vbn vss vss sg13_hv_nmos" "XM5 tail vbn vss vss sg13_hv_nmos nokit=1"
    lindex [secda_in $folder $tables check cmfb_amp] 0
} -result 1

test check-bad-2 {a device missing from the netlist fails the prediction check} -body {
    set folder [project_copy check-missing]
    file mkdir [file join $folder build secda cmfb_amp] [file join $folder build xschem]
    file copy [file join $::root build secda cmfb_amp sizes.tcl] [file join $folder build secda cmfb_amp]
    file copy [file join $::root build xschem cmfb_amp.spice] [file join $folder build xschem]
    edit [file join $folder build xschem cmfb_amp.spice] "XC2 " "*XC2 "
    secda_in $folder $tables check cmfb_amp
} -match glob -result {1 {*FAIL C2: sized by SECDA but not in the netlist*prediction check of cmfb_amp: FAIL*}}

cleanupTests
