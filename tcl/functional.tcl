namespace eval ::ebbs::functional {
    variable first_edge 5.0     ;# ns, first rising clock edge, under reset
    variable lead 0.2           ;# ns, Q is read this long before an edge or a release
    variable tolerance 0.1      ;# of VDD
    variable max_step 0.05      ;# ns

    # D levels of the write copies, one per cycle: a 0 and a 1 written and
    # each held. The first and last cycles store a 1, so that both resets
    # are seen to clear a 1.
    variable pattern {1 0 1 1 0 0 1 0 1}

    # Hold copy of an enable flip-flop: a 1 is stored and held for three
    # cycles with the enable low while D toggles, then the same with a 0
    variable hold_enable {1 0 0 0 1 0 0 0 1}
    variable hold_data   {1 0 1 0 0 1 0 1 1}
}

# COPIES

proc ::ebbs::functional::invert {levels} {
    lmap level $levels {expr {!$level}}
}

# Copies of the deck, one per mux branch, each a dict of input pin to its
# level in every cycle
proc ::ebbs::functional::copies {pins} {
    variable pattern
    variable hold_enable
    variable hold_data
    dict for {kind pin} $pins {
        if {$kind ni {clock data clear out scan_in scan_enable enable}} {
            error "functional check: no plan for a $kind pin ($pin)"
        }
    }
    if {[dict exists $pins scan_in] != [dict exists $pins scan_enable]} {
        error "functional check: scan_in and scan_enable come together ($pins)"
    }
    if {[dict exists $pins scan_in] && [dict exists $pins enable]} {
        error "functional check: no plan for a flip-flop with both scan and enable ($pins)"
    }
    set cycles [llength $pattern]
    set low [lrepeat $cycles 0]
    set high [lrepeat $cycles 1]
    set data [dict get $pins data]

    set copy [dict create $data $pattern]
    if {[dict exists $pins scan_in]} {
        dict set copy [dict get $pins scan_in] [invert $pattern]
        dict set copy [dict get $pins scan_enable] $low
    }
    if {[dict exists $pins enable]} {
        dict set copy [dict get $pins enable] $high
    }
    set copies [dict create $data $copy]

    if {[dict exists $pins scan_in]} {
        set scan [dict get $pins scan_in]
        dict set copies $scan [dict create $data [invert $pattern] $scan $pattern \
            [dict get $pins scan_enable] $high]
    }
    if {[dict exists $pins enable]} {
        dict set copies hold [dict create $data $hold_data [dict get $pins enable] $hold_enable]
    }
    return $copies
}

# Q level stored in every cycle of a copy, from the cell's next state with
# Q cleared at the start
proc ::ebbs::functional::expected {pins copy} {
    set cycles [llength [lindex [dict values $copy] 0]]
    set q 0
    set list {}
    for {set c 0} {$c < $cycles} {incr c} {
        set levels [dict map {pin levels} $copy {lindex $levels $c}]
        set q [::ebbs::charac::next_state $pins $levels $q]
        lappend list $q
    }
    return $list
}

# TIMES

# Edge k rises at first_edge + k periods. Cycle 0 is under reset, which is
# released in the middle of its low phase. Data cycles 1 to n follow, their
# inputs moving in the middle of the low phase before their edge. The
# second reset is asserted in the middle of the high phase after edge n+1
# and held across edge n+2.
proc ::ebbs::functional::plan {cycles} {
    variable first_edge
    set period $::ebbs::energy::period
    set edges {}
    for {set k 0} {$k <= $cycles + 2} {incr k} {
        lappend edges [expr {$first_edge + $k * $period}]
    }
    set release [expr {[lindex $edges 0] + 0.75 * $period}]
    set assert [expr {[lindex $edges $cycles+1] + 0.25 * $period}]
    set again [expr {[lindex $edges end] + 0.75 * $period}]
    set stop [expr {$again + 0.5}]

    set clock {}
    foreach edge $edges {
        lappend clock $edge
        if {$edge + $period / 2 < $stop} {
            lappend clock [expr {$edge + $period / 2}]
        }
    }
    set moves [lmap edge [lrange $edges 1 $cycles-1] {expr {$edge + 0.75 * $period}}]
    dict create edges $edges clock $clock reset [list $release $assert $again] \
        moves $moves stop $stop
}

# Checks of every copy, in time order: name, copy, cycle, expected level,
# time (ns)
proc ::ebbs::functional::checks {pins copies} {
    variable lead
    set list {}
    dict for {copy levels} $copies {
        set q [expected $pins $levels]
        set cycles [llength $q]
        if {[lindex $q 0] != 1 || [lindex $q end] != 1} {
            error "functional check: copy $copy stores $q, so reset is not checked against a 1"
        }
        set plan [plan $cycles]
        set edges [dict get $plan edges]
        lassign [dict get $plan reset] release - again
        set name q_[string tolower $copy]
        set times [list [expr {$release - $lead}]]
        set wanted [list 0]
        for {set c 1} {$c <= $cycles} {incr c} {
            lappend times [expr {[lindex $edges $c+1] - $lead}]
            lappend wanted [lindex $q $c-1]
        }
        lappend times [expr {[lindex $edges end] - $lead}] [expr {$again - $lead}]
        lappend wanted 0 0
        set cycle 0
        foreach time $times level $wanted {
            lappend list [dict create name ${name}_$cycle copy $copy cycle $cycle \
                reset [expr {$cycle == 0 || $cycle > $cycles}] level $level time $time]
            incr cycle
        }
    }
    lsort -command [list apply {{a b} {
        expr {[dict get $a time] < [dict get $b time] ? -1 : [dict get $a time] > [dict get $b time]}
    }}] $list
}

