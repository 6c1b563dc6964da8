# Operating point harness of the prediction check: both inputs at the nominal common mode,
# the tail biased from a copy of itself, as in the benches

proc harness {sizes} {
    set condition [dict get $sizes condition]
    set bias [dict get $sizes bench Mbias]
    set um {value {return ${value}u}}
    return [list \
        "Vdd vdd 0 [dict get $condition vdd]" \
        "Vss vss 0 0" \
        "Vinp inp 0 [dict get $condition vcm]" \
        "Vinn inn 0 [dict get $condition vcm]" \
        "Iref vdd vbn [dict get $condition iref]" \
        "XMbias vbn vbn vss vss [dict get $bias model] w=[apply $um [dict get $bias w]] l=[apply $um [dict get $bias l]] ng=[dict get $bias ng] m=1" \
        "Cload out vss [dict get $sizes bench cload]" \
        "Xdut inp inn out vbn vdd vss cmfb_amp"]
}
