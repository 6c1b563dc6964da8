# Layout library for the Magic block scripts

set layout_library [file dirname [file normalize [info script]]]
foreach part {geometry devices rings arrays routing passives} {
    source [file join $layout_library $part.tcl]
}
unset part
