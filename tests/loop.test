package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl loop.tcl]
set cases [file join $here cases loop]
set scratch [file join $root build test loop]

set constraints [::ebbs::loop::constraints DFFR_X1]

# Measures of DFFR_X1 that meet every bound, with NAME@CORNER VALUE changes
proc measures {args} {
    set m {}
    foreach corner {tt ss} cq {150 240} su {150 260} {
        dict set m clock_to_q@$corner $cq
        dict set m setup@$corner $su
        dict set m functional@$corner 1
        foreach figure {energy e_clock_fj e_toggle_fj e_model} {
            dict set m $figure@$corner 20.0
        }
    }
    foreach corner {tt ss sf fs} {
        dict set m write_margin@$corner 0.2
    }
    dict set m hold_strength@ss 25.0
    foreach {item value} $args {
        dict set m $item $value
    }
    return $m
}

proc judged {args} {
    ::ebbs::loop::judge [measures {*}$args] $::constraints
}

# A failed write: functional 0 at ss, timing and energy skipped
proc failedWrite {margin} {
    set m [measures functional@ss 0 write_margin@ss $margin]
    foreach item [dict keys $m] {
        if {[lindex [split $item @] 0] in $::ebbs::loop::timing_figures} {
            dict set m $item skipped
        }
    }
    ::ebbs::loop::judge $m $::constraints
}

proc rankOf {judged width} {
    ::ebbs::loop::rank $judged $width
}

# CONSTRAINTS
test loop-1.1 {the bounds come from the specification's rows} -body {
    lmap c $constraints {string cat [dict get $c figure] @ [dict get $c corner] [dict get $c sense] [dict get $c bound]}
} -result {clock_to_q@ttmax160 setup@ttmax167 clock_to_q@ssmax253 setup@ssmax284 write_margin@ttmin0.1 write_margin@ssmin0.1 write_margin@sfmin0.1 write_margin@fsmin0.1 hold_strength@ssmin19.7 functional@ttmin1 functional@ssmin1}

test loop-1.2 {a cell without rows fails} -body {
    ::ebbs::loop::constraints NOCELL
} -returnCodes error -match glob -result {specification (*): no row nocell_clock_to_q_tt}

# VIOLATION
test loop-2.1 {a point at every bound is feasible} -body {
    set j [judged clock_to_q@tt 160 setup@ss 284 write_margin@fs 0.1 hold_strength@ss 19.7]
    list [dict get $j feasible] [dict get $j violation]
} -result {1 0.0}

test loop-2.2 {a clock-to-Q just past its bound is infeasible} -body {
    set j [judged clock_to_q@tt 160.01]
    list [dict get $j feasible] [format %.3g [dict get $j violation]] [dict get $j missed]
} -result {0 6.25e-05 {{dffr_x1_clock_to_q_tt tt 160.01 160}}}

test loop-2.3 {a hold strength just under its bound is infeasible} -body {
    dict get [judged hold_strength@ss 19.69] feasible
} -result 0

test loop-2.4 {the violation sum against a hand sum: 40/160 + 71/284 + 0.05/0.1 + 0.01/0.1 = 1.1} -body {
    set j [judged clock_to_q@tt 200 setup@ss 355 write_margin@tt 0.05 write_margin@fs 0.09]
    list [format %.6f [dict get $j violation]] [format %.6f [dict get $j shortfall]]
} -result {1.100000 0.600000}

test loop-2.5 {a failed write is not feasible and its skipped timing adds nothing} -body {
    set j [failedWrite 0.04]
    list [dict get $j feasible] [dict get $j failed_write] [format %.3f [dict get $j violation]] [format %.3f [dict get $j shortfall]]
} -result {0 1 1.600 0.600}

# SELECTION
test loop-3.1 {the lesser energy is chosen, given first} -body {
    ::ebbs::loop::select [list [rankOf [judged energy@tt 19] 5.0] [rankOf [judged energy@tt 21] 5.0]]
} -result 0

test loop-3.2 {the lesser energy is chosen, given second} -body {
    ::ebbs::loop::select [list [rankOf [judged energy@tt 21] 5.0] [rankOf [judged energy@tt 19] 5.0]]
} -result 1

test loop-3.3 {equal energy goes to the smaller total width, in both orders} -body {
    list [::ebbs::loop::select [list [rankOf [judged] 5.0] [rankOf [judged] 4.0]]] \
        [::ebbs::loop::select [list [rankOf [judged] 4.0] [rankOf [judged] 5.0]]]
} -result {1 0}

