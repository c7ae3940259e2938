#!/usr/bin/env tclsh
# Feedback sweep of a flip-flop's latch loops (Ebbs design note, section
# Feedback sweep): each loop's feedback widths stepped over their free
# range, together and each alone, with write margin and hold strength at
# every corner, into a CSV, a short report and an SVG plot.
#   tclsh tcl/sweep.tcl CELL ?-out DIR? ?-plot FILE? ?-work DIR? ?-corners LIST? ?-step UM? ?-jobs N?
#   tclsh tcl/sweep.tcl -plot CSV SVG                                   plot and summary again from a CSV
#   tclsh tcl/sweep.tcl -point CELL DIR CORNERS ?PARAM=VALUE ...?     one point, run by the sweep

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

namespace eval ::ebbs::sweep {
    variable script [file normalize [info script]]
    variable corners {tt ss sf fs}
    variable step 0.03
    variable modes {both n p}
    variable colours {tt #000000 ss #1f4e9c sf #2a8a3a fs #c0392b}
    variable columns {loop mode n_param n_um p_param p_um corner
        write_margin hold_strength hold_0 hold_1
        cell_write_margin cell_write_margin_at cell_hold_strength cell_hold_strength_at}
}

# POINTS

# Width variable of DEVICE: its stack's innermost width, or its own
proc ::ebbs::sweep::width_of {topo device} {
    dict for {stack s} [dict get $topo stacks] {
        if {$device in [dict get $s devices]} {
            return [dict get $s inner]
        }
    }
    dict get $topo devices $device w
}

# The NMOS and PMOS width variables of a loop's feedback, one of each
proc ::ebbs::sweep::feedback {topo loop} {
    set found {nmos {} pmos {}}
    foreach device [dict get $topo latches $loop -feedback] {
        dict lappend found [dict get $topo devices $device kind] [width_of $topo $device]
    }
    set result {}
    foreach {kind side} {nmos n pmos p} {
        set names [lsort -unique [dict get $found $kind]]
        if {[llength $names] != 1} {
            error "sweep: the $kind feedback of the $loop loop of [dict get $topo name] has widths '$names', not one"
        }
        set param [lindex $names 0]
        if {![dict exists $topo free $param]} {
            error "sweep: $param of the $loop loop of [dict get $topo name] has no free range"
        }
        dict set result $side $param
    }
    return $result
}

# Widths from MIN to MAX by STEP (um), on a 1 nm grid, MAX always among them
proc ::ebbs::sweep::steps {min max step} {
    foreach {name value} [list min $min max $max step $step] {
        if {![string is double -strict $value]} {
            error "sweep: $name '$value' is not a width"
        }
    }
    set lo [expr {round($min * 1000)}]
    set hi [expr {round($max * 1000)}]
    set d [expr {round($step * 1000)}]
    if {$d < 1 || $hi < $lo} {
        error "sweep: no widths from $min to $max by $step"
    }
    set values {}
    for {set v $lo} {$v <= $hi} {incr v $d} {
        lappend values [expr {$v / 1000.0}]
    }
    if {round([lindex $values end] * 1000) != $hi} {
        lappend values [expr {$hi / 1000.0}]
    }
    return $values
}

# Every point of the sweep: for each loop and mode (both devices over the
# part of their ranges that they share, the NMOS alone, the PMOS alone) and
# each step, the variables it sets. Points whose widths equal an earlier
# one's share its run.
proc ::ebbs::sweep::points {topo sizing step} {
    variable modes
    set points {}
    set runs {}
    foreach loop [dict keys [dict get $topo latches]] {
        set params [feedback $topo $loop]
        set n [dict get $params n]
        set p [dict get $params p]
        set rn [dict get $topo free $n]
        set rp [dict get $topo free $p]
        set ranges [dict create n $rn p $rp both [dict create \
            min [expr {max([dict get $rn min], [dict get $rp min])}] \
            max [expr {min([dict get $rn max], [dict get $rp max])}]]]
        set own [dict create n [dict get $sizing $n value] p [dict get $sizing $p value]]
        if {[dict get $own n] == [dict get $own p]} {
            dict set own both [dict get $own n]
        }
        foreach mode $modes {
            set range [dict get $ranges $mode]
            set values [steps [dict get $range min] [dict get $range max] $step]
            # the committed width too, so that the plot can mark it
            if {[dict exists $own $mode] && [lsearch -exact -real $values [dict get $own $mode]] < 0} {
                set values [lsort -real [linsert $values end [dict get $own $mode]]]
            }
            foreach value $values {
                set widths [dict create $n [dict get $sizing $n value] $p [dict get $sizing $p value]]
                switch -- $mode {
                    both {dict set widths $n $value; dict set widths $p $value}
                    n {dict set widths $n $value}
                    p {dict set widths $p $value}
                }
                set sets {}
                dict for {param width} $widths {
                    if {$width != [dict get $sizing $param value]} {
                        lappend sets $param $width
                    }
                }
                set key [lsort -stride 2 $sets]
                if {![dict exists $runs $key]} {
                    dict set runs $key [format %s_%s_%03d $loop $mode [expr {round($value * 1000)}]]
                }
                lappend points [dict create loop $loop mode $mode value $value \
                    n $n p $p widths $widths sets $sets run [dict get $runs $key]]
            }
        }
    }
    return $points
}

# ONE POINT

# Netlist of CELL built in DIR with the variables SETS, extracted through
# signoff
proc ::ebbs::sweep::extracted {cell dir sets} {
    set dir [file normalize $dir]
    file delete -force $dir
    file mkdir $dir
    set build [list [info nameofexecutable] [file join $::ebbs::root tcl build.tcl] $cell -out $dir]
    foreach {param value} $sets {
        lappend build -set $param=$value
    }
    set here [pwd]
    cd $::ebbs::root
    set failed [catch {
        exec {*}$build >@stdout 2>@1
        exec signoff extract signoff/loop.toml $cell -D cell=$cell -D point=$dir \
            --to [file join $dir extract] --out [file join $dir log] >@stdout 2>@1
    } message]
    cd $here
    if {$failed} {
        error "build of $cell in $dir: $message"
    }
    file join $dir extract $cell.spice
}

# The margins of CELL built with SETS in DIR at each corner, one ngspice
# run at a time, into DIR/figures.tcl as corner -> figures
proc ::ebbs::sweep::point {cell dir corners sets} {
    set topo [::ebbs::topology::load $cell]
    set netlist [extracted $cell $dir $sets]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [::ebbs::margins::measure $topo $netlist \
            [::ebbs::spice::corner $corner] [file join $dir $corner] 1]
    }
    set fh [open [file join $dir figures.tcl] w]
    puts $fh $figures
    close $fh
}

