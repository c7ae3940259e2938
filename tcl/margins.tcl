# Write margin and hold strength of every latch loop, from DC sweeps on a
# cell's netlist. The loop is opened by forcing one of its nodes with a
# source: the storage node for the forward gate's curve, the keeper's input
# for the write curve.

namespace eval ::ebbs::margins {
    variable points 300          ;# steps of each write curve over 0 to VDD
    variable grid 2000           ;# steps of the rotated axis
    variable force 200           ;# uA, first current of the hold sweep
    variable hold_step 0.1       ;# uA
}

# SWITCH LEVELS

# Whether a device conducts: 1, 0, or "" while its gate is unknown
proc ::ebbs::margins::conducts {device levels} {
    set gate [dict get $device g]
    if {![dict exists $levels $gate]} {
        return ""
    }
    set level [dict get $levels $gate]
    expr {[dict get $device kind] eq "nmos" ? $level : !$level}
}

# Devices with a channel end at NET, each with the net at its other end
proc ::ebbs::margins::channels {topo net} {
    set found {}
    dict for {name device} [dict get $topo devices] {
        if {[dict get $device d] eq $net} {
            lappend found $device [dict get $device s]
        } elseif {[dict get $device s] eq $net} {
            lappend found $device [dict get $device d]
        }
    }
    return $found
}

