namespace eval ::ebbs::energy {
    variable period 10.0        ;# ns, 100 MHz
    variable ramp 0.05          ;# ns, full ramp of a 40 ps 10% to 90% edge
    variable load 4e-15         ;# F on Q
    variable cycles 8           ;# measured after one settling cycle; even, so Q rises on edge cycles-1
    variable first_edge 5.0     ;# ns
    variable reset_edge 1.0     ;# ns

    # Largest time steps (ns), below the project's 0.2 ns. At 0.2 ns the CLK
    # pin charge comes out 2% low, and near the setup limit a pushed-out
    # clock-to-Q comes out 85 ps short of a 5 ps run (0.02 ns is within 2 ps).
    variable max_step {energy 0.05 timing 0.02}
    variable pins {CLK D RESET_B Q VDD VSS}

    # Energy copies: D level at the start and whether D toggles
    variable copies {
        hold0  {d 0 toggle 0}
        hold1  {d 1 toggle 0}
        toggle {d 0 toggle 1}
    }

    # Extra copies of a cell with a disable level (DE low): the first edge
    # stores d, then the pin goes to its disable level and D to !d
    variable disabled_copies {
        off0 {d 0 toggle 0 disable 1}
        off1 {d 1 toggle 0 disable 1}
    }

    # Offset ranges (ps) of the coarse setup and hold runs
    variable coarse {
        setup {from -200 to 1400 step 100}
        hold  {from -1400 to 400 step 100}
    }
    variable fine_steps 25
    variable push_out 0.10      ;# allowed clock-to-Q push-out
    variable reference 2000     ;# ps, offset of the copy that times the unpushed clock-to-Q
}

# CELLS

# Port list of subcircuit NAME in netlist TEXT
proc ::ebbs::energy::ports_of {text name where} {
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "$where has no .subckt $name"
}

# Subcircuit NAME of NETLIST with its port order; every flip-flop pin must
# be there. HELD maps each further input (scan select, enable) to the level
# it keeps in every bench, and DISABLE maps some of them to the level that
# stops the cell from loading D.
proc ::ebbs::energy::cell {name netlist {held {}} {disable {}}} {
    variable pins
    set ports [ports_of [::ebbs::slurp "netlist of $name" $netlist] $name $netlist]
    dict for {pin level} $held {
        if {$level ni {0 1}} {
            error "$name: $pin is held at '$level', not 0 or 1"
        }
    }
    dict for {pin level} $disable {
        if {![dict exists $held $pin] || $level ni {0 1} || $level == [dict get $held $pin]} {
            error "$name: $pin cannot be disabled at '$level' (held: $held)"
        }
    }
    set wanted [concat $pins [dict keys $held]]
    foreach pin $wanted {
        if {$pin ni $ports} {
            error ".subckt $name in $netlist has no port $pin (ports: $ports)"
        }
    }
    if {[llength $ports] != [llength $wanted]} {
        error ".subckt $name in $netlist has ports $ports, not exactly $wanted"
    }
    dict create name $name netlist [file normalize $netlist] ports $ports held $held disable $disable
}

# Copies of the energy deck of CELL, the disabled ones included where the
# cell has a disable level
proc ::ebbs::energy::copies {{cell {}}} {
    variable copies
    variable disabled_copies
    if {[dict exists $cell disable] && [dict size [dict get $cell disable]]} {
        return [dict merge $copies $disabled_copies]
    }
    return $copies
}

# One netlist FILE holding the netlists of several cells and a subcircuit
# NAME with PORTS that joins them. PARTS is a list of {cell netlist nets},
# where nets maps every port of the cell to a port of NAME or an inner net.
proc ::ebbs::energy::compose {name ports parts file} {
    set lines [list "* $name: [join [lmap part $parts {lindex $part 0}] { and }]"]
    set instances {}
    foreach part $parts {
        lassign $part cell netlist nets
        set text [::ebbs::slurp "netlist of $cell" $netlist]
        set line [list X$cell]
        set own [ports_of $text $cell $netlist]
        foreach port $own {
            if {![dict exists $nets $port]} {
                error "$name: port $port of $cell is not connected"
            }
            lappend line [dict get $nets $port]
        }
        dict for {port net} $nets {
            if {$port ni $own} {
                error "$name: $cell has no port $port (ports: $own)"
            }
        }
        lappend line $cell
        lappend lines "" [string trimright $text]
        lappend instances [join $line]
    }
    lappend lines "" ".subckt $name [join $ports]" {*}$instances ".ends $name" ""
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return [file normalize $file]
}