# The figures of a point's run
proc ::ebbs::sweep::read_point {dir corners} {
    set figures [::ebbs::slurp "sweep point" [file join $dir figures.tcl]]
    if {[catch {dict size $figures}]} {
        error "sweep point ([file join $dir figures.tcl]): not a dict of corners"
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "sweep point ([file join $dir figures.tcl]): no figures at $corner"
        }
    }
    return $figures
}

# ROWS

# One row of the CSV from a point and its figures at CORNER
proc ::ebbs::sweep::row {point corner figures} {
    set loop [dict get $point loop]
    set where "sweep point [dict get $point run] at $corner"
    foreach key [list write_margin_$loop hold_strength_${loop}_0 hold_strength_${loop}_1 \
            write_margin hold_strength write_margin_at hold_strength_at] {
        if {![dict exists $figures $key]} {
            error "$where: no $key"
        }
    }
    set hold0 [dict get $figures hold_strength_${loop}_0]
    set hold1 [dict get $figures hold_strength_${loop}_1]
    set widths [dict get $point widths]
    set n [dict get $point n]
    set p [dict get $point p]
    dict create loop $loop mode [dict get $point mode] \
        n_param $n n_um [dict get $widths $n] p_param $p p_um [dict get $widths $p] corner $corner \
        write_margin [dict get $figures write_margin_$loop] \
        hold_strength [expr {min($hold0, $hold1)}] hold_0 $hold0 hold_1 $hold1 \
        cell_write_margin [dict get $figures write_margin] \
        cell_write_margin_at [dict get $figures write_margin_at] \
        cell_hold_strength [dict get $figures hold_strength] \
        cell_hold_strength_at [dict get $figures hold_strength_at]
}

