#!/usr/bin/env tclsh
# Ebbs flip-flops beside the kit's at tt and ss: kit_comparison.csv and kit_comparison.rst.
#   tclsh tcl/compare.tcl ?-out DIR? ?-report DIR? ?-doc DIR? ?-netlists DIR? ?-lef DIR?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

set root $::ebbs::root
set options [dict create \
    -out [file join $root build compare] -report [file join $root reports] -doc [file join $root doc] \
    -netlists [file join $root build extracted] -lef [file join $root lef]]
foreach {option value} $argv {
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr "usage: tclsh tcl/compare.tcl ?-out DIR? ?-report DIR? ?-doc DIR? ?-netlists DIR? ?-lef DIR?"
        exit 2
    }
    dict set options $option $value
}
set out [file normalize [dict get $options -out]]
set reportDir [file normalize [dict get $options -report]]
set docDir [file normalize [dict get $options -doc]]
set netlistDir [file normalize [dict get $options -netlists]]
set lefDir [file normalize [dict get $options -lef]]
set corners {tt ss}
set workers [expr {min(8, [::ebbs::spice::workers])}]
set command "tclsh tcl/compare.tcl"

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "compare: PDK_ROOT is not set"
    exit 1
}
set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

# UNITS AND PAIRS
# A unit is one column: its cells (the flip-flop last, which holds the
# clock nets), the pins held in the benches and, for an enable flop, the
# level that disables it. Hold and leakage run on the DFFR_X1 pair only, to
# keep the stage's CPU time down.
set enableJoin {
    ports {CLK D DE RESET_B Q VDD VSS}
    nets {
        sg13g2_mux2_1 {X dm A0 Q A1 D S DE VDD VDD VSS VSS}
        sg13g2_dfrbpq_1 {Q Q CLK CLK D dm RESET_B RESET_B VDD VDD VSS VSS}
    }
}
set units [dict create \
    DFFR_X1 {cells DFFR_X1 clock {clkn clkp} held {} disable {} timing {setup hold} leakage 1} \
    sg13g2_dfrbpq_1 {cells sg13g2_dfrbpq_1 clock {clkneg clkpos} held {} disable {} timing {setup hold} leakage 1} \
    SDFFR_X1 {cells SDFFR_X1 clock {clkn clkp} held {SCE 0 SCD 0} disable {} timing setup leakage 0} \
    sg13g2_sdfrbpq_1 {cells sg13g2_sdfrbpq_1 clock {clkneg clkpos} held {SCE 0 SCD 0} disable {} timing setup leakage 0} \
    EDFFR_X1 {cells EDFFR_X1 clock {clkn clkp} held {DE 1} disable {DE 0} timing setup leakage 0} \
    sg13g2_mux2_1+sg13g2_dfrbpq_1 [list cells {sg13g2_mux2_1 sg13g2_dfrbpq_1} clock {clkneg clkpos} \
        held {DE 1} disable {DE 0} timing setup leakage 0 join $enableJoin]]
set pairs {
    DFFR_X1 sg13g2_dfrbpq_1
    SDFFR_X1 sg13g2_sdfrbpq_1
    EDFFR_X1 sg13g2_mux2_1+sg13g2_dfrbpq_1
}
set extracted {DFFR_X1 SDFFR_X1 EDFFR_X1 sg13g2_dfrbpq_1 sg13g2_sdfrbpq_1 sg13g2_mux2_1}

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

# RUNS
set started [clock seconds]
set energyTasks {}
set energyKeys {}
set timingJobs {}
set leakageRuns {}
set figures {}
dict for {name unit} $units {
    lassign [unitNetlist $name $unit] subckt netlist
    set cell [::ebbs::energy::cell $subckt $netlist [dict get $unit held] [dict get $unit disable]]

    # Area of every cell of the unit; the height is the flip-flop's
    set area 0.0
    foreach part [dict get $unit cells] {
        lassign [lefSize [lefOf $part] $part] width height
        set area [expr {$area + $width * $height}]
    }
    set flop [lindex [dict get $unit cells] end]
    set clockCell [dict create name $flop netlist [file join $netlistDir $flop.spice]]

    # Leakage states with RESET_B high, on the units with no held pins
    set states [lrange [::ebbs::charac::flop_states {clock CLK data D clear RESET_B out Q}] 4 end]
    set net [dict create file [dict get $cell netlist] ports [join [dict get $cell ports]]]

    foreach cornerName $corners {
        set corner [::ebbs::spice::corner $cornerName]
        set dir [file join $out $name $cornerName]
        file delete -force $dir
        foreach job [::ebbs::energy::energy_tasks $cell $corner $dir] variant {wired bare} {
            lassign $job task deckCell
            lappend energyTasks $task
            lappend energyKeys [list $name $cornerName $variant $deckCell]
        }
        lappend timingJobs [list [list $name $cornerName] $cell $corner $dir [dict get $unit timing]]
        if {[dict get $unit leakage]} {
            foreach e [::ebbs::charac::leakage [file join $dir leakage] $corner $net $subckt $states Q] {
                lappend leakageRuns [list {*}$e [list $name $cornerName]]
            }
        }
        dict set figures $name $cornerName area_um2 $area
        foreach key {wire_clkn_ff wire_clkp_ff} clockNet [dict get $unit clock] {
            dict set figures $name $cornerName $key [::ebbs::energy::wiring_cap $clockCell $clockNet]
        }
        dict set figures $name $cornerName height_um $height
        dict set figures $name $cornerName vdd [dict get $corner vdd]
    }
}

