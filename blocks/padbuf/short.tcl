# Pad buffer sizing: the short bench runs on the search's best candidates, the pick on their
# figures, and the largest source resistance at which THD holds its row

# figures that each short bench prints
variable short_names {
    thd {thd_db thd_pct}
    thd_rs {thd_db thd_pct}
    ac_rs {gain_3mhz_db bw_mhz peak_db}
    startup {settle_us settle_miss_mv}
    twocell {residual_uv thd_pct thd_db gain_db}
}

# the subcircuits that the pad buffer's decks hold, all replaced by the candidate's netlist
variable short_cells {padbuf padbuf_core gm_cell cmfb_amp}

# fields of the kit devices and their unit suffixes, as setsizes writes them
variable short_fields {
    sg13_hv_nmos {w u l u ng {}}
    sg13_hv_pmos {w u l u ng {}}
    rppd {w e-6 l e-6 b {}}
    cap_cmim {w e-6 l e-6}
}

# lines that void a run, among them ngspice's report of a transient held at its point count
variable short_faults {(?i)\merror\M|timestep too small|aborted|fatal|simulation interrupted|condition met}

# Figures of one run: each name printed once as "name = number", no ngspice error and a clean exit
proc short_parse {log names source {status 0}} {
    variable short_faults
    if {$status != 0} {
        error "$source: ngspice exited with status $status"
    }
    set figures [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        set text [string trim $line]
        if {[regexp $short_faults $text]} {
            error "$source line $number: $text"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $text -> name value] || $name ni $names} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$source line $number: $name is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            error "$source line $number: $name printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$source: no $name in the run"
        }
    }
    return $figures
}

# The netlist of the schematic with the sizes of one set of devices in place of those drawn in
# cell. Every kit device of the cell must have a size and every size a device.
proc short_netlist {template devices {cell padbuf_core}} {
    variable short_fields
    set out {}
    set inside 0
    set found 0
    set seen {}
    foreach line [split $template \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "+"} {
            error "netlist: continuation line in $cell: $line"
        } elseif {$inside && [string index $first 0] eq "x"} {
            set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
            if {[dict exists $short_fields $model]} {
                set name [string toupper [string range [lindex $words 0] 1 end]]
                if {![dict exists $devices $name]} {
                    error "netlist: $name is drawn in $cell but has no size"
                }
                set entry [dict get $devices $name]
                if {[dict get $entry model] ne $model} {
                    error "netlist: $name is drawn as $model but sized as [dict get $entry model]"
                }
                dict for {key suffix} [dict get $short_fields $model] {
                    set value [dict get $entry $key]
                    set text $value
                    if {$suffix ne ""} {
                        set text [format %.10g $value]$suffix
                    }
                    if {[regsub -all "(\\s)$key=\\S+" $line "\\1$key=$text" line] != 1} {
                        error "netlist: $name has no single $key= to set"
                    }
                }
                lappend seen $name
            }
        }
        lappend out $line
    }
    if {!$found} {
        error "netlist: no subcircuit $cell"
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {
            error "netlist: $name has a size but is not drawn in $cell"
        }
    }
    return [join $out \n]
}

# one subcircuit of a netlist, from .subckt to .ends
proc short_subcircuit {text cell} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend out $line
            if {[string tolower [lindex $words 0]] eq ".ends"} {
                return [join $out \n]\n
            }
        }
    }
    error "netlist: no complete subcircuit $cell"
}

# A bench deck on a candidate's netlist. The deck's own copies of the cells are dropped and the
# netlist is included in their place; the header follows the title line, and the tail comes
# just before .end, so its .param lines win.
proc short_deck {text cells netlist header tail} {
    set lines [split [string trimright $text \n] \n]
    set out [list [lindex $lines 0] {*}$header]
    set inside ""
    set dropped {}
    set ended 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$inside ne ""} {
            if {$first eq ".ends"} {
                set inside ""
            }
            continue
        }
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] in $cells} {
            set inside [string tolower [lindex $words 1]]
            lappend dropped $inside
            continue
        }
        if {$first eq ".end"} {
            lappend out ".include $netlist" {*}$tail
            set ended 1
        }
        lappend out $line
    }
    if {$inside ne ""} {
        error "deck: subcircuit $inside has no .ends"
    }
    foreach cell $cells {
        if {[string tolower $cell] ni $dropped} {
            error "deck: no subcircuit $cell to replace"
        }
    }
    if {!$ended} {
        error "deck: no .end"
    }
    return [join $out \n]\n
}

