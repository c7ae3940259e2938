package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases functional]
set runs [file join $root build test functional]
source [file join $here netlists.tcl]
set tt [::ebbs::spice::corner tt]
set ss [::ebbs::spice::corner ss]

proc flop {cell} {
    set topo [::ebbs::topology::load $cell]
    list $topo [::ebbs::charac::flop_pins $topo]
}

proc run {cell corner {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [extracted $cell]
    }
    set dir [file join $::runs $cell [dict get $corner name]]
    file delete -force $dir
    set topo [::ebbs::topology::load $cell]
    set figures [::ebbs::functional::measure $topo $netlist $corner $dir 1]
    dict with figures {list $functional $functional_checks $functional_at}
}

proc dffr_checks {} {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::checks $pins [::ebbs::functional::copies $pins]
}

proc stored {name} {
    ::ebbs::slurp "stored log" [file join $::cases $name]
}

# COPIES

test functional-1.1 {DFFR_X1 has one copy, D writing a 0 and a 1 and holding each} -body {
    lassign [flop DFFR_X1] topo pins
    set copies [::ebbs::functional::copies $pins]
    list $copies [::ebbs::functional::expected $pins [dict get $copies D]]
} -result {{D {D {1 0 1 1 0 0 1 0 1}}} {1 0 1 1 0 0 1 0 1}}

test functional-1.2 {SDFFR_X1 has a D copy with SCE low and an SCD copy with SCE high, the other input opposite} -body {
    lassign [flop SDFFR_X1] topo pins
    set copies [::ebbs::functional::copies $pins]
    list $copies [lmap copy [dict keys $copies] {::ebbs::functional::expected $pins [dict get $copies $copy]}]
} -result {{D {D {1 0 1 1 0 0 1 0 1} SCD {0 1 0 0 1 1 0 1 0} SCE {0 0 0 0 0 0 0 0 0}} SCD {D {0 1 0 0 1 1 0 1 0} SCD {1 0 1 1 0 0 1 0 1} SCE {1 1 1 1 1 1 1 1 1}}} {{1 0 1 1 0 0 1 0 1} {1 0 1 1 0 0 1 0 1}}}

test functional-1.3 {EDFFR_X1's hold copy keeps a 1, then a 0, for three cycles while D toggles} -body {
    lassign [flop EDFFR_X1] topo pins
    set copies [::ebbs::functional::copies $pins]
    list [dict keys $copies] [dict get $copies D DE] [::ebbs::functional::expected $pins [dict get $copies hold]]
} -result {{D hold} {1 1 1 1 1 1 1 1 1} {1 1 1 1 0 0 0 0 1}}

test functional-1.4 {a set pin has no plan} -body {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::copies [dict merge $pins {set SET_B}]
} -returnCodes error -result {functional check: no plan for a set pin (SET_B)}

test functional-1.5 {Q is read before every rising edge, at 0 under both resets} -body {
    lmap check [dffr_checks] {
        list [dict get $check cycle] [dict get $check reset] [dict get $check level] [format %.1f [dict get $check time]]
    }
} -result {{0 1 0 12.3} {1 0 1 24.8} {2 0 0 34.8} {3 0 1 44.8} {4 0 1 54.8} {5 0 0 64.8} {6 0 0 74.8} {7 0 1 84.8} {8 0 0 94.8} {9 0 1 104.8} {10 1 0 114.8} {11 1 0 122.3}}

test functional-1.6 {the copies' checks are taken in time order} -body {
    lassign [flop EDFFR_X1] topo pins
    lrange [lmap check [::ebbs::functional::checks $pins [::ebbs::functional::copies $pins]] {dict get $check name}] 0 3
} -result {q_d_0 q_hold_0 q_d_1 q_hold_1}

# NETLISTS

test functional-2.1 {a netlist without the clear pin fails} -body {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::measure $topo [file join $cases dffr_no_clear.spice] $tt [file join $runs no_clear] 1
} -returnCodes error -result {functional check: the netlist of DFFR_X1 has no port RESET_B (ports: CLK D Q VDD VSS)}

test functional-2.2 {a port with no source fails} -body {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::measure $topo [file join $cases dffr_extra_port.spice] $tt [file join $runs extra_port] 1
} -returnCodes error -result {functional check: port SE of DFFR_X1 has no source (ports: CLK D RESET_B SE Q VDD VSS)}

test functional-2.3 {a missing netlist fails} -body {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::measure $topo [file join $cases nofile.spice] $tt [file join $runs nofile] 1
} -returnCodes error -match glob -result {netlist of DFFR_X1: cannot read *nofile.spice}

