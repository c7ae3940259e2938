package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases energy]
set scratch [file join $root build test emodel]
set tt [::ebbs::spice::corner tt]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# MODEL SUM
# Hand sum: 1 x 2 fF + 0.05 x 10 fF = 2.5 fF, times 1.44 V2 is 3.6 fJ, of
# which A takes 2.88 fJ (0.8) and B 0.72 fJ (0.2)
test emodel-1.1 {E_model sums a C VDD^2 over the nets} -body {
    set model [::ebbs::energy::e_model {A 1.0 B 0.05} {A 2.0 B 10.0} 1.2]
    list [format %.4f [dict get $model total]] \
        [format %.4f [dict get $model nodes A share]] [format %.4f [dict get $model nodes B share]]
} -result {3.6000 0.8000 0.2000}

test emodel-1.2 {a net with a capacitance and no activity fails} -body {
    ::ebbs::energy::e_model {A 1.0} {A 2.0 B 10.0} 1.2
} -returnCodes error -match glob -result {e_model: activity of A but capacitance of A B}

test emodel-1.3 {a garbled activity fails} -body {
    ::ebbs::energy::e_model {A 1.0 B 0,05} {A 2.0 B 10.0} 1.2
} -returnCodes error -result {e_model: B has activity '0,05' and capacitance '10.0'}

test emodel-1.4 {a model in which no net switches fails} -body {
    ::ebbs::energy::e_model {A 0.0 B 0.0} {A 2.0 B 10.0} 1.2
} -returnCodes error -result {e_model: no net switches}

# RISING TRANSITIONS
# rises.waves, v(a) at 1.2 V: up (1), a dip to 0.49 V that does not re-arm,
# a dip to 0.47 V that does, 0.61 V (2), 0.59 V that is not counted, up (3)
proc caseWaves {name} {
    ::ebbs::energy::read_waves [file join $::cases $name]
}

test emodel-2.1 {rises are counted just past each threshold and not just short of it} -body {
    set waves [caseWaves rises.waves]
    ::ebbs::energy::count_rises [dict get $waves time] [dict get $waves v(a)] 0 10e-9 1.2
} -result 3

test emodel-2.2 {a node that stays low counts no rise} -body {
    set waves [caseWaves rises.waves]
    ::ebbs::energy::count_rises [dict get $waves time] [dict get $waves v(b)] 0 10e-9 1.2
} -result 0

test emodel-2.3 {a window that opens just above the arming level counts from the next low} -body {
    set waves [caseWaves rises.waves]
    ::ebbs::energy::count_rises [dict get $waves time] [dict get $waves v(a)] 1.5e-9 10e-9 1.2
} -result 2

test emodel-2.4 {a window past the end of the waveform fails} -body {
    set waves [caseWaves rises.waves]
    ::ebbs::energy::count_rises [dict get $waves time] [dict get $waves v(a)] 0 11e-9 1.2
} -returnCodes error -match glob -result {waveform: the waveform runs from *, not over 0 s to 11e-9 s}

test emodel-2.5 {a garbled number in a waveform file fails} -body {
    caseWaves rises_garbled.waves
} -returnCodes error -match glob -result {waveforms (*rises_garbled.waves): line 4 has '4.9x000000e-01', not a number}

test emodel-2.6 {a short row in a waveform file fails} -body {
    caseWaves rises_short.waves
} -returnCodes error -match glob -result {waveforms (*rises_short.waves): line 7 has 2 values, not 3}

test emodel-2.7 {a missing waveform file fails} -body {
    caseWaves no_such.waves
} -returnCodes error -match glob -result {waveforms: cannot read *no_such.waves}

test emodel-2.8 {a file that does not open with a header of time fails} -body {
    ::ebbs::energy::read_waves [file join $cases cap.spice]
} -returnCodes error -match glob -result {*the first line is not a header of time and vectors}

# WORST SIDE
test emodel-3.1 {the side with the greater energy is picked when it comes second, either order} -body {
    set low {held {SCE 0 SCD 0} energy 27.5}
    set high {held {SCE 0 SCD 1} energy 28.2}
    list [::ebbs::energy::worst_side [list $low $high]] [::ebbs::energy::worst_side [list $high $low]]
} -result {1 0}

