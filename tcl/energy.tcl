namespace eval ::ebbs::energy {
    variable period 10.0        ;# ns, 100 MHz
    variable ramp 0.05          ;# ns, full ramp of a 40 ps 10% to 90% edge
    variable load 4e-15         ;# F on Q
    variable cycles 8           ;# measured after one settling cycle; even, so Q rises on edge cycles-1
    variable first_edge 5.0     ;# ns
    variable reset_edge 1.0     ;# ns

    # Largest time step (ns). At the project's 0.2 ns the CLK pin charge
    # comes out 2% low.
    variable max_step {energy 0.05}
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

    # ENERGY MODEL
    variable kit_devices {sg13_lv_nmos sg13_lv_pmos}
    variable model_copies {hold0 hold1 toggle}

    # PSP103 gives cgg, cdd and css without the overlap and outer fringe,
    # which it reports as cgsol and cgdol, and the junctions as cjs and cjd.
    # All of them follow the device's own source and drain, which are the
    # netlist's drain and source swapped where sdint is -1.
    variable op_vars {cgg cdd css cgsol cgdol cjs cjd sdint}

    # A rise is counted when a node passes rise_mark VDD after it was last
    # below rise_arm VDD, so that a node resting near VDD/2 is not counted
    # on every wiggle
    variable rise_arm 0.4
    variable rise_mark 0.5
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

# Pin to net of one copy
proc ::ebbs::energy::copy_nets {cell copy spec plan} {
    set nets [dict create VDD vdd_$copy VSS 0 Q q_$copy]
    foreach {pin net - -} [concat [sources $copy $spec $plan] [held_sources $cell $copy $spec $plan]] {
        dict set nets $pin $net
    }
    return $nets
}

# With MODEL set, the deck also carries the lines of the activity-capacitance
# model, its waveform files named after MODEL
proc ::ebbs::energy::energy_deck {cell corner {model ""}} {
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
        foreach {pin net initial edges} [concat [sources $copy $spec $plan] [held_sources $cell $copy $spec $plan]] {
            lappend lines [pwl V$net $net [wave $initial $edges $vdd]]
        }
        lappend lines [instance $cell $copy [copy_nets $cell $copy $spec $plan]]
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

    if {$model ne ""} {
        lappend lines "" {*}[model_lines $cell $model]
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

# ENERGY MODEL

# Lines of subcircuit NAME between .subckt and .ends, continuations joined,
# each as its words
proc ::ebbs::energy::subckt_lines {cell} {
    set file [dict get $cell netlist]
    set text [regsub -all {\n\+} [::ebbs::slurp "netlist of [dict get $cell name]" $file] " "]
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq [dict get $cell name]} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] && [string index $first 0] ne "*"} {
            lappend lines $words
        }
    }
    if {!$found} {
        error "$file has no .subckt [dict get $cell name]"
    }
    return $lines
}

# Kit devices of a cell: name -> {d g s b model}. Any element other than a
# kit device or a wiring capacitor fails, because the model would leave it out.
proc ::ebbs::energy::devices {cell} {
    variable kit_devices
    set devices {}
    foreach words [subckt_lines $cell] {
        set name [lindex $words 0]
        if {[string match -nocase cw* $name]} {
            continue
        }
        set model [lindex $words 5]
        if {![string match -nocase x* $name] || $model ni $kit_devices} {
            error "[dict get $cell netlist]: the energy model has no place for '[join $words]'"
        }
        lassign $words - d g s b
        if {$b ni {VDD VSS}} {
            error "[dict get $cell netlist]: $name has its bulk on $b, not a rail"
        }
        dict set devices $name [list $d $g $s $b $model]
    }
    return $devices
}

