package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases energy]
set scratch [file join $root build test energy]
set tt [::ebbs::spice::corner tt]

proc caseLog {name} {
    ::ebbs::slurp "case" [file join $::cases $name]
}

# The setup case logs time D rising at these offsets (ps)
set caseOffsets {100 150 200}

# ENERGY INTEGRAL ON A PLAIN CAPACITOR
# One ngspice run of the energy deck with 10 fF on CLK and on D. From a
# hand calculation, a ramp to 1.2 V gives 10 fF x 1.2 V = 12 fC, so 14.4 fJ
# per rise. D rises on every other cycle, so 7.2 fJ per cycle.
set capLog ""
proc capRun {} {
    if {$::capLog eq ""} {
        file delete -force [file join $::scratch cap]
        set cell [::ebbs::energy::cell CAP10F [file join $::cases cap.spice]]
        set task [::ebbs::spice::task [file join $::scratch cap] cap [::ebbs::energy::energy_deck $cell $::tt]]
        set ::capLog [lindex [::ebbs::spice::pool [list $task] 1] 0]
    }
    return $::capLog
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test energy-1.1 {CLK into 10 fF counts 14.4 fJ per cycle} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt]
    set clock [dict get $terms hold0 inputs CLK]
    list [near $clock 14.4 0.1] [format %.2f $clock]
} -result {1 14.40}

test energy-1.2 {toggling D into 10 fF counts 7.2 fJ per cycle} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt]
    set data [dict get $terms toggle inputs D]
    list [near $data 7.2 0.05] [format %.2f $data]
} -result {1 7.20}

test energy-1.3 {the net CLK charge over whole cycles is near zero} -body {
    set net [dict get [::ebbs::spice::values [capRun] qnet_clk_hold0] qnet_clk_hold0]
    expr {abs($net) * 1.2 * 1e15 < 0.1}
} -result 1

test energy-1.4 {the reported clock-only energy is the rise charge, not the net} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt]
    set energy [dict get $terms hold0 energy]
    list [near $energy 14.4 0.1] [near [dict get $terms hold0 supply] 0 0.01]
} -result {1 1}

# READERS
test energy-2.1 {a log cut off before its measures fails} -body {
    ::ebbs::energy::energy_figures [caseLog energy_missing.txt] $tt
} -returnCodes error -result {energy log: no value for vq_hold0_1}

test energy-2.2 {a garbled number in the energy log fails} -body {
    ::ebbs::energy::energy_figures [caseLog energy_garbled.txt] $tt
} -returnCodes error -result {energy log: vq_hold0_1 is '6.5x3438e-07', not a number}

test energy-2.3 {a missing copy in a setup log fails} -body {
    ::ebbs::energy::timing_result [caseLog setup_missing.txt] $tt setup rise $caseOffsets
} -returnCodes error -result {timing log: no value for vq_2}

test energy-2.4 {a reference delay of nan fails} -body {
    ::ebbs::energy::timing_result [caseLog setup_garbled.txt] $tt setup rise $caseOffsets
} -returnCodes error -result {timing log: tq_ref is 'nan', not a number}

test energy-2.5 {a failed measure in a setup log fails} -body {
    ::ebbs::energy::timing_result [caseLog setup_failed.txt] $tt setup rise $caseOffsets
} -returnCodes error -result {timing log: the measure vq_ref failed}

test energy-2.6 {a netlist whose flip-flop lacks RESET_B is refused} -body {
    ::ebbs::energy::cell NORESET [file join $cases noport.spice]
} -returnCodes error -match glob -result {*has no port RESET_B*}

# WIRING CAPACITORS
test energy-3.1 {the stripped copy keeps the devices and drops every Cw line} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired.spice]]
    set bare [::ebbs::energy::strip_wiring $cell [file join $scratch wired.nowire.spice]]
    set text [::ebbs::slurp "stripped" [dict get $bare netlist]]
    list [regexp -all -line {^Cw} $text] [regexp -all -line {^X} $text] [dict get $bare ports]
} -result {0 2 {CLK D RESET_B Q VDD VSS}}

test energy-3.2 {a netlist with no wiring capacitors fails the strip} -body {
    set cell [::ebbs::energy::cell CAP10F [file join $cases cap.spice]]
    ::ebbs::energy::strip_wiring $cell [file join $scratch cap.nowire.spice]
} -returnCodes error -match glob -result {*has no wiring capacitors*}

# FINE SEARCH ENDS
test energy-2.7 {a fine run that captures D at the coarse miss keeps the coarse result there} -body {
    ::ebbs::energy::fine_boundary {-100 -75 -50 -25 0} {1 1 1 1 1}
} -result {-100 -75}

