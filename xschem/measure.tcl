# measure NAME: the text of benches/measure/NAME.ctl, for a bench's code block

namespace eval ::measure {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] benches measure]
}

# A bench calls this inside tcleval(...), which xschem runs through subst, so the bench's own
# lines there must write \[ and \$name for a literal [ or $name. The returned text is not
# substituted again. A failed tcleval leaves a lone ? in the netlist, and benches/netlist.sh
# refuses such a netlist.
proc measure {name} {
    set path [file join $::measure::folder $name.ctl]
    if {![file readable $path]} {
        error "measure: no fragment $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trimright $text \n]
}
