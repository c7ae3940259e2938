#!/usr/bin/env tclsh
# Ebbs flip-flops beside the kit's at tt and ss: kit_comparison.csv and kit_comparison.rst.
#   tclsh tcl/compare.tcl ?-renew 1? ?-bench DIR? ?-kit FILE? ?-out DIR? ?-report DIR? ?-doc DIR? ?-netlists DIR? ?-lef DIR?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval ::ebbs::compare {}

# A sentence on whether a cell keeps a bound of the specification, the kit
# unit's figure, at each corner. ROWS hold {corner ours kit}.
proc ::ebbs::compare::bound_sentence {ours what unit format rows} {
    set over {}
    foreach row $rows {
        lassign $row corner mine theirs
        if {$mine > $theirs} {
            lappend over "$corner ([format $format $mine] $unit against [format $format $theirs] $unit)"
        }
    }
    if {![llength $over]} {
        return "The $what of $ours is not above the kit's at either corner."
    }
    return "The $what of $ours is above the kit's at [join $over { and }],\n  so the bound is not met."
}

# The loop's start point and chosen point beside the kit, from a loop
# log, or "" for a cell that no loop has sized. KIT holds the kit unit's
# figures by corner.
proc ::ebbs::compare::loop_section {ours kitName kit file} {
    if {![file exists $file]} {
        return ""
    }
    set topo [::ebbs::topology::load $ours]
    set constraints [::ebbs::loop::constraints $ours]
    set rows [::ebbs::loop::read_log $file $topo $constraints]
    set start [lindex $rows 0]
    set chosen [lindex $rows [::ebbs::loop::chosen $rows $topo $constraints]]
    set first [lindex [split [::ebbs::slurp "loop log" $file] \n] 0]
    if {![regexp {at commit (\S+(?: with uncommitted changes)?) on (\S+): (\d+) points} $first -> commit date count]} {
        error "compare: the first line of $file names no commit and point count"
    }
    set text [list "Sizing loop\n~~~~~~~~~~~" ""]
    lassign [::ebbs::loop::from_row $chosen $topo $constraints] - judged
    lappend text "The loop of $date at commit $commit (reports/loop/$ours.csv) evaluated $count points,"
    lappend text "starting from the start widths (point [dict get $start run])."
    if {[dict get $judged feasible]} {
        lappend text "It chose point [dict get $chosen run], whose widths are the committed sizing."
        set label "chosen point"
    } else {
        lappend text "It found no feasible point and wrote no sizing, so $ours keeps its start widths."
        lappend text "Its least violating point is [dict get $chosen run], which misses"
        lappend text "[join [::ebbs::loop::missed_text $judged] {, }]."
        set label "least violating point"
    }
    lappend text "The figures below are the loop's own, from the same benches on each point's extraction."
    lappend text "" ".. list-table:: $ours before and after the loop" "   :header-rows: 1" "   :widths: 40 20 20 20" ""
    lappend text "   * - figure" "     - start point" "     - $label" "     - [string map {" and " " behind "} $kitName]"
    foreach {label column key format} {
        "energy at 10% activity, tt (fJ)" energy_tt {tt e_activity_fj} %.2f
        "energy at 10% activity, ss (fJ)" energy_ss {ss e_activity_fj} %.2f
        "clock-to-Q, tt (ps)" clock_to_q_tt {tt cq_ps} %.0f
        "clock-to-Q, ss (ps)" clock_to_q_ss {ss cq_ps} %.0f
        "setup, tt (ps)" setup_tt {tt setup_ps} %.0f
        "setup, ss (ps)" setup_ss {ss setup_ps} %.0f
    } {
        lassign $key corner name
        set theirs [dict get $kit $corner $name]
        set cells [lmap row [list $start $chosen] {
            set v [dict get $row $column]
            if {[string is double -strict $v]} {format $format $v} else {set v}
        }]
        lappend text "   * - $label" "     - [lindex $cells 0]" "     - [lindex $cells 1]" "     - [format $format $theirs]"
    }
    return [join $text \n]
}

# Sourced by the tests for the procedures above, and no further
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root $::ebbs::root
set options [dict create \
    -renew 0 -bench [file join $root build bench] -kit [file join $root reports kit_reference.csv] \
    -out [file join $root build compare] -report [file join $root reports] -doc [file join $root doc] \
    -netlists [file join $root build extracted] -lef [file join $root lef]]
