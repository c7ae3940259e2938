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

# THE TIMING BENCH AGAINST A SECOND DECK
# A deck written here, not by the bench's code: one copy whose D moves 3 ns
# before the test edge, one at the bench's setup plus 5% and one at its
# setup less 5%, all sharing CLK. The far copy's delay is the clock-to-Q.
set margin 0.05

proc benchFigures {cell corner kind} {
    set file [file join $::root build bench $cell $corner $kind.tcl]
    if {![file exists $file]} {
        error "no [relative $file]; run make bench"
    }
    ::ebbs::slurp "$kind bench" $file
}

proc relative {file} {
    string range $file [string length [file normalize $::root]/] end
}

# PWL of a 40 ps (10% to 90%) edge whose 50% point is at T ns
proc edge {from to t vdd} {
    set half 0.025
    format "%.4fn %.4f %.4fn %.4f" [expr {$t - $half}] [expr {$from * $vdd}] [expr {$t + $half}] [expr {$to * $vdd}]
}

# Q level at the end and CLK-to-Q delay (ps) of copies whose D edge EDGE
# (rise or fall) lies OFFSETS ps before the test edge
proc secondRun {cell corner edge offsets dir} {
    set vdd [dict get $corner vdd]
    set netlist [file join $::root build extracted $cell.spice]
    set first 2.0
    set test 6.0
    set d0 [expr {$edge eq "rise" ? 0 : 1}]
    set lines [list "* $cell setup check, D $edge" [string trimright [::ebbs::spice::header $corner]] ".include $netlist"]
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vclk clk 0 pwl(0 0 [edge 0 1 $first $vdd] [edge 1 0 4.0 $vdd] [edge 0 1 $test $vdd])"
    lappend lines "vrb rb 0 pwl(0 0 [edge 0 1 0.5 $vdd])"
    set k 0
    foreach offset $offsets {
        set t [expr {$test - $offset / 1000.0}]
        lappend lines "vd$k d$k 0 pwl(0 [expr {$d0 * $vdd}] [edge $d0 [expr {!$d0}] $t $vdd])"
        lappend lines "x$k clk d$k rb q$k vdd 0 $cell" "cq$k q$k 0 4f"
        lappend lines ".meas tran v$k find v(q$k) at=9.9n"
        lappend lines ".meas tran t$k when v(q$k)=[expr {$vdd / 2}] [expr {$edge eq "rise" ? "rise" : "fall"}]=last from=[expr {$test}]n to=9.9n"
        incr k
    }
    lappend lines ".tran 1p 10n 0 5p" ".end"
    set log [lindex [::ebbs::spice::pool [list [::ebbs::spice::task $dir check [join $lines \n]\n]]] 0]
    set names {}
    set optional {}
    for {set i 0} {$i < $k} {incr i} {
        lappend names v$i
        lappend optional t$i
    }
    set values [::ebbs::spice::values $log $names "second run" $optional]
    set want [expr {$edge eq "rise" ? $vdd : 0.0}]
    lmap i [::ebbs::charac::range $k] {
        set level [dict get $values v$i]
        set t [dict get $values t$i]
        list [expr {abs($level - $want) < 0.1 * $vdd}] [expr {$t eq "" ? "" : ($t * 1e9 - $test) * 1e3}]
    }
}

# Verdict of a bench's setup on one edge: the copy at setup plus the margin
# captures within 10% of the far copy's clock-to-Q, the copy at setup less
# the margin does not, and the far copy's delay agrees with the bench's
# clock-to-Q within the margin
proc checkEdge {cell cornerName edge} {
    set corner [::ebbs::spice::corner $cornerName]
    set figures [benchFigures $cell $cornerName timing]
    set setup [dict get $figures setup_$edge]
    set offsets [list 3000 [expr {$setup * (1 + $::margin)}] [expr {$setup * (1 - $::margin)}]]
    set dir [file join $::root build test crosscheck $cell $cornerName $edge]
    lassign [secondRun $cell $corner $edge $offsets $dir] far late early
    if {![lindex $far 0]} {
        error "the far copy does not capture D"
    }
    set reference [lindex $far 1]
    set captures [lmap copy [list $late $early] {
        expr {[lindex $copy 0] && [lindex $copy 1] ne "" && [lindex $copy 1] <= 1.1 * $reference}
    }]
    list $captures [agree [dict get $figures clock_to_q_$edge] $reference $::margin]
}

test crosscheck-1.1 {the bench's setup of DFFR_X1 at tt: 5% later captures, 5% earlier misses, D rising} -body {
    checkEdge DFFR_X1 tt rise
} -result {{1 0} agree}

test crosscheck-1.2 {the bench's setup of DFFR_X1 at tt: 5% later captures, 5% earlier misses, D falling} -body {
    checkEdge DFFR_X1 tt fall
} -result {{1 0} agree}

test crosscheck-1.5 {the bench's clock-to-Q agrees with Liberty at 30 ps and 4 fF within 5%, both edges} -body {
    set figures [benchFigures DFFR_X1 tt timing]
    set cell [liberty [file join $root build lib ebbs_typ_1p20V_25C.lib]]
    list [agree [dict get $figures clock_to_q_rise] [clockToQ $cell rise] 0.05] \
        [agree [dict get $figures clock_to_q_fall] [clockToQ $cell fall] 0.05]
} -result {agree agree}

