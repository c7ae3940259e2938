#!/usr/bin/env tclsh
# DFFR_X1 beside sg13g2_dfrbpq_1 at tt and ss: kit_comparison.csv and kit_comparison.rst.
#   tclsh tcl/compare.tcl ?-out DIR? ?-report DIR? ?-doc DIR?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

set root $::ebbs::root
set options [dict create -out [file join $root build compare] -report [file join $root reports] -doc [file join $root doc]]
foreach {option value} $argv {
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr "usage: tclsh tcl/compare.tcl ?-out DIR? ?-report DIR? ?-doc DIR?"
        exit 2
    }
    dict set options $option $value
}
set out [file normalize [dict get $options -out]]
set reportDir [file normalize [dict get $options -report]]
set docDir [file normalize [dict get $options -doc]]
set corners {tt ss}
set workers [expr {min(8, [::ebbs::spice::workers])}]
set command "tclsh tcl/compare.tcl"

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "compare: PDK_ROOT is not set"
    exit 1
}
set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set cells [list \
    DFFR_X1 [file join $root lef DFFR_X1.lef] \
    sg13g2_dfrbpq_1 $kitLef]
set ours DFFR_X1
set kit sg13g2_dfrbpq_1
# inverted and buffered local clock of each cell
set clockNets {DFFR_X1 {clkn clkp} sg13g2_dfrbpq_1 {clkneg clkpos}}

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

# RUNS
set started [clock seconds]
set energyTasks {}
set energyKeys {}
set timingJobs {}
set figures {}
foreach {name lef} $cells {
    set netlist [file join $root build extracted $name.spice]
    if {![file exists $netlist]} {
        error "compare: no $netlist; run `signoff extract signoff/ebbs.toml DFFR_X1 sg13g2_dfrbpq_1` after `make library`"
    }
    set cell [::ebbs::energy::cell $name $netlist]
    lassign [lefSize $lef $name] width height
    set area [expr {$width * $height}]
    foreach cornerName $corners {
        set corner [::ebbs::spice::corner $cornerName]
        set dir [file join $out $name $cornerName]
        file delete -force $dir
        foreach task [::ebbs::energy::energy_tasks $cell $corner $dir] variant {wired bare} {
            lappend energyTasks $task
            lappend energyKeys [list $name $cornerName $variant]
        }
        lappend timingJobs [list [list $name $cornerName] $cell $corner $dir]
        dict set figures $name $cornerName area_um2 $area
        foreach key {wire_clkn_ff wire_clkp_ff} net [dict get $clockNets $name] {
            dict set figures $name $cornerName $key [::ebbs::energy::wiring_cap $cell $net]
        }
        dict set figures $name $cornerName height_um $height
        dict set figures $name $cornerName vdd [dict get $corner vdd]
    }
}

set logs [::ebbs::spice::pool $energyTasks $workers]
foreach key $energyKeys log $logs task $energyTasks {
    lassign $key name cornerName variant
    set corner [::ebbs::spice::corner $cornerName]
    set result [::ebbs::energy::energy_figures $log $corner [file join {*}$task].log]
    if {$variant eq "wired"} {
        dict set figures $name $cornerName [dict merge [dict get $figures $name $cornerName] $result]
    } else {
        dict set figures $name $cornerName e_clock_nowire_fj [dict get $result e_clock_fj]
    }
}

# Leakage over the states with RESET_B high, from held states that settle
# for a microsecond, as in the characterisation
set leakageRuns {}
foreach {name -} $cells {
    set net [::ebbs::charac::netlist $name [file join $root build extracted]]
    set pins [dict create clock CLK data D clear RESET_B out Q]
    set states [lrange [::ebbs::charac::flop_states $pins] 4 end]
    foreach cornerName $corners {
        set corner [::ebbs::spice::corner $cornerName]
        foreach e [::ebbs::charac::leakage [file join $out $name $cornerName leakage] $corner $net $name $states Q] {
            lappend leakageRuns [list {*}$e [list $name $cornerName]]
        }
    }
}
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

