# secda schematic: which schematic of a block receives its device sizes

source [file join [file dirname [info script]] lib.tcl]

# a project folder with the xschem set-up, the demo schematics and their sizes
proc demo_project {name with_core} {
    set folder [scratch $name]
    set cases [file join $::root tests cases schematic]
    file mkdir [file join $folder xschem tb] [file join $folder build secda demo]
    foreach file {xschemrc setsizes.tcl} {
        file copy [file join $::root xschem $file] [file join $folder xschem]
    }
    file copy [file join $cases demo.sch] [file join $folder xschem]
    if {$with_core} {
        file copy [file join $cases demo_core.sch] [file join $folder xschem]
    }
    file copy [file join $cases sizes.tcl] [file join $folder build secda demo]
    return $folder
}

proc run_schematic {folder} {
    set saved [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $::root bin secda] schematic demo 2>@1} output]
    cd $saved
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc width_of {path} {
    if {![regexp {name=M1\s+l=(\S+)\s+w=(\S+)\s+ng=(\S+)} [read_text $path] -> l w ng]} {
        error "no M1 in $path"
    }
    return [list $w $l $ng]
}

test schematic-core-1 {a block with a _core schematic gets its devices there, and its top schematic is left alone} -body {
    set folder [demo_project core 1]
    set before [read_text [file join $folder xschem demo.sch]]
    lassign [run_schematic $folder] status output
    list $status [width_of [file join $folder xschem demo_core.sch]] \
        [expr {[read_text [file join $folder xschem demo.sch]] eq $before}]
} -result {0 {7.5u 2u 3} 1}

test schematic-core-2 {a block without a _core schematic gets its devices in its own} -body {
    set folder [demo_project plain 0]
    lassign [run_schematic $folder] status output
    list $status [width_of [file join $folder xschem demo.sch]]
} -result {0 {7.5u 2u 3}}

cleanupTests