proc ::ebbs::sweep::field {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        set value [format %.6g $value]
    }
    if {[string first , $value] >= 0 || [string first \" $value] >= 0} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

proc ::ebbs::sweep::csv_text {first rows} {
    variable columns
    set lines [list $first [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {field [dict get $row $column]}] ,]
    }
    return [join $lines \n]\n
}

# Rows of a CSV that csv_text wrote; a short row or a number that is not
# one fails
proc ::ebbs::sweep::read_csv {file} {
    variable columns
    set lines [split [string trim [::ebbs::slurp "sweep CSV" $file]] \n]
    if {![string match "# generated by tcl/sweep.tcl*" [lindex $lines 0]]} {
        error "sweep CSV ($file): the first line does not name its generator"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "sweep CSV ($file): the second line is not the header"
    }
    set rows {}
    set lineno 2
    foreach line [lrange $lines 2 end] {
        incr lineno
        set fields {}
        while {$line ne ""} {
            if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> quoted -> rest]} {
                lappend fields [string map {\"\" \"} $quoted]
            } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> plain -> rest]} {
                lappend fields $plain
            } else {
                error "sweep CSV ($file): line $lineno cannot be split"
            }
            set line $rest
        }
        if {[llength $fields] != [llength $columns]} {
            error "sweep CSV ($file): line $lineno has [llength $fields] fields, the header [llength $columns]"
        }
        set row [dict create]
        foreach column $columns value $fields {
            if {$column ni {loop mode n_param p_param corner cell_write_margin_at cell_hold_strength_at}
                    && ![string is double -strict $value]} {
                error "sweep CSV ($file): line $lineno has $column '$value'"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "sweep CSV ($file): no rows"
    }
    return $rows
}

# SUMMARY

# Rows of LOOP and MODE at CORNER, by rising swept width
proc ::ebbs::sweep::curve {rows loop mode corner} {
    set side [expr {$mode eq "p" ? "p_um" : "n_um"}]
    set picked {}
    foreach row $rows {
        if {[dict get $row loop] eq $loop && [dict get $row mode] eq $mode && [dict get $row corner] eq $corner} {
            lappend picked [list [dict get $row $side] $row]
        }
    }
    lmap pair [lsort -real -index 0 $picked] {lindex $pair 1}
}

# Widths (um) at which KEY crosses LEVEL between neighbouring steps, by
# linear interpolation
proc ::ebbs::sweep::crossings {curve side key level} {
    set found {}
    foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
        set ya [expr {[dict get $a $key] - $level}]
        set yb [expr {[dict get $b $key] - $level}]
        if {$ya == 0} {
            lappend found [dict get $a $side]
        } elseif {$ya * $yb < 0} {
            set xa [dict get $a $side]
            set xb [dict get $b $side]
            lappend found [expr {$xa + ($xb - $xa) * $ya / ($ya - $yb)}]
        }
    }
    if {[llength $curve] && [dict get [lindex $curve end] $key] == $level} {
        lappend found [dict get [lindex $curve end] $side]
    }
    return $found
}

# Stretches of steps at which every corner meets both bounds, as {from to}
proc ::ebbs::sweep::meets {rows loop mode corners margin hold} {
    set side [expr {$mode eq "p" ? "p_um" : "n_um"}]
    set good {}
    foreach corner $corners {
        foreach row [curve $rows $loop $mode $corner] {
            set width [dict get $row $side]
            set ok [expr {[dict get $row write_margin] >= $margin && [dict get $row hold_strength] >= $hold}]
            if {![dict exists $good $width]} {
                dict set good $width $ok
            } elseif {!$ok} {
                dict set good $width 0
            }
        }
        if {![llength [curve $rows $loop $mode $corner]]} {
            error "sweep: no rows of the $loop loop, mode $mode, at $corner"
        }
    }
    set stretches {}
    set from ""
    set last ""
    foreach width [lsort -real [dict keys $good]] {
        if {[dict get $good $width]} {
            if {$from eq ""} {
                set from $width
            }
            set last $width
        } elseif {$from ne ""} {
            lappend stretches [list $from $last]
            set from ""
        }
    }
    if {$from ne ""} {
        lappend stretches [list $from $last]
    }
    return $stretches
}

# Where KEY of a curve crosses LEVEL, or on which side of it the whole
# curve lies
proc ::ebbs::sweep::crossing_text {curve side key level} {
    set values [crossings $curve $side $key $level]
    if {[llength $values]} {
        return "at [join [lmap v $values {format %.3f $v}] {, }] um"
    }
    expr {[dict get [lindex $curve 0] $key] > $level ? "above it throughout" : "below it throughout"}
}

