source [file join [file dirname [info script]] lib.tcl]

proc verdict {name value bound limit} {
    ::secda::search::bound $name [list $value] $bound $limit dB
}

# a candidate with a gain row (min 44) and a cost
proc candidate {label gain cost} {
    dict create parameters [list L $label] units {L um} rows [dict create gain [verdict gain $gain min 44]] cost $cost
}

set table [file join [scratch search] candidates.csv]

test search-bound-1 {a figure just past a min bound has a negative margin, just inside a positive one} -body {
    lmap value {43.99 44.01} {format %.2f [dict get [verdict gain $value min 44] margin]}
} -result {-0.01 0.01}

test search-bound-2 {a figure just past a max bound has a negative margin, relative to the bound} -body {
    set verdict [verdict idd 70.07 max 70]
    list [format %.2f [dict get $verdict margin]] [format %.4f [dict get $verdict relative]]
} -result {-0.07 -0.0010}

test search-bound-3 {the least margin is found whichever order the values come in} -body {
    list [dict get [::secda::search::bound gain {46 45} min 44 dB] value] \
        [dict get [::secda::search::bound gain {45 46} min 44 dB] value]
} -result {45 45}

test search-choose-1 {the cheapest candidate that meets every row, in both orders} -body {
    set a [candidate 1 45 200]
    set b [candidate 2 46 100]
    list [dict get [::secda::search::choose [list $a $b] $table] cost] \
        [dict get [::secda::search::choose [list $b $a] $table] cost]
} -result {100 100}

test search-choose-2 {a cheaper candidate that misses is passed over} -body {
    dict get [::secda::search::choose [list [candidate 1 43.9 10] [candidate 2 45 100]] $table] parameters
} -result {L 2}

test search-choose-3 {with no candidate meeting, the best near miss is named with its figure, in both orders} -body {
    set a [candidate 1 40 10]
    set b [candidate 2 42 20]
    list [catch {::secda::search::choose [list $a $b] $table} first] $first \
        [catch {::secda::search::choose [list $b $a] $table} second] [expr {$first eq $second}]
} -match glob -result {1 {no candidate meets the targets; the best, L 2 um, misses gain 42 dB against min 44 dB (2 candidates in *candidates.csv)} 1 1}

test search-choose-4 {the near miss with fewer rows missed is the better one, whatever its least margin} -body {
    set one [dict create parameters {L 1} rows [dict create gain [verdict gain 30 min 44] idd [verdict idd 50 max 70]] cost 1]
    set two [dict create parameters {L 2} rows [dict create gain [verdict gain 43 min 44] idd [verdict idd 71 max 70]] cost 1]
    list [catch {::secda::search::choose [list $one $two] $table} first] [catch {::secda::search::choose [list $two $one] $table} second] \
        [string match "*the best, L 1,*" $first] [string match "*the best, L 1,*" $second]
} -result {1 1 1 1}

test search-choose-9 {a row given up first weighs only between near misses that tie on the others, in both orders} -body {
    set one [dict create parameters {L 1} rows [dict create gain [verdict gain 43 min 44] pole [verdict pole 1 min 5]] cost 1]
    set two [dict create parameters {L 2} rows [dict create gain [verdict gain 42 min 44] pole [verdict pole 4.9 min 5]] cost 1]
    set three [dict create parameters {L 3} rows [dict create gain [verdict gain 43 min 44] pole [verdict pole 2 min 5]] cost 1]
    lmap pair [list [list $one $two] [list $two $one] [list $one $three] [list $three $one]] {
        list [dict get [::secda::search::best $pair $::table pole] parameters L] [dict get [::secda::search::best $pair $::table] parameters L]
    }
} -result {{1 2} {1 2} {3 3} {3 3}}

test search-choose-5 {a candidate outside the tables is rejected, and the search goes on} -body {
    set outside [::secda::search::try_candidate {L 20} {L um} {error "lookup outside the table sg13_hv_nmos tt 27 C: l = 20 um"}]
    dict get [::secda::search::choose [list $outside [candidate 2 45 100]] $table] parameters
} -result {L 2}

test search-choose-6 {when every candidate is outside the tables, the first reason is the error} -body {
    set outside [::secda::search::try_candidate {L 20} {L um} {error "lookup outside the table sg13_hv_nmos tt 27 C: l = 20 um"}]
    ::secda::search::choose [list $outside] $table
} -returnCodes error -result {no candidate could be evaluated; L 20 um: lookup outside the table sg13_hv_nmos tt 27 C: l = 20 um}

test search-choose-7 {any other error in a candidate stops the search} -body {
    ::secda::search::try_candidate {L 1} {} {error "table build/tables/x.tbl: missing"}
} -returnCodes error -result {table build/tables/x.tbl: missing}

test search-choose-8 {no candidates at all fails} -body {
    ::secda::search::choose {} $table
} -returnCodes error -result {no candidate to choose from}

test search-write-1 {the candidates table holds every candidate with its figures and verdict} -body {
    set outside [::secda::search::try_candidate {L 20} {} {error "lookup outside the table: l = 20 um"}]
    catch {::secda::search::choose [list [candidate 1 40 10] $outside] $table}
    set channel [open $table r]
    set text [read $channel]
    close $channel
    set text
} -result {L,gain,gain_margin,cost,meets,note
1,40,-4,10,no,
20,,,,no,lookup outside the table: l = 20 um
}

test search-write-2 {a candidate that lacks a row of the others fails, and leaves no partial table} -body {
    set path [file join [scratch search-partial] candidates.csv]
    set other [dict create parameters {L 2} rows [dict create idd [verdict idd 50 max 70]] cost 1]
    list [catch {::secda::search::choose [list [candidate 1 45 10] $other] $path} message] $message \
        [file exists $path] [file exists $path.partial]
} -result {1 {candidate L 2 has no row gain} 0 0}

cleanupTests
