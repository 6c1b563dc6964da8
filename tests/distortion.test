source [file join [file dirname [info script]] lib.tcl]

cd $::root
set pi [expr {acos(-1)}]

# A synthetic pair: the source node at 0.5 + k vd^2, tails of conductance gt on it, the node's
# conductance g and a fixed capacitance to ground, gates of fixed capacitance and no cgs
proc synthetic {k gt g cg} {
    set curve [dict create vd {} vs {} tail {} fw {} fn {} slope {} ia {}]
    set caps [dict create cgs_w {} cgs_n {} cgg_w {} cgg_n {}]
    for {set index -120} {$index <= 120} {incr index} {
        set vd [expr {$index * 0.01}]
        dict lappend curve vd $vd
        dict lappend curve vs [expr {0.5 + $k * $vd * $vd}]
        dict lappend curve tail [expr {100e-6 + $gt * $k * $vd * $vd}]
        dict lappend curve fw 0.5
        dict lappend curve fn 0.5
        dict lappend curve slope $g
        dict lappend curve ia 0.0
        foreach name {cgs_w cgs_n} {
            dict lappend caps $name 0.0
        }
        foreach name {cgg_w cgg_n} {
            dict lappend caps $name $cg
        }
    }
    return [dict create curve $curve shifted $curve caps $caps delta 0.01]
}

proc close_to {a b tolerance} {
    expr {[::secda::loop::magnitude [::secda::loop::sub $a $b]] <= $tolerance * [::secda::loop::magnitude $b]}
}

# With vs = 0.5 + k A^2 sin^2(wt) = const - (k A^2 / 2) cos(2wt), the node lags by C / g, so the
# drains carry C dvs/dt = -j w C k A^2 / (1 + 2 j w C / g) at 2f in common mode, and the tails
# gt times the node's swing. Each lead's gate current is cg A w cos(wt).
test distortion-currents-1 {one cell's 2f common-mode current and gate current against their hand forms} -body {
    set parts [synthetic 0.2 10e-6 1e-3 0.2e-12]
    set amplitude 0.5
    set f 3e6
    set w [expr {2 * $pi * $f}]
    set c 1e-12
    set result [::secda::pair::cell_currents [dict get $parts curve] [dict get $parts caps] [dict get $parts shifted] \
        0.01 $c $amplitude $f {0.0 0.0}]
    set capacitive [::secda::loop::div [list 0.0 [expr {-$w * $c * 0.2 * $amplitude ** 2}]] \
        [list 1.0 [expr {2 * $w * $c / 1e-3}]]]
    set tail [list [expr {-10e-6 * 0.2 * $amplitude ** 2 / 2}] 0.0]
    set cm [::secda::loop::add $capacitive $tail]
    set gate [list [expr {2 * 0.2e-12 * $amplitude * $w}] 0.0]
    set source [::secda::loop::div [list [expr {-0.2 * $amplitude ** 2 / 2}] 0.0] [list 1.0 [expr {2 * $w * $c / 1e-3}]]]
    list [close_to [lindex [dict get $result cm] 1] $cm 0.01] [close_to [lindex [dict get $result gate_diff] 0] $gate 0.01] \
        [close_to [lindex [dict get $result source] 1] $source 0.01] \
        [expr {[::secda::loop::magnitude [lindex [dict get $result gate_cm] 1]] < 1e-3 * [::secda::loop::magnitude $gate]}] \
        [expr {[::secda::loop::magnitude [lindex [dict get $result diff] 2]] < 1e-3 * [::secda::loop::magnitude $cm]}]
} -result {1 1 1 1 1}

test distortion-currents-2 {a curve without the tail current, short gate capacitances or no source capacitance is an error} -body {
    set parts [synthetic 0.2 10e-6 1e-3 0.2e-12]
    dict with parts {}
    set short [dict replace $caps cgg_n [lrange [dict get $caps cgg_n] 1 end]]
    list [catch {::secda::pair::cell_currents [dict remove $curve tail] $caps $shifted 0.01 1e-12 0.5 3e6 {0 0}} one] $one \
        [catch {::secda::pair::cell_currents $curve $short $shifted 0.01 1e-12 0.5 3e6 {0 0}} two] $two \
        [catch {::secda::pair::cell_currents $curve $caps $shifted 0.01 0 0.5 3e6 {0 0}} three] $three
} -result {1 {cell_currents: the curve has no tail} 1 {cell_currents: the gate capacitances have no cgg_n over the curve} 1 {cell_currents: cj 0, frequency 3e6 and amplitude 0.5 must be positive}}