# Every transient of the control block stopped after a count of time points. ngspice then
# reports the run as interrupted, which short_parse refuses, so a run that would not finish is
# an error and never a pass.
proc short_bound {text points} {
    if {![string is integer -strict $points] || $points < 1} {
        error "deck: '$points' time points is not a positive whole number"
    }
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".control"} {
            set inside 1
        } elseif {$first eq ".endc"} {
            set inside 0
        } elseif {$first eq ".tran"} {
            error "deck: a .tran card, which the control block cannot bound"
        } elseif {$inside && $first eq "tran"} {
            lappend out "stop after $points"
        }
        lappend out $line
    }
    return [join $out \n]
}

# the deck's source resistors Rinp and Rinn set to one value
proc short_source {text resistance} {
    set count 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(rin[pn]\s+\S+\s+\S+\s+)\S+(.*)$} $line -> head rest]} {
            set line "$head[format %g $resistance]$rest"
            incr count
        }
        lappend out $line
    }
    if {$count != 2} {
        error "deck: $count source resistors Rinp, Rinn where 2 were expected"
    }
    return [join $out \n]
}

# model lines and parameters of one corner, as signoff gives them, with a mismatch draw when a
# seed is given
proc short_corner {corner options {seed ""}} {
    set mismatch [expr {$seed eq "" ? "" : "_mismatch"}]
    set header [list ".lib cornerMOShv.lib mos_[dict get $corner process]$mismatch" \
        ".lib cornerRES.lib res_[dict get $corner res]" ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]"]
    if {$options ne ""} {
        lappend header ".options $options"
    }
    if {$seed ne ""} {
        lappend header ".options seed=$seed"
    }
    return [list $header [list ".param vdd=[dict get $corner vdd]"]]
}

# A run: its deck and the files beside it, keyed by the hash of all their text, so that a change
# to any of them makes a new key.
proc short_job {label names deck files} {
    set text $deck
    foreach name [lsort [dict keys $files]] {
        append text "\n** $name\n" [dict get $files $name]
    }
    set key [lindex [exec sha256sum << $text] 0]
    return [dict create key $key label $label names $names deck $deck files $files]
}

# the runs of one candidate, each a job of short_job with its step, corner and point
proc short_jobs {name netlist decks corners short itail} {
    variable short_cells
    variable short_names
    set root [pwd]/
    set netlist [string map [list $root ""] $netlist]
    set cell [short_subcircuit $netlist gm_cell]
    set jobs {}
    foreach {bench where} [list thd [dict get $short thd_corners] startup [dict get $short startup_corners] \
            ac_rs [dict get $short rs_corner] thd_rs [dict get $short rs_corner]] {
        foreach corner $where {
            lassign [short_corner [dict get $corners $corner] [dict get $short options]] header tail
            set deck [short_bound [short_deck [dict get $decks $bench] $short_cells padbuf.spice $header $tail] \
                [dict get $short time_points]]
            if {$bench ne "thd_rs"} {
                lappend jobs [dict create step $bench corner $corner point "" job \
                    [short_job "$bench $corner" [dict get $short_names $bench] $deck [dict create padbuf.spice $netlist]]]
                continue
            }
            foreach resistance [dict get $short resistances] {
                set sourced [short_source $deck $resistance]
                lappend jobs [dict create step $bench corner $corner point $resistance job \
                    [short_job "$bench $corner [format %g $resistance] ohm" [dict get $short_names $bench] $sourced \
                    [dict create padbuf.spice $netlist]]]
            }
        }
    }
    for {set sample 0} {$sample < [dict get $short samples]} {incr sample} {
        set seed [expr {[dict get $short seed] + $sample}]
        lassign [short_corner [dict get $corners tt] "" $seed] header tail
        lappend tail ".param itail=[format %.6g $itail]"
        set deck [short_bound [short_deck [dict get $decks twocell] gm_cell gm_cell.spice $header $tail] \
            [dict get $short time_points]]
        lappend jobs [dict create step twocell corner tt point $seed job \
            [short_job "twocell tt seed $seed itail [format %.6g $itail]" [dict get $short_names twocell] $deck \
            [dict create gm_cell.spice $cell]]]
    }
    return $jobs
}