foreach {option value} $argv {
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr "usage: tclsh tcl/compare.tcl ?-renew 1? ?-bench DIR? ?-kit FILE? ?-out DIR? ?-report DIR? ?-doc DIR? ?-netlists DIR? ?-lef DIR?"
        exit 2
    }
    dict set options $option $value
}
set renew [dict get $options -renew]
set benchDir [file normalize [dict get $options -bench]]
set kitFile [file normalize [dict get $options -kit]]
set out [file normalize [dict get $options -out]]
set reportDir [file normalize [dict get $options -report]]
set docDir [file normalize [dict get $options -doc]]
set netlistDir [file normalize [dict get $options -netlists]]
set lefDir [file normalize [dict get $options -lef]]
set corners {tt ss}
set command "tclsh tcl/compare.tcl"

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "compare: PDK_ROOT is not set"
    exit 1
}
set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

# UNITS AND PAIRS
# A unit is one column: its cells (the flip-flop last, which holds the
# clock nets) and, for a kit unit, its flip-flop pins. Our flip-flops take
# theirs from the topology files. Hold and leakage run on the DFFR_X1 pair
# only, to keep the stage's CPU time down.
set kitPins {clock CLK data D clear RESET_B out Q}
set enableJoin {
    ports {CLK D DE RESET_B Q VDD VSS}
    nets {
        sg13g2_mux2_1 {X dm A0 Q A1 D S DE VDD VDD VSS VSS}
        sg13g2_dfrbpq_1 {Q Q CLK CLK D dm RESET_B RESET_B VDD VDD VSS VSS}
    }
}
set kitUnits [dict create \
    sg13g2_dfrbpq_1 [list cells sg13g2_dfrbpq_1 clock {clkneg clkpos} pins $kitPins] \
    sg13g2_sdfrbpq_1 [list cells sg13g2_sdfrbpq_1 clock {clkneg clkpos} \
        pins [dict merge $kitPins {scan_in SCD scan_enable SCE}]] \
    sg13g2_mux2_1+sg13g2_dfrbpq_1 [list cells {sg13g2_mux2_1 sg13g2_dfrbpq_1} clock {clkneg clkpos} \
        pins [dict merge $kitPins {enable DE}] join $enableJoin model 0]]
set references {
    DFFR_X1 sg13g2_dfrbpq_1
    SDFFR_X1 sg13g2_sdfrbpq_1
    EDFFR_X1 sg13g2_mux2_1+sg13g2_dfrbpq_1
}
set detailed {DFFR_X1 sg13g2_dfrbpq_1}

set units {}
set pairs {}
foreach flop [::ebbs::flops] {
    if {![dict exists $references $flop]} {
        puts stderr "compare: no kit reference for $flop"
        exit 1
    }
    set kit [dict get $references $flop]
    dict set units $flop [list cells $flop clock {clkn clkp} pins [::ebbs::bench::pins $flop] ours 1]
    dict set units $kit [dict merge [dict get $kitUnits $kit] {ours 0}]
    dict set pairs $flop $kit
}
set extracted {}
dict for {name unit} $units {
    lappend extracted {*}[dict get $unit cells]
}
set extracted [lsort -unique $extracted]

# Width and height of MACRO in a LEF file, from its SIZE line
proc lefSize {file macro} {
    set inside 0
    foreach line [split [::ebbs::slurp "LEF" $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "compare: SIZE of $macro in $file reads '[string trim $line]'"
            }
            return [list $width $height]
        }
    }
    error "compare: no SIZE for $macro in $file"
}

proc git {args} {
    exec git -C $::root {*}$args
}

# Cell LEF: the kit's for its own cells
proc lefOf {cell} {
    expr {[string match sg13g2_* $cell] ? $::kitLef : [file join $::lefDir $cell.lef]}
}

# Netlist of a unit: the extracted one, or its cells joined in one subcircuit
proc unitNetlist {name unit} {
    global netlistDir extracted out
    foreach part [dict get $unit cells] {
        set file [file join $netlistDir $part.spice]
        if {![file exists $file]} {
            error "compare: no $file; run `signoff extract signoff/ebbs.toml $extracted` after `make library`"
        }
    }
    if {![dict exists $unit join]} {
        return [list $name [file join $netlistDir $name.spice]]
    }
    set subckt [string map {+ _} $name]
    set parts {}
    foreach part [dict get $unit cells] {
        lappend parts [list $part [file join $netlistDir $part.spice] [dict get $unit join nets $part]]
    }
    list $subckt [::ebbs::energy::compose $subckt [dict get $unit join ports] $parts [file join $out $name $subckt.spice]]
}