# Copy of a cell's netlist without Magic's wiring capacitors (Cw lines)
proc ::ebbs::energy::strip_wiring {cell file} {
    set text [::ebbs::slurp "netlist of [dict get $cell name]" [dict get $cell netlist]]
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[string match -nocase cw* $line]} {
            incr dropped
        } else {
            lappend kept $line
        }
    }
    if {!$dropped} {
        error "[dict get $cell netlist] has no wiring capacitors (Cw lines) to drop"
    }
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh [join $kept \n]
    close $fh
    return [dict replace $cell netlist [file normalize $file]]
}

# Sum of Magic's wiring capacitors (Cw lines) on NET, in fF; a Cw line
# that does not read as name, two nodes and a value fails
proc ::ebbs::energy::wiring_cap {cell net} {
    set text [::ebbs::slurp "netlist of [dict get $cell name]" [dict get $cell netlist]]
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![string match -nocase cw* $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "[dict get $cell netlist]: unreadable wiring capacitor '$line'"
        }
        lassign $line - a b value
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        error "[dict get $cell netlist] has no wiring capacitor on $net"
    }
    return [expr {$total * 1e15}]
}

# Instance line; NETS maps pin to net
proc ::ebbs::energy::instance {cell instance nets} {
    set line [list X$instance]
    foreach port [dict get $cell ports] {
        lappend line [dict get $nets $port]
    }
    lappend line [dict get $cell name]
    return [join $line]
}

# WAVEFORMS

# PWL points of a source that starts at INITIAL (0 or 1) and toggles at the
# start of each ramp in EDGES (ns)
proc ::ebbs::energy::wave {initial edges vdd} {
    variable ramp
    set level $initial
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lappend points $edge [expr {$level * $vdd}]
        set level [expr {!$level}]
        lappend points [expr {$edge + $ramp}] [expr {$level * $vdd}]
    }
    return $points
}

proc ::ebbs::energy::pwl {name plus points} {
    set text {}
    foreach {time value} $points {
        lappend text [format "%.4fn %.4f" $time $value]
    }
    return "$name $plus 0 PWL([join $text { }])"
}

# Rising windows of a waveform: from the start of each rise to the start of
# the next fall (or END). Charge that the cell pulls through the pin after
# the ramp, while its own nodes switch, belongs to the rise, because a real
# driver's pull-up supplies it.
proc ::ebbs::energy::rises {initial edges end} {
    set level $initial
    set windows {}
    set open ""
    foreach edge $edges {
        set level [expr {!$level}]
        if {$level} {
            set open $edge
        } elseif {$open ne ""} {
            lappend windows [list $open $edge]
            set open ""
        }
    }
    if {$open ne ""} {
        lappend windows [list $open $end]
    }
    return $windows
}

proc ::ebbs::energy::ns {time} {
    format %.4fn $time
}

# ENERGY DECK

# Times of the energy run, shared by the writer and the reader
proc ::ebbs::energy::plan {} {
    variable period
    variable cycles
    variable first_edge
    variable reset_edge
    set edge {}
    for {set k 0} {$k <= $cycles + 1} {incr k} {
        lappend edge [expr {$first_edge + $k * $period}]
    }
    set last [lindex $edge end]

    # Clock: settling cycle, measured cycles, then static high and static low
    set clock {}
    foreach time [lrange $edge 0 end-1] {
        lappend clock $time [expr {$time + $period / 2}]
    }
    lappend clock $last [expr {$last + $period}]

    # Toggling D moves in the middle of the high phase
    set data {}
    foreach time $edge {
        lappend data [expr {$time + $period / 4}]
    }

    set start [expr {[lindex $edge 1] - $period / 4}]
    dict create \
        edge $edge \
        clock $clock \
        data $data \
        reset [list $reset_edge] \
        start $start \
        stop [expr {$start + $cycles * $period}] \
        high [list [expr {$last + $period / 2}] [expr {$last + $period}]] \
        low [list [expr {$last + 1.5 * $period}] [expr {$last + 2 * $period}]] \
        end [expr {$last + 2 * $period}]
}

