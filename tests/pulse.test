package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl bench.tcl]
set cases [file join $here cases pulse]
set runs [file join $root build test pulse]
source [file join $here netlists.tcl]
set tt [::ebbs::spice::corner tt]

# A settled pulse search of KIND: limit in ns
proc settled {kind limit {done 1}} {
    dict create key [list CLK $kind 1 0 0] kind $kind hi $limit done $done
}

# SEARCHES
test pulse-1.1 {low and high pulses at the middle Liberty slew and the bench's load, every pulse side state} -body {
    lmap search [::ebbs::bench::pulse_searches [::ebbs::bench::pins SDFFR_X1]] {
        list [dict get $search key] [dict get $search cslew] [dict get $search rslew] [dict get $search load] \
            [llength [dict get $search sides]] [dict get $search resolution] [dict get $search waiting]
    }
} -result {{{CLK clock_low 1 0 0} 0.15 0.15 0.004 8 0.005 0} {{CLK clock_high 1 0 0} 0.15 0.15 0.004 8 0.005 0}}

# LIBERTY WIDTHS
test pulse-2.1 {the low width is the fall table and the high width the rise table, at an index point} -body {
    ::ebbs::bench::liberty_pulses [file join $cases mpw.lib] DFFR_X1 CLK 0.15
} -result {0.28 0.2}

# Halfway from 0.01 to 0.15 ns: 0.25 + 0.03 / 2 and 0.1 + 0.1 / 2
test pulse-2.2 {a slew between index points is interpolated} -body {
    lmap width [::ebbs::bench::liberty_pulses [file join $cases mpw.lib] DFFR_X1 CLK 0.08] {format %.4f $width}
} -result {0.2650 0.1500}

test pulse-2.3 {a clock pin without a min_pulse_width group fails} -body {
    ::ebbs::bench::liberty_pulses [file join $cases no_mpw.lib] DFFR_X1 CLK 0.15
} -returnCodes error -match glob -result {*no_mpw.lib: DFFR_X1 CLK has 0 min_pulse_width groups}

test pulse-2.4 {a clock pin with two min_pulse_width groups fails} -body {
    ::ebbs::bench::liberty_pulses [file join $cases two_mpw.lib] DFFR_X1 CLK 0.15
} -returnCodes error -match glob -result {*two_mpw.lib: DFFR_X1 CLK has 2 min_pulse_width groups}

test pulse-2.5 {a garbled width fails} -body {
    ::ebbs::bench::liberty_pulses [file join $cases garbled.lib] DFFR_X1 CLK 0.15
} -returnCodes error -result {fall_constraint values: '0.2B' is not a number}

test pulse-2.6 {a missing Liberty file fails} -body {
    ::ebbs::bench::liberty_pulses [file join $cases nofile.lib] DFFR_X1 CLK 0.15
} -returnCodes error -match glob -result {no Liberty file *nofile.lib}

test pulse-2.7 {a cell that the Liberty file lacks fails} -body {
    ::ebbs::bench::liberty_pulses [file join $cases mpw.lib] NOCELL CLK 0.15
} -returnCodes error -match glob -result {*0 groups cell (NOCELL)}

# FIGURES
test pulse-3.1 {each need over its own Liberty width, the searches in either order} -body {
    set low [settled clock_low 0.2619]
    set high [settled clock_high 0.1941]
    lmap searches [list [list $low $high] [list $high $low]] {
        set f [::ebbs::bench::pulse_figures $searches 0.26833 0.20375]
        lmap name {low_need low_liberty low_ratio high_need high_liberty high_ratio} {format %.3f [dict get $f $name]}
    }
} -result {{261.900 268.330 0.976 194.100 203.750 0.953} {261.900 268.330 0.976 194.100 203.750 0.953}}

test pulse-3.2 {a need over the Liberty width gives a ratio over 1, just past the rows' 1.05} -body {
    set f [::ebbs::bench::pulse_figures [list [settled clock_low 0.2818] [settled clock_high 0.1941]] 0.26833 0.20375]
    list [format %.4f [dict get $f low_ratio]] [expr {[dict get $f low_ratio] > 1.05}]
} -result {1.0502 1}

test pulse-3.3 {a search that did not finish fails} -body {
    ::ebbs::bench::pulse_figures [list [settled clock_low 0.26 0] [settled clock_high 0.19]] 0.27 0.2
} -returnCodes error -result {clock_low search CLK clock_low 1 0 0 did not finish}