# The figures of the committed runs, a dict of key -> label and figures. Lines are "KEY LABEL
# name=value ...", the label in braces; a line that reads otherwise, or a key given twice, is refused.
proc short_fixture_read {path} {
    if {![file exists $path]} {
        return [dict create]
    }
    set text [short_file $path]
    set entries [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([0-9a-f]{64}) \{([^{}]+)\}((?: [A-Za-z_][A-Za-z0-9_]*=\S+)+)$} $line -> key label pairs]} {
            error "$path line $number: not a run's key, label and figures: $line"
        }
        if {[dict exists $entries $key]} {
            error "$path line $number: $key given twice"
        }
        set figures [dict create]
        foreach pair [string trim $pairs] {
            lassign [split $pair =] name value
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path line $number: $name is '$value', not a number"
            }
            if {[dict exists $figures $name]} {
                error "$path line $number: $name given twice"
            }
            dict set figures $name [expr {double($value)}]
        }
        dict set entries $key [dict create label $label figures $figures]
    }
    return $entries
}

proc short_fixture_write {path entries} {
    set lines [list "# Figures of the pad buffer's short runs, generated by secda size padbuf (make short runs them all again)." \
        "# Each line is the sha256 of a run's deck and netlist, its label and what it printed."]
    foreach key [lsort -command [list apply {{entries a b} {
            string compare [dict get $entries $a label]$a [dict get $entries $b label]$b}} $entries] [dict keys $entries]] {
        set pairs [lmap {name value} [dict get $entries $key figures] {format %s=%.10g $name $value}]
        lappend lines "$key {[dict get $entries $key label]} [join $pairs { }]"
    }
    set text [join $lines \n]\n
    if {[file exists $path]} {
        if {[short_file $path] eq $text} {
            return
        }
    }
    ::secda::write_file $path $text
}

# Figures of every job: from the fixture where a key matches and the entry holds exactly the
# names that the job prints, by the runner otherwise. Returns the
# figures by key, the keys that ran and the runs that failed.
proc short_figures {jobs known runner} {
    set results [dict create]
    set pending [dict create]
    foreach job $jobs {
        set key [dict get $job key]
        if {[dict exists $results $key] || [dict exists $pending $key]} {
            continue
        }
        if {[dict exists $known $key] &&
                [lsort [dict keys [dict get $known $key figures]]] eq [lsort [dict get $job names]]} {
            dict set results $key [dict get $known $key figures]
        } else {
            dict set pending $key $job
        }
    }
    set ran [dict keys $pending]
    set failures {}
    if {[llength $ran]} {
        lassign [{*}$runner [dict values $pending]] figures failures
        foreach key $ran {
            if {[dict exists $figures $key]} {
                dict set results $key [dict get $figures $key]
            } elseif {![llength $failures]} {
                error "short runs: no figures for [dict get $pending $key label]"
            }
        }
    }
    return [list $results $ran $failures]
}

