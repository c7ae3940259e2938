package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases]
set scratch [file join $root build test contention]

set figures {reset_current_na leakage_na ratio q_low_max q_high_min}

# The kit's devices are subcircuits, so the CDL's M lines are run as X lines
proc spiceNetlist {cdl dir} {
    set text [::ebbs::slurp "CDL" $cdl]
    regsub -all -line {^M} $text XM text
    set file [file join $dir [file rootname [file tail $cdl]].spice]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
    return $file
}

# The bench deck behind our own header and an .include of the netlist
proc contentionTask {name cdl} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    set netlist [spiceNetlist $cdl $dir]
    set deck "* Reset contention of [file tail $cdl] at tt\n"
    append deck [::ebbs::spice::header [::ebbs::spice::corner tt]]
    append deck ".include $netlist\n"
    append deck [::ebbs::slurp "bench" [file join $::root benches reset_contention.sp]]
    return [::ebbs::spice::task $dir contention $deck]
}

# Both netlists share one pool, started by the first test that needs it
proc contentionFigures {name} {
    if {![info exists ::contentionLogs]} {
        set tasks [list \
            [contentionTask gated [file join $::root cdl DFFR_X1.cdl]] \
            [contentionTask ungated [file join $::cases dffr_ungated.cdl]]]
        set ::contentionLogs [::ebbs::spice::pool $tasks]
    }
    set log [lindex $::contentionLogs [lsearch -exact {gated ungated} $name]]
    return [::ebbs::spice::values $log $::figures "contention run $name"]
}

# DATA PATH GATED AND UNGATED
test contention-gated {DFFR_X1 with D gated by RESET_B stays under 4 times its leakage} -body {
    set ratio [dict get [contentionFigures gated] ratio]
    expr {$ratio < 4 ? "under 4" : "ratio $ratio"}
} -result {under 4}

test contention-ungated {D written against the keeper during reset is caught} -body {
    set ratio [dict get [contentionFigures ungated] ratio]
    expr {$ratio > 100 ? "over 100" : "ratio $ratio"}
} -result {over 100}

# READING THE FIGURES
test contention-missing {a figure left empty by a failed measure fails the reading} -body {
    set log [::ebbs::slurp "log" [file join $cases contention_missing.txt]]
    ::ebbs::spice::values $log $figures contention_missing.txt
} -returnCodes error -result {contention_missing.txt: no value for q_high_min}

test contention-garbled {a figure cut by another message fails the reading} -body {
    set log [::ebbs::slurp "log" [file join $cases contention_garbled.txt]]
    ::ebbs::spice::values $log $figures contention_garbled.txt
} -returnCodes error -result {contention_garbled.txt: ratio is '0.75Note:', not a number}

cleanupTests