# Every net of the cell but the rails: ports first, then inner nets as met
proc ::ebbs::energy::nets {cell} {
    set found [dict get $cell ports]
    foreach words [subckt_lines $cell] {
        if {[string match -nocase cw* [lindex $words 0]]} {
            lappend found {*}[lrange $words 1 2]
        } else {
            lappend found {*}[lrange $words 1 4]
        }
    }
    set nets {}
    foreach net $found {
        if {$net ni {VDD VSS} && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# ngspice vectors of a net and of a device's operating-point variable in one copy
proc ::ebbs::energy::node_vector {cell copy net} {
    set plan [plan]
    set nets [copy_nets $cell $copy [dict get [copies $cell] $copy] $plan]
    if {[dict exists $nets $net]} {
        return [string tolower "v([dict get $nets $net])"]
    }
    return [string tolower "v(x$copy.$net)"]
}

proc ::ebbs::energy::op_vector {copy device model var} {
    string tolower "@n.x$copy.$device.n$model\[$var\]"
}

proc ::ebbs::energy::op_name {copy device var state} {
    string tolower "op_${copy}_${device}_${var}_$state"
}

# Static states at which the device capacitances are read: copy, state, time (ns)
proc ::ebbs::energy::op_states {} {
    set plan [plan]
    set states {}
    foreach copy {hold0 hold1} {
        foreach state {high low} {
            lassign [dict get $plan $state] from to
            lappend states $copy $state [expr {$from + 0.75 * ($to - $from)}]
        }
    }
    return $states
}

# Deck lines of the model: the device capacitances at the static states as
# measures, and the node waveforms of each counted copy in NAME_COPY.waves
proc ::ebbs::energy::model_lines {cell name} {
    variable op_vars
    variable model_copies
    set devices [devices $cell]
    set probes {}
    set measures {}
    foreach {copy state time} [op_states] {
        dict for {device terms} $devices {
            set model [lindex $terms 4]
            foreach var $op_vars {
                set vector [op_vector $copy $device $model $var]
                if {$vector ni $probes} {
                    lappend probes $vector
                }
                lappend measures ".meas tran [op_name $copy $device $var $state] FIND $vector AT=[ns $time]"
            }
        }
    }
    set lines [list ".save all"]
    for {set i 0} {$i < [llength $probes]} {incr i 8} {
        lappend lines ".save [join [lrange $probes $i $i+7]]"
    }
    lappend lines {*}$measures
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
    foreach copy $model_copies {
        set vectors [lmap net [nets $cell] {node_vector $cell $copy $net}]
        lappend lines "wrdata ${name}_$copy.waves [join $vectors]"
    }

    # In batch mode ngspice runs the transient once more after the control
    # section unless it quits there
    lappend lines "quit" ".endc"
    return $lines
}

# Columns of a file that ngspice's wrdata wrote with one scale (time, or
# SCALE) and a header of names. A short row or a word that is not a number
# fails.
proc ::ebbs::energy::read_waves {file {scale time}} {
    set text [::ebbs::slurp "waveforms" $file]
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale || [llength $names] < 2} {
        error "waveforms ($file): the first line is not a header of $scale and vectors"
    }
    set columns [lmap name $names {list}]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "waveforms ($file): line $lineno has [llength $words] values, not [llength $names]"
        }
        set i 0
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "waveforms ($file): line $lineno has '$word', not a number"
            }
            lset columns $i end+1 $word
            incr i
        }
    }
    if {$lineno < 3} {
        error "waveforms ($file): fewer than two points"
    }
    set waves {}
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# Rising transitions of one waveform between FROM and TO (s)
proc ::ebbs::energy::count_rises {times values from to vdd {where "waveform"}} {
    variable rise_arm
    variable rise_mark
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "$where: the waveform runs from [lindex $times 0] s to [lindex $times end] s, not over $from s to $to s"
    }
    set arm [expr {$rise_arm * $vdd}]
    set mark [expr {$rise_mark * $vdd}]
    set armed ""
    set count 0
    set last ""
    foreach time $times value $values {
        if {$last ne "" && $time < $last} {
            error "$where: time runs back at $time s"
        }
        set last $time
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {$armed eq ""} {
            set armed [expr {$value < $arm}]
        } elseif {$armed && $value >= $mark} {
            incr count
            set armed 0
        } elseif {!$armed && $value < $arm} {
            set armed 1
        }
    }
    return $count
}