# the distortion model as the sizing sources it, in a namespace of its own
proc model {name distortion} {
    namespace eval ::$name {}
    namespace eval ::$name [list source [file join $::root build secda padbuf distortion_point.tcl]]
    namespace eval ::$name [list source [file join $::root blocks padbuf operating_point.tcl]]
    namespace eval ::$name [list source $distortion]
    return ::$name
}

set product [model product [file join $::root blocks padbuf distortion.tcl]]

# A cosine input leads the sine by a quarter period, so the 2f common mode, -j w C k A^2 for the
# sine, turns by a half period to +j w C k A^2, and the gate current's fundamental turns by a quarter.
test distortion-turn-1 {a cell driven by a cosine gives the sine's harmonics turned by k quarter periods} -body {
    set parts [synthetic 0.2 0.0 1.0 0.2e-12]
    dict set parts cj 1e-12
    set sine [${product}::cell_at $parts {0.0 -0.5} {0.0 0.0}]
    set cosine [${product}::cell_at $parts {0.5 0.0} {0.0 0.0}]
    set w [expr {2 * $pi * [set ${product}::frequency]}]
    set hand [list 0.0 [expr {$w * 1e-12 * 0.2 * 0.25}]]
    list [close_to [lindex [dict get $cosine cm] 1] $hand 0.01] \
        [close_to [lindex [dict get $sine cm] 1] [::secda::loop::mul {-1.0 0.0} $hand] 0.01] \
        [close_to [lindex [dict get $cosine gate_diff] 0] [::secda::loop::mul {0.0 1.0} [lindex [dict get $sine gate_diff] 0]] 0.01]
} -result {1 1 1}

# Four source nodes of admittance y hold an open-circuit ripple S / 4 each. Each tail draws gm vbt
# and couples its node into vbt through cgd, and vbt sees the diode and the other gates. The two
# node equations, solved directly with the tail's cgd current into the source node kept, give vbt
# and the drains' extra current g (vs0 - vs), which the closed form holds within 10 %.
test distortion-tail-1 {the tails' gate ripple and extra current against the node equations, and a loop of the wrong sign} -body {
    set tail [dict create gm 1.7e-3 cgd 0.5e-12 c_gate 8e-12 node_g 0.6e-3 node_c 3.7e-12]
    set w [expr {2 * $pi * 6e6}]
    set sources {0.0 -0.18}
    lassign [${product}::tail_gate $tail $w $sources 0.35e-3 3.5e-12] vbt drawn
    set jcgd [list 0.0 [expr {$w * 0.5e-12}]]
    set y [::secda::loop::shunt $w 0.6e-3 3.7e-12]
    set matrix [list [list $y [::secda::loop::sub {1.7e-3 0.0} $jcgd]] \
        [list [::secda::loop::mul {-4.0 0.0} $jcgd] [::secda::loop::shunt $w 0.35e-3 [expr {3.5e-12 + 4 * 8.5e-12}]]]]
    set open [::secda::loop::mul {0.25 0.0} $sources]
    lassign [::secda::loop::solve $matrix [list [::secda::loop::mul $y $open] {0.0 0.0}]] vs node_vbt
    set node_drawn [::secda::loop::mul {0.6e-3 0.0} [::secda::loop::sub $open $vs]]
    lassign [${product}::tail_gate [dict replace $tail gm -1.7e-3] $w $sources 0.35e-3 3.5e-12] reversed
    list [close_to $vbt $node_vbt 0.1] [close_to $drawn $node_drawn 0.1] \
        [expr {[::secda::loop::magnitude $reversed] > 1.2 * [::secda::loop::magnitude $vbt]}]
} -result {1 1 1}

test distortion-mix-1 {the 3f part of a 2f and an f phasor's product against the sampled product} -body {
    set a {0.3 -0.7}
    set b {-1.1 0.4}
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        set angle [expr {2 * $pi * $index / 64}]
        lappend samples [expr {(0.3 * cos(2 * $angle) + 0.7 * sin(2 * $angle)) * (-1.1 * cos($angle) - 0.4 * sin($angle))}]
    }
    close_to [${product}::mix $a $b] [::secda::pair::phasor [::secda::pair::fourier $samples] 3] 1e-9
} -result 1

