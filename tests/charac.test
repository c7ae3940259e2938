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

# CLIPPED PULSES
# A 60 ps slew is a 100 ps ramp. A 60 ps pulse starts at 0.95 ns, the ramps
# cross at 1.03 ns, (60 + 100) / 200 of the way up, 0.96 V of 1.2 V, and
# it ends at 1.11 ns.
test charac-pwl-clipped {a pulse shorter than its ramps is a clipped triangle} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.06 0 0.06 clipped}} 1.2
} -result {pwl(0 0.0 0.950000n 0.0 1.030000n 0.960000 1.110000n 0.0)}

test charac-pwl-clipped-low {a low pulse dips to the same depth} -body {
    ::ebbs::charac::pwl 1 {{1.0 0 0.06} {1.06 1 0.06 clipped}} 1.2
} -result {pwl(0 1.2 0.950000n 1.2 1.030000n 0.240000 1.110000n 1.2)}

# A 100 ps rise from 0.95 ns and a 200 ps fall from 0.96 ns meet at 1.02 ns,
# 70% of the way up
test charac-pwl-clipped-uneven {ramps of two slews meet where their lines cross} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.06 0 0.12 clipped}} 1.2
} -result {pwl(0 0.0 0.950000n 0.0 1.020000n 0.840000 1.160000n 0.0)}

test charac-pwl-clipped-narrow {a 1 ps pulse peaks just over half the supply} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.001 0 0.06 clipped}} 1.2
} -result {pwl(0 0.0 0.950000n 0.0 1.000500n 0.606000 1.051000n 0.0)}

test charac-pwl-clipped-none {a pulse of no width is refused} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.0 0 0.06 clipped}} 1.2
} -returnCodes error -result {pwl: the clipped pulse at 1.0 ns has no width}

test charac-pwl-clipped-ramp {a pulse as long as its ramp reaches the rail} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.1 0 0.06 clipped}} 1.2
} -result {pwl(0 0.0 0.950000n 0.0 1.050000n 1.200000 1.150000n 0.0)}

test charac-pwl-clipped-longer {a pulse just longer than its ramp keeps its flat top} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.101 0 0.06 clipped}} 1.2
} -result {pwl(0 0.0 0.950000n 0.0 1.050000n 1.2 1.051000n 1.2 1.151000n 0.0)}

test charac-pwl-clipped-third {an edge into a clipped pulse is refused} -body {
    ::ebbs::charac::pwl 0 {{1.0 1 0.06} {1.06 0 0.06 clipped} {1.1 1 0.06 clipped}} 1.2
} -returnCodes error -result {pwl: the edge at 1.1 ns overlaps the one before}

test charac-pwl-clipped-first {a clipped first edge has nothing to meet and is refused} -body {
    ::ebbs::charac::pwl 0 {{0.01 1 0.06 clipped}} 1.2
} -returnCodes error -result {pwl: the edge at 0.01 ns overlaps the one before}

# TABLE INDEXES
test charac-index-tables {the delay, transition and energy indexes step by at most 2.5} -body {
    list [expr {[::ebbs::charac::index_step slews $::ebbs::charac::slews] <= 2.5}] \
        [expr {[::ebbs::charac::index_step loads $::ebbs::charac::loads] <= 2.5}]
} -result {1 1}

test charac-index-reach {the tables span 10 ps to 1 ns and up to the output's max_capacitance} -body {
    set slews $::ebbs::charac::slews
    set loads $::ebbs::charac::loads
    list [expr {[lindex $slews 0] <= 0.011 && [lindex $slews end] == 1.0}] \
        [expr {[lindex $loads 0] <= 0.0013 && [lindex $loads end] == $::ebbs::charac::max_capacitance}]
} -result {1 1}

test charac-index-limit {a step of exactly 2.5 passes} -body {
    ::ebbs::charac::index_step loads {0.008 0.02 0.05}
} -result 2.5

test charac-index-past {a step just past 2.5 is refused} -body {
    ::ebbs::charac::index_step loads {0.008 0.02 0.0502}
} -returnCodes error -result {index loads: 0.0502 is 2.510 times 0.02, over 2.5}

test charac-index-widest-first {the widest of two steps past the limit is named, widest first} -body {
    ::ebbs::charac::index_step slews {1.0 2.7 7.0}
} -returnCodes error -result {index slews: 2.7 is 2.700 times 1.0, over 2.5}

test charac-index-widest-last {the widest of two steps past the limit is named, widest last} -body {
    ::ebbs::charac::index_step slews {1.0 2.6 7.0}
} -returnCodes error -result {index slews: 7.0 is 2.692 times 2.6, over 2.5}

test charac-index-garbled {an index point that is not a number fails} -body {
    ::ebbs::charac::index_step slews {0.01 0.02x 0.04}
} -returnCodes error -result {index slews: '0.02x' is not a positive number}

test charac-index-short {an index of one point fails} -body {
    ::ebbs::charac::index_step slews {0.01}
} -returnCodes error -result {index slews: '0.01' has fewer than two points}

test charac-index-order {an index that does not rise fails} -body {
    ::ebbs::charac::index_step loads {0.001 0.002 0.002}
} -returnCodes error -result {index loads: 0.002 follows 0.002}

test charac-index-zero {a zero load cannot be a ratio step and fails} -body {
    ::ebbs::charac::index_step loads {0 0.002}
} -returnCodes error -result {index loads: '0' is not a positive number}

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