# Every job in a folder of its own under base, jobs at a time, each ngspice on one thread. Returns
# the figures by key and a line for each run that failed. A run ends by its deck's own counts, its
# transients held to a count of time points by short_bound.
proc short_run {base jobs_at_once jobs} {
    variable short_active
    variable short_event
    if {![string is integer -strict $jobs_at_once] || $jobs_at_once < 1} {
        error "short runs: '$jobs_at_once' jobs at once is not a positive whole number"
    }
    set spiceinit [file join [::secda::ngspice::kit_root] libs.tech ngspice .spiceinit]
    set saved [array get ::env]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    array unset short_active
    set queue $jobs
    set results [dict create]
    set failures {}
    set short_event {}
    try {
        while {[llength $queue] || [array size short_active]} {
            while {[llength $queue] && [array size short_active] < $jobs_at_once} {
                set queue [lassign $queue job]
                set key [dict get $job key]
                set folder [file join $base [string range $key 0 15]]
                file delete -force $folder
                file mkdir $folder
                file copy -force $spiceinit [file join $folder .spiceinit]
                ::secda::write_file [file join $folder run.sp] [dict get $job deck]
                dict for {name text} [dict get $job files] {
                    ::secda::write_file [file join $folder $name] $text
                }
                cd $folder
                set channel [open |[list ngspice -b run.sp 2>@1] r]
                cd $here
                fconfigure $channel -blocking 0
                set short_active($key) [dict create channel $channel folder $folder names [dict get $job names] \
                    label [dict get $job label] log ""]
                fileevent $channel readable [list [namespace current]::short_read $key]
            }
            vwait [namespace current]::short_event
            foreach {key outcome} $short_event {
                if {[dict exists $outcome failure]} {
                    lappend failures [dict get $outcome failure]
                } else {
                    dict set results $key [dict get $outcome figures]
                }
            }
            set short_event {}
        }
    } finally {
        cd $here
        foreach name {PDK OMP_NUM_THREADS} {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
    return [list $results $failures]
}

proc short_read {key} {
    variable short_active
    variable short_event
    set run $short_active($key)
    set channel [dict get $run channel]
    dict append run log [read $channel]
    if {![eof $channel]} {
        set short_active($key) $run
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set path [file join [dict get $run folder] run.log]
    ::secda::write_file $path [dict get $run log]
    if {[catch {short_parse [dict get $run log] [dict get $run names] $path $status} figures]} {
        set outcome [dict create failure "[dict get $run label]: $figures"]
    } else {
        set outcome [dict create figures $figures]
    }
    unset short_active($key)
    lappend short_event $key $outcome
}

# mean and 3 sigma figures of the sampled static THD (%) and gain (dB), as the pair solver
# gives them: THD mean + 3 sigma, gain |mean| + 3 sigma
proc short_static {samples} {
    if {[llength $samples] < 2} {
        error "static figures: [llength $samples] samples"
    }
    lassign [::secda::pair::moments [lmap sample $samples {dict get $sample thd_pct}]] thd_mean thd_sigma
    lassign [::secda::pair::moments [lmap sample $samples {dict get $sample gain_db}]] gain_mean gain_sigma
    return [dict create thd_mean $thd_mean thd_sigma $thd_sigma thd_3sigma [expr {$thd_mean + 3.0 * $thd_sigma}] \
        gain_mean $gain_mean gain_sigma $gain_sigma gain_3sigma [expr {abs($gain_mean) + 3.0 * $gain_sigma}] \
        samples [llength $samples]]
}

# THD at one source resistance, from pairs of resistance and THD; the resistances compare as numbers
proc short_at {points resistance} {
    foreach point $points {
        if {[lindex $point 0] == $resistance} {
            return [lindex $point 1]
        }
    }
    error "short runs: no THD through [format %g $resistance] ohm"
}

# The thd_rs deck at 0 ohm is the thd deck with a source of its own, so at a corner where both
# ran they must agree. A setting of the resistors gone wrong shows here.
proc short_agree {bench corner} {
    if {![dict exists $bench thd $corner] || ![dict exists $bench thd_rs $corner]} {
        return
    }
    foreach point [dict get $bench thd_rs $corner] {
        lassign $point resistance thd
        if {$resistance == 0 && abs($thd - [dict get $bench thd $corner]) > 0.1} {
            error [format "short runs: THD at %s reads %.2f dB through 0 ohm and %.2f dB from the thd deck" $corner $thd \
                [dict get $bench thd $corner]]
        }
    }
}

# The largest source resistance up to which THD holds the limit at every resistance tried, from
# pairs of resistance and THD (dB); an empty result when the least resistance misses.
proc short_largest_source {points limit} {
    if {![llength $points]} {
        error "source resistance: no THD figure"
    }
    set largest ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point resistance thd
        if {![string is double -strict $thd]} {
            error "source resistance: THD at $resistance ohm is '$thd'"
        }
        if {$thd > $limit} {
            break
        }
        set largest $resistance
    }
    return $largest
}

# The pick among candidates, each a dict of name, rows (as the search judges them) and cost:
# the cheapest that meets every row, or else the one with fewest rows missed and then the
# largest least relative margin, with the reason in words. Rows named in yield count only
# between candidates that tie on the others, as in the search.
proc short_pick {candidates {yield {}}} {
    if {![llength $candidates]} {
        error "pick: no candidate"
    }
    set meeting [lmap candidate $candidates {expr {[::secda::search::least $candidate] >= 0 ? $candidate : [continue]}}]
    if {[llength $meeting]} {
        set chosen [lindex $meeting 0]
        foreach candidate [lrange $meeting 1 end] {
            if {[dict get $candidate cost] < [dict get $chosen cost]} {
                set chosen $candidate
            }
        }
        set others [lmap candidate $meeting {expr {$candidate eq $chosen ? [continue] :
            [format "%s %.4g mA" [dict get $candidate name] [dict get $candidate cost]]}}]
        set reason [format "%s meets every row and draws the least current of those that do (%.4g mA%s)" \
            [dict get $chosen name] [dict get $chosen cost] [expr {[llength $others] ? ", against [join $others {, }]" : ""}]]
        return [dict create chosen $chosen reason $reason]
    }
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[::secda::search::better $candidate $chosen $yield]} {
            set chosen $candidate
        }
    }
    set picked $chosen
    if {[llength $yield]} {
        set candidates [lmap candidate $candidates {
            dict replace $candidate rows [dict filter [dict get $candidate rows] script {row verdict} {expr {$row ni $yield}}]}]
        set chosen [lindex $candidates [lsearch -exact [lmap candidate $candidates {dict get $candidate name}] [dict get $chosen name]]]
    }
    set counts [lmap candidate $candidates {format "%s %d" [dict get $candidate name] [::secda::search::misses $candidate]}]
    set counts "[lindex $counts 0] rows missed[join [lmap count [lrange $counts 1 end] {format ", %s" $count}] {}]"
    set tied [lmap candidate $candidates {expr {$candidate ne $chosen &&
        [::secda::search::misses $candidate] == [::secda::search::misses $chosen] ? $candidate : [continue]}}]
    if {![llength $tied]} {
        set reason "none meets every row ($counts), so [dict get $chosen name], which misses fewest"
        if {[llength $yield]} {
            append reason ", the rows given up first ([join $yield {, }]) left out"
        }
    } else {
        set margins [join [lmap candidate [concat [list $chosen] $tied] {
            lassign [short_least $candidate] row margin
            format "%s %.3g on %s" [dict get $candidate name] $margin $row}] ", "]
        set reason "none meets every row ($counts), and of those that miss fewest [dict get $chosen name]\
            has the largest least relative margin ($margins)"
        if {[llength $yield]} {
            append reason ", the rows given up first ([join $yield {, }]) left out"
        }
    }
    return [dict create chosen $picked reason $reason]
}

