package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases charac]

proc caseText {name} {
    ::ebbs::slurp "case" [file join $::cases $name]
}

# WAVEFORMS
test charac-pwl-ramp {a 30 ps edge runs 50 ps from start to end around its 50% time} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.03}} 1.2
} -result {pwl(0 0.0 0.975000n 0.0 1.025000n 1.2)}

test charac-pwl-order {edges are placed in time order whatever order they are given in} -body {
    ::ebbs::charac::pwl 1 {{3.0 1 0.06} {2.0 0 0.06}} 1.0
} -result {pwl(0 1.0 1.950000n 1.0 2.050000n 0.0 2.950000n 0.0 3.050000n 1.0)}

test charac-pwl-overlap {two edges closer than their ramps are refused} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.09 0 0.06}} 1.2
} -returnCodes error -result {pwl: the edge at 1.09 ns overlaps the one before}

test charac-pwl-still {an edge to the level already held is refused} -body {
    ::ebbs::charac::pwl 1 {{1.0 1 0.06}} 1.2
} -returnCodes error -result {pwl: an edge at 1.0 ns does not change the level 1}

# ENERGY OF A WINDOW
# 10 fF charged to 1.2 V draws 12 fC from the supply, 14.4 fJ; a standing
# 1 uA over 10 ns is 10 fC more that is not switching
test charac-energy-hand {supply energy of a window, less the standing current} -body {
    set values {qe -2.2e-14 ie -1e-6}
    format %.4f [expr {[::ebbs::charac::energy $values e 0.0 10.0 1.2] * 1000}]
} -result {14.4000}

test charac-energy-sign {charge returned to the supply reads as negative energy} -body {
    set values {qe 1.2e-14 ie 0}
    format %.4f [expr {[::ebbs::charac::energy $values e 0.0 10.0 1.2] * 1000}]
} -result {-14.4000}

# WORST OF UNEQUAL VALUES
test charac-worst-max-first {the greatest value when it comes first} -body {
    ::ebbs::spice::worst {a 0.30 b 0.25} max
} -result {a 0.30}

test charac-worst-max-last {the greatest value when it comes last} -body {
    ::ebbs::spice::worst {b 0.25 a 0.30} max
} -result {a 0.30}

test charac-worst-min-both {the least value in both orders} -body {
    list [::ebbs::spice::worst {a 0.30 b 0.25} min] [::ebbs::spice::worst {b 0.25 a 0.30} min]
} -result {{b 0.25} {b 0.25}}

test charac-worst-empty {no values is an error, not a zero} -body {
    ::ebbs::spice::worst {} max
} -returnCodes error -result {worst: no values}

test charac-worst-sense {a sense other than max or min is refused} -body {
    ::ebbs::spice::worst {a 1} most
} -returnCodes error -result {worst: 'most' is neither max nor min}

proc sideFacts {delays} {
    set facts {}
    foreach {side delay} $delays {
        dict set facts [list [list clear $side fall] cell 0 0] $delay
        dict set facts [list [list clear $side fall] transition 0 0] [expr {$delay / 10.0}]
        dict set facts [list [list clear $side fall] power 0 0] [expr {$delay / 100.0}]
    }
    return $facts
}

test charac-slowest-side-first {the clear arc takes the slowest side state with its own slew, slowest first} -body {
    ::ebbs::charac::slowest [sideFacts {0 0.20 1 0.10}] clear {0 1} fall 0 0
} -result {0.20 0.02 0.002}

test charac-slowest-side-last {the clear arc takes the slowest side state with its own slew, slowest last} -body {
    ::ebbs::charac::slowest [sideFacts {0 0.10 1 0.20}] clear {0 1} fall 0 0
} -result {0.20 0.02 0.002}

# SEARCHES
proc search {round {kind setup}} {
    dict create key [list $kind 1 0 0] kind $kind round $round
}

test charac-narrow-step {the next range is the step where the copies start to pass} -body {
    ::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {0 0 1 1}
} -result {0.1 0.2 0}

test charac-narrow-done {a step under the resolution ends the search at its passing end} -body {
    ::ebbs::charac::narrow [search 2] {0.100 0.105 0.110 0.114} {0 0 0 1}
} -result {0.110 0.114 1}

test charac-narrow-last-failure {a pass below a failure does not count} -body {
    ::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {1 0 1 1}
} -result {0.1 0.2 0}

test charac-narrow-none {a first round in which no offset passes fails} -body {
    ::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {0 0 0 0}
} -returnCodes error -result {search setup 1 0 0: no offset up to 0.3 ns stores the value}

test charac-narrow-all {a first round in which every offset passes fails} -body {
    ::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {1 1 1 1}
} -returnCodes error -result {search setup 1 0 0: every offset down to 0.0 ns stores the value}

test charac-narrow-pulse {a pulse that works down to its own edges takes the shortest} -body {
    ::ebbs::charac::narrow [search 0 clock_high] {0.02 0.1 0.2 0.3} {1 1 1 1}
} -result {0.02 0.02 1}

test charac-narrow-later {a later round that passes throughout puts the limit at its first offset} -body {
    ::ebbs::charac::narrow [search 1] {0.10 0.12 0.14} {1 1 1}
} -result {0.10 0.10 1}