# Rising transitions per cycle of every net in the counted copies of one
# run, weighted as the energy is: net -> {hold0 hold1 toggle a}
proc ::ebbs::energy::activity {cell corner dir name} {
    variable model_copies
    variable cycles
    set plan [plan]
    set vdd [dict get $corner vdd]
    set from [expr {[dict get $plan start] * 1e-9}]
    set to [expr {[dict get $plan stop] * 1e-9}]
    set rates {}
    foreach copy $model_copies {
        set file [file join $dir ${name}_$copy.waves]
        set waves [read_waves $file]
        foreach net [nets $cell] {
            set vector [node_vector $cell $copy $net]
            if {![dict exists $waves $vector]} {
                error "waveforms ($file): no $vector"
            }
            set count [count_rises [dict get $waves time] [dict get $waves $vector] $from $to $vdd "$file, $vector"]
            dict set rates $net $copy [expr {double($count) / $cycles}]
        }
    }
    dict for {net rate} $rates {
        dict with rate {
            set a [expr {0.9 * ($hold0 + $hold1) / 2 + 0.1 * $toggle}]
        }
        dict set rates $net a $a
    }
    return $rates
}

# Gate, drain and source capacitances of each device in fF, the mean over
# the static states of the hold0 and hold1 copies: device -> {d g s}
proc ::ebbs::energy::device_caps {log cell {where "energy log"}} {
    variable op_vars
    set devices [devices $cell]
    set names {}
    foreach {copy state -} [op_states] {
        dict for {device -} $devices {
            foreach var $op_vars {
                lappend names [op_name $copy $device $var $state]
            }
        }
    }
    set values [::ebbs::spice::values $log $names $where]
    set caps {}
    dict for {device -} $devices {
        set sum {d 0.0 g 0.0 s 0.0}
        set count 0
        foreach {copy state -} [op_states] {
            foreach var $op_vars {
                set $var [dict get $values [op_name $copy $device $var $state]]
            }
            if {abs($sdint) > 1 + 1e-6} {
                error "$where: $device of copy $copy has sdint $sdint, outside -1 to 1"
            }

            # A device with no drain voltage can flip its orientation from
            # one time step to the next, and the measure then reads a value
            # of sdint between -1 and 1; it weights the two orientations.
            set gate [expr {$cgg + $cgsol + $cgdol}]
            set inner [expr {$cdd + $cgdol + $cjd}]
            set outer [expr {$css + $cgsol + $cjs}]
            set weight [expr {(1 + $sdint) / 2}]
            set drain [expr {$weight * $inner + (1 - $weight) * $outer}]
            set source [expr {$weight * $outer + (1 - $weight) * $inner}]
            foreach terminal {d g s} value [list $drain $gate $source] {
                if {$value < 0} {
                    error "$where: $device of copy $copy has a $terminal capacitance of $value F with the clock $state"
                }
                dict set sum $terminal [expr {[dict get $sum $terminal] + $value}]
            }
            incr count
        }
        dict set caps $device [dict map {terminal value} $sum {expr {$value / $count * 1e15}}]
    }
    return $caps
}

# Capacitance of every net in fF: its wiring plus the device terminals on it
proc ::ebbs::energy::node_caps {cell device_caps} {
    set caps {}
    foreach net [nets $cell] {
        dict set caps $net [dict create wire_ff [wiring_cap $cell $net] device_ff 0.0]
    }
    dict for {device terms} [devices $cell] {
        if {![dict exists $device_caps $device]} {
            error "no capacitances of $device"
        }
        foreach terminal {d g s} net [lrange $terms 0 2] {
            if {[dict exists $caps $net]} {
                dict set caps $net device_ff [expr {[dict get $caps $net device_ff] + [dict get $device_caps $device $terminal]}]
            }
        }
    }
    dict map {net cap} $caps {
        dict set cap c_ff [expr {[dict get $cap wire_ff] + [dict get $cap device_ff]}]
    }
}

