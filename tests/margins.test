package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases margins]

proc flop {cell} {
    set topo [::ebbs::topology::load $cell]
    list $topo [::ebbs::charac::flop_pins $topo]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SWITCH LEVELS

test margins-1.1 {the clock inverters and the data gate settle from the pins} -body {
    lassign [flop DFFR_X1] topo pins
    set levels [::ebbs::margins::settle $topo {CLK 1 RESET_B 1 D 1}]
    list [dict get $levels clkn] [dict get $levels clkp] [dict get $levels dg]
} -result {0 1 0}

test margins-1.2 {nets that the open write gate joins to the keeper stay unknown} -body {
    lassign [flop DFFR_X1] topo pins
    set levels [::ebbs::margins::settle $topo {CLK 0 RESET_B 1 D 1}]
    list [dict exists $levels m1] [dict exists $levels dg]
} -result {0 0}

test margins-1.3 {a forced storage node settles the forward output} -body {
    lassign [flop DFFR_X1] topo pins
    dict get [::ebbs::margins::settle $topo {CLK 1 RESET_B 1 D 0 m1 1}] m2
} -result 0

# LOOPS

test margins-2.1 {DFFR_X1 has a master written from dg at CLK low and a slave written from m2} -body {
    lassign [flop DFFR_X1] topo pins
    lmap loop [::ebbs::margins::loops $topo $pins] {
        dict with loop {list $name $store $out $source $write $inputs}
    }
} -result {{master m1 m2 dg 0 D} {slave s1 s2 m2 1 m1}}

test margins-2.2 {the hold branch of EDFFR_X1 makes s1 an input of its master} -body {
    lassign [flop EDFFR_X1] topo pins
    dict get [lindex [::ebbs::margins::loops $topo $pins] 0] inputs
} -result {DE D s1}

test margins-2.3 {a forward gate that drives two nets fails} -body {
    lassign [flop DFFR_X1] topo pins
    dict set topo latches master -forward {MFN MFP MSN}
    ::ebbs::margins::loops $topo $pins
} -returnCodes error -result {DFFR_X1, latch master, forward gate: drives 2 nets outside itself (m2 s1), not one}

test margins-2.4 {a latch whose storage node has no write gate fails} -body {
    lassign [flop DFFR_X1] topo pins
    dict set topo latches master -feedback {MKN1 MKN2 MKP1 MKP2 MWN MWP}
    ::ebbs::margins::loops $topo $pins
} -returnCodes error -result {DFFR_X1, latch master: the write gate reaches 0 nets (), not one}

# WRITES AND HOLDS

test margins-3.1 {every path and value: 4, 10 and 10 writes} -body {
    lmap cell {DFFR_X1 SDFFR_X1 EDFFR_X1} {
        lassign [flop $cell] topo pins
        llength [::ebbs::margins::writes $topo $pins [::ebbs::margins::loops $topo $pins]]
    }
} -result {4 10 10}

test margins-3.2 {D at 1 writes m1 from 1 to 0 and m1 at 1 writes s1 from 1 to 0} -body {
    lassign [flop DFFR_X1] topo pins
    lmap write [::ebbs::margins::writes $topo $pins [::ebbs::margins::loops $topo $pins]] {
        ::ebbs::margins::describe $write
    }
} -result {{master loop, D path (D=0), m1 from 0 to 1} {master loop, D path (D=1), m1 from 1 to 0} {slave loop, master path (m1=0), s1 from 0 to 1} {slave loop, master path (m1=1), s1 from 1 to 0}}

test margins-3.3 {SDFFR_X1 writes through SCD with SCE high and through D with SCE low} -body {
    lassign [flop SDFFR_X1] topo pins
    set found {}
    foreach write [::ebbs::margins::writes $topo $pins [::ebbs::margins::loops $topo $pins]] {
        lappend found [list [dict get $write path] [dict get $write levels] [dict get $write new]]
    }
    lrange $found 0 3
} -result {{D {D 0 SCD 0 SCE 0} 1} {SCD {D 0 SCD 0 SCE 1} 1} {D {D 0 SCD 1 SCE 0} 1} {SCD {D 0 SCD 1 SCE 1} 0}}

test margins-3.4 {the master of EDFFR_X1 holds with DE high, as a forced s1 would drive m2 through the open slave gate} -body {
    lassign [flop EDFFR_X1] topo pins
    lmap hold [lrange [::ebbs::margins::holds $topo $pins [::ebbs::margins::loops $topo $pins]] 0 1] {
        list [dict get $hold levels] [dict get $hold forced]
    }
} -result {{{DE 1 D 0} {}} {{DE 1 D 1} {}}}

test margins-3.5 {the slave holds with m1 forced against its stored level} -body {
    lassign [flop DFFR_X1] topo pins
    lmap hold [lrange [::ebbs::margins::holds $topo $pins [::ebbs::margins::loops $topo $pins]] 2 3] {
        list [dict get $hold stored] [dict get $hold inputs CLK] [dict get $hold forced]
    }
} -result {{0 0 {m1 0}} {1 0 {m1 1}}}

# WRITE MARGIN
# A forward gate that switches at VDD/2 within 2 mV and a write curve that
# holds the storage node at c whatever the keeper's input: the largest
# square between them has the side VDD/2 - c when the node held 1, and
# c - VDD/2 when it held 0 (worked out in the turned frame, at u = 0). A
# lobe reaches along the 2 mV step, so its square is known to 1.5 mVDD.
proc forward {vdd} {
    set s {}
    set f {}
    for {set i 0} {$i <= 600} {incr i} {
        set x [expr {$vdd * $i / 600.0}]
        lappend s $x
        lappend f [expr {$x < $vdd / 2 - 0.001 ? $vdd : ($x > $vdd / 2 + 0.001 ? 0.0 : $vdd * ($vdd / 2 + 0.001 - $x) / 0.002)}]
    }
    list $s $f
}

proc stuck {vdd c} {
    set f {}
    set s {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend f [expr {$vdd * $i / 300.0}]
        lappend s [expr {$c * $vdd}]
    }
    list $f $s
}

test margins-4.1 {a write that holds the node at 0.3 VDD has a margin of 0.2 VDD} -body {
    format %.4f [::ebbs::margins::write_margin [forward 1.2] [stuck 1.2 0.3] 1 1.2]
} -result 0.2000

test margins-4.2 {the same curves writing a 1 give minus 0.2 VDD} -body {
    near [::ebbs::margins::write_margin [forward 1.2] [stuck 1.2 0.3] 0 1.2] -0.2 0.0015
} -result 1

test margins-4.3 {a write that leaves the node at 0.6 VDD after a 1 fails by 0.1 VDD} -body {
    near [::ebbs::margins::write_margin [forward 1.2] [stuck 1.2 0.6] 1 1.2] -0.1 0.0015
} -result 1

test margins-4.4 {margins just past 0.1 VDD land on either side of it} -body {
    set above [::ebbs::margins::write_margin [forward 1.2] [stuck 1.2 0.399] 1 1.2]
    set below [::ebbs::margins::write_margin [forward 1.2] [stuck 1.2 0.401] 1 1.2]
    list [expr {$above >= 0.1}] [expr {$below >= 0.1}] [near $above 0.101 2e-4] [near $below 0.099 2e-4]
} -result {1 0 1 1}

test margins-4.5 {a forward curve that does not invert fails} -body {
    lassign [forward 1.2] s f
    ::ebbs::margins::write_margin [list $s [lreverse $f]] [stuck 1.2 0.3] 1 1.2 "case"
} -returnCodes error -result {case, forward curve: the curve turns back at point 300, so it does not invert}

test margins-4.6 {a curve of two points fails} -body {
    ::ebbs::margins::write_margin {{0 1.2} {1.2 0}} [stuck 1.2 0.3] 1 1.2 "case"
} -returnCodes error -result {case: a curve has fewer than three points or unequal columns}

# HOLD STRENGTH
# Sweeps in 0.05 uA steps down from 200 uA; the node flips between two
# points, and the mid-rail crossing lies halfway between them.
proc flipping {stored at vdd} {
    set sweep {}
    set volts {}
    for {set i 200.0} {$i >= -200.0} {set i [expr {$i - 0.05}]} {
        set i [expr {round($i * 100) / 100.0}]
        lappend sweep $i
        set held [expr {$i > -$at}]
        lappend volts [expr {$held == $stored ? $vdd : 0.0}]
    }
    list $sweep $volts
}

test margins-5.1 {hold currents just past 19.7 uA land on either side of it} -body {
    lassign [flipping 1 19.72 1.08] sweep volts
    set above [::ebbs::margins::flip_current $sweep $volts 1 1.08]
    lassign [flipping 1 19.68 1.08] sweep volts
    set below [::ebbs::margins::flip_current $sweep $volts 1 1.08]
    list [format %.3f $above] [format %.3f $below] [expr {$above >= 19.7}] [expr {$below >= 19.7}]
} -result {19.725 19.675 1 0}

test margins-5.2 {a stored 0 flips at the same sweep value} -body {
    lassign [flipping 0 30.0 1.2] sweep volts
    format %.3f [::ebbs::margins::flip_current $sweep $volts 0 1.2]
} -result 29.975

test margins-5.3 {a sweep that starts at the other level fails} -body {
    lassign [flipping 0 30.0 1.2] sweep volts
    ::ebbs::margins::flip_current $sweep $volts 1 1.2 "case"
} -returnCodes error -result {case: the sweep starts at 0.0 V, so the forcing current did not set a stored 1}

test margins-5.4 {a node that never flips fails} -body {
    lassign [flipping 1 250.0 1.2] sweep volts
    ::ebbs::margins::flip_current $sweep $volts 1 1.2 "case"
} -returnCodes error -result {case: the node held 1 down to -200.0 uA and never flipped}

# PICKS

set writes [apply {{} {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::margins::writes $topo $pins [::ebbs::margins::loops $topo $pins]
}}]
set holds [apply {{} {
    lassign [flop DFFR_X1] topo pins
    ::ebbs::margins::holds $topo $pins [::ebbs::margins::loops $topo $pins]
}}]

test margins-6.1 {the least write margin is picked with its write, in both orders} -body {
    set one [::ebbs::margins::figures $writes {0.30 0.05 0.45 0.50} $holds {40 41 20 21}]
    set two [::ebbs::margins::figures $writes {0.05 0.30 0.45 0.50} $holds {40 41 20 21}]
    list [dict get $one write_margin] [dict get $one write_margin_at] [dict get $two write_margin] [dict get $two write_margin_at]
} -result {0.05 {master loop, D path (D=1), m1 from 1 to 0} 0.05 {master loop, D path (D=0), m1 from 0 to 1}}

test margins-6.2 {the least hold current is picked with its loop and level, in both orders} -body {
    set one [::ebbs::margins::figures $writes {0.3 0.3 0.4 0.4} $holds {40 41 21 20}]
    set two [::ebbs::margins::figures $writes {0.3 0.3 0.4 0.4} $holds {20 41 21 40}]
    list [dict get $one hold_strength] [dict get $one hold_strength_at] [dict get $two hold_strength] [dict get $two hold_strength_at]
} -result {20 {slave loop holding s1 at 1 (m1=1)} 20 {master loop holding m1 at 0 (D=0)}}

test margins-6.3 {each loop keeps its own least margin} -body {
    set figures [::ebbs::margins::figures $writes {0.30 0.20 0.45 0.40} $holds {40 41 21 20}]
    list [dict get $figures write_margin_master] [dict get $figures write_margin_slave]
} -result {0.20 0.40}

# READERS

test margins-7.1 {a missing curve file fails} -body {
    ::ebbs::margins::read_writes [file join $cases nothing.dat] $writes 1.2
} -returnCodes error -match glob -result {waveforms: cannot read *nothing.dat}

test margins-7.2 {a garbled curve file fails} -body {
    ::ebbs::margins::read_writes [file join $cases write_garbled.dat] $writes 1.2
} -returnCodes error -match glob -result {waveforms (*write_garbled.dat): line 3 has '0.3x', not a number}

test margins-7.3 {a curve file with too few curves fails} -body {
    ::ebbs::margins::read_writes [file join $cases write_one_curve.dat] $writes 1.2
} -returnCodes error -match glob -result {write curves (*write_one_curve.dat): 1 curves, not 8}

test margins-7.4 {a short row of a hold sweep fails} -body {
    file mkdir [file join $root build test margins]
    file copy -force [file join $cases hold_short.dat] [file join $root build test margins hold0.dat]
    ::ebbs::margins::read_hold [file join $root build test margins] [lindex $holds 0] 0 1.2
} -returnCodes error -match glob -result {waveforms (*hold0.dat): line 4 has 1 values, not 2}

cleanupTests
