# Operating point harness of the prediction check: both inputs and vref at the common mode,
# 20 uA into ibias, the loads on both outputs

proc harness {sizes} {
    set condition [dict get $sizes condition]
    set bench [dict get $sizes bench]
    set vcm [dict get $condition vcm]
    return [list \
        "Vdd vdd 0 [dict get $condition vdd]" \
        "Vss vss 0 0" \
        "Vinp vinp 0 $vcm" \
        "Vinn vinn 0 $vcm" \
        "Vref vref 0 $vcm" \
        "Ibias vdd ibias [dict get $bench iref]" \
        "Cloadp voutp vss [dict get $bench cload]" \
        "Cloadn voutn vss [dict get $bench cload]" \
        "Xdut vinp vinn voutp voutn vref ibias vdd vss padbuf"]
}

# the sized devices sit in padbuf_core; the cells and the error amplifier have their own checks
proc check_scope {} {
    return [dict create subckt padbuf_core path xcore. skip {gm_cell cmfb_amp}]
}
