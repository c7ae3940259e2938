package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set caseDir [file join $here cases]
set runs [file join $root build test writes]
source [file join $here netlists.tcl]
set tt [::ebbs::spice::corner tt]

proc flop {cell} {
    set topo [::ebbs::topology::load $cell]
    list $topo [::ebbs::charac::flop_pins $topo]
}

proc dffrCases {} {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::writes::cases $topo $pins
}

proc stored {} {
    ::ebbs::slurp "stored log" [file join $::caseDir writes dffr_tt.log]
}

# Stored log with the value of NAME replaced
proc edited {name value} {
    regsub -line "^($name\\s*=\\s*)\\S+" [stored] "\\1$value"
}

proc run {cell corner {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [extracted $cell]
    }
    set dir [file join $::runs $cell [dict get $corner name]]
    file delete -force $dir
    ::ebbs::writes::measure [::ebbs::topology::load $cell] $netlist $corner $dir 1
}

# CASES

test writes-1.1 {DFFR_X1 writes its master through D and its slave from the master, each from the other level} -body {
    lmap case [dffrCases] {
        list [::ebbs::margins::describe $case] [dict get $case start]
    }
} -result {{{master loop, D path (D=0), m1 from 0 to 1} {m1 0 m2 1 dg 1}} {{master loop, D path (D=1), m1 from 1 to 0} {m1 1 m2 0 dg 0}} {{slave loop, master path (m1=0), s1 from 0 to 1} {s1 0 m1 0 s2 1 m2 1}} {{slave loop, master path (m1=1), s1 from 1 to 0} {s1 1 m1 1 s2 0 m2 0}}}

test writes-1.2 {EDFFR_X1's master writes start the slave at the level that its hold path reads} -body {
    lassign [flop EDFFR_X1] topo pins
    set all [::ebbs::writes::cases $topo $pins]
    set hold {}
    foreach case $all {
        if {[dict get $case levels] eq {DE 0 D 1 s1 0}} {
            lappend hold [::ebbs::margins::describe $case] [dict get $case start]
        }
    }
    list [llength $all] $hold
} -result {10 {{master loop, hold path (DE=0 D=1 s1=0), m1 from 0 to 1} {m1 0 s1 0 m2 1 s2 1 dg 1}}}

# DECK

test writes-2.1 {a write that raises the storage node waits for its forward output to fall, and the other way round} -body {
    lassign [flop DFFR_X1] topo pins
    set deck [::ebbs::writes::deck $topo {CLK D RESET_B Q VDD VSS} net.spice $tt [lrange [dffrCases] 0 1]]
    regexp -all -inline -line {^\.(?:ic|meas tran moved).*$} $deck
} -result {{.ic v(xw0.m1)=0 v(xw0.m2)=1.2 v(xw0.dg)=1.2} {.meas tran moved0 WHEN v(xw0.m2)=0.6 FALL=1 TO=40.0n} {.ic v(xw1.m1)=1.2 v(xw1.m2)=0 v(xw1.dg)=0} {.meas tran moved1 WHEN v(xw1.m2)=0.6 RISE=1 TO=40.0n}}

test writes-2.2 {a netlist without the clear pin fails} -body {
    run DFFR_X1 $tt [file join $caseDir functional dffr_no_clear.spice]
} -returnCodes error -result {w0: the netlist has no port RESET_B (ports: CLK D Q VDD VSS)}

test writes-2.3 {a missing netlist fails} -body {
    run DFFR_X1 $tt [file join $caseDir writes nofile.spice]
} -returnCodes error -match glob -result {netlist of DFFR_X1: cannot read *nofile.spice}

test writes-2.4 {a run that ngspice refuses fails} -body {
    run DFFR_X1 $tt [file join $caseDir functional dffr_nokit.spice]
} -returnCodes error -match glob -result {ngspice failed on *writes.sp: *}

# READER

test writes-3.1 {the stored DFFR_X1 log at tt writes every case, the slowest named} -body {
    ::ebbs::writes::read [stored] [dffrCases] 1.2
} -result {write_cases 4 writes 1 write_time 188.321 write_time_at {master loop, D path (D=1), m1 from 1 to 0}}

test writes-3.2 {the slowest write is found in either order} -body {
    set a [::ebbs::writes::read [edited moved0 3.0e-10] [dffrCases] 1.2]
    set b [::ebbs::writes::read [regsub -line {^(moved1\s*=\s*)\S+} [edited moved0 1.0e-10] {\13.0e-10}] [dffrCases] 1.2]
    list [dict get $a write_time_at] [dict get $b write_time_at]
} -result {{master loop, D path (D=0), m1 from 0 to 1} {master loop, D path (D=1), m1 from 1 to 0}}

test writes-3.3 {a write whose output never crosses within the phase is not written} -body {
    set log [regsub -line {^moved2\s*=.*$} [stored] {Error: measure  moved2  when(WHEN) : out of interval}]
    set log [regsub -line {^moved1\s*=.*$} $log { .meas tran moved1 when v(xw1.m2)=0.6 rise=1 to=40.0n failed!}]
    ::ebbs::writes::read $log [dffrCases] 1.2
} -result {write_cases 4 writes 0 writes_at {2 of 4 not written, first master loop, D path (D=1), m1 from 1 to 0}}

