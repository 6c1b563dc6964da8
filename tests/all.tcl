# Runs every tests/*.test in its own tclsh and sums the results.
# A failing test named in tests/misses is a listed miss: printed, but it fails nothing.
# Lines of a test file's output that begin with | are reports, printed in every run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses [dict create]
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s+(.*)$} $line -> test reason
        dict set misses $test $reason
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set files [lsort [glob -nocomplain [file join $here *.test]]]
if {[info exists ::env(SECDA_TESTS)]} {
    set files [lmap name $::env(SECDA_TESTS) {file join $here $name.test}]
}
foreach file $files {
    set name [file rootname [file tail $file]]
    set status [catch {exec tclsh $file -verbose e 2>@1} output]
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set total ""
    regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed skipped file_failed
    if {$total eq ""} {
        puts $output
        puts "$name: FAILED, the file ended without a summary"
        incr failed
        continue
    }
    incr passed $file_passed
    foreach line [regexp -all -inline -line {^\|.*$} $output] {
        puts $line
    }
    set shown 0
    set listed 0
    foreach {line test} $failures {
        if {[dict exists $misses $test]} {
            lappend missed "$test: [dict get $misses $test]"
            incr listed
            continue
        }
        if {!$shown} {
            puts $output
            set shown 1
        }
        incr failed
    }
    if {$status && $file_failed == 0} {
        puts $output
        puts "$name: FAILED, tclsh exited with an error"
        incr failed
    }
    puts [format "%-16s %3d passed, %d failed, %d listed misses" $name $file_passed [expr {$file_failed - $listed}] $listed]
}
foreach miss $missed {
    puts "listed miss: $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