test charac-read-search {a capture just past the push-out limit fails, one inside passes} -body {
    # reference 0.30 ns: 0.34 ns is past 1.1 times it, 0.32 ns is inside
    set programs {{10.0 1 pushout} {10.0 1 pushout} {10.0 1 pushout} {10.0 1 pushout}}
    lassign [lindex [::ebbs::charac::read_search {setup 1 0 0} {0.1 0.2 0.3} $programs "" 1.2 [caseText search.txt] search.txt] 1] offsets passes reference
    list $offsets $passes [format %.3f $reference]
} -result {{0.1 0.2 0.3} {0 0 1} 0.300}

test charac-read-search-garbled {a garbled level fails the deck} -body {
    set programs {{10.0 1 pushout} {10.0 1 pushout}}
    ::ebbs::charac::read_search {setup 1 0 0} {0.1} $programs "" 1.2 [caseText search_garbled.txt] search_garbled.txt
} -returnCodes error -result {search_garbled.txt: v1 is '1.19999O', not a number}

test charac-read-search-missing {a level that is not printed fails the deck} -body {
    set programs {{10.0 1 pushout} {10.0 1 pushout} {10.0 1 pushout} {10.0 1 pushout} {10.0 1 pushout}}
    ::ebbs::charac::read_search {setup 1 0 0} {0.1 0.2 0.3 0.4} $programs "" 1.2 [caseText search.txt] search.txt
} -returnCodes error -result {search.txt: no value for v4}

# MEASUREMENT READER
test charac-values-failed {a failed measure that is not optional fails} -body {
    ::ebbs::spice::values [caseText search.txt] {v0 t1} search.txt
} -returnCodes error -result {search.txt: the measure t1 failed}

test charac-values-optional {an optional measure that failed reads as empty} -body {
    ::ebbs::spice::values [caseText search.txt] {v0} search.txt {t1 t2}
} -result {v0 1.199990e+00 t1 {} t2 1.034000e-08}

test charac-values-twice {a value printed twice is refused} -body {
    ::ebbs::spice::values "a = 1\na = 2\n" {a} log
} -returnCodes error -result {log: a is printed 2 times}

# CORNERS
test charac-corners-read {corners come from the [[corner]] tables only} -body {
    set corners [::ebbs::spice::read_corners [file join $cases corners.toml]]
    list [dict keys $corners] [dict get $corners cold temp]
} -result {{tt cold} -40}

test charac-corners-garbled {a line that is not key = value fails} -body {
    ::ebbs::spice::read_corners [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {corners (*corners_garbled.toml): line 6 is not 'key = value': vdd 1.20}

test charac-corners-missing-key {a corner with no supply fails} -body {
    ::ebbs::spice::read_corners [file join $cases corners_novdd.toml]
} -returnCodes error -match glob -result {corners (*): a corner has no vdd}

test charac-corners-missing-file {a missing limits file fails} -body {
    ::ebbs::spice::read_corners [file join $cases nofile.toml]
} -returnCodes error -match glob -result {corners: cannot read *}

test charac-library-names {Liberty names follow the kit's process, voltage and temperature} -body {
    list [::ebbs::spice::library_name {process tt vdd 1.20 temp 25}] \
        [::ebbs::spice::library_name {process ss vdd 1.08 temp 125}] \
        [::ebbs::spice::library_name {process ff vdd 1.32 temp -40}]
} -result {ebbs_typ_1p20V_25C ebbs_slow_1p08V_125C ebbs_fast_1p32V_m40C}

test charac-corner-unknown {an unknown corner name fails} -body {
    ::ebbs::spice::corner nokit
} -returnCodes error -match glob -result {no corner 'nokit' (known: *)}

# CELLS
test charac-netlist-name {an extracted netlist of another subcircuit is refused} -body {
    ::ebbs::charac::netlist wrong_name $cases
} -returnCodes error -match glob -result {extracted netlist of wrong_name (*): the subcircuit is OTHER}

test charac-gate-function {a gate the characteriser cannot time is refused} -body {
    set topo [::ebbs::topology::load NAND2 [file join $here cases nand2.topology.tcl]]
    ::ebbs::charac::gate_pins $topo
} -returnCodes error -result {NAND2: the characteriser takes gates of one input and one output}

test charac-grid-missing {a table with a missing point fails} -body {
    ::ebbs::charac::grid {} {cell_rise}
} -returnCodes error -result {no cell_rise at slew 0, load 0}

test charac-pin-caps {input capacitance is charge over swing, averaged over the copies at the second slew} -body {
    set facts [dict create {pin_charge A rise 1 0} 2.4e-15 {pin_charge A rise 1 1} 3.6e-15 \
        {pin_charge A fall 1 0} 2.4e-15 {pin_charge A rise 0 0} 9e-15]
    set caps [::ebbs::charac::pin_caps $facts A 1.2]
    list [format %.4f [dict get $caps rise_capacitance]] [format %.4f [dict get $caps fall_capacitance]] \
        [format %.4f [dict get $caps capacitance]]
} -result {0.0025 0.0020 0.0023}

test charac-pin-caps-missing {a pin never moved has no capacitance and fails} -body {
    ::ebbs::charac::pin_caps {} A 1.2
} -returnCodes error -result {no input charge of A on its rise}

cleanupTests
