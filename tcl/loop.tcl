#!/usr/bin/env tclsh
# Sizing loop: a pattern search over a flip-flop's free widths on its
# extracted netlists, every point logged.
#   tclsh tcl/loop.tcl CELL ?-work DIR? ?-log FILE? ?-sizing FILE? ?-jobs N? ?-limit N? ?-resume?
#   tclsh tcl/loop.tcl -point CELL DIR ?PARAM=VALUE ...?          one point, run by the loop
#   tclsh tcl/loop.tcl -check CELL ?-log FILE? ?-sizing FILE?     the sizing against its log

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs
source [file join [file dirname [file normalize [info script]]] sweep.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ::ebbs::loop {
    variable script [file normalize [info script]]
    variable corners {tt ss}            ;# every bench
    variable skewed {sf fs}             ;# write margin only
    variable levels {16 8 4 2 1}        ;# pattern steps in lattice units
    variable units {width 0.005 taper 0.0125}
    variable limit 900                  ;# evaluations before the loop gives up
    variable timing_figures {clock_to_q setup energy e_clock_fj e_toggle_fj e_model e_model_ratio}
}

# VARIABLES

proc ::ebbs::loop::kind {param} {
    expr {[string match *taper* $param] ? "taper" : "width"}
}

proc ::ebbs::loop::unit {param} {
    variable units
    dict get $units [kind $param]
}

# A value on its variable's lattice, as the sizing file writes it
proc ::ebbs::loop::snapped {param value} {
    set u [unit $param]
    set v [expr {round($value / $u) * $u}]
    format [expr {[kind $param] eq "taper" ? "%.4f" : "%.3f"}] $v
}

# Free variables of TOPO in the order of its topology file
proc ::ebbs::loop::variables {topo} {
    dict keys [dict get $topo free]
}

# A point is a dict PARAM -> value over every free variable
proc ::ebbs::loop::point_of {topo sizing} {
    set point {}
    foreach param [variables $topo] {
        dict set point $param [snapped $param [dict get $sizing $param value]]
    }
    return $point
}

proc ::ebbs::loop::key {point} {
    join [lmap {p v} $point {string cat $p = $v}]
}

proc ::ebbs::loop::sizing_at {sizing point} {
    dict for {param value} $point {
        dict set sizing $param value $value
    }
    return $sizing
}

# Neighbours of POINT at LEVEL lattice units along each variable. A step
# past a range end stops at the end; a point outside the region (a rail
# device that no longer fits) is a wall and is left out.
proc ::ebbs::loop::neighbours {topo sizing point level} {
    set found {}
    foreach param [variables $topo] {
        set range [dict get $topo free $param]
        set here [dict get $point $param]
        foreach sign {-1 1} {
            set v [expr {$here + $sign * $level * [unit $param]}]
            set v [expr {min(max($v, [dict get $range min]), [dict get $range max])}]
            set v [snapped $param $v]
            if {$v == $here} {
                continue
            }
            set next [dict replace $point $param $v]
            if {[::ebbs::sizing::outside $topo [sizing_at $sizing $next]] ne ""} {
                continue
            }
            lappend found $next
        }
    }
    return $found
}

proc ::ebbs::loop::total_width {point} {
    set sum 0.0
    dict for {param value} $point {
        if {[kind $param] eq "width"} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# CONSTRAINTS

# The specification's rows that the loop holds a point to: name, figure,
# corner, sense and bound. The write margin row has no corner of its own
# and is held at the skewed corners as well.
proc ::ebbs::loop::constraints {cell {file ""}} {
    variable corners
    variable skewed
    set lc [string tolower $cell]
    set list {}
    foreach corner $corners {
        foreach figure {clock_to_q setup} {
            set row ${lc}_${figure}_$corner
            lappend list [dict create row $row figure $figure corner $corner sense max \
                bound [::ebbs::spice::bound $row max $file]]
        }
    }
    set bound [::ebbs::spice::bound ${lc}_write_margin min $file]
    foreach corner [concat $corners $skewed] {
        lappend list [dict create row ${lc}_write_margin figure write_margin corner $corner sense min bound $bound]
    }
    lappend list [dict create row ${lc}_hold_strength_ss figure hold_strength corner ss sense min \
        bound [::ebbs::spice::bound ${lc}_hold_strength_ss min $file]]
    foreach corner $corners {
        lappend list [dict create row functional figure functional corner $corner sense min bound 1]
    }
    return $list
}

# ONE POINT

# Benches of CELL built with SETS in DIR, into DIR/figures.tcl. The
# functional check and the margins run first; timing and energy only when
# every write of the functional check succeeds, and are marked skipped
# otherwise.
proc ::ebbs::loop::evaluate {cell dir sets} {
    variable corners
    variable skewed
    set ::env(EBBS_JOBS) 1
    set topo [::ebbs::topology::load $cell]
    set netlist [::ebbs::sweep::extracted $cell $dir $sets]
    set figures {}
    set writes 1
    foreach name $corners {
        set corner [::ebbs::spice::corner $name]
        set f [::ebbs::functional::measure $topo $netlist $corner [file join $dir $name functional] 1]
        set f [dict merge $f [::ebbs::margins::measure $topo $netlist $corner [file join $dir $name margins] 1]]
        if {![dict get $f functional]} {
            set writes 0
        }
        dict set figures $name $f
    }
    foreach name $skewed {
        dict set figures $name [::ebbs::margins::measure $topo $netlist [::ebbs::spice::corner $name] \
            [file join $dir $name margins] 1 0]
    }
    set skipped {}
    if {$writes} {
        foreach name $corners {
            set job [::ebbs::bench::job $cell [::ebbs::spice::corner $name] $netlist [file join $dir $name timing]]
            set timing [lindex [::ebbs::bench::timing [list $job]] 0]
            dict set job dir [file normalize [file join $dir $name energy]]
            set energy [lindex [::ebbs::bench::energy [list $job]] 0]
            dict set figures $name [dict merge [dict get $figures $name] $timing $energy]
        }
    } else {
        set skipped {timing energy}
    }
    set fh [open [file join $dir figures.tcl] w]
    puts $fh [list corners $figures skipped $skipped]
    close $fh
}

# Measures of a point's run: figure@corner -> number, or "skipped" for a
# timing or energy figure of a point whose write failed. A missing file,
# figure or number fails.
proc ::ebbs::loop::read_point {dir constraints} {
    variable timing_figures
    set file [file join $dir figures.tcl]
    set text [::ebbs::slurp "loop point" $file]
    if {[catch {dict get $text corners} figures] || [catch {dict get $text skipped} skipped]} {
        error "loop point ($file): not a dict of corners and skipped benches"
    }
    if {$skipped ni {{} {timing energy}}} {
        error "loop point ($file): skipped benches '$skipped'"
    }
    set wanted {}
    foreach c $constraints {
        dict set wanted [dict get $c figure]@[dict get $c corner] 1
    }
    foreach corner {tt ss} {
        foreach figure {energy e_clock_fj e_toggle_fj e_model} {
            dict set wanted $figure@$corner 1
        }
    }
    set measures {}
    set failed 0
    foreach corner {tt ss} {
        if {[dict exists $figures $corner functional] && [dict get $figures $corner functional] eq "0"} {
            set failed 1
        }
    }
    foreach item [dict keys $wanted] {
        lassign [split $item @] figure corner
        set timing [expr {$figure in $timing_figures}]
        if {$timing && [llength $skipped]} {
            if {!$failed} {
                error "loop point ($file): $figure at $corner is skipped, but every write succeeded"
            }
            if {[dict exists $figures $corner $figure]} {
                error "loop point ($file): $figure at $corner is both measured and skipped"
            }
            dict set measures $item skipped
            continue
        }
        if {![dict exists $figures $corner $figure]} {
            error "loop point ($file): no $figure at $corner"
        }
        set value [dict get $figures $corner $figure]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "loop point ($file): $figure at $corner is '$value', not a number"
        }
        dict set measures $item $value
    }
    if {$failed && ![llength $skipped]} {
        error "loop point ($file): a write failed, but timing was measured"
    }
    return $measures
}

# SCORE

# Feasibility, total violation (each missed bound's miss over its bound),
# the write-margin shortfall, the missed bounds and the energy at tt
proc ::ebbs::loop::judge {measures constraints} {
    set violation 0.0
    set shortfall 0.0
    set missed {}
    set failed 0
    foreach c $constraints {
        set item [dict get $c figure]@[dict get $c corner]
        set value [dict get $measures $item]
        if {$value eq "skipped"} {
            continue
        }
        set bound [dict get $c bound]
        set miss [expr {[dict get $c sense] eq "max" ? $value - $bound : $bound - $value}]
        if {[dict get $c figure] eq "functional" && $value != 1} {
            set failed 1
        }
        if {$miss > 0} {
            set violation [expr {$violation + double($miss) / abs($bound)}]
            lappend missed [list [dict get $c row] [dict get $c corner] $value $bound]
            if {[dict get $c figure] eq "write_margin"} {
                set shortfall [expr {$shortfall + double($miss) / abs($bound)}]
            }
        }
    }
    set energy [dict get $measures energy@tt]
    dict create feasible [expr {![llength $missed]}] failed_write $failed violation $violation \
        shortfall $shortfall missed $missed energy $energy
}

# Rank of a judged point, least first: feasible points by energy, then
# points whose write succeeds by total violation, then failed writes by
# their write-margin shortfall; the smaller total width breaks a tie
proc ::ebbs::loop::rank {judged width} {
    if {[dict get $judged feasible]} {
        return [list 0 [dict get $judged energy] $width]
    }
    if {![dict get $judged failed_write]} {
        return [list 1 [dict get $judged violation] $width]
    }
    list 2 [dict get $judged shortfall] $width
}

# -1, 0 or 1 as rank A comes before, level with or after rank B
proc ::ebbs::loop::compare {a b} {
    foreach x $a y $b {
        if {abs($x - $y) > 1e-12} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# Index of the chosen rank in RANKS: the least, the first of equals
proc ::ebbs::loop::select {ranks} {
    if {![llength $ranks]} {
        error "select: no points"
    }
    set best 0
    for {set i 1} {$i < [llength $ranks]} {incr i} {
        if {[compare [lindex $ranks $i] [lindex $ranks $best]] < 0} {
            set best $i
        }
    }
    return $best
}

# LOG

proc ::ebbs::loop::measure_columns {constraints} {
    set columns {}
    foreach c $constraints {
        set column [dict get $c figure]_[dict get $c corner]
        if {$column ni $columns} {
            lappend columns $column
        }
    }
    foreach corner {tt ss} {
        lappend columns energy_$corner e_clock_$corner e_toggle_$corner e_model_$corner
    }
    return $columns
}

proc ::ebbs::loop::item_of {column} {
    regexp {^(.*)_([a-z]+)$} $column -> figure corner
    set figure [string map {e_clock e_clock_fj e_toggle e_toggle_fj} $figure]
    return $figure@$corner
}

proc ::ebbs::loop::columns {topo constraints} {
    concat run level [variables $topo] [measure_columns $constraints] \
        feasible failed_write violation shortfall score total_width
}

proc ::ebbs::loop::log_row {run level point measures judged} {
    set row [dict create run $run level $level]
    set row [dict merge $row $point]
    dict for {item value} $measures {
        lassign [split $item @] figure corner
        set figure [string map {e_clock_fj e_clock e_toggle_fj e_toggle} $figure]
        dict set row ${figure}_$corner $value
    }
    set r [rank $judged [total_width $point]]
    dict merge $row [dict create feasible [dict get $judged feasible] failed_write [dict get $judged failed_write] \
        violation [dict get $judged violation] shortfall [dict get $judged shortfall] \
        score [lindex $r 1] total_width [lindex $r 2]]
}

# Rows of a loop log, each checked: widths and figures numbers (a timing
# or energy figure may read skipped), the header the loop's own
proc ::ebbs::loop::read_log {file topo constraints} {
    set lines [split [string trim [::ebbs::slurp "loop log" $file]] \n]
    if {![string match "# generated by tcl/loop.tcl*" [lindex $lines 0]]} {
        error "loop log ($file): the first line does not name its generator"
    }
    set columns [columns $topo $constraints]
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "loop log ($file): the second line is not the header of [dict get $topo name]'s variables and figures"
    }
    set rows {}
    set lineno 2
    foreach line [lrange $lines 2 end] {
        incr lineno
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "loop log ($file): line $lineno has [llength $fields] fields, the header [llength $columns]"
        }
        set row {}
        foreach column $columns value $fields {
            if {$column ne "run" && ![string is double -strict $value]
                    && !($value eq "skipped" && [lindex [split [item_of $column] @] 0] in $::ebbs::loop::timing_figures)} {
                error "loop log ($file): line $lineno has $column '$value'"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "loop log ($file): no points"
    }
    return $rows
}

# The point and judgement of a log row, judged again from its figures
proc ::ebbs::loop::from_row {row topo constraints} {
    set point {}
    foreach param [variables $topo] {
        dict set point $param [dict get $row $param]
    }
    set measures {}
    foreach column [measure_columns $constraints] {
        dict set measures [item_of $column] [dict get $row $column]
    }
    list $point [judge $measures $constraints]
}

# Index of the log's chosen row
proc ::ebbs::loop::chosen {rows topo constraints} {
    select [lmap row $rows {
        lassign [from_row $row $topo $constraints] point judged
        rank $judged [total_width $point]
    }]
}

proc ::ebbs::loop::log_text {first columns rows} {
    set lines [list $first [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            set v [dict get $row $column]
            expr {[string is double -strict $v] && ![string is integer -strict $v] ? [format %.6g $v] : $v}
        }] ,]
    }
    return [join $lines \n]\n
}

# SEARCH

# The pool's task that runs one point in its own process
proc ::ebbs::loop::task {cell work run sets} {
    variable script
    set argv [list [info nameofexecutable] $script -point $cell [file join $work $run]]
    foreach {param value} $sets {
        lappend argv $param=$value
    }
    list $work $run $argv
}

# What a point sets against the committed sizing
proc ::ebbs::loop::sets_of {sizing point} {
    set sets {}
    dict for {param value} $point {
        if {$value != [dict get $sizing $param value]} {
            lappend sets $param $value
        }
    }
    return $sets
}

proc ::ebbs::loop::missed_text {judged} {
    lmap m [dict get $judged missed] {
        lassign $m row corner value bound
        format "%s at %s: %s against %s" $row $corner $value $bound
    }
}

# Evaluate the points of BATCH not seen yet, in parallel, and log them.
# STATE holds rows, seen (key -> row index) and the search's settings.
proc ::ebbs::loop::evaluate_batch {stateVar batch level} {
    upvar 1 $stateVar state
    set rows [dict get $state rows]
    set seen [dict get $state seen]
    set fresh {}
    foreach point $batch {
        if {![dict exists $seen [key $point]]} {
            lappend fresh $point
            dict set seen [key $point] -1
        }
    }
    if {[llength $rows] + [llength $fresh] > [dict get $state limit]} {
        error "loop [dict get $state cell]: the count limit of [dict get $state limit] evaluations is reached"
    }
    set tasks {}
    set names {}
    foreach point $fresh {
        set run [format p%04d [expr {[llength $rows] + [llength $names] + 1}]]
        lappend names $run
        if {[dict get $state resume] && [evaluated $state $run $point]} {
            dict incr state reused
            continue
        }
        lappend tasks [task [dict get $state cell] [dict get $state work] $run [sets_of [dict get $state sizing] $point]]
    }
    ::ebbs::spice::pool $tasks [dict get $state jobs]
    foreach point $fresh run $names {
        set measures [read_point [file join [dict get $state work] $run] [dict get $state constraints]]
        set judged [judge $measures [dict get $state constraints]]
        dict set seen [key $point] [llength $rows]
        lappend rows [log_row $run $level $point $measures $judged]
    }
    dict set state rows $rows
    dict set state seen $seen

    # the log so far, in the work folder, for a run that is stopped
    ::ebbs::sweep::write_file [file join [dict get $state work] log.csv] \
        [log_text "# partial log of tcl/loop.tcl [dict get $state cell]: [llength $rows] points" \
        [columns [dict get $state topo] [dict get $state constraints]] $rows]
}

# Whether folder RUN of a stopped run already holds POINT's figures: its
# CDL must give every device the width that POINT gives it
proc ::ebbs::loop::evaluated {state run point} {
    set dir [file join [dict get $state work] $run]
    set cell [dict get $state cell]
    if {![file exists [file join $dir figures.tcl]] || ![file exists [file join $dir $cell.cdl]]} {
        return 0
    }
    set widths [::ebbs::sizing::widths [dict get $state topo] [sizing_at [dict get $state sizing] $point]]
    set found {}
    foreach line [split [::ebbs::slurp "point CDL" [file join $dir $cell.cdl]] \n] {
        if {[regexp {^(M\w+)\s.*\sw=([0-9.]+)} $line -> device w]} {
            dict set found $device $w
        }
    }
    if {[dict size $found] != [dict size $widths]} {
        return 0
    }
    dict for {device w} $widths {
        if {![dict exists $found $device] || abs([dict get $found $device] - $w) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc ::ebbs::loop::rank_of {state point} {
    rank_of_row [lindex [dict get $state rows] [dict get $state seen [key $point]]]
}

# Pattern moves: every variable that one neighbour improves moved at once,
# once and twice over
proc ::ebbs::loop::pattern {state topo center neighbours} {
    set base [rank_of $state $center]
    set step {}
    foreach point $neighbours {
        if {[compare [rank_of $state $point] $base] >= 0} {
            continue
        }
        dict for {param value} $point {
            if {$value != [dict get $center $param]} {
                set best [expr {[dict exists $step $param] ? [lindex [dict get $step $param] 1] : $base}]
                if {[compare [rank_of $state $point] $best] < 0} {
                    dict set step $param [list [expr {$value - [dict get $center $param]}] [rank_of $state $point]]
                }
            }
        }
    }
    if {[dict size $step] < 2} {
        return {}
    }
    set moves {}
    foreach times {1 2} {
        set next $center
        dict for {param entry} $step {
            set range [dict get $topo free $param]
            set v [expr {[dict get $center $param] + $times * [lindex $entry 0]}]
            set v [expr {min(max($v, [dict get $range min]), [dict get $range max])}]
            dict set next $param [snapped $param $v]
        }
        if {[::ebbs::sizing::outside $topo [sizing_at [dict get $state sizing] $next]] eq ""} {
            lappend moves $next
        }
    }
    return $moves
}

# Pattern search from the committed sizing; returns the log's rows
proc ::ebbs::loop::search {cell work jobs limit {sizingFile ""} {resume 0}} {
    variable levels
    set topo [::ebbs::topology::load $cell]
    set sizing [::ebbs::sizing::load $cell $sizingFile]
    set constraints [constraints $cell]
    set center [point_of $topo $sizing]
    set why [::ebbs::sizing::outside $topo [sizing_at $sizing $center]]
    if {$why ne ""} {
        error "loop $cell: the start point is outside the region: $why"
    }
    if {!$resume} {
        file delete -force $work
    }
    set work [::ebbs::spice::folder $work]
    set state [dict create cell $cell work $work jobs $jobs limit $limit sizing $sizing \
        constraints $constraints rows {} seen {} topo $topo resume $resume reused 0]

    set level [lindex $levels 0]
    evaluate_batch state [list $center] $level
    set iteration 0
    while 1 {
        # the neighbours, then the pattern moves they suggest
        set neighbours [neighbours $topo $sizing $center $level]
        evaluate_batch state $neighbours $level
        set moves [pattern $state $topo $center $neighbours]
        evaluate_batch state $moves $level

        # move to the best of the centre, its neighbours and the moves
        set candidates [concat [list $center] $neighbours $moves]
        set next [lindex $candidates [select [lmap point $candidates {rank_of $state $point}]]]
        incr iteration
        set row [lindex [dict get $state rows] [dict get $state seen [key $next]]]
        puts [format "loop %s: iteration %d, level %d, %d points, centre %s, score %.6g (%s)" \
            $cell $iteration $level [llength [dict get $state rows]] [dict get $row run] [dict get $row score] \
            [expr {[dict get $row feasible] ? "feasible" : ([dict get $row failed_write] ? "failed write" : "infeasible")}]]
        if {[key $next] eq [key $center]} {
            set i [lsearch -exact $levels $level]
            if {$i == [llength $levels] - 1} {
                break
            }
            set level [lindex $levels [incr i]]
        }
        set center $next
    }
    list $topo $sizing $constraints [dict get $state rows] [dict get $state reused]
}

proc ::ebbs::loop::rank_of_row {row} {
    set judged [dict create feasible [dict get $row feasible] failed_write [dict get $row failed_write] \
        energy [dict get $row energy_tt] violation [dict get $row violation] shortfall [dict get $row shortfall]]
    rank $judged [dict get $row total_width]
}

# RUN

proc ::ebbs::loop::run {cell work logFile sizingFile jobs limit {resume 0}} {
    set cpu0 [::ebbs::sweep::children_cpu]
    set started [clock milliseconds]
    if {$sizingFile eq ""} {
        set sizingFile [::ebbs::sizing::path $cell]
    }
    lassign [search $cell $work $jobs $limit $sizingFile $resume] topo sizing constraints rows reused
    set cpu [expr {[::ebbs::sweep::children_cpu] - $cpu0}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set revision [string trim [exec git -C $::ebbs::root rev-parse --short HEAD]]
    if {[string trim [exec git -C $::ebbs::root status --porcelain -- cells tcl signoff template]] ne ""} {
        append revision " with uncommitted changes"
    }
    set first [format "# generated by tcl/loop.tcl %s at commit %s on %s: %d points, %.0f s wall, %.0f CPU-s, corners tt,ss and the write margin at sf,fs" \
        $cell $revision [clock format [clock seconds] -format %Y-%m-%d -gmt 1] [llength $rows] $wall $cpu]
    if {$reused} {
        append first [format "; %d points taken from the folders of a stopped run, whose time is not counted" $reused]
    }
    ::ebbs::sweep::write_file $logFile [log_text $first [columns $topo $constraints] $rows]
    # choose from the log as written, so that the check of the committed
    # sizing reads the same numbers
    set rows [read_log $logFile $topo $constraints]
    puts "loop $cell: [llength $rows] points in [format %.0f $wall] s wall, [format %.0f $cpu] CPU-s, log $logFile"

    set i [chosen $rows $topo $constraints]
    lassign [from_row [lindex $rows $i] $topo $constraints] point judged
    if {![dict get $judged feasible]} {
        set least [select [lmap row $rows {list [dict get $row violation] [dict get $row total_width]}]]
        lassign [from_row [lindex $rows $least] $topo $constraints] point judged
        puts "loop $cell: no feasible point; the least violating is [dict get [lindex $rows $least] run] ([key $point]), total violation [format %.4g [dict get $judged violation]]"
        foreach line [missed_text $judged] {
            puts "  missed $line"
        }
        error "loop $cell: no feasible point, no sizing written"
    }
    set run [dict get [lindex $rows $i] run]
    dict for {param value} $point {
        dict set point $param [snapped $param $value]
    }
    set name [string map [list $::ebbs::root/ ""] [file normalize $logFile]]
    ::ebbs::sizing::write [sizing_at $sizing $point] $sizingFile \
        "generated by tcl/loop.tcl: point $run of $name, the least energy at 10% activity of its feasible points"
    puts "loop $cell: chose $run, energy [dict get $judged energy] fJ at tt, sizing in $sizingFile"
}

# The committed sizing against the chosen point of the committed log. A
# log with no feasible point wrote no sizing, so the committed sizing must
# then be the log's start point.
proc ::ebbs::loop::check {cell logFile sizingFile} {
    set topo [::ebbs::topology::load $cell]
    set sizing [::ebbs::sizing::load $cell $sizingFile]
    set constraints [constraints $cell]
    set rows [read_log $logFile $topo $constraints]
    set row [lindex $rows [chosen $rows $topo $constraints]]
    lassign [from_row $row $topo $constraints] point judged
    set feasible [dict get $judged feasible]
    if {!$feasible} {
        set least $row
        set missed $judged
        set row [lindex $rows 0]
        lassign [from_row $row $topo $constraints] point judged
    }
    set differ {}
    dict for {param value} $point {
        set committed [dict get $sizing $param value]
        if {abs($committed - $value) > 1e-9} {
            lappend differ "$param $committed against $value"
        }
    }
    set what [expr {$feasible ? "the chosen point" : "the start point of a log with no feasible point"}]
    if {[llength $differ]} {
        error "loop check $cell: the sizing ($sizingFile) is not $what, [dict get $row run] of $logFile: [join $differ {, }]"
    }
    if {!$feasible} {
        puts "loop check $cell: $logFile has no feasible point in [llength $rows] points, so the sizing is still its start point [dict get $row run]; the least violating is [dict get $least run], missing [join [missed_text $missed] {; }]"
        return
    }
    if {![string match "# generated by tcl/loop.tcl*[dict get $row run]*" [lindex [split [::ebbs::slurp sizing $sizingFile] \n] 0]]} {
        error "loop check $cell: the sizing ($sizingFile) does not say that the loop wrote it from point [dict get $row run]"
    }
    puts "loop check $cell: the sizing is point [dict get $row run] of $logFile, the least energy of [llength $rows] points ([dict get $judged energy] fJ at tt)"
}

# COMMAND LINE

proc ::ebbs::loop::main {argv} {
    variable limit
    switch -- [lindex $argv 0] {
        -point {
            lassign $argv - cell dir
            set sets {}
            foreach word [lrange $argv 3 end] {
                if {![regexp {^(\w+)=([0-9.]+)$} $word -> param value]} {
                    error "-point: '$word' is not PARAM=VALUE"
                }
                lappend sets $param $value
            }
            evaluate $cell $dir $sets
            return
        }
        -check {
            set cell [lindex $argv 1]
            set options [dict merge [list -log [file join $::ebbs::root reports loop $cell.csv] -sizing [::ebbs::sizing::path $cell]] [lrange $argv 2 end]]
            check $cell [dict get $options -log] [dict get $options -sizing]
            return
        }
    }
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh tcl/loop.tcl CELL ?-work DIR? ?-log FILE? ?-sizing FILE? ?-jobs N? ?-limit N? ?-resume?"
    }
    set jobs [::ebbs::spice::workers]
    set work [file join $::ebbs::root build loop $cell]
    set log [file join $::ebbs::root reports loop $cell.csv]
    set sizing ""
    set resume 0
    set words [lrange $argv 1 end]
    if {[set i [lsearch -exact $words -resume]] >= 0} {
        set resume 1
        set words [lreplace $words $i $i]
    }
    foreach {option value} $words {
        switch -- $option {
            -work {set work $value}
            -log {set log $value}
            -sizing {set sizing $value}
            -jobs - -limit {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$option '$value' is not a count"
                }
                set [string range $option 1 end] $value
            }
            default {error "unknown option '$option'"}
        }
    }
    run $cell [file normalize $work] [file normalize $log] $sizing $jobs $limit $resume
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ebbs::loop::main $argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