# Measured sources of one copy: pin, net, initial level, edges. A disabled
# copy moves D while the clock is high after the first edge, when the
# master is opaque, so the disable pin can move at the same time.
proc ::ebbs::energy::sources {copy spec plan} {
    set d [dict get $spec d]
    set data {}
    if {[dict get $spec toggle]} {
        set data [dict get $plan data]
    } elseif {[dict exists $spec disable]} {
        set data [lrange [dict get $plan data] 0 0]
    }
    list \
        CLK clk_$copy 0 [dict get $plan clock] \
        D d_$copy $d $data \
        RESET_B rb_$copy 0 [dict get $plan reset]
}

# Sources of the held pins of one copy, which are not measured: pin, net,
# initial level, edges
proc ::ebbs::energy::held_sources {cell copy spec plan} {
    set sources {}
    dict for {pin level} [dict get $cell held] {
        set edges {}
        if {[dict exists $spec disable] && [dict exists $cell disable $pin]} {
            set edges [lrange [dict get $plan data] 0 0]
        }
        lappend sources $pin [string tolower $pin]_$copy $level $edges
    }
    return $sources
}

# Windows of the input rises that fall inside the measured cycles
proc ::ebbs::energy::counted_rises {initial edges plan} {
    set counted {}
    foreach window [rises $initial $edges [dict get $plan end]] {
        set time [lindex $window 0]
        if {$time >= [dict get $plan start] && $time < [dict get $plan stop]} {
            lappend counted $window
        }
    }
    return $counted
}

# Q level expected in measured cycle K (1 = first measured) of a copy
proc ::ebbs::energy::expected_q {spec k} {
    if {[dict get $spec toggle]} {
        return [expr {$k % 2}]
    }
    return [dict get $spec d]
}

proc ::ebbs::energy::energy_deck {cell corner} {
    variable max_step
    variable period
    variable cycles
    variable load
    set plan [plan]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* Energy per cycle of [dict get $cell name] at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]]
    lappend lines ".include [dict get $cell netlist]"
    set start [ns [dict get $plan start]]
    set stop [ns [dict get $plan stop]]

    dict for {copy spec} [copies $cell] {
        lappend lines "" "* [string toupper $copy]"
        lappend lines "Vdd_$copy vdd_$copy 0 $vdd"
        set nets [dict create VDD vdd_$copy VSS 0 Q q_$copy]
        foreach {pin net initial edges} [concat [sources $copy $spec $plan] [held_sources $cell $copy $spec $plan]] {
            dict set nets $pin $net
            lappend lines [pwl V$net $net [wave $initial $edges $vdd]]
        }
        lappend lines [instance $cell $copy $nets]
        lappend lines "Cl_$copy q_$copy 0 $load"

        lappend lines ".meas tran qdd_$copy INTEG i(Vdd_$copy) FROM=$start TO=$stop"
        foreach {pin net initial edges} [sources $copy $spec $plan] {
            set i 0
            foreach window [counted_rises $initial $edges $plan] {
                lassign $window from to
                lappend lines ".meas tran q_${net}_$i INTEG i(V$net) FROM=[ns $from] TO=[ns $to]"
                incr i
            }
            lappend lines ".meas tran qnet_$net INTEG i(V$net) FROM=$start TO=$stop"
        }
        foreach state {high low} {
            lassign [dict get $plan $state] from to
            set from [expr {($from + $to) / 2}]
            lappend lines ".meas tran i${state}_$copy AVG i(Vdd_$copy) FROM=[ns $from] TO=[ns $to]"
        }
        for {set k 1} {$k <= $cycles} {incr k} {
            set time [expr {[lindex [dict get $plan edge] $k] + $period / 5}]
            lappend lines ".meas tran vq_${copy}_$k FIND v(q_$copy) AT=[ns $time]"
        }
    }

    # Clock-to-Q on the last two measured edges of the toggling copy
    foreach k [list [expr {$cycles - 1}] $cycles] direction {RISE FALL} {
        set time [lindex [dict get $plan edge] $k]
        set to [expr {$time + $period / 2}]
        lappend lines ".meas tran tq_[string tolower $direction] WHEN v(q_toggle)=$half $direction=1 FROM=[ns $time] TO=[ns $to]"
    }

    lappend lines "" ".tran 10p [ns [dict get $plan end]] 0 [ns [dict get $max_step energy]]" ".end" ""
    return [join $lines \n]
}

# ENERGY READER

