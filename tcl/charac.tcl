# Characterisation of the extracted cells: deck writers, readers and the
# assembly of one corner's result for the Liberty writer.

namespace eval ::ebbs::charac {
    # TABLE INDEXES
    variable slews {0.011 0.027 0.066 0.16 0.4 1.0}           ;# ns, 20% to 80%
    variable loads {0.0013 0.0032 0.008 0.02 0.05 0.12 0.3}   ;# pF
    variable constraint_slews {0.01 0.15 1.0}       ;# ns
    variable max_capacitance 0.3                    ;# pF, the kit flip-flop's

    # RUN SETTINGS
    variable quick 0.02         ;# ns, slew of edges that only lead up to a measurement
    variable settle {2.0 2.0 2.0 2.0 6.0 6.0 12.0}  ;# ns given to a measured arc edge at each load
    variable max_step 0.02      ;# ns; input-pin energies at 10 ps edges need it
    variable arc_step 0.05      ;# ns, clock and clear arcs: energies within 0.2% of a 4 ps step
    variable probe_load 3       ;# index of the load of the side-state probes, 20 fF
    variable probe_settle 2.0   ;# ns after a probed edge
    variable search_step 0.1    ;# ns, within 1 ps of a 5 ps step on clock-to-Q
    variable pushout 1.10       ;# clock-to-Q that still counts as a clean capture
    variable first_points 4     ;# offsets of the first round of a search
    variable points 1           ;# new offsets of each later round
    variable resolution 0.015   ;# ns, step at which a search stops
    variable fine 0.003         ;# ns, least step, for limits near zero
    variable chain 9            ;# searches whose tests share one deck
    variable observe 2.0        ;# ns after the last edge of a test
    variable steady 2.5         ;# ns that inputs stand before a clock edge that must take them
    variable window 0.1         ;# ns either side of the anchor's limit
    variable pin_settle 2.0     ;# ns given to an edge of the pin-energy decks, energies within 4% of 3 ns
    variable max_rounds 24
    variable margin 0.05        ;# ns between an energy window and the next edge
}

# NETLISTS

# Subcircuit name, ports and file of an extracted cell
proc ::ebbs::charac::netlist {cell dir} {
    set file [file normalize [file join $dir $cell.spice]]
    set text [::ebbs::slurp "extracted netlist of $cell" $file]
    if {![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
        error "extracted netlist of $cell ($file): no .subckt line"
    }
    if {$name ne $cell} {
        error "extracted netlist of $cell ($file): the subcircuit is $name"
    }
    return [dict create file $file ports [string trim $ports]]
}

# TABLE INDEXES

# Widest ratio between neighbours of a rising index, which must not pass
# LIMIT. With steps of 3 and 4, linear interpolation between the points
# missed ngspice by up to 9% on INV_X1, and with 2.5 by up to 5.6%.
proc ::ebbs::charac::index_step {name values {limit 2.5}} {
    if {[llength $values] < 2} {
        error "index $name: '$values' has fewer than two points"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "index $name: '$value' is not a positive number"
        }
    }
    set widest 0.0
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b <= $a} {
            error "index $name: $b follows $a"
        }
        if {$b / $a > $widest} {
            set widest [expr {$b / $a}]
            set pair [list $a $b]
        }
    }
    if {$widest > $limit * (1.0 + 1e-9)} {
        error "index $name: [lindex $pair 1] is [format %.3f $widest] times [lindex $pair 0], over $limit"
    }
    return $widest
}

# WAVEFORMS

# Full length of a straight ramp with SLEW between 20% and 80%
proc ::ebbs::charac::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL text of a pin that starts at level INITIAL (0 or 1) and makes EDGES,
# each {time-at-50% level slew ?clipped?}, in ns. An edge marked clipped
# may start before the one before it ends. The two ramps then meet at an
# apex short of the rail, and their 50% points stay where they were given.
proc ::ebbs::charac::pwl {initial edges vdd} {
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set last 0.0
    set before {}
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t new slew shape
        if {$new == $level} {
            error "pwl: an edge at $t ns does not change the level $level"
        }
        set half [expr {[ramp $slew] / 2.0}]
        set start [expr {$t - $half}]
        set end [expr {$t + $half}]
        if {$start > $last + 1e-6} {
            lappend points [format %.6fn $start] [expr {$level * $vdd}] \
                [format %.6fn $end] [expr {$new * $vdd}]
        } else {
            if {$shape ne "clipped" || ![llength $before]} {
                error "pwl: the edge at $t ns overlaps the one before"
            }
            lassign $before t0 half0
            if {$t <= $t0 + 1e-6} {
                error "pwl: the clipped pulse at $t0 ns has no width"
            }

            # Apex where the ramp before and this one cross
            set s0 [expr {$t0 - $half0}]
            set apex [expr {(2.0 * $half0 * $half + $s0 * $half + $start * $half0) / ($half0 + $half)}]
            set peak [expr {$new + ($level - $new) * ($apex - $s0) / (2.0 * $half0)}]
            set points [lreplace $points end-1 end [format %.6fn $apex] [format %.6f [expr {$peak * $vdd}]] \
                [format %.6fn $end] [expr {$new * $vdd}]]
        }
        set before [expr {$shape eq "clipped" ? {} : [list $t $half]}]
        set level $new
        set last $end
    }
    return "pwl([join $points { }])"
}

# DECKS

# A deck of COPIES of one cell, each with its own supply and input sources.
# A copy is a dict: tag, inputs {PIN {initial edges}}, loads {PIN pF}.
# MEASURES are ngspice control lines.
proc ::ebbs::charac::deck {title corner net cell copies stop measures {step ""}} {
    variable max_step
    if {$step eq ""} {
        set step $max_step
    }
    set vdd [dict get $corner vdd]
    set lines [list "* $title" [string trimright [::ebbs::spice::header $corner]]]
    lappend lines ".include [dict get $net file]"
    foreach copy $copies {
        set tag [dict get $copy tag]
        set nodes {}
        foreach port [dict get $net ports] {
            switch -- $port {
                VDD {lappend nodes vdd_$tag}
                VSS {lappend nodes 0}
                default {lappend nodes [string tolower $port]_$tag}
            }
        }
        lappend lines "x$tag $nodes $cell" "vs_$tag vdd_$tag 0 $vdd"
        dict for {pin program} [dict get $copy inputs] {
            lassign $program initial edges
            set node [string tolower $pin]_$tag
            lappend lines "v$node $node 0 [pwl $initial $edges $vdd]"
        }
        dict for {pin load} [dict get $copy loads] {
            set node [string tolower $pin]_$tag
            lappend lines "c$node $node 0 ${load}p"
        }
    }
    lappend lines ".control" [format "tran 1p %.6fn 0 %.6fn" $stop $step]
    lappend lines {*}$measures
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Control lines measuring one copy's supply energy over a window: the charge
# drawn and the current standing at the window's end, for leakage
proc ::ebbs::charac::window {name tag from to} {
    set late [expr {$to - 0.5}]
    return [list \
        [format "meas tran q%s integ i(vs_%s) from=%.6fn to=%.6fn" $name $tag $from $to] \
        [format "meas tran i%s avg i(vs_%s) from=%.6fn to=%.6fn" $name $tag $late $to]]
}

# Energy (pJ) drawn from VDD over a window, less the standing current
proc ::ebbs::charac::energy {values name from to vdd} {
    set charge [dict get $values q$name]
    set standing [dict get $values i$name]
    return [expr {-$vdd * ($charge - $standing * ($to - $from) * 1e-9) * 1e12}]
}

# Input charge (C) a source gave over a window, less its standing current
proc ::ebbs::charac::input_window {name source from to} {
    set late [expr {$to - 0.5}]
    return [list \
        [format "meas tran c%s integ i(%s) from=%.6fn to=%.6fn" $name $source $from $to] \
        [format "meas tran j%s avg i(%s) from=%.6fn to=%.6fn" $name $source $late $to]]
}

proc ::ebbs::charac::input_charge {values name from to} {
    return [expr {-([dict get $values c$name] - [dict get $values j$name] * ($to - $from) * 1e-9)}]
}

proc ::ebbs::charac::crossing {name node level direction after} {
    return [format "meas tran %s when v(%s)=%.6f %s=1 td=%.6fn" $name $node $level $direction $after]
}

proc ::ebbs::charac::level_at {name node at} {
    return [format "meas tran %s find v(%s) at=%.6fn" $name $node $at]
}

# Times of the 20% and 80% crossings of one edge
proc ::ebbs::charac::slew_lines {name node direction after vdd} {
    return [list \
        [crossing ${name}lo $node [expr {0.2 * $vdd}] $direction $after] \
        [crossing ${name}hi $node [expr {0.8 * $vdd}] $direction $after]]
}

# Check a level read from the log against the one a copy must hold
proc ::ebbs::charac::expect_level {values name level vdd what} {
    set v [dict get $values $name]
    if {$level ? $v < 0.9 * $vdd : $v > 0.1 * $vdd} {
        error "$what: the output is at $v V where it must be [expr {$level ? {high} : {low}}]"
    }
}

# CELL FUNCTIONS

# The flip-flop's pins from its topology: clock, data, clear, output, and
# the scan or enable pins of a flip-flop that has them
proc ::ebbs::charac::flop_pins {topo} {
    set name [dict get $topo name]
    set outputs [dict keys [dict get $topo function]]
    if {[llength $outputs] != 1} {
        error "$name: a flip-flop here has one output"
    }
    set out [lindex $outputs 0]
    set spec [dict get $topo function $out]
    if {[lindex $spec 0] ne "-flop"} {
        error "$name: $out is not a flip-flop output"
    }
    set spec [lindex $spec 1]
    foreach key [dict keys $spec] {
        if {$key ni {clock data clear scan_in scan_enable enable}} {
            error "$name: the characteriser has no flip-flop with $key"
        }
    }
    foreach key {clock data clear} {
        if {![dict exists $spec $key]} {
            error "$name: the characteriser needs a flip-flop with $key"
        }
    }
    if {[dict exists $spec scan_in] != [dict exists $spec scan_enable]} {
        error "$name: scan_in and scan_enable come together"
    }
    if {[dict exists $spec scan_in] && [dict exists $spec enable]} {
        error "$name: a flip-flop here has scan or enable, not both"
    }
    set pins [dict create clock [dict get $spec clock] data [dict get $spec data] \
        clear [dict get $spec clear] out $out]
    foreach key {scan_in scan_enable enable} {
        if {[dict exists $spec $key]} {
            dict set pins $key [dict get $spec $key]
        }
    }
    set names [dict values $pins]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$name: a pin has two roles in the flip-flop"
    }
    foreach pin [dict values [dict remove $pins out]] {
        if {$pin ni [dict get $topo ports] || [dict get $topo directions $pin] ne "input"} {
            error "$name: flip-flop pin $pin is not an input"
        }
    }
    # an input with no role would float in every deck
    foreach port [dict get $topo ports] {
        if {[dict get $topo directions $port] eq "input" && $port ni $names} {
            error "$name: input $port has no role in the flip-flop"
        }
    }
    return $pins
}

