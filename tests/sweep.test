package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl sweep.tcl]
set cases [file join $here cases sweep]
set scratch [file join $root build test sweep]

# A row of LOOP and MODE at CORNER with widths N and P
proc sweepRow {loop mode n p corner margin hold0 hold1} {
    dict create loop $loop mode $mode n_param keeper_n n_um $n p_param keeper_p p_um $p corner $corner \
        write_margin $margin hold_strength [expr {min($hold0, $hold1)}] hold_0 $hold0 hold_1 $hold1 \
        cell_write_margin $margin cell_write_margin_at "$loop loop, D path (D=1), m1 from 1 to 0" \
        cell_hold_strength $hold0 cell_hold_strength_at "$loop loop holding m1 at 0"
}

# Figures of one corner as the margins bench gives them
proc benchFigures {master slave hold0 hold1} {
    dict create write_margin [expr {min($master, $slave)}] write_margin_at "master loop, D path (D=1), m1 from 1 to 0" \
        hold_strength [expr {min($hold0, $hold1)}] hold_strength_at "master loop holding m1 at 0" \
        write_margin_master $master write_margin_slave $slave \
        hold_strength_master_0 $hold0 hold_strength_master_1 $hold1 \
        hold_strength_slave_0 40.0 hold_strength_slave_1 41.0
}

# POINTS
test sweep-1.1 {the master's feedback is keeper_n and keeper_p, the slave's back_n and back_p} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    list [::ebbs::sweep::feedback $topo master] [::ebbs::sweep::feedback $topo slave]
} -result {{n keeper_n p keeper_p} {n back_n p back_p}}

test sweep-1.2 {a feedback width without a free range is refused} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    dict unset topo free back_p
    ::ebbs::sweep::feedback $topo slave
} -returnCodes error -result {sweep: back_p of the slave loop of DFFR_X1 has no free range}

test sweep-1.3 {0.15 to 0.42 um by 0.03 um is ten widths, both ends among them} -body {
    ::ebbs::sweep::steps 0.15 0.42 0.03
} -result {0.15 0.18 0.21 0.24 0.27 0.3 0.33 0.36 0.39 0.42}

test sweep-1.4 {a range that is not a whole number of steps still ends at its top} -body {
    ::ebbs::sweep::steps 0.15 0.20 0.03
} -result {0.15 0.18 0.2}

test sweep-1.5 {a step of nothing is refused} -body {
    ::ebbs::sweep::steps 0.15 0.42 0.0
} -returnCodes error -result {sweep: no widths from 0.15 to 0.42 by 0.0}

test sweep-1.6 {a width that is not a number is refused} -body {
    ::ebbs::sweep::steps 0.15 0.4x 0.03
} -returnCodes error -result {sweep: max '0.4x' is not a width}

test sweep-1.7 {two loops, three modes, each over its range; points with the committed widths share one run} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $cases dffr_start.sizing.tcl]]
    set points [::ebbs::sweep::points $topo $sizing 0.03]
    set runs [lsort -unique [lmap point $points {dict get $point run}]]
    set committed [lmap point $points {
        expr {[llength [dict get $point sets]] ? [continue] : "[dict get $point loop] [dict get $point mode]"}
    }]
    list [llength $points] [llength $runs] $committed
} -result {60 55 {{master both} {master n} {master p} {slave both} {slave n} {slave p}}}

test sweep-1.10 {both widths move over the part of the ranges they share} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $cases dffr_start.sizing.tcl]]
    lmap mode {both n p} {
        llength [lmap point [::ebbs::sweep::points $topo $sizing 0.03] {
            expr {[dict get $point loop] eq "slave" && [dict get $point mode] eq $mode ? [dict get $point value] : [continue]}
        }]
    }
} -result {5 5 20}

test sweep-1.11 {a committed width off the steps is swept too, so that the plot can mark it} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $cases dffr_start.sizing.tcl]]
    dict set sizing keeper_p value 0.22
    lmap mode {both n p} {
        lmap point [::ebbs::sweep::points $topo $sizing 0.03] {
            expr {[dict get $point loop] eq "master" && [dict get $point mode] eq $mode
                && [dict get $point value] > 0.2 && [dict get $point value] < 0.25 ? [dict get $point value] : [continue]}
        }
    }
} -result {{0.21 0.24} {0.21 0.24} {0.21 0.22 0.24}}

test sweep-1.8 {the PMOS-alone mode moves keeper_p and keeps keeper_n at its sizing} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $cases dffr_start.sizing.tcl]]
    set point [lindex [::ebbs::sweep::points $topo $sizing 0.03] 20]
    list [dict get $point mode] [dict get $point widths] [dict get $point sets]
} -result {p {keeper_n 0.30 keeper_p 0.15} {keeper_p 0.15}}

