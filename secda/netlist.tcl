# Devices of one subcircuit in a SPICE netlist

namespace eval ::secda::netlist {
    variable models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh cap_cmim}
}

# name (without the X prefix, upper case) -> model, nodes and parameters; calls of the
# subcircuits named in skip (blocks with their own check) are left out
proc ::secda::netlist::devices {file subckt {skip {}}} {
    variable models
    if {![file readable $file]} {
        error "$file: netlist missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$first eq "" || [string index $first 0] in {* ;}} {
            continue
        }
        if {[string index $first 0] ne "x"} {
            error "$file: element '[lindex $words 0]' in $subckt is not a kit device call"
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[string tolower $model] in [string tolower $skip]} {
            continue
        }
        if {[string tolower $model] ni $models} {
            error "$file: device [lindex $words 0] in $subckt uses '$model', which is no kit device"
        }
        set name [string toupper [string range [lindex $words 0] 1 end]]
        dict set devices $name [dict create model [string tolower $model] nodes $nodes parameters $parameters]
    }
    if {!$found} {
        error "$file: no subcircuit $subckt"
    }
    if {$inside} {
        error "$file: subcircuit $subckt has no .ends"
    }
    return $devices
}

# a SPICE number with a scale suffix
proc ::secda::netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text '\"{}]]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $lower -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "'$text' is not a SPICE number"
}