# Synchronous inputs, in the order that states name them
proc ::ebbs::charac::data_pins {pins} {
    set list [list [dict get $pins data]]
    foreach key {scan_in scan_enable enable} {
        if {[dict exists $pins $key]} {
            lappend list [dict get $pins $key]
        }
    }
    return $list
}

# Levels of the synchronous inputs that load LEVEL through D
proc ::ebbs::charac::load_levels {pins level} {
    set levels [dict create [dict get $pins data] $level]
    foreach {key other} {scan_in 0 scan_enable 0 enable 1} {
        if {[dict exists $pins $key]} {
            dict set levels [dict get $pins $key] $other
        }
    }
    return $levels
}

# Level that a clock edge stores from input LEVELS with Q at Q
proc ::ebbs::charac::next_state {pins levels q} {
    set d [dict get $levels [dict get $pins data]]
    if {[dict exists $pins scan_enable]} {
        if {[dict get $levels [dict get $pins scan_enable]]} {
            return [dict get $levels [dict get $pins scan_in]]
        }
        return $d
    }
    if {[dict exists $pins enable]} {
        return [expr {[dict get $levels [dict get $pins enable]] ? $d : $q}]
    }
    return $d
}

# Liberty next_state of the ff group
proc ::ebbs::charac::next_state_text {pins} {
    set d [dict get $pins data]
    if {[dict exists $pins scan_enable]} {
        set se [dict get $pins scan_enable]
        return "($se&[dict get $pins scan_in])|(!$se&$d)"
    }
    if {[dict exists $pins enable]} {
        set de [dict get $pins enable]
        return "($de&$d)|(!$de&IQ)"
    }
    return $d
}

# Every combination of levels of the synchronous inputs
proc ::ebbs::charac::data_states {pins} {
    ::ebbs::combinations [data_pins $pins]
}

# Liberty condition of pins at levels: CLK&!D
proc ::ebbs::charac::condition {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Programs {PIN {0 edges}} that take pins from 0 to LEVELS at time T
proc ::ebbs::charac::raised {levels t} {
    variable quick
    set programs {}
    dict for {pin level} $levels {
        dict set programs $pin [list 0 [expr {$level ? [list [list $t 1 $quick]] : {}}]]
    }
    return $programs
}

# Sense and one-input function of a single-input gate
proc ::ebbs::charac::gate_pins {topo} {
    set inputs {}
    foreach port [dict get $topo ports] {
        if {[dict get $topo directions $port] eq "input"} {
            lappend inputs $port
        }
    }
    set outputs [dict keys [dict get $topo function]]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "[dict get $topo name]: the characteriser takes gates of one input and one output"
    }
    set in [lindex $inputs 0]
    set out [lindex $outputs 0]
    set spec [dict get $topo function $out]
    if {[lindex $spec 0] ne "-logic"} {
        error "[dict get $topo name]: $out has no logic function"
    }
    set expr [string trim [lindex $spec 1]]
    if {$expr eq "~$in" || $expr eq "!$in"} {
        return [dict create in $in out $out sense negative_unate function "!$in"]
    } elseif {$expr eq $in} {
        return [dict create in $in out $out sense positive_unate function $in]
    }
    error "[dict get $topo name]: function '$expr' is not a buffer or an inverter of $in"
}

# PLANS
# A plan is a list of experiments: {task reader}. The reader is a command
# prefix called with the log; it returns a list of facts {key value}.

proc ::ebbs::charac::experiment {dir name text reader} {
    return [list [::ebbs::spice::task $dir $name $text] $reader]
}

# Run experiments, each {task reader owner}, in a pool; returns the facts
# of each owner in one dict
proc ::ebbs::charac::run {experiments} {
    set tasks {}
    foreach e $experiments {
        lappend tasks [lindex $e 0]
    }
    set logs [pool $tasks]
    set facts {}
    foreach e $experiments log $logs {
        lassign $e task reader owner
        set found [{*}$reader $log [file join {*}$task].sp]
        if {[dict exists $facts $owner]} {
            set found [dict merge [dict get $facts $owner] $found]
        }
        dict set facts $owner $found
    }
    return $facts
}

# Logs of TASKS. A search deck that stops on a time step too small is run
# once more with Gear integration: near a metastable capture the floating
# inner node of a feedback stack can stall the trapezoidal rule. Every other
# failure stands, and so does a second one.
proc ::ebbs::charac::pool {tasks} {
    if {![catch {::ebbs::spice::pool $tasks} logs]} {
        return $logs
    }
    set again {}
    foreach line [split $logs \n] {
        if {![regexp {^ngspice failed on (\S+)\.sp: .*Timestep too small} $line -> deck] ||
                ![string match search* [file tail $deck]]} {
            error $logs
        }
        puts "characterise: [file tail $deck] stopped on its time step, run again with Gear integration"
        set file $deck.sp
        set text [::ebbs::slurp "deck" $file]
        if {![regsub -line {^\.options .*$} $text {& method=gear} text]} {
            error "$file: no .options line to add Gear integration to"
        }
        set fh [open $file w]
        puts -nonewline $fh $text
        close $fh
        lappend again [list [file dirname $file] [file tail $deck]]
    }
    ::ebbs::spice::pool $again
    return [lmap task $tasks {::ebbs::spice::log $task 0}]
}

# GATE TIMING: one deck per input slew, one copy per load, all given the
# settle time of the heaviest load
proc ::ebbs::charac::gate_arcs {dir corner net cell pins} {
    variable slews
    variable loads
    variable settle
    variable margin
    set vdd [dict get $corner vdd]
    set in [dict get $pins in]
    set out [dict get $pins out]
    set inverting [expr {[dict get $pins sense] eq "negative_unate"}]
    set experiments {}
    foreach slew $slews i [range [llength $slews]] {
        set r [ramp $slew]
        set hold [expr {$r + [tcl::mathfunc::max {*}$settle]}]
        set t1 [expr {1.0 + $r / 2.0}]
        set t2 [expr {$t1 + $hold}]
        set stop [expr {$t2 + $hold}]
        set copies {}
        set measures {}
        foreach load $loads j [range [llength $loads]] {
            set tag $j
            lappend copies [dict create tag $tag inputs [list $in [list 0 [list [list $t1 1 $slew] [list $t2 0 $slew]]]] \
                loads [list $out $load]]
            set node [string tolower $out]_$tag
            set first [expr {$inverting ? "fall" : "rise"}]
            set second [expr {$inverting ? "rise" : "fall"}]
            foreach {edge t direction} [list a $t1 $first b $t2 $second] {
                set from [expr {$t - $r / 2.0 - $margin}]
                set to [expr {$t + $hold - $r / 2.0 - $margin}]
                lappend measures [crossing t$edge$tag $node [expr {$vdd / 2.0}] $direction [expr {$t - $r / 2.0}]]
                lappend measures {*}[slew_lines s$edge$tag $node $direction [expr {$t - $r / 2.0}] $vdd]
                lappend measures {*}[window e$edge$tag $tag $from $to]
                lappend measures [level_at v$edge$tag $node $to]
                lappend measures {*}[input_window p$edge$tag v[string tolower $in]_$tag $from $to]
            }
        }
        set text [deck "$cell arcs at slew $slew ns" $corner $net $cell $copies $stop $measures]
        lappend experiments [experiment $dir arcs$i $text [list ::ebbs::charac::read_gate_arcs $in $i $t1 $t2 $r $hold $vdd $inverting]]
    }
    return $experiments
}