# Names of the charges and currents of the energy deck
proc ::ebbs::energy::energy_names {cell} {
    set plan [plan]
    set names {}
    dict for {copy spec} [copies $cell] {
        lappend names qdd_$copy ihigh_$copy ilow_$copy
        foreach {pin net initial edges} [sources $copy $spec $plan] {
            set count [llength [counted_rises $initial $edges $plan]]
            for {set i 0} {$i < $count} {incr i} {
                lappend names q_${net}_$i
            }
            lappend names qnet_$net
        }
    }
    return $names
}

# Energy terms of each copy in fJ per cycle, without the functional check:
# supply, inputs (per pin), load, leakage (W), energy
proc ::ebbs::energy::terms {log corner cell {where "energy log"}} {
    variable cycles
    variable period
    variable load
    set plan [plan]
    set vdd [dict get $corner vdd]
    set values [::ebbs::spice::values $log [energy_names $cell] $where]
    set terms {}
    dict for {copy spec} [copies $cell] {
        # Supply currents are negative when the source delivers
        set supply [expr {-$vdd * [dict get $values qdd_$copy] * 1e15 / $cycles}]
        set inputs {}
        set input_total 0.0
        set clock_charge {}
        foreach {pin net initial edges} [sources $copy $spec $plan] {
            set charge 0.0
            set count [llength [counted_rises $initial $edges $plan]]
            for {set i 0} {$i < $count} {incr i} {
                set q [expr {-[dict get $values q_${net}_$i]}]
                set charge [expr {$charge + $q}]
                if {$pin eq "CLK"} {
                    lappend clock_charge $q
                }
            }
            set energy [expr {$vdd * $charge * 1e15 / $cycles}]
            dict set inputs $pin $energy
            set input_total [expr {$input_total + $energy}]
        }
        set rising 0
        for {set k 1} {$k <= $cycles} {incr k} {
            if {[expected_q $spec $k] && ![expected_q $spec [expr {$k - 1}]]} {
                incr rising
            }
        }
        set load_energy [expr {$rising * $load * $vdd * $vdd * 1e15 / $cycles}]
        set leakage [expr {-$vdd * ([dict get $values ihigh_$copy] + [dict get $values ilow_$copy]) / 2}]
        dict set terms $copy [dict create \
            supply $supply inputs $inputs load $load_energy leakage $leakage \
            clock_charge $clock_charge gross [expr {$supply + $input_total - $load_energy}]]
    }

    # Leakage of the held copies covers all four static states
    set leakage [expr {([dict get $terms hold0 leakage] + [dict get $terms hold1 leakage]) / 2}]
    dict for {copy term} $terms {
        set own [expr {$copy eq "toggle" ? $leakage : [dict get $term leakage]}]
        set energy [expr {[dict get $term gross] - $own * $period * 1e-9 * 1e15}]
        dict set terms $copy energy $energy
    }
    return $terms
}

# Q must follow D in every measured cycle, and keep its stored level in a
# disabled copy
proc ::ebbs::energy::check_function {log corner cell {where "energy log"}} {
    variable cycles
    set vdd [dict get $corner vdd]
    set names {}
    dict for {copy -} [copies $cell] {
        for {set k 1} {$k <= $cycles} {incr k} {
            lappend names vq_${copy}_$k
        }
    }
    set values [::ebbs::spice::values $log $names $where]
    dict for {copy spec} [copies $cell] {
        for {set k 1} {$k <= $cycles} {incr k} {
            set want [expr {[expected_q $spec $k] * $vdd}]
            set got [dict get $values vq_${copy}_$k]
            if {abs($got - $want) > 0.1 * $vdd} {
                error "$where: Q of copy $copy is $got V in cycle $k, not $want V"
            }
        }
    }
}

