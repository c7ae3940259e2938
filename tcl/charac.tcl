# Characterisation of the extracted cells: deck writers, readers and the
# assembly of one corner's result for the Liberty writer.

namespace eval ::ebbs::charac {
    # TABLE INDEXES
    variable slews {0.01 0.04 0.12 0.35 1.0}        ;# ns, 20% to 80%
    variable loads {0.001 0.005 0.02 0.08 0.3}      ;# pF
    variable constraint_slews {0.01 0.15 1.0}       ;# ns
    variable max_capacitance 0.3                    ;# pF, the kit flip-flop's

    # RUN SETTINGS
    variable quick 0.02         ;# ns, slew of edges that only lead up to a measurement
    variable settle 8.0         ;# ns given to every measured edge, at the heaviest load
    variable max_step 0.02      ;# ns; input-pin energies at 10 ps edges need it
    variable search_step 0.1    ;# ns, within 1 ps of a 5 ps step on clock-to-Q
    variable pushout 1.10       ;# clock-to-Q that still counts as a clean capture
    variable points 8           ;# offsets in one search deck
    variable resolution 0.015   ;# ns, step at which a search stops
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

# WAVEFORMS

# Full length of a straight ramp with SLEW between 20% and 80%
proc ::ebbs::charac::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL text of a pin that starts at level INITIAL (0 or 1) and makes EDGES,
# each {time-at-50% level slew}, in ns
proc ::ebbs::charac::pwl {initial edges vdd} {
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t new slew
        if {$new == $level} {
            error "pwl: an edge at $t ns does not change the level $level"
        }
        set half [expr {[ramp $slew] / 2.0}]
        set start [expr {$t - $half}]
        if {$start <= $last + 1e-6} {
            error "pwl: the edge at $t ns overlaps the one before"
        }
        lappend points [format %.6fn $start] [expr {$level * $vdd}] \
            [format %.6fn [expr {$t + $half}]] [expr {$new * $vdd}]
        set level $new
        set last [expr {$t + $half}]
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

# The flip-flop's pins from its topology: clock, data, clear, output
proc ::ebbs::charac::flop_pins {topo} {
    set outputs [dict keys [dict get $topo function]]
    if {[llength $outputs] != 1} {
        error "[dict get $topo name]: a flip-flop here has one output"
    }
    set out [lindex $outputs 0]
    set spec [dict get $topo function $out]
    if {[lindex $spec 0] ne "-flop"} {
        error "[dict get $topo name]: $out is not a flip-flop output"
    }
    set spec [lindex $spec 1]
    foreach key {clock data clear} {
        if {![dict exists $spec $key]} {
            error "[dict get $topo name]: the characteriser needs a flip-flop with $key"
        }
    }
    return [dict create clock [dict get $spec clock] data [dict get $spec data] \
        clear [dict get $spec clear] out $out]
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
    set logs [::ebbs::spice::pool $tasks]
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

# GATE TIMING: one deck per input slew, one copy per load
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
        set hold [expr {$r + $settle}]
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

# FLIP-FLOP TIMING
# Clock arcs: Q rises on the first measured clock edge and falls on the second
proc ::ebbs::charac::flop_clock {dir corner net cell pins} {
    variable slews
    variable loads
    variable settle
    variable quick
    variable margin
    set vdd [dict get $corner vdd]
    dict with pins {}
    set experiments {}
    foreach slew $slews i [range [llength $slews]] {
        set r [ramp $slew]
        set hold [expr {$r + $settle}]
        set t1 [expr {4.5 + $r / 2.0}]
        set t2 [expr {$t1 + 2 * $hold}]
        set stop [expr {$t2 + $hold}]
        set copies {}
        set measures {}
        foreach load $loads j [range [llength $loads]] {
            set inputs [dict create \
                $clear [list 0 [list [list 0.5 1 $quick]]] \
                $data [list 0 [list [list 2.0 1 $quick] [list [expr {$t1 + $hold + $r / 2.0 + 0.5}] 0 $quick]]] \
                $clock [list 0 [list [list $t1 1 $slew] [list [expr {$t1 + $hold}] 0 $slew] [list $t2 1 $slew]]]]
            lappend copies [dict create tag $j inputs $inputs loads [list $out $load]]
            set node [string tolower $out]_$j
            foreach {edge t direction} [list a $t1 rise b $t2 fall] {
                set from [expr {$t - $r / 2.0 - $margin}]
                set to [expr {$t + $hold - $r / 2.0 - $margin}]
                lappend measures [level_at w$edge$j $node $from]
                lappend measures [crossing t$edge$j $node [expr {$vdd / 2.0}] $direction [expr {$t - $r / 2.0}]]
                lappend measures {*}[slew_lines s$edge$j $node $direction [expr {$t - $r / 2.0}] $vdd]
                lappend measures {*}[window e$edge$j $j $from $to]
                lappend measures [level_at v$edge$j $node $to]
            }
        }
        set text [deck "$cell clock arcs at slew $slew ns" $corner $net $cell $copies $stop $measures]
        set windows {}
        foreach {edge t direction} [list a $t1 rise b $t2 fall] {
            lappend windows [list $edge $t $direction [expr {$t - $r / 2.0 - $margin}] [expr {$t + $hold - $r / 2.0 - $margin}]]
        }
        lappend experiments [experiment $dir clock$i $text [list ::ebbs::charac::read_flop_edges clock $i $windows $vdd {{}}]]
    }
    return $experiments
}

# Clear arcs: Q holds a 1, the other inputs take each side state, then the
# clear pin falls; one copy per side state and load
proc ::ebbs::charac::flop_clear {dir corner net cell pins} {
    variable slews
    variable loads
    variable settle
    variable quick
    variable margin
    set vdd [dict get $corner vdd]
    dict with pins {}
    set sides {{0 0} {0 1} {1 0} {1 1}}
    set experiments {}
    foreach slew $slews i [range [llength $slews]] {
        set r [ramp $slew]
        set hold [expr {$r + $settle}]
        set t1 [expr {7.0 + $r / 2.0}]
        set stop [expr {$t1 + $hold}]
        set copies {}
        set measures {}
        foreach side $sides s [range [llength $sides]] {
            lassign $side clockLevel dataLevel
            foreach load $loads j [range [llength $loads]] {
                set tag ${s}_$j
                set clockEdges [list [list 2.5 1 $quick] [list 4.0 0 $quick]]
                if {$clockLevel} {
                    lappend clockEdges [list 5.0 1 $quick]
                }
                set dataEdges [list]
                if {!$dataLevel} {
                    lappend dataEdges [list 6.0 0 $quick]
                }
                set inputs [dict create \
                    $clear [list 0 [list [list 0.5 1 $quick] [list $t1 0 $slew]]] \
                    $data [list 1 $dataEdges] \
                    $clock [list 0 $clockEdges]]
                lappend copies [dict create tag $tag inputs $inputs loads [list $out $load]]
                set node [string tolower $out]_$tag
                set from [expr {$t1 - $r / 2.0 - $margin}]
                set to [expr {$stop - $margin}]
                lappend measures [level_at wa$tag $node $from]
                lappend measures [crossing ta$tag $node [expr {$vdd / 2.0}] fall [expr {$t1 - $r / 2.0}]]
                lappend measures {*}[slew_lines sa$tag $node fall [expr {$t1 - $r / 2.0}] $vdd]
                lappend measures {*}[window ea$tag $tag $from $to]
                lappend measures [level_at va$tag $node $to]
            }
        }
        set text [deck "$cell clear arcs at slew $slew ns" $corner $net $cell $copies $stop $measures]
        set tags {}
        foreach s [range [llength $sides]] {
            lappend tags $s
        }
        set windows [list [list a $t1 fall [expr {$t1 - $r / 2.0 - $margin}] [expr {$stop - $margin}]]]
        lappend experiments [experiment $dir clear$i $text [list ::ebbs::charac::read_flop_edges clear $i $windows $vdd $tags]]
    }
    return $experiments
}

# Delays, slews and energies of the measured edges of a clock or clear deck.
# EDGES: {name time direction from to} each; SIDES: tag prefixes of side states
proc ::ebbs::charac::read_flop_edges {arc i edges vdd sides log where} {
    variable loads
    set names {}
    foreach side $sides {
        foreach j [range [llength $loads]] {
            set tag [expr {$side eq "" ? $j : "${side}_$j"}]
            foreach edge $edges {
                set e [lindex $edge 0]
                lappend names w$e$tag t$e$tag s$e${tag}lo s$e${tag}hi qe$e$tag ie$e$tag v$e$tag
            }
        }
    }
    set v [::ebbs::spice::values $log $names $where]
    set facts {}
    foreach side $sides {
        foreach load $loads j [range [llength $loads]] {
            set tag [expr {$side eq "" ? $j : "${side}_$j"}]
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
# then down, with Q standing
proc ::ebbs::charac::flop_pin_copies {pins} {
    variable quick
    dict with pins {}
    set high [list 0 [list [list 0.5 1 $quick]]]
    set copies {}
    lappend copies [list $clock "$clear&!$data&!$out" 0 [dict create $clear $high $data {0 {}}]]
    lappend copies [list $clock "$clear&$data&$out" 1 [dict create $clear $high \
        $data [list 0 [list [list 1.0 1 $quick]]] $clock [list 0 [list [list 3.0 1 $quick] [list 4.0 0 $quick]]]]]
    lappend copies [list $data "!$clock&$clear" 0 [dict create $clear $high $clock {0 {}}]]
    lappend copies [list $data "$clock&$clear" 0 [dict create $clear $high $clock [list 0 [list [list 2.0 1 $quick]]]]]
    lappend copies [list $data "!$clear" 0 [dict create $clear {0 {}} $clock {0 {}}]]
    foreach clockLevel {0 1} {
        foreach dataLevel {0 1} {
            set when [expr {$clockLevel ? $clock : "!$clock"}]&[expr {$dataLevel ? $data : "!$data"}]
            set program [dict create \
                $clock [list 0 [expr {$clockLevel ? [list [list 2.0 1 $quick]] : {}}]] \
                $data [list 0 [expr {$dataLevel ? [list [list 2.5 1 $quick]] : {}}]]]
            lappend copies [list $clear $when 0 $program]
        }
    }
    return $copies
}

proc ::ebbs::charac::flop_pin_decks {dir corner net cell pins} {
    variable slews
    variable loads
    variable settle
    variable margin
    set vdd [dict get $corner vdd]
    set out [dict get $pins out]
    set plan [flop_pin_copies $pins]
    set experiments {}
    foreach slew $slews i [range [llength $slews]] {
        set r [ramp $slew]
        set hold [expr {$r + $settle}]
        set ta [expr {6.0 + $r / 2.0}]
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

# Leakage states of a flip-flop: reset states, then every clock, data and
# stored level with the clear pin high
proc ::ebbs::charac::flop_states {pins} {
    variable quick
    dict with pins {}
    set states {}
    foreach c {0 1} {
        foreach d {0 1} {
            set when [join [list [expr {$c ? $clock : "!$clock"}] [expr {$d ? $data : "!$data"}] "!$clear" "!$out"] &]
            set program [dict create $clear {0 {}} \
                $clock [list 0 [expr {$c ? [list [list 2.0 1 $quick]] : {}}]] \
                $data [list 0 [expr {$d ? [list [list 2.5 1 $quick]] : {}}]]]
            lappend states [list $when $program 0]
        }
    }
    foreach c {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                set when [join [list [expr {$c ? $clock : "!$clock"}] [expr {$d ? $data : "!$data"}] $clear [expr {$q ? $out : "!$out"}]] &]
                set clockEdges [list [list 2.5 1 $quick] [list 3.5 0 $quick]]
                if {$c} {
                    lappend clockEdges [list 4.5 1 $quick]
                }
                set dataEdges [expr {$d != $q ? [list [list 5.5 $d $quick]] : {}}]
                set program [dict create $clear [list 0 [list [list 0.5 1 $quick]]] \
                    $clock [list 0 $clockEdges] $data [list $q $dataEdges]]
                lappend states [list $when $program $q]
            }
        }
    }
    return $states
}

# CONSTRAINT SEARCHES
# A search finds the least offset at which the flip-flop still stores what it
# must, with at most the allowed push-out of its clock-to-Q (or, for removal,
# no glitch on Q over a tenth of the supply). Offsets run up in one deck of
# copies; each round narrows to the step where the copies start to pass.

proc ::ebbs::charac::search_range {kind r} {
    switch -- $kind {
        setup - recovery {return {-1.0 3.0}}
        hold - removal {return {-2.0 2.0}}
        clock_high - clock_low - clear_low {return [list [expr {$r + 0.005}] [expr {$r + 4.0}]]}
    }
    error "search: unknown kind '$kind'"
}

# Inputs of one copy at offset X, and what it must show:
# {inputs reference-time level direction mode}
proc ::ebbs::charac::search_program {search pins x tc} {
    variable quick
    dict with pins {}
    set kind [dict get $search kind]
    set cs [dict get $search cslew]
    set rs [dict get $search rslew]
    set e [dict get $search edge]
    set released [list 0 [list [list 0.5 1 $quick]]]
    switch -- $kind {
        setup {
            set inputs [dict create $clear $released \
                $data [list [expr {!$e}] [list [list [expr {$tc - $x}] $e $cs]]] \
                $clock [list 0 [list [list 2.0 1 $quick] [list 3.0 0 $quick] [list $tc 1 $rs]]]]
            return [list $inputs $tc $e [expr {$e ? "rise" : "fall"}] pushout]
        }
        hold {
            set inputs [dict create $clear $released \
                $data [list $e [list [list 3.5 [expr {!$e}] $quick] [list [expr {$tc + $x}] $e $cs]]] \
                $clock [list 0 [list [list 2.0 1 $quick] [list 3.0 0 $quick] [list $tc 1 $rs]]]]
            return [list $inputs $tc [expr {!$e}] [expr {$e ? "fall" : "rise"}] pushout]
        }
        recovery {
            set inputs [dict create $clear [list 0 [list [list [expr {$tc - $x}] 1 $cs]]] \
                $data {1 {}} $clock [list 0 [list [list $tc 1 $rs]]]]
            return [list $inputs $tc 1 rise pushout]
        }
        removal {
            set inputs [dict create $clear [list 0 [list [list [expr {$tc + $x}] 1 $cs]]] \
                $data {1 {}} $clock [list 0 [list [list $tc 1 $rs]]]]
            return [list $inputs $tc 0 fall glitch]
        }
        clock_high {
            set inputs [dict create $clear $released $data [list 0 [list [list 1.0 1 $quick]]] \
                $clock [list 0 [list [list $tc 1 $rs] [list [expr {$tc + $x}] 0 $rs]]]]
            return [list $inputs $tc 1 rise pushout]
        }
        clock_low {
            set inputs [dict create $clear $released $data [list 0 [list [list 2.0 1 $quick]]] \
                $clock [list 0 [list [list 1.0 1 $quick] [list $tc 0 $rs] [list [expr {$tc + $x}] 1 $rs]]]]
            return [list $inputs [expr {$tc + $x}] 1 rise pushout]
        }
        clear_low {
            set inputs [dict create $clear [list 0 [list [list 0.5 1 $quick] [list $tc 0 $rs] [list [expr {$tc + $x}] 1 $rs]]] \
                $data [list 0 [list [list 1.0 1 $quick]]] \
                $clock [list 0 [list [list 2.5 1 $quick] [list 3.5 0 $quick]]]]
            return [list $inputs $tc 0 fall pushout]
        }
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

proc ::ebbs::charac::search_deck {dir corner net cell pins search round} {
    variable points
    variable loads
    set vdd [dict get $corner vdd]
    set out [dict get $pins out]
    set rc [ramp [dict get $search cslew]]
    set rr [ramp [dict get $search rslew]]
    set lo [dict get $search lo]
    set hi [dict get $search hi]
    set offsets [linspace $lo $hi $points]

    # The first round also runs a copy far from the limit, whose clock-to-Q
    # is the reference for the push-out of every later round
    set list $offsets
    if {$round == 0} {
        set list [list [expr {$hi + 1.0}] {*}$offsets]
    }
    set span [expr {max(abs($lo), abs([lindex $list 0]), abs($hi))}]
    set tc [expr {5.0 + $span + $rc + $rr}]
    set stop [expr {$tc + $span + $rc + $rr + 2.0}]
    set copies {}
    set measures {}
    set programs {}
    foreach x $list k [range [llength $list]] {
        lassign [search_program $search $pins $x $tc] inputs tref level direction mode
        lappend copies [dict create tag $k inputs $inputs loads [list $out [lindex $loads 0]]]
        set node [string tolower $out]_$k
        lappend measures [level_at v$k $node [expr {$stop - 0.05}]]
        lappend measures [crossing t$k $node [expr {$vdd / 2.0}] $direction [expr {$tref - $rr / 2.0}]]
        lappend measures [format "meas tran m%d max v(%s) from=%.6fn to=%.6fn" $k $node [expr {$tc - $rr / 2.0}] [expr {$stop - 0.05}]]
        lappend programs [list $tref $level $mode]
    }
    set name [join [list [dict get $search kind] [dict get $search edge] [dict get $search ci] [dict get $search rj] r$round] _]
    set text [deck "$cell $name" $corner $net $cell $copies $stop $measures $::ebbs::charac::search_step]
    set reference [expr {$round == 0 ? "" : [dict get $search reference]}]
    return [experiment $dir $name $text [list ::ebbs::charac::read_search [dict get $search key] $offsets $programs $reference $vdd]]
}

# Pass or fail of each copy; with no REFERENCE the first copy gives it
proc ::ebbs::charac::read_search {key offsets programs reference vdd log where} {
    variable pushout
    set names {}
    set optional {}
    foreach program $programs k [range [llength $programs]] {
        lappend names v$k m$k
        lappend optional t$k
    }
    set v [::ebbs::spice::values $log $names $where $optional]
    set passes {}
    set first [expr {$reference eq ""}]
    foreach program $programs k [range [llength $programs]] {
        lassign $program tref level mode
        set end [dict get $v v$k]
        set right [expr {$level ? $end > 0.9 * $vdd : $end < 0.1 * $vdd}]
        set t [dict get $v t$k]
        if {$mode eq "glitch"} {
            set pass [expr {$right && [dict get $v m$k] < 0.1 * $vdd}]
            set delay 0.0
        } elseif {!$right || $t eq ""} {
            set pass 0
        } else {
            set delay [expr {$t * 1e9 - $tref}]
            set pass [expr {$first && $k == 0 ? 1 : $delay <= $pushout * $reference}]
        }
        if {$first && $k == 0} {
            if {!$pass} {
                error "$where: the copy far from the limit does not store its value"
            }
            set reference $delay
            continue
        }
        lappend passes $pass
    }
    return [list [list search $key] [list $offsets $passes $reference]]
}

# Next bounds of a search from one round: {lo hi done}. The first round
# must show both a failing and a passing offset. A later round whose offsets
# all pass, or all fail, puts the limit at its end next to the bound of the
# round before, because the copies near the limit differ by less than the
# simulator's noise on the push-out.
proc ::ebbs::charac::narrow {search offsets passes} {
    set n [llength $passes]
    set round [dict get $search round]
    set key [dict get $search key]
    if {![lindex $passes end]} {
        if {$round > 0} {
            return [list [lindex $offsets end] [lindex $offsets end] 1]
        }
        error "search $key: no offset up to [lindex $offsets end] ns stores the value"
    }
    set first [expr {$n - 1}]
    while {$first > 0 && [lindex $passes [expr {$first - 1}]]} {
        incr first -1
    }
    if {$first == 0} {
        if {$round > 0 || [dict get $search kind] in {clock_high clock_low clear_low}} {
            return [list [lindex $offsets 0] [lindex $offsets 0] 1]
        }
        error "search $key: every offset down to [lindex $offsets 0] ns stores the value"
    }
    set lo [lindex $offsets [expr {$first - 1}]]
    set hi [lindex $offsets $first]
    return [list $lo $hi [expr {$hi - $lo < $::ebbs::charac::resolution}]]
}

# Every search of a flip-flop
proc ::ebbs::charac::flop_searches {pins} {
    variable constraint_slews
    set searches {}
    set n [llength $constraint_slews]
    foreach kind {setup hold} {
        foreach e {1 0} {
            foreach cs $constraint_slews ci [range $n] {
                foreach rs $constraint_slews rj [range $n] {
                    lappend searches [dict create kind $kind edge $e cslew $cs rslew $rs ci $ci rj $rj]
                }
            }
        }
    }
    foreach kind {recovery removal} {
        foreach cs $constraint_slews ci [range $n] {
            foreach rs $constraint_slews rj [range $n] {
                lappend searches [dict create kind $kind edge 1 cslew $cs rslew $rs ci $ci rj $rj]
            }
        }
    }
    foreach kind {clock_high clock_low clear_low} {
        foreach rs $constraint_slews rj [range $n] {
            lappend searches [dict create kind $kind edge 1 cslew $rs rslew $rs ci 0 rj $rj]
        }
    }
    set list {}
    foreach search $searches {
        set key [list [dict get $search kind] [dict get $search edge] [dict get $search ci] [dict get $search rj]]
        lassign [search_range [dict get $search kind] [ramp [dict get $search cslew]]] lo hi
        lappend list [dict merge $search [dict create key $key lo $lo hi $hi round 0 done 0]]
    }
    return $list
}

# FLIP-FLOP ASSEMBLY
proc ::ebbs::charac::flop {dir corner net topo} {
    set cell [dict get $topo name]
    set pins [flop_pins $topo]
    set experiments {}
    lappend experiments {*}[flop_clock $dir $corner $net $cell $pins]
    lappend experiments {*}[flop_clear $dir $corner $net $cell $pins]
    lappend experiments {*}[flop_pin_decks $dir $corner $net $cell $pins]
    lappend experiments {*}[leakage $dir $corner $net $cell [flop_states $pins] [dict get $pins out]]
    return [list $experiments [list ::ebbs::charac::flop_result $topo $pins [dict get $corner vdd]] [flop_searches $pins]]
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

proc ::ebbs::charac::flop_result {topo pins vdd facts} {
    variable slews
    variable loads
    variable constraint_slews
    variable max_capacitance
    dict with pins {}
    set n [llength $constraint_slews]

    # CLOCK TO Q
    set arc [dict create pin $out related $clock type rising_edge sense non_unate slews $slews loads $loads]
    set power [dict create pin $out related $clock slews $slews loads $loads]
    foreach dir {rise fall} {
        foreach {name what} [list cell_$dir cell ${dir}_transition transition] {
            dict set arc $name [grid $facts [list [list clock {} $dir] $what]]
        }
        dict set power $dir [grid $facts [list [list clock {} $dir] power]]
    }

    # CLEAR, AT THE SLOWEST SIDE STATE
    set clearArc [dict create pin $out related $clear type clear sense positive_unate slews $slews loads $loads]
    set clearPower [dict create pin $out related $clear slews $slews loads $loads]
    array set clearRows {cell {} transition {} power {}}
    foreach i [range [llength $slews]] {
        array set rowOf {cell {} transition {} power {}}
        foreach j [range [llength $loads]] {
            lassign [slowest $facts clear {0 1 2 3} fall $i $j] d t p
            lappend rowOf(cell) $d
            lappend rowOf(transition) $t
            lappend rowOf(power) $p
        }
        foreach table {cell transition power} {
            lappend clearRows($table) $rowOf($table)
        }
    }
    dict set clearArc cell_fall $clearRows(cell)
    dict set clearArc fall_transition $clearRows(transition)
    dict set clearPower fall $clearRows(power)

    # CONSTRAINTS
    set constraints {}
    foreach {kind type pin related} [list setup setup_rising $data $clock hold hold_rising $data $clock \
            recovery recovery_rising $clear $clock removal removal_rising $clear $clock] {
        set entry [dict create pin $pin related $related type $type constrained $constraint_slews related_slews $constraint_slews]
        foreach e [expr {$kind in {setup hold} ? {1 0} : {1}}] {
            set rows {}
            foreach ci [range $n] {
                set row {}
                foreach rj [range $n] {
                    lappend row [dict get $facts [list constraint $kind $e $ci $rj]]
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
                lappend list [dict get $facts [list constraint $kind 1 0 $rj]]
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
        ff [dict create clocked_on $clock next_state $data clear "!$clear"] \
        timing [list $arc $clearArc] constraints $constraints \
        power [list $power $clearPower {*}$inputPower]]
    return [dict merge $result [leakage_result $facts]]
}