# the row with the least relative margin of a candidate, and that margin
proc short_least {candidate} {
    set least Inf
    set where ""
    dict for {name verdict} [dict get $candidate rows] {
        if {[dict get $verdict relative] < $least} {
            set least [dict get $verdict relative]
            set where $name
        }
    }
    return [list $where $least]
}

# the search's order: those that meet every row by cost, then the near misses, best first
proc short_ranked {tried {yield {}}} {
    set evaluated [lmap candidate $tried {expr {[dict exists $candidate failure] ? [continue] : $candidate}}]
    return [lsort -command [list apply {{yield a b} {
        set meets_a [expr {[::secda::search::least $a] >= 0}]
        set meets_b [expr {[::secda::search::least $b] >= 0}]
        if {$meets_a != $meets_b} {
            return [expr {$meets_a ? -1 : 1}]
        }
        if {$meets_a} {
            return [expr {[dict get $a cost] < [dict get $b cost] ? -1 : [dict get $a cost] > [dict get $b cost] ? 1 : 0}]
        }
        return [expr {[::secda::search::better $a $b $yield] ? -1 : [::secda::search::better $b $a $yield] ? 1 : 0}]
    }} $yield] $evaluated]
}

proc short_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the locked row's limit in the limits file, for the source resistance figure
proc short_row_limit {name bound} {
    variable spec
    foreach row [dict get [::secda::spec::limits [item $spec limits]] spec] {
        if {[dict get $row name] eq $name && [dict exists $row $bound]} {
            return [dict get $row $bound]
        }
    }
    error "[item $spec limits]: no $bound of row $name"
}

