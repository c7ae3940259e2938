package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs

# The kit comparison's figures of DFFR_X1 at tt against the committed typical
# Liberty, which other code measured on the same netlist. The bench drives
# 40 ps edges (10% to 90%), so 30 ps between 20% and 80%, into 4 fF.
set slew 0.03
set load 0.004

proc comparison {file cell corner} {
    set lines [split [string trim [::ebbs::slurp "kit comparison" $file]] \n]
    set header ""
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$file: a row has [llength $fields] fields, the header [llength $header]"
        }
        if {[lrange $fields 0 1] eq [list $cell $corner]} {
            set row {}
            foreach key $header value $fields {
                dict set row $key $value
            }
            return $row
        }
    }
    error "$file: no row for $cell at $corner"
}

proc liberty {file} {
    ::ebbs::liberty::cell [::ebbs::liberty::read $file] DFFR_X1
}

# Verdict of a figure against its second measurement, within a share or an
# absolute slack, whichever is larger
proc agree {figure reference share {slack 0.0}} {
    foreach value [list $figure $reference] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    expr {abs($figure - $reference) <= max($share * abs($reference), $slack) ? "agree" : "differ"}
}

proc clockToQ {cell edge} {
    set pin [::ebbs::liberty::pin $cell Q]
    set arc [lindex [::ebbs::liberty::timing $pin -related CLK -type rising_edge] 0]
    set table [::ebbs::liberty::table $arc cell_$edge]
    expr {[::ebbs::liberty::lookup $table $::slew $::load] * 1000}
}

proc setup {cell edge} {
    set pin [::ebbs::liberty::pin $cell D]
    set arc [lindex [::ebbs::liberty::timing $pin -related CLK -type setup_rising] 0]
    set table [::ebbs::liberty::table $arc ${edge}_constraint]
    expr {[::ebbs::liberty::lookup $table $::slew $::slew] * 1000}
}

proc leakageHigh {cell} {
    set sum 0.0
    set count 0
    foreach group [::ebbs::liberty::groups $cell leakage_power] {
        set when [::ebbs::liberty::attribute $group when]
        if {[regexp {(^|&)RESET_B(&|$)} $when]} {
            set sum [expr {$sum + [::ebbs::liberty::attribute $group value]}]
            incr count
        }
    }
    if {!$count} {
        error "no leakage state with RESET_B high"
    }
    expr {$sum / $count}
}

set csv [file join $root reports kit_comparison.csv]
set lib [file join $root lib ebbs_typ_1p20V_25C.lib]

# SAME FIGURE, TWO BENCHES
test crosscheck-1.1 {clock-to-Q of the comparison agrees with Liberty within 5%, both edges} -body {
    set row [comparison $csv DFFR_X1 tt]
    set cell [liberty $lib]
    list [agree [dict get $row cq_rise_ps] [clockToQ $cell rise] 0.05] [agree [dict get $row cq_fall_ps] [clockToQ $cell fall] 0.05]
} -result {agree agree}

test crosscheck-1.2 {setup of the comparison agrees with Liberty within 10% or 20 ps, both edges} -body {
    set row [comparison $csv DFFR_X1 tt]
    set cell [liberty $lib]
    list [agree [dict get $row setup_rise_ps] [setup $cell rise] 0.10 20] [agree [dict get $row setup_fall_ps] [setup $cell fall] 0.10 20]
} -result {agree agree}

test crosscheck-1.3 {CLK capacitance of the comparison agrees with Liberty within 10%} -body {
    set row [comparison $csv DFFR_X1 tt]
    set pin [::ebbs::liberty::pin [liberty $lib] CLK]
    agree [dict get $row clk_cap_ff] [expr {[::ebbs::liberty::attribute $pin rise_capacitance] * 1000}] 0.10
} -result agree

test crosscheck-1.4 {leakage of the comparison agrees with Liberty's states with RESET_B high within 10%} -body {
    set row [comparison $csv DFFR_X1 tt]
    agree [dict get $row leakage_nw] [leakageHigh [liberty $lib]] 0.10
} -result agree

# THE CROSS-CHECK CAN FAIL
test crosscheck-2.1 {clock-to-Q read at the wrong edge differs} -body {
    set row [comparison $csv DFFR_X1 tt]
    agree [dict get $row cq_fall_ps] [clockToQ [liberty $lib] rise] 0.05
} -result differ

test crosscheck-2.2 {setup read at the wrong edge differs} -body {
    set row [comparison $csv DFFR_X1 tt]
    agree [dict get $row setup_fall_ps] [setup [liberty $lib] rise] 0.10 20
} -result differ

test crosscheck-2.3 {half the CLK capacitance differs} -body {
    set row [comparison $csv DFFR_X1 tt]
    set pin [::ebbs::liberty::pin [liberty $lib] CLK]
    agree [expr {[dict get $row clk_cap_ff] / 2}] [expr {[::ebbs::liberty::attribute $pin rise_capacitance] * 1000}] 0.10
} -result differ

test crosscheck-2.4 {a figure just past the share differs, one just inside agrees} -body {
    list [agree 105.1 100 0.05] [agree 104.9 100 0.05] [agree 94.9 100 0.05]
} -result {differ agree differ}

test crosscheck-2.5 {a missing row fails} -body {
    comparison $csv DFFR_X9 tt
} -returnCodes error -match glob -result {*: no row for DFFR_X9 at tt}

test crosscheck-2.6 {a garbled figure fails} -body {
    agree 1.2.3 100 0.05
} -returnCodes error -result {'1.2.3' is not a number}

cleanupTests
