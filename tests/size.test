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
    return [list $status $output]
}

proc written {folder} {
    lmap path {build/secda/cmfb_amp/sizes.tcl build/secda/cmfb_amp/sizes.tcl.partial doc/sizing/cmfb_amp.rst doc/sizing/cmfb_amp.rst.partial} {
        file exists [file join $folder $path]
    }
}

set tables [file join $::root build tables]

test size-bad-1 {a spec with a missing key fails, names file and item, writes nothing} -body {
    set folder [project_copy size-missing]
    edit [file join $folder blocks cmfb_amp cmfb_amp.spec] "input_cm \{nominal 1.65 low 1.45 high 1.85\}" ""
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result {1 {*blocks/cmfb_amp/cmfb_amp.spec: *missing item input_cm/nominal*} {0 0 0 0}}

test size-bad-2 {a spec value outside the tables fails and names the axis} -body {
    set folder [project_copy size-outside]
    edit [file join $folder blocks cmfb_amp cmfb_amp.spec] "lengths \{1 1.5 2 3 4\}" "lengths \{20\}"
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result {1 {*cmfb_amp.spec: sizing failed: lookup outside the table sg13_hv_nmos tt 27 C: l = 20 um, the table spans 0.45 to 10 um*} {0 0 0 0}}

test size-bad-3 {a missing table fails and names it} -body {
    set folder [project_copy size-notable]
    file mkdir [file join $folder empty]
    list {*}[secda_in $folder [file join $folder empty] size cmfb_amp] [written $folder]
} -match glob -result {1 {*sg13_hv_*_tt_*.tbl: missing*} {0 0 0 0}}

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
} -match glob -result {1 {*_tt_*.tbl: truncated or padded, * rows where the grid needs 132660*} {0 0 0 0}}

test size-bad-5 {a target looser than its locked limit stops the sizing} -body {
    set folder [project_copy size-loose]
    edit [file join $folder blocks cmfb_amp cmfb_amp.spec] "dc_gain \{min 44" "dc_gain \{min 39"
    list {*}[secda_in $folder $tables size cmfb_amp] [written $folder]
} -match glob -result {1 {*cmfb_amp.spec: target dc_gain min = 39 is looser than the limit 40*} {0 0 0 0}}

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
