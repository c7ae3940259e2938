package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set scratch [file join $root build test acceptance]

# THE ARC
set cell DFFR_X1
set slewIndex 1             ;# second slew and second load of the table
set loadIndex 1
set tolerance 0.05

# EDGE PROGRAM (ns)
set quick 0.03              ;# full ramp of the edges that only set the state
set resetRelease 3.0
set clockEdge 6.0           ;# 50% point of the measured CLK rise
set lead 0.1                ;# window opens this far before the ramp starts
set settled 5.0             ;# window closes this far after the edge
set after 3.0               ;# extra span that must draw next to nothing
set step 0.005
set tailStop 1000.0
set tailFrom 600.0
set tailStep 2.0

# LIBERTY VALUE
# Slew, load and rise energy (pJ) of the CLK to Q arc at the chosen grid point
proc libertyArc {file {corner tt}} {
    if {![file exists $file]} {
        error "no Liberty file [relative $file]; build it with make library, signoff extract signoff/ebbs.toml INV_X1 DFFR_X1 and tclsh tcl/characterise.tcl $corner"
    }
    set library [::ebbs::liberty::read $file]
    set pin [::ebbs::liberty::pin [::ebbs::liberty::cell $library $::cell] Q]
    set arcs [::ebbs::liberty::timing $pin -related CLK -type rising_edge]
    if {[llength $arcs] != 1} {
        error "[relative $file]: $::cell has [llength $arcs] rising_edge arcs from CLK to Q"
    }
    set powers [::ebbs::liberty::internal_power $pin -related CLK]
    if {[llength $powers] != 1} {
        error "[relative $file]: $::cell has [llength $powers] internal_power groups of Q related to CLK"
    }
    set table [::ebbs::liberty::table [lindex $powers 0] rise_power]
    set slew [lindex [dict get $table index_1] $::slewIndex]
    set load [lindex [dict get $table index_2] $::loadIndex]
    if {$slew eq "" || $load eq ""} {
        error "[relative $file]: the rise_power table of $::cell Q has no slew $::slewIndex or load $::loadIndex"
    }
    return [dict create slew $slew load $load energy [::ebbs::liberty::lookup $table $slew $load]]
}

proc relative {file} {
    set prefix [file normalize $::root]/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

# OWN DECK
# Reset holds Q low through one clock pulse, reset is released, and the
# measured CLK rise then writes the high D into Q
proc edgeDeck {corner netlist slew load} {
    set vdd [dict get $corner vdd]
    set text [::ebbs::slurp "extracted netlist of $::cell" $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$::cell\\s+(.*)\$" $text -> ports]} {
        error "[relative $netlist]: no .subckt $::cell line"
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VSS {lappend nodes 0}
            CLK - D - RESET_B - Q - VDD {lappend nodes [string tolower $port]}
            default {error "[relative $netlist]: unexpected port $port"}
        }
    }

    set ramp [expr {$slew / 0.6}]
    set start [expr {$::clockEdge - $ramp / 2.0}]
    set from [expr {$start - $::lead}]
    set to [expr {$::clockEdge + $::settled}]
    set stop [expr {$to + $::after}]
    set clock [list 0 0 1n 0 [expr {1 + $::quick}]n $vdd 2n $vdd [expr {2 + $::quick}]n 0 \
        [format %.6fn $start] 0 [format %.6fn [expr {$start + $ramp}]] $vdd]
    set reset [list 0 0 ${::resetRelease}n 0 [expr {$::resetRelease + $::quick}]n $vdd]

    set lines [list "* $::cell CLK to Q rise, supply charge at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]]
    lappend lines ".include $netlist"
    lappend lines "xflop $nodes $::cell"
    lappend lines "vsupply vdd 0 $vdd" "vdata d 0 $vdd"
    lappend lines "vreset reset_b 0 pwl($reset)" "vclock clk 0 pwl($clock)"
    lappend lines "cload q 0 ${load}p"
    lappend lines ".control"
    lappend lines [format "tran 1p %.6fn 0 %.6fn" $stop $::step]
    lappend lines [format "meas tran qedge integ i(vsupply) from=%.6fn to=%.6fn" $from $to]
    lappend lines [format "meas tran qlate integ i(vsupply) from=%.6fn to=%.6fn" $to $stop]
    lappend lines [format "meas tran vbefore find v(q) at=%.6fn" $from]
    lappend lines [format "meas tran vafter find v(q) at=%.6fn" $to]

    # The static tail is a second transient at a coarse step, because a
    # microsecond at the edge's step costs over ten seconds
    lappend lines [format "tran 1n %.6fn 0 %.6fn" $::tailStop $::tailStep]
    lappend lines [format "meas tran istatic avg i(vsupply) from=%.6fn to=%.6fn" $::tailFrom $::tailStop]
    lappend lines [format "meas tran vstatic find v(q) at=%.6fn" $::tailStop]
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [dict create from $from to $to stop $stop]]
}

