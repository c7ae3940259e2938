package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl contention.tcl]
set cases [file join $here cases]
set scratch [file join $root build test contention]

set figures {reset_current_na leakage_na ratio q_low_max q_high_min}

# CDL of CELL from its topology and sizing, for cells with no committed CDL
proc schematic {cell dir} {
    set topo [::ebbs::topology::load $cell]
    set sizing [::ebbs::sizing::load $cell]
    set file [file join $dir $cell.cdl]
    ::ebbs::cdl::write $topo [::ebbs::sizing::widths $topo $sizing] $file \
        "Written by tests/contention.test from cells/$cell"
    return $file
}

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

# The committed deck of CELL behind our own header and an .include of the netlist
proc contentionTask {name cell cdl} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    if {$cdl eq ""} {
        set cdl [schematic $cell $dir]
    }
    set netlist [spiceNetlist $cdl $dir]
    set deck "* Reset contention of [file tail $cdl] at tt\n"
    append deck [::ebbs::spice::header [::ebbs::spice::corner tt]]
    append deck ".include $netlist\n"
    append deck [::ebbs::slurp "bench" [::ebbs::contention::path $cell]]
    return [::ebbs::spice::task $dir contention $deck]
}

# Every netlist shares one pool, started by the first test that needs it
set runs [list \
    dffr                   DFFR_X1  [file join $root cdl DFFR_X1.cdl] \
    dffr_ungated           DFFR_X1  [file join $cases dffr_ungated.cdl] \
    sdffr                  SDFFR_X1 "" \
    sdffr_gated_before_mux SDFFR_X1 [file join $cases sdffr_gated_before_mux.cdl] \
    edffr                  EDFFR_X1 "" \
    edffr_hold_ungated     EDFFR_X1 [file join $cases edffr_hold_ungated.cdl]]

proc contentionFigures {name} {
    if {![info exists ::contentionLogs]} {
        set tasks {}
        set ::contentionNames {}
        foreach {run cell cdl} $::runs {
            lappend tasks [contentionTask $run $cell $cdl]
            lappend ::contentionNames $run
        }
        set ::contentionLogs [::ebbs::spice::pool $tasks]
    }
    set log [lindex $::contentionLogs [lsearch -exact $::contentionNames $name]]
    return [::ebbs::spice::values $log $::figures "contention run $name"]
}

proc ratioBand {name} {
    set ratio [dict get [contentionFigures $name] ratio]
    if {$ratio < 4} {
        return "under 4"
    }
    if {$ratio > 100} {
        return "over 100"
    }
    return "ratio $ratio"
}

# CORRECT CELLS AND FAULTS
test contention-dffr {DFFR_X1 with D gated by RESET_B stays under 4 times its leakage} -body {
    ratioBand dffr
} -result {under 4}

test contention-dffr-ungated {D written against the keeper during reset is caught} -body {
    ratioBand dffr_ungated
} -result {over 100}

test contention-sdffr {SDFFR_X1 gated after the scan mux stays under 4} -body {
    ratioBand sdffr
} -result {under 4}

test contention-sdffr-gated-before-mux {SCD with SCE high written against the keeper during reset is caught} -body {
    ratioBand sdffr_gated_before_mux
} -result {over 100}

test contention-edffr {EDFFR_X1 gated after the enable mux stays under 4} -body {
    ratioBand edffr
} -result {under 4}

# Reset clears s1, so an ungated hold branch drives the keeper's own reset
# value and no static state fights. The case is kept to show that the bench
# cannot see this fault.
test contention-edffr-hold-ungated {an ungated hold branch draws no contention current} -body {
    ratioBand edffr_hold_ungated
} -result {under 4}

# READING THE FIGURES
test contention-missing {a figure left empty by a failed measure fails the reading} -body {
    set log [::ebbs::slurp "log" [file join $cases contention_missing.txt]]
    ::ebbs::spice::values $log $figures contention_missing.txt
} -returnCodes error -result {contention_missing.txt: no value for q_high_min}

test contention-garbled {a figure cut by another message fails the reading} -body {
    set log [::ebbs::slurp "log" [file join $cases contention_garbled.txt]]
    ::ebbs::spice::values $log $figures contention_garbled.txt
} -returnCodes error -result {contention_garbled.txt: ratio is '0.75Note:', not a number}

# STATES OF A DECK
# Final level of each source net, from the deck alone
proc finalLevels {lines} {
    set levels {0 0}
    foreach line $lines {
        if {[regexp {^v(\S+) (\S+) 0 (.*)$} $line -> name net value]} {
            if {$value eq "{vdd}"} {
                dict set levels $net 1
            } elseif {[string match PWL(*) $value]} {
                dict set levels $net [string match "* {vdd})" $value]
            }
        }
    }
    return $levels
}

# Copies behind the names of one let line, each as its clear level, the
# final levels of the other inputs and the Q band it is held to
proc referenceCopies {file cell figure} {
    set topo [::ebbs::topology::load $cell]
    set ports [dict get $topo ports]
    set lines [split [::ebbs::slurp "deck" $file] \n]
    set levels [finalLevels $lines]
    set let [lsearch -inline -regexp $lines "^let $figure ="]
    if {$let eq ""} {
        error "$file: no let line for $figure"
    }
    set copies {}
    foreach name [regexp -all -inline {\m[A-Za-z_]\w*} [lindex [split $let =] 1]] {
        if {$name in {min max}} {
            continue
        }
        set meas [lsearch -inline -regexp $lines "^meas tran $name avg i\\("]
        if {![regexp {avg i\((\S+)\)} $meas -> source]} {
            error "$file: $name is not a supply current"
        }
        set supply [lindex [lsearch -inline -regexp $lines "^$source "] 1]
        set instance [lsearch -inline -regexp $lines "^x\\S* .* $supply .*$cell\$"]
        if {$instance eq ""} {
            error "$file: no copy of $cell on $supply"
        }
        set nets [lrange $instance 1 end-1]
        set state {}
        foreach port $ports net $nets {
            if {[dict get $topo directions $port] eq "input"} {
                dict set state $port [dict get $levels $net]
            }
        }
        set q [lindex $nets [lsearch -exact $ports Q]]
        set band [lsearch -inline -regexp $lines "^meas tran level_\\S+ find v\\($q\\)"]
        if {![regexp {=v\((top|bottom)\)} $band -> band]} {
            error "$file: Q of $name is held to no band"
        }
        lappend copies [list $name $state $band]
    }
    return $copies
}

