source [file join [file dirname [info script]] lib.tcl]

# SECDA's operating point of every sized device of padbuf_core against ngspice on the schematic
test padbuf-prediction-1 {the prediction check of padbuf passes} -body {
    set failed [catch {exec tclsh [file join $::root bin secda] check padbuf 2>@1} output]
    foreach line [split $output \n] {
        if {[string match FAIL* $line] || [string match "prediction check*" $line]} {
            puts "| $line"
        }
    }
    set failed
} -result 0

cleanupTests
