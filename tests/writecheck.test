package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl sweep.tcl]
set scratch [file join $root build test writecheck]
set ss [::ebbs::spice::corner ss]
set topo [::ebbs::topology::load DFFR_X1]
set pins [::ebbs::charac::flop_pins $topo]
set netlist [file join $root build extracted DFFR_X1.spice]

proc ratio {figure estimate} {
    foreach value [list $figure $estimate] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    expr {$figure / $estimate}
}

proc within {figure estimate factor} {
    set r [ratio $figure $estimate]
    expr {$r <= $factor && $r >= 1.0 / $factor ? "within" : "outside"}
}

# HOLD STRENGTH AGAINST THE KEEPER CURRENT
# The opaque master flips once the pulled node reaches the forward gate's
# trip point, about VDD/2. Until then m2 stays near its rail, so the keeper
# is fully on and the most it can hold is about its saturation current at
# |Vds| = VDD/2: the single PMOS (MKP1) for a stored 1, the two-high NMOS
# stack (MKN1, MKN2) for a stored 0. Both are read from one .op of the
# devices alone at the committed widths.
proc keeper_currents {dir} {
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $::root cells DFFR_X1 sizing.tcl]]
    set widths [::ebbs::sizing::widths $::topo $sizing]
    set vdd [dict get $::ss vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* Keeper currents of DFFR_X1 at ss"]
    lappend lines [string trimright [::ebbs::spice::header $::ss]] "Vdd vdd 0 $vdd" "Vhalf half 0 $half"
    lappend lines "Vp dp 0 $half" "XP1 dp 0 vdd vdd sg13_lv_pmos w=[dict get $widths MKP1]u l=0.13u"
    lappend lines "Vn dn 0 $half" "XN2 dn vdd nk 0 sg13_lv_nmos w=[dict get $widths MKN2]u l=0.13u" \
        "XN1 nk vdd 0 0 sg13_lv_nmos w=[dict get $widths MKN1]u l=0.13u"
    lappend lines ".control" "op" "print -i(Vp)*1e6" "let ip = i(Vp)*1e6" "let in = -i(Vn)*1e6" \
        "echo \"ip = \$&ip\"" "echo \"in = \$&in\"" "quit" ".endc" ".end" ""
    set task [::ebbs::spice::task $dir keepers [join $lines \n]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    ::ebbs::spice::values $log {ip in} "keeper currents"
}

set held [apply {{} {
    file delete -force [file join $::scratch hold]
    set figures [::ebbs::margins::measure $::topo $::netlist $::ss [file join $::scratch hold] 2]
    list [dict get $figures hold_strength_master_1] [dict get $figures hold_strength_master_0]
}}]
set keepers [keeper_currents [file join $scratch keepers]]
puts "writecheck: master hold at ss, stored 1 [format %.1f [lindex $held 0]] uA against MKP1 [format %.1f [dict get $keepers ip]] uA,\
    stored 0 [format %.1f [lindex $held 1]] uA against the MKN stack [format %.1f [dict get $keepers in]] uA"

test writecheck-1.1 {the master's hold of a 1 at ss lies within 1.5 times the keeper PMOS's saturation current} -body {
    within [lindex $held 0] [dict get $keepers ip] 1.5
} -result within

test writecheck-1.2 {the master's hold of a 0 at ss lies within 1.5 times the keeper stack's saturation current} -body {
    within [lindex $held 1] [dict get $keepers in] 1.5
} -result within

test writecheck-1.3 {twice the estimate, or half of it, is outside} -body {
    list [within [lindex $held 0] [expr {2 * [dict get $keepers ip]}] 1.5] \
        [within [lindex $held 1] [expr {0.5 * [dict get $keepers in]}] 1.5]
} -result {outside outside}

test writecheck-1.4 {a garbled current fails} -body {
    within 26.6 26,6 1.5
} -returnCodes error -result {'26,6' is not a positive number}

# WRITE MARGIN AGAINST A TRANSIENT WRITE
# The committed sweep's DC zero of the master's write margin at ss with the
# keeper PMOS alone moving. The sweep steps either side of it are rebuilt and
# written through D in one 5 ns clock phase (100 MHz), and the width at which
# the transient write first fails is narrowed to 0.005 um between them. A
# margin below zero leaves the old state standing however long the phase, so
# the transient must fail from the DC zero on; it may fail sooner, when the
# write is too slow for the phase.
set phase 5.0
set sweep [::ebbs::sweep::read_csv [file join $root reports sweep DFFR_X1.csv]]
set sweepFirst [lindex [split [::ebbs::slurp "sweep CSV" [file join $root reports sweep DFFR_X1.csv]] \n] 0]

# Transient write time (ns) at a keeper PMOS width, or "" where it fails
proc transientWrite {keeper} {
    set dir [file join $::scratch [format keeper_p_%03d [expr {round($keeper * 1000)}]]]
    set netlist [::ebbs::sweep::extracted DFFR_X1 $dir [list keeper_p $keeper]]
    set loops [::ebbs::margins::loops $::topo $::pins]
    set write ""
    foreach candidate [::ebbs::margins::writes $::topo $::pins $loops] {
        if {[::ebbs::margins::describe $candidate] eq $::worstWrite} {
            set write $candidate
        }
    }
    if {$write eq ""} {
        error "no write '$::worstWrite' in DFFR_X1"
    }
    ::ebbs::margins::write_transient $::topo $netlist $::ss [file join $dir transient] $write $::phase
}

set curve [::ebbs::sweep::curve $sweep master p ss]
set zero [lindex [::ebbs::sweep::crossings $curve p_um write_margin 0.0] 0]
set before ""
set past ""
foreach row $curve {
    if {$zero ne "" && [dict get $row p_um] < $zero} {
        set before $row
    } elseif {$zero ne "" && $past eq ""} {
        set past $row
    }
}
if {$past ne ""} {
    set worstWrite [dict get $past cell_write_margin_at]
    set timeBefore [transientWrite [dict get $before p_um]]
    set timePast [transientWrite [dict get $past p_um]]

    # narrow the first failing width on the 0.005 um grid
    set lo [expr {round([dict get $before p_um] * 1000)}]
    set hi [expr {round([dict get $past p_um] * 1000)}]
    if {$timeBefore ne "" && $timePast eq ""} {
        while {$hi - $lo > 5} {
            set mid [expr {(($lo + $hi) / 2 / 5) * 5}]
            if {$mid == $lo} {
                incr mid 5
            }
            if {[transientWrite [expr {$mid / 1000.0}]] eq ""} {
                set hi $mid
            } else {
                set lo $mid
            }
        }
    }
    set failing [expr {$hi / 1000.0}]
    puts [format "writecheck: DFFR_X1 master, %s, at ss: DC write margin zero at keeper_p %.4f um (committed sweep, %s);\
        a %.0f ns write succeeds at %.2f um in %s ns and at %.2f um %s; the transient write first fails at %.3f um, %+.4f um from the DC zero" \
        $worstWrite $zero [string range $sweepFirst 2 end] $phase [dict get $before p_um] \
        [expr {$timeBefore eq "" ? "no time (it fails)" : [format %.3f $timeBefore]}] [dict get $past p_um] \
        [expr {$timePast eq "" ? "fails" : "takes [format %.3f $timePast] ns"}] $failing [expr {$failing - $zero}]]
}

test writecheck-2.1 {the committed sweep was run on DFFR_X1's committed widths} -body {
    set sizing [::ebbs::sizing::load DFFR_X1 [file join $root cells DFFR_X1 sizing.tcl]]
    set differ {}
    dict for {param width} [::ebbs::sweep::committed_of $sweepFirst] {
        if {$width != [dict get $sizing $param value]} {
            lappend differ $param $width
        }
    }
    set differ
} -result {}

test writecheck-2.2 {the master's write margin at ss crosses zero inside the keeper PMOS's range} -body {
    expr {$zero ne "" && $past ne ""}
} -result 1

test writecheck-2.3 {a step under the DC zero writes in one clock phase} -body {
    expr {$timeBefore ne "" && $timeBefore < $phase}
} -result 1

test writecheck-2.4 {a step past the DC zero fails to write in one clock phase} -body {
    set timePast
} -result {}

test writecheck-2.5 {the transient write fails no later than the DC zero, to the 0.005 um grid} -body {
    expr {$failing <= $zero + 0.005}
} -result 1

# NARROW KEEPER
# The SDFFR_X1 sweep writes a 0 through SCD at tt with a smaller margin at a
# 0.15 um keeper than at 0.18 um. Below 0.30 um the devices take dogbone
# pads, and in the kit's models a two-high NMOS stack of 0.15 um devices
# then carries more current at VGS = VDD and VDS = VDD/2 than one of
# 0.18 um, so the narrowest keeper is not the weakest.
proc stack_currents {dir corner widths} {
    set vdd [dict get $corner vdd]
    set lines [list "* Two-high NMOS stacks at [dict get $corner name]"]
    lappend lines [string trimright [::ebbs::spice::header $corner]] "Vg g 0 $vdd"
    set control {}
    foreach w $widths {
        set k [expr {round($w * 1000)}]
        lappend lines "Vd$k d$k 0 [expr {$vdd / 2}]" \
            "XA$k d$k g k$k 0 sg13_lv_nmos w=${w}u l=0.13u" "XB$k k$k g 0 0 sg13_lv_nmos w=${w}u l=0.13u"
        lappend control "let i$k = -i(Vd$k)*1e6" "echo \"i$k = \$&i$k\""
    }
    lappend lines ".control" "op" {*}$control "quit" ".endc" ".end" ""
    set task [::ebbs::spice::task $dir stacks [join $lines \n]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    ::ebbs::spice::values $log [lmap w $widths {string cat i [expr {round($w * 1000)}]}] "stack currents"
}

set stacks [stack_currents [file join $scratch stacks] [::ebbs::spice::corner tt] {0.15 0.18 0.21 0.30}]
puts [format "writecheck: two-high NMOS stack at tt, VDS = VDD/2: %s" \
    [join [lmap {name value} $stacks {format "%s um %.1f uA" [expr {[string range $name 1 end] / 1000.0}] $value}] {, }]]

test writecheck-3.1 {a 0.15 um stack carries more current than a 0.18 um one at tt} -body {
    expr {[dict get $stacks i150] > [dict get $stacks i180]}
} -result 1

test writecheck-3.2 {from 0.18 um on, the stack's current grows with its width} -body {
    expr {[dict get $stacks i180] < [dict get $stacks i210] && [dict get $stacks i210] < [dict get $stacks i300]}
} -result 1

cleanupTests