# LEAKAGE
# At 1.2 V: with A low the supply's 20 pA alone counts, 24 pW. With A
# raised by its edge and B held high, the supply's 30 pA and the inputs'
# 4 pA and 1 pA count, 42 pW.
test charac-leakage-read {leakage is VDD times the current of the supply and of each input held high} -body {
    set states {{!A {A {0 {}}} 1} {A&B {A {0 {{1.0 1 0.06}}} B {1 {}}} 0}}
    set facts [::ebbs::charac::read_leakage $states Y 1.2 [caseText leakage.txt] leakage.txt]
    set misses {}
    foreach {key value} $facts expected {0.024 0.042} {
        if {abs($value - $expected) > 1e-6 * $expected} {
            lappend misses $key $value
        }
    }
    list [dict keys $facts] $misses
} -result {{{leakage !A} {leakage A&B}} {}}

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
# A search in round ROUND with the ends LO and HI known where given, and a
# window WIDTH (none where zero)
proc search {round {kind setup} {lo ""} {hi ""} {width 0}} {
    set range [expr {$kind in {clock_high clock_low clear_low} ? {0.02 4.02} : {-1.0 3.0}}]
    dict create key [list D $kind 1 0 0] kind $kind round $round range $range width $width \
        lo $lo hi $hi low [expr {$lo ne "" && $round > 0}] high [expr {$hi ne "" && $round > 0}]
}

proc bounds {state} {
    lmap key {lo hi low high done} {dict get $state $key}
}

test charac-narrow-step {the next range is the step where the first round starts to pass} -body {
    bounds [::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {0 0 1 1}]
} -result {0.1 0.2 1 1 0}

test charac-narrow-last-failure {a pass below a failure does not count} -body {
    bounds [::ebbs::charac::narrow [search 0] {0.0 0.1 0.2 0.3} {1 0 1 1}]
} -result {0.1 0.2 1 1 0}

test charac-narrow-none {a scan in which no offset passes fails} -body {
    ::ebbs::charac::narrow [search 0] {-1.0 0.0 3.0} {0 0 0}
} -returnCodes error -result {search D setup 1 0 0: no offset up to 3.0 ns stores the value}

test charac-narrow-all {a scan in which every offset passes fails} -body {
    ::ebbs::charac::narrow [search 0] {-1.0 0.0 3.0} {1 1 1}
} -returnCodes error -result {search D setup 1 0 0: every offset down to -1.0 ns stores the value}

test charac-narrow-pulse {a pulse scan in which every width passes fails like any other} -body {
    ::ebbs::charac::narrow [search 0 clock_high] {0.02 0.1 0.2 0.3} {1 1 1 1}
} -returnCodes error -result {search D clock_high 1 0 0: every offset down to 0.02 ns stores the value}

test charac-narrow-later-pass {a later offset that passes becomes the passing end} -body {
    bounds [::ebbs::charac::narrow [search 1 setup 0.1 0.2] {0.15} {1}]
} -result {0.1 0.15 1 1 0}

test charac-narrow-later-fail {a later offset that fails becomes the failing end} -body {
    bounds [::ebbs::charac::narrow [search 1 setup 0.1 0.2] {0.15} {0}]
} -result {0.15 0.2 1 1 0}

test charac-narrow-done {a step just under the resolution ends the search at its passing end} -body {
    bounds [::ebbs::charac::narrow [search 3 setup 0.3 0.33] {0.3155} {0}]
} -result {0.3155 0.33 1 1 1}

test charac-narrow-open {a step just over the resolution goes on} -body {
    bounds [::ebbs::charac::narrow [search 3 setup 0.3 0.33] {0.3145} {0}]
} -result {0.3145 0.33 1 1 0}

test charac-narrow-near-zero {a limit near zero is narrowed to the fine step} -body {
    list [bounds [::ebbs::charac::narrow [search 3 hold 0.01 0.02] {0.015} {0}]] \
        [bounds [::ebbs::charac::narrow [search 4 hold 0.015 0.02] {0.0175} {0}]]
} -result {{0.015 0.02 1 1 0} {0.0175 0.02 1 1 1}}

test charac-narrow-window {a window that brackets the limit is split like a scan} -body {
    bounds [::ebbs::charac::narrow [search 0 setup 0.2 0.4 0.2] {0.2 0.4} {0 1}]
} -result {0.2 0.4 1 1 0}

test charac-narrow-window-up {a window whose ends both fail moves up by its width} -body {
    bounds [::ebbs::charac::narrow [search 0 setup 0.2 0.4 0.2] {0.2 0.4} {0 0}]
} -result {0.4 0.6000000000000001 1 0 0}

test charac-narrow-window-down {a window whose ends both pass moves down by its width} -body {
    bounds [::ebbs::charac::narrow [search 0 setup 0.2 0.4 0.2] {0.2 0.4} {1 1}]
} -result {0.0 0.2 0 1 0}

test charac-narrow-window-top {a window that fails at the top of the range fails the search} -body {
    set state [search 1 setup 2.9 "" 0.2]
    dict set state hi 3.0
    ::ebbs::charac::narrow $state {3.0} {0}
} -returnCodes error -result {search D setup 1 0 0: no offset up to 3.0 ns stores the value}

test charac-narrow-window-pulse {a pulse window that passes down to the bottom of its range fails} -body {
    set state [search 1 clock_high "" 0.1 0.2]
    dict set state lo 0.02
    ::ebbs::charac::narrow $state {0.02} {1}
} -returnCodes error -result {search D clock_high 1 0 0: every offset down to 0.02 ns stores the value}

test charac-release {a search starts around its anchor's limit once the anchor is done} -body {
    set anchor [dict create cell C key {D setup 1 0 1} done 1 hi 0.35 waiting 0 anchor {}]
    set waiting [dict create cell C key {D setup 1 0 0} done 0 waiting 1 anchor {D setup 1 0 1} range {-1.0 3.0}]
    set other [dict create cell B key {D setup 1 0 2} done 0 waiting 1 anchor {D setup 1 0 1} range {-1.0 3.0}]
    lassign [lrange [::ebbs::charac::release [list $anchor $waiting $other]] 1 end] started idle
    list [dict get $started waiting] [format %.2f [dict get $started lo]] [format %.2f [dict get $started hi]] \
        [dict get $started width] [dict get $idle waiting] [dict exists $idle lo]
} -result {0 0.25 0.45 0.2 1 0}