proc ::ebbs::charac::read_gate_arcs {in i t1 t2 r hold vdd inverting log where} {
    variable loads
    set names {}
    foreach j [range [llength $loads]] {
        foreach edge {a b} {
            lappend names t$edge$j s$edge${j}lo s$edge${j}hi qe$edge$j ie$edge$j v$edge$j cp$edge$j jp$edge$j
        }
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    foreach load $loads j [range [llength $loads]] {
        foreach {edge t} [list a $t1 b $t2] {
            set from [expr {$t - $r / 2.0 - $::ebbs::charac::margin}]
            set to [expr {$t + $hold - $r / 2.0 - $::ebbs::charac::margin}]
            set rising [expr {($edge eq "a") != $inverting}]
            expect_level $v v$edge$j $rising $vdd "$where, load $load pF"
            set out [expr {$rising ? "rise" : "fall"}]
            set e [energy $v e$edge$j $from $to $vdd]
            if {$rising} {
                set e [expr {$e - $load * $vdd * $vdd}]
            }
            lappend facts [list cell_$out $i $j] [expr {([dict get $v t$edge$j] * 1e9) - $t}]
            lappend facts [list ${out}_transition $i $j] [expr {abs([dict get $v s$edge${j}hi] - [dict get $v s$edge${j}lo]) * 1e9}]
            lappend facts [list ${out}_power $i $j] $e
            if {$j == 0} {
                set dir [expr {$edge eq "a" ? "rise" : "fall"}]
                lappend facts [list pin_charge $in $dir $i 0] [expr {abs([input_charge $v p$edge$j $from $to])}]
            }
        }
    }
    return $facts
}

proc ::ebbs::charac::range {n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        lappend list $i
    }
    return $list
}

# LEAKAGE: one copy per state, set by a short transient and held
# STATES: list of {when programs expected-output} where programs is
# {PIN {initial edges} ...}
proc ::ebbs::charac::leakage {dir corner net cell states out} {
    variable loads
    set vdd [dict get $corner vdd]
    set stop 2000.0
    set copies {}
    set measures {}
    set k 0
    foreach state $states {
        lassign $state when programs level
        lappend copies [dict create tag $k inputs $programs loads [list $out [lindex $loads 0]]]
        lappend measures [format "meas tran l%d avg i(vs_%d) from=1500n to=1990n" $k $k]
        foreach pin [dict keys $programs] {
            set node [string tolower $pin]_$k
            lappend measures [format "meas tran g%s avg i(v%s) from=1500n to=1990n" $node $node]
        }
        lappend measures [level_at o$k [string tolower $out]_$k 1990.0]
        incr k
    }
    # The inner nodes of series stacks settle over about a microsecond
    set text [deck "$cell leakage states" $corner $net $cell $copies $stop $measures 20.0]
    return [list [experiment $dir leakage $text [list ::ebbs::charac::read_leakage $states $out $vdd]]]
}

proc ::ebbs::charac::read_leakage {states out vdd log where} {
    set names {}
    set k 0
    foreach state $states {
        lappend names l$k o$k
        foreach pin [dict keys [lindex $state 1]] {
            lappend names g[string tolower $pin]_$k
        }
        incr k
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    set k 0
    foreach state $states {
        lassign $state when programs level
        expect_level $v o$k $level $vdd "$where, state $when"
        # All sources: the supply and each input held at its level
        set watts [expr {-$vdd * [dict get $v l$k]}]
        dict for {pin program} $programs {
            set final [lindex $program 0]
            foreach edge [lindex $program 1] {
                set final [lindex $edge 1]
            }
            set watts [expr {$watts - $final * $vdd * [dict get $v g[string tolower $pin]_$k]}]
        }
        lappend facts [list leakage $when] [expr {$watts * 1e9}]
        incr k
    }
    return $facts
}

# GATE ASSEMBLY
proc ::ebbs::charac::gate {dir corner net topo} {
    set cell [dict get $topo name]
    set pins [gate_pins $topo]
    set in [dict get $pins in]
    set out [dict get $pins out]
    set inverting [expr {[dict get $pins sense] eq "negative_unate"}]
    set experiments [gate_arcs $dir $corner $net $cell $pins]
    set states {}
    foreach level {0 1} {
        set when [expr {$level ? $in : "!$in"}]
        lappend states [list $when [list $in [list $level {}]] [expr {$inverting ? !$level : $level}]]
    }
    lappend experiments {*}[leakage $dir $corner $net $cell $states $out]
    return [list $experiments [list ::ebbs::charac::gate_result $topo $pins [dict get $corner vdd]]]
}

proc ::ebbs::charac::gate_result {topo pins vdd facts} {
    variable slews
    variable loads
    variable max_capacitance
    set in [dict get $pins in]
    set out [dict get $pins out]
    set arc [dict create pin $out related $in type combinational sense [dict get $pins sense] \
        slews $slews loads $loads]
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        dict set arc $table [grid $facts [list $table]]
    }
    set power [dict create pin $out related $in slews $slews loads $loads \
        rise [grid $facts {rise_power}] fall [grid $facts {fall_power}]]
    set result [dict create timing [list $arc] constraints {} power [list $power] ff {}]
    dict set result pins [dict create \
        $in [pin_caps $facts $in $vdd] \
        $out [dict create direction output function [dict get $pins function] max_capacitance $max_capacitance]]
    return [dict merge $result [leakage_result $facts]]
}

# A table of facts {NAME i j} as rows over slews and columns over loads
proc ::ebbs::charac::grid {facts prefix} {
    variable slews
    variable loads
    set rows {}
    foreach i [range [llength $slews]] {
        set row {}
        foreach j [range [llength $loads]] {
            set key [list {*}$prefix $i $j]
            if {![dict exists $facts $key]} {
                error "no $prefix at slew $i, load $j"
            }
            lappend row [dict get $facts $key]
        }
        lappend rows $row
    }
    return $rows
}

