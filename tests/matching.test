source [file join [file dirname [info script]] lib.tcl]

set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set check [file join $::root layout checks matching.py]
set planted_description [file join $::root tests cases matching_planted.toml]

# planted layouts, drawn afresh on every run
set planted [scratch matching]
exec $python [file join $::root tests cases matching_layouts.py] $planted

# exit code and output of the check
proc matching {args} {
    set status [catch {exec $::python $::check {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc planted {name} {
    matching $::planted_description --layout [file join $::planted $name.gds]
}

# the fault lines of an output
proc faults {output} {
    regexp -all -inline -line {^fault: .*$} $output
}

proc description {name text} {
    set path [file join $::planted $name.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set devices {
[devices]
M1 = {model = "sg13_hv_nmos", d = "da", g = "inn", s = "tail"}
M2 = {model = "sg13_hv_nmos", d = "db", g = "inp", s = "tail"}
M7 = {model = "sg13_hv_nmos", d = "de", g = "inc", s = "tail3"}
}

test matching-clean {common-centroid pairs with dummies in their own closed rings and an ABABAB mirror pass} -body {
    lassign [planted clean] status output
    list $status [faults $output] [lindex [split [string trim $output] \n] end]
} -result {0 {} {matching of matching_planted: PASS}}

test matching-centroid {a unit of M1 moved by four grid steps puts the centroids two steps apart} -body {
    lassign [planted centroid] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M2: not common-centroid, the centroids of M1 and M2 are 0.010 um apart in x, over the 0.005 um grid step}}}

test matching-dummy {a row without its right dummy fails} -body {
    lassign [planted dummy] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M2: the row at y 4.000 um reads dABBA-, no dummy at its right end}}}

test matching-gap {a ring with a gap fails} -body {
    lassign [planted gap] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M2: the p ring around it is not closed, its ties have a gap}}}

test matching-no-ring {a pair without a ring of the listed kind fails} -body {
    set path [description nring "$devices\n\[\[pair\]\]\ndevices = \[\"M1\", \"M2\"\]\nring = \"n\""]
    lassign [matching $path --layout [file join $planted clean.gds]] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M2: no closed n guard ring (n-well ties of Activ without pSD in NWell) around it}}}

test matching-shared {one ring around two pairs fails for both} -body {
    lassign [planted shared] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M2: its ring also holds M5, M6 (of pair M5/M6)} {fault: pair M5/M6: its ring also holds M1, M2 (of pair M1/M2)}}}

test matching-mirror {a mirror row reading AABBAB fails} -body {
    lassign [planted mirror] status output
    list $status [faults $output]
} -result {1 {{fault: mirror M3/M4: the row at y 24.200 um reads dAABBABd, not alternating: M3 twice side by side at units 1 and 2}}}

test matching-absent {a pair whose device is not drawn fails} -body {
    set path [description absent "$devices\n\[\[pair\]\]\ndevices = \[\"M1\", \"M7\"\]\nring = \"p\""]
    lassign [matching $path --layout [file join $planted clean.gds]] status output
    list $status [faults $output]
} -result {1 {{fault: pair M1/M7: no units of M7 in the layout (sg13_hv_nmos on de inc tail3)}}}

test matching-unknown-device {a pair naming a device that the block lacks cannot be checked} -body {
    set path [description unknown "$devices\n\[\[pair\]\]\ndevices = \[\"M1\", \"M9\"\]\nring = \"p\""]
    matching $path --layout [file join $planted clean.gds]
} -match glob -result {2 {*cannot check: pair M1/M9 names M9, which is not a device of unknown*FAIL}}

test matching-no-layout {a missing layout cannot be checked} -body {
    matching $planted_description --layout [file join $planted absent.gds]
} -match glob -result {2 {*cannot check: no layout */absent.gds*FAIL}}

test matching-no-description {a missing description cannot be checked} -body {
    matching [file join $planted nothing.toml]
} -match glob -result {2 {*cannot check: cannot read the description */nothing.toml: No such file*FAIL}}

