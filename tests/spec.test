source [file join [file dirname [info script]] lib.tcl]

set cases [file join $::root tests cases]
set limits [::secda::spec::limits [file join $cases limits_small.toml]]

proc targets {body} {
    return [dict create _file test.spec targets $body]
}

test spec-read-1 {a spec is a dict whose expressions run in the safe interpreter} -body {
    set spec [::secda::spec::read [file join $cases spec_good.spec]]
    list [dict get $spec block] [::secda::spec::number $spec tail_current]
} -result {small 2e-5}

test spec-read-2 {a spec that is no dict fails with its file} -body {
    ::secda::spec::read [file join $cases spec_unbalanced.spec]
} -returnCodes error -match glob -result {*spec_unbalanced.spec: *}

test spec-read-3 {a spec cannot open files} -body {
    ::secda::spec::read [file join $cases spec_unsafe.spec]
} -returnCodes error -match glob -result {*spec_unsafe.spec: invalid command name "open"}

test spec-read-4 {a missing spec file fails} -body {
    ::secda::spec::read [file join $cases nothing.spec]
} -returnCodes error -match glob -result {*nothing.spec: specification missing*}

test spec-item-1 {a missing key names the file and the item} -body {
    ::secda::spec::item [::secda::spec::read [file join $cases spec_good.spec]] pair gmid
} -returnCodes error -match glob -result {*spec_good.spec: missing item pair/gmid}

test spec-item-2 {a word where a number belongs fails} -body {
    ::secda::spec::number [dict create _file x.spec a {b many}] a b
} -returnCodes error -result {x.spec: item a/b = 'many' is not a number}

test spec-limits-1 {targets inside the limits pass} -body {
    ::secda::spec::compare [targets {gain {min 44} offset {min -9 max 9}}] $limits
} -result {}

test spec-limits-2 {a min target just below its limit fails} -body {
    ::secda::spec::compare [targets {gain {min 39.99} offset {min -9 max 9}}] $limits
} -result {{test.spec: target gain min = 39.99 is looser than the limit 40}}

test spec-limits-3 {a max target just above its limit fails, and so does a low min} -body {
    ::secda::spec::compare [targets {gain {min 44} offset {min -12.01 max 12.01}}] $limits
} -result {{test.spec: target offset min = -12.01 is looser than the limit -12} {test.spec: target offset max = 12.01 is looser than the limit 12}}

test spec-limits-4 {a target that drops a bound of its limit fails} -body {
    ::secda::spec::compare [targets {gain {min 44} offset {max 9}}] $limits
} -result {{test.spec: target offset has no min, the limit has min = -12}}

test spec-limits-5 {a binding row without a target fails; a stretch row may have none} -body {
    ::secda::spec::compare [targets {gain {min 44}}] $limits
} -result {{test.spec: binding row offset has no target}}

test spec-limits-6 {a target of no row fails} -body {
    ::secda::spec::compare [targets {gain {min 44} offset {min -9 max 9} speed {min 1}}] $limits
} -result {{test.spec: target speed has no row in the locked limits}}