test loop-3.4 {a full tie keeps the first} -body {
    ::ebbs::loop::select [list [rankOf [judged] 5.0] [rankOf [judged] 5.0]]
} -result 0

test loop-3.5 {a feasible point beats a less violating infeasible one of less energy, in both orders} -body {
    set feasible [rankOf [judged energy@tt 30] 5.0]
    set infeasible [rankOf [judged energy@tt 10 clock_to_q@tt 160.5] 4.0]
    list [::ebbs::loop::select [list $feasible $infeasible]] [::ebbs::loop::select [list $infeasible $feasible]]
} -result {0 1}

test loop-3.6 {with every point infeasible the least violation is chosen, in both orders} -body {
    set a [rankOf [judged clock_to_q@tt 170] 5.0]
    set b [rankOf [judged clock_to_q@tt 200] 4.0]
    list [::ebbs::loop::select [list $a $b]] [::ebbs::loop::select [list $b $a]]
} -result {0 1}

test loop-3.7 {a failed write ranks below a successful write of greater violation, in both orders} -body {
    set failed [rankOf [failedWrite 0.09] 4.0]
    set slow [rankOf [judged clock_to_q@ss 500 setup@ss 600] 5.0]
    list [::ebbs::loop::select [list $failed $slow]] [::ebbs::loop::select [list $slow $failed]]
} -result {1 0}

test loop-3.8 {failed writes rank by their write-margin shortfall, in both orders} -body {
    set near [rankOf [failedWrite 0.08] 5.0]
    set far [rankOf [failedWrite -0.05] 4.0]
    list [::ebbs::loop::select [list $near $far]] [::ebbs::loop::select [list $far $near]]
} -result {0 1}

test loop-3.9 {selection from no points fails} -body {
    ::ebbs::loop::select {}
} -returnCodes error -result {select: no points}

# READER
proc pointDir {name} {
    file join $::cases points $name
}

test loop-4.1 {a whole point reads every measure} -body {
    set m [::ebbs::loop::read_point [pointDir whole] $constraints]
    list [dict get $m clock_to_q@ss] [dict get $m write_margin@fs] [dict get $m energy@tt] [dict size $m]
} -result {240.5 0.18 20.1 19}

test loop-4.2 {a point whose write failed reads its timing as skipped} -body {
    set m [::ebbs::loop::read_point [pointDir skipped] $constraints]
    list [dict get $m functional@ss] [dict get $m clock_to_q@tt] [dict get $m energy@ss] [dict get $m write_margin@ss]
} -result {0 skipped skipped -0.03}

test loop-4.3 {a missing measure fails} -body {
    ::ebbs::loop::read_point [pointDir missing] $constraints
} -returnCodes error -match glob -result {loop point (*missing/figures.tcl): no setup at ss}

test loop-4.4 {a garbled measure fails} -body {
    ::ebbs::loop::read_point [pointDir garbled] $constraints
} -returnCodes error -match glob -result {loop point (*garbled/figures.tcl): clock_to_q at tt is '2o0.1', not a number}

test loop-4.5 {timing skipped while every write succeeded fails} -body {
    ::ebbs::loop::read_point [pointDir skipped_passing] $constraints
} -returnCodes error -match glob -result {*clock_to_q at tt is skipped, but every write succeeded}

test loop-4.6 {a failed write with its timing measured fails} -body {
    ::ebbs::loop::read_point [pointDir failed_timed] $constraints
} -returnCodes error -match glob -result {*a write failed, but timing was measured}

test loop-4.7 {a point with no figures file fails} -body {
    ::ebbs::loop::read_point [pointDir none] $constraints
} -returnCodes error -match glob -result {loop point*}

# VARIABLES AND NEIGHBOURS
test loop-5.1 {every width and taper of DFFR_X1's sizing is free} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1]
    list [lsort [dict keys $sizing]] [expr {[lsort [dict keys $sizing]] eq [lsort [::ebbs::loop::variables $topo]]}]
} -match glob -result {* 1}