# Worst edges, wiring share, ratios to the kit cell
foreach {name -} $cells {
    foreach cornerName $corners {
        set row [::ebbs::energy::worsts [dict get $figures $name $cornerName]]
        set clock [dict get $row e_clock_fj]
        dict set row wiring_share_pct [expr {100.0 * ($clock - [dict get $row e_clock_nowire_fj]) / $clock}]
        dict set figures $name $cornerName $row
    }
}
foreach {name -} $cells {
    foreach cornerName $corners {
        set mine [dict get $figures $name $cornerName e_activity_fj]
        set theirs [dict get $figures $kit $cornerName e_activity_fj]
        dict set figures $name $cornerName activity_ratio [expr {$mine / $theirs}]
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
    wire_clkn_ff wire_clkp_ff
}
set lines [list "# generated by tcl/compare.tcl at commit $revision on $date"]
lappend lines [join [concat cell corner $columns] ,]
foreach {name -} $cells {
    foreach cornerName $corners {
        set row [list $name $cornerName]
        foreach column $columns {
            lappend row [format %.6g [dict get $figures $name $cornerName $column]]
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
    {"leakage (nW)" leakage_nw %.2f}
    {"CLK pin capacitance (fF)" clk_cap_ff %.2f}
    {"clock-only energy without wiring (fJ)" e_clock_nowire_fj %.2f}
    {"wiring share of clock-only energy (%)" wiring_share_pct %.0f}
    {"wiring capacitance, inverted clock (fF)" wire_clkn_ff %.2f}
    {"wiring capacitance, buffered clock (fF)" wire_clkp_ff %.2f}
}

proc table {corner} {
    global rows ours kit figures
    set vdd [format %.2f [dict get $figures $ours $corner vdd]]
    set text {}
    lappend text ".. list-table:: Corner $corner ($vdd V)" "   :header-rows: 1" "   :widths: 40 20 20 20" ""
    lappend text "   * - figure" "     - $ours" "     - $kit" "     - ratio"
    foreach row $rows {
        lassign $row label key format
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

proc ratio {corner key} {
    global ours kit
    format %.2f [expr {[dict get $::figures $ours $corner $key] / [dict get $::figures $kit $corner $key]}]
}

# A sentence on whether DFFR_X1 keeps a bound of the plan at each corner
proc bound {key what} {
    global corners ours kit figures
    set over {}
    foreach corner $corners {
        set mine [dict get $figures $ours $corner $key]
        set theirs [dict get $figures $kit $corner $key]
        if {$mine > $theirs} {
            lappend over "$corner ([format %.0f $mine] ps against [format %.0f $theirs] ps)"
        }
    }
    if {![llength $over]} {
        return "The worst $what of $ours is not above the kit cell's at either corner."
    }
    return "The worst $what of $ours is above the kit cell's at [join $over { and }],\n  so the bound is not met."
}

# Compact placement: clock-only energy at tt at most 0.65 of the kit cell's,
# and a wiring share not above the kit cell's
proc clockBound {} {
    global ours kit figures
    set mine [dict get $figures $ours tt e_clock_fj]
    set limit [expr {0.65 * [dict get $figures $kit tt e_clock_fj]}]
    set share [dict get $figures $ours tt wiring_share_pct]
    set theirs [dict get $figures $kit tt wiring_share_pct]
    set verdict [expr {$mine <= $limit && $share <= $theirs ? "both are met" : "not met"}]
    return "At tt the clock-only energy of $ours is [format %.2f $mine] fJ against a bound of\n  [format %.2f $limit] fJ (0.65 of the kit cell's), and its wiring share is [format %.0f $share]% against\n  [format %.0f $theirs]%, so $verdict."
}

set cycles $::ebbs::energy::cycles
set coarseStep [dict get $::ebbs::energy::coarse setup step]
if {$coarseStep != [dict get $::ebbs::energy::coarse hold step]} {
    error "compare: the note assumes one coarse step for setup and hold"
}
set fineStep [format %g [expr {double($coarseStep) / $::ebbs::energy::fine_steps}]]
set reference [format %g [expr {$::ebbs::energy::reference / 1000.0}]]
set tt [list [figure $ours tt e_activity_fj %.2f] [figure $kit tt e_activity_fj %.2f] [figure $ours tt activity_ratio %.3f]]
set ss [list [figure $ours ss e_activity_fj %.2f] [figure $kit ss e_activity_fj %.2f] [figure $ours ss activity_ratio %.3f]]

set doc [subst {.. Generated by tcl/compare.tcl from the run named below; edit the generator, not this file.

DFFR_X1 against sg13g2_dfrbpq_1
===============================

This note sets the extracted DFFR_X1 beside the kit's nearest flip-flop,
sg13g2_dfrbpq_1, at the typical (tt) and slow (ss) corners. Both netlists come
from ``signoff extract signoff/ebbs.toml DFFR_X1 sg13g2_dfrbpq_1`` and run
through the same benches (tcl/energy.tcl), so wiring capacitance is counted
alike for both cells.

Every figure below comes from one run of ``$command`` at commit
$revision on $date ($workers ngspice workers, $elapsed s wall). The same
figures, with more digits, are in reports/kit_comparison.csv.

Headline
--------

At 10% data activity DFFR_X1 takes [lindex $tt 0] fJ per clock cycle against
[lindex $tt 1] fJ for sg13g2_dfrbpq_1 at tt, a ratio of [lindex $tt 2]. At ss
the figures are [lindex $ss 0] fJ and [lindex $ss 1] fJ, a ratio of
[lindex $ss 2]. At tt the clock-only energy of DFFR_X1 is [ratio tt e_clock_fj] times the
kit cell's and its toggling energy [ratio tt e_toggle_fj] times.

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
  (clkn and clkp in DFFR_X1, clkneg and clkpos in the kit cell), to every
  other net and to the supplies.
- Clock-to-Q is timed from CLK at 50% to Q at 50% on the toggling copy.
- Setup is the smallest D-to-CLK time at which Q still takes the new D with a
  clock-to-Q at most 10% above that of a copy whose D moved $reference ns away from the edge.
  Hold is the smallest CLK-to-D time at which Q keeps the value D had at the
  edge, under the same 10% rule. Each limit is found from copies of the cell
  at several offsets in one transient, first $coarseStep ps apart and then $fineStep ps apart
  between the last failing and the first passing offset. A negative hold
  means D may change before the clock edge.

Results
-------

[table tt]

[table ss]

The ratio column gives DFFR_X1 over sg13g2_dfrbpq_1. It is left empty for
setup and hold, which may be negative, and for the wiring share. Areas come
from the LEF SIZE of lef/DFFR_X1.lef and of the kit's sg13g2_stdcell.lef, so
they include the row heights ([figure $ours tt height_um %.2f] um against [figure $kit tt height_um %.2f] um).

Wiring
------

At tt the extracted wiring takes [figure $ours tt wiring_share_pct %.0f]% of the clock-only energy of
DFFR_X1 and [figure $kit tt wiring_share_pct %.0f]% of the kit cell's. Without its wiring
capacitors DFFR_X1 would need [figure $ours tt e_clock_nowire_fj %.2f] fJ per clock-only cycle against
[figure $kit tt e_clock_nowire_fj %.2f] fJ for the kit cell, and with them it needs [figure $ours tt e_clock_fj %.2f] fJ
against [figure $kit tt e_clock_fj %.2f] fJ. The wiring on the two local clock nets is
[figure $ours tt wire_clkn_ff %.2f] fF (clkn) and [figure $ours tt wire_clkp_ff %.2f] fF (clkp) in DFFR_X1, against
[figure $kit tt wire_clkn_ff %.2f] fF (clkneg) and [figure $kit tt wire_clkp_ff %.2f] fF (clkpos) in the kit cell.

Bounds of the plan
------------------

The plan asks that the worst clock-to-Q and the worst setup time of DFFR_X1
are not above those of sg13g2_dfrbpq_1 measured by the same bench, at both
corners. For the compact placement it asks for a clock-only energy at tt, at
the start widths, of at most 0.65 of the kit cell's, with a wiring share not
above the kit cell's.

- [clockBound]
- [bound cq_ps clock-to-Q]
- [bound setup_ps {setup time}]
}]

file mkdir $docDir
set fh [open [file join $docDir kit_comparison.rst] w]
puts -nonewline $fh $doc
close $fh

puts "wrote [file join $reportDir kit_comparison.csv] and [file join $docDir kit_comparison.rst] ($elapsed s)"
foreach {name -} $cells {
    foreach cornerName $corners {
        set row [dict get $figures $name $cornerName]
        puts [format "%-16s %s  E_clock %6.2f fJ  E_toggle %6.2f fJ  E_10%% %6.2f fJ (x%.3f)  cq %3.0f/%3.0f ps  setup %4.0f ps  hold %5.0f ps  leak %.2f nW  Cclk %.2f fF  wiring %2.0f%%" \
            $name $cornerName [dict get $row e_clock_fj] [dict get $row e_toggle_fj] [dict get $row e_activity_fj] \
            [dict get $row activity_ratio] [dict get $row cq_rise_ps] [dict get $row cq_fall_ps] [dict get $row setup_ps] \
            [dict get $row hold_ps] [dict get $row leakage_nw] [dict get $row clk_cap_ff] [dict get $row wiring_share_pct]]
    }
}