test spec-limits-7 {a garbled limits file fails} -body {
    set path [file join [scratch limits] bad.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\nname = "
    close $channel
    ::secda::spec::limits $path
} -returnCodes error -match glob -result {*bad.toml: cannot read the limits*}

test spec-limits-8 {the error amplifier's targets are inside its locked limits} -body {
    set spec [::secda::spec::read [file join $::root blocks cmfb_amp cmfb_amp.spec]]
    ::secda::spec::compare $spec [::secda::spec::limits [file join $::root signoff cmfb_amp.limits.toml]]
} -result {}

# a spec as the procedure sees it, read from text
proc spec_of {text} {
    set path [file join [scratch spec-used] used.spec]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [::secda::spec::read $path]
}

set used_text {
block small
limits signoff/small.limits.toml
lag {segments 4 width 0.5}
pair {model sg13_hv_nmos lengths {1 2}}
targets {
    gain {min 44 margin "4 dB inside"}
    offset {min -9 max 9}
}
}

test spec-unused-1 {a spec whose keys were all read and targets all judged has no problem} -body {
    set spec [spec_of $used_text]
    foreach path {block limits {lag segments} {lag width} pair} {
        ::secda::spec::item $spec {*}$path
    }
    ::secda::spec::judge $spec gain 45
    ::secda::spec::judge $spec offset {-3 3}
    ::secda::spec::unused $spec
} -result {}

test spec-unused-2 {a key never read is named with its file, at the top and below a read key} -body {
    set spec [spec_of $used_text]
    foreach path {block {lag segments} pair} {
        ::secda::spec::item $spec {*}$path
    }
    ::secda::spec::judge $spec gain 45
    ::secda::spec::judge $spec offset {-3 3}
    ::secda::spec::unused $spec
} -match glob -result {{*used.spec: unknown key limits (the procedure never reads it)} {*used.spec: unknown key lag/width (the procedure never reads it)}}

test spec-unused-3 {a target bound never judged is refused as unused} -body {
    set spec [spec_of $used_text]
    foreach path {block limits lag pair} {
        ::secda::spec::item $spec {*}$path
    }
    ::secda::spec::judge $spec gain 45
    ::secda::spec::unused $spec
} -match glob -result {{*used.spec: target offset min = -9 is not used by the procedure; remove it or size for it} {*used.spec: target offset max = 9 is not used by the procedure; remove it or size for it}}

test spec-unused-4 {an unknown key inside a target is refused} -body {
    set spec [spec_of [string map {{min 44 margin} {min 44 typical 50 margin}} $used_text]]
    foreach path {block limits lag pair} {
        ::secda::spec::item $spec {*}$path
    }
    ::secda::spec::judge $spec gain 45
    ::secda::spec::judge $spec offset 0
    ::secda::spec::unused $spec
} -match glob -result {{*used.spec: unknown key targets/gain/typical (a target has min, max and margin)}}

test spec-unused-5 {reading a spec again forgets what was read before} -body {
    set spec [spec_of $used_text]
    ::secda::spec::item $spec block
    set spec [::secda::spec::read [dict get $spec _file]]
    lindex [::secda::spec::unused $spec] 0
} -match glob -result {*used.spec: unknown key block (the procedure never reads it)}

test spec-judge-1 {a figure just past a min target misses it, just inside meets it} -body {
    set spec [spec_of $used_text]
    lmap value {43.99 44.01} {format %.2f [dict get [::secda::spec::judge $spec gain $value] margin]}
} -result {-0.01 0.01}

test spec-judge-2 {the worst value against both bounds, in both orders} -body {
    set spec [spec_of $used_text]
    set a [::secda::spec::judge $spec offset {-9.5 3}]
    set b [::secda::spec::judge $spec offset {3 -9.5}]
    list [dict get $a value] [dict get $a bound] [dict get $b value] [dict get $b bound] [format %.2f [dict get $a margin]]
} -result {-9.5 min -9.5 min -0.50}

test spec-judge-3 {the unit of the target's row goes with the verdict} -body {
    set spec [spec_of $used_text]
    dict set spec _units gain dB
    dict get [::secda::spec::judge $spec gain 45] unit
} -result dB

test spec-judge-4 {a garbled figure, no figure and a missing target fail} -body {
    set spec [spec_of $used_text]
    list [catch {::secda::spec::judge $spec gain many} one] $one [catch {::secda::spec::judge $spec gain {}} two] $two \
        [catch {::secda::spec::judge $spec speed 1} three] $three
} -match glob -result {1 {*used.spec: target gain judged on 'many', which is not a number} 1 {*used.spec: target gain judged on no value} 1 {*used.spec: no target speed}}

test spec-judge-5 {a target without bounds, or with a word for a bound, fails} -body {
    set spec [spec_of [string map {{min 44 margin "4 dB inside"} {margin "none"}} $used_text]]
    set other [spec_of [string map {{min 44 margin} {min many margin}} $used_text]]
    list [catch {::secda::spec::judge $spec gain 45} one] $one [catch {::secda::spec::judge $other gain 45} two] $two
} -match glob -result {1 {*used.spec: target gain has neither min nor max} 1 {*used.spec: target gain min = 'many' is not a number}}

cleanupTests