# Lines of the report: per loop and mode, the stretch that meets both
# bounds at every corner, and where the margin crosses zero and its bound
# and the hold strength its bound, per corner
proc ::ebbs::sweep::summary {rows corners margin hold} {
    variable modes
    set lines {}
    set loops {}
    foreach row $rows {
        if {[dict get $row loop] ni $loops} {
            lappend loops [dict get $row loop]
        }
    }
    foreach loop $loops {
        foreach mode $modes {
            set first [lindex [curve $rows $loop $mode [lindex $corners 0]] 0]
            set swept [dict get {both "both widths" n "NMOS alone" p "PMOS alone"} $mode]
            set params [expr {$mode eq "both" ? "[dict get $first n_param] = [dict get $first p_param]"
                : [dict get $first ${mode}_param]}]
            set met {}
            foreach {which subset} [list "every corner" $corners "tt and ss" {tt ss}] {
                if {$which ne "every corner" && [llength [lmap c $subset {expr {$c in $corners ? $c : [continue]}}]] != 2} {
                    continue
                }
                set stretches [meets $rows $loop $mode $subset $margin $hold]
                lappend met "at $which, [expr {[llength $stretches]
                    ? [join [lmap s $stretches {format "%.3f to %.3f um" {*}$s}] ", "] : "no step"}]"
            }
            lappend lines "$loop loop, $swept ($params): both bounds met [join $met {; }]"
            set side [expr {$mode eq "p" ? "p_um" : "n_um"}]
            foreach corner $corners {
                set curve [curve $rows $loop $mode $corner]
                lappend lines [format "  %s: write margin zero %s, %.2f %s; hold strength %.1f uA %s" \
                    $corner [crossing_text $curve $side write_margin 0.0] \
                    $margin [crossing_text $curve $side write_margin $margin] \
                    $hold [crossing_text $curve $side hold_strength $hold]]
            }
        }
    }
    return $lines
}

# Lines of the short report beside the CSV
proc ::ebbs::sweep::report {cell first rows corners margin hold} {
    set name [string tolower $cell]
    list $first \
        "# bounds: write margin $margin VDD (${name}_write_margin), hold strength $hold uA (${name}_hold_strength_ss), asked here at every corner" \
        {*}[summary $rows $corners $margin $hold]
}

# PLOT

# Round steps for an axis from LO to HI
proc ::ebbs::sweep::ticks {lo hi} {
    set span [expr {$hi - $lo}]
    if {$span <= 0} {
        set span 1.0
    }
    set raw [expr {$span / 5.0}]
    set mag [expr {10 ** floor(log10($raw))}]
    foreach m {1 2 5 10} {
        if {$m * $mag >= $raw} {
            set d [expr {$m * $mag}]
            break
        }
    }
    set ticks {}
    for {set t [expr {ceil($lo / $d) * $d}]} {$t <= $hi + 1e-9 * $span} {set t [expr {$t + $d}]} {
        lappend ticks [expr {abs($t) < 1e-12 * $span ? 0.0 : $t}]
    }
    return $ticks
}