# Levels of the known nets that NET reaches through channels. With SURE,
# only through devices that surely conduct, else through every device that
# may. A known net ends a path.
proc ::ebbs::margins::reached {topo levels net sure} {
    set seen [list $net]
    set queue [list $net]
    set found {}
    while {[llength $queue]} {
        set here [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach {device other} [channels $topo $here] {
            set on [conducts $device $levels]
            if {$on eq "0" || ($sure && $on eq "")} {
                continue
            }
            if {$other in $seen} {
                continue
            }
            lappend seen $other
            if {[dict exists $levels $other]} {
                lappend found [dict get $levels $other]
            } else {
                lappend queue $other
            }
        }
    }
    lsort -unique $found
}

# Static levels of every net that KNOWN (net to 0 or 1, rails included)
# settles: a net is 1 when a conducting path reaches a 1 and no path that
# may conduct reaches a 0, and the other way round. A fight stays unknown.
proc ::ebbs::margins::settle {topo known} {
    set levels [dict merge {VDD 1 VSS 0} $known]
    set nets [::ebbs::topology::internal_nets $topo]
    foreach port [dict get $topo ports] {
        if {[dict get $topo directions $port] eq "output"} {
            lappend nets $port
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach net $nets {
            if {[dict exists $levels $net]} {
                continue
            }
            set sure [reached $topo $levels $net 1]
            set maybe [reached $topo $levels $net 0]
            if {[llength $sure] == 1 && $maybe eq $sure} {
                dict set levels $net $sure
                set changed 1
            }
        }
    }
    return $levels
}

# LOOPS

# Net driven by a set of devices other than the rails and the nets inside
# their stacks: the one that also reaches a gate outside the set
proc ::ebbs::margins::output_of {topo devices where} {
    set inside {}
    foreach name $devices {
        foreach pin {d s} {
            set net [dict get $topo devices $name $pin]
            if {$net ni {VDD VSS} && $net ni $inside} {
                lappend inside $net
            }
        }
    }
    set outputs {}
    foreach net $inside {
        dict for {name device} [dict get $topo devices] {
            if {$name ni $devices && [dict get $device g] eq $net} {
                lappend outputs $net
                break
            }
        }
    }
    if {[llength $outputs] != 1} {
        error "$where: drives [llength $outputs] nets outside itself ($outputs), not one"
    }
    lindex $outputs 0
}

# Gates of the channel-connected group of NET, which stops at the rails
# and at the nets in STOP
proc ::ebbs::margins::cone {topo net stop} {
    set seen [list $net]
    set queue [list $net]
    set gates {}
    while {[llength $queue]} {
        set here [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach {device other} [channels $topo $here] {
            if {[dict get $device g] ni $gates} {
                lappend gates [dict get $device g]
            }
            if {$other in $seen || $other in [concat VDD VSS $stop]} {
                continue
            }
            lappend seen $other
            lappend queue $other
        }
    }
    return $gates
}

# Latch loops of a flip-flop: storage node, forward output (the keeper's
# input), the node that the write gate passes on, and the clock levels of
# the write and opaque phases
proc ::ebbs::margins::loops {topo pins} {
    set name [dict get $topo name]
    set latches [dict get $topo latches]
    if {![dict size $latches]} {
        error "$name: no latch loop is declared"
    }
    set stores [lmap {latch spec} $latches {dict get $spec -store}]
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set loops {}
    dict for {latch spec} $latches {
        set where "$name, latch $latch"
        foreach key {-store -forward -feedback} {
            if {![dict exists $spec $key]} {
                error "$where: no $key"
            }
        }
        set store [dict get $spec -store]
        set forward [dict get $spec -forward]
        set feedback [dict get $spec -feedback]
        set out [output_of $topo $forward "$where, forward gate"]

        # Write gate: the other devices on the storage node
        set gate {}
        set sources {}
        dict for {device d} [dict get $topo devices] {
            if {$device in [concat $forward $feedback]} {
                continue
            }
            foreach pin {d s} other {s d} {
                if {[dict get $d $pin] eq $store} {
                    lappend gate $device
                    lappend sources [dict get $d $other]
                }
            }
        }
        set sources [lsort -unique $sources]
        if {[llength $sources] != 1} {
            error "$where: the write gate reaches [llength $sources] nets ($sources), not one"
        }
        set source [lindex $sources 0]

        # Phases: the clock level at which every write gate device conducts
        set phases {}
        foreach level {0 1} {
            set levels [settle $topo [dict create $clock $level $clear 1]]
            set on [lmap device $gate {conducts [dict get $topo devices $device] $levels}]
            if {[lsort -unique $on] eq "1"} {
                lappend phases $level
            }
        }
        if {[llength $phases] != 1} {
            error "$where: the write gate conducts at [llength $phases] clock levels, not one"
        }
        set write [lindex $phases 0]

        # Inputs and other storage nodes that set the written level
        set others [lsearch -all -inline -not -exact $stores $store]
        set gates [cone $topo $source [list $store]]
        set inputs {}
        foreach net $gates {
            if {$net in [list $clock $clear]} {
                continue
            }
            if {($net in [dict get $topo ports] && [dict get $topo directions $net] eq "input") || $net in $others} {
                lappend inputs $net
            }
        }
        lappend loops [dict create name $latch store $store out $out source $source \
            write $write opaque [expr {!$write}] inputs $inputs]
    }
    return $loops
}

# CONDITIONS

# Input levels of a condition: its own, the rest of the flip-flop's inputs
# loading a 0 through D, the clear pin released
proc ::ebbs::margins::inputs_of {topo pins clock levels} {
    set all [dict merge [::ebbs::charac::load_levels $pins 0] \
        [dict create [dict get $pins clock] $clock [dict get $pins clear] 1]]
    dict for {net level} $levels {
        if {$net in [dict get $topo ports]} {
            dict set all $net $level
        }
    }
    return $all
}

# Storage nodes among the levels, which the decks force with a source
proc ::ebbs::margins::forced_of {topo levels} {
    set forced {}
    dict for {net level} $levels {
        if {$net ni [dict get $topo ports]} {
            dict set forced $net $level
        }
    }
    return $forced
}

# Name of the write path that LEVELS select: a pin, the enable flip-flop's
# hold branch, or the latch whose storage node writes this one
proc ::ebbs::margins::path {topo pins loop levels} {
    set inputs [dict get $loop inputs]
    foreach {key on off} {scan_enable scan_in data enable data hold} {
        if {[dict exists $pins $key] && [dict get $pins $key] in $inputs} {
            set level [dict get $levels [dict get $pins $key]]
            set chosen [expr {$level ? $on : $off}]
            return [expr {[dict exists $pins $chosen] ? [dict get $pins $chosen] : $chosen}]
        }
    }
    if {[dict get $pins data] in $inputs} {
        return [dict get $pins data]
    }
    set names {}
    dict for {latch spec} [dict get $topo latches] {
        if {[dict get $spec -store] in $inputs} {
            lappend names $latch
        }
    }
    return [join [expr {[llength $names] ? $names : $inputs}] ,]
}

# Level that the write gate's far side settles to at LEVELS, read with the
# gate shut so that the keeper does not fight it; "" where none
proc ::ebbs::margins::driven {topo pins loop levels} {
    set inputs [inputs_of $topo $pins [dict get $loop opaque] $levels]
    set settled [settle $topo [dict merge $inputs [forced_of $topo $levels]]]
    set source [dict get $loop source]
    expr {[dict exists $settled $source] ? [dict get $settled $source] : ""}
}

# Whether a forced storage node of LEVELS reaches the loop's own nodes
# through devices that may conduct at the loop's clock level CLOCK. A
# source there would drive the loop itself, as a forced slave node does
# through the open slave gate while the master holds.
proc ::ebbs::margins::conflicts {topo pins loop clock levels} {
    set forced [forced_of $topo $levels]
    set gates [settle $topo [inputs_of $topo $pins $clock $levels]]
    set own [list [dict get $loop store] [dict get $loop out]]
    foreach net [dict keys $forced] {
        set seen [list $net]
        set queue [list $net]
        while {[llength $queue]} {
            set here [lindex $queue 0]
            set queue [lrange $queue 1 end]
            dict for {name device} [dict get $topo devices] {
                set d [dict get $device d]
                set s [dict get $device s]
                if {$here ni [list $d $s] || [conducts $device $gates] eq "0"} {
                    continue
                }
                set other [expr {$here eq $d ? $s : $d}]
                if {$other in $own} {
                    return 1
                }
                if {$other in $seen || $other in {VDD VSS} || [dict exists $forced $other]} {
                    continue
                }
                lappend seen $other
                lappend queue $other
            }
        }
    }
    return 0
}

# Writes of every loop: each level of the nets that set the written level.
# The new level of the storage node is the level that the write gate
# passes on, settled from the topology.
proc ::ebbs::margins::writes {topo pins loops} {
    set list {}
    foreach loop $loops {
        foreach levels [::ebbs::combinations [dict get $loop inputs]] {
            set inputs [inputs_of $topo $pins [dict get $loop write] $levels]
            set forced [forced_of $topo $levels]
            if {[conflicts $topo $pins $loop [dict get $loop write] $levels]} {
                error "[dict get $topo name]: [dict get $loop name] loop, $levels: a forced node reaches the loop while it is written"
            }
            set new [driven $topo $pins $loop $levels]
            if {$new eq ""} {
                error "[dict get $topo name]: [dict get $loop name] loop, $levels: [dict get $loop source] settles to no level"
            }
            lappend list [dict create loop $loop inputs $inputs forced $forced levels $levels \
                path [path $topo $pins $loop $levels] old [expr {!$new}] new $new]
        }
    }
    return $list
}

# Holds of every loop at both stored levels, opaque, with the write gate's
# far side against the stored level. Levels of the pins alone come first,
# then those that force a storage node away from the loop.
proc ::ebbs::margins::holds {topo pins loops} {
    set list {}
    foreach loop $loops {
        set pinned {}
        set others {}
        foreach net [dict get $loop inputs] {
            if {$net in [dict get $topo ports]} {
                lappend pinned $net
            } else {
                lappend others $net
            }
        }
        set candidates [::ebbs::combinations $pinned]
        if {[llength $others]} {
            lappend candidates {*}[::ebbs::combinations [dict get $loop inputs]]
        }
        foreach stored {0 1} {
            set chosen ""
            foreach levels $candidates {
                if {[conflicts $topo $pins $loop [dict get $loop opaque] $levels]} {
                    continue
                }
                set driven [driven $topo $pins $loop $levels]
                if {$driven ne "" && $driven != $stored} {
                    set inputs [inputs_of $topo $pins [dict get $loop opaque] $levels]
                    set chosen [dict create loop $loop inputs $inputs forced [forced_of $topo $levels] \
                        levels $levels stored $stored]
                    break
                }
            }
            if {$chosen eq ""} {
                error "[dict get $topo name]: no input level drives [dict get $loop source] against a stored $stored in the [dict get $loop name] loop"
            }
            lappend list $chosen
        }
    }
    return $list
}

# DECKS

proc ::ebbs::margins::instance {topo ports inst inputs vdd} {
    set lines {}
    set nets {}
    foreach port $ports {
        if {$port eq "VDD"} {
            lappend nets vdd
        } elseif {$port eq "VSS"} {
            lappend nets 0
        } else {
            lappend nets ${inst}_$port
            if {[dict exists $inputs $port]} {
                lappend lines "V${inst}_$port ${inst}_$port 0 [expr {[dict get $inputs $port] * $vdd}]"
            }
        }
    }
    foreach port [dict keys $inputs] {
        if {$port ni $ports} {
            error "$inst: the netlist has no port $port (ports: $ports)"
        }
    }
    lappend lines "X$inst [join $nets] [dict get $topo name]"
    return $lines
}

proc ::ebbs::margins::forcing {inst forced vdd} {
    set lines {}
    dict for {net level} $forced {
        lappend lines "V${inst}_$net x$inst.$net 0 [expr {$level * $vdd}]"
    }
    return $lines
}

# Two instances a condition: 'a' has the storage node on the sweep and
# gives the forward curve, 'b' has the keeper's input on it and gives the
# write curve
proc ::ebbs::margins::write_deck {topo ports netlist corner writes} {
    variable points
    set vdd [dict get $corner vdd]
    set lines [list "* Write curves of [dict get $topo name] at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] ".include $netlist" "" "Vdd vdd 0 $vdd" "Vsweep sweep 0 0"
    set vectors {}
    set k 0
    foreach write $writes {
        set loop [dict get $write loop]
        set store [dict get $loop store]
        set out [dict get $loop out]
        lappend lines "" "* [dict get $loop name] [dict get $write levels]"
        foreach side {a b} swept [list $store $out] read [list $out $store] {
            set inst $side$k
            lappend lines {*}[instance $topo $ports $inst [dict get $write inputs] $vdd]
            lappend lines {*}[forcing $inst [dict get $write forced] $vdd]
            lappend lines "V${inst}_sweep x$inst.$swept sweep 0"
            lappend vectors "v(x$inst.$read)"
        }
        incr k
    }
    set step [format %.6g [expr {double($vdd) / $points}]]
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "dc Vsweep 0 $vdd $step" \
        "wrdata write.dat [join $vectors]" "quit" ".endc" ".end" ""
    join $lines \n
}

# Hold K alone in its deck, because a point that fails to converge makes
# ngspice restart from scratch, which would flip every other latch in the
# circuit. A current of sign times the sweep (uA) goes into the storage
# node, so that the sweep starts by forcing the stored level.
proc ::ebbs::margins::hold_deck {topo ports netlist corner hold k} {
    variable force
    variable hold_step
    set vdd [dict get $corner vdd]
    set loop [dict get $hold loop]
    set store [dict get $loop store]
    set inst h$k
    set sign [expr {[dict get $hold stored] ? 1 : -1}]
    set lines [list "* Hold strength of [dict get $topo name] at [dict get $corner name], [describe $hold]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] ".include $netlist" "" "Vdd vdd 0 $vdd" "Vsweep sweep 0 0"
    lappend lines {*}[instance $topo $ports $inst [dict get $hold inputs] $vdd]
    lappend lines {*}[forcing $inst [dict get $hold forced] $vdd]
    lappend lines "G${inst} 0 x$inst.$store sweep 0 [expr {$sign * 1e-6}]"
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "dc Vsweep $force -$force -$hold_step" \
        "wrdata hold$k.dat v(x$inst.$store)" "quit" ".endc" ".end" ""
    join $lines \n
}

# FIGURES

# Linear interpolation of Y at X on a curve whose X rises
proc ::ebbs::margins::interpolate {xs ys x} {
    set n [llength $xs]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set x0 [lindex $xs $lo]
    set x1 [lindex $xs $hi]
    set y0 [lindex $ys $lo]
    set y1 [lindex $ys $hi]
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# A curve in the frame turned by 45 degrees, u = (x - y)/sqrt 2 rising and
# v = (x + y)/sqrt 2; a curve that does not invert fails
proc ::ebbs::margins::rotate {xs ys where} {
    set us {}
    set vs {}
    foreach x $xs y $ys {
        lappend us [expr {($x - $y) / sqrt(2)}]
        lappend vs [expr {($x + $y) / sqrt(2)}]
    }
    if {[lindex $us 0] > [lindex $us end]} {
        set us [lreverse $us]
        set vs [lreverse $vs]
    }
    for {set i 1} {$i < [llength $us]} {incr i} {
        if {[lindex $us $i] <= [lindex $us $i-1]} {
            error "$where: the curve turns back at point $i, so it does not invert"
        }
    }
    list $us $vs
}

# Write margin (fraction of VDD) between the forward curve F = f(S), given
# as S and F lists, and the write curve S = g(F), given as F and S lists,
# for a storage node that held OLD. It is the side of the largest square
# between the curves on the old state's side of the diagonal: the least
# gap there when the curves do not meet, and minus the largest lobe when
# they do. A lobe across the diagonal is followed to its end.
proc ::ebbs::margins::write_margin {forward write old vdd {where "write curves"}} {
    variable grid
    lassign $forward sa fa
    lassign $write fb sb
    if {[llength $sa] < 3 || [llength $sa] != [llength $fa] || [llength $fb] < 3 || [llength $fb] != [llength $sb]} {
        error "$where: a curve has fewer than three points or unequal columns"
    }
    lassign [rotate $sa $fa "$where, forward curve"] ua va
    lassign [rotate $sb $fb "$where, write curve"] ub vb
    set lo [expr {max([lindex $ua 0], [lindex $ub 0])}]
    set hi [expr {min([lindex $ua end], [lindex $ub end])}]
    if {$hi <= $lo} {
        error "$where: the curves share no part of the turned axis"
    }

    # Gap along the axis, positive where the old state is gone
    set sign [expr {$old ? 1.0 : -1.0}]
    set us {}
    set gaps {}
    for {set i 0} {$i <= $grid} {incr i} {
        set u [expr {$lo + ($hi - $lo) * $i / double($grid)}]
        lappend us $u
        lappend gaps [expr {$sign * ([interpolate $ua $va $u] - [interpolate $ub $vb $u])}]
    }

    # The old state's half, and a lobe that reaches across the diagonal
    set inside {}
    foreach u $us gap $gaps {
        lappend inside [expr {$old ? $u >= 0 : $u <= 0}]
    }
    set order [expr {$old ? [lreverse [lsearch -all $inside 0]] : [lsearch -all $inside 0]}]
    foreach i $order {
        if {[lindex $gaps $i] >= 0} {
            break
        }
        lset inside $i 1
    }
    set least ""
    foreach gap $gaps in $inside {
        if {$in && ($least eq "" || $gap < $least)} {
            set least $gap
        }
    }
    if {$least eq ""} {
        # the write curve ends before the diagonal: its end is the gap
        set least [expr {$old ? [lindex $gaps end] : [lindex $gaps 0]}]
    }
    expr {$least / sqrt(2) / $vdd}
}

# Current (uA) at which a storage node that held STORED leaves it in a
# sweep of SWEEP (uA, descending) with node voltages VOLTS: minus the sweep
# value at the mid-rail crossing
proc ::ebbs::margins::flip_current {sweep volts stored vdd {where "hold sweep"}} {
    if {[llength $sweep] < 3 || [llength $sweep] != [llength $volts]} {
        error "$where: fewer than three points or unequal columns"
    }
    set half [expr {$vdd / 2.0}]
    set side [expr {$stored ? 1 : -1}]
    if {$side * ([lindex $volts 0] - $half) <= 0} {
        error "$where: the sweep starts at [lindex $volts 0] V, so the forcing current did not set a stored $stored"
    }
    for {set i 1} {$i < [llength $volts]} {incr i} {
        set v [lindex $volts $i]
        if {$side * ($v - $half) <= 0} {
            set v0 [lindex $volts $i-1]
            set i0 [lindex $sweep $i-1]
            set i1 [lindex $sweep $i]
            set at [expr {$i0 + ($i1 - $i0) * ($v0 - $half) / ($v0 - $v)}]
            return [expr {-$at}]
        }
    }
    error "$where: the node held $stored down to [lindex $sweep end] uA and never flipped"
}

# Least of named figures and its name; on a tie the first
proc ::ebbs::margins::least {figures} {
    ::ebbs::spice::worst $figures min
}

# READERS

proc ::ebbs::margins::columns {file scale count where} {
    set waves [::ebbs::energy::read_waves $file $scale]
    if {[dict size $waves] != $count + 1} {
        error "$where ($file): [expr {[dict size $waves] - 1}] curves, not $count"
    }
    return $waves
}

# Margins of each write from the write deck's curves
proc ::ebbs::margins::read_writes {file writes vdd} {
    set waves [columns $file v-sweep [expr {2 * [llength $writes]}] "write curves"]
    set sweep [dict get $waves v-sweep]
    set list {}
    set k 0
    foreach write $writes {
        set loop [dict get $write loop]
        set forward [list $sweep [dict get $waves "v(xa$k.[dict get $loop out])"]]
        set curve [list $sweep [dict get $waves "v(xb$k.[dict get $loop store])"]]
        set where "write curves ($file), [dict get $loop name] loop, [dict get $write levels]"
        lappend list [write_margin $forward $curve [dict get $write old] $vdd $where]
        incr k
    }
    return $list
}

# Flip current of hold K from its deck's sweep in DIR
proc ::ebbs::margins::read_hold {dir hold k vdd} {
    set file [file join $dir hold$k.dat]
    set waves [columns $file v-sweep 1 "hold sweep"]
    set loop [dict get $hold loop]
    set where "hold sweep ($file), [dict get $loop name] loop holding [dict get $hold stored]"
    flip_current [dict get $waves v-sweep] [dict get $waves "v(xh$k.[dict get $loop store])"] [dict get $hold stored] $vdd $where
}

# Words of one write or hold for the report
proc ::ebbs::margins::describe {item} {
    set loop [dict get $item loop]
    set levels [join [lmap {net level} [dict get $item levels] {string cat $net=$level}]]
    if {[dict exists $item path]} {
        return "[dict get $loop name] loop, [dict get $item path] path ($levels), [dict get $loop store] from [dict get $item old] to [dict get $item new]"
    }
    return "[dict get $loop name] loop holding [dict get $loop store] at [dict get $item stored] ($levels)"
}

# Figures from the margins of WRITES and the currents of HOLDS: the least
# of each with what gave it, and the least of each loop
proc ::ebbs::margins::figures {writes margins holds currents} {
    set named {}
    foreach write $writes margin $margins {
        dict set named [describe $write] $margin
    }
    lassign [least $named] which margin
    set figures [dict create write_margin $margin write_margin_at $which]
    if {[llength $holds]} {
        set named {}
        foreach hold $holds current $currents {
            dict set named [describe $hold] $current
        }
        lassign [least $named] which current
        dict set figures hold_strength $current
        dict set figures hold_strength_at $which
    }
    foreach write $writes margin $margins {
        set key write_margin_[dict get $write loop name]
        if {![dict exists $figures $key] || $margin < [dict get $figures $key]} {
            dict set figures $key $margin
        }
    }
    foreach hold $holds current $currents {
        dict set figures hold_strength_[dict get $hold loop name]_[dict get $hold stored] $current
    }
    return $figures
}

# MEASUREMENT

# Margins of a cell (topology TOPO) on NETLIST at CORNER, run in DIR; the
# write margins alone when HOLDS is 0
proc ::ebbs::margins::measure {topo netlist corner dir {jobs 0} {holds 1}} {
    set name [dict get $topo name]
    set pins [::ebbs::charac::flop_pins $topo]
    set ports [::ebbs::energy::ports_of [::ebbs::slurp "netlist of $name" $netlist] $name $netlist]
    set loops [loops $topo $pins]
    set writes [writes $topo $pins $loops]
    set holds [expr {$holds ? [holds $topo $pins $loops] : {}}]
    set netlist [file normalize $netlist]
    set tasks [list [::ebbs::spice::task $dir write [write_deck $topo $ports $netlist $corner $writes]]]
    set k 0
    foreach hold $holds {
        lappend tasks [::ebbs::spice::task $dir hold$k [hold_deck $topo $ports $netlist $corner $hold $k]]
        incr k
    }
    ::ebbs::spice::pool $tasks $jobs
    set vdd [dict get $corner vdd]
    set margins [read_writes [file join $dir write.dat] $writes $vdd]
    set k 0
    set currents [lmap hold $holds {
        set current [read_hold $dir $hold $k $vdd]
        incr k
        set current
    }]
    figures $writes $margins $holds $currents
}

# TRANSIENT WRITE

# Closed-loop write of one clock phase of PHASE ns through the master's D
# path. A first phase writes the old level, the master then holds it for
# 2 ns while D turns, and the write phase follows. Returns the time (ns)
# from the clock's mid-rail crossing to the storage node's, or "" when the
# node has not crossed by the end of the phase.
proc ::ebbs::margins::write_transient {topo netlist corner dir write {phase 5.0}} {
    set loop [dict get $write loop]
    set pins [::ebbs::charac::flop_pins $topo]
    set data [dict get $pins data]
    set clock [dict get $pins clock]
    if {[dict get $write path] ne $data} {
        error "write_transient: [describe $write] is not a write through $data"
    }
    set name [dict get $topo name]
    set ports [::ebbs::energy::ports_of [::ebbs::slurp "netlist of $name" $netlist] $name $netlist]
    set vdd [dict get $corner vdd]
    set edge 0.04
    set inputs [dict get $write inputs]
    set new [dict get $write new]
    set level [dict get $inputs $data]

    # clock low, high, low for the phase, high; D turns while the clock is high
    set low [expr {$vdd * [dict get $loop write]}]
    set high [expr {$vdd * [dict get $loop opaque]}]
    set t1 2.0
    set t2 [expr {$t1 + 2.0}]
    set t3 [expr {$t2 + $phase}]
    set clockWave "PWL(0 $low ${t1}n $low [expr {$t1 + $edge}]n $high ${t2}n $high [expr {$t2 + $edge}]n $low ${t3}n $low [expr {$t3 + $edge}]n $high)"
    set before [expr {!$level * $vdd}]
    set after [expr {$level * $vdd}]
    set turn [expr {$t1 + 1.0}]
    set dataWave "PWL(0 $before ${turn}n $before [expr {$turn + $edge}]n $after)"

    set lines [list "* Write of one phase through $data of $name at [dict get $corner name], [describe $write]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] ".include [file normalize $netlist]" "" "Vdd vdd 0 $vdd"
    lappend lines {*}[instance $topo $ports w [dict remove $inputs $clock $data] $vdd]
    lappend lines "Vw_$clock w_$clock 0 $clockWave" "Vw_$data w_$data 0 $dataWave"
    lappend lines {*}[forcing w [dict get $write forced] $vdd]
    set from [expr {$t2 + $edge / 2}]
    set direction [expr {$new ? "RISE" : "FALL"}]
    set store [dict get $loop store]
    lappend lines ".meas tran old FIND v(xw.$store) AT=[expr {$t2 - 0.1}]n"
    lappend lines ".meas tran crossing WHEN v(xw.$store)=[expr {$vdd / 2}] $direction=1 FROM=${from}n TO=${t3}n"
    lappend lines ".tran 5p [expr {$t3 + 0.5}]n 0 10p" ".end" ""
    set task [::ebbs::spice::task $dir transient [join $lines \n]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set values [::ebbs::spice::values $log old "write transient ($dir)" crossing]
    if {abs([dict get $values old] - (!$new) * $vdd) > 0.1 * $vdd} {
        error "write transient ($dir): [dict get $loop store] is at [dict get $values old] V before the write, so the old level was not set"
    }
    set crossing [dict get $values crossing]
    if {$crossing eq ""} {
        return ""
    }
    expr {($crossing * 1e9) - $from}
}
