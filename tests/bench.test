package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl bench.tcl]
set cases [file join $here cases bench]

# A settled setup search of one D edge: limit and far-test delays in ns
proc settled {edge limit delays {done 1}} {
    dict create key [list D setup $edge 0 0] kind setup edge $edge hi $limit reference $delays done $done
}

# CELL LIST
test bench-1.1 {the cell list is read from the library table, not from another table} -body {
    ::ebbs::cells [file join $cases cells_elsewhere.toml]
} -result {INV_X1 TAP DFFR_X1}

test bench-1.2 {the flip-flops are the listed cells with a flip-flop output} -body {
    set flops [::ebbs::flops]
    list [lmap cell {DFFR_X1 INV_X1 TAP} {expr {$cell in $flops}}] [expr {[llength $flops] < [llength [::ebbs::cells]]}]
} -result {{1 0 0} 1}

test bench-1.3 {an unquoted name in the cell list fails} -body {
    ::ebbs::cells [file join $cases cells_garbled.toml]
} -returnCodes error -match glob -result {*'TAP' is not a quoted cell name}

test bench-1.4 {a library table with no cell list fails} -body {
    ::ebbs::cells [file join $cases cells_none.toml]
} -returnCodes error -match glob -result {*no cells = \[...\] line in \[library\]}

test bench-1.5 {a missing configuration fails} -body {
    ::ebbs::cells [file join $cases nofile.toml]
} -returnCodes error -match glob -result {cell list: cannot read *nofile.toml}

# CONDITIONS
test bench-2.1 {the bench drives 30 ps slews (40 ps from 10% to 90%) into 4 fF} -body {
    list [format %.3f [::ebbs::bench::slew]] [format %.4f [::ebbs::bench::load]]
} -result {0.030 0.0040}

test bench-2.2 {side states: the other data input at both levels, or the enable high with low as its disable} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {::ebbs::bench::sides [::ebbs::bench::pins $cell]}
} -result {{{{}} {}} {{{SCD 0 SCE 0} {SCD 1 SCE 0}} {}} {{{DE 1}} {DE 0}}}

test bench-2.3 {setup searches: both D edges at the bench's slews and load, every side state} -body {
    set list [::ebbs::bench::searches setup [::ebbs::bench::pins SDFFR_X1]]
    lmap search $list {
        list [dict get $search key] [dict get $search cslew] [dict get $search rslew] [dict get $search load] \
            [llength [dict get $search sides]] [dict get $search waiting]
    }
} -result {{{D setup 1 0 0} 0.03 0.03 0.004 2 0} {{D setup 0 0 0} 0.03 0.03 0.004 2 0}}

# FIGURES
test bench-3.1 {worst setup and clock-to-Q over the edges, the rising edge larger, either order} -body {
    set a [::ebbs::bench::timing_figures [list [settled 1 0.3307 {0.2320}] [settled 0 0.2552 {0.2241}]]]
    set b [::ebbs::bench::timing_figures [list [settled 0 0.2552 {0.2241}] [settled 1 0.3307 {0.2320}]]]
    lmap f [list $a $b] {format "%.1f %.1f" [dict get $f setup] [dict get $f clock_to_q]}
} -result {{330.7 232.0} {330.7 232.0}}

test bench-3.2 {worst setup and clock-to-Q over the edges, the falling edge larger, either order} -body {
    set a [::ebbs::bench::timing_figures [list [settled 1 0.2552 {0.2320}] [settled 0 0.3307 {0.2442}]]]
    set b [::ebbs::bench::timing_figures [list [settled 0 0.3307 {0.2442}] [settled 1 0.2552 {0.2320}]]]
    lmap f [list $a $b] {format "%.1f %.1f" [dict get $f setup] [dict get $f clock_to_q]}
} -result {{330.7 244.2} {330.7 244.2}}

test bench-3.3 {clock-to-Q is the worst over the side states, in either order} -body {
    lmap delays {{0.2429 0.2420} {0.2420 0.2429}} {
        format %.1f [dict get [::ebbs::bench::timing_figures [list [settled 1 0.3 $delays] [settled 0 0.3 {0.2}]]] clock_to_q_rise]
    }
} -result {242.9 242.9}

test bench-3.4 {a search that did not finish fails} -body {
    ::ebbs::bench::timing_figures [list [settled 1 0.3 {0.23} 0] [settled 0 0.2 {0.22}]]
} -returnCodes error -result {setup search D setup 1 0 0 did not finish}

test bench-3.8 {hold alone gives its worst edge and no clock-to-Q, the falling edge larger, either order} -body {
    set rise [dict replace [settled 1 -0.280 {}] kind hold]
    set fall [dict replace [settled 0 -0.104 {}] kind hold]
    lmap pair [list [list $rise $fall] [list $fall $rise]] {
        set f [::ebbs::bench::timing_figures $pair]
        list [format %.0f [dict get $f hold]] [dict exists $f clock_to_q]
    }
} -result {{-104 0} {-104 0}}

test bench-3.5 {a side state with no far-test delay fails} -body {
    ::ebbs::bench::timing_figures [list [settled 1 0.3 {0.23 {}}] [settled 0 0.2 {0.22 0.21}]]
} -returnCodes error -result {setup search D setup 1 0 0 has no clock-to-Q of its far tests}

test bench-3.6 {one edge alone is no worst} -body {
    ::ebbs::bench::timing_figures [list [settled 1 0.3 {0.23}]]
} -returnCodes error -match glob -result {timing: * is missing an edge (setup_rise clock_to_q_rise)}

test bench-3.7 {printed lines: numbers only, with enough digits} -body {
    ::ebbs::bench::lines {setup 330.729166 clock_to_q 244.19 held {SCE 0} nodes {m1 {a 1}}}
} -result {{setup = 330.729} {clock_to_q = 244.19}}

# COMMAND LINE
test bench-4.1 {outside signoff a bench with no corner refuses to run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {::ebbs::bench::signoff_job DFFR_X1} message
    array set ::env $saved
    set message
} -result {SIGNOFF_CORNER is not set; outside signoff give -corner}

test bench-4.2 {a netlist without the cell fails the job} -body {
    ::ebbs::bench::job DFFR_X1 [::ebbs::spice::corner tt] [file join $here cases energy cap.spice] [file join $root build test bench]
} -returnCodes error -match glob -result {*has no .subckt DFFR_X1}

test bench-4.3 {a bad EBBS_JOBS stops a bench before it makes its folder} -body {
    set out [file join $root build test bench jobs]
    file delete -force $out
    set code [catch {
        exec env EBBS_JOBS=0x [info nameofexecutable] [file join $root tcl bench.tcl] margins DFFR_X1 \
            -corner tt -extracted [file join $here cases energy] -out $out 2>@1
    } message]
    list $code [lindex [split $message \n] 0] [file exists $out]
} -result {1 {bench: EBBS_JOBS is '0x', not a count} 0}

test bench-3.9 {printed lines: a margin's name beside its number} -body {
    ::ebbs::bench::lines {write_margin 0.0429 write_margin_at {master, D = 1, 1 to 0} hold_strength 14.2 held {SCE 0}}
} -result {{write_margin = 0.0429} {write_margin_at: master, D = 1, 1 to 0} {hold_strength = 14.2}}

cleanupTests