# THE ENERGY BENCH AGAINST A SECOND DECK
# Three copies (D held low, held high, toggling) over four cycles after two
# settling cycles, with its own windows: VDD's charge over the cycles, each
# input source's charge from the start of a rise to the start of the next
# fall, less 4 fF VDD^2 for each rising Q. Leakage, under 0.1%, is left in.
proc secondEnergy {cell cornerName dir {inputs 1}} {
    set corner [::ebbs::spice::corner $cornerName]
    set vdd [dict get $corner vdd]
    set netlist [file join $::root build extracted $cell.spice]
    set from 12.5
    set to 52.5
    set lines [list "* $cell energy check" [string trimright [::ebbs::spice::header $corner]] ".include $netlist"]
    set clock {0 0}
    foreach k {0 1 2 3 4 5} {
        set t [expr {5.0 + 10 * $k}]
        lappend clock {*}[edge 0 1 $t $vdd] {*}[edge 1 0 [expr {$t + 5}] $vdd]
    }
    set clockRises {}
    foreach k {1 2 3 4} {
        set t [expr {5.0 + 10 * $k}]
        lappend clockRises [list [expr {$t - 0.025}] [expr {$t + 5 - 0.025}]]
    }
    foreach copy {hold0 hold1 toggle} {
        set d0 [expr {$copy eq "hold1"}]
        set d {}
        set dataRises {}
        if {$copy eq "toggle"} {
            set level 0
            foreach k {0 1 2 3 4 5} {
                set t [expr {7.5 + 10 * $k}]
                lappend d {*}[edge $level [expr {!$level}] $t $vdd]
                set level [expr {!$level}]
                if {$level && $t - 0.025 >= $from && $t - 0.025 < $to} {
                    lappend dataRises [list [expr {$t - 0.025}] [expr {$t + 10 - 0.025}]]
                }
            }
        }
        lappend lines "vdd_$copy vdd_$copy 0 $vdd" "vclk_$copy clk_$copy 0 pwl($clock)"
        lappend lines "vd_$copy d_$copy 0 pwl(0 [expr {$d0 * $vdd}] $d)" "vrb_$copy rb_$copy 0 pwl(0 0 [edge 0 1 1.0 $vdd])"
        lappend lines "x$copy clk_$copy d_$copy rb_$copy q_$copy vdd_$copy 0 $cell" "cq_$copy q_$copy 0 4f"
        lappend lines ".meas tran s_$copy integ i(vdd_$copy) from=${from}n to=${to}n"
        set i 0
        foreach window $clockRises {
            lappend lines ".meas tran c${i}_$copy integ i(vclk_$copy) from=[lindex $window 0]n to=[lindex $window 1]n"
            incr i
        }
        set i 0
        foreach window $dataRises {
            lappend lines ".meas tran d${i}_$copy integ i(vd_$copy) from=[lindex $window 0]n to=[lindex $window 1]n"
            incr i
        }
        foreach k {1 2 3 4} {
            lappend lines ".meas tran q${k}_$copy find v(q_$copy) at=[expr {5.0 + 10 * $k + 3}]n"
        }
    }
    lappend lines ".tran 1p 60n 0 20p" ".end"
    set log [lindex [::ebbs::spice::pool [list [::ebbs::spice::task $dir energy [join $lines \n]\n]]] 0]
    set energies {}
    foreach copy {hold0 hold1 toggle} {
        set names [list s_$copy c0_$copy c1_$copy c2_$copy c3_$copy q1_$copy q2_$copy q3_$copy q4_$copy]
        if {$copy eq "toggle"} {
            lappend names d0_$copy d1_$copy
        }
        set values [::ebbs::spice::values $log $names "energy check"]
        set charge [expr {-[dict get $values s_$copy]}]
        if {$inputs} {
            dict for {name value} $values {
                if {[regexp {^[cd]\d} $name]} {
                    set charge [expr {$charge - $value}]
                }
            }
        }
        set rises 0
        set before [expr {$copy eq "hold1"}]
        foreach k {1 2 3 4} {
            set q [expr {[dict get $values q${k}_$copy] > $vdd / 2}]
            if {$q && !$before} {
                incr rises
            }
            set before $q
        }
        dict set energies $copy [expr {($charge * $vdd - $rises * 4e-15 * $vdd * $vdd) / 4 * 1e15}]
    }
    set clockOnly [expr {([dict get $energies hold0] + [dict get $energies hold1]) / 2}]
    expr {0.9 * $clockOnly + 0.1 * [dict get $energies toggle]}
}

test crosscheck-1.6 {the bench's energy of DFFR_X1 at tt agrees with the second deck within 5%} -body {
    set figures [benchFigures DFFR_X1 tt energy]
    agree [dict get $figures energy] [secondEnergy DFFR_X1 tt [file join $root build test crosscheck energy]] 0.05
} -result agree

test crosscheck-2.7 {the second deck without the input sources' charge differs} -body {
    set figures [benchFigures DFFR_X1 tt energy]
    agree [dict get $figures energy] [secondEnergy DFFR_X1 tt [file join $root build test crosscheck energy_bare] 0] 0.05
} -result differ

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
test crosscheck-2.1 {clock-to-Q read at the wrong edge differs from Liberty} -body {
    set figures [benchFigures DFFR_X1 tt timing]
    agree [dict get $figures clock_to_q_fall] [clockToQ [liberty [file join $root build lib ebbs_typ_1p20V_25C.lib]] rise] 0.05
} -result differ

test crosscheck-2.2 {a setup read at the other D edge fails the second deck} -body {
    set figures [benchFigures DFFR_X1 tt timing]
    set corner [::ebbs::spice::corner tt]
    set setup [dict get $figures setup_fall]
    set runs [secondRun DFFR_X1 $corner rise [list 3000 [expr {$setup * 1.05}]] [file join $root build test crosscheck wrong]]
    lassign $runs far late
    expr {[lindex $late 0] && [lindex $late 1] <= 1.1 * [lindex $far 1]}
} -result 0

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