# A deck of two searches: D setup on one side state with a far test, and
# DE setup on two side states judged by the excursion of Q
proc chainPlan {} {
    list \
        [dict create key {D setup 1 0 0} offsets {0.1 0.2 0.3} reference {{}} tests {
            {0 far 0 10.0 1 pushout 20.0} {1 0 0 30.0 1 pushout 40.0}
            {2 1 0 50.0 1 pushout 60.0} {3 2 0 70.0 1 pushout 80.0}}] \
        [dict create key {DE setup 0 0 0} offsets {0.1 0.2 0.3} reference {{} {}} tests {
            {4 far 0 90.0 0 glitch 100.0} {5 far 1 110.0 1 glitch 120.0}
            {6 0 0 130.0 0 glitch 140.0} {7 0 1 150.0 1 glitch 160.0}
            {8 1 0 170.0 0 glitch 180.0} {9 1 1 190.0 1 glitch 200.0}
            {10 2 0 210.0 0 glitch 220.0} {11 2 1 230.0 1 glitch 240.0}}]
}

test charac-read-search {a capture just past the push-out limit fails, one inside passes} -body {
    # reference 0.300 ns: 0.334 ns is past 1.1 times it, 0.328 ns is inside
    set facts [::ebbs::charac::read_search [chainPlan] 1.2 [caseText chain.txt] chain.txt]
    lassign [dict get $facts {search {D setup 1 0 0}}] offsets passes reference
    list $offsets $passes [format %.3f [lindex $reference 0]]
} -result {{0.1 0.2 0.3} {0 0 1} 0.300}

test charac-read-search-sides {an offset passes only where every side state passes, in either order} -body {
    # Side 0 rises to 0.13 V at the first offset and side 1 falls to 1.07 V
    # at the second, just past a tenth of the supply; 0.11 V and 1.09 V pass
    set facts [::ebbs::charac::read_search [chainPlan] 1.2 [caseText chain.txt] chain.txt]
    lrange [dict get $facts {search {DE setup 0 0 0}}] 0 1
} -result {{0.1 0.2 0.3} {0 0 1}}

test charac-read-search-late {a crossing after the end of its own test does not count} -body {
    set plan [list [dict create key {D hold 1 0 0} offsets {0.1} reference 0.3 tests {{3 0 0 70.0 1 pushout 70.2}}]]
    lindex [dict get [::ebbs::charac::read_search $plan 1.2 [caseText chain.txt] chain.txt] {search {D hold 1 0 0}}] 1
} -result {0}

test charac-read-search-far {a far test that does not store its value fails the deck} -body {
    set plan [list [dict create key {D setup 0 0 0} offsets {0.1} reference {{}} tests {{1 far 0 30.0 1 pushout 40.0}}]]
    ::ebbs::charac::read_search $plan 1.2 [caseText chain.txt] chain.txt
} -returnCodes error -result {chain.txt: search D setup 0 0 0, side 0: the test far from the limit does not store its value}

test charac-read-search-garbled {a garbled excursion fails the deck} -body {
    ::ebbs::charac::read_search [chainPlan] 1.2 [caseText chain_garbled.txt] chain_garbled.txt
} -returnCodes error -result {chain_garbled.txt: m6 is '1.3e-O1', not a number}

test charac-read-search-untested {an offset that no test ran fails the deck} -body {
    set plan [list [dict create key {D hold 1 0 0} offsets {0.1 0.2} reference 0.3 tests {{3 0 0 70.0 1 pushout 80.0}}]]
    ::ebbs::charac::read_search $plan 1.2 [caseText chain.txt] chain.txt
} -returnCodes error -result {chain.txt: search D hold 1 0 0 has an offset that no test ran}

test charac-read-search-missing {an excursion that is not printed fails the deck} -body {
    set plan [chainPlan]
    lset plan 1 [dict replace [lindex $plan 1] tests [concat [dict get [lindex $plan 1] tests] {{12 2 1 250.0 1 glitch 260.0}}]]
    ::ebbs::charac::read_search $plan 1.2 [caseText chain.txt] chain.txt
} -returnCodes error -result {chain.txt: no value for v12}

test charac-search-offsets {a scan covers the range, a window its ends, later rounds the unknown end or the step inside} -body {
    set first [::ebbs::charac::search_offsets {lo -1.0 hi 3.0 low 0 high 0 width 0}]
    list [llength $first] [lindex $first 0] [lindex $first end] \
        [::ebbs::charac::search_offsets {lo 0.1 hi 0.2 low 1 high 1 width 0}] \
        [::ebbs::charac::search_offsets {lo 0.1 hi 0.3 low 0 high 0 width 0.2}] \
        [::ebbs::charac::search_offsets {lo 0.1 hi 0.3 low 1 high 0 width 0.2}]
} -result {4 -1.0 3.0 0.15000000000000002 {0.1 0.3} 0.3}

test charac-test-hold {a hold test moves its pin after the clock edge, by the offset} -body {
    set pins {clock CLK data D clear RESET_B out Q}
    set waves {CLK {0 {} 0} D {0 {} 0} RESET_B {0 {} 0}}
    set search {kind hold pin D edge 1 cslew 0.06 rslew 0.06}
    lassign [::ebbs::charac::test waves $pins $search {} 0.2 1.0] tref level direction mode from end
    list [format %.3f $tref] $level $direction $mode [format %.3f $end] \
        [lmap edge [lindex [dict get $waves D] 1] {format %.3f [lindex $edge 0]}]
} -result {7.750 0 fall pushout 10.000 {1.200 5.200 7.950}}

# A 1 ns slew is a 1.667 ns ramp, so a 0.1 ns clock pulse rises from 6.7 ns
# and turns at 7.583 ns, (0.1 + 1.667) / 3.333 of the way up
test charac-test-pulse-clipped {a clock pulse shorter than its ramp is drawn as a clipped triangle} -body {
    set pins {clock CLK data D clear RESET_B out Q}
    set waves {CLK {0 {} 0} D {0 {} 0} RESET_B {0 {} 0}}
    set search {kind clock_high pin CLK edge 1 cslew 1.0 rslew 1.0}
    lassign [::ebbs::charac::test waves $pins $search {D 1 Q 0} 0.1 0.0] tref
    lassign [dict get $waves CLK] initial edges
    list [format %.4f $tref] [lrange [split [::ebbs::charac::pwl $initial $edges 1.2] " )"] end-6 end-1]
} -result {7.5333 {6.700000n 0.0 7.583333n 0.636000 8.466667n 0.0}}

