source [file join [file dirname [info script]] lib.tcl]
source [file join $::root blocks padbuf compensation_probe.tcl]

# two copies of the core, as the loop and ac decks carry their own copies beside cells.spice
set core {* deck
.subckt padbuf_core vinp vinn voutp voutn
XRZ1 xp zp vss rppd w=1e-6 l=9.81e-6 m=1 b=0
XCC1 zp voutp cap_cmim w=34.75e-6 l=34.75e-6 m=1
XCF1 vinn xp cap_cmim w=32.05e-6 l=32.05e-6 m=1
XMD1 voutp xp vdd vdd sg13_hv_pmos w=210.7u l=0.45u ng=43 m=1
.ends padbuf_core
.subckt gm_cell inp inn outp outn vbn vss
XM2 outn inn sa vss sg13_hv_nmos w=11.2u l=10u ng=4 m=1
.ends
.subckt padbuf_core vinp vinn voutp voutn
XRZ1 xp zp vss rppd w=1e-6 l=9.81e-6 m=1 b=0
XCC1 zp voutp cap_cmim w=34.75e-6 l=34.75e-6 m=1
XCF1 vinn xp cap_cmim w=32.05e-6 l=32.05e-6 m=1
XMD1 voutp xp vdd vdd sg13_hv_pmos w=210.7u l=0.45u ng=43 m=1
.ends padbuf_core}

proc element_line {text element} {
    return [lsearch -all -inline -glob [split $text \n] "$element *"]
}

test compensation-probe-1 {the passive constants are those of padbuf.spec} -body {
    set spec [::secda::spec::read [file join $::root blocks padbuf padbuf.spec]]
    lmap {section key} {rppd sheet rppd end_resistance rppd width_bias cap_cmim area cap_cmim perimeter} \
        constant {sheet end width_bias area perimeter} {
        expr {[::secda::spec::number $spec $section $key] == [dict get $::padbuf::probe::passives $constant]}
    }
} -result {1 1 1 1 1}

# By hand: 1.5 fF/um2 * 34.75^2 um2 + 0.19 fF/um * 139 um = 1837.75 fF, and
# 260 Ohm * 9.81 / (1 + 0.006) + 70 Ohm um / 1 um = 2605.39 Ohm
test compensation-probe-2 {drawn values against the hand calculation} -body {
    list [format %.5g [::padbuf::probe::value $core padbuf_core XCC1]] \
        [format %.5g [::padbuf::probe::value $core padbuf_core XRZ1]] \
        [format %.5g [::padbuf::probe::value $core padbuf_core XMD1]]
} -result {1.8378e-12 2605.4 0.0002107}

test compensation-probe-3 {Cc halved, Rz doubled, in both copies of the core} -body {
    set text [::padbuf::probe::apply $core {{cap padbuf_core XCC1 0.5} {rppd padbuf_core XRZ1 2.0}}]
    set lines [concat [element_line $text XCC1] [element_line $text XRZ1]]
    list [llength $lines] [format %.5g [::padbuf::probe::value $text padbuf_core XCC1]] \
        [format %.5g [::padbuf::probe::value $text padbuf_core XRZ1]] [lindex $lines 0] [lindex $lines 2]
} -result {4 9.1888e-13 5210.8 {XCC1 zp voutp cap_cmim w=24.4984e-6 l=24.4984e-6 m=1} {XRZ1 xp zp vss rppd w=1e-6 l=19.8908e-6 m=1 b=0}}

test compensation-probe-4 {Cff drawn as Cc, and Cc as Cff: the reference is read before the edit} -body {
    set up [::padbuf::probe::apply $core {{cap padbuf_core XCF1 1.0 XCC1}}]
    set down [::padbuf::probe::apply $core {{cap padbuf_core XCC1 1.0 XCF1}}]
    list [format %.5g [::padbuf::probe::value $up padbuf_core XCF1]] [format %.5g [::padbuf::probe::value $down padbuf_core XCC1]]
} -result {1.8378e-12 1.5652e-12}

test compensation-probe-5 {width with the finger count, length alone, area in both} -body {
    set text [::padbuf::probe::apply $core {{width padbuf_core XMD1 1.2} {area gm_cell XM2 2.0}}]
    set pair [::padbuf::probe::apply $core {{length gm_cell XM2 1.25}}]
    list [lindex [element_line $text XMD1] 0] [lindex [element_line $text XM2] 0] [lindex [element_line $pair XM2] 0]
} -result {{XMD1 voutp xp vdd vdd sg13_hv_pmos w=252.84u l=0.45u ng=52 m=1} {XM2 outn inn sa vss sg13_hv_nmos w=15.8392u l=14.1421u ng=6 m=1} {XM2 outn inn sa vss sg13_hv_nmos w=11.2u l=12.5u ng=4 m=1}}

