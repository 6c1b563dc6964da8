source [file join [file dirname [info script]] lib.tcl]

proc last_step {} {
    lindex [::secda::record::steps] end
}

test record-formula-1 {a formula's result is its text evaluated on the inputs} -body {
    ::secda::record::clear
    set result [::secda::record::formula A0 {20 * log10(gm / g_out)} {gm 1e-4 g_out 1e-6} dB]
    list [format %.6f $result] [dict get [last_step] equation] [::secda::record::get A0]
} -result {40.000000 {A0 = 20 * log10(gm / g_out)} 40.0}

test record-formula-2 {^ is a power, pi is known, and exponents in numbers are left alone} -body {
    format %.6g [::secda::record::formula C {1 / (2 * pi * f * R) + x^2 * 1e-15} {f 1e6 R 1e3 x 3} F]
} -result [format %.6g [expr {1.0 / (2 * acos(-1) * 1e6 * 1e3) + 9e-15}]]

test record-formula-3 {a sign flip in the text changes the result} -body {
    set plus [::secda::record::formula s {(-4 * P + sqrt(16 * P^2 + 4 * A * C)) / (2 * A)} {P 0.19 A 1.5 C 1000} um]
    set minus [::secda::record::formula s {(4 * P + sqrt(16 * P^2 + 4 * A * C)) / (2 * A)} {P 0.19 A 1.5 C 1000} um]
    list [format %.4f $plus] [format %.4f $minus]
} -result {25.5678 26.0745}

test record-formula-4 {the cap_cmim side solves C_area s^2 + 4 C_perimeter s = C_unit, by hand at s = 10} -body {
    # 1.5 * 100 + 4 * 0.19 * 10 = 157.6 fF
    format %.6f [::secda::record::formula s {(-4 * P + sqrt(16 * P^2 + 4 * A * C)) / (2 * A)} {P 0.19 A 1.5 C 157.6} um]
} -result 10.000000

test record-formula-5 {a name that is no input fails} -body {
    ::secda::record::formula x {a + b} {a 1} V
} -returnCodes error -result {record x: 'b' in 'a + b' is not an input}

test record-formula-6 {a call of something that is no math function fails} -body {
    ::secda::record::formula x {exec(a)} {a 1} V
} -returnCodes error -result {record x: 'exec' in 'exec(a)' is no math function}

test record-formula-7 {a garbled expression fails} -body {
    ::secda::record::formula x {a * (b +} {a 1 b 2} V
} -returnCodes error -match glob -result {record x: 'a \* (b +' does not evaluate: *}

test record-formula-8 {an input that is no number fails, and so does an odd input list} -body {
    list [catch {::secda::record::formula x {a} {a many} V} one] $one [catch {::secda::record::formula x {a} {a} V} two] $two
} -result {1 {record x: input a = 'many' is not a number} 1 {record x: inputs must be name value pairs}}

test record-formula-9 {a failed formula leaves no step in the record} -body {
    ::secda::record::clear
    catch {::secda::record::formula x {a / 0} {a 1} V}
    llength [::secda::record::steps]
} -result 0

test record-rst-1 {the record table shows the formula and its inputs} -body {
    ::secda::record::clear
    ::secda::record::formula V_nd {vdd - VSG} {vdd 3.3 VSG 0.8} V
    set text [::secda::record::rst blk Title {}]
    list [string match {*``V_nd = vdd - VSG``*} $text] [string match {*vdd = 3.3, VSG = 0.8*} $text] [string match {*- 2.5*} $text]
} -result {1 1 1}

cleanupTests
