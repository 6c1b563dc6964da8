# Prediction check harness: inputs at the common mode, drains at the predicted drain voltage, tails from the bench's bias diode

proc harness {sizes} {
    set condition [dict get $sizes condition]
    set bias [dict get $sizes bench Mbias]
    set drain [dict get $condition drain]
    set um {value {return ${value}u}}
    return [list \
        "Vdd vdd 0 [dict get $condition vdd]" \
        "Vss vss 0 0" \
        "Vinp inp 0 [dict get $condition vcm]" \
        "Vinn inn 0 [dict get $condition vcm]" \
        "Voutp outp 0 $drain" \
        "Voutn outn 0 $drain" \
        "Iref vdd vbn [dict get $condition iref]" \
        "XMbias vbn vbn vss vss [dict get $bias model] w=[apply $um [dict get $bias w]] l=[apply $um [dict get $bias l]] ng=[dict get $bias ng] m=1" \
        "Xdut inp inn outp outn vbn vss gm_cell"]
}