test matching-ring-kind {an unknown ring kind cannot be checked} -body {
    set path [description kind "$devices\n\[\[pair\]\]\ndevices = \[\"M1\", \"M2\"\]\nring = \"q\""]
    matching $path --layout [file join $planted clean.gds]
} -match glob -result {2 {*unknown ring kind 'q', known are p, n*FAIL}}

test matching-layer {a layer missing from the kit's layer properties cannot be checked} -body {
    set path [file join $planted layers.lyp]
    set channel [open $path w]
    puts $channel "<layer-properties><properties><name>GatPoly.drawing</name><source>5/0@1</source></properties></layer-properties>"
    close $channel
    matching $planted_description --layout [file join $planted clean.gds] --layers $path
} -match glob -result {2 {*cannot check: unknown layer Activ.drawing: not in the kit's layer properties*FAIL}}

test matching-schematic {a schematic without the block's subcircuit cannot be checked} -body {
    set netlist [file join $planted other.spice]
    set channel [open $netlist w]
    puts $channel ".subckt other a b\n.ends"
    close $channel
    set path [description schematic "cell = \"planted\"\nschematic = \"$netlist\"\n\[\[pair\]\]\ndevices = \[\"M1\", \"M2\"\]\nring = \"p\""]
    matching $path --layout [file join $planted clean.gds]
} -match glob -result {2 {*cannot check: */other.spice has no subcircuit planted*FAIL}}

# the block as make built it
test matching-cmfb_amp {cmfb_amp: M1/M2 common-centroid with dummies in a p ring, M3/M4 interdigitated} -body {
    lassign [matching [file join $::root layout checks cmfb_amp.toml]] status output
    foreach line [split $output \n] {
        if {[regexp {^(pair|mirror|fault)} $line]} {
            puts "| matching of cmfb_amp: $line"
        }
    }
    list $status [faults $output]
} -result {0 {}}

# The two pairs of gm_cell differ only in their widths, so the common sources sa and sb are bound
# by the widths; the tails form one common-centroid array whose rows have rings of their own.
test matching-gm_cell {gm_cell: both unbalanced pairs common-centroid in their own p rings, the tails one array} -body {
    lassign [matching [file join $::root layout checks gm_cell.toml]] status output
    foreach line [split $output \n] {
        if {[regexp {^(pair|array|fault)} $line]} {
            puts "| matching of gm_cell: $line"
        }
    }
    list $status [faults $output]
} -result {0 {}}

test matching-widths {widths that fit no binding of the open nets leave the devices unmapped and fail} -body {
    set path [description widths [string cat {
cell = "gm_cell"
layout = "} [file join $::root build layout gm_cell.gds] {"
[devices]
M1 = {model = "sg13_hv_nmos", d = "outp", g = "inp", s = "sa", w = 11.2, l = 10}
M2 = {model = "sg13_hv_nmos", d = "outn", g = "inn", s = "sa", w = 11.2, l = 10}
M3 = {model = "sg13_hv_nmos", d = "outn", g = "inn", s = "sb", w = 100.8, l = 10}
M4 = {model = "sg13_hv_nmos", d = "outp", g = "inp", s = "sb", w = 100.8, l = 10}
M5 = {model = "sg13_hv_nmos", d = "sa", g = "vbn", s = "vss", w = 1200, l = 3}
M6 = {model = "sg13_hv_nmos", d = "sb", g = "vbn", s = "vss", w = 1200, l = 3}

[[pair]]
devices = ["M1", "M2"]
ring = "p"
}]]
    lassign [matching $path] status output
    list $status [llength [lsearch -all [faults $output] "*no units of*"]]
} -result {1 2}

test matching-array-keys {an array with an unknown key cannot be checked} -body {
    set path [description array_keys [string cat {
cell = "gm_cell"
layout = "} [file join $::root build layout gm_cell.gds] {"
schematic = "} [file join $::root build xschem gm_cell.spice] {"
[[array]]
devices = ["M5", "M6"]
spacing = 2
}]]
    lassign [matching $path] status output
    list $status [string match "*array 1: unknown key spacing*" $output]
} -result {2 1}

cleanupTests