test compensation-probe-6 {an element or subcircuit that is not there fails, unless the text may lack the subcircuit} -body {
    list [catch {::padbuf::probe::apply $core {{cap padbuf_core XCC9 0.5}}} one] $one \
        [catch {::padbuf::probe::apply $core {{width cmfb_amp XM1 0.5}}} two] $two \
        [string equal [::padbuf::probe::apply $core {{width cmfb_amp XM1 0.5}} 0] $core] \
        [catch {::padbuf::probe::apply $core {{cap padbuf_core XCF1 1.0 XCC9}}} three] $three
} -result {1 {no element XCC9 in .subckt padbuf_core} 1 {no .subckt cmfb_amp for XM1} 1 1 {no element XCC9 in .subckt padbuf_core}}

test compensation-probe-7 {garbled sizes and factors fail} -body {
    set garbled [string map {w=34.75e-6 w=34.75x6} $core]
    set no_fingers [string map {ng=43 ng=4.5} $core]
    list [catch {::padbuf::probe::apply $garbled {{cap padbuf_core XCC1 0.5}}} one] $one \
        [catch {::padbuf::probe::apply $no_fingers {{width padbuf_core XMD1 1.2}}} two] $two \
        [catch {::padbuf::probe::apply $core {{cap padbuf_core XCC1 0}}} three] $three \
        [catch {::padbuf::probe::apply $core {{cap padbuf_core XCC1 half}}} four] \
        [catch {::padbuf::probe::apply $core {{stretch padbuf_core XCC1 2}}} five] $five
} -result {1 {'34.75x6' is not a number} 1 {ng=4.5 of XMD1 is not a finger count} 1 {factor '0' of XCC1 is not a positive number} 1 1 {unknown edit kind 'stretch'}}

# 2605.3 Ohm of which 70 Ohm are the ends: a factor of 0.0269 leaves 0.08 Ohm of body
test compensation-probe-8 {an rppd below its end resistance cannot be drawn, just above it can} -body {
    set low [catch {::padbuf::probe::apply $core {{rppd padbuf_core XRZ1 0.0268}}} message]
    set text [::padbuf::probe::apply $core {{rppd padbuf_core XRZ1 0.0269}}]
    list $low $message [format %.2f [::padbuf::probe::value $text padbuf_core XRZ1]]
} -result {1 {XRZ1 cannot be drawn for 69.82 Ohm} 70.08}

test compensation-probe-9 {numbers with SPICE suffixes, and what is not one} -body {
    list [::padbuf::probe::number 100.8u] [::padbuf::probe::number 1meg] [::padbuf::probe::number 34.75e-6] \
        [catch {::padbuf::probe::number 1e-6u2}] [catch {::padbuf::probe::number {}}]
} -result {0.0001008 1000000.0 3.475e-5 1 1}

test compensation-probe-10 {a log lacking a figure, or with a figure that is not a number, fails} -body {
    set log "pm_deg = 6.631420e+01\nugf_mhz = 1.49e+01\n"
    list [dict get [::padbuf::probe::read_figures loop $log] pm_deg] \
        [catch {::padbuf::probe::read_figures loop "pm_deg = 6.6e+01\n"} one] $one \
        [catch {::padbuf::probe::read_figures loop "pm_deg = nan\nugf_mhz = 14.9\n"} two] $two \
        [catch {::padbuf::probe::read_figures loop "pm_deg = 66.3\nugf_mhz = inf\n"} four] $four \
        [catch {::padbuf::probe::read_figures dc $log} three] $three
} -result {6.631420e+01 1 {the loop run printed no ugf_mhz} 1 {pm_deg reads 'nan', not a number} 1 {ugf_mhz reads 'inf', not a number} 1 {unknown bench 'dc' (one of thd thd_rs loop cmloop fastloop ac ac_rs noise)}}

test compensation-probe-11 {a thd deck without the fragment's lines fails} -body {
    set deck "let s = v(voutp) - v(voutn)\nlet thd_power = thd_power + thd_real*thd_real + thd_imaginary*thd_imaginary\n"
    list [regexp -all {meas tran} [::padbuf::probe::thd_deck $deck]] \
        [catch {::padbuf::probe::thd_deck "let s = v(voutp) - v(voutn)\n"} message] [string match "*has no line*" $message]
} -result {8 1 1}