test charac-search-range-pulse {pulse searches start near zero width whatever the ramp} -body {
    lmap kind {clock_high clock_low clear_low} {
        lindex [::ebbs::charac::search_range $kind [::ebbs::charac::ramp 1.0]] 0
    }
} -result {0.01 0.01 0.01}

# GEAR RETRY
# The pool and the log reader are stood in for, so that a first run can
# fail as ngspice does on a time step too small
proc withPool {first body} {
    set ::poolCalls {}
    set ::poolFirst $first
    rename ::ebbs::spice::pool ::realPool
    rename ::ebbs::spice::log ::realLog
    proc ::ebbs::spice::pool {tasks} {
        lappend ::poolCalls $tasks
        if {[llength $::poolCalls] == 1 && $::poolFirst ne ""} {
            error $::poolFirst
        }
        return [lmap task $tasks {list log of [lindex $task 1]}]
    }
    proc ::ebbs::spice::log {task status} {
        return [list log of [lindex $task 1]]
    }
    set code [catch {uplevel 1 $body} result]
    rename ::ebbs::spice::pool {}
    rename ::ebbs::spice::log {}
    rename ::realPool ::ebbs::spice::pool
    rename ::realLog ::ebbs::spice::log
    return -code $code $result
}

set gearDir [file join [file dirname $here] build test charac]
file mkdir $gearDir

test charac-pool-gear {a search deck that stops on a time step too small runs again with Gear integration} -body {
    set fh [open [file join $gearDir search_stall.sp] w]
    puts $fh "* stall\n.options reltol=1e-4 trtol=1\n.end"
    close $fh
    withPool "ngspice failed on [file join $gearDir search_stall.sp]: doAnalyses: TRAN:  Timestep too small; time = 1.9e-07" {
        set logs [::ebbs::charac::pool [list [list $gearDir fine] [list $gearDir search_stall]]]
    }
    list $logs [lrange $::poolCalls 1 end] [lindex [split [::ebbs::slurp deck [file join $gearDir search_stall.sp]] \n] 1]
} -output "characterise: search_stall stopped on its time step, run again with Gear integration\n" \
  -result [list {{log of fine} {log of search_stall}} [list [list [list $gearDir search_stall]]] {.options reltol=1e-4 trtol=1 method=gear}]

test charac-pool-gear-arcs {an arc deck that stops on a time step too small fails without a second run} -body {
    withPool "ngspice failed on [file join $gearDir clock0.sp]: doAnalyses: TRAN:  Timestep too small; time = 1.9e-07" {
        ::ebbs::charac::pool [list [list $gearDir clock0]]
    }
} -returnCodes error -match glob -result {ngspice failed on *clock0.sp: *Timestep too small*}

test charac-pool-other {any other ngspice failure stands without a second run} -body {
    withPool "ngspice failed on [file join $gearDir stall.sp]: Error: unknown subckt" {
        ::ebbs::charac::pool [list [list $gearDir stall]]
    }
} -returnCodes error -match glob -result {ngspice failed on *stall.sp: Error: unknown subckt}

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

# SCAN AND ENABLE
proc pinsOf {cell} {
    ::ebbs::charac::flop_pins [::ebbs::topology::load $cell]
}

test charac-flop-pins-scan {SDFFR_X1 names its scan pins} -body {
    pinsOf SDFFR_X1
} -result {clock CLK data D clear RESET_B out Q scan_in SCD scan_enable SCE}

test charac-flop-pins-half {a scan input without its enable is refused} -body {
    ::ebbs::charac::flop_pins [::ebbs::topology::load SCANHALF [file join $here cases scan_half.topology.tcl]]
} -returnCodes error -result {SCANHALF: scan_in and scan_enable come together}

test charac-flop-pins-unused {an input with no role in the flip-flop is refused} -body {
    ::ebbs::charac::flop_pins [::ebbs::topology::load UNUSED [file join $here cases flop_unused_input.topology.tcl]]
} -returnCodes error -result {UNUSED: input TE has no role in the flip-flop}

test charac-flop-pins-unknown {a flip-flop key the characteriser does not know is refused} -body {
    ::ebbs::charac::flop_pins [::ebbs::topology::load SCANODD [file join $here cases scan_odd.topology.tcl]]
} -returnCodes error -result {SCANODD: the characteriser has no flip-flop with scan_out}

test charac-next-state-scan {SCE high stores SCD, low stores D, whatever Q holds} -body {
    set pins [pinsOf SDFFR_X1]
    lmap levels {{D 0 SCD 1 SCE 1} {D 1 SCD 0 SCE 1} {D 1 SCD 0 SCE 0} {D 0 SCD 1 SCE 0}} {
        list [::ebbs::charac::next_state $pins $levels 0] [::ebbs::charac::next_state $pins $levels 1]
    }
} -result {{1 1} {0 0} {1 1} {0 0}}

test charac-next-state-enable {DE low keeps Q, high stores D} -body {
    set pins [pinsOf EDFFR_X1]
    lmap levels {{D 1 DE 0} {D 0 DE 0} {D 1 DE 1} {D 0 DE 1}} {
        list [::ebbs::charac::next_state $pins $levels 0] [::ebbs::charac::next_state $pins $levels 1]
    }
} -result {{0 1} {0 1} {1 1} {0 0}}

test charac-next-state-text {Liberty next_state of the three flip-flops} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {::ebbs::charac::next_state_text [pinsOf $cell]}
} -result {D (SCE&SCD)|(!SCE&D) (DE&D)|(!DE&IQ)}

test charac-clock-sides {every input state that moves Q is a clock side state} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {llength [::ebbs::charac::clock_sides [pinsOf $cell]]}
} -result {1 4 1}

test charac-clock-sides-store {each pair stores a 1 over a 0, then a 0 over a 1} -body {
    set pins [pinsOf SDFFR_X1]
    lsort -unique [lmap side [::ebbs::charac::clock_sides $pins] {
        lassign $side rise fall
        list [::ebbs::charac::next_state $pins $rise 0] [::ebbs::charac::next_state $pins $fall 1]
    }]
} -result {{1 0}}