test emodel-3.2 {the side with the greater energy is picked when it comes first, either order} -body {
    set high {held {SCE 0 SCD 0} energy 30.1}
    set low {held {SCE 0 SCD 1} energy 29.4}
    list [::ebbs::energy::worst_side [list $high $low]] [::ebbs::energy::worst_side [list $low $high]]
} -result {0 1}

test emodel-3.3 {no sides fail} -body {
    ::ebbs::energy::worst_side {}
} -returnCodes error -result {worst: no values}

test emodel-3.4 {measure without cells fails} -body {
    ::ebbs::energy::measure {} $tt [file join $scratch none]
} -returnCodes error -result {measure: no cells}

# NETLISTS
test emodel-4.1 {the nets are the ports and inner nets without the rails} -body {
    ::ebbs::energy::nets [::ebbs::energy::cell MODELINV [file join $cases model_inv.spice]]
} -result {CLK D RESET_B Q}

test emodel-4.2 {an element that is neither a kit device nor a wiring capacitor fails} -body {
    ::ebbs::energy::devices [::ebbs::energy::cell CAP10F [file join $cases cap.spice]]
} -returnCodes error -match glob -result {*cap.spice: the energy model has no place for 'C1 CLK VSS 10f'}

test emodel-4.3 {a device with its bulk on a signal net fails} -body {
    ::ebbs::energy::devices [::ebbs::energy::cell MODELBULK [file join $cases model_bulk.spice]]
} -returnCodes error -match glob -result {*model_bulk.spice: X0 has its bulk on D, not a rail}

# INVERTER CASE
# One ngspice run of the energy deck on model_inv.spice. The clock rises
# once a cycle in every copy and Q, its inverse, rises on every clock fall.
# D rises on 4 of the 8 cycles of the toggle copy only, so 0.1 x 0.5. RESET_B
# rises before the counted cycles.
set invRun ""
proc invRun {} {
    if {$::invRun eq ""} {
        set dir [file join $::scratch inv]
        file delete -force $dir
        set cell [::ebbs::energy::cell MODELINV [file join $::cases model_inv.spice]]
        set task [::ebbs::spice::task $dir energy [::ebbs::energy::energy_deck $cell $::tt energy]]
        set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
        set ::invRun [list $cell $log [lindex $task 0]]
    }
    return $::invRun
}

test emodel-5.1 {activity of the inverter case from its waveforms} -body {
    lassign [invRun] cell log dir
    set model [::ebbs::energy::model $log $tt $cell $dir energy]
    lmap net {CLK Q D RESET_B} {format %.3f [dict get $model nodes $net a]}
} -result {1.000 1.000 0.050 0.000}

# Hand sum over the four nets, with the gate and drain capacitances of X0
# and X1 that the run reports. The sources and bulks sit on the rails.
test emodel-5.2 {E_model of the inverter case against the hand sum} -body {
    lassign [invRun] cell log dir
    set model [::ebbs::energy::model $log $tt $cell $dir energy]
    set devices [dict get $model devices]
    set gates [expr {[dict get $devices X0 g] + [dict get $devices X1 g]}]
    set drains [expr {[dict get $devices X0 d] + [dict get $devices X1 d]}]
    set hand [expr {1.44 * (1.0 * (1.0 + $gates) + 1.0 * (2.0 + $drains) + 0.05 * 3.0 + 0.0 * 3.0)}]
    list [near [dict get $model e_model] $hand 1e-9] \
        [format %.3f [dict get $model nodes D c_ff]] [format %.3f [dict get $model nodes RESET_B c_ff]]
} -result {1 3.000 3.000}

test emodel-5.3 {a log without one device measure fails} -body {
    lassign [invRun] cell log dir
    regsub -line {^op_hold0_x0_cgdol_high\s*=.*$} $log "" cut
    ::ebbs::energy::device_caps $cut $cell
} -returnCodes error -result {energy log: no value for op_hold0_x0_cgdol_high}

test emodel-5.4 {an orientation flag outside -1 to 1 fails} -body {
    lassign [invRun] cell log dir
    regsub -line {^(op_hold1_x1_sdint_low\s*=\s*)\S+} $log {\11.5} bad
    ::ebbs::energy::device_caps $bad $cell
} -returnCodes error -result {energy log: X1 of copy hold1 has sdint 1.5, outside -1 to 1}