# Figures of one bench of our cells, as the library stage wrote them
proc benchFigures {cell corner kind} {
    set file [file join $::benchDir $cell $corner $kind.tcl]
    set figures [::ebbs::slurp "$kind bench of $cell at $corner (make bench)" $file]
    if {[catch {dict size $figures}]} {
        error "compare: $file is not a dict of figures"
    }
    return $figures
}

# The names that the table uses, from a timing and an energy bench
proc tableFigures {timing energy} {
    set figures {}
    foreach {from to} {
        clock_to_q_rise cq_rise_ps clock_to_q_fall cq_fall_ps clock_to_q cq_ps
        setup_rise setup_rise_ps setup_fall setup_fall_ps setup setup_ps
    } {
        dict set figures $to [dict get $timing $from]
    }
    foreach {from to} {
        energy e_activity_fj e_clock_fj e_clock_fj e_toggle_fj e_toggle_fj clk_cap_ff clk_cap_ff
    } {
        dict set figures $to [dict get $energy $from]
    }
    foreach {from to} {e_model e_model_fj e_model_ratio e_model_ratio e_off_fj e_off_fj} {
        if {[dict exists $energy $from]} {
            dict set figures $to [dict get $energy $from]
        }
    }
    return $figures
}

# CSV
set columns {
    area_um2 height_um vdd cq_rise_ps cq_fall_ps cq_ps setup_rise_ps setup_fall_ps setup_ps
    hold_rise_ps hold_fall_ps hold_ps e_clock_fj e_toggle_fj e_activity_fj activity_ratio
    e_model_fj e_model_ratio leakage_nw clk_cap_ff e_clock_nowire_fj wiring_share_pct
    wire_clkn_ff wire_clkp_ff e_off_fj
}

# Columns that a unit's benches measure; the others stay empty in its rows
proc measured {name} {
    set unit [dict get $::units $name]
    set skipped {}
    if {$name ni $::detailed} {
        lappend skipped hold_rise_ps hold_fall_ps hold_ps leakage_nw
    }
    if {![dict exists $unit pins enable]} {
        lappend skipped e_off_fj
    }
    if {[dict exists $unit model] && ![dict get $unit model]} {
        lappend skipped e_model_fj e_model_ratio
    }
    lmap column $::columns {expr {$column in $skipped ? [continue] : $column}}
}

proc csvLines {names {columns ""}} {
    if {$columns eq ""} {
        set columns $::columns
    }
    set lines [list [join [concat cell corner $columns] ,]]
    foreach name $names {
        foreach corner $::corners {
            set row [list $name $corner]
            foreach column $columns {
                if {$column in [measured $name]} {
                    lappend row [format %.6g [dict get $::figures $name $corner $column]]
                } else {
                    lappend row ""
                }
            }
            lappend lines [join $row ,]
        }
    }
    return $lines
}