# The reference holds only RESET_B high copies, and each figure covers every
# level of the other inputs (and both Q bands for the reference) exactly once
proc checkReference {file cell} {
    set topo [::ebbs::topology::load $cell]
    set others [expr {[llength [lsearch -all [dict values [dict get $topo directions]] input]] - 1}]
    set found {}
    foreach {figure clear count} [list reset_current_na 0 [expr {1 << $others}] leakage_na 1 [expr {2 << $others}]] {
        set seen {}
        foreach copy [referenceCopies $file $cell $figure] {
            lassign $copy name state band
            if {[dict get $state RESET_B] != $clear} {
                error "$figure takes $name, whose RESET_B is [dict get $state RESET_B]"
            }
            if {[dict exists $seen [list $state $band]]} {
                error "$figure takes the state of $name twice"
            }
            dict set seen [list $state $band] 1
        }
        if {[dict size $seen] != $count} {
            error "$figure covers [dict size $seen] states, not $count"
        }
        lappend found "$figure [dict size $seen]"
    }
    return [join $found ", "]
}

test contention-reference-dffr {DFFR_X1: RESET_B low over 4 states, the reference over 8 with RESET_B high} -body {
    checkReference [::ebbs::contention::path DFFR_X1] DFFR_X1
} -result {reset_current_na 4, leakage_na 8}

test contention-reference-sdffr {SDFFR_X1: RESET_B low over 16 states, the reference over 32 with RESET_B high} -body {
    checkReference [::ebbs::contention::path SDFFR_X1] SDFFR_X1
} -result {reset_current_na 16, leakage_na 32}

test contention-reference-edffr {EDFFR_X1: RESET_B low over 8 states, the reference over 16 with RESET_B high} -body {
    checkReference [::ebbs::contention::path EDFFR_X1] EDFFR_X1
} -result {reset_current_na 8, leakage_na 16}

test contention-reference-bad {a RESET_B low copy in the reference is caught} -body {
    checkReference [file join $cases contention_reference_bad.sp] DFFR_X1
} -returnCodes error -result {leakage_na takes i_reset_clk0_d1, whose RESET_B is 0}

# LOADING A STORED 1
test contention-load-scan {with SCE high, SCD carries the stored value at the edge} -body {
    set pins [::ebbs::contention::pins [::ebbs::topology::load SDFFR_X1]]
    ::ebbs::contention::load_levels $pins {CLK 1 D 0 SCD 0 SCE 1} 1
} -result {CLK 0 D 0 SCD 1 SCE 1}

test contention-load-enable {DE is high at the edge whatever its final level} -body {
    set pins [::ebbs::contention::pins [::ebbs::topology::load EDFFR_X1]]
    ::ebbs::contention::load_levels $pins {CLK 0 D 0 DE 0} 1
} -result {CLK 0 D 1 DE 1}

test contention-tree {min over three names takes each once} -body {
    ::ebbs::contention::tree min {a b c}
} -result {min(min(a, b), c)}

# COMMITTED DECKS
test contention-committed {every committed deck is what the generator writes} -body {
    foreach cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {
        ::ebbs::contention::check $cell
    }
} -result {}

test contention-stale {a committed deck that differs from the generated one fails the check} -body {
    ::ebbs::contention::check DFFR_X1 [file join $cases contention_stale.sp]
} -returnCodes error -match glob -result {*contention_stale.sp differs from tcl/contention.tcl at line *: regenerate it}

test contention-deck-missing {a missing committed deck fails the check} -body {
    ::ebbs::contention::check DFFR_X1 [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {contention deck of DFFR_X1: cannot read *no_such_deck.sp}

# REFUSED TOPOLOGIES
test contention-no-clear {a flip-flop with no clear pin has no deck} -body {
    ::ebbs::contention::deck [::ebbs::topology::load NOCLEAR [file join $cases flop_noclear.topology.tcl]]
} -returnCodes error -result {NOCLEAR: no clear pin, so there is no reset to hold}

test contention-not-flop {a cell without a flip-flop output has no deck} -body {
    ::ebbs::contention::deck [::ebbs::topology::load INV_X1]
} -returnCodes error -result {INV_X1: Y is not a flip-flop output}

test contention-topology-missing {a missing topology fails the generator} -body {
    ::ebbs::contention::write SDFFR_X1 [file join $scratch never.sp] [file join $cases no_such.topology.tcl]
} -returnCodes error -match glob -result {topology of SDFFR_X1: cannot read *no_such.topology.tcl}

test contention-topology-garbled {a cut topology fails the generator} -body {
    ::ebbs::contention::write SDFFR_X1 [file join $scratch never.sp] [file join $cases contention_cut.topology.tcl]
} -returnCodes error -match glob -result {topology of SDFFR_X1 (*contention_cut.topology.tcl): missing close-brace}

cleanupTests