# The rows of a candidate with the benches' figures in place of the model's wherever a short
# run gave one: THD at its corners, start-up at all, the 5 kOhm rows at their corner, and the
# static part of the mismatch rows at tt. THD through 5 kOhm is a row of the benches alone.
proc short_rows {candidate bench} {
    variable spec
    variable corner_names
    variable rsource
    set figures [dict get $candidate data figures]
    set rows [dict get $candidate rows]
    set thd {}
    set settle {}
    set bw_rs {}
    set gain_rs {}
    set thd_mismatch {}
    set gain_mismatch {}
    foreach name $corner_names {
        set values [dict get $figures $name]
        set dynamic [dict get $values thd_dynamic]
        lappend thd [expr {[dict exists $bench thd $name] ? [dict get $bench thd $name] : 20 * log10($dynamic)}]
        lappend settle [expr {[dict exists $bench startup $name] ? [dict get $bench startup $name] : [dict get $values settle_us]}]
        if {[dict exists $bench ac_rs $name]} {
            lappend bw_rs [dict get $bench ac_rs $name bw_mhz]
            lappend gain_rs [expr {abs([dict get $bench ac_rs $name gain_3mhz_db])}]
        } else {
            lappend bw_rs [expr {[dict get $values bw_rs] / 1e6}]
            lappend gain_rs [expr {abs([dict get $values gain_rs])}]
        }
        if {$name eq "tt"} {
            lappend thd_mismatch [expr {100 * hypot($dynamic, [dict get $bench static thd_3sigma] / 100)}]
            lappend gain_mismatch [expr {abs([dict get $values gain]) + [dict get $bench static gain_3sigma]}]
        } else {
            lappend thd_mismatch [expr {100 * hypot($dynamic, [dict get $values thd_static])}]
            lappend gain_mismatch [expr {abs([dict get $values gain]) + [dict get $values gain_sigma3]}]
        }
    }
    set thd_5k [lmap {corner points} [dict get $bench thd_rs] {
        short_at $points $rsource
    }]
    dict set rows thd [judge $spec thd $thd]
    dict set rows startup [judge $spec startup $settle]
    dict set rows bandwidth_rs [::secda::search::bound bandwidth_rs $bw_rs min 30 MHz]
    dict set rows gain_3mhz_rs [::secda::search::bound gain_3mhz_rs $gain_rs max 0.1 dB]
    dict set rows thd_5k [::secda::search::bound thd_5k $thd_5k max [short_row_limit thd max] dB]
    dict set rows thd_mismatch [::secda::search::bound thd_mismatch $thd_mismatch max 0.1 %]
    dict set rows gain_mismatch [::secda::search::bound gain_mismatch $gain_mismatch max 0.1 dB]
    return $rows
}

# One step of the pick: the candidate with fewest of the step's rows missed, then the largest
# least relative margin over them, and the reason with each candidate's figures.
proc short_step {candidates rows describe} {
    set best ""
    foreach candidate $candidates {
        set step [dict create name [dict get $candidate name] rows [dict filter [dict get $candidate rows] script {row verdict} {
            expr {$row in $rows}}]]
        if {$best eq "" || [::secda::search::better $step $best]} {
            set best $step
        }
    }
    set words [join [lmap candidate $candidates {format "%s %s" [dict get $candidate name] [{*}$describe $candidate]}] ", "]
    set misses [::secda::search::misses $best]
    set margin [::secda::search::least $best]
    set reason [format "%s on %s (%s), with %s and then the largest least relative margin, %.3g" [dict get $best name] \
        [join $rows {, }] $words [expr {$misses ? "the fewest rows missed ($misses of [llength $rows])" : "every row met"}] $margin]
    return [dict create chosen [dict get $best name] reason $reason]
}