set logs [::ebbs::spice::pool $energyTasks $workers]
foreach key $energyKeys log $logs task $energyTasks {
    lassign $key name cornerName variant deckCell
    set corner [::ebbs::spice::corner $cornerName]
    set result [::ebbs::energy::energy_figures $log $corner $deckCell [file join {*}$task].log]
    if {$variant eq "wired"} {
        dict set figures $name $cornerName [dict merge [dict get $figures $name $cornerName] $result]
    } else {
        dict set figures $name $cornerName e_clock_nowire_fj [dict get $result e_clock_fj]
    }
}

# Leakage from held states that settle for a microsecond, as in the
# characterisation
dict for {key found} [::ebbs::charac::run $leakageRuns] {
    lassign $key name cornerName
    set watts {}
    dict for {fact value} $found {
        lappend watts $value
    }
    dict set figures $name $cornerName leakage_nw [expr {[tcl::mathop::+ {*}$watts] / [llength $watts]}]
}

dict for {key limits} [::ebbs::energy::timing $timingJobs $workers] {
    lassign $key name cornerName
    dict set figures $name $cornerName [dict merge [dict get $figures $name $cornerName] $limits]
}

# Worst edges, wiring share, ratios to the kit unit of each pair
dict for {name -} $units {
    foreach cornerName $corners {
        set row [::ebbs::energy::worsts [dict get $figures $name $cornerName]]
        set clock [dict get $row e_clock_fj]
        dict set row wiring_share_pct [expr {100.0 * ($clock - [dict get $row e_clock_nowire_fj]) / $clock}]
        dict set figures $name $cornerName $row
    }
}
dict for {ours kit} $pairs {
    foreach name [list $ours $kit] {
        foreach cornerName $corners {
            set mine [dict get $figures $name $cornerName e_activity_fj]
            set theirs [dict get $figures $kit $cornerName e_activity_fj]
            dict set figures $name $cornerName activity_ratio [expr {$mine / $theirs}]
        }
    }
}
set elapsed [expr {[clock seconds] - $started}]

# RUN NAME
set commit [git rev-parse --short HEAD]
set dirty [expr {[string trim [git status --porcelain --untracked-files=no]] ne "" || [string trim [git status --porcelain -- tcl]] ne ""}]
set date [clock format $started -format %Y-%m-%d]
set revision [expr {$dirty ? "$commit with uncommitted changes" : $commit}]

# CSV
set columns {
    area_um2 height_um vdd cq_rise_ps cq_fall_ps cq_ps setup_rise_ps setup_fall_ps setup_ps
    hold_rise_ps hold_fall_ps hold_ps e_clock0_fj e_clock1_fj e_clock_fj e_toggle_fj
    e_activity_fj activity_ratio leakage_nw clk_cap_ff e_clock_nowire_fj wiring_share_pct
    wire_clkn_ff wire_clkp_ff e_off0_fj e_off1_fj e_off_fj
}

# Columns that a unit's benches measure; the others stay empty in its rows
proc measured {name} {
    set unit [dict get $::units $name]
    set skipped {}
    if {"hold" ni [dict get $unit timing]} {
        lappend skipped hold_rise_ps hold_fall_ps hold_ps
    }
    if {![dict get $unit leakage]} {
        lappend skipped leakage_nw
    }
    if {![dict size [dict get $unit disable]]} {
        lappend skipped e_off0_fj e_off1_fj e_off_fj
    }
    set kept {}
    foreach column $::columns {
        if {$column ni $skipped} {
            lappend kept $column
        }
    }
    return $kept
}