test sweep-1.9 {a point's task runs the point alone with its corners as one word and PARAM=VALUE words} -body {
    set point {loop master mode p value 0.15 n keeper_n p keeper_p widths {keeper_n 0.30 keeper_p 0.15} sets {keeper_p 0.15} run master_p_150}
    lassign [::ebbs::sweep::task DFFR_X1 $point /w {tt ss}] dir run argv
    list $dir $run [lrange $argv 2 end]
} -result {/w master_p_150 {-point DFFR_X1 /w/master_p_150 {tt ss} keeper_p=0.15}}

# ROWS
test sweep-2.1 {a loop's hold strength is the smaller stored level, the 0 side smaller} -body {
    set point {loop master mode both n keeper_n p keeper_p widths {keeper_n 0.3 keeper_p 0.3} run r}
    dict get [::ebbs::sweep::row $point ss [benchFigures 0.02 0.49 18.5 26.9]] hold_strength
} -result 18.5

test sweep-2.2 {a loop's hold strength is the smaller stored level, the 1 side smaller} -body {
    set point {loop master mode both n keeper_n p keeper_p widths {keeper_n 0.3 keeper_p 0.3} run r}
    dict get [::ebbs::sweep::row $point ss [benchFigures 0.02 0.49 26.9 18.5]] hold_strength
} -result 18.5

test sweep-2.3 {the row keeps the loop's own margin beside the cell's least} -body {
    set point {loop slave mode both n back_n p back_p widths {back_n 0.3 back_p 0.3} run r}
    set row [::ebbs::sweep::row $point ss [benchFigures 0.02 0.49 18.5 26.9]]
    list [dict get $row write_margin] [dict get $row cell_write_margin] [dict get $row hold_strength]
} -result {0.49 0.02 40.0}

test sweep-2.4 {figures without the loop's hold at one level fail} -body {
    set point {loop master mode both n keeper_n p keeper_p widths {keeper_n 0.3 keeper_p 0.3} run r}
    ::ebbs::sweep::row $point ss [dict remove [benchFigures 0.02 0.49 18.5 26.9] hold_strength_master_1]
} -returnCodes error -result {sweep point r at ss: no hold_strength_master_1}

test sweep-2.5 {a point's figures without one corner fail} -setup {
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $cases no_corner.tcl] [file join $scratch figures.tcl]
} -body {
    ::ebbs::sweep::read_point $scratch {tt ss}
} -returnCodes error -match glob -result {sweep point (*/figures.tcl): no figures at ss}

test sweep-2.6 {a point that wrote no figures fails} -setup {
    file delete -force $scratch
    file mkdir $scratch
} -body {
    ::ebbs::sweep::read_point $scratch {tt ss}
} -returnCodes error -match glob -result {*figures.tcl*}

# CSV
test sweep-3.1 {the CSV reads back as written, commas inside a field quoted} -body {
    set rows [list [sweepRow master both 0.15 0.15 tt 0.2 10.0 11.0] [sweepRow master both 0.18 0.18 tt 0.18 12.0 12.5]]
    file mkdir $scratch
    set file [file join $scratch back.csv]
    ::ebbs::sweep::write_file $file [::ebbs::sweep::csv_text "# generated by tcl/sweep.tcl DFFR_X1 at commit test" $rows]
    set differ {}
    foreach read [::ebbs::sweep::read_csv $file] row $rows {
        dict for {column value} $row {
            set back [dict get $read $column]
            if {[string is double -strict $value] ? $back != $value : $back ne $value} {
                lappend differ $column $back $value
            }
        }
    }
    set differ
} -result {}

test sweep-3.2 {a short row fails} -body {
    ::ebbs::sweep::read_csv [file join $cases short_row.csv]
} -returnCodes error -match glob -result {sweep CSV (*short_row.csv): line 4 has 10 fields, the header 15}

test sweep-3.3 {a margin that is not a number fails} -body {
    ::ebbs::sweep::read_csv [file join $cases garbled.csv]
} -returnCodes error -match glob -result {sweep CSV (*garbled.csv): line 3 has write_margin '0.2x'}

test sweep-3.4 {a CSV that does not name its generator fails} -body {
    ::ebbs::sweep::read_csv [file join $cases no_generator.csv]
} -returnCodes error -match glob -result {*the first line does not name its generator}

test sweep-3.5 {a missing CSV fails} -body {
    ::ebbs::sweep::read_csv [file join $cases none.csv]
} -returnCodes error -match glob -result {*none.csv*}

# SUMMARY
# Margin falls 0.3 to -0.1 over 0.15 to 0.42 um, crossing zero at 0.15 +
# 0.27 * 0.3 / 0.4 = 0.3525 um and 0.1 at 0.15 + 0.27 * 0.2 / 0.4 = 0.285 um
test sweep-4.1 {a falling margin crosses zero and its bound where a hand interpolation puts them} -body {
    set curve [list [sweepRow master both 0.15 0.15 ss 0.3 10.0 10.0] [sweepRow master both 0.42 0.42 ss -0.1 30.0 30.0]]
    lmap level {0.0 0.1} {format %.4f [::ebbs::sweep::crossings $curve n_um write_margin $level]}
} -result {0.3525 0.2850}