# OWN INTEGRAL
# Energy (pJ) from VDD over the window, less the tail's standing current
# over the same window and less the energy left on the load
proc edgeEnergy {log corner window load where} {
    set vdd [dict get $corner vdd]
    set v [::ebbs::spice::values $log {qedge qlate vbefore vafter istatic vstatic} $where]
    foreach {name level} {vbefore 0 vafter 1 vstatic 1} {
        set volts [dict get $v $name]
        if {$level ? $volts < 0.9 * $vdd : $volts > 0.1 * $vdd} {
            error "$where: Q is at $volts V at $name"
        }
    }

    set standing [dict get $v istatic]
    set span [expr {([dict get $window to] - [dict get $window from]) * 1e-9}]
    set edge [expr {-$vdd * ([dict get $v qedge] - $standing * $span) * 1e12 - $load * $vdd * $vdd}]
    set lateSpan [expr {([dict get $window stop] - [dict get $window to]) * 1e-9}]
    set late [expr {-$vdd * ([dict get $v qlate] - $standing * $lateSpan) * 1e12}]
    if {abs($late) > 0.01 * abs($edge)} {
        error "$where: the supply still draws $late pJ after the window, against $edge pJ in it"
    }
    return [dict create energy $edge leakage [expr {-$vdd * $standing * 1e9}]]
}

# One run folder per corner, run once and kept for every test of that corner
set measured {}
proc measure {name} {
    if {[dict exists $::measured $name]} {
        return [dict get $::measured $name]
    }
    set corner [::ebbs::spice::corner $name]
    set arc [libertyArc [file join $::root build lib [::ebbs::spice::library_name $corner].lib] $name]
    set netlist [file join $::root build extracted $::cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist [relative $netlist]; build it with signoff extract signoff/ebbs.toml INV_X1 DFFR_X1"
    }

    lassign [edgeDeck $corner $netlist [dict get $arc slew] [dict get $arc load]] deck window
    set dir [file join $::scratch $name]
    file delete -force $dir
    set task [::ebbs::spice::task $dir edge $deck]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set found [edgeEnergy $log $corner $window [dict get $arc load] [relative [file join $dir edge.log]]]
    set result [dict merge $arc [dict create integral [dict get $found energy] leakage [dict get $found leakage]]]
    dict set ::measured $name $result
    return $result
}

# COMPARISON
# Verdict and difference (%) of an integral against the table value. A value
# that is not a positive finite energy is refused.
proc compareEnergy {table integral} {
    foreach {what value} [list "Liberty value" $table integral $integral] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
            error "$what '$value' is not a positive energy"
        }
    }
    set percent [expr {($integral - $table) / $table * 100.0}]
    set verdict [expr {abs($percent) <= $::tolerance * 100.0 ? "agree" : "differ"}]
    return [dict create verdict $verdict percent $percent]
}

proc report {name} {
    set m [measure $name]
    set c [compareEnergy [dict get $m energy] [dict get $m integral]]
    puts [format "%s CLK to Q rise at %s, slew %g ns, load %g pF: Liberty %.5f pJ, integral %.5f pJ, %+.2f%% (standing %.3f nW)" \
        $::cell $name [dict get $m slew] [dict get $m load] [dict get $m energy] [dict get $m integral] \
        [dict get $c percent] [dict get $m leakage]]
    return [dict get $c verdict]
}

# AGREEMENT
test acceptance-1.1 {DFFR_X1 CLK to Q rise energy agrees with the supply integral at tt} -body {
    report tt
} -result agree

test acceptance-1.2 {DFFR_X1 CLK to Q rise energy agrees with the supply integral at ss} -body {
    report ss
} -result agree

# THE CHECK CAN FAIL
test acceptance-2.1 {twice the integral is rejected} -body {
    set m [measure tt]
    dict get [compareEnergy [dict get $m energy] [expr {2.0 * [dict get $m integral]}]] verdict
} -result differ

test acceptance-2.2 {the integral with the load energy left in is rejected} -body {
    set m [measure tt]
    set vdd [dict get [::ebbs::spice::corner tt] vdd]
    set wrong [expr {[dict get $m integral] + [dict get $m load] * $vdd * $vdd}]
    dict get [compareEnergy [dict get $m energy] $wrong] verdict
} -result differ

# Only just past the tolerance: at this grid point (27 ps, 3.2 fF) the
# falling-edge energy at tt lies 6.5% above the rising one. With the tables
# of 5 slews and loads it lay 4.6% apart, and this case was a listed miss.
test acceptance-2.5 {the fall_power value is rejected against the rise integral} -body {
    set m [measure tt]
    set library [::ebbs::liberty::read [file join $root build lib ebbs_typ_1p20V_25C.lib]]
    set pin [::ebbs::liberty::pin [::ebbs::liberty::cell $library $cell] Q]
    set table [::ebbs::liberty::table [lindex [::ebbs::liberty::internal_power $pin -related CLK] 0] fall_power]
    set fall [::ebbs::liberty::lookup $table [dict get $m slew] [dict get $m load]]
    dict get [compareEnergy $fall [dict get $m integral]] verdict
} -result differ

test acceptance-2.3 {a zero integral is never compared} -body {
    compareEnergy 0.0197 0
} -returnCodes error -result {integral '0' is not a positive energy}

test acceptance-2.4 {a missing Liberty file fails with its name} -body {
    libertyArc [file join $scratch missing.lib]
} -returnCodes error -match glob -result {no Liberty file build/test/acceptance/missing.lib; *}

cleanupTests