# Input capacitance from the charge at the second slew, over every copy that
# moved the pin: rise, fall and their mean
proc ::ebbs::charac::pin_caps {facts pin vdd {extra {}}} {
    set caps {}
    foreach edge {rise fall} {
        set sum 0.0
        set count 0
        dict for {key value} $facts {
            if {[lrange $key 0 3] eq [list pin_charge $pin $edge 1]} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {!$count} {
            error "no input charge of $pin on its $edge"
        }
        dict set caps $edge [expr {$sum / $count / $vdd * 1e12}]
    }
    return [dict merge [dict create direction input \
        capacitance [expr {([dict get $caps rise] + [dict get $caps fall]) / 2.0}] \
        rise_capacitance [dict get $caps rise] fall_capacitance [dict get $caps fall] \
        max_transition [lindex $::ebbs::charac::slews end]] $extra]
}

proc ::ebbs::charac::leakage_result {facts} {
    set list {}
    set sum 0.0
    dict for {key value} $facts {
        if {[lindex $key 0] eq "leakage"} {
            lappend list [dict create when [lindex $key 1] value $value]
            set sum [expr {$sum + $value}]
        }
    }
    if {![llength $list]} {
        error "no leakage state"
    }
    return [dict create leakage $list cell_leakage [expr {$sum / [llength $list]}]]
}

# FLIP-FLOP STATES

# Programs that store Q with a clock pulse and then hold the clock at
# CLOCKLEVEL and the synchronous inputs at LEVELS from 4.5 ns, with the
# clear pin released at 0.5 ns; every program starts low
proc ::ebbs::charac::state_programs {pins levels q clockLevel} {
    variable quick
    set clockEdges [list [list 2.5 1 $quick] [list 3.5 0 $quick]]
    if {$clockLevel} {
        lappend clockEdges [list 4.0 1 $quick]
    }
    set programs [dict create [dict get $pins clear] [list 0 [list [list 0.5 1 $quick]]] \
        [dict get $pins clock] [list 0 $clockEdges]]
    set loaded [load_levels $pins $q]
    foreach pin [data_pins $pins] {
        set edges {}
        set now 0
        foreach {t level} [list 0.5 [dict get $loaded $pin] 4.5 [dict get $levels $pin]] {
            if {$level != $now} {
                lappend edges [list $t $level $quick]
                set now $level
            }
        }
        dict set programs $pin [list 0 $edges]
    }
    return $programs
}

# Programs of a state in reset: the clear pin low throughout
proc ::ebbs::charac::reset_programs {pins levels clockLevel} {
    variable quick
    set programs [dict create [dict get $pins clear] {0 {}} \
        [dict get $pins clock] [list 0 [expr {$clockLevel ? [list [list 2.0 1 $quick]] : {}}]]]
    return [dict merge $programs [raised $levels 2.5]]
}

# Side states in which an input decides what the master takes, each
# {levels q}: the other synchronous inputs and the level Q holds, or an
# empty q where Q does not matter
proc ::ebbs::charac::pin_sides {pins pin} {
    set data [dict get $pins data]
    if {$pin eq $data} {
        return [list [list [dict remove [load_levels $pins 0] $pin] ""]]
    }
    if {[dict exists $pins scan_in] && $pin eq [dict get $pins scan_in]} {
        return [list [list [dict create $data 0 [dict get $pins scan_enable] 1] ""]]
    }
    if {[dict exists $pins scan_enable] && $pin eq [dict get $pins scan_enable]} {
        set scan [dict get $pins scan_in]
        return [list [list [dict create $data 0 $scan 1] ""] [list [dict create $data 1 $scan 0] ""]]
    }
    if {[dict exists $pins enable] && $pin eq [dict get $pins enable]} {
        return [list [list [dict create $data 1] 0] [list [dict create $data 0] 1]]
    }
    error "flip-flop: $pin is not a synchronous input"
}

# Side states of the setup and hold searches of PIN: those of the energy
# copies, with the other data input of a scan flip-flop at both levels, as
# its level moves the setup of D and SCD by over 5%
proc ::ebbs::charac::search_sides {pins pin} {
    set sides [lmap side [pin_sides $pins $pin] {lindex $side 0}]
    if {![dict exists $pins scan_enable]} {
        return $sides
    }
    set other [expr {$pin eq [dict get $pins data] ? [dict get $pins scan_in] : [dict get $pins data]}]
    if {$pin ni [list [dict get $pins data] [dict get $pins scan_in]]} {
        return $sides
    }
    set list {}
    foreach side $sides {
        foreach level {0 1} {
            lappend list [dict replace $side $other $level]
        }
    }
    return $list
}

# Side states of the clock pulse searches: those of the setup searches at
# both edges of their pin, each with Q at the level that the test starts
# from, in which an input decides what the master takes
proc ::ebbs::charac::pulse_sides {pins} {
    set out [dict get $pins out]
    set list {}
    foreach pin [data_pins $pins] {
        foreach side [search_sides $pins $pin] {
            foreach e {1 0} {
                set levels [dict merge $side [list $pin $e]]
                set state {}
                foreach name [data_pins $pins] {
                    dict set state $name [dict get $levels $name]
                }
                dict set state $out [lindex [expected $pins $levels $pin] 0]
                if {$state ni $list} {
                    lappend list $state
                }
            }
        }
    }
    return $list
}

# A pulse side state as {levels q level mode}: the input levels, the level
# Q starts from, the level it must end at, and how a pass is judged
proc ::ebbs::charac::pulse_state {pins side} {
    set out [dict get $pins out]
    if {![dict exists $side $out]} {
        error "pulse side state {$side} gives no level of $out"
    }
    set q [dict get $side $out]
    set levels [dict remove $side $out]
    foreach pin [data_pins $pins] {
        if {![dict exists $levels $pin]} {
            error "pulse side state {$side} gives no level of $pin"
        }
    }
    set level [next_state $pins $levels $q]
    list $levels $q $level [expr {$level == $q ? "glitch" : "pushout"}]
}

# Input states of the leakage table: every state of the synchronous inputs,
# or for scan those of D with SCE low and of SCD with SCE high, as the kit
# lists them
proc ::ebbs::charac::leakage_inputs {pins} {
    if {![dict exists $pins scan_enable]} {
        return [data_states $pins]
    }
    set list {}
    foreach level {0 1} {
        lappend list [load_levels $pins $level]
    }
    foreach level {0 1} {
        set levels [load_levels $pins 0]
        dict set levels [dict get $pins scan_in] $level
        dict set levels [dict get $pins scan_enable] 1
        lappend list $levels
    }
    return $list
}

# Leakage states of a flip-flop: reset states, then every clock level,
# input state and stored level with the clear pin high
proc ::ebbs::charac::flop_states {pins} {
    dict with pins {}
    set states {}
    foreach c {0 1} {
        foreach d {0 1} {
            set levels [load_levels $pins $d]
            set when [condition [dict merge [list $clock $c] $levels [list $clear 0 $out 0]]]
            lappend states [list $when [reset_programs $pins $levels $c] 0]
        }
    }
    foreach c {0 1} {
        foreach levels [leakage_inputs $pins] {
            foreach q {0 1} {
                set when [condition [dict merge [list $clock $c] $levels [list $clear 1 $out $q]]]
                lappend states [list $when [state_programs $pins $levels $q $c] $q]
            }
        }
    }
    return $states
}

# FLIP-FLOP TIMING

# Side states of the clock arcs: pairs of input states, the first storing
# a 1 over a 0 and the second a 0 over a 1
proc ::ebbs::charac::clock_sides {pins} {
    set rises {}
    set falls {}
    foreach levels [data_states $pins] {
        if {[next_state $pins $levels 0] == 1} {
            lappend rises $levels
        }
        if {[next_state $pins $levels 1] == 0} {
            lappend falls $levels
        }
    }
    if {![llength $rises] || [llength $rises] != [llength $falls]} {
        error "flip-flop: [llength $rises] input states store a 1 and [llength $falls] store a 0"
    }
    return [lmap rise $rises fall $falls {list $rise $fall}]
}

# Side states of the clear arcs: each clock level with each input state
proc ::ebbs::charac::clear_sides {pins} {
    set sides {}
    foreach clockLevel {0 1} {
        foreach levels [data_states $pins] {
            lappend sides [list $clockLevel $levels]
        }
    }
    return $sides
}

# Clock and clear arcs of one slew. Where an arc has several side states, a
# short probe deck at one load times them all and the tables are measured
# for the slowest alone, because a copy of each state at every load would
# make the clear deck of SDFFR_X1 eighty copies long. The states differ
# ahead of the master write gate, by about 1% of the delay in DFFR_X1, so
# the slowest at the probe load may trail another by that much elsewhere.
# The probe runs at the slowest slew alone, where the states differ most.
# In a run at tt with a probe at every slew, each slew of the three
# flip-flops picked the state picked at the slowest, or one within 0.1 ps
# of it.

# Full arc decks by the settle time of their loads, as pairs of a settle
# time and the indexes of the loads, so that light loads do not run through
# the tail of the heaviest. At ss the arc energies of DFFR_X1 moved by at
# most 1.3% when every load had 16 ns. After 8 ns the rising energy at
# 0.3 pF was still 10% short, and that of INV_X1 24%.
proc ::ebbs::charac::load_groups {loads settle} {
    if {[llength $settle] != [llength $loads]} {
        error "arc decks: [llength $settle] settle times for [llength $loads] loads"
    }
    set groups {}
    foreach wait $settle j [range [llength $loads]] {
        if {![string is double -strict $wait] || $wait <= 0} {
            error "arc decks: settle time '$wait' at load $j is not a positive number"
        }
        dict lappend groups $wait $j
    }
    return $groups
}

# Settle times and loads of the decks of one arc, full or probe
proc ::ebbs::charac::arc_groups {full} {
    variable loads
    variable settle
    variable probe_settle
    variable probe_load
    if {$full} {
        return [load_groups $loads $settle]
    }
    return [list $probe_settle $probe_load]
}

# Clock arcs: Q rises on the first measured clock edge and falls on the
# second. SIDES are pairs of input states; MODE is full or probe.
proc ::ebbs::charac::clock_deck {dir corner net cell pins i sides mode} {
    variable slews
    variable quick
    variable margin
    set clock [dict get $pins clock]
    set out [dict get $pins out]
    set slew [lindex $slews $i]
    set r [ramp $slew]
    set full [expr {$mode eq "full"}]
    set experiments {}
    foreach {wait js} [arc_groups $full] {
        set hold [expr {$r + $wait}]
        set t1 [expr {4.5 + $r / 2.0}]
        set t2 [expr {$t1 + 2 * $hold}]
        set stop [expr {$t2 + $hold}]
        set change [expr {$t1 + $hold + $r / 2.0 + 0.5}]
        set windows {}
        foreach {edge t direction} [list a $t1 rise b $t2 fall] {
            lappend windows [list $edge $t $direction [expr {$t - $r / 2.0 - $margin}] [expr {$t + $hold - $r / 2.0 - $margin}]]
        }
        set programs {}
        foreach side $sides {
            lassign $side rise fall
            set inputs [raised $rise 2.0]
            dict for {pin level} $fall {
                if {$level != [dict get $rise $pin]} {
                    set edges [lindex [dict get $inputs $pin] 1]
                    dict set inputs $pin [list 0 [concat $edges [list [list $change $level $quick]]]]
                }
            }
            dict set inputs [dict get $pins clear] [list 0 [list [list 0.5 1 $quick]]]
            dict set inputs $clock [list 0 [list [list $t1 1 $slew] [list [expr {$t1 + $hold}] 0 $slew] [list $t2 1 $slew]]]
            lappend programs $inputs
        }
        lappend experiments [arc_experiment $dir $corner $net $cell clock $i $programs $out $windows $r $stop $js $full]
    }
    return $experiments
}

# Clear arcs: Q holds a 1, the other inputs take the side state, then the
# clear pin falls. SIDES are {clock-level input-state}.
proc ::ebbs::charac::clear_deck {dir corner net cell pins i sides mode} {
    variable slews
    variable quick
    variable margin
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set out [dict get $pins out]
    set slew [lindex $slews $i]
    set r [ramp $slew]
    set full [expr {$mode eq "full"}]
    set experiments {}
    foreach {wait js} [arc_groups $full] {
        set hold [expr {$r + $wait}]
        set t1 [expr {7.0 + $r / 2.0}]
        set stop [expr {$t1 + $hold}]
        set windows [list [list a $t1 fall [expr {$t1 - $r / 2.0 - $margin}] [expr {$stop - $margin}]]]
        set programs {}
        foreach side $sides {
            lassign $side clockLevel levels
            set clockEdges [list [list 2.5 1 $quick] [list 4.0 0 $quick]]
            if {$clockLevel} {
                lappend clockEdges [list 5.0 1 $quick]
            }
            set inputs [dict create $clear [list 0 [list [list 0.5 1 $quick] [list $t1 0 $slew]]] \
                $clock [list 0 $clockEdges]]
            dict for {pin level} [load_levels $pins 1] {
                set final [dict get $levels $pin]
                dict set inputs $pin [list $level [expr {$final != $level ? [list [list 6.0 $final $quick]] : {}}]]
            }
            lappend programs $inputs
        }
        lappend experiments [arc_experiment $dir $corner $net $cell clear $i $programs $out $windows $r $stop $js $full]
    }
    return $experiments
}

# One deck of arc copies, each PROGRAM at the loads of indexes JS, read by
# the full or the probe reader
proc ::ebbs::charac::arc_experiment {dir corner net cell arc i programs out windows r stop js full} {
    variable slews
    variable loads
    variable arc_step
    set vdd [dict get $corner vdd]
    set copies {}
    set measures {}
    foreach inputs $programs s [range [llength $programs]] {
        foreach j $js {
            set tag ${s}_$j
            lappend copies [dict create tag $tag inputs $inputs loads [list $out [lindex $loads $j]]]
            lappend measures {*}[edge_lines $tag [string tolower $out]_$tag $windows $r $vdd $full]
        }
    }
    set slew [lindex $slews $i]
    set tags [range [llength $programs]]
    if {$full} {
        set text [deck "$cell $arc arcs at slew $slew ns, loads [lmap j $js {lindex $loads $j}] pF" \
            $corner $net $cell $copies $stop $measures $arc_step]
        return [experiment $dir $arc${i}_[lindex $js 0] $text [list ::ebbs::charac::read_flop_edges $arc $i $windows $vdd $tags $js]]
    }
    set text [deck "$cell $arc arcs at slew $slew ns, probe" $corner $net $cell $copies $stop $measures $arc_step]
    return [experiment $dir probe_$arc$i $text [list ::ebbs::charac::read_probe $arc $i $windows $vdd $tags]]
}

# Control lines of a copy's measured edges: the level before and after and
# the delay, and in full the slew and the energy window too
proc ::ebbs::charac::edge_lines {tag node windows r vdd full} {
    set lines {}
    foreach window $windows {
        lassign $window edge t direction from to
        set after [expr {$t - $r / 2.0}]
        lappend lines [level_at w$edge$tag $node $from]
        lappend lines [crossing t$edge$tag $node [expr {$vdd / 2.0}] $direction $after]
        if {$full} {
            lappend lines {*}[slew_lines s$edge$tag $node $direction $after $vdd]
            lappend lines {*}[window e$edge$tag $tag $from $to]
        }
        lappend lines [level_at v$edge$tag $node $to]
    }
    return $lines
}

# Delays of a probe deck: {probe ARC SIDE DIR I} for each side state
proc ::ebbs::charac::read_probe {arc i edges vdd sides log where} {
    variable probe_load
    set names {}
    foreach side $sides {
        foreach edge $edges {
            set e [lindex $edge 0]
            lappend names w$e${side}_$probe_load t$e${side}_$probe_load v$e${side}_$probe_load
        }
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    foreach side $sides {
        set tag ${side}_$probe_load
        foreach edge $edges {
            lassign $edge e t dir
            set rising [expr {$dir eq "rise"}]
            expect_level $v w$e$tag [expr {!$rising}] $vdd "$where, copy $tag before its edge"
            expect_level $v v$e$tag $rising $vdd "$where, copy $tag after its edge"
            lappend facts [list probe $arc $side $dir $i] [expr {[dict get $v t$e$tag] * 1e9 - $t}]
        }
    }
    return $facts
}

# The side state of the greatest probed delay of an arc at slew I
proc ::ebbs::charac::choose {facts arc count dir i} {
    set delays {}
    foreach side [range $count] {
        dict set delays $side [dict get $facts [list probe $arc $side $dir $i]]
    }
    return [lindex [::ebbs::spice::worst $delays max] 0]
}

# First decks of the clock and clear arcs: in full where an arc has one
# side state, else the probe at the slowest slew
proc ::ebbs::charac::flop_arcs {dir corner net cell pins} {
    variable slews
    variable loads
    index_step slews $slews
    index_step loads $loads
    set last [expr {[llength $slews] - 1}]
    set experiments {}
    foreach deck {clock_deck clear_deck} sides [list [clock_sides $pins] [clear_sides $pins]] {
        foreach i [range [llength $slews]] {
            if {[llength $sides] == 1} {
                lappend experiments {*}[$deck $dir $corner $net $cell $pins $i $sides full]
            } elseif {$i == $last} {
                lappend experiments {*}[$deck $dir $corner $net $cell $pins $i $sides probe]
            }
        }
    }
    return $experiments
}

# Full decks of the probed arcs at their slowest side states, once the
# probes are in FACTS
proc ::ebbs::charac::flop_chosen {dir corner net cell pins facts} {
    variable slews
    set last [expr {[llength $slews] - 1}]
    set clockSides [clock_sides $pins]
    set clearSides [clear_sides $pins]
    set experiments {}
    if {[llength $clockSides] > 1} {
        set rise [lindex $clockSides [choose $facts clock [llength $clockSides] rise $last] 0]
        set fall [lindex $clockSides [choose $facts clock [llength $clockSides] fall $last] 1]
        foreach i [range [llength $slews]] {
            lappend experiments {*}[clock_deck $dir $corner $net $cell $pins $i [list [list $rise $fall]] full]
        }
    }
    if {[llength $clearSides] > 1} {
        set side [lindex $clearSides [choose $facts clear [llength $clearSides] fall $last]]
        foreach i [range [llength $slews]] {
            lappend experiments {*}[clear_deck $dir $corner $net $cell $pins $i [list $side] full]
        }
    }
    return $experiments
}

# Delays, slews and energies of the measured edges of a clock or clear deck.
# EDGES: {name time direction from to} each; SIDES: tag prefixes of side
# states; JS: indexes of the deck's loads
proc ::ebbs::charac::read_flop_edges {arc i edges vdd sides js log where} {
    variable loads
    set names {}
    foreach side $sides {
        foreach j $js {
            set tag ${side}_$j
            foreach edge $edges {
                set e [lindex $edge 0]
                lappend names w$e$tag t$e$tag s$e${tag}lo s$e${tag}hi qe$e$tag ie$e$tag v$e$tag
            }
        }
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    foreach side $sides {
        foreach j $js {
            set load [lindex $loads $j]
            set tag ${side}_$j
            foreach edge $edges {
                lassign $edge e t dir from to
                set rising [expr {$dir eq "rise"}]
                expect_level $v w$e$tag [expr {!$rising}] $vdd "$where, copy $tag before its edge"
                expect_level $v v$e$tag $rising $vdd "$where, copy $tag after its edge"
                set energy [energy $v e$e$tag $from $to $vdd]
                if {$rising} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                set key [list $arc $side $dir]
                lappend facts [list $key cell $i $j] [expr {[dict get $v t$e$tag] * 1e9 - $t}]
                lappend facts [list $key transition $i $j] [expr {abs([dict get $v s$e${tag}hi] - [dict get $v s$e${tag}lo]) * 1e9}]
                lappend facts [list $key power $i $j] $energy
            }
        }
    }
    return $facts
}


# Pin energies and charges: each copy holds a state and moves one pin up,
# then down, with Q standing. An entry is {pin when level program}.
proc ::ebbs::charac::flop_pin_copies {pins} {
    dict with pins {}
    set copies {}

    # Clock, with Q at the level that D loads
    foreach level {0 1} {
        set levels [load_levels $pins $level]
        set when [condition [dict merge [list $clear 1] $levels [list $out $level]]]
        lappend copies [list $clock $when $level [state_programs $pins $levels $level 0]]
    }

    # Each synchronous input where it decides what the master takes, with
    # the clock low and high, and in reset
    foreach pin [data_pins $pins] {
        foreach side [pin_sides $pins $pin] {
            lassign $side levels q
            set levels [dict merge $levels [list $pin 0]]
            set level [expr {$q eq "" ? 0 : $q}]
            foreach clockLevel {0 1} {
                set state [dict merge [list $clock $clockLevel $clear 1] [dict remove $levels $pin]]
                if {$q ne ""} {
                    dict set state $out $q
                }
                lappend copies [list $pin [condition $state] $level [state_programs $pins $levels $level $clockLevel]]
            }
        }
        set program [dict create $clear {0 {}} $clock {0 {}}]
        foreach other [data_pins $pins] {
            dict set program $other {0 {}}
        }
        lappend copies [list $pin "!$clear" 0 $program]
    }

    # Clear, at each clock level and with D at each level
    foreach clockLevel {0 1} {
        foreach level {0 1} {
            set levels [load_levels $pins $level]
            set when [condition [dict merge [list $clock $clockLevel] $levels]]
            lappend copies [list $clear $when 0 [reset_programs $pins $levels $clockLevel]]
        }
    }
    return $copies
}

proc ::ebbs::charac::flop_pin_decks {dir corner net cell pins} {
    variable slews
    variable loads
    variable pin_settle
    variable margin
    set vdd [dict get $corner vdd]
    set out [dict get $pins out]
    set plan [flop_pin_copies $pins]
    set experiments {}
    foreach slew $slews i [range [llength $slews]] {
        set r [ramp $slew]
        set hold [expr {$r + $pin_settle}]
        set ta [expr {7.0 + $r / 2.0}]
        set tb [expr {$ta + $hold}]
        set stop [expr {$tb + $hold}]
        set windows [list a $ta [expr {$ta - $r / 2.0 - $margin}] [expr {$tb - $r / 2.0 - $margin}] \
            b $tb [expr {$tb - $r / 2.0 - $margin}] [expr {$stop - $margin}]]
        set copies {}
        set measures {}
        foreach entry $plan k [range [llength $plan]] {
            lassign $entry pin when level program
            set edges [expr {[dict exists $program $pin] ? [lindex [dict get $program $pin] 1] : {}}]
            dict set program $pin [list 0 [concat $edges [list [list $ta 1 $slew] [list $tb 0 $slew]]]]
            lappend copies [dict create tag $k inputs $program loads [list $out [lindex $loads 0]]]
            set node [string tolower $out]_$k
            foreach {edge t from to} $windows {
                lappend measures [level_at w$edge$k $node $from] [level_at v$edge$k $node $to]
                lappend measures {*}[window e$edge$k $k $from $to]
                lappend measures {*}[input_window p$edge$k v[string tolower $pin]_$k $from $to]
            }
        }
        set text [deck "$cell pin energies at slew $slew ns" $corner $net $cell $copies $stop $measures]
        lappend experiments [experiment $dir pins$i $text [list ::ebbs::charac::read_flop_pins $plan $i $windows $vdd]]
    }
    return $experiments
}

proc ::ebbs::charac::read_flop_pins {plan i windows vdd log where} {
    set names {}
    foreach entry $plan k [range [llength $plan]] {
        foreach {edge t from to} $windows {
            lappend names w$edge$k v$edge$k qe$edge$k ie$edge$k cp$edge$k jp$edge$k
        }
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    foreach entry $plan k [range [llength $plan]] {
        lassign $entry pin when level
        foreach {edge t from to} $windows {
            foreach name [list w$edge$k v$edge$k] {
                expect_level $v $name $level $vdd "$where, $pin when $when"
            }
            set dir [expr {$edge eq "a" ? "rise" : "fall"}]
            lappend facts [list pinpower $pin $when $dir $i] [energy $v e$edge$k $from $to $vdd]
            lappend facts [list pin_charge $pin $dir $i $k] [expr {abs([input_charge $v p$edge$k $from $to])}]
        }
    }
    return $facts
}


# CONSTRAINT SEARCHES
# A search finds the least offset at which the flip-flop still stores what
# it must, with at most the allowed push-out of its clock-to-Q, or, where
# it must keep the level Q holds, with no excursion of Q over a tenth of the
# supply. A search first scans the kind's whole range or, at the outer
# clock slews, a window around the limit found at the middle one; each
# later round splits the step where the tests start to pass.
#
# The tests of several searches run one after another on a single copy of
# the cell, each after a clock pulse that sets its own start state. Copies
# side by side with staggered edges would each take the time steps of all
# the others, and every copy pays for the expansion of the kit's device
# models, which costs about as much as its transient.

proc ::ebbs::charac::search_range {kind r} {
    switch -- $kind {
        setup - recovery {return {-1.0 3.0}}
        hold - removal {return {-2.0 2.0}}
        clock_high - clock_low - clear_low {return [list 0.01 [expr {$r + 1.0}]]}
    }
    error "search: unknown kind '$kind'"
}

proc ::ebbs::charac::linspace {lo hi n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {
        lappend list [expr {$lo + ($hi - $lo) * $k / ($n - 1.0)}]
    }
    return $list
}

# What a setup or hold test of PIN must show when the synchronous inputs
# are at LEVELS at the clock edge: {q level mode}, with q the level Q holds
# before the edge
proc ::ebbs::charac::expected {pins levels pin} {
    set low [next_state $pins $levels 0]
    if {$low == [next_state $pins $levels 1]} {
        return [list [expr {!$low}] $low pushout]
    }

    # The flip-flop keeps its level, so Q starts against what the pin's
    # other level would store, and a late change shows as a glitch
    set other [dict merge $levels [list $pin [expr {![dict get $levels $pin]}]]]
    set stored [next_state $pins $other 0]
    if {$stored != [next_state $pins $other 1]} {
        error "flip-flop: neither level of $pin loads a value"
    }
    return [list [expr {!$stored}] [expr {!$stored}] glitch]
}

# Waveforms that tests append to, each PIN {initial edges level}
proc ::ebbs::charac::wave_to {wavesVar pin t level slew} {
    upvar 1 $wavesVar waves
    lassign [dict get $waves $pin] initial edges now
    if {$level != $now} {
        lappend edges [list $t $level $slew]
        dict set waves $pin [list $initial $edges $level]
    }
}

proc ::ebbs::charac::wave_levels {wavesVar levels t} {
    upvar 1 $wavesVar waves
    variable quick
    dict for {pin level} $levels {
        wave_to waves $pin $t $level $quick
    }
}

# The last edge of PIN ends a pulse that may be shorter than its ramps
proc ::ebbs::charac::clip_last {wavesVar pin} {
    upvar 1 $wavesVar waves
    lassign [dict get $waves $pin] initial edges now
    lset edges end 3 clipped
    dict set waves $pin [list $initial $edges $now]
}

# One test at offset X from time START, appended to WAVES. Returns
# {tref level direction mode from end}: the edge that Q follows, the level
# Q must end at, how a pass is judged, and the window over which Q is read.
proc ::ebbs::charac::test {wavesVar pins search side x start} {
    upvar 1 $wavesVar waves
    variable quick
    variable observe
    variable steady
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set kind [dict get $search kind]
    set pin [dict get $search pin]
    set e [dict get $search edge]
    set cs [dict get $search cslew]
    set rs [dict get $search rslew]
    set rc [ramp $cs]
    set rr [ramp $rs]
    set a $start
    set mode pushout

    wave_to waves $clock [expr {$a + 0.1}] 0 $quick
    wave_to waves $clear [expr {$a + 0.1}] [expr {$kind ni {recovery removal}}] $quick
    switch -- $kind {
        setup - hold - recovery - removal {
            if {$kind in {setup hold}} {
                set at [dict merge $side [list $pin [expr {$kind eq "setup" ? $e : !$e}]]]
                lassign [expected $pins $at $pin] q level mode
                wave_levels waves [load_levels $pins $q] [expr {$a + 0.2}]
                set pulse [expr {$a + 0.2 + $steady}]
                wave_to waves $clock $pulse 1 $quick
                wave_to waves $clock [expr {$pulse + 1.0}] 0 $quick
                wave_levels waves [dict merge $side [list $pin [expr {!$e}]]] [expr {$pulse + 1.5}]
                set ready [expr {$pulse + 1.5 + $steady}]
            } else {
                wave_levels waves [load_levels $pins 1] [expr {$a + 0.2}]
                set ready [expr {$a + 0.2 + $steady}]
                set level [expr {$kind eq "recovery"}]
                set mode [expr {$level ? "pushout" : "glitch"}]
            }
            if {$kind in {setup recovery}} {
                set tc [expr {$ready + max($rr / 2.0, $x + $rc / 2.0)}]
                set moved [expr {$tc - $x}]
            } else {
                set tc [expr {$ready + max($rr / 2.0, $rc / 2.0 - $x)}]
                set moved [expr {$tc + $x}]
            }
            wave_to waves $pin $moved $e $cs
            wave_to waves $clock $tc 1 $rs
            set tref $tc
            set from [expr {min($tc - $rr / 2.0, $moved - $rc / 2.0)}]
            set last [expr {max($tc + $rr / 2.0, $moved + $rc / 2.0)}]
        }
        clock_high {
            lassign [pulse_state $pins $side] levels q level mode
            wave_levels waves [load_levels $pins $q] [expr {$a + 0.2}]
            set pulse [expr {$a + 0.2 + $steady}]
            wave_to waves $clock $pulse 1 $quick
            wave_to waves $clock [expr {$pulse + 1.0}] 0 $quick
            wave_levels waves $levels [expr {$pulse + 1.5}]
            set tc [expr {$pulse + 1.5 + $steady + $rr / 2.0}]
            wave_to waves $clock $tc 1 $rs
            wave_to waves $clock [expr {$tc + $x}] 0 $rs
            clip_last waves $clock
            set tref $tc
        }
        clock_low {
            # the inputs move while the master is shut, so the low pulse alone writes it
            lassign [pulse_state $pins $side] levels q level mode
            wave_levels waves [load_levels $pins $q] [expr {$a + 0.2}]
            set pulse [expr {$a + 0.2 + $steady}]
            wave_to waves $clock $pulse 1 $quick
            wave_levels waves $levels [expr {$pulse + 1.0}]
            set tc [expr {$pulse + 1.0 + $steady + $rr / 2.0}]
            wave_to waves $clock $tc 0 $rs
            wave_to waves $clock [expr {$tc + $x}] 1 $rs
            clip_last waves $clock
            set tref [expr {$tc + $x}]
        }
        clear_low {
            wave_levels waves [load_levels $pins 1] [expr {$a + 0.2}]
            set pulse [expr {$a + 0.2 + $steady}]
            wave_to waves $clock $pulse 1 $quick
            if {![dict exists $side $clock] || ![dict get $side $clock]} {
                wave_to waves $clock [expr {$pulse + 1.0}] 0 $quick
            }
            set tc [expr {$pulse + 1.5 + $rr / 2.0}]
            wave_to waves $clear $tc 0 $rs
            wave_to waves $clear [expr {$tc + $x}] 1 $rs
            clip_last waves $clear
            set tref $tc
            set level 0
        }
        default {
            error "search: unknown kind '$kind'"
        }
    }
    if {$kind in {clock_high clock_low clear_low}} {
        set from [expr {$tc - $rr / 2.0}]
        set last [expr {$tc + $x + $rr / 2.0}]
    }
    return [list $tref $level [expr {$level ? "rise" : "fall"}] $mode $from [expr {$last + $observe}]]
}

# Offsets of a search's round: the whole range first, or the ends of a
# window; an end that is not yet known; then new points inside the step
# where the tests start to pass
proc ::ebbs::charac::search_offsets {search} {
    variable first_points
    variable points
    set lo [dict get $search lo]
    set hi [dict get $search hi]
    set low [dict get $search low]
    set high [dict get $search high]
    if {!$low && !$high} {
        return [expr {[dict get $search width] > 0 ? [list $lo $hi] : [linspace $lo $hi $first_points]}]
    }
    if {!$low} {
        return [list $lo]
    }
    if {!$high} {
        return [list $hi]
    }
    return [lrange [linspace $lo $hi [expr {$points + 2}]] 1 end-1]
}

# One deck with the tests of SEARCHES chained on one copy. The first round
# of a search opens with a test far from the limit for each side state,
# whose clock-to-Q is the reference for the push-out of every later test.
proc ::ebbs::charac::search_deck {dir corner net cell pins searches name} {
    variable loads
    variable search_step
    set vdd [dict get $corner vdd]
    set load [lindex $loads 0]
    set first [lindex $searches 0]
    if {[dict exists $first load]} {
        set load [dict get $first load]
    }
    foreach search $searches {
        if {([dict exists $search load] ? [dict get $search load] : [lindex $loads 0]) != $load} {
            error "search deck $name: searches with different loads share one copy"
        }
    }
    set out [dict get $pins out]
    set node [string tolower $out]_0
    set waves {}
    foreach pin [dict values [dict remove $pins out]] {
        dict set waves $pin {0 {} 0}
    }
    set t 0.5
    set k 0
    set measures {}
    set plan {}
    foreach search $searches {
        set sides [dict get $search sides]
        set offsets [search_offsets $search]
        set tests {}
        set reference [dict get $search reference]
        if {[dict get $search round] == 0} {
            set reference [lrepeat [llength $sides] ""]
            foreach s [range [llength $sides]] {
                lappend tests [list far $s [expr {[dict get $search hi] + 1.0}]]
            }
        }
        foreach x $offsets n [range [llength $offsets]] {
            foreach s [range [llength $sides]] {
                lappend tests [list $n $s $x]
            }
        }
        set entries {}
        foreach entry $tests {
            lassign $entry n s x
            lassign [test waves $pins $search [lindex $sides $s] $x $t] tref level direction mode from end
            lappend measures [level_at v$k $node [expr {$end - 0.05}]]
            if {$mode eq "pushout"} {
                set after [expr {$tref - [ramp [dict get $search rslew]] / 2.0}]
                lappend measures [crossing t$k $node [expr {$vdd / 2.0}] $direction $after]
            } else {
                lappend measures [format "meas tran m%d %s v(%s) from=%.6fn to=%.6fn" \
                    $k [expr {$level ? "min" : "max"}] $node $from [expr {$end - 0.05}]]
            }
            lappend entries [list $k $n $s $tref $level $mode $end]
            incr k
            set t $end
        }
        lappend plan [dict create key [dict get $search key] offsets $offsets reference $reference tests $entries]
    }
    set inputs [dict map {pin wave} $waves {lrange $wave 0 1}]
    set copy [dict create tag 0 inputs $inputs loads [list $out $load]]
    set text [deck "$cell searches $name" $corner $net $cell [list $copy] [expr {$t + 0.1}] $measures $search_step]
    return [experiment $dir $name $text [list ::ebbs::charac::read_search $plan $vdd]]
}

# Pass or fail of each offset of each search of a deck, where a pass needs
# every side state to pass; returns {search KEY} {offsets passes reference}
proc ::ebbs::charac::read_search {plan vdd log where} {
    variable pushout
    set names {}
    set optional {}
    foreach entry $plan {
        foreach test [dict get $entry tests] {
            lassign $test k n s tref level mode end
            lappend names v$k
            if {$mode eq "glitch"} {
                lappend names m$k
            } else {
                lappend optional t$k
            }
        }
    }
    set v [::ebbs::spice::values $log $names $where $optional]
    set facts {}
    foreach entry $plan {
        set key [dict get $entry key]
        set reference [dict get $entry reference]
        set passes [lrepeat [llength [dict get $entry offsets]] ""]
        foreach test [dict get $entry tests] {
            lassign $test k n s tref level mode end
            set final [dict get $v v$k]
            set right [expr {$level ? $final > 0.9 * $vdd : $final < 0.1 * $vdd}]
            set delay ""
            if {$mode eq "glitch"} {
                set m [dict get $v m$k]
                set pass [expr {$right && ($level ? $m > 0.9 * $vdd : $m < 0.1 * $vdd)}]
            } else {
                set t [dict get $v t$k]
                set pass [expr {$right && $t ne "" && $t * 1e9 < $end}]
                if {$pass} {
                    set delay [expr {$t * 1e9 - $tref}]
                }
            }
            if {$n eq "far"} {
                if {!$pass} {
                    error "$where: search $key, side $s: the test far from the limit does not store its value"
                }
                lset reference $s $delay
                continue
            }
            if {$pass && $mode eq "pushout"} {
                set pass [expr {$delay <= $pushout * [lindex $reference $s]}]
            }
            if {!$pass} {
                lset passes $n 0
            } elseif {[lindex $passes $n] eq ""} {
                lset passes $n 1
            }
        }
        if {"" in $passes} {
            error "$where: search $key has an offset that no test ran"
        }
        lappend facts [list search $key] [list [dict get $entry offsets] $passes $reference]
    }
    return $facts
}

# Next state of a search from one round, as {lo hi low high done}: low and
# high say whether lo is known to fail and hi to pass. A pass below a
# failure does not count. Where every offset fails, or every one passes, a
# window moves on by its width within the kind's range, and a scan of the
# whole range fails. That holds for pulses too, whose range starts near
# zero width. The step at which a search stops shrinks for limits near
# zero, so that 30% short of the limit still fails.
proc ::ebbs::charac::narrow {search offsets passes} {
    variable resolution
    variable fine
    set key [dict get $search key]
    lassign [dict get $search range] bottom top
    set list $offsets
    set results $passes
    if {[dict get $search low]} {
        set list [linsert $list 0 [dict get $search lo]]
        set results [linsert $results 0 0]
    }
    if {[dict get $search high]} {
        lappend list [dict get $search hi]
        lappend results 1
    }
    set width [dict get $search width]
    if {![lindex $results end]} {
        set last [lindex $list end]
        if {$width <= 0 || $last >= $top} {
            error "search $key: no offset up to $last ns stores the value"
        }
        return [dict create lo $last hi [expr {min($last + $width, $top)}] low 1 high 0 done 0]
    }
    set failures [lsearch -all -exact $results 0]
    if {![llength $failures]} {
        set first [lindex $list 0]
        if {$width > 0 && $first > $bottom} {
            return [dict create lo [expr {max($first - $width, $bottom)}] hi $first low 0 high 1 done 0]
        }
        error "search $key: every offset down to $first ns stores the value"
    }
    set k [lindex $failures end]
    set lo [lindex $list $k]
    set hi [lindex $list $k+1]
    if {[dict exists $search resolution]} {
        set resolution [dict get $search resolution]
    }
    set step [expr {min($resolution, max($fine, 0.2 * min(abs($lo), abs($hi))))}]
    return [dict create lo $lo hi $hi low 1 high 1 done [expr {$hi - $lo < $step}]]
}

# A search whose anchor, the same check at the middle clock slew, is done
# starts in a window around the anchor's limit
proc ::ebbs::charac::release {searches} {
    variable window
    set limits {}
    foreach search $searches {
        if {[dict get $search done]} {
            dict set limits [list [dict get $search cell] [dict get $search key]] [dict get $search hi]
        }
    }
    set list {}
    foreach search $searches {
        set anchor [list [dict get $search cell] [dict get $search anchor]]
        if {[dict get $search waiting] && [dict exists $limits $anchor]} {
            lassign [dict get $search range] bottom top
            set limit [dict get $limits $anchor]
            dict set search lo [expr {max($limit - $window, $bottom)}]
            dict set search hi [expr {min($limit + $window, $top)}]
            dict set search width [expr {2 * $window}]
            dict set search waiting 0
        }
        lappend list $search
    }
    return $list
}

# Searches after one round: each open one narrowed by its results in
# FOUND, keyed {search KEY} under its cell's owner {search CELL}, with its
# reference kept; then those whose anchor is done are released. Returns the
# searches and the limits that this round settled, {CELL KEY} -> limit.
proc ::ebbs::charac::advance {searches found} {
    set next {}
    set settled {}
    foreach search $searches {
        if {[dict get $search done] || [dict get $search waiting]} {
            lappend next $search
            continue
        }
        set owner [list search [dict get $search cell]]
        set key [list search [dict get $search key]]
        if {![dict exists $found $owner $key]} {
            error "search [dict get $search key] of [dict get $search cell]: no result this round"
        }
        lassign [dict get $found $owner $key] offsets passes reference
        set search [dict merge $search [narrow $search $offsets $passes]]
        dict set search reference $reference
        dict incr search round
        if {[dict get $search done]} {
            dict set settled [list [dict get $search cell] [dict get $search key]] [dict get $search hi]
        }
        lappend next $search
    }
    list [release $next] $settled
}

# Searches that still need a deck
proc ::ebbs::charac::open_searches {searches} {
    set list {}
    foreach search $searches {
        if {![dict get $search done] && ![dict get $search waiting]} {
            lappend list $search
        }
    }
    return $list
}

# Run the searches of JOBS to their limits, one deck a search and round,
# every job's decks in one pool. A job is a dict of dir corner net cell
# pins searches and a tag that tells apart two jobs of one cell; returns
# the settled searches of each job in order.
proc ::ebbs::charac::run_searches {jobs} {
    variable max_rounds
    set all {}
    foreach job $jobs {
        foreach search [dict get $job searches] {
            lappend all [dict replace $search cell [dict get $job tag]]
        }
    }
    for {set round 0} {[llength [open_searches $all]]} {incr round} {
        if {$round >= $max_rounds} {
            error "searches still open after $max_rounds rounds"
        }
        set experiments {}
        foreach job $jobs {
            set tag [dict get $job tag]
            set k 0
            foreach search [open_searches $all] {
                if {[dict get $search cell] ne $tag} {
                    continue
                }
                dict with job {
                    set e [search_deck $dir $corner $net $cell $pins [list $search] search${k}_r$round]
                }
                lappend experiments [list {*}$e [list search $tag]]
                incr k
            }
        }
        lassign [advance $all [run $experiments]] all
    }
    lmap job $jobs {
        set tag [dict get $job tag]
        set list {}
        foreach search $all {
            if {[dict get $search cell] eq $tag} {
                lappend list $search
            }
        }
        set list
    }
}

# A search that starts over its kind's whole range. FIELDS hold pin kind
# edge cslew rslew sides and the indexes ci rj; an anchor keeps it waiting.
proc ::ebbs::charac::new_search {fields {anchor ""}} {
    set key [list {*}[lmap name {pin kind edge ci rj} {dict get $fields $name}]]
    set range [search_range [dict get $fields kind] [ramp [dict get $fields cslew]]]
    dict merge $fields [dict create key $key range $range lo [lindex $range 0] hi [lindex $range 1] \
        low 0 high 0 width 0 anchor $anchor waiting [expr {$anchor ne ""}] round 0 done 0 reference {}]
}

# Every search of a flip-flop
proc ::ebbs::charac::flop_searches {pins} {
    variable constraint_slews
    set n [llength $constraint_slews]
    set searches {}
    foreach pin [data_pins $pins] {
        set sides [search_sides $pins $pin]
        foreach kind {setup hold} {
            foreach e {1 0} {
                foreach cs $constraint_slews ci [range $n] {
                    foreach rs $constraint_slews rj [range $n] {
                        lappend searches [dict create pin $pin kind $kind edge $e \
                            cslew $cs rslew $rs ci $ci rj $rj sides $sides]
                    }
                }
            }
        }
    }
    set clear [dict get $pins clear]
    foreach kind {recovery removal} {
        foreach cs $constraint_slews ci [range $n] {
            foreach rs $constraint_slews rj [range $n] {
                lappend searches [dict create pin $clear kind $kind edge 1 \
                    cslew $cs rslew $rs ci $ci rj $rj sides {{}}]
            }
        }
    }
    set clock [dict get $pins clock]
    set pulse [pulse_sides $pins]
    foreach {kind pin sides} [list clock_high $clock $pulse clock_low $clock $pulse \
            clear_low $clear [list [list $clock 0] [list $clock 1]]] {
        foreach rs $constraint_slews rj [range $n] {
            lappend searches [dict create pin $pin kind $kind edge 1 \
                cslew $rs rslew $rs ci 0 rj $rj sides $sides]
        }
    }
    set list {}
    set middle [expr {[llength $constraint_slews] / 2}]
    foreach search $searches {
        set anchor ""
        if {[dict get $search kind] in {setup hold recovery removal} && [dict get $search rj] != $middle} {
            set anchor [list {*}[lmap name {pin kind edge ci} {dict get $search $name}] $middle]
        }
        lappend list [new_search $search $anchor]
    }
    return $list
}

# Decks of the open SEARCHES of one cell, CHAIN searches to a deck
proc ::ebbs::charac::search_decks {dir corner net cell pins searches round} {
    variable chain
    set experiments {}
    for {set i 0} {$i < [llength $searches]} {incr i $chain} {
        set part [lrange $searches $i [expr {$i + $chain - 1}]]
        lappend experiments [search_deck $dir $corner $net $cell $pins $part search[expr {$i / $chain}]_r$round]
    }
    return $experiments
}

# FLIP-FLOP ASSEMBLY
# Returns the first experiments, the command that assembles the result from
# the facts, the searches, and the command that gives the experiments that
# follow from the first facts
proc ::ebbs::charac::flop {dir corner net topo} {
    set cell [dict get $topo name]
    set pins [flop_pins $topo]
    set experiments {}
    lappend experiments {*}[flop_arcs $dir $corner $net $cell $pins]
    lappend experiments {*}[flop_pin_decks $dir $corner $net $cell $pins]
    lappend experiments {*}[leakage $dir $corner $net $cell [flop_states $pins] [dict get $pins out]]
    return [list $experiments [list ::ebbs::charac::flop_result $topo $pins [dict get $corner vdd]] \
        [flop_searches $pins] [list ::ebbs::charac::flop_chosen $dir $corner $net $cell $pins]]
}

# Worst of unequal values over side states: the greatest delay, with the
# transition and energy of the same state
proc ::ebbs::charac::slowest {facts arc sides dir i j} {
    set delays {}
    foreach side $sides {
        dict set delays $side [dict get $facts [list [list $arc $side $dir] cell $i $j]]
    }
    lassign [::ebbs::spice::worst $delays max] side delay
    set key [list $arc $side $dir]
    return [list $delay [dict get $facts [list $key transition $i $j]] [dict get $facts [list $key power $i $j]]]
}

# Delay, transition and energy tables of an arc, each point from the
# slowest side state there
proc ::ebbs::charac::slowest_tables {facts arc sides dir} {
    variable slews
    variable loads
    set tables {cell {} transition {} power {}}
    foreach i [range [llength $slews]] {
        set rows {cell {} transition {} power {}}
        foreach j [range [llength $loads]] {
            foreach name {cell transition power} value [slowest $facts $arc $sides $dir $i $j] {
                dict lappend rows $name $value
            }
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
    }
    return $tables
}

proc ::ebbs::charac::flop_result {topo pins vdd facts} {
    variable slews
    variable loads
    variable constraint_slews
    variable max_capacitance
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set out [dict get $pins out]
    set n [llength $constraint_slews]

    # CLOCK TO Q, AT THE SLOWEST SIDE STATE
    # Each arc's full deck holds one side state, the only one or the slowest
    set sides {0}
    set arc [dict create pin $out related $clock type rising_edge sense non_unate slews $slews loads $loads]
    set power [dict create pin $out related $clock slews $slews loads $loads]
    foreach dir {rise fall} {
        set tables [slowest_tables $facts clock $sides $dir]
        dict set arc cell_$dir [dict get $tables cell]
        dict set arc ${dir}_transition [dict get $tables transition]
        dict set power $dir [dict get $tables power]
    }

    # CLEAR, AT THE SLOWEST SIDE STATE
    set tables [slowest_tables $facts clear $sides fall]
    set clearArc [dict create pin $out related $clear type clear sense positive_unate slews $slews loads $loads \
        cell_fall [dict get $tables cell] fall_transition [dict get $tables transition]]
    set clearPower [dict create pin $out related $clear slews $slews loads $loads fall [dict get $tables power]]

    # CONSTRAINTS
    set checks {}
    foreach pin [data_pins $pins] {
        lappend checks $pin setup setup_rising {1 0} $pin hold hold_rising {1 0}
    }
    lappend checks $clear recovery recovery_rising 1 $clear removal removal_rising 1
    set constraints {}
    foreach {pin kind type edges} $checks {
        set entry [dict create pin $pin related $clock type $type constrained $constraint_slews related_slews $constraint_slews]
        foreach e $edges {
            set rows {}
            foreach ci [range $n] {
                set row {}
                foreach rj [range $n] {
                    lappend row [dict get $facts [list constraint $pin $kind $e $ci $rj]]
                }
                lappend rows $row
            }
            dict set entry [expr {$e ? "rise" : "fall"}] $rows
        }
        lappend constraints $entry
    }
    foreach {pin kinds} [list $clock {rise clock_high fall clock_low} $clear {fall clear_low}] {
        set entry [dict create pin $pin related $pin type min_pulse_width slews $constraint_slews]
        foreach {dir kind} $kinds {
            set list {}
            foreach rj [range $n] {
                lappend list [dict get $facts [list constraint $pin $kind 1 0 $rj]]
            }
            dict set entry $dir $list
        }
        lappend constraints $entry
    }

    # INPUT PIN ENERGIES
    set inputPower {}
    set whens {}
    dict for {key value} $facts {
        if {[lindex $key 0] eq "pinpower"} {
            dict set whens [list [lindex $key 1] [lindex $key 2]] 1
        }
    }
    foreach pair [dict keys $whens] {
        lassign $pair pin when
        set entry [dict create pin $pin when $when slews $slews]
        foreach dir {rise fall} {
            set list {}
            foreach i [range [llength $slews]] {
                lappend list [dict get $facts [list pinpower $pin $when $dir $i]]
            }
            dict set entry $dir $list
        }
        lappend inputPower $entry
    }

    # PINS
    set pinDicts {}
    foreach port [dict get $topo ports] {
        if {$port in {VDD VSS}} {
            continue
        }
        if {$port eq $out} {
            dict set pinDicts $port [dict create direction output function IQ max_capacitance $max_capacitance]
        } else {
            dict set pinDicts $port [pin_caps $facts $port $vdd [expr {$port eq $clock ? {clock 1} : {}}]]
        }
    }

    set result [dict create pins $pinDicts \
        ff [dict create clocked_on $clock next_state [next_state_text $pins] clear "!$clear"] \
        timing [list $arc $clearArc] constraints $constraints \
        power [list $power $clearPower {*}$inputPower]]
    return [dict merge $result [leakage_result $facts]]
}
