package require tcltest 2
namespace import ::tcltest::*

# Tests of known misses carry the constraint knownMiss. It is off by default,
# so they are counted as skipped unless the run is given -constraints knownMiss.
testConstraint knownMiss 0

configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1
configure {*}$argv

# KEEP THE TOTALS
# cleanupTests clears the counters once it has printed them, so the last
# call before that takes a copy through the documented hook.
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set knownMisses 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::totals [array get numTests]
    if {[info exists skippedBecause(knownMiss)]} {
        set ::knownMisses $skippedBecause(knownMiss)
    }
}

set fileErrors [runAllTests]

# PLAIN SUMMARY
set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
puts "known misses skipped: $knownMisses"
puts "tcltest: $passed passed, $failed failed"

if {$fileErrors || $failed > 0 || $passed + $failed == 0} {
    exit 1
}
exit 0