# d2id/dvgs2 and d2id/dvgs dvds of the driver at tt from the table's current alone
test distortion-curvature-1 {the driver's curvature from gm and gds against second differences of its current} -body {
    namespace eval $product {
        set corner [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] tt]
        lassign [tables [lindex $corner 0]] nmos pmos
        set op [dict get $points tt devices MD1]
        set w [dict get $design w_driver]
        set l [dict get $design l_driver]
        lassign [curvature $pmos $w $l $op] a b c
        set h 0.02
        set current [list apply {{table w l vgs vds} {dict get [::secda::mos::op $table $w $l $vgs $vds 0] id}}]
        set vgs [dict get $op vgs]
        set vds [dict get $op vds]
        set a_id [expr {([{*}$current $pmos $w $l [expr {$vgs + $h}] $vds] - 2 * [{*}$current $pmos $w $l $vgs $vds]
            + [{*}$current $pmos $w $l [expr {$vgs - $h}] $vds]) / $h ** 2}]
        set b_id [expr {([{*}$current $pmos $w $l [expr {$vgs + $h}] [expr {$vds + $h}]] - [{*}$current $pmos $w $l [expr {$vgs + $h}] [expr {$vds - $h}]]
            - [{*}$current $pmos $w $l [expr {$vgs - $h}] [expr {$vds + $h}]] + [{*}$current $pmos $w $l [expr {$vgs - $h}] [expr {$vds - $h}]]) / (4 * $h ** 2)}]
        puts "| driver curvature at tt: a [format %.4g $a] from gm, [format %.4g $a_id] from id; b [format %.4g $b], [format %.4g $b_id]"
        list [expr {abs($a / $a_id - 1) < 0.05}] [expr {abs($b / $b_id - 1) < 0.25}]
    }
} -result {1 1}

# At a small input the cell's gate current is that of its input capacitance, which the sizing's
# ngspice AC run of gm_cell measures as the admittance of one lead under a differential drive.
test distortion-gate-1 {the cells' gate current at 3 MHz within 10 % of the gm_cell AC run} -body {
    namespace eval $product {
        set corner [lindex [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] tt] 0]
        set dynamics [cell_dynamics $corner [dict get $points tt]]
        set small 0.01
        set result [cell_at $dynamics [list 0.0 [expr {-$small}]] {0.0 0.0}]
        set model [expr {[::secda::loop::magnitude [lindex [dict get $result gate_diff] 0]] / (2 * acos(-1) * $frequency * $small)}]
        set measured [::secda::loop::interpolated [dict get $stages tt differential cell] yin $frequency]
        set run [expr {[lindex $measured 1] / (2 * acos(-1) * $frequency)}]
        puts "| input capacitance of one lead at tt: model [format %.4g $model] F, gm_cell AC run [format %.4g $run] F"
        expr {abs($model / $run - 1) < 0.1}
    }
} -result 1

# The thd bench of the last sign-off run of the design on the schematic, whose values
# file is kept beside the tests, against the model at the chosen design. The stored point must be
# the sizing's own, so its THD equals the sized figure.
source [file join $::root blocks padbuf compare.tcl]
set channel [open [file join $::root tests fixtures padbuf_signoff_values.csv] r]
set bench [::padbuf::compare::values [read $channel] fixture]
close $channel

proc model_thd {space name} {
    namespace eval $space [list set name $name]
    namespace eval $space {
        set corner [lindex [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] $name] 0]
        expr {20 * log10([dict get [harmonics $design $corner [dict get $points $name] [dict get $stages $name]] thd])}
    }
}

test distortion-bench-1 {SECDA's THD at tt within 3 dB of the thd bench, at the sized design} -body {
    set sized [expr {20 * log10([dict get [::secda::read_sizes padbuf] figures corners tt thd_dynamic])}]
    set result {}
    foreach name {tt ff_cold} {
        set model [model_thd $product $name]
        lassign [::padbuf::compare::measurement $bench thd $name] - measured
        puts "| THD at $name: thd bench [format %.2f $measured] dB, SECDA [format %.2f $model] dB"
        lappend result $name [format %.2f [expr {$measured - $model}]]
    }
    set difference [dict get $result tt]
    list [expr {abs([model_thd $product tt] - $sized) < 0.01}] [expr {abs($difference) < 3.0}]
} -result {1 1}

test distortion-bench-2 {without the cells' common-mode current (planted in a copy) the model reads more than 3 dB from the bench at tt} -body {
    set folder [scratch distortion-planted]
    file mkdir [file join $folder blocks padbuf]
    file copy [file join $::root blocks padbuf distortion.tcl] [file join $folder blocks padbuf]
    set saved [pwd]
    cd $folder
    set patched [catch {exec patch -p1 -i [file join $::root tests faults thd_no_common_mode.patch] 2>@1} output]
    cd $saved
    set planted [model planted [file join $folder blocks padbuf distortion.tcl]]
    set model [model_thd $planted tt]
    lassign [::padbuf::compare::measurement $bench thd tt] - measured
    puts "| THD at tt without the common-mode current: SECDA [format %.2f $model] dB against the bench's [format %.2f $measured] dB"
    list $patched [expr {abs($measured - $model) > 3.0}]
} -result {0 1}

