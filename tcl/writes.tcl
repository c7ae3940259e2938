namespace eval ::ebbs::writes {
    variable phase 40.0         ;# ns, the write phase of the clock
    variable max_step 0.2       ;# ns
    variable tolerance 0.1      ;# of VDD, for the state at the start
}

# CASES

# Storage node and forward output of every latch loop
proc ::ebbs::writes::pairs {loops} {
    set pairs {}
    foreach loop $loops {
        dict set pairs [dict get $loop store] [dict get $loop out]
    }
    return $pairs
}

# Every write of every latch loop (the write margin's list), each with the
# levels that the deck sets at the start: the written loop at its old
# level, any other storage node that the write path reads at its own, the
# forward outputs at the inverse of their storage nodes, and the write
# gate's far side at the level it writes, as it has settled before the
# clock opens the gate.
proc ::ebbs::writes::cases {topo pins} {
    set loops [::ebbs::margins::loops $topo $pins]
    set pairs [pairs $loops]
    lmap write [::ebbs::margins::writes $topo $pins $loops] {
        set loop [dict get $write loop]
        set start [dict create [dict get $loop store] [dict get $write old]]
        dict for {net level} [dict get $write forced] {
            if {![dict exists $pairs $net]} {
                error "[dict get $topo name]: $net is read by a write path but is no latch's storage node"
            }
            dict set start $net $level
        }
        dict for {net level} $start {
            dict set start [dict get $pairs $net] [expr {!$level}]
        }
        set source [dict get $loop source]
        if {[dict exists $start $source] && [dict get $start $source] != [dict get $write new]} {
            error "[dict get $topo name]: [::ebbs::margins::describe $write]: $source starts at [dict get $start $source], not at the level it writes"
        }
        dict set start $source [dict get $write new]
        dict merge $write [dict create start $start]
    }
}

# DECK

# One copy a case, every one in the write phase of its own loop from the
# start. The start levels are initial conditions, which ngspice holds
# through the operating point and then releases; the write path is already
# driving the new level, so the write begins at time zero.
proc ::ebbs::writes::deck {topo ports netlist corner cases} {
    variable phase
    variable max_step
    set vdd [dict get $corner vdd]
    set name [dict get $topo name]
    set lines [list "* Writes of every latch loop of $name at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] ".include [file normalize $netlist]" "" "Vdd vdd 0 $vdd"
    set k 0
    foreach case $cases {
        set inst w$k
        set loop [dict get $case loop]
        lappend lines "" "* [::ebbs::margins::describe $case]"
        lappend lines {*}[::ebbs::margins::instance $topo $ports $inst [dict get $case inputs] $vdd]
        lappend lines ".ic [join [lmap {net level} [dict get $case start] {format {v(x%s.%s)=%g} $inst $net [expr {$level * $vdd}]}]]"
        set out "v(x$inst.[dict get $loop out])"
        set direction [expr {[dict get $case new] ? "FALL" : "RISE"}]
        lappend lines ".meas tran start$k FIND $out AT=0"
        lappend lines ".meas tran moved$k WHEN $out=[expr {$vdd / 2.0}] $direction=1 TO=${phase}n"
        incr k
    }
    lappend lines "" ".tran 10p ${phase}n 0 [::ebbs::energy::ns $max_step]" ".end" ""
    join $lines \n
}

# READER

# Figures of the cases from the log: whether every write moved the forward
# output past VDD/2 within the phase, and the slowest time (ps) with its case
proc ::ebbs::writes::read {log cases vdd {where "writes log"}} {
    variable tolerance
    if {![llength $cases]} {
        error "$where: no cases"
    }
    set names {}
    set optional {}
    for {set k 0} {$k < [llength $cases]} {incr k} {
        lappend names start$k
        lappend optional moved$k
    }
    set values [::ebbs::spice::values $log $names $where $optional]
    set times {}
    set failed {}
    set k 0
    foreach case $cases {
        set loop [dict get $case loop]
        set out [dict get $loop out]
        set expected [expr {[dict get $case start $out] * $vdd}]
        set volts [dict get $values start$k]
        if {abs($volts - $expected) > $tolerance * $vdd} {
            error "$where: [::ebbs::margins::describe $case]: $out starts at $volts V, not [format %g $expected] V"
        }
        set time [dict get $values moved$k]
        if {$time eq ""} {
            lappend failed [::ebbs::margins::describe $case]
        } else {
            dict set times [::ebbs::margins::describe $case] [expr {round($time * 1e15) / 1e3}]
        }
        incr k
    }
    set figures [dict create write_cases [llength $cases] writes [expr {![llength $failed]}]]
    if {[llength $failed]} {
        dict set figures writes_at "[llength $failed] of [llength $cases] not written, first [lindex $failed 0]"
        return $figures
    }
    lassign [::ebbs::spice::worst $times max] which time
    dict set figures write_time $time
    dict set figures write_time_at $which
    return $figures
}

# MEASUREMENT

# Writes of a cell (topology TOPO) on NETLIST at CORNER, run in DIR
proc ::ebbs::writes::measure {topo netlist corner dir {jobs 0}} {
    set name [dict get $topo name]
    set pins [::ebbs::charac::flop_pins $topo]
    set cases [cases $topo $pins]
    set ports [::ebbs::energy::ports_of [::ebbs::slurp "netlist of $name" $netlist] $name $netlist]
    set task [::ebbs::spice::task $dir writes [deck $topo $ports $netlist $corner $cases]]
    set log [lindex [::ebbs::spice::pool [list $task] $jobs] 0]
    read $log $cases [dict get $corner vdd] "writes of $name at [dict get $corner name] ([file join $dir writes.log])"
}