proc short_worst {values} {
    set worst ""
    dict for {corner value} $values {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# Short runs on the best candidates of the search, in its order, and the pick on their figures.
proc short_stage {ranked {yield {}}} {
    variable spec
    variable corners
    variable corner_names
    variable rsource
    variable cell_finger_max
    variable cell_unit_fingers
    set short [dict create]
    foreach key {thd_corners startup_corners rs_corner resistances} {
        dict set short $key [item $spec short $key]
    }
    foreach key {candidates samples seed time_points} {
        dict set short $key [number $spec short $key]
    }
    dict set short options [item $spec short options]
    set path [item $spec short runs]
    set base [file join build secda padbuf short]
    foreach key {thd_corners startup_corners rs_corner} {
        foreach name [dict get $short $key] {
            if {$name ni $corner_names} {
                error "short $key: $name is no locked corner"
            }
        }
    }
    if {![llength [lmap resistance [dict get $short resistances] {expr {$resistance == $rsource ? 1 : [continue]}}]]} {
        error "short resistances: [dict get $short resistances] lack the source resistance $rsource"
    }
    set by_name [dict create]
    foreach corner $corners {
        dict set by_name [dict get $corner name] $corner
    }

    # the schematic's netlist, on which every candidate's sizes are set
    file delete -force [file join $base template]
    if {[catch {exec env NETLIST_DIR=[file join $base template] sh benches/netlist.sh block padbuf 2>@1} message]} {
        error "short runs: netlist of the schematic: $message"
    }
    set template [short_file [file join $base template padbuf.spice]]
    set decks [dict create]
    foreach {name file} {thd padbuf_thd thd_rs padbuf_thd_rs ac_rs padbuf_ac_rs startup padbuf_startup twocell gm_cell_twocell} {
        dict set decks $name [short_file [file join benches $file.sp]]
    }

    set letters {A B C D E F G H}
    set candidates {}
    set jobs {}
    foreach candidate [lrange $ranked 0 [expr {[dict get $short candidates] - 1}]] {
        set name [lindex $letters [llength $candidates]]
        set design [dict get $candidate data design]
        set own_cell [dict get $candidate data cell]
        set netlist [short_netlist [short_netlist $template [devices_of $design]] \
            [cell_devices $own_cell $cell_finger_max $cell_unit_fingers] gm_cell]
        ::secda::write_file [file join $base $name.spice] $netlist
        set itail [expr {[dict get $design ibias] * [dict get $own_cell tail_w] / [dict get $design w_b1]}]
        set own [short_jobs $name $netlist $decks $by_name $short $itail]
        lappend candidates [dict create name $name candidate $candidate jobs $own netlist $netlist]
        lappend jobs {*}[lmap job $own {dict get $job job}]
    }

    # figures from the committed runs where the deck and netlist are unchanged, ngspice otherwise
    set at_once [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 1}]
    set fixture [short_fixture_read $path]
    set started [clock milliseconds]
    lassign [short_figures $jobs $fixture [list short_run $base $at_once]] results ran failures
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set keys [lsort -unique [lmap job $jobs {dict get $job key}]]
    puts [format "secda: short runs: %d distinct of %d, %d read from %s, %d run in %.0f s, %s at once" \
        [llength $keys] [llength $jobs] [expr {[llength $keys] - [llength $ran]}] $path [llength $ran] $seconds $at_once]

    # Runs that finished are kept even when others failed, so they need not run again.
    set entries [dict create]
    foreach job $jobs {
        if {[dict exists $results [dict get $job key]]} {
            dict set entries [dict get $job key] [dict create label [dict get $job label] figures [dict get $results [dict get $job key]]]
        }
    }
    short_fixture_write $path $entries
    if {[llength $failures]} {
        error "short runs: [llength $failures] of [llength $ran] failed:\n[join $failures \n]"
    }

    # each candidate's bench figures and rows
    set judged {}
    foreach entry $candidates {
        set bench [dict create thd {} startup {} ac_rs {} thd_rs {}]
        set samples {}
        foreach job [dict get $entry jobs] {
            set figures [dict get $results [dict get $job job key]]
            set corner [dict get $job corner]
            switch [dict get $job step] {
                thd {dict set bench thd $corner [dict get $figures thd_db]}
                startup {dict set bench startup $corner [dict get $figures settle_us]}
                ac_rs {dict set bench ac_rs $corner $figures}
                thd_rs {
                    set points [expr {[dict exists $bench thd_rs $corner] ? [dict get $bench thd_rs $corner] : {}}]
                    lappend points [list [dict get $job point] [dict get $figures thd_db]]
                    dict set bench thd_rs $corner $points
                }
                twocell {lappend samples $figures}
            }
        }
        dict set bench static [short_static $samples]
        short_agree $bench [dict get $short rs_corner]
        set candidate [dict get $entry candidate]
        lappend judged [dict create name [dict get $entry name] label [::secda::search::label $candidate] \
            candidate $candidate bench $bench netlist [dict get $entry netlist] \
            rows [short_rows $candidate $bench] model_rows [dict get $candidate rows] cost [dict get $candidate cost]]
    }

    # the steps and the pick
    set rs_corner [dict get $short rs_corner]
    set steps [dict create]
    set here [namespace current]
    dict set steps THD [short_step $judged thd [list apply [list {candidate} {
        lassign [short_worst [dict get $candidate bench thd]] corner value
        format "%.2f dB at %s" $value $corner} $here]]]
    dict set steps start-up [short_step $judged startup [list apply [list {candidate} {
        lassign [short_worst [dict get $candidate bench startup]] corner value
        format "%.3g us at %s" $value $corner} $here]]]
    dict set steps {5 kOhm} [short_step $judged {gain_3mhz_rs bandwidth_rs thd_5k} [list apply [list {rsource candidate} {
        set ac [lindex [dict values [dict get $candidate bench ac_rs]] 0]
        set thd [short_at [lindex [dict values [dict get $candidate bench thd_rs]] 0] $rsource]
        format "%.3f dB and %.1f MHz, THD %.2f dB" [dict get $ac gain_3mhz_db] [dict get $ac bw_mhz] $thd} $here] $rsource]]
    dict set steps {static mismatch} [short_step $judged {thd_mismatch gain_mismatch} [list apply [list {candidate} {
        format "%.3f %% and %.3f dB at 3 sigma" [dict get $candidate bench static thd_3sigma] \
            [dict get $candidate bench static gain_3sigma]} $here]]]
    set pick [short_pick $judged $yield]
    set chosen [dict get $pick chosen]

    # largest source resistance at which the chosen design holds the THD row
    set limit [short_row_limit thd max]
    set points [dict get $chosen bench thd_rs $rs_corner]
    set largest [short_largest_source $points $limit]

    return [dict create candidates $judged steps $steps pick $pick chosen $chosen limit $limit \
        rs_corner $rs_corner points [lsort -real -index 0 $points] largest $largest ran [llength $ran] seconds $seconds \
        settings $short]
}

# the trade table: the model's figures beside the benches' for each candidate, as rows of cells
proc short_trade {stage} {
    variable corner_names
    variable rsource
    set candidates [dict get $stage candidates]
    set rs_corner [dict get $stage rs_corner]
    set table [list [concat Figure [lmap candidate $candidates {dict get $candidate name}]]]
    set lines {
        {worst nominal THD, model at every corner (dB)} {
            set model [dict map {name values} $figures {expr {20 * log10([dict get $values thd_dynamic])}}]
            lassign [short_worst $model] corner value
            format "%.2f (%s)" $value $corner}
        {worst nominal THD, thd deck at its corners (dB)} {
            lassign [short_worst [dict get $bench thd]] corner value
            format "%.2f (%s)" $value $corner}
        {static THD at 3 sigma at tt, solver (%)} {format %.3f [expr {100 * [dict get $figures tt thd_static]}]}
        {static THD at 3 sigma at tt, two-cell bench (%)} {format %.3f [dict get $bench static thd_3sigma]}
        {static gain error at 3 sigma at tt, solver (dB)} {format %.4f [dict get $figures tt gain_sigma3]}
        {static gain error at 3 sigma at tt, two-cell bench (dB)} {format %.4f [dict get $bench static gain_3sigma]}
        {input capacitance a lead, Cff and the cell's gates, worst corner (pF)} {
            format %.3f [expr {1e12 * [::tcl::mathfunc::max {*}[lmap name $corner_names {
                expr {[dict get $stages $name differential cff] + [dict get $stages $name c_in]}}]]}]}
        {gain at 3 MHz through 5 kOhm, model (dB)} {format %.3f [dict get $figures $rs_corner gain_rs]}
        {gain at 3 MHz through 5 kOhm, bench (dB)} {format %.3f [dict get $bench ac_rs $rs_corner gain_3mhz_db]}
        {bandwidth through 5 kOhm, model (MHz)} {format %.1f [expr {[dict get $figures $rs_corner bw_rs] / 1e6}]}
        {bandwidth through 5 kOhm, bench (MHz)} {format %.1f [dict get $bench ac_rs $rs_corner bw_mhz]}
        {THD through 5 kOhm, bench (dB)} {
            format %.2f [short_at [dict get $bench thd_rs $rs_corner] $rsource]}
        {noise at ss_hot, model (uV)} {format %.1f [dict get $figures ss_hot noise_uv]}
        {worst start-up, model (us)} {lassign [short_worst [dict map {name values} $figures {dict get $values settle_us}]] corner value
            format "%.3g (%s)" $value $corner}
        {worst start-up, bench (us)} {lassign [short_worst [dict get $bench startup]] corner value
            format "%.3g (%s)" $value $corner}
        {worst supply current, model (mA)} {format %.3f [dict get $candidate cost]}
        {rows missed, model} {::secda::search::misses [dict get $candidate candidate]}
        {rows missed, with the benches' figures} {::secda::search::misses $candidate}
    }
    foreach {label script} $lines {
        set row [list $label]
        foreach candidate $candidates {
            set figures [dict get $candidate candidate data figures]
            set stages [dict get $candidate candidate data stages]
            set bench [dict get $candidate bench]
            lappend row [apply [list {candidate figures stages bench corner_names rs_corner rsource} $script [namespace current]] \
                $candidate $figures $stages $bench $corner_names $rs_corner $rsource]
        }
        lappend table $row
    }
    return $table
}

# a table of rows of cells as plain text, and as a reStructuredText list table
proc short_text {table} {
    set widths [lrepeat [llength [lindex $table 0]] 0]
    foreach row $table {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row $table {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc short_rst {table} {
    set out [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row $table {
        lappend out "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend out "     - $cell"
        }
    }
    return [join $out \n]
}
