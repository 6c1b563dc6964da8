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

cleanupTests