test compensation-probe-12 {a missing deck or .spiceinit fails before any run, and so does an unknown variant} -body {
    set decks [scratch probe-decks]
    set out [scratch probe-runs]
    set one [catch {::padbuf::probe::main [list -decks $decks -out $out tt loop comp_0.8]} first]
    file mkdir $decks/loop/tt
    foreach name {run.sp cells.spice} {
        ::padbuf::probe::spill $decks/loop/tt/$name $core
    }
    set two [catch {::padbuf::probe::main [list -decks $decks -out $out tt loop comp_0.8]} second]
    ::padbuf::probe::spill $decks/.spiceinit ""
    set three [catch {::padbuf::probe::main [list -decks $decks -out $out tt loop comp_0.9]} third]
    file delete -force [file dirname $decks]
    list $one [string match "*loop/tt/run.sp missing*" $first] $two [string match "*.spiceinit missing*" $second] \
        $three $third
} -result {1 1 1 1 1 {unknown variant 'comp_0.9'}}

test compensation-probe-13 {harmonics that do not add up to the printed THD within 0.01 dB fail} -body {
    set log ""
    foreach harmonic {2 3 4 5 6 7 8 9} level {-200 -50 -200 -200 -200 -200 -200 -200} {
        append log "harmonic_$harmonic = $level\n"
    }
    foreach name {cm_high cm_low first_high first_low error_high error_low cmo_mean idd_mean} {
        append log "$name = 1.0\n"
    }
    set near [::padbuf::probe::read_figures thd "thd_db = -50.008\n$log"]
    list [dict get $near thd_db] [catch {::padbuf::probe::read_figures thd "thd_db = -50.012\n$log"} message] $message
} -result {-50.008 1 {the harmonics add up to -50.000 dB, not to thd_db -50.012 dB}}

test compensation-probe-14 {the least phase margin is found whichever corner comes first, and a later run wins} -body {
    set one "tt\tloop\tcomp_0.8\tpm_deg=57.7\tugf_mhz=20\nff_hot\tloop\tcomp_0.8\tpm_deg=53.0\tugf_mhz=18\n"
    set two "ff_hot\tloop\tcomp_0.8\tpm_deg=53.0\tugf_mhz=18\ntt\tloop\tcomp_0.8\tpm_deg=57.7\tugf_mhz=20\n"
    set again "$one\nff_hot\tloop\tcomp_0.8\tpm_deg=58.1\tugf_mhz=18\n"
    lmap text [list $one $two $again] {
        ::padbuf::probe::least [dict get [::padbuf::probe::read_results $text] comp_0.8] loop pm_deg
    }
} -result {{53.0 ff_hot} {53.0 ff_hot} {57.7 tt}}

test compensation-probe-15 {a garbled results line fails, and a figure not run reads as a dash} -body {
    set good "ff_cold\tthd\tbuilt\tthd_db=-47.50\tidd_mean=-0.001312\n"
    set text [::padbuf::probe::report [::padbuf::probe::read_results $good] {built {} comp_0.8 {{cap padbuf_core XCC1 0.8}}}]
    set row [lrange [split [lindex [regexp -inline {\* - built\n(?:     - [^\n]*\n)+} $text] 0] \n] 1 end-1]
    list [catch {::padbuf::probe::read_results "ff_cold\tthd\tbuilt\tthd_db=-47.5 dB\n"} one] $one \
        [catch {::padbuf::probe::read_results "ff_cold\tthd\tbuilt\n"} two] $two \
        [lmap cell $row {string range $cell 7 end}] [string match "*comp_0.8*" $text]
} -result {1 {results line 1: 'thd_db=-47.5 dB' is not a figure} 1 {results line 1 has no figures: 'ff_cold	thd	built'} {-47.50 - - - - - - - - 1.312} 0}

test compensation-probe-16 {only a variant run at all seven corners gets the seven-corner table} -body {
    set text ""
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot sf fs} {
        append text "$corner\tthd\tbuilt\tthd_db=-50\n"
    }
    append text "ff_hot\tloop\tbuilt\tpm_deg=60.8\tugf_mhz=13.3\ntt\tthd\tcomp_0.8\tthd_db=-52\n"
    set report [::padbuf::probe::report [::padbuf::probe::read_results $text] {built {} comp_0.8 {}}]
    set table [string range $report [string first "all seven corners" $report] end]
    list [regexp -all {\* - built\n     - (?:tt|ss_cold|ss_hot|ff_cold|ff_hot|sf|fs)\n} $table] \
        [regexp {\* - built\n     - ff_hot\n     - -50.00\n(?:     - -\n){5}     - 60.8\n} $table] \
        [regexp {comp_0.8\n     - tt} $table]
} -result {7 1 0}

test compensation-probe-17 {every variant is a list of whole edits of a known kind} -body {
    set bad {}
    dict for {name edits} $::padbuf::probe::variants {
        foreach edit $edits {
            if {[llength $edit] ni {4 5} || [lindex $edit 0] ni {width length area cap rppd}
                    || ![string is double -strict [lindex $edit 3]]} {
                lappend bad "$name: $edit"
            }
        }
    }
    set bad
} -result {}

cleanupTests