test distortion-bench-5 {SECDA's THD at ff_cold within 3 dB of the thd bench, at the sized design} -body {
    set model [model_thd $product ff_cold]
    lassign [::padbuf::compare::measurement $bench thd ff_cold] - measured
    expr {abs($measured - $model) < 3.0}
} -result 1

test distortion-bench-6 {without the cells' common-mode current (planted in a copy) the model reads more than 3 dB from the bench at ff_cold} -body {
    set folder [scratch distortion-planted-ff]
    file mkdir [file join $folder blocks padbuf]
    file copy [file join $::root blocks padbuf distortion.tcl] [file join $folder blocks padbuf]
    set saved [pwd]
    cd $folder
    set patched [catch {exec patch -p1 -i [file join $::root tests faults thd_no_common_mode.patch] 2>@1} output]
    cd $saved
    set planted [model planted [file join $folder blocks padbuf distortion.tcl]]
    set model [model_thd $planted ff_cold]
    lassign [::padbuf::compare::measurement $bench thd ff_cold] - measured
    puts "| THD at ff_cold without the common-mode current: SECDA [format %.2f $model] dB against the bench's [format %.2f $measured] dB"
    list $patched [expr {abs($measured - $model) > 3.0}]
} -result {0 1}

test distortion-bench-3 {a stage without its common-mode part or an operating point without the drivers is an error} -body {
    namespace eval $product {
        set corner [lindex [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] tt] 0]
        set op [dict get $points tt]
        set stage [dict get $stages tt]
        list [catch {harmonics $design $corner $op [dict remove $stage common]} one] $one \
            [catch {harmonics $design $corner [dict set op devices [dict remove [dict get $op devices] MD1]] $stage} two] $two
    }
} -result {1 {key "common" not known in dictionary} 1 {key "MD1" not known in dictionary}}

# The thd deck at tt on the schematic netlist, with the 2f part of the common mode of xp and xn
# and of the outputs read by ngspice's fourier over the last period. The model's ripples must lie
# within 2 dB of them.
proc deck_ripples {} {
    set channel [open [file join $::root benches padbuf_thd.sp] r]
    set deck [read $channel]
    close $channel
    set head [string range $deck 0 [string first "\n.control" $deck]]
    if {![regexp -line {^option .*$} $deck option] || ![regexp -line {^tran .*$} $deck tran]} {
        error "benches/padbuf_thd.sp has no option and tran lines"
    }
    set folder [scratch distortion-ripple]
    set lines [list $head ".options rshunt=1e12" ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" ".include [file join $::root build xschem padbuf.spice]" ".param vdd=3.3" ".temp 27" \
        ".control" "set num_threads=1" $option $tran "let cmx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2" \
        "let cmo = (v(voutp) + v(voutn)) / 2" "fourier 3e6 cmx cmo" ".endc" ".end"]
    set channel [open [file join $folder ripple.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force [file join [::secda::ngspice::kit_root] libs.tech ngspice .spiceinit] $folder
    set saved [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b ripple.sp >& ripple.log}]
    cd $saved
    set channel [open [file join $folder ripple.log] r]
    set log [read $channel]
    close $channel
    # the magnitude on the line of harmonic 2 in each Fourier table
    set result [dict create]
    set name ""
    foreach line [split $log \n] {
        regexp {^Fourier analysis for (\S+):} $line -> name
        if {$name ne "" && [regexp {^\s*2\s+6e\+06\s+(\S+)} $line -> value]} {
            dict set result $name $value
        }
    }
    foreach name {cmx cmo} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "the thd deck printed no 2f part of $name, see [file join $folder ripple.log]"
        }
    }
    if {$failed || [regexp -nocase {\merror\M} $log]} {
        error "ngspice on the thd deck failed, see [file join $folder ripple.log]"
    }
    return $result
}

test distortion-ripple-1 {the model's 2f ripple of xp, xn and the outputs at tt within 2 dB of the thd deck} -body {
    set deck [deck_ripples]
    namespace eval $product {
        set corner [lindex [lsearch -inline -index 1 [lmap c $corners {list $c [dict get $c name]}] tt] 0]
        set ripple [harmonics $design $corner [dict get $points tt] [dict get $stages tt]]
    }
    set result {}
    foreach {name key} {cmx vcx cmo vco} {
        set model [::secda::loop::magnitude [dict get [set ${product}::ripple] $key]]
        set bench [dict get $deck $name]
        puts "| 2f ripple at tt, $name: thd deck [format %.2f [expr {1e3 * $bench}]] mV, SECDA [format %.2f [expr {1e3 * $model}]] mV"
        lappend result [expr {abs(20 * log10($model / $bench)) < 2.0}]
    }
    set result
} -result {1 1}

cleanupTests