proc clockFacts {delays} {
    set facts {}
    foreach {side delay} $delays {
        dict set facts [list [list clock $side rise] cell 0 0] $delay
        dict set facts [list [list clock $side rise] transition 0 0] [expr {$delay / 10.0}]
        dict set facts [list [list clock $side rise] power 0 0] [expr {$delay / 100.0}]
    }
    return $facts
}

test charac-slowest-clock-first {clock to Q takes the slowest of four side states, slowest first} -body {
    ::ebbs::charac::slowest [clockFacts {0 0.30 1 0.20 2 0.25 3 0.10}] clock {0 1 2 3} rise 0 0
} -result {0.30 0.03 0.003}

test charac-slowest-clock-last {clock to Q takes the slowest of four side states, slowest last} -body {
    ::ebbs::charac::slowest [clockFacts {0 0.10 1 0.20 2 0.25 3 0.30}] clock {0 1 2 3} rise 0 0
} -result {0.30 0.03 0.003}

proc probeFacts {delays} {
    set facts {}
    foreach {side delay} $delays {
        dict set facts [list probe clear $side fall 2] $delay
    }
    return $facts
}

test charac-choose-first {the probe picks the slowest side state when it comes first} -body {
    ::ebbs::charac::choose [probeFacts {0 0.196 1 0.193 2 0.194}] clear 3 fall 2
} -result 0

test charac-choose-last {the probe picks the slowest side state when it comes last} -body {
    ::ebbs::charac::choose [probeFacts {0 0.193 1 0.194 2 0.196}] clear 3 fall 2
} -result 2

test charac-choose-missing {a side state the probe did not time fails} -body {
    ::ebbs::charac::choose [probeFacts {0 0.193 1 0.194}] clear 3 fall 2
} -returnCodes error -result {key "probe clear 2 fall 2" not known in dictionary}

test charac-load-groups {loads of one settle time share a deck} -body {
    ::ebbs::charac::load_groups $::ebbs::charac::loads $::ebbs::charac::settle
} -result {2.0 {0 1 2 3} 6.0 {4 5} 12.0 6}

test charac-load-groups-order {loads group by settle time in any order} -body {
    ::ebbs::charac::load_groups {0.001 0.3 0.002} {2.0 12.0 2.0}
} -result {2.0 {0 2} 12.0 1}

test charac-load-groups-count {a settle time short of the loads fails} -body {
    ::ebbs::charac::load_groups {0.001 0.002 0.3} {2.0 12.0}
} -returnCodes error -result {arc decks: 2 settle times for 3 loads}

test charac-load-groups-garbled {a settle time that is not a number fails} -body {
    ::ebbs::charac::load_groups {0.001 0.3} {2.0 12,0}
} -returnCodes error -result {arc decks: settle time '12,0' at load 1 is not a positive number}

test charac-flop-arcs-probe {full arc decks by load group, and probes at the slowest slew alone} -body {
    set net [dict create file [file join $here cases charac wrong_name.spice] ports {CLK D SCD SCE RESET_B Q VDD VSS}]
    set dir [file join [file dirname $here] build test charac arcs]
    set names {}
    foreach cell {DFFR_X1 SDFFR_X1} {
        set experiments [::ebbs::charac::flop_arcs $dir [::ebbs::spice::corner tt] $net $cell [pinsOf $cell]]
        lappend names [lmap e $experiments {lindex $e 0 1}]
    }
    list [llength [lindex $names 0]] [lrange [lindex $names 0] 0 2] [lindex $names 0 end] [lindex $names 1]
} -result {19 {clock0_0 clock0_4 clock0_6} probe_clear5 {probe_clock5 probe_clear5}}

# DFFR_X1 clear sides: clock low with D 0 and 1, then clock high with D 0
# and 1. A side with the clock high raises it again at 5.0 ns.
proc chosenClock {delays} {
    set net [dict create file [file join $::here cases charac wrong_name.spice] ports {CLK D RESET_B Q VDD VSS}]
    set dir [file join [file dirname $::here] build test charac chosen]
    set last [expr {[llength $::ebbs::charac::slews] - 1}]
    set facts {}
    foreach {side delay} $delays {
        dict set facts [list probe clear $side fall $last] $delay
    }
    set experiments [::ebbs::charac::flop_chosen $dir [::ebbs::spice::corner tt] $net DFFR_X1 [pinsOf DFFR_X1] $facts]
    set highs {}
    foreach e $experiments {
        lassign [lindex $e 0] folder name
        set text [::ebbs::slurp deck [file join $folder $name.sp]]
        lappend highs [regexp -line {^vclk_0_\d+ .* 4\.983333n 0\.0 5\.016667n 1\.2\)$} $text]
    }
    list [llength $experiments] [lsort -unique $highs]
}

test charac-chosen-last-side {every slew takes the side state probed slowest at the last slew, here the last side} -body {
    chosenClock {3 0.203 0 0.201 1 0.200 2 0.202}
} -result {18 1}

test charac-chosen-first-side {every slew takes the side state probed slowest at the last slew, here the first side} -body {
    chosenClock {3 0.201 2 0.202 1 0.200 0 0.203}
} -result {18 0}

test charac-chosen-missing {a side state the probe did not time fails the full decks} -body {
    chosenClock {0 0.203 1 0.200 2 0.202}
} -returnCodes error -result "key \"probe clear 3 fall [expr {[llength $::ebbs::charac::slews] - 1}]\" not known in dictionary"

test charac-read-probe-level {a probed copy that does not move Q fails its deck} -body {
    set log [string map [list @ $::ebbs::charac::probe_load] \
        "wa0_@ = 1.2\nta0_@ = 7.2e-09\nva0_@ = 0.9\nwa1_@ = 1.2\nta1_@ = 7.21e-09\nva1_@ = 1.0e-06\n"]
    ::ebbs::charac::read_probe clear 0 {{a 7.0 fall 6.9 15.0}} 1.2 {0 1} $log probe.log
} -returnCodes error -result "probe.log, copy 0_$::ebbs::charac::probe_load after its edge: the output is at 0.9 V where it must be low"