test sweep-4.2 {a rising hold strength crosses its bound where a hand interpolation puts it} -body {
    set curve [list [sweepRow master both 0.15 0.15 ss 0.3 10.0 10.0] [sweepRow master both 0.42 0.42 ss -0.1 30.0 30.0]]
    format %.4f [::ebbs::sweep::crossings $curve n_um hold_strength 19.7]
} -result 0.2809

test sweep-4.3 {rows in either order give the same curve, by rising width} -body {
    set a [sweepRow master p 0.3 0.15 ss 0.3 10.0 10.0]
    set b [sweepRow master p 0.3 0.18 ss 0.2 12.0 12.0]
    list [lmap row [::ebbs::sweep::curve [list $a $b] master p ss] {dict get $row p_um}] \
        [lmap row [::ebbs::sweep::curve [list $b $a] master p ss] {dict get $row p_um}]
} -result {{0.15 0.18} {0.15 0.18}}

test sweep-4.8 {a curve that never crosses a level is said to lie above or below it} -body {
    set curve [list [sweepRow master both 0.15 0.15 ss 0.3 10.0 10.0] [sweepRow master both 0.42 0.42 ss 0.2 30.0 30.0]]
    list [::ebbs::sweep::crossing_text $curve n_um write_margin 0.0] \
        [::ebbs::sweep::crossing_text $curve n_um write_margin 0.5] \
        [::ebbs::sweep::crossing_text $curve n_um hold_strength 19.7]
} -result {{above it throughout} {below it throughout} {at 0.281 um}}

# Bounds 0.1 and 19.7: each step is just past one of them at one corner
proc meetRows {margin hold} {
    set rows {}
    foreach corner {tt ss} {
        lappend rows [sweepRow master both 0.15 0.15 $corner 0.30 15.0 15.0]
        lappend rows [sweepRow master both 0.18 0.18 $corner 0.25 19.7 20.0]
        lappend rows [sweepRow master both 0.21 0.21 $corner 0.20 22.0 22.0]
        lappend rows [sweepRow master both 0.24 0.24 $corner [expr {$corner eq "ss" ? $margin : 0.15}] $hold 30.0]
        lappend rows [sweepRow master both 0.27 0.27 $corner 0.05 33.0 33.0]
    }
    return $rows
}

test sweep-4.4 {a margin of 0.1 and a hold of 19.7 uA meet the bounds} -body {
    ::ebbs::sweep::meets [meetRows 0.1 19.7] master both {tt ss} 0.1 19.7
} -result {{0.18 0.24}}

test sweep-4.5 {a margin just under 0.1 at one corner leaves that step out} -body {
    ::ebbs::sweep::meets [meetRows 0.0999 25.0] master both {tt ss} 0.1 19.7
} -result {{0.18 0.21}}

test sweep-4.6 {a hold just under 19.7 uA at both corners leaves that step out} -body {
    ::ebbs::sweep::meets [meetRows 0.2 19.69] master both {tt ss} 0.1 19.7
} -result {{0.18 0.21}}

test sweep-4.7 {a corner with no rows fails} -body {
    ::ebbs::sweep::meets [meetRows 0.2 25.0] master both {tt ss fs} 0.1 19.7
} -returnCodes error -result {sweep: no rows of the master loop, mode both, at fs}

# PLOT
test sweep-5.1 {the plot has a curve per loop, mode and corner and rings the committed width} -body {
    set rows {}
    foreach loop {master slave} {
        foreach mode {both n p} {
            foreach corner {tt ss} {
                lappend rows [sweepRow $loop $mode 0.15 0.15 $corner 0.3 10.0 10.0]
                lappend rows [sweepRow $loop $mode 0.3 0.3 $corner 0.1 20.0 21.0]
            }
        }
    }
    set svg [::ebbs::sweep::svg "# generated by tcl/sweep.tcl DFFR_X1 at commit test on 2026-12-23: 24 points" $rows {tt ss} {keeper_n 0.3 keeper_p 0.3} 0.1 19.7]
    list [regexp -all {<polyline } $svg] [regexp -all {r="5"} $svg] [string match *</svg>\n $svg] \
        [regexp {>Run: tcl/sweep.tcl at commit test on 2026-12-23, 24 points; reports/sweep/DFFR_X1.csv<} $svg]
} -result {12 13 1 1}

test sweep-5.3 {a plot whose first line names no run fails} -body {
    ::ebbs::sweep::svg "# generated by tcl/sweep.tcl DFFR_X1" [list [sweepRow master both 0.15 0.15 tt 0.3 10.0 10.0]] {tt} {keeper_n 0.3 keeper_p 0.3} 0.1 19.7
} -returnCodes error -result {sweep plot: the first line names no run and point count}

test sweep-5.2 {the committed widths are read from the CSV's first line} -body {
    ::ebbs::sweep::committed_of "# generated by tcl/sweep.tcl DFFR_X1 at commit x on 2026-12-23: 60 points; committed keeper_n=0.3 keeper_p=0.25"
} -result {keeper_n 0.3 keeper_p 0.25}

cleanupTests