test pulse-3.4 {a missing high pulse search fails} -body {
    ::ebbs::bench::pulse_figures [list [settled clock_low 0.26]] 0.27 0.2
} -returnCodes error -result {pulse: no high pulse search}

test pulse-3.5 {a Liberty width of zero fails} -body {
    ::ebbs::bench::pulse_figures [list [settled clock_low 0.26] [settled clock_high 0.19]] 0 0.2
} -returnCodes error -result {pulse: the Liberty low pulse width is '0'}

test pulse-3.6 {a Liberty width that is not a number fails} -body {
    ::ebbs::bench::pulse_figures [list [settled clock_low 0.26] [settled clock_high 0.19]] 0.27 x
} -returnCodes error -result {pulse: the Liberty high pulse width is 'x'}

# NGSPICE ON THE EXTRACTED NETLIST
# A second deck, written here: SDFFR_X1 at tt loads a 0, D rises 1 ns after
# the clock, and one low pulse of CLK (0.15 ns slew, widths at 50%) must
# store the 1 with at most 10% push-out of clock-to-Q against a 2 ns pulse.
# Returns {stored pushout} for each width in WIDTHS (ns).
proc lowPulses {dir widths} {
    set netlist [extracted SDFFR_X1]
    set vdd [dict get $::tt vdd]
    set half [expr {$vdd / 2}]
    set ramp [::ebbs::charac::ramp 0.15]
    set lines [list "* SDFFR_X1 storing a 1 from D in one low pulse of CLK" \
        [string trimright [::ebbs::spice::header $::tt]] ".include $netlist" "Vdd vdd 0 $vdd"]
    set fall 5.5
    set stop [expr {$fall + 2.0 + 2.0}]
    set names {}
    foreach width [linsert $widths 0 2.0] k [::ebbs::charac::range [expr {[llength $widths] + 1}]] {
        set rise [expr {$fall + $width}]
        set points [list 0 0 1.875n 0 2.125n $vdd]
        foreach {t level} [list $fall 0 $rise $vdd] other [list $vdd 0] {
            lappend points [format %.4fn [expr {$t - $ramp / 2}]] $other [format %.4fn [expr {$t + $ramp / 2}]] $level
        }
        lappend lines "Vc$k c$k 0 PWL([join $points])" "Vd$k d$k 0 PWL(0 0 2.985n 0 3.015n $vdd)" \
            "Vr$k r$k 0 PWL(0 0 0.985n 0 1.015n $vdd)" "Vscd$k scd$k 0 0" "Vsce$k sce$k 0 0" \
            "X$k c$k d$k scd$k sce$k r$k q$k vdd 0 SDFFR_X1" "Cq$k q$k 0 4f" \
            ".meas tran t$k TRIG v(c$k) VAL=$half RISE=2 TARG v(q$k) VAL=$half RISE=1" \
            ".meas tran v$k FIND v(q$k) AT=${stop}n"
        lappend names t$k v$k
    }
    lappend lines ".tran 5p ${stop}n 0 10p" ".end" ""
    set task [::ebbs::spice::task $dir low [join $lines \n]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set values [::ebbs::spice::values $log {t0 v0} "second deck ($dir)" [lrange $names 2 end]]
    set reference [dict get $values t0]
    lmap k [lrange [::ebbs::charac::range [expr {[llength $widths] + 1}]] 1 end] {
        set t [dict get $values t$k]
        list [expr {[dict get $values v$k] > 0.9 * $vdd}] [expr {$t eq "" ? "none" : $t / $reference <= 1.10}]
    }
}

test pulse-4.1 {SDFFR_X1 at tt stores a 1 in a low pulse 15 ps over the bench's need and loses it 15 ps under} -body {
    set job [::ebbs::bench::job SDFFR_X1 $::tt [extracted SDFFR_X1] [file join $runs bench SDFFR_X1]]
    file delete -force [dict get $job dir]
    set need [expr {[dict get [lindex [::ebbs::bench::pulse [list $job]] 0] low_need] / 1e3}]
    set result [lowPulses [file join $runs second] [list [expr {$need + 0.015}] [expr {$need - 0.015}]]]
    lassign $result over under
    list $over [expr {$under ne {1 1}}]
} -result {{1 1} 1}

cleanupTests