test charac-expected-select {a select pin's tests store a new level over the old one on both sides} -body {
    set pins [pinsOf SDFFR_X1]
    lmap levels {{D 0 SCD 1 SCE 1} {D 1 SCD 0 SCE 1} {D 0 SCD 1 SCE 0} {D 1 SCD 0 SCE 0}} {
        ::ebbs::charac::expected $pins $levels SCE
    }
} -result {{0 1 pushout} {1 0 pushout} {1 0 pushout} {0 1 pushout}}

test charac-expected-enable {DE low keeps Q against D, so its tests look for a glitch} -body {
    set pins [pinsOf EDFFR_X1]
    lmap levels {{D 1 DE 0} {D 0 DE 0} {D 1 DE 1} {D 0 DE 1}} {
        ::ebbs::charac::expected $pins $levels DE
    }
} -result {{0 0 glitch} {1 1 glitch} {0 1 pushout} {1 0 pushout}}

# Facts of a whole DFFR_X1 result, every figure FILL but the constraints
# given as {pin kind edge value ...}
proc flopFacts {fill constraints} {
    set n [llength $::ebbs::charac::constraint_slews]
    set facts {}
    foreach i [::ebbs::charac::range [llength $::ebbs::charac::slews]] {
        foreach j [::ebbs::charac::range [llength $::ebbs::charac::loads]] {
            foreach arc {{clock 0 rise} {clock 0 fall} {clear 0 fall}} {
                foreach name {cell transition power} {
                    dict set facts [list $arc $name $i $j] $fill
                }
            }
        }
    }
    foreach pin {CLK D RESET_B} {
        foreach edge {rise fall} {
            dict set facts [list pin_charge $pin $edge 1 0] 1e-15
        }
    }
    dict set facts {leakage CLK} $fill
    foreach {pin kind edges} {D setup {1 0} D hold {1 0} RESET_B recovery 1 RESET_B removal 1
            CLK clock_high 1 CLK clock_low 1 RESET_B clear_low 1} {
        foreach e $edges {
            foreach ci [::ebbs::charac::range $n] {
                foreach rj [::ebbs::charac::range $n] {
                    dict set facts [list constraint $pin $kind $e $ci $rj] $fill
                }
            }
        }
    }
    foreach {pin kind e value} $constraints {
        foreach ci [::ebbs::charac::range $n] {
            foreach rj [::ebbs::charac::range $n] {
                dict set facts [list constraint $pin $kind $e $ci $rj] $value
            }
        }
    }
    return $facts
}

test charac-constraint-edges {the search on a rising D fills rise_constraint, on a falling D fall_constraint} -body {
    set topo [dict create ports {CLK D RESET_B Q VDD VSS}]
    set facts [flopFacts 0.1 {D setup 1 0.329 D setup 0 0.260 D hold 1 -0.041 D hold 0 0.017}]
    set result [::ebbs::charac::flop_result $topo [pinsOf DFFR_X1] 1.2 $facts]
    set tables {}
    foreach check [dict get $result constraints] {
        if {[dict get $check pin] eq "D"} {
            lappend tables [dict get $check type]
            foreach edge {rise fall} {
                lappend tables $edge [lsort -unique [concat {*}[dict get $check $edge]]]
            }
        }
    }
    set tables
} -result {setup_rising rise 0.329 fall 0.260 hold_rising rise -0.041 fall 0.017}

test charac-searches-pulse {clock pulses are searched in every pulse side state, the clear pulse at both clock levels} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {
        set pins [pinsOf $cell]
        set counts {}
        foreach search [::ebbs::charac::flop_searches $pins] {
            set kind [dict get $search kind]
            if {$kind in {clock_high clock_low clear_low} && [dict get $search rj] == 0} {
                lappend counts $kind [expr {[dict get $search sides] eq [::ebbs::charac::pulse_sides $pins]
                    ? "pulse_sides" : [llength [dict get $search sides]]}]
            }
        }
        set counts
    }
} -result {{clock_high pulse_sides clock_low pulse_sides clear_low 2} {clock_high pulse_sides clock_low pulse_sides clear_low 2} {clock_high pulse_sides clock_low pulse_sides clear_low 2}}

test charac-searches {setup and hold for every synchronous input, recovery, removal and pulses} -body {
    lmap {cell select} {DFFR_X1 D SDFFR_X1 SCE EDFFR_X1 DE} {
        set searches [::ebbs::charac::flop_searches [pinsOf $cell]]
        set selected [lindex [lsearch -all -inline -index 0 [lmap s $searches {list [dict get $s pin] [dict get $s sides]}] $select] 0]
        list [llength $searches] [lsort -unique [lmap s $searches {dict get $s pin}]] [llength [lindex $selected 1]]
    }
} -result {{63 {CLK D RESET_B} 1} {135 {CLK D RESET_B SCD SCE} 2} {99 {CLK D DE RESET_B} 2}}

test charac-search-sides-scan {D and SCD of SDFFR_X1 are searched with the other data input at both levels} -body {
    set pins [pinsOf SDFFR_X1]
    list [::ebbs::charac::search_sides $pins D] [::ebbs::charac::search_sides $pins SCD] \
        [llength [::ebbs::charac::search_sides $pins SCE]]
} -result {{{SCD 0 SCE 0} {SCD 1 SCE 0}} {{D 0 SCE 1} {D 1 SCE 1}} 2}

test charac-search-sides-plain {D of DFFR_X1 and EDFFR_X1 has one side state} -body {
    list [::ebbs::charac::search_sides [pinsOf DFFR_X1] D] [::ebbs::charac::search_sides [pinsOf EDFFR_X1] D]
} -result {{{}} {{DE 1}}}