# Figures of one energy run: energies in fJ per cycle (with the disabled
# copies' clock-only energy where CELL has them), CLK pin capacitance in fF,
# clock-to-Q in ps. The run's leakage is read too soon after the clock
# stops for the stack nodes to settle, so it is only subtracted from the
# energies (under 0.1% of them) and not reported; tcl/compare.tcl takes
# leakage from held states.
proc ::ebbs::energy::energy_figures {log corner cell {where "energy log"}} {
    variable ramp
    variable cycles
    check_function $log $corner $cell $where
    set terms [terms $log $corner $cell $where]
    set vdd [dict get $corner vdd]

    set clock [expr {([dict get $terms hold0 energy] + [dict get $terms hold1 energy]) / 2}]
    set toggle [dict get $terms toggle energy]
    set leakage [expr {([dict get $terms hold0 leakage] + [dict get $terms hold1 leakage]) / 2}]
    if {$leakage <= 0} {
        error "$where: leakage is [expr {$leakage * 1e9}] nW, not a drawn current"
    }
    set charges [concat [dict get $terms hold0 clock_charge] [dict get $terms hold1 clock_charge]]
    set clock_pin [expr {[tcl::mathop::+ {*}$charges] / [llength $charges] / $vdd * 1e15}]

    set plan [plan]
    set values [::ebbs::spice::values $log {tq_rise tq_fall} $where]
    set edge [dict get $plan edge]
    set rise [expr {([dict get $values tq_rise] * 1e9 - [lindex $edge $cycles-1] - $ramp / 2) * 1e3}]
    set fall [expr {([dict get $values tq_fall] * 1e9 - [lindex $edge $cycles] - $ramp / 2) * 1e3}]

    set figures [dict create \
        e_clock0_fj [dict get $terms hold0 energy] \
        e_clock1_fj [dict get $terms hold1 energy] \
        e_clock_fj $clock \
        e_toggle_fj $toggle \
        e_activity_fj [expr {0.9 * $clock + 0.1 * $toggle}] \
        clk_cap_ff $clock_pin \
        cq_rise_ps $rise \
        cq_fall_ps $fall]
    if {[dict exists $terms off0]} {
        set off0 [dict get $terms off0 energy]
        set off1 [dict get $terms off1 energy]
        dict set figures e_off0_fj $off0
        dict set figures e_off1_fj $off1
        dict set figures e_off_fj [expr {($off0 + $off1) / 2}]
    }
    return $figures
}

# TIMING DECKS

# Setup and hold runs share one clock: a first edge that loads the old Q,
# then the test edge. Times in ns.
proc ::ebbs::energy::timing_plan {} {
    dict create reset 0.2 first 2.0 fall 3.0 test 6.5 end 9.0 early 2.5
}

# D edges of one copy and the Q edge it should give. KIND setup: D takes
# the new value OFFSET ps before the clock. KIND hold: D has the new value
# well before the clock and leaves it OFFSET ps after. EDGE is the edge of
# the D change that is timed.
proc ::ebbs::energy::timing_copy {kind edge offset} {
    set plan [timing_plan]
    set test [dict get $plan test]
    set early [expr {$test - [dict get $plan early]}]
    set shift [expr {$offset / 1000.0}]
    switch -- $kind/$edge {
        setup/rise {return [list 0 [list [expr {$test - $shift}]] rise]}
        setup/fall {return [list 1 [list [expr {$test - $shift}]] fall]}
        hold/rise  {return [list 1 [list $early [expr {$test + $shift}]] fall]}
        hold/fall  {return [list 0 [list $early [expr {$test + $shift}]] rise]}
    }
    error "timing: no run '$kind' with a D edge '$edge'"
}