set lines [list "# generated by tcl/compare.tcl at commit $revision on $date"]
lappend lines [join [concat cell corner $columns] ,]
dict for {name -} $units {
    foreach cornerName $corners {
        set row [list $name $cornerName]
        foreach column $columns {
            if {$column in [measured $name]} {
                lappend row [format %.6g [dict get $figures $name $cornerName $column]]
            } else {
                lappend row ""
            }
        }
        lappend lines [join $row ,]
    }
}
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
        set mine [dict get $figures $ours $corner $key]
        set theirs [dict get $figures $kit $corner $key]
        set ratio ""
        if {$key ni {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps wiring_share_pct}} {
            set ratio [format %.2f [expr {$mine / $theirs}]]
        }
        lappend text "   * - $label" "     - [format $format $mine]" "     - [format $format $theirs]" "     - $ratio"
    }
    return [join $text \n]
}

proc ratio {ours kit corner key} {
    format %.2f [expr {[dict get $::figures $ours $corner $key] / [dict get $::figures $kit $corner $key]}]
}

# A sentence on whether a cell keeps a bound of the plan at each corner
proc bound {ours kit key what} {
    global corners figures
    set over {}
    foreach corner $corners {
        set mine [dict get $figures $ours $corner $key]
        set theirs [dict get $figures $kit $corner $key]
        if {$mine > $theirs} {
            lappend over "$corner ([format %.0f $mine] ps against [format %.0f $theirs] ps)"
        }
    }
    if {![llength $over]} {
        return "The worst $what of $ours is not above the kit's at either corner."
    }
    return "The worst $what of $ours is above the kit's at [join $over { and }],\n  so the bound is not met."
}

# Compact placement: clock-only energy at tt at most 0.65 of the kit cell's,
# and a wiring share not above the kit cell's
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
    global revision
    set kitName [called $kit]
    set text "In the run at commit $revision, at 10% data activity $ours takes\n"
    append text "[figure $ours tt e_activity_fj %.2f] fJ per clock cycle against [figure $kit tt e_activity_fj %.2f] fJ for $kitName\n"
    append text "at tt, a ratio of [figure $ours tt activity_ratio %.3f]. At ss the figures are [figure $ours ss e_activity_fj %.2f] fJ and\n"
    append text "[figure $kit ss e_activity_fj %.2f] fJ, a ratio of [figure $ours ss activity_ratio %.3f]. At tt the clock-only energy of\n"
    append text "$ours is [ratio $ours $kit tt e_clock_fj] times the kit's and its toggling energy [ratio $ours $kit tt e_toggle_fj] times."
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
    lappend lines [wiring $ours $kit] ""
    lappend lines "The plan bounds the worst clock-to-Q and the worst setup time of $ours by\nthose of $kitName measured by the same bench, at both corners." ""
    lappend lines "- [bound $ours $kit cq_ps clock-to-Q]" "- [bound $ours $kit setup_ps {setup time}]"
    return [join $lines \n]
}

set cycles $::ebbs::energy::cycles
set coarseStep [dict get $::ebbs::energy::coarse setup step]
if {$coarseStep != [dict get $::ebbs::energy::coarse hold step]} {
    error "compare: the note assumes one coarse step for setup and hold"
}
set fineStep [format %g [expr {double($coarseStep) / $::ebbs::energy::fine_steps}]]
set reference [format %g [expr {$::ebbs::energy::reference / 1000.0}]]
set ours DFFR_X1
set kit sg13g2_dfrbpq_1