test charac-pulse-sides {clock pulses store both levels through every input that decides what the master takes} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {::ebbs::charac::pulse_sides [pinsOf $cell]}
} -result {{{D 1 Q 0} {D 0 Q 1}} {{D 1 SCD 0 SCE 0 Q 0} {D 0 SCD 0 SCE 0 Q 1} {D 1 SCD 1 SCE 0 Q 0} {D 0 SCD 1 SCE 0 Q 1} {D 0 SCD 1 SCE 1 Q 0} {D 0 SCD 0 SCE 1 Q 1} {D 1 SCD 1 SCE 1 Q 0} {D 1 SCD 0 SCE 1 Q 1}} {{D 1 DE 1 Q 0} {D 0 DE 1 Q 1} {D 1 DE 0 Q 0} {D 0 DE 0 Q 1}}}

test charac-pulse-state {a state that changes Q is judged by push-out, one that keeps it by glitch} -body {
    set pins [pinsOf EDFFR_X1]
    lmap side {{D 0 DE 1 Q 1} {D 1 DE 0 Q 0}} {::ebbs::charac::pulse_state $pins $side}
} -result {{{D 0 DE 1} 1 0 pushout} {{D 1 DE 0} 0 0 glitch}}

test charac-pulse-state-no-q {a pulse side state without the level of Q fails} -body {
    ::ebbs::charac::pulse_state [pinsOf DFFR_X1] {D 1}
} -returnCodes error -result {pulse side state {D 1} gives no level of Q}

test charac-pulse-state-no-input {a pulse side state without a synchronous input fails} -body {
    ::ebbs::charac::pulse_state [pinsOf EDFFR_X1] {D 1 Q 0}
} -returnCodes error -result {pulse side state {D 1 Q 0} gives no level of DE}

# The inputs of a low-pulse test move 1 ns after the clock rises, while the
# master is shut, and stand 2.5 ns before the clock falls
test charac-test-pulse-low-inputs {a low-pulse test loads Q, then moves the inputs while the clock is high} -body {
    set pins [pinsOf SDFFR_X1]
    set waves {CLK {0 {} 0} D {0 {} 0} SCD {0 {} 0} SCE {0 {} 0} RESET_B {0 {} 0}}
    set search {kind clock_low pin CLK edge 1 cslew 0.15 rslew 0.15}
    lassign [::ebbs::charac::test waves $pins $search {D 0 SCD 1 SCE 0 Q 1} 0.3 0.0] tref level direction mode
    list [format %.3f $tref] $level $mode [lmap pin {CLK D SCD} {
        lmap edge [lindex [dict get $waves $pin] 1] {format "%.3f %d" {*}[lrange $edge 0 1]}
    }]
} -result {6.625 0 pushout {{{2.700 1} {6.325 0} {6.625 1}} {{0.200 1} {3.700 0}} {{3.700 1}}}}

test charac-test-clear-pulse-high {a clear pulse with the clock high leaves the clock up through the pulse} -body {
    set pins {clock CLK data D clear RESET_B out Q}
    set search {kind clear_low pin RESET_B edge 1 cslew 0.06 rslew 0.06}
    set result {}
    foreach side {{CLK 0} {CLK 1}} {
        set waves {CLK {0 {} 0} D {0 {} 0} RESET_B {0 {} 0}}
        ::ebbs::charac::test waves $pins $search $side 0.3 0.0
        lappend result [lmap edge [lindex [dict get $waves CLK] 1] {lrange $edge 0 1}] \
            [lmap edge [lindex [dict get $waves RESET_B] 1] {lrange $edge 0 1}]
    }
    set result
} -result {{{2.7 1} {3.7 0}} {{0.1 1} {4.25 0} {4.55 1}} {{2.7 1}} {{0.1 1} {4.25 0} {4.55 1}}}

test charac-leakage-scan {SDFFR_X1 leakage states follow the kit's list} -body {
    set states [::ebbs::charac::flop_states [pinsOf SDFFR_X1]]
    list [llength $states] [lindex $states 4 0] [lindex $states 11 0] [lindex $states 11 2]
} -result {20 !CLK&!D&!SCD&!SCE&RESET_B&!Q !CLK&!D&SCD&SCE&RESET_B&Q 1}

test charac-leakage-dffr {DFFR_X1 keeps its twelve states, reset states first} -body {
    set states [::ebbs::charac::flop_states {clock CLK data D clear RESET_B out Q}]
    list [llength $states] [lindex $states 0 0] [lindex $states end 0]
} -result {12 !CLK&!D&!RESET_B&!Q CLK&D&RESET_B&Q}

test charac-pin-copies-enable {DE is moved with D against Q at both levels, clock low and high} -body {
    lmap copy [lsearch -all -inline -index 0 [::ebbs::charac::flop_pin_copies [pinsOf EDFFR_X1]] DE] {lrange $copy 1 2}
} -result {{!CLK&RESET_B&D&!Q 0} {CLK&RESET_B&D&!Q 0} {!CLK&RESET_B&!D&Q 1} {CLK&RESET_B&!D&Q 1} {!RESET_B 0}}

# WORKER COUNT
proc decks {dir} {
    set found [glob -nocomplain -tails -directory $dir *.sp]
    foreach sub [glob -nocomplain -types d -tails -directory $dir *] {
        lappend found {*}[lmap deck [decks [file join $dir $sub]] {file join $sub $deck}]
    }
    return $found
}

test charac-jobs-first {a bad EBBS_JOBS stops the characteriser before it writes a deck} -body {
    set dir [file join [file dirname $here] build test charac jobs]
    file delete -force $dir
    file mkdir $dir
    set code [catch {
        exec env EBBS_JOBS=x [info nameofexecutable] [file join [file dirname $here] tcl characterise.tcl] tt \
            -cells INV_X1 -work [file join $dir work] -out [file join $dir lib] 2>@1
    } message]
    list $code [lindex [split $message \n] 0] [decks $dir]
} -result {1 {characterise tt: EBBS_JOBS is 'x', not a count} {}}

# NGSPICE ON THE EXTRACTED NETLISTS
set root [file dirname $here]
set runs [file join $root build test charac]
source [file join $here netlists.tcl]

proc extractedNet {cell} {
    ::ebbs::charac::netlist $cell [file dirname [extracted $cell]]
}