proc ::ebbs::sweep::tick_text {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

# SVG of write margin against hold strength: a panel per loop and mode,
# one curve per corner, the committed width ringed, the bounds dashed
proc ::ebbs::sweep::svg {first rows corners committed margin hold} {
    variable modes
    variable colours
    set loops {}
    foreach row $rows {
        if {[dict get $row loop] ni $loops} {
            lappend loops [dict get $row loop]
        }
    }
    set pw 300
    set ph 230
    set left 60
    set top 60
    set gapx 40
    set gapy 70
    set width [expr {$left + [llength $modes] * ($pw + $gapx)}]
    set height [expr {$top + [llength $loops] * ($ph + $gapy) + 20}]
    set out [list "<!-- [string trimleft $first {# }] -->"]
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend out "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    regexp {tcl/sweep.tcl (\S+)} $first -> cell
    lappend out "<text x=\"$left\" y=\"20\" font-size=\"14\">[xml "Feedback sweep of $cell: write margin against hold strength of each latch loop"]</text>"
    if {![regexp {at commit (.*?): (\d+ points)} $first -> run count]} {
        error "sweep plot: the first line names no run and point count"
    }
    lappend out "<text x=\"$left\" y=\"[expr {$height - 8}]\" font-size=\"9\">[xml "Run: tcl/sweep.tcl at commit $run, $count; reports/sweep/$cell.csv"]</text>"
    set x0 $left
    set legend $left
    foreach corner $corners {
        lappend out "<line x1=\"$legend\" y1=\"38\" x2=\"[expr {$legend + 20}]\" y2=\"38\" stroke=\"[dict get $colours $corner]\" stroke-width=\"2\"/>"
        lappend out "<text x=\"[expr {$legend + 24}]\" y=\"42\">$corner</text>"
        incr legend 60
    }
    lappend out "<circle cx=\"[expr {$legend + 10}]\" cy=\"38\" r=\"5\" fill=\"none\" stroke=\"black\"/>"
    lappend out "<text x=\"[expr {$legend + 20}]\" y=\"42\">committed width</text>"
    lappend out "<line x1=\"[expr {$legend + 130}]\" y1=\"38\" x2=\"[expr {$legend + 150}]\" y2=\"38\" stroke=\"#888\" stroke-dasharray=\"4 3\"/>"
    lappend out "<text x=\"[expr {$legend + 154}]\" y=\"42\">bounds: [xml "write margin $margin VDD, hold strength $hold uA"]</text>"
    set py $top
    foreach loop $loops {
        set px $left
        foreach mode $modes {
            set picked [lmap row $rows {
                expr {[dict get $row loop] eq $loop && [dict get $row mode] eq $mode ? $row : [continue]}
            }]
            set xs [lmap row $picked {dict get $row hold_strength}]
            set ys [lmap row $picked {dict get $row write_margin}]
            set xlo [expr {min(0.0, [tcl::mathfunc::min {*}$xs])}]
            set xhi [expr {max($hold * 1.1, [tcl::mathfunc::max {*}$xs])}]
            set ylo [expr {min(0.0, [tcl::mathfunc::min {*}$ys])}]
            set yhi [expr {max($margin * 1.1, [tcl::mathfunc::max {*}$ys])}]
            set pad [expr {0.05 * ($xhi - $xlo)}]
            set xhi [expr {$xhi + $pad}]
            set xlo [expr {$xlo < 0 ? $xlo - $pad : $xlo}]
            set pad [expr {0.05 * ($yhi - $ylo)}]
            set yhi [expr {$yhi + $pad}]
            set ylo [expr {$ylo - $pad}]
            set sx [expr {$pw / ($xhi - $xlo)}]
            set sy [expr {$ph / ($yhi - $ylo)}]
            set X [list apply {{px xlo sx x} {format %.1f [expr {$px + ($x - $xlo) * $sx}]}} $px $xlo $sx]
            set Y [list apply {{py yhi sy y} {format %.1f [expr {$py + ($yhi - $y) * $sy}]}} $py $yhi $sy]
            set first [lindex $picked 0]
            set swept [dict get {both "both widths" n "NMOS alone" p "PMOS alone"} $mode]
            set params [expr {$mode eq "both" ? "[dict get $first n_param], [dict get $first p_param]" : [dict get $first ${mode}_param]}]
            lappend out "<text x=\"$px\" y=\"[expr {$py - 8}]\" font-size=\"12\">[xml "$loop loop, $swept ($params)"]</text>"
            lappend out "<rect x=\"$px\" y=\"$py\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
            foreach t [ticks $xlo $xhi] {
                set x [{*}$X $t]
                lappend out "<line x1=\"$x\" y1=\"[expr {$py + $ph}]\" x2=\"$x\" y2=\"[expr {$py + $ph + 4}]\" stroke=\"black\"/>"
                lappend out "<text x=\"$x\" y=\"[expr {$py + $ph + 16}]\" text-anchor=\"middle\">[tick_text $t]</text>"
            }
            foreach t [ticks $ylo $yhi] {
                set y [{*}$Y $t]
                lappend out "<line x1=\"[expr {$px - 4}]\" y1=\"$y\" x2=\"$px\" y2=\"$y\" stroke=\"black\"/>"
                lappend out "<text x=\"[expr {$px - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[tick_text $t]</text>"
            }
            lappend out "<text x=\"[expr {$px + $pw / 2}]\" y=\"[expr {$py + $ph + 32}]\" text-anchor=\"middle\">hold strength of the loop (uA)</text>"
            lappend out "<text transform=\"translate([expr {$px - 42}] [expr {$py + $ph / 2}]) rotate(-90)\" text-anchor=\"middle\">write margin (VDD)</text>"
            set bx [{*}$X $hold]
            set by [{*}$Y $margin]
            lappend out "<line x1=\"$bx\" y1=\"$py\" x2=\"$bx\" y2=\"[expr {$py + $ph}]\" stroke=\"#888\" stroke-dasharray=\"4 3\"/>"
            lappend out "<line x1=\"$px\" y1=\"$by\" x2=\"[expr {$px + $pw}]\" y2=\"$by\" stroke=\"#888\" stroke-dasharray=\"4 3\"/>"
            if {$ylo < 0} {
                set zy [{*}$Y 0.0]
                lappend out "<line x1=\"$px\" y1=\"$zy\" x2=\"[expr {$px + $pw}]\" y2=\"$zy\" stroke=\"#ccc\"/>"
            }
            set side [expr {$mode eq "p" ? "p_um" : "n_um"}]
            foreach corner $corners {
                set curve [curve $rows $loop $mode $corner]
                set colour [dict get $colours $corner]
                set path [lmap row $curve {string cat [{*}$X [dict get $row hold_strength]] , [{*}$Y [dict get $row write_margin]]}]
                lappend out "<polyline points=\"[join $path]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
                foreach row $curve {
                    set cx [{*}$X [dict get $row hold_strength]]
                    set cy [{*}$Y [dict get $row write_margin]]
                    lappend out "<circle cx=\"$cx\" cy=\"$cy\" r=\"2\" fill=\"$colour\"/>"
                    if {[dict get $row n_um] == [dict get $committed [dict get $row n_param]]
                            && [dict get $row p_um] == [dict get $committed [dict get $row p_param]]} {
                        lappend out "<circle cx=\"$cx\" cy=\"$cy\" r=\"5\" fill=\"none\" stroke=\"black\"/>"
                    }
                }
                foreach row [list [lindex $curve 0] [lindex $curve end]] {
                    lappend out "<text x=\"[expr {[{*}$X [dict get $row hold_strength]] + 4}]\" y=\"[expr {[{*}$Y [dict get $row write_margin]] - 4}]\" font-size=\"9\" fill=\"$colour\">[tick_text [dict get $row $side]]</text>"
                }
            }
            incr px [expr {$pw + $gapx}]
        }
        incr py [expr {$ph + $gapy}]
    }
    lappend out "</svg>"
    return [join $out \n]\n
}

proc ::ebbs::sweep::xml {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# RUN

proc ::ebbs::sweep::write_file {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Committed widths of the swept variables, from the CSV's first line
# ('committed a=1 b=2')
proc ::ebbs::sweep::committed_of {first} {
    if {![regexp {committed ((?:\w+=[0-9.]+ ?)+)} $first -> words]} {
        error "sweep CSV: the first line names no committed widths"
    }
    set committed {}
    foreach word $words {
        lassign [split $word =] param value
        dict set committed $param $value
    }
    return $committed
}

proc ::ebbs::sweep::bounds {cell} {
    set name [string tolower $cell]
    list [::ebbs::spice::bound ${name}_write_margin min] [::ebbs::spice::bound ${name}_hold_strength_ss min]
}

# The pool's task that runs POINT in its own process
proc ::ebbs::sweep::task {cell point work corners} {
    variable script
    set run [dict get $point run]
    set argv [list [info nameofexecutable] $script -point $cell [file join $work $run] $corners]
    foreach {param width} [dict get $point sets] {
        lappend argv $param=$width
    }
    list $work $run $argv
}

# CPU seconds of the finished children of this process
proc ::ebbs::sweep::children_cpu {} {
    set stat [::ebbs::slurp "process times" /proc/self/stat]
    set fields [split [string range $stat [string last ) $stat] end]]
    set ticks [expr {[lindex $fields 14] + [lindex $fields 15]}]
    expr {$ticks / double([exec getconf CLK_TCK])}
}

proc ::ebbs::sweep::run {cell out plot work corners step jobs} {
    set cpu0 [children_cpu]
    set started [clock milliseconds]
    set topo [::ebbs::topology::load $cell]
    set sizing [::ebbs::sizing::load $cell [file join $::ebbs::root cells $cell sizing.tcl]]
    lassign [bounds $cell] margin hold
    set points [points $topo $sizing $step]
    file delete -force $work
    set work [::ebbs::spice::folder $work]
    set runs {}
    set tasks {}
    foreach point $points {
        set run [dict get $point run]
        if {![dict exists $runs $run]} {
            dict set runs $run 1
            lappend tasks [task $cell $point $work $corners]
        }
    }
    puts "sweep $cell: [llength $points] points, [llength $tasks] runs, $jobs at a time"
    ::ebbs::spice::pool $tasks $jobs
    set rows {}
    foreach point $points {
        set figures [read_point [file join $work [dict get $point run]] $corners]
        foreach corner $corners {
            lappend rows [row $point $corner [dict get $figures $corner]]
        }
    }

    set cpu [expr {[children_cpu] - $cpu0}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set committed {}
    foreach point $points {
        dict for {param width} [dict get $point widths] {
            dict set committed $param [dict get $sizing $param value]
        }
    }
    set revision [string trim [exec git -C $::ebbs::root rev-parse --short HEAD]]
    if {[string trim [exec git -C $::ebbs::root status --porcelain -- cells tcl signoff]] ne ""} {
        append revision " with uncommitted changes"
    }
    set first [format "# generated by tcl/sweep.tcl %s at commit %s on %s: %d points, %d runs, corners %s, step %s um, %.0f s wall, %.0f CPU-s; committed %s" \
        $cell $revision [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        [llength $points] [llength $tasks] [join $corners ,] $step $wall $cpu \
        [join [lmap {k v} $committed {string cat $k = $v}]]]
    write_file [file join $out $cell.csv] [csv_text $first $rows]
    set report [report $cell $first $rows $corners $margin $hold]
    write_file [file join $out $cell.txt] [join $report \n]\n
    puts [join [lrange $report 2 end] \n]
    if {$plot ne ""} {
        write_file $plot [svg $first $rows $corners $committed $margin $hold]
    }
}

# The plot again from a committed CSV
proc ::ebbs::sweep::replot {csv svg} {
    set first [lindex [split [::ebbs::slurp "sweep CSV" $csv] \n] 0]
    set rows [read_csv $csv]
    if {![regexp {tcl/sweep.tcl (\S+) at} $first -> cell]} {
        error "sweep CSV ($csv): the first line names no cell"
    }
    if {![regexp {corners ([a-z]+(?:,[a-z]+)*)} $first -> corners]} {
        error "sweep CSV ($csv): the first line names no corners"
    }
    lassign [bounds $cell] margin hold
    set corners [split $corners ,]
    write_file $svg [svg $first $rows $corners [committed_of $first] $margin $hold]
    write_file [file rootname $csv].txt [join [report $cell $first $rows $corners $margin $hold] \n]\n
}

# COMMAND LINE

proc ::ebbs::sweep::main {argv} {
    variable corners
    variable step
    if {[lindex $argv 0] eq "-point"} {
        lassign $argv - cell dir pointCorners
        set sets {}
        foreach word [lrange $argv 4 end] {
            if {![regexp {^(\w+)=([0-9.]+)$} $word -> param value]} {
                error "-point: '$word' is not PARAM=VALUE"
            }
            lappend sets $param $value
        }
        point $cell $dir $pointCorners $sets
        return
    }
    if {[lindex $argv 0] eq "-plot" && [llength $argv] == 3} {
        replot [lindex $argv 1] [lindex $argv 2]
        return
    }
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh tcl/sweep.tcl CELL ?-out DIR? ?-plot FILE? ?-work DIR? ?-corners LIST? ?-step UM? ?-jobs N?"
    }
    set jobs [::ebbs::spice::workers]
    set out [file join $::ebbs::root reports sweep]
    set plot ""
    set work [file join $::ebbs::root build sweep $cell]
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -out {set out $value}
            -plot {set plot $value}
            -work {set work $value}
            -corners {set corners $value}
            -step {set step $value}
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "-jobs '$value' is not a count"
                }
                set jobs $value
            }
            default {error "unknown option '$option'"}
        }
    }
    run $cell [file normalize $out] $plot [file normalize $work] $corners $step $jobs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ebbs::sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