test emodel-5.5 {a run folder without its waveform files fails} -body {
    lassign [invRun] cell log dir
    file mkdir [file join $scratch empty]
    ::ebbs::energy::model $log $tt $cell [file join $scratch empty] energy
} -returnCodes error -match glob -result {waveforms: cannot read *empty/energy_hold0.waves}

# Drain terms against the charge that D's source gives on each rise in the
# same run. The devices of model_drain.spice are off, with their drains on
# D and drain areas six times their source areas. The model takes the mean
# of the junction capacitances at 0 V and 1.2 V, which lies above their
# mean over the swing, and comes out 4% high at tt. We allow 10%; reading
# the source side for the drain gives a third less and leaving out the
# junctions half.
test emodel-5.6 {C_i of a net of device drains against its charge per rise} -body {
    set dir [file join $scratch drain]
    file delete -force $dir
    set cell [::ebbs::energy::cell MODELDRAIN [file join $cases model_drain.spice]]
    set task [::ebbs::spice::task $dir energy [::ebbs::energy::energy_deck $cell $tt energy]]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set model [dict get [::ebbs::energy::model $log $tt $cell $dir energy] nodes D c_ff]
    set vdd [dict get $tt vdd]
    set charge [expr {[dict get [::ebbs::energy::terms $log $tt $cell] toggle inputs D] / (0.5 * $vdd * $vdd)}]
    list [expr {abs($model - $charge) <= 0.1 * $charge}] [format "%.2f fF beside %.2f fF" $model $charge]
} -match glob -result {1 *}

# DFFR_X1
set dffrRun ""
proc dffrRun {} {
    if {$::dffrRun eq ""} {
        set cell [::ebbs::energy::cell DFFR_X1 [file join $::root build extracted DFFR_X1.spice]]
        set ::dffrRun [::ebbs::energy::measure [list $cell] $::tt [file join $::scratch dffr]]
    }
    return $::dffrRun
}

test emodel-6.1 {measure on DFFR_X1 gives the ratio of its own figures and shares that sum to 1} -body {
    set result [dffrRun]
    set shares 0.0
    dict for {net node} [dict get $result nodes] {
        set shares [expr {$shares + [dict get $node share]}]
    }
    list [near [dict get $result e_model_ratio] [expr {[dict get $result e_model] / [dict get $result energy]}] 1e-12] \
        [near $shares 1.0 1e-9] [dict get $result held] [llength [dict get $result sides]] \
        [format %.3f [dict get $result nodes CLK a]] [format %.3f [dict get $result nodes clkn a]]
} -result {1 1 {} 1 1.000 1.000}

# Second simulation of D's capacitance: charge over swing of a 50 ps rise
# of D with RESET_B low, which holds dg high and nd low, so that no node
# that D drives moves. The model takes the mean of the capacitances at two
# static levels of D where the run integrates over the ramp, and its dg and
# nd sit at other levels. On this cell the two differ by 2% at tt. We allow
# 5%, which leaving out the overlap terms (half of C_D) or doubling the
# gate or wiring terms cannot meet.
test emodel-6.2 {C_i of D in DFFR_X1 against charge over swing} -body {
    set vdd [dict get $tt vdd]
    set deck [join [list "* Charge over swing of D of DFFR_X1" \
        [string trimright [::ebbs::spice::header $tt]] \
        ".include [file join $root build extracted DFFR_X1.spice]" \
        "Vdd vdd 0 $vdd" "Vclk clk 0 0" "Vrb rb 0 0" \
        "Vd d 0 PWL(0 $vdd 2n $vdd 2.05n 0 4n 0 4.05n $vdd)" \
        "X1 clk d rb q vdd 0 DFFR_X1" \
        ".meas tran qd INTEG i(Vd) FROM=3.9n TO=6n" \
        ".tran 10p 6n 0 0.01n" ".end" ""] \n]
    file delete -force [file join $scratch dpin]
    set task [::ebbs::spice::task [file join $scratch dpin] dpin $deck]
    set log [lindex [::ebbs::spice::pool [list $task] 1] 0]
    set swing [expr {-[dict get [::ebbs::spice::values $log qd] qd] / $vdd * 1e15}]
    set model [dict get [dffrRun] nodes D c_ff]
    list [expr {abs($model - $swing) <= 0.05 * $swing}] [format "%.2f fF beside %.2f fF" $model $swing]
} -match glob -result {1 *}

cleanupTests