test writes-3.4 {a write's output just inside 10% of VDD at the start passes and one just outside fails} -body {
    set inside [dict get [::ebbs::writes::read [edited start1 0.119] [dffrCases] 1.2] writes]
    list $inside [catch {::ebbs::writes::read [edited start1 0.121] [dffrCases] 1.2} message] $message
} -result {1 1 {writes log: master loop, D path (D=1), m1 from 1 to 0: m2 starts at 0.121 V, not 0 V}}

test writes-3.5 {a log without a start value fails} -body {
    ::ebbs::writes::read [regsub -line {^start3\s*=.*$} [stored] {}] [dffrCases] 1.2
} -returnCodes error -result {writes log: no value for start3}

test writes-3.6 {a log without a write's crossing, failed or found, fails} -body {
    ::ebbs::writes::read [regsub -line {^moved3\s*=.*$} [stored] {}] [dffrCases] 1.2
} -returnCodes error -result {writes log: no value for moved3}

test writes-3.7 {a garbled crossing fails} -body {
    ::ebbs::writes::read [edited moved0 1.7602O-10] [dffrCases] 1.2
} -returnCodes error -result {writes log: moved0 is '1.7602O-10', not a number}

test writes-3.8 {no cases fails} -body {
    ::ebbs::writes::read [stored] {} 1.2
} -returnCodes error -result {writes log: no cases}

# RUNS ON THE EXTRACTED NETLISTS

test writes-4.1 {DFFR_X1 writes every case at tt} -body {
    set figures [run DFFR_X1 $tt]
    list [dict get $figures writes] [dict get $figures write_cases]
} -result {1 4}

test writes-4.2 {DFFR_X1 with its master write gate shut writes neither master case} -body {
    set netlist [shut_write_gate [extracted DFFR_X1] [file join $runs shut DFFR_X1.spice]]
    dict get [run DFFR_X1 $tt $netlist] writes_at
} -result {2 of 4 not written, first master loop, D path (D=0), m1 from 0 to 1}

# A second deck, written here: each master write of DFFR_X1 from a state
# held with CLK high, opened by a falling CLK edge of 40 ps (10% to 90%),
# timed from clkp's 50% point, where the write gate's PMOS turns on, to
# m2's. Returns the times (ps) of D at 0 and at 1.
proc edgeWrites {dir} {
    set netlist [extracted DFFR_X1]
    set vdd [dict get $::tt vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* Master writes of DFFR_X1 after a falling CLK edge" [string trimright [::ebbs::spice::header $::tt]] \
        ".include $netlist" "Vdd vdd 0 $vdd"]
    foreach k {0 1} d {0 1} {
        set new [expr {!$d}]
        lappend lines "Vc$k c$k 0 PWL(0 $vdd 0.975n $vdd 1.025n 0)" \
            "Vd$k d$k 0 [expr {$d * $vdd}]" "Vr$k r$k 0 $vdd" "X$k c$k d$k r$k q$k vdd 0 DFFR_X1" \
            ".ic v(x$k.m1)=[expr {$d * $vdd}] v(x$k.m2)=[expr {$new * $vdd}] v(x$k.s1)=[expr {$new * $vdd}] v(x$k.s2)=[expr {$d * $vdd}]" \
            ".meas tran t$k TRIG v(x$k.clkp) VAL=$half FALL=1 TARG v(x$k.m2) VAL=$half CROSS=1"
    }
    lappend lines ".tran 5p 5n 0 10p" ".end" ""
    set task [::ebbs::spice::task $dir edge [join $lines \n]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set values [::ebbs::spice::values $log {t0 t1} "second deck ($dir)"]
    lmap k {0 1} {expr {[dict get $values t$k] * 1e12}}
}

test writes-4.3 {the slowest DFFR_X1 write at tt agrees with a second deck within 20% or 30 ps} -body {
    set bench [run DFFR_X1 $tt]
    set second [edgeWrites [file join $runs edge]]
    set named [dict get $bench write_time_at]
    set k [lsearch -exact {{master loop, D path (D=0), m1 from 0 to 1} {master loop, D path (D=1), m1 from 1 to 0}} $named]
    if {$k < 0} {
        error "the bench names $named"
    }
    set time [dict get $bench write_time]
    set other [lindex $second $k]
    expr {abs($time - $other) <= max(0.2 * $other, 30.0) ? "agree" : "differ: $time against $other ps"}
} -result agree

test writes-4.4 {the bench runs the writes and reports them} -body {
    set out [file join $runs bench]
    file delete -force $out
    set text [exec tclsh [file join $root tcl bench.tcl] writes DFFR_X1 -corner tt \
        -extracted [file dirname [extracted DFFR_X1]] -out $out 2>@1]
    regsub {write_time = \S+} $text {write_time = T}
} -result "DFFR_X1 tt:\nwrite_cases = 4\nwrites = 1\nwrite_time = T\nwrite_time_at: master loop, D path (D=1), m1 from 1 to 0"

cleanupTests
