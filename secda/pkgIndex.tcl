package ifneeded secda 0.1 [list source [file join $dir secda.tcl]]