test loop-5.2 {a step past a range end stops at the end; at the end there is no step} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1]
    set point [::ebbs::loop::point_of $topo $sizing]
    dict set point out_n 0.760
    set moved [lmap n [::ebbs::loop::neighbours $topo $sizing $point 16] {
        expr {[dict get $n out_n] != 0.760 ? [dict get $n out_n] : [continue]}
    }]
    dict set point out_n 0.740
    set atEnd [lmap n [::ebbs::loop::neighbours $topo $sizing $point 16] {
        expr {[dict get $n out_n] != 0.740 ? [dict get $n out_n] : [continue]}
    }]
    list $moved $atEnd
} -result {{0.74 0.84} 0.82}

test loop-5.3 {a taper that puts the rail device past its limit is a wall, not a neighbour} -body {
    set topo [::ebbs::topology::load DFFR_X1]
    set sizing [::ebbs::sizing::load DFFR_X1]
    set point [::ebbs::loop::point_of $topo $sizing]
    set limit [dict get $topo stacks data_n max]
    dict set point data_n [::ebbs::loop::snapped data_n $limit]
    set tapers [lmap n [::ebbs::loop::neighbours $topo $sizing $point 4] {
        expr {[dict get $n data_taper] != [dict get $point data_taper] ? [dict get $n data_taper] : [continue]}
    }]
    list $tapers [::ebbs::sizing::outside $topo [::ebbs::loop::sizing_at $sizing [dict replace $point data_taper 0.9500]]]
} -match glob -result {{} {stack data_n: rail device MDN1 at * um is over its limit of *}}

# SEARCH, on a stand-in point whose figures follow a formula
proc fakeRun {mode limit {name ""} {resume 0}} {
    set dir [file join $::scratch [expr {$name eq "" ? $mode : $name}]]
    if {!$resume} {
        file delete -force $dir
        file mkdir $dir
    }
    file delete [file join $dir sizing.tcl]
    file copy [::ebbs::sizing::path DFFR_X1] [file join $dir sizing.tcl]
    set saved $::ebbs::loop::script
    set ::ebbs::loop::script [file join $::cases fake_point.tcl]
    set ::env(EBBS_FAKE) $mode
    set failed [catch {::ebbs::loop::run DFFR_X1 [file join $dir work] [file join $dir log.csv] [file join $dir sizing.tcl] 8 $limit $resume} message]
    set ::ebbs::loop::script $saved
    unset ::env(EBBS_FAKE)
    list $failed $message $dir
}

test loop-6.1 {the search finds the formula's least-energy feasible point and writes it} -body {
    lassign [fakeRun good 1200] failed message dir
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $dir sizing.tcl]]
    set first [lindex [split [::ebbs::slurp sizing [file join $dir sizing.tcl]] \n] 0]
    list $failed [dict get $sizing clk value] [dict get $sizing write value] [dict get $sizing keeper_p value] \
        [dict get $sizing out_n value] [dict get $sizing fwd_n value] [string match "# generated by tcl/loop.tcl: point p* of *log.csv, *" $first]
} -result {0 0.635 0.360 0.200 0.740 0.150 1}

test loop-6.2 {the check accepts the sizing that the search wrote from its log} -body {
    set dir [file join $scratch good]
    ::ebbs::loop::check DFFR_X1 [file join $dir log.csv] [file join $dir sizing.tcl]
} -match glob -output {loop check DFFR_X1: the sizing is point p* of *} -result {}

test loop-6.3 {the check refuses a sizing one step off the chosen point} -body {
    set dir [file join $scratch good]
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $dir sizing.tcl]]
    dict set sizing clk value 0.640
    ::ebbs::sizing::write $sizing [file join $dir off.tcl] "generated by tcl/loop.tcl: point p0001 of log.csv"
    ::ebbs::loop::check DFFR_X1 [file join $dir log.csv] [file join $dir off.tcl]
} -returnCodes error -match glob -result {loop check DFFR_X1: the sizing (*off.tcl) is not the chosen point, p* of *: clk 0.640 against 0.635}

test loop-6.4 {a failed ngspice run at one point stops the loop with no sizing written} -body {
    lassign [fakeRun fail 1200] failed message dir
    regexp {task (\S+) failed} $message -> point
    list $failed [string match "*ngspice failed on *nomodel.sp*" [::ebbs::slurp log $point.log]] \
        [expr {[::ebbs::slurp a [file join $dir sizing.tcl]] eq [::ebbs::slurp b [::ebbs::sizing::path DFFR_X1]]}] \
        [file exists [file join $dir log.csv]]
} -result {1 1 1 0}