test functional-2.4 {a run that ngspice refuses fails} -body {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::functional::measure $topo [file join $cases dffr_nokit.spice] $tt [file join $runs nokit] 1
} -returnCodes error -match glob -result {ngspice failed on *functional.sp: *}

# READER

test functional-3.1 {the stored DFFR_X1 log at tt passes every check} -body {
    ::ebbs::functional::read_checks [stored dffr_tt.log] [dffr_checks] 1.2
} -result {functional 1 functional_checks 12 functional_at {every check}}

test functional-3.2 {a stored log without one measure fails} -body {
    ::ebbs::functional::read_checks [stored dffr_missing.log] [dffr_checks] 1.2
} -returnCodes error -result {functional log: no value for q_d_7}

test functional-3.3 {a stored log with a garbled measure fails} -body {
    ::ebbs::functional::read_checks [stored dffr_garbled.log] [dffr_checks] 1.2
} -returnCodes error -result {functional log: q_d_4 is '1.2000O0e+00', not a number}

test functional-3.4 {a 1 just inside 10% of VDD passes and one just outside misses} -body {
    set check [list [dict create name q_d_1 copy D cycle 1 reset 0 level 1 time 24.8]]
    lmap v {1.081 1.079} {
        dict values [::ebbs::functional::read_checks "q_d_1 = $v" $check 1.2]
    }
} -result {{1 1 {every check}} {0 1 {copy D, cycle 1: Q at 1.079 V, expected 1}}}

test functional-3.5 {a 0 just inside 10% of VDD passes and one just outside misses} -body {
    set check [list [dict create name q_d_0 copy D cycle 0 reset 1 level 0 time 12.3]]
    lmap v {0.119 0.121} {
        dict values [::ebbs::functional::read_checks "q_d_0 = $v" $check 1.2]
    }
} -result {{1 1 {every check}} {0 1 {copy D, cycle 0, reset held: Q at 0.121 V, expected 0}}}

test functional-3.6 {of two misses the earlier is named} -body {
    set log [regsub -line {^(q_d_8\s*=\s*)\S+} [stored dffr_tt.log] {\11.2}]
    set log [regsub -line {^(q_d_3\s*=\s*)\S+} $log {\10.6}]
    ::ebbs::functional::read_checks $log [dffr_checks] 1.2
} -result {functional 0 functional_checks 12 functional_at {copy D, cycle 3: Q at 0.600 V, expected 1}}

test functional-3.7 {a measure that ngspice could not take fails} -body {
    set log [regsub -line {^q_d_5\s*=.*$} [stored dffr_tt.log] {Error: measure  q_d_5  : FIND AT out of interval}]
    ::ebbs::functional::read_checks $log [dffr_checks] 1.2
} -returnCodes error -result {functional log: the measure q_d_5 failed}

# RUNS ON THE EXTRACTED NETLISTS

test functional-4.1 {DFFR_X1 passes at tt} -body {
    run DFFR_X1 $tt
} -result {1 12 {every check}}

test functional-4.2 {DFFR_X1 with its master write gate shut never stores the first 1} -body {
    set netlist [shut_write_gate [extracted DFFR_X1] [file join $runs shut DFFR_X1.spice]]
    run DFFR_X1 $tt $netlist
} -match glob -result {0 12 {copy D, cycle 1: Q at * V, expected 1}}

test functional-4.3 {DFFR_X1 passes at ss} -body {
    run DFFR_X1 $ss
} -result {1 12 {every check}}

test functional-4.4 {SDFFR_X1 passes through D and SCD at tt and ss} -body {
    list [run SDFFR_X1 $tt] [run SDFFR_X1 $ss]
} -result {{1 24 {every check}} {1 24 {every check}}}

test functional-4.5 {EDFFR_X1 passes with DE high and holds with DE low at tt and ss} -body {
    list [run EDFFR_X1 $tt] [run EDFFR_X1 $ss]
} -result {{1 24 {every check}} {1 24 {every check}}}

test functional-4.6 {the bench runs the check and reports it} -body {
    set out [file join $runs bench]
    file delete -force $out
    exec tclsh [file join $root tcl bench.tcl] functional DFFR_X1 -corner tt \
        -extracted [file dirname [extracted DFFR_X1]] -out $out 2>@1
} -result "DFFR_X1 tt:\nfunctional = 1\nfunctional_checks = 12\nfunctional_at: every check"

cleanupTests