# Kit figures of a committed measurement: its run line and name -> corner -> figures
proc readKit {file} {
    set lines [split [string trim [::ebbs::slurp "kit figures (make comparison writes them)" $file]] \n]
    set first [lindex $lines 0]
    if {![regexp {^# generated by tcl/compare.tcl at commit (.+) on (\d{4}-\d\d-\d\d)$} $first -> run day]} {
        error "compare: $file does not open with the run that wrote it"
    }
    set header [split [lindex $lines 1] ,]
    if {[lrange $header 0 1] ne {cell corner}} {
        error "compare: $file has no header line"
    }
    set figures {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "compare: a line of $file has [llength $fields] fields, the header [llength $header]"
        }
        lassign $fields name corner
        foreach column [lrange $header 2 end] value [lrange $fields 2 end] {
            if {$value eq ""} {
                continue
            }
            if {![string is double -strict $value]} {
                error "compare: $name $corner $column in $file is '$value'"
            }
            dict set figures $name $corner $column $value
        }
    }
    list "$run on $day" $figures
}

# RUNS
# Our cells' timing and energy come from the benches of the library stage,
# the same that signoff runs. Everything else, and the kit units when they
# are renewed, is measured here.
set started [clock seconds]
set workers [::ebbs::spice::workers]
set figures {}
set timingJobs {}
set timingKeys {}
set holdJobs {}
set holdKeys {}
set energyJobs {}
set energyKeys {}
set bareJobs {}
set bareKeys {}
set leakageRuns {}
dict for {name unit} $units {
    set ours [dict get $unit ours]
    if {!$ours && !$renew} {
        continue
    }
    lassign [unitNetlist $name $unit] subckt netlist

    set area 0.0
    foreach part [dict get $unit cells] {
        lassign [lefSize [lefOf $part] $part] width height
        set area [expr {$area + $width * $height}]
    }
    set flop [lindex [dict get $unit cells] end]
    set clockCell [dict create name $flop netlist [file join $netlistDir $flop.spice]]
    set pins [dict get $unit pins]
    lassign [::ebbs::bench::sides $pins] held disable

    foreach corner $corners {
        set spiceCorner [::ebbs::spice::corner $corner]
        set dir [file join $out $name $corner]
        file delete -force $dir
        set job [::ebbs::bench::job $subckt $spiceCorner $netlist $dir $pins]
        dict set figures $name $corner [dict create area_um2 $area height_um $height vdd [dict get $spiceCorner vdd]]
        foreach key {wire_clkn_ff wire_clkp_ff} clockNet [dict get $unit clock] {
            dict set figures $name $corner $key [::ebbs::energy::wiring_cap $clockCell $clockNet]
        }
        if {$ours} {
            dict set figures $name $corner [dict merge [dict get $figures $name $corner] \
                [tableFigures [benchFigures $name $corner timing] [benchFigures $name $corner energy]]]
        } else {
            lappend timingJobs [dict replace $job dir [file join $dir timing]]
            lappend timingKeys [list $name $corner]
            lappend energyJobs [dict replace $job dir [file join $dir energy] model \
                [expr {[dict exists $unit model] ? [dict get $unit model] : 1}]]
            lappend energyKeys [list $name $corner]
        }

        # Clock-only energy without the wiring capacitors, at the first side state
        set cell [::ebbs::energy::cell $subckt $netlist [lindex $held 0]]
        set bare [::ebbs::energy::strip_wiring $cell [file join $dir bare $subckt.nowire.spice]]
        lappend bareJobs [list [list $bare] $spiceCorner [file join $dir bare]]
        lappend bareKeys [list $name $corner]

        if {$name in $detailed} {
            lappend holdJobs [dict replace $job dir [file join $dir hold]]
            lappend holdKeys [list $name $corner]
            set states [lrange [::ebbs::charac::flop_states $pins] 4 end]
            set net [dict get $job net]
            foreach e [::ebbs::charac::leakage [file join $dir leakage] $spiceCorner $net $subckt $states [dict get $pins out]] {
                lappend leakageRuns [list {*}$e [list $name $corner]]
            }
        }
    }
}

# Kit units' timing and energy, by the benches' own procedures
if {[llength $timingJobs]} {
    foreach key $timingKeys result [::ebbs::bench::timing $timingJobs] {
        lassign $key name corner
        dict set figures $name $corner timing $result
    }
    foreach key $energyKeys result [::ebbs::bench::energy $energyJobs] {
        lassign $key name corner
        set row [dict get $figures $name $corner]
        dict set figures $name $corner [dict merge [dict remove $row timing] [tableFigures [dict get $row timing] $result]]
    }
}

foreach key $holdKeys result [::ebbs::bench::timing $holdJobs hold] {
    lassign $key name corner
    foreach edge {rise fall} {
        dict set figures $name $corner hold_${edge}_ps [dict get $result hold_$edge]
    }
    dict set figures $name $corner hold_ps [dict get $result hold]
}
foreach key $bareKeys job $bareJobs {
    lassign $key name corner
    dict set figures $name $corner e_clock_nowire_fj [dict get [::ebbs::energy::measure {*}$job 0] e_clock_fj]
}

# Leakage from held states that settle for a microsecond, as in the
# characterisation
dict for {key found} [::ebbs::charac::run $leakageRuns] {
    lassign $key name corner
    set watts [dict values $found]
    dict set figures $name $corner leakage_nw [expr {[tcl::mathop::+ {*}$watts] / [llength $watts]}]
}
set elapsed [expr {[clock seconds] - $started}]

# RUN NAMES
set commit [git rev-parse --short HEAD]
set dirty [expr {[string trim [git status --porcelain --untracked-files=no]] ne "" || [string trim [git status --porcelain -- tcl]] ne ""}]
set date [clock format $started -format %Y-%m-%d]
set revision [expr {$dirty ? "$commit with uncommitted changes" : $commit}]

# Wiring share of every unit measured here
dict for {name byCorner} $figures {
    dict for {corner row} $byCorner {
        set clock [dict get $row e_clock_fj]
        dict set figures $name $corner wiring_share_pct [expr {100.0 * ($clock - [dict get $row e_clock_nowire_fj]) / $clock}]
    }
}

# The kit's figures are kept without the ratios, which depend on our cells
set kitNames [dict values $pairs]
if {$renew} {
    set lines [list "# generated by tcl/compare.tcl at commit $revision on $date"]
    lappend lines {*}[csvLines $kitNames [lmap column $columns {expr {$column eq "activity_ratio" ? [continue] : $column}}]]
    file mkdir [file dirname $kitFile]
    set fh [open $kitFile w]
    puts $fh [join $lines \n]
    close $fh
}
lassign [readKit $kitFile] kitRun kitFigures
foreach name $kitNames {
    foreach corner $corners {
        if {![dict exists $kitFigures $name $corner]} {
            error "compare: [file tail $kitFile] has no row for $name at $corner"
        }
        dict set figures $name $corner [dict get $kitFigures $name $corner]
    }
}

# Ratio to the kit unit of each pair
dict for {ours kit} $pairs {
    foreach name [list $ours $kit] {
        foreach corner $corners {
            set row [dict get $figures $name $corner]
            dict set row activity_ratio [expr {[dict get $row e_activity_fj] / [dict get $figures $kit $corner e_activity_fj]}]
            dict set figures $name $corner $row
        }
    }
}

set lines [list "# generated by tcl/compare.tcl at commit $revision on $date, kit units from the run at commit $kitRun"]
lappend lines {*}[csvLines [dict keys $units]]
file mkdir $reportDir
set fh [open [file join $reportDir kit_comparison.csv] w]
puts $fh [join $lines \n]
close $fh

# DOCUMENT
proc figure {name corner key {format %.1f}} {
    format $format [dict get $::figures $name $corner $key]
}

# Name of a unit in the text
proc called {name} {
    join [dict get $::units $name cells] " and "
}

# Table rows: label, key, format
set rows {
    {"area (um2)" area_um2 %.2f}
    {"clock-to-Q, Q rising (ps)" cq_rise_ps %.0f}
    {"clock-to-Q, Q falling (ps)" cq_fall_ps %.0f}
    {"setup, D rising (ps)" setup_rise_ps %.0f}
    {"setup, D falling (ps)" setup_fall_ps %.0f}
    {"hold, D rising (ps)" hold_rise_ps %.0f}
    {"hold, D falling (ps)" hold_fall_ps %.0f}
    {"energy per cycle, clock only (fJ)" e_clock_fj %.2f}
    {"energy per cycle, D toggling (fJ)" e_toggle_fj %.2f}
    {"energy per cycle, 10% activity (fJ)" e_activity_fj %.2f}
    {"E_model at 10% activity (fJ)" e_model_fj %.2f}
    {"E_model over E_sim" e_model_ratio %.3f}
    {"energy per cycle, clock only, DE low (fJ)" e_off_fj %.2f}
    {"leakage (nW)" leakage_nw %.2f}
    {"CLK pin capacitance (fF)" clk_cap_ff %.2f}
    {"clock-only energy without wiring (fJ)" e_clock_nowire_fj %.2f}
    {"wiring share of clock-only energy (%)" wiring_share_pct %.0f}
    {"wiring capacitance, inverted clock (fF)" wire_clkn_ff %.2f}
    {"wiring capacitance, buffered clock (fF)" wire_clkp_ff %.2f}
}

proc table {ours kit corner} {
    global rows figures
    set vdd [format %.2f [dict get $figures $ours $corner vdd]]
    set text {}
    lappend text ".. list-table:: $ours at corner $corner ($vdd V)" "   :header-rows: 1" "   :widths: 40 20 20 20" ""
    lappend text "   * - figure" "     - $ours" "     - [called $kit]" "     - ratio"
    foreach row $rows {
        lassign $row label key format
        if {$key ni [measured $ours]} {
            continue
        }
        set mine [format $format [dict get $figures $ours $corner $key]]
        set theirs ""
        set ratio ""
        if {$key in [measured $kit]} {
            set theirs [format $format [dict get $figures $kit $corner $key]]
            if {$key ni {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps wiring_share_pct e_model_ratio}} {
                set ratio [format %.2f [expr {[dict get $figures $ours $corner $key] / [dict get $figures $kit $corner $key]}]]
            }
        }
        lappend text "   * - $label" "     - $mine" "     - $theirs" "     - $ratio"
    }
    return [join $text \n]
}

proc ratio {ours kit corner key} {
    format %.2f [expr {[dict get $::figures $ours $corner $key] / [dict get $::figures $kit $corner $key]}]
}

proc bound {ours kit key what unit {format %.0f}} {
    global corners figures
    set rows [lmap corner $corners {
        list $corner [dict get $figures $ours $corner $key] [dict get $figures $kit $corner $key]
    }]
    ::ebbs::compare::bound_sentence $ours $what $unit $format $rows
}

# Clock-only energy at tt against 0.65 of the kit cell's, with a wiring
# share not above the kit cell's (plan:dffr-clock-energy)
proc clockBound {ours kit} {
    global figures
    set mine [dict get $figures $ours tt e_clock_fj]
    set limit [expr {0.65 * [dict get $figures $kit tt e_clock_fj]}]
    set share [dict get $figures $ours tt wiring_share_pct]
    set theirs [dict get $figures $kit tt wiring_share_pct]
    set verdict [expr {$mine <= $limit && $share <= $theirs ? "both are met" : "not met"}]
    return "At tt the clock-only energy of $ours is [format %.2f $mine] fJ against a bound of\n  [format %.2f $limit] fJ (0.65 of the kit cell's), and its wiring share is [format %.0f $share]% against\n  [format %.0f $theirs]%, so $verdict."
}

# Energy at 10% activity of a pair at both corners, and its clock-only and
# toggling ratios at tt
proc headline {ours kit} {
    set kitName [called $kit]
    set text "At 10% data activity $ours takes\n"
    append text "[figure $ours tt e_activity_fj %.2f] fJ per clock cycle against [figure $kit tt e_activity_fj %.2f] fJ for $kitName\n"
    append text "at tt, a ratio of [figure $ours tt activity_ratio %.3f]. At ss the figures are [figure $ours ss e_activity_fj %.2f] fJ and\n"
    append text "[figure $kit ss e_activity_fj %.2f] fJ, a ratio of [figure $ours ss activity_ratio %.3f]. At tt the clock-only energy of\n"
    append text "$ours is [ratio $ours $kit tt e_clock_fj] times the kit's and its toggling energy [ratio $ours $kit tt e_toggle_fj] times.\n"
    append text "Its activity-capacitance model gives [figure $ours tt e_model_fj %.2f] fJ at tt and [figure $ours ss e_model_fj %.2f] fJ at ss,\n"
    append text "[figure $ours tt e_model_ratio %.3f] and [figure $ours ss e_model_ratio %.3f] times the simulated energy."
    return $text
}

# Wiring share and clock-net wiring at tt
proc wiring {ours kit} {
    global units
    lassign [dict get $units $ours clock] oursInverted oursBuffered
    lassign [dict get $units $kit clock] kitInverted kitBuffered
    set flop [lindex [dict get $units $kit cells] end]
    set text "At tt the extracted wiring takes [figure $ours tt wiring_share_pct %.0f]% of the clock-only energy of\n"
    append text "$ours and [figure $kit tt wiring_share_pct %.0f]% of the kit's. Without its wiring\n"
    append text "capacitors $ours would need [figure $ours tt e_clock_nowire_fj %.2f] fJ per clock-only cycle against\n"
    append text "[figure $kit tt e_clock_nowire_fj %.2f] fJ for the kit, and with them it needs [figure $ours tt e_clock_fj %.2f] fJ\n"
    append text "against [figure $kit tt e_clock_fj %.2f] fJ. The wiring on the two local clock nets is\n"
    append text "[figure $ours tt wire_clkn_ff %.2f] fF ($oursInverted) and [figure $ours tt wire_clkp_ff %.2f] fF ($oursBuffered) in $ours, against\n"
    append text "[figure $kit tt wire_clkn_ff %.2f] fF ($kitInverted) and [figure $kit tt wire_clkp_ff %.2f] fF ($kitBuffered) in $flop."
    return $text
}

proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# The specification's bounds on a pair
proc bounds {ours kit} {
    set row [string tolower $ours]
    set lines [list "The specification bounds the worst clock-to-Q, the worst setup time and the\nenergy at 10% activity of $ours by the figures of [called $kit]\n(rows ${row}_clock_to_q_tt, ${row}_setup_tt, ${row}_energy_tt and their ss rows).\nThose bounds were measured on the kit cells by benches of their own, and the\nkit's figures here by ours, so a cell near a bound is judged by signoff's rows,\nnot by this page." ""]
    lappend lines "- [bound $ours $kit cq_ps {worst clock-to-Q} ps]" "- [bound $ours $kit setup_ps {worst setup time} ps]"
    lappend lines "- [bound $ours $kit e_activity_fj {energy at 10% activity} fJ %.2f]"
    return [join $lines \n]
}

# Section of a scan or enable pair
proc pairSection {ours kit} {
    global units
    set kitName [called $kit]
    set lines [list [heading "$ours against $kitName" -] ""]
    lappend lines [headline $ours $kit]
    if {"e_off_fj" in [measured $ours]} {
        lappend lines "" "With DE low and the clock running, $ours takes [figure $ours tt e_off_fj %.2f] fJ per\ncycle at tt against [figure $kit tt e_off_fj %.2f] fJ for the kit, a ratio of [ratio $ours $kit tt e_off_fj]."
    }
    lappend lines "" [table $ours $kit tt] "" [table $ours $kit ss] ""
    if {[llength [dict get $units $kit cells]] > 1} {
        lappend lines "The area of the kit pair is the sum of the LEF areas of its two cells." ""
    }
    lappend lines [wiring $ours $kit] "" [bounds $ours $kit]
    return [join $lines \n]
}

set cycles $::ebbs::energy::cycles
set resolution [format %g [expr {$::ebbs::bench::resolution * 1e3}]]
set ours DFFR_X1
set kit [dict get $pairs $ours]
set pairRows {}
dict for {flop kitName} $pairs {
    lappend pairRows "   * - $flop" "     - [join [lreverse [dict get $units $kitName cells]] { behind }]"
}
set pairRows [join $pairRows \n]
set others {}
dict for {flop kitName} $pairs {
    if {$flop ne $ours} {
        lappend others [pairSection $flop $kitName]
    }
}
set others [join $others \n\n]

set doc [subst {.. Generated by tcl/compare.tcl from the runs named below; edit the generator, not this file.

Ebbs flip-flops against the kit
===============================

This note sets each extracted Ebbs flip-flop beside the nearest kit cell at
the typical (tt) and slow (ss) corners. The kit has no enable flip-flop, so
EDFFR_X1 is set beside sg13g2_dfrbpq_1 with sg13g2_mux2_1 in front of it.

.. list-table::
   :header-rows: 1

   * - Ebbs cell
     - kit cells
$pairRows

Every netlist comes from ``signoff extract signoff/ebbs.toml $extracted``
and runs through the same benches, so wiring capacitance is counted alike
for every cell.

The figures of the Ebbs cells come from the run of ``$command`` at commit
$revision on $date ($workers ngspice workers, $elapsed s wall), whose
timing and energy are those of the timing and energy benches of
``make bench`` (tcl/bench.tcl), the same benches that ``signoff run
signoff/ebbs.toml`` runs for the specification's rows. The kit's figures
come from reports/kit_reference.csv, written by the run at commit $kitRun,
which ``make comparison`` renews. All the figures, with more digits, are in
reports/kit_comparison.csv.

Benches
-------

The clock runs at 100 MHz with 40 ps edges (10% to 90%), Q drives 4 fF, and
RESET_B is released after a reset at the start. Three copies of the cell
share one transient, each with its own supply and input sources: D held at 0,
D held at 1, and D toggling every cycle. D moves in the middle of the clock's
high phase. The energy is averaged over $cycles cycles after one settling cycle, and
Q is checked against D in each of them.

- Energy per cycle is VDD times the charge drawn from VDD, plus VDD times the
  charge that each input source (CLK, D, RESET_B) delivers from the start of
  each rise to the start of the next fall, less 4 fF times VDD squared for each
  rising Q edge, with leakage subtracted.
- The clock-only energy is the mean of the two held copies. The 10% activity
  figure is 0.9 times the clock-only energy plus 0.1 times the toggling energy.
- E_model is the activity-capacitance model, the sum over the cell's nodes of
  the rising transitions per cycle counted in the same transient times the
  node's capacitance (extracted wiring and device capacitance at the
  operating point) times VDD squared, weighted for 10% activity like the
  simulated energy.
- Leakage is the mean power drawn from the supply and the inputs over the
  eight static states with RESET_B high (CLK, D and Q at each level). Each
  state is held for 2 us, because the inner nodes of the series stacks take
  about a microsecond to settle, and the current is averaged over the last
  half microsecond. The energy runs subtract their own short-window leakage,
  which is under 0.1% of any energy here.
- The CLK pin capacitance is the charge the CLK source delivers on a rise,
  divided by VDD.
- The wiring share is the part of the clock-only energy that goes away when
  the extracted wiring capacitors (the Cw lines) are dropped from the netlist.
- The wiring capacitance of a clock net is the sum of the Cw lines on it
  (clkn and clkp in the Ebbs cells, clkneg and clkpos in the kit flip-flops),
  to every other net and to the supplies.
- Clock-to-Q is timed from CLK at 50% to Q at 50%, in the tests of the setup
  search whose D moved well ahead of the clock edge, worst over the side
  states.
- Setup is the smallest D-to-CLK time at which Q still takes the new D with a
  clock-to-Q at most 10% above that of those tests. Hold is the smallest
  CLK-to-D time at which Q keeps the value D had at the edge, under the same
  10% rule. A negative hold means D may change before the clock edge. Both
  come from the search that also fills the Liberty constraint tables
  (tcl/charac.tcl), here at 30 ps slews (20% to 80%) on D and CLK and 4 fF on
  Q, narrowed until the failing and passing offsets lie under $resolution ps
  apart. The passing offset is given.

Hold and leakage are measured on the DFFR_X1 pair only, to keep the CPU time
of the run down. The select pin chooses D in every bench (SCE low, DE high),
and the other data input of the scan pair, SCD, takes both levels: each
figure is the worse of the two. In the kit's enable pair, D drives A1 of
sg13g2_mux2_1, Q of sg13g2_dfrbpq_1 drives A0 (the hold path), DE drives S,
and X drives D of the flip-flop. The pair is one unit in every bench, so its
energy includes the mux, its setup includes the path through the mux, and
its Q drives A0 as well as the 4 fF load.

The energy run of each enable unit holds two more copies, for the
clock-only energy with DE low. Each stores D at the first edge with DE high,
then DE goes low and D moves to the other level, both while the clock is
high. Q must keep its value through every measured cycle. The figure is the
mean of the copy with Q low and the copy with Q high.

The ratio columns give the Ebbs cell over the kit. They are left empty for
setup and hold, which may be negative, for the wiring share and for the
model's ratio. Areas come from the LEF SIZE of lef/CELL.lef and of the kit's
sg13g2_stdcell.lef, so they include the row heights ([figure $ours tt height_um %.2f] um against [figure $kit tt height_um %.2f] um).

[heading "$ours against $kit" -]

[headline $ours $kit]

[table $ours $kit tt]

[table $ours $kit ss]

Wiring
~~~~~~

[wiring $ours $kit]

Bounds
~~~~~~

[bounds $ours $kit]

For the compact placement, the pending row ``plan:dffr-clock-energy`` bounds
the clock-only energy at tt, at the start widths, at 0.65 of the kit cell's,
with a wiring share not above the kit cell's.

- [clockBound $ours $kit]

[::ebbs::compare::loop_section $ours [called $kit] [dict get $figures $kit] [file join $::ebbs::root reports loop $ours.csv]]

$others
}]