test loop-6.5 {with no feasible point the loop prints the least violating point and writes no sizing} -body {
    lassign [fakeRun slow 1200] failed message dir
    list $failed $message [expr {[::ebbs::slurp a [file join $dir sizing.tcl]] eq [::ebbs::slurp b [::ebbs::sizing::path DFFR_X1]]}]
} -match glob -output {*no feasible point; the least violating is p*missed dffr_x1_clock_to_q_tt at tt:*} \
    -result {1 {loop DFFR_X1: no feasible point, no sizing written} 1}

test loop-6.6 {the count limit stops the loop with no sizing written} -body {
    lassign [fakeRun good 20 limit] failed message dir
    list $failed $message [file exists [file join $dir log.csv]]
} -result {1 {loop DFFR_X1: the count limit of 20 evaluations is reached} 0}

test loop-6.9 {a resumed run takes every point from the stopped run's folders whose CDL matches, and chooses alike} -body {
    lassign [fakeRun good 1200 resumed] failed message dir
    set before [::ebbs::slurp sizing [file join $dir sizing.tcl]]
    # a point folder whose CDL no longer matches is run again
    set cdl [file join $dir work p0002 DFFR_X1.cdl]
    set fh [open $cdl a]; puts $fh "MEXTRA a b c d sg13_lv_nmos w=0.150u l=0.130u"; close $fh
    lassign [fakeRun good 1200 resumed 1] failed message dir
    set first [lindex [split [::ebbs::slurp log [file join $dir log.csv]] \n] 0]
    regexp {(\d+) points,} $first -> count
    regexp {; (\d+) points taken} $first -> reused
    list $failed [expr {[::ebbs::slurp sizing [file join $dir sizing.tcl]] eq $before}] [expr {$count - $reused}]
} -result {0 1 1}

test loop-6.7 {with a log of no feasible point the check accepts the start point and names the least violating} -body {
    set dir [file join $scratch slow]
    ::ebbs::loop::check DFFR_X1 [file join $dir log.csv] [::ebbs::sizing::path DFFR_X1]
} -match glob -output {loop check DFFR_X1: * has no feasible point in * points, so the sizing is still its start point p0001; the least violating is p*, missing dffr_x1_clock_to_q_tt at tt: *} -result {}

test loop-6.10 {with a log of no feasible point the check refuses a sizing off the start point} -body {
    set dir [file join $scratch slow]
    ::ebbs::loop::check DFFR_X1 [file join $dir log.csv] [file join $scratch good sizing.tcl]
} -returnCodes error -match glob -result {loop check DFFR_X1: the sizing (*) is not the start point of a log with no feasible point, p0001 of *: clk 0.635 against 0.42*}

test loop-6.8 {a log with a garbled figure fails to read} -body {
    set dir [file join $scratch good]
    set lines [split [string trim [::ebbs::slurp log [file join $dir log.csv]]] \n]
    set row [split [lindex $lines 2] ,]
    lset row 25 x12
    lset lines 2 [join $row ,]
    ::ebbs::sweep::write_file [file join $dir garbled.csv] [join $lines \n]\n
    ::ebbs::loop::read_log [file join $dir garbled.csv] [::ebbs::topology::load DFFR_X1] $constraints
} -returnCodes error -match glob -result {loop log (*garbled.csv): line 3 has * 'x12'}

# ONE POINT ON ITS OWN EXTRACTION
test loop-8.1 {the committed sizing evaluated as a loop point gives the library bench's figures} -body {
    set dir [file join $scratch committed]
    file delete -force $dir
    exec [info nameofexecutable] [file join $root tcl loop.tcl] -point DFFR_X1 $dir >@stdout 2>@1
    set m [::ebbs::loop::read_point $dir $constraints]
    set far {}
    foreach {kind corner figure item} {
        timing tt clock_to_q clock_to_q@tt timing ss setup setup@ss
        energy tt energy energy@tt energy ss energy energy@ss
    } {
        set file [file join $root build bench DFFR_X1 $corner $kind.tcl]
        set bench [dict get [::ebbs::slurp "library bench" $file] $figure]
        if {abs([dict get $m $item] - $bench) > 1e-3 * abs($bench)} {
            lappend far "$item [dict get $m $item] against $bench"
        }
    }
    list [dict get $m functional@tt] [dict get $m functional@ss] $far
} -result {1 1 {}}

cleanupTests