# E_model, the sum of a_i C_i VDD^2 in fJ, from ACTIVITY (net -> a) and
# CAPS (net -> fF), with each net's a, C, energy and share
proc ::ebbs::energy::e_model {activity caps vdd} {
    if {[lsort [dict keys $activity]] ne [lsort [dict keys $caps]]} {
        error "e_model: activity of [dict keys $activity] but capacitance of [dict keys $caps]"
    }
    set total 0.0
    set nodes {}
    dict for {net a} $activity {
        set c [dict get $caps $net]
        if {![string is double -strict $a] || ![string is double -strict $c] || $a < 0 || $c < 0} {
            error "e_model: $net has activity '$a' and capacitance '$c'"
        }
        set energy [expr {$a * $c * $vdd * $vdd}]
        dict set nodes $net [dict create a $a c_ff $c e_fj $energy]
        set total [expr {$total + $energy}]
    }
    if {$total <= 0} {
        error "e_model: no net switches"
    }
    dict for {net node} $nodes {
        dict set nodes $net share [expr {[dict get $node e_fj] / $total}]
    }
    dict create total $total nodes $nodes
}

# Model of one run: E_model in fJ, the node table and the device capacitances
proc ::ebbs::energy::model {log corner cell dir name {where "energy log"}} {
    set device_caps [device_caps $log $cell $where]
    set caps [node_caps $cell $device_caps]
    set activity [activity $cell $corner $dir $name]
    set result [e_model [dict map {net rate} $activity {dict get $rate a}] \
        [dict map {net cap} $caps {dict get $cap c_ff}] [dict get $corner vdd]]
    set nodes [dict get $result nodes]
    dict for {net node} $nodes {
        dict set nodes $net [dict merge $node [dict get $caps $net] [dict remove [dict get $activity $net] a]]
    }
    dict create e_model [dict get $result total] nodes $nodes devices $device_caps
}

# Index of the side with the greatest energy at 10% activity
proc ::ebbs::energy::worst_side {sides} {
    set energies {}
    set i 0
    foreach side $sides {
        dict set energies $i [dict get $side energy]
        incr i
    }
    lindex [::ebbs::spice::worst $energies max] 0
}

# Run folder of a side, named by its held levels
proc ::ebbs::energy::side_folder {cell} {
    set held [dict get $cell held]
    if {![dict size $held]} {
        return plain
    }
    join [lmap {pin level} $held {string cat $pin $level}] _
}

# Energy and model of a flip-flop at one corner. CELLS holds one cell per
# level of the other data input; their decks run together, and the side
# with the greatest energy at 10% activity is returned. WITHMODEL 0 leaves
# the model out, for a netlist of subcircuits such as a composed kit unit.
proc ::ebbs::energy::measure {cells corner dir {withModel 1}} {
    if {![llength $cells]} {
        error "measure: no cells"
    }
    set tasks {}
    set folders {}
    foreach cell $cells {
        set folder [side_folder $cell]
        if {$folder in $folders} {
            error "measure: two sides hold [dict get $cell held]"
        }
        lappend folders $folder
        file delete -force [file join $dir $folder]
        lappend tasks [::ebbs::spice::task [file join $dir $folder] energy \
            [energy_deck $cell $corner [expr {$withModel ? "energy" : ""}]]]
    }
    set logs [::ebbs::spice::pool $tasks]

    set sides {}
    foreach cell $cells log $logs task $tasks {
        set where [file join {*}$task].log
        set figures [energy_figures $log $corner $cell $where]
        set model {}
        if {$withModel} {
            set model [model $log $corner $cell [lindex $task 0] energy $where]
        }
        lappend sides [dict create held [dict get $cell held] energy [dict get $figures e_activity_fj] \
            figures $figures model $model]
    }

    set worst [lindex $sides [worst_side $sides]]
    set figures [dict get $worst figures]
    set energy [dict get $worst energy]
    set result [dict create energy $energy held [dict get $worst held]]
    if {$withModel} {
        set e_model [dict get $worst model e_model]
        dict set result e_model $e_model
        dict set result e_model_ratio [expr {$e_model / $energy}]
    }
    foreach key {e_clock_fj e_toggle_fj clk_cap_ff cq_rise_ps cq_fall_ps e_off_fj} {
        if {[dict exists $figures $key]} {
            dict set result $key [dict get $figures $key]
        }
    }
    dict set result sides [lmap side $sides {list [dict get $side held] [dict get $side energy]}]
    if {$withModel} {
        dict set result nodes [dict map {net node} [dict get $worst model nodes] {
            dict filter $node key a c_ff share
        }]
    }
    return $result
}