file mkdir $docDir
set fh [open [file join $docDir kit_comparison.rst] w]
puts -nonewline $fh $doc
close $fh

puts "wrote [file join $reportDir kit_comparison.csv] and [file join $docDir kit_comparison.rst] ($elapsed s)"
dict for {name -} $units {
    foreach corner $corners {
        set row [dict get $figures $name $corner]
        set hold [expr {[dict exists $row hold_ps] ? [format %5.0f [dict get $row hold_ps]] : "    -"}]
        set leakage [expr {[dict exists $row leakage_nw] ? [format %.2f [dict get $row leakage_nw]] : "-"}]
        set off [expr {[dict exists $row e_off_fj] ? [format "  E_DE=0 %6.2f fJ" [dict get $row e_off_fj]] : ""}]
        set model [expr {[dict exists $row e_model_ratio] ? [format %5.3f [dict get $row e_model_ratio]] : "    -"}]
        puts [format "%-30s %s  E_clock %6.2f fJ  E_toggle %6.2f fJ  E_10%% %6.2f fJ (x%.3f)  E_model/E %s  cq %3.0f/%3.0f ps  setup %4.0f ps  hold %s ps  leak %s nW  Cclk %.2f fF  wiring %2.0f%%%s" \
            $name $corner [dict get $row e_clock_fj] [dict get $row e_toggle_fj] [dict get $row e_activity_fj] \
            [dict get $row activity_ratio] $model [dict get $row cq_rise_ps] [dict get $row cq_fall_ps] \
            [dict get $row setup_ps] $hold $leakage [dict get $row clk_cap_ff] [dict get $row wiring_share_pct] $off]
    }
}