# DECK

# PWL of a pin that holds LEVELS, one per cycle, moving at MOVES
proc ::ebbs::functional::held {name net levels moves vdd} {
    set edges {}
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] time $moves {
        if {$before != $after} {
            lappend edges $time
        }
    }
    ::ebbs::energy::pwl $name $net [::ebbs::energy::wave [lindex $levels 0] $edges $vdd]
}

proc ::ebbs::functional::deck {topo ports netlist corner pins copies checks} {
    variable max_step
    set name [dict get $topo name]
    set vdd [dict get $corner vdd]
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set out [dict get $pins out]

    set driven [list $clock $clear {*}[dict keys [lindex [dict values $copies] 0]]]
    foreach pin [concat $driven $out VDD VSS] {
        if {$pin ni $ports} {
            error "functional check: the netlist of $name has no port $pin (ports: $ports)"
        }
    }
    foreach port $ports {
        if {$port ni [concat $driven $out VDD VSS]} {
            error "functional check: port $port of $name has no source (ports: $ports)"
        }
    }

    set lines [list "* Functional check of $name at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] ".include [file normalize $netlist]" "" "Vdd vdd 0 $vdd"
    set plan [plan [llength [lindex [dict values $copies] 0 1]]]
    set moves [dict get $plan moves]
    dict for {copy levels} $copies {
        set inst [string tolower $copy]
        lappend lines "" "* COPY [string toupper $copy]"
        lappend lines [::ebbs::energy::pwl V${inst}_$clock ${inst}_$clock \
            [::ebbs::energy::wave 0 [dict get $plan clock] $vdd]]
        lappend lines [::ebbs::energy::pwl V${inst}_$clear ${inst}_$clear \
            [::ebbs::energy::wave 0 [dict get $plan reset] $vdd]]
        dict for {pin list} $levels {
            lappend lines [held V${inst}_$pin ${inst}_$pin $list $moves $vdd]
        }
        set nets [lmap port $ports {
            expr {$port eq "VDD" ? "vdd" : $port eq "VSS" ? "0" : "${inst}_$port"}
        }]
        lappend lines "X$inst [join $nets] $name" "Cl_$inst ${inst}_$out 0 $::ebbs::energy::load"
    }

    lappend lines ""
    foreach check $checks {
        set net [string tolower [dict get $check copy]]_$out
        lappend lines ".meas tran [dict get $check name] FIND v($net) AT=[::ebbs::energy::ns [dict get $check time]]"
    }
    lappend lines ".tran 10p [::ebbs::energy::ns [dict get $plan stop]] 0 [::ebbs::energy::ns $max_step]" ".end" ""
    join $lines \n
}

# READER

# Verdict of the checks from the log. A check passes when Q is within the
# tolerance of its expected rail.
proc ::ebbs::functional::read_checks {log checks vdd {where "functional log"}} {
    variable tolerance
    if {![llength $checks]} {
        error "$where: no checks"
    }
    set values [::ebbs::spice::values $log [lmap check $checks {dict get $check name}] $where]
    set at "every check"
    set passed 1
    foreach check $checks {
        set volts [dict get $values [dict get $check name]]
        set level [dict get $check level]
        if {abs($volts - $level * $vdd) > $tolerance * $vdd} {
            set cycle "cycle [dict get $check cycle][expr {[dict get $check reset] ? ", reset held" : ""}]"
            set at [format "copy %s, %s: Q at %.3f V, expected %d" [dict get $check copy] $cycle $volts $level]
            set passed 0
            break
        }
    }
    dict create functional $passed functional_checks [llength $checks] functional_at $at
}

# MEASUREMENT

# Functional check of a cell (topology TOPO) on NETLIST at CORNER, run in DIR
proc ::ebbs::functional::measure {topo netlist corner dir {jobs 0}} {
    set name [dict get $topo name]
    set pins [::ebbs::charac::flop_pins $topo]
    set copies [copies $pins]
    set checks [checks $pins $copies]
    set ports [::ebbs::energy::ports_of [::ebbs::slurp "netlist of $name" $netlist] $name $netlist]
    set task [::ebbs::spice::task $dir functional [deck $topo $ports $netlist $corner $pins $copies $checks]]
    set log [lindex [::ebbs::spice::pool [list $task] $jobs] 0]
    read_checks $log $checks [dict get $corner vdd] "functional check of $name at [dict get $corner name] ([file join $dir functional.log])"
}