# Limits of the pulse searches of CELL at the last constraint slew, by kind
proc pulseLimits {cell} {
    set net [extractedNet $cell]
    set pins [pinsOf $cell]
    set last [expr {[llength $::ebbs::charac::constraint_slews] - 1}]
    set searches {}
    foreach search [::ebbs::charac::flop_searches $pins] {
        if {[dict get $search kind] in {clock_high clock_low clear_low} && [dict get $search rj] == $last} {
            lappend searches $search
        }
    }
    set job [dict create dir [file join $::runs pulse] corner [::ebbs::spice::corner tt] net $net \
        cell $cell pins $pins searches $searches tag pulse]
    set limits {}
    foreach search [lindex [::ebbs::charac::run_searches [list $job]] 0] {
        dict set limits [dict get $search kind] [dict get $search hi]
    }
    return $limits
}

test charac-pulse-below-ramp {DFFR_X1 at a 1 ns slew takes clock and clear pulses shorter than the 1.667 ns ramp} -body {
    set ramp [::ebbs::charac::ramp [lindex $::ebbs::charac::constraint_slews end]]
    set limits [pulseLimits DFFR_X1]
    list [lsort [dict keys $limits]] [lsort -unique [lmap {kind limit} $limits {expr {$limit > 0.05 && $limit < $ramp}}]]
} -result {{clear_low clock_high clock_low} 1}

# SDFFR_X1 with its mux PMOS narrowed from 1.00 to 0.63 um: a 0 stored
# through D with SCD high is then pulled up through two single PMOS in
# series against the master keeper, and needs about twice the low pulse of
# the other states at tt. The characteriser's search at the middle clock
# slew must cover it within the 5% to which Liberty figures re-simulate.
test charac-pulse-slow-path {the low pulse width of SDFFR_X1 with a narrow mux pull-up covers its slowest state} -body {
    set net [::ebbs::charac::netlist SDFFR_X1 [file dirname [narrow_mux_pullup \
        [extracted SDFFR_X1] [file join $::runs narrow SDFFR_X1.spice] 0.63]]]
    set pins [pinsOf SDFFR_X1]
    set liberty {}
    foreach search [::ebbs::charac::flop_searches $pins] {
        if {[dict get $search kind] eq "clock_low" && [dict get $search rj] == 1} {
            lappend liberty $search
        }
    }
    set slow [::ebbs::charac::new_search [dict merge [lindex $liberty 0] [dict create sides {{D 0 SCD 1 SCE 0 Q 1}}]]]
    set jobs {}
    foreach tag {liberty slow} searches [list $liberty [list $slow]] {
        lappend jobs [dict create dir [file join $::runs narrow $tag] corner [::ebbs::spice::corner tt] net $net \
            cell SDFFR_X1 pins $pins searches $searches tag $tag]
    }
    lassign [lmap list [::ebbs::charac::run_searches $jobs] {dict get [lindex $list 0] hi}] found need
    list [expr {$need <= 1.05 * $found}] [expr {$need > 0.5}]
} -result {1 1}

test charac-pulse-no-netlist {a run on a cell that was not extracted fails and says so} -body {
    extractedNet NOCELL
} -returnCodes error -result {no build/extracted/NOCELL.spice; make library extracts it}

# INTERPOLATION
# INV_X1 from the typical Liberty file against ngspice at slew 235 ps and
# 12.5 fF, between the index points of both tables. A factor of 2.5
# between index points leaves up to 5.6% at the middle of a table cell.
set interpolationShare 0.06

proc within {value reference share} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# Tables of INV_X1 at one slew and load, from ngspice and from FILE
proc inverterPoint {file slew load} {
    if {![file exists $file]} {
        error "no [file tail $file] in [file dirname $file]; make library writes it"
    }
    set net [extractedNet INV_X1]
    set topo [::ebbs::topology::load INV_X1]
    set saved [list $::ebbs::charac::slews $::ebbs::charac::loads]
    set ::ebbs::charac::slews [list $slew]
    set ::ebbs::charac::loads [list $load]
    set code [catch {
        set experiments [::ebbs::charac::gate_arcs [file join $::runs inverter] [::ebbs::spice::corner tt] \
            $net INV_X1 [::ebbs::charac::gate_pins $topo]]
        ::ebbs::charac::run [lmap e $experiments {list {*}$e INV_X1}]
    } facts]
    lassign $saved ::ebbs::charac::slews ::ebbs::charac::loads
    if {$code} {
        return -code error $facts
    }
    set arc [lindex [::ebbs::liberty::timing [::ebbs::liberty::pin \
        [::ebbs::liberty::cell [::ebbs::liberty::read $file] INV_X1] Y] -related A] 0]
    set points {}
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lappend points $table [list [::ebbs::liberty::lookup [::ebbs::liberty::table $arc $table] $slew $load] \
            [dict get $facts INV_X1 [list $table 0 0]]]
    }
    return $points
}

test charac-within-limit {a value just inside 6% off its reference, over or under, is within 6%} -body {
    list [within 1.0599 1.0 0.06] [within 0.9401 1.0 0.06]
} -result {1 1}

test charac-within-past {a value just past 6% off, over or under, is not} -body {
    list [within 1.0601 1.0 0.06] [within 0.9399 1.0 0.06]
} -result {0 0}

test charac-within-garbled {a reference that is not a number fails} -body {
    within 1.0 n/a 0.06
} -returnCodes error -result {'n/a' is not a number}

test charac-interpolation-inverter {INV_X1 tables at 235 ps and 12.5 fF lie within 6% of ngspice} -body {
    set points [inverterPoint [file join $root build lib ebbs_typ_1p20V_25C.lib] 0.235 0.0125]
    set misses {}
    dict for {table pair} $points {
        lassign $pair liberty simulated
        if {![within $liberty $simulated $interpolationShare]} {
            lappend misses $table [format "%.1f ps against %.1f ps" [expr {$liberty * 1000}] [expr {$simulated * 1000}]]
        }
    }
    list [dict size $points] $misses
} -result {4 {}}

cleanupTests