set doc [subst {.. Generated by tcl/compare.tcl from the run named below; edit the generator, not this file.

Ebbs flip-flops against the kit
===============================

This note sets each extracted Ebbs flip-flop beside the nearest kit cell at
the typical (tt) and slow (ss) corners. The kit has no enable flip-flop, so
EDFFR_X1 is set beside sg13g2_dfrbpq_1 with sg13g2_mux2_1 in front of it.

.. list-table::
   :header-rows: 1

   * - Ebbs cell
     - kit cells
     - pins held in every bench
   * - DFFR_X1
     - sg13g2_dfrbpq_1
     - none
   * - SDFFR_X1
     - sg13g2_sdfrbpq_1
     - SCE and SCD low
   * - EDFFR_X1
     - sg13g2_mux2_1 in front of sg13g2_dfrbpq_1
     - DE high

Every netlist comes from ``signoff extract signoff/ebbs.toml $extracted``
and runs through the same benches (tcl/energy.tcl), so wiring capacitance is
counted alike for every cell.

Every figure below comes from one run of ``$command`` at commit
$revision on $date ($workers ngspice workers, $elapsed s wall). The same
figures, with more digits, are in reports/kit_comparison.csv.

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
- Clock-to-Q is timed from CLK at 50% to Q at 50% on the toggling copy.
- Setup is the smallest D-to-CLK time at which Q still takes the new D with a
  clock-to-Q at most 10% above that of a copy whose D moved $reference ns away from the edge.
  Hold is the smallest CLK-to-D time at which Q keeps the value D had at the
  edge, under the same 10% rule. Each limit is found from copies of the cell
  at several offsets in one transient, first $coarseStep ps apart and then $fineStep ps apart
  between the last failing and the first passing offset. A negative hold
  means D may change before the clock edge.

Hold and leakage are measured on the DFFR_X1 pair only, to keep the CPU time
of the run down. The scan and enable pins are held at their levels in every
bench, SCE and SCD low for the scan pair and DE high for the enable pair,
which is the case in which the enable flip-flop loads D. In the kit's enable
pair, D drives A1 of sg13g2_mux2_1, Q of sg13g2_dfrbpq_1 drives A0 (the hold
path), DE drives S, and X drives D of the flip-flop. The pair is one unit in
every bench, so its energy includes the mux, its setup includes the path
through the mux, and its Q drives A0 as well as the 4 fF load.

The energy run of each enable unit holds two more copies, for the
clock-only energy with DE low. Each stores D at the first edge with DE high,
then DE goes low and D moves to the other level, both while the clock is
high. Q must keep its value through every measured cycle. The figure is the
mean of the copy with Q low and the copy with Q high.

The ratio columns give the Ebbs cell over the kit. They are left empty for
setup and hold, which may be negative, and for the wiring share. Areas come
from the LEF SIZE of lef/CELL.lef and of the kit's sg13g2_stdcell.lef, so
they include the row heights ([figure $ours tt height_um %.2f] um against [figure $kit tt height_um %.2f] um).

[heading "$ours against $kit" -]

[headline $ours $kit]

[table $ours $kit tt]

[table $ours $kit ss]

Wiring
~~~~~~

[wiring $ours $kit]

Bounds of the plan
~~~~~~~~~~~~~~~~~~

The plan asks that the worst clock-to-Q and the worst setup time of DFFR_X1
are not above those of sg13g2_dfrbpq_1 measured by the same bench, at both
corners. For the compact placement it asks for a clock-only energy at tt, at
the start widths, of at most 0.65 of the kit cell's, with a wiring share not
above the kit cell's.

- [clockBound $ours $kit]
- [bound $ours $kit cq_ps clock-to-Q]
- [bound $ours $kit setup_ps {setup time}]

[pairSection SDFFR_X1 sg13g2_sdfrbpq_1]

[pairSection EDFFR_X1 sg13g2_mux2_1+sg13g2_dfrbpq_1]
}]

file mkdir $docDir
set fh [open [file join $docDir kit_comparison.rst] w]
puts -nonewline $fh $doc
close $fh

puts "wrote [file join $reportDir kit_comparison.csv] and [file join $docDir kit_comparison.rst] ($elapsed s)"
dict for {name -} $units {
    foreach cornerName $corners {
        set row [dict get $figures $name $cornerName]
        set hold [expr {[dict exists $row hold_ps] ? [format %5.0f [dict get $row hold_ps]] : "    -"}]
        set leakage [expr {[dict exists $row leakage_nw] ? [format %.2f [dict get $row leakage_nw]] : "-"}]
        set off [expr {[dict exists $row e_off_fj] ? [format "  E_DE=0 %6.2f fJ" [dict get $row e_off_fj]] : ""}]
        puts [format "%-30s %s  E_clock %6.2f fJ  E_toggle %6.2f fJ  E_10%% %6.2f fJ (x%.3f)  cq %3.0f/%3.0f ps  setup %4.0f ps  hold %s ps  leak %s nW  Cclk %.2f fF  wiring %2.0f%%%s" \
            $name $cornerName [dict get $row e_clock_fj] [dict get $row e_toggle_fj] [dict get $row e_activity_fj] \
            [dict get $row activity_ratio] [dict get $row cq_rise_ps] [dict get $row cq_fall_ps] [dict get $row setup_ps] \
            $hold $leakage [dict get $row clk_cap_ff] [dict get $row wiring_share_pct] $off]
    }
}
