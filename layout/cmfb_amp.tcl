# Layout of the common-mode error amplifier from the SECDA sizes

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]

proc size {name} {
    return [dict get $::devices $name]
}

# A unit of DEVICE split UNITS ways, and the one-finger dummy beside it
proc mos_units {device units} {
    lassign [layout::mos_split $device $units] finger_width fingers
    set model [dict get $device model]
    set length [dict get $device l]
    set kind [string range $model end-3 end]
    set unit [layout::mos_unit [layout::unit_name cmfb_amp $kind w $finger_width l $length f $fingers] \
                  $model $finger_width $length $fingers]
    set dummy [layout::mos_unit [layout::unit_name cmfb_amp $kind w $finger_width l $length f 1] \
                   $model $finger_width $length 1]
    return [list $unit $dummy]
}

proc outer {ring index} {
    return [lindex [dict get $ring outer] $index]
}

proc build {root} {
    foreach {first second} {M1 M2 M3 M4} {
        foreach key {model w l ng} {
            if {[dict get [size $first] $key] != [dict get [size $second] $key]} {
                error "$first and $second differ in $key, a matched pair needs one size"
            }
        }
    }

    # A failed build leaves no layout behind
    file mkdir [file join $root build layout]
    set gds [file join $root build layout cmfb_amp.gds]
    file delete -force $gds

    # Rows from the bottom up, each in its own ring, with Metal3 channels
    # between the rings, the rppd chain to the right and the MIM bank below
    layout::begin cmfb_amp
    set ring_offset [expr {$layout::ring_width + $layout::ring_space}]

    # Tail row
    lassign [mos_units [size M5] 1] tail_unit tail_dummy
    set tail_row [layout::row 0 0 {A} [dict create A [dict create unit $tail_unit nets {d tail g vbn s vss}]] \
                      $tail_dummy]
    set tail_ring [layout::ring_around p [list [dict get $tail_row core]]]
    layout::tie_dummies $tail_row $tail_ring
    set tail_pins [layout::row_pins $tail_row {d up s down}]

    # Input pair, common-centroid
    set pair_ng [dict get [size M1] ng]
    set pair_units [expr {$pair_ng % 4 == 0 && $pair_ng >= 8 ? 4 : 2}]
    lassign [mos_units [size M1] $pair_units] pair_unit pair_dummy
    set tail_channel [layout::channel [outer $tail_ring 3] {tail} {tail inn inp}]
    set pair_row [layout::row 0 [+ [dict get $tail_channel top] $ring_offset] \
                      [layout::common_centroid_pattern $pair_units] \
                      [dict create A [dict create unit $pair_unit nets {d nd g inn s tail}] \
                                   B [dict create unit $pair_unit nets {d out g inp s tail}]] \
                      $pair_dummy]
    set pair_ring [layout::ring_around p [list [dict get $pair_row core]]]
    layout::tie_dummies $pair_row $pair_ring
    set pair_pins [layout::row_pins $pair_row {d up s down}]

    # Load mirror, interdigitated
    set load_ng [dict get [size M3] ng]
    set load_units [expr {$load_ng % 2 == 0 ? 2 : 1}]
    lassign [mos_units [size M3] $load_units] load_unit load_dummy
    set load_channel [layout::channel [outer $pair_ring 3] {nd out} {nd out}]
    set load_row [layout::row 0 [+ [dict get $load_channel top] $ring_offset] \
                      [layout::interdigitated_pattern $load_units] \
                      [dict create A [dict create unit $load_unit nets {d nd g nd s vdd}] \
                                   B [dict create unit $load_unit nets {d out g nd s vdd}]] \
                      $load_dummy]
    set load_ring [layout::ring_around n [list [dict get $load_row core]]]
    layout::tie_dummies $load_row $load_ring
    set load_pins [layout::row_pins $load_row {d down s up}]

    # Channels and supplies
    set bias_channel [layout::channel [- [outer $tail_ring 1] [* 2 $layout::channel_margin]] {} {vbn}]
    set bias_channel [layout::route_channel $bias_channel {} [layout::pins_where $tail_pins net vbn]]
    set tail_channel [layout::route_channel $tail_channel \
                          [layout::pins_where $tail_pins net tail] \
                          [layout::pins_where $pair_pins net {tail inn inp}]]
    set load_channel [layout::route_channel $load_channel \
                          [layout::pins_where $pair_pins net {nd out}] \
                          [layout::pins_where $load_pins net {nd out}]]
    layout::route_to_ring [layout::pins_where $tail_pins net vss] [dict get $tail_ring bottom]
    layout::route_to_ring [layout::pins_where $load_pins net vdd] [dict get $load_ring top]
    layout::m1_link [dict get $tail_ring left] [dict get $tail_ring top] [dict get $pair_ring bottom]

    # Resistor chain from out to lag
    set right [tcl::mathfunc::max [outer $tail_ring 2] [outer $pair_ring 2] \
                   [lindex [dict get $load_ring extent] 2] \
                   [dict get $tail_channel right] [dict get $load_channel right]]
    set resistors {}
    foreach name {R1 R2 R3 R4} {
        set device [size $name]
        set width [dict get $device w]
        set length [dict get $device l]
        lappend resistors [layout::rppd_unit [layout::unit_name cmfb_amp rppd w $width l $length] \
                               $width $length]
    }
    set out_y [layout::track_y $load_channel lower out]
    set chain [layout::resistor_chain $resistors [+ $right 2.0 $ring_offset] \
                   [- $out_y 1.8 $ring_offset]]
    set resistor_ring [layout::ring_around plv [list [dict get $chain core]]]

    lassign [dict get $chain first] px0 py0 px1 py1
    set out_x [expr {($px0 + $px1) / 2.0}]
    set load_channel [layout::track_extend $load_channel lower out $out_x]
    layout::m3_to_m1 $out_x $out_y [expr {($py0 + $py1) / 2.0}]

    # The substrate ring of the resistors joins the nearest NMOS ring in Metal1
    layout::ring_link $pair_ring $tail_ring $resistor_ring

    # Capacitor bank below everything
    set capacitors {}
    foreach name {C1 C2} {
        set device [size $name]
        set width [dict get $device w]
        set length [dict get $device l]
        lappend capacitors [layout::cmim_unit [layout::unit_name cmfb_amp cmim w $width l $length] \
                                $width $length]
    }
    set bank_top [- [tcl::mathfunc::min [dict get $bias_channel y0] [outer $resistor_ring 1]] 3.0]
    set plate_height [expr {[lindex [dict get [lindex $capacitors 0] bottom] 3] \
                                - [lindex [dict get [lindex $capacitors 0] bottom] 1]}]
    set bank [layout::capacitor_bank $capacitors [- [outer $tail_ring 0] 0.5] [- $bank_top $plate_height]]
    set plate_top [lindex [dict get $bank bottom] 3]

    # Bottom plates to vss
    set vss_x [dict get $tail_ring left]
    set vss_y [+ $plate_top 1.0]
    layout::via 1 $vss_x [dict get $tail_ring bottom] h v
    layout::vwire m2 $vss_x [- $vss_y 0.19] [+ [dict get $tail_ring bottom] 0.145] $layout::m2_width
    layout::stack $vss_x $vss_y 2 5
    layout::rect m5 [- $vss_x 0.41] [- $plate_top 0.5] [+ $vss_x 0.41] [+ $vss_y 0.41]

    # lag from the chain's free end down the right side to the top plates
    lassign [dict get $chain last] px0 py0 px1 py1
    set lag_x [expr {($px0 + $px1) / 2.0}]
    if {[dict get $chain last_end] eq "top"} {
        set lag_y [+ [outer $resistor_ring 3] 0.75]
    } else {
        set lag_y [- [outer $resistor_ring 1] 0.75]
    }
    layout::m3_to_m1 $lag_x $lag_y [expr {($py0 + $py1) / 2.0}]
    set drop_x [+ [outer $resistor_ring 2] 0.8]
    layout::hwire m3 $lag_y [- $lag_x 0.15] [+ $drop_x 0.15] $layout::m3_width
    set last_top [dict get [lindex [dict get $bank plates] end] top]
    set stack_x [expr {([lindex $last_top 0] + [lindex $last_top 2]) / 2.0}]
    set stack_y [+ $plate_top 1.5]
    layout::m3_link $drop_x $lag_y $stack_y
    layout::hwire m3 $stack_y [- [min $drop_x $stack_x] 0.15] [+ [max $drop_x $stack_x] 0.15] $layout::m3_width
    layout::stack $stack_x $stack_y 3 6
    layout::vwire m6 $stack_x [- [lindex $last_top 3] 2.0] $stack_y $layout::topmetal1_width

    # Ports, in the subcircuit's order
    set index 0
    foreach {name half channel} [list inp upper $tail_channel inn upper $tail_channel \
                                     out lower $load_channel vbn upper $bias_channel] {
        set y [layout::track_y $channel $half $name]
        set x0 [lindex [dict get $channel extent $half $name] 0]
        layout::label_port $name m3 $x0 [- $y 0.15] [+ $x0 0.3] [+ $y 0.15] [incr index]
    }
    foreach {name ring side} [list vdd $load_ring top vss $tail_ring bottom] {
        set y [dict get $ring $side]
        set x [+ [dict get $ring left] 1.0]
        layout::label_port $name m1 $x [- $y 0.13] [+ $x 0.4] [+ $y 0.13] [incr index]
    }

    layout::write_top cmfb_amp $gds
}

# Magic exits with 0 after a script error, so errors end it here
if {[catch {
    source [file join $root layout lib load.tcl]
    source [file join $root build secda cmfb_amp sizes.tcl]
    build $root
} message]} {
    puts stderr "cmfb_amp: $message"
    exit 1
}
exit 0