test energy-2.8 {a fine run that misses D at the coarse capture keeps the coarse result there} -body {
    ::ebbs::energy::fine_boundary {-100 -75 -50 -25 0} {0 0 0 0 0}
} -result {-25 0}

test energy-2.9 {a fine run that captures and then misses inside the bracket still fails} -body {
    ::ebbs::energy::fine_boundary {-100 -75 -50 -25 0} {0 1 0 1 1}
} -returnCodes error -match glob -result {*D is missed at -50 ps after it was captured at -75 ps}

# Hand sums of the Cw lines of wired_sum.spice: on D 0.22 + 0.01 + 0.35 =
# 0.58 fF (D first, D second and D as the second node after VSS); on Q 0.22 fF
test energy-3.3 {wiring capacitance of a net sums its Cw lines in either node order} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_sum.spice]]
    list [format %.3f [::ebbs::energy::wiring_cap $cell D]] [format %.3f [::ebbs::energy::wiring_cap $cell Q]]
} -result {0.580 0.220}

test energy-3.4 {a net with no wiring capacitor fails} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_sum.spice]]
    ::ebbs::energy::wiring_cap $cell RESET_B
} -returnCodes error -match glob -result {*has no wiring capacitor on RESET_B}

test energy-3.5 {a garbled wiring capacitor line fails} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_garbled.spice]]
    ::ebbs::energy::wiring_cap $cell D
} -returnCodes error -match glob -result {*unreadable wiring capacitor 'Cw1 D Q'}

# WORST EDGES
test energy-4.1 {worst clock-to-Q, falling edge larger, either order} -body {
    list \
        [dict get [::ebbs::energy::worsts {cq_rise_ps 149 cq_fall_ps 160}] cq_ps] \
        [dict get [::ebbs::energy::worsts {cq_fall_ps 160 cq_rise_ps 149}] cq_ps]
} -result {160 160}

test energy-4.2 {worst clock-to-Q, rising edge larger, either order} -body {
    list \
        [dict get [::ebbs::energy::worsts {cq_rise_ps 292 cq_fall_ps 266}] cq_ps] \
        [dict get [::ebbs::energy::worsts {cq_fall_ps 266 cq_rise_ps 292}] cq_ps]
} -result {292 292}

test energy-4.3 {worst setup over both D edges, either order} -body {
    list \
        [dict get [::ebbs::energy::worsts {setup_rise_ps 432 setup_fall_ps 304}] setup_ps] \
        [dict get [::ebbs::energy::worsts {setup_fall_ps 304 setup_rise_ps 432}] setup_ps] \
        [dict get [::ebbs::energy::worsts {setup_rise_ps 148 setup_fall_ps 168}] setup_ps] \
        [dict get [::ebbs::energy::worsts {setup_fall_ps 168 setup_rise_ps 148}] setup_ps]
} -result {432 432 168 168}

test energy-4.4 {worst hold is the larger of two negative holds, either order} -body {
    list \
        [dict get [::ebbs::energy::worsts {hold_rise_ps -372 hold_fall_ps -72}] hold_ps] \
        [dict get [::ebbs::energy::worsts {hold_fall_ps -72 hold_rise_ps -372}] hold_ps]
} -result {-72 -72}

test energy-4.5 {one edge alone is not a worst} -body {
    ::ebbs::energy::worsts {setup_rise_ps 432}
} -returnCodes error -match glob -result {worst setup_ps: only setup_rise_ps of*}

# SETUP SEARCH
test energy-5.1 {a limit inside the range gives the last failing and first passing offset} -body {
    ::ebbs::energy::bracket [caseLog setup_inside.txt] $tt setup rise $caseOffsets
} -result {100 150}

test energy-5.2 {11% push-out fails and 9% passes} -body {
    dict get [::ebbs::energy::timing_result [caseLog setup_inside.txt] $tt setup rise $caseOffsets] passes
} -result {0 1 1}

test energy-5.3 {a limit just below the range fails the search} -body {
    ::ebbs::energy::bracket [caseLog setup_past.txt] $tt setup rise $caseOffsets
} -returnCodes error -match glob -result {*every offset from 100 ps to 200 ps captures D*}

test energy-5.4 {no capture in the range fails the search} -body {
    ::ebbs::energy::bracket [caseLog setup_none.txt] $tt setup rise $caseOffsets
} -returnCodes error -match glob -result {*no offset from 100 ps to 200 ps captures D*}

test energy-5.5 {a miss above a capture fails the search} -body {
    ::ebbs::energy::boundary {100 150 200 250} {0 1 0 1}
} -returnCodes error -result {search: D is missed at 200 ps after it was captured at 150 ps}

test energy-5.6 {the fine offsets run from the last miss to the first capture} -body {
    set offsets [::ebbs::energy::fine_offsets 100 200]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets end]
} -result {26 100.0 200.0}

cleanupTests