proc ::ebbs::energy::timing_deck {cell corner kind edge offsets} {
    variable max_step
    variable load
    variable reference
    set plan [timing_plan]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set test [dict get $plan test]
    set first [dict get $plan first]

    # An AT measure must sit before the end of the run
    set settled [expr {[dict get $plan end] - 0.1}]

    set lines [list "* [string totitle $kind] of [dict get $cell name], D $edge, at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]]
    lappend lines ".include [dict get $cell netlist]"
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines [pwl Vclk clk [wave 0 [list $first [dict get $plan fall] $test] $vdd]]
    lappend lines [pwl Vrb rb [wave 0 [list [dict get $plan reset]] $vdd]]
    set i 0
    foreach offset [concat $reference $offsets] {
        lassign [timing_copy $kind $edge $offset] initial edges qedge
        set name [expr {$i ? $i : "ref"}]
        lappend lines "" "* [expr {$i ? "offset $offset ps" : "reference"}]"
        lappend lines [pwl Vd_$name d_$name [wave $initial $edges $vdd]]
        set nets [dict create CLK clk D d_$name RESET_B rb Q q_$name VDD vdd VSS 0]
        dict for {pin level} [dict get $cell held] {
            dict set nets $pin [expr {$level ? "vdd" : 0}]
        }
        lappend lines [instance $cell $name $nets]
        lappend lines "Cl_$name q_$name 0 $load"
        lappend lines ".meas tran vq_$name FIND v(q_$name) AT=[ns $settled]"
        lappend lines ".meas tran tq_$name WHEN v(q_$name)=$half [string toupper $qedge]=LAST FROM=[ns $test] TO=[ns $settled]"
        incr i
    }
    lappend lines "" ".tran 10p [ns [dict get $plan end]] 0 [ns [dict get $max_step timing]]" ".end" ""
    return [join $lines \n]
}

# TIMING READER

# Pass (1) or fail (0) of each offset: Q ends at the new value with a
# clock-to-Q no more than push_out above the reference copy's. Returns a
# dict with the offsets, passes, delays (ps, empty where Q missed) and the
# reference delay.
proc ::ebbs::energy::timing_result {log corner kind edge offsets {where "timing log"}} {
    variable push_out
    variable ramp
    set vdd [dict get $corner vdd]
    set plan [timing_plan]
    set clock [expr {[dict get $plan test] + $ramp / 2}]
    lassign [timing_copy $kind $edge 0] - - qedge
    set want [expr {$qedge eq "rise" ? $vdd : 0.0}]

    set names [list vq_ref]
    for {set i 1} {$i <= [llength $offsets]} {incr i} {
        lappend names vq_$i
    }
    set values [::ebbs::spice::values $log $names $where]
    if {abs([dict get $values vq_ref] - $want) > 0.1 * $vdd} {
        error "$where: the reference copy does not capture D (Q ends at [dict get $values vq_ref] V)"
    }
    set delay [dict get [::ebbs::spice::values $log tq_ref $where] tq_ref]
    set reference [expr {($delay * 1e9 - $clock) * 1e3}]
    if {$reference <= 0} {
        error "$where: reference clock-to-Q is $reference ps"
    }

    # Delays are read only where Q ended at the new value
    set passes {}
    set delays {}
    set i 1
    foreach offset $offsets {
        if {abs([dict get $values vq_$i] - $want) > 0.1 * $vdd} {
            lappend passes 0
            lappend delays ""
        } else {
            set delay [dict get [::ebbs::spice::values $log [list tq_$i] $where] tq_$i]
            set delay [expr {($delay * 1e9 - $clock) * 1e3}]
            lappend passes [expr {$delay <= (1 + $push_out) * $reference}]
            lappend delays $delay
        }
        incr i
    }
    dict create offsets $offsets passes $passes delays $delays reference $reference
}

# Last failing and first passing offset. Every offset above the boundary
# must pass and every one below it fail; a range that never fails or never
# passes has no boundary in it, and its end must not be taken for one.
proc ::ebbs::energy::boundary {offsets passes {what "search"}} {
    if {[llength $offsets] != [llength $passes] || [llength $offsets] < 2} {
        error "$what: [llength $offsets] offsets and [llength $passes] results"
    }
    if {[lsort -real $offsets] ne $offsets} {
        error "$what: offsets are not in rising order"
    }
    set range "[lindex $offsets 0] ps to [lindex $offsets end] ps"
    if {1 ni $passes} {
        error "$what: no offset from $range captures D"
    }
    if {0 ni $passes} {
        error "$what: every offset from $range captures D, so the limit is below the range"
    }
    set first [lsearch -exact $passes 1]
    set last [lsearch -exact -all $passes 0]
    set last [lindex $last end]
    if {$last > $first} {
        set bad [lindex $offsets $last]
        error "$what: D is missed at $bad ps after it was captured at [lindex $offsets $first] ps"
    }
    list [lindex $offsets $last] [lindex $offsets $first]
}

# Boundary of one timing run
proc ::ebbs::energy::bracket {log corner kind edge offsets {where "timing log"}} {
    set result [timing_result $log $corner $kind $edge $offsets $where]
    boundary $offsets [dict get $result passes] "$where ($kind, D $edge)"
}

# Boundary of a fine run between a coarse miss and a coarse capture. The
# ends repeat offsets that the coarse run has already decided, and a limit
# that lies on a coarse offset can read either way there within the
# simulator's noise, so the coarse results stand at the ends.
proc ::ebbs::energy::fine_boundary {offsets passes {what "search"}} {
    if {[llength $passes] >= 2} {
        set passes [lreplace $passes 0 0 0]
        set passes [lreplace $passes end end 1]
    }
    boundary $offsets $passes $what
}

# Offsets of the coarse run and of the fine run between LOW and HIGH
proc ::ebbs::energy::coarse_offsets {kind} {
    variable coarse
    dict with coarse $kind {
        set offsets {}
        for {set offset $from} {$offset <= $to} {incr offset $step} {
            lappend offsets $offset
        }
    }
    return $offsets
}

proc ::ebbs::energy::fine_offsets {low high} {
    variable fine_steps
    set offsets {}
    for {set i 0} {$i <= $fine_steps} {incr i} {
        lappend offsets [expr {$low + ($high - $low) * double($i) / $fine_steps}]
    }
    return $offsets
}

# WORST CASES

# Worst clock-to-Q, setup and hold of per-edge figures (ps)
proc ::ebbs::energy::worsts {figures} {
    foreach {figure parts} {
        cq_ps {cq_rise_ps cq_fall_ps}
        setup_ps {setup_rise_ps setup_fall_ps}
        hold_ps {hold_rise_ps hold_fall_ps}
    } {
        set values {}
        foreach part $parts {
            if {[dict exists $figures $part]} {
                dict set values $part [dict get $figures $part]
            }
        }
        if {[dict size $values] == 0} {
            continue
        }
        if {[dict size $values] != [llength $parts]} {
            error "worst $figure: only [dict keys $values] of $parts"
        }
        dict set figures $figure [lindex [::ebbs::spice::worst $values max] 1]
    }
    return $figures
}

# RUNS

# Energy tasks of one cell and corner, each {task cell}: the extracted
# netlist and its copy without wiring capacitors, in folders under DIR. The
# copy is only read for its clock-only energy, so it runs no disabled copies.
proc ::ebbs::energy::energy_tasks {cell corner dir} {
    set bare [strip_wiring $cell [file join $dir energy_nowire [dict get $cell name].nowire.spice]]
    dict set bare disable {}
    list \
        [list [::ebbs::spice::task [file join $dir energy] energy [energy_deck $cell $corner]] $cell] \
        [list [::ebbs::spice::task [file join $dir energy_nowire] energy_nowire [energy_deck $bare $corner]] $bare]
}

# Setup and hold of several cells and corners, coarse then fine. JOBS is
# a list of {key cell corner dir ?kinds?}, where kinds defaults to setup
# and hold; returns key -> per-edge figures (ps).
proc ::ebbs::energy::timing {jobs {workers 0}} {
    set runs {}
    foreach job $jobs {
        lassign $job key cell corner dir kinds
        if {$kinds eq ""} {
            set kinds {setup hold}
        }
        foreach kind $kinds {
            foreach edge {rise fall} {
                lappend runs [list $key $cell $corner $dir $kind $edge]
            }
        }
    }

    # Coarse
    set tasks {}
    foreach run $runs {
        lassign $run key cell corner dir kind edge
        set name ${kind}_${edge}_coarse
        lappend tasks [::ebbs::spice::task [file join $dir $name] $name [timing_deck $cell $corner $kind $edge [coarse_offsets $kind]]]
    }
    set logs [::ebbs::spice::pool $tasks $workers]
    set brackets {}
    foreach run $runs log $logs task $tasks {
        lassign $run key cell corner dir kind edge
        set where [file join {*}$task].log
        lappend brackets [bracket $log $corner $kind $edge [coarse_offsets $kind] $where]
    }

    # Fine
    set tasks {}
    foreach run $runs bounds $brackets {
        lassign $run key cell corner dir kind edge
        set name ${kind}_${edge}_fine
        lappend tasks [::ebbs::spice::task [file join $dir $name] $name [timing_deck $cell $corner $kind $edge [fine_offsets {*}$bounds]]]
    }
    set logs [::ebbs::spice::pool $tasks $workers]
    set results {}
    foreach run $runs bounds $brackets log $logs task $tasks {
        lassign $run key cell corner dir kind edge
        set where [file join {*}$task].log
        set offsets [fine_offsets {*}$bounds]
        set result [timing_result $log $corner $kind $edge $offsets $where]
        lassign [fine_boundary $offsets [dict get $result passes] "$where ($kind, D $edge)"] - limit
        dict set results $key ${kind}_${edge}_ps $limit
    }
    return $results
}
