package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set cases [file join $here cases energy]
set scratch [file join $root build test energy]
set tt [::ebbs::spice::corner tt]

proc caseLog {name} {
    ::ebbs::slurp "case" [file join $::cases $name]
}

# ENERGY INTEGRAL ON A PLAIN CAPACITOR
# One ngspice run of the energy deck with 10 fF on CLK and on D. From a
# hand calculation, a ramp to 1.2 V gives 10 fF x 1.2 V = 12 fC, so 14.4 fJ
# per rise. D rises on every other cycle, so 7.2 fJ per cycle.
set capLog ""
proc capRun {} {
    if {$::capLog eq ""} {
        file delete -force [file join $::scratch cap]
        set cell [::ebbs::energy::cell CAP10F [file join $::cases cap.spice]]
        set task [::ebbs::spice::task [file join $::scratch cap] cap [::ebbs::energy::energy_deck $cell $::tt]]
        set ::capLog [lindex [::ebbs::spice::pool [list $task] 1] 0]
    }
    return $::capLog
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test energy-1.1 {CLK into 10 fF counts 14.4 fJ per cycle} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt {}]
    set clock [dict get $terms hold0 inputs CLK]
    list [near $clock 14.4 0.1] [format %.2f $clock]
} -result {1 14.40}

test energy-1.2 {toggling D into 10 fF counts 7.2 fJ per cycle} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt {}]
    set data [dict get $terms toggle inputs D]
    list [near $data 7.2 0.05] [format %.2f $data]
} -result {1 7.20}

test energy-1.3 {the net CLK charge over whole cycles is near zero} -body {
    set net [dict get [::ebbs::spice::values [capRun] qnet_clk_hold0] qnet_clk_hold0]
    expr {abs($net) * 1.2 * 1e15 < 0.1}
} -result 1

test energy-1.4 {the reported clock-only energy is the rise charge, not the net} -body {
    set terms [::ebbs::energy::terms [capRun] $::tt {}]
    set energy [dict get $terms hold0 energy]
    list [near $energy 14.4 0.1] [near [dict get $terms hold0 supply] 0 0.01]
} -result {1 1}

# READERS
test energy-2.1 {a log cut off before its measures fails} -body {
    ::ebbs::energy::energy_figures [caseLog energy_missing.txt] $tt {}
} -returnCodes error -result {energy log: no value for vq_hold0_1}

test energy-2.2 {a garbled number in the energy log fails} -body {
    ::ebbs::energy::energy_figures [caseLog energy_garbled.txt] $tt {}
} -returnCodes error -result {energy log: vq_hold0_1 is '6.5x3438e-07', not a number}

test energy-2.6 {a netlist whose flip-flop lacks RESET_B is refused} -body {
    ::ebbs::energy::cell NORESET [file join $cases noport.spice]
} -returnCodes error -match glob -result {*has no port RESET_B*}

# WIRING CAPACITORS
test energy-3.1 {the stripped copy keeps the devices and drops every Cw line} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired.spice]]
    set bare [::ebbs::energy::strip_wiring $cell [file join $scratch wired.nowire.spice]]
    set text [::ebbs::slurp "stripped" [dict get $bare netlist]]
    list [regexp -all -line {^Cw} $text] [regexp -all -line {^X} $text] [dict get $bare ports]
} -result {0 2 {CLK D RESET_B Q VDD VSS}}

test energy-3.2 {a netlist with no wiring capacitors fails the strip} -body {
    set cell [::ebbs::energy::cell CAP10F [file join $cases cap.spice]]
    ::ebbs::energy::strip_wiring $cell [file join $scratch cap.nowire.spice]
} -returnCodes error -match glob -result {*has no wiring capacitors*}

# Hand sums of the Cw lines of wired_sum.spice: on D 0.22 + 0.01 + 0.35 =
# 0.58 fF (D first, D second and D as the second node after VSS); on Q 0.22 fF
test energy-3.3 {wiring capacitance of a net sums its Cw lines in either node order} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_sum.spice]]
    list [format %.3f [::ebbs::energy::wiring_cap $cell D]] [format %.3f [::ebbs::energy::wiring_cap $cell Q]]
} -result {0.580 0.220}

test energy-3.4 {a net with no wiring capacitor fails} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_sum.spice]]
    ::ebbs::energy::wiring_cap $cell RESET_B
} -returnCodes error -match glob -result {*has no wiring capacitor on RESET_B}

test energy-3.5 {a garbled wiring capacitor line fails} -body {
    set cell [::ebbs::energy::cell WIRED [file join $cases wired_garbled.spice]]
    ::ebbs::energy::wiring_cap $cell D
} -returnCodes error -match glob -result {*unreadable wiring capacitor 'Cw1 D Q'}

# HELD AND DISABLED PINS
# Hand calculation as in energy-1.1: the disabled copies count CLK alone,
# 14.4 fJ per cycle. D moves and DE falls before the measured cycles, so a
# window that took in D's move would add 14.4 fJ over 8 cycles (1.8 fJ).
set capDeLog ""
proc capDeRun {} {
    if {$::capDeLog eq ""} {
        file delete -force [file join $::scratch capde]
        set cell [::ebbs::energy::cell CAPDE10F [file join $::cases capde.spice] {DE 1} {DE 0}]
        set task [::ebbs::spice::task [file join $::scratch capde] capde [::ebbs::energy::energy_deck $cell $::tt]]
        set ::capDeLog [list $cell [lindex [::ebbs::spice::pool [list $task] 1] 0]]
    }
    return $::capDeLog
}

test energy-6.1 {a disabled copy counts only CLK into 10 fF, 14.4 fJ per cycle} -body {
    lassign [capDeRun] cell log
    set terms [::ebbs::energy::terms $log $::tt $cell energy]
    lmap copy {off0 off1} {format %.2f [dict get $terms $copy energy]}
} -result {14.40 14.40}

test energy-6.2 {a cell with a disable level gets two more copies, one without gets none} -body {
    lassign [capDeRun] cell log
    set plain [::ebbs::energy::cell CAP10F [file join $cases cap.spice]]
    list [dict keys [::ebbs::energy::copies $cell]] [dict keys [::ebbs::energy::copies $plain]]
} -result {{hold0 hold1 toggle off0 off1} {hold0 hold1 toggle}}

test energy-6.3 {a Q that follows D with DE low fails the disabled copies} -body {
    file delete -force [file join $scratch follower]
    set cell [::ebbs::energy::cell FOLLOWER [file join $cases follower.spice] {DE 1} {DE 0}]
    set task [::ebbs::spice::task [file join $scratch follower] follower [::ebbs::energy::energy_deck $cell $tt]]
    ::ebbs::energy::energy_figures [lindex [::ebbs::spice::pool [list $task] 1] 0] $tt $cell energy
} -returnCodes error -match glob -result {energy: Q of copy off0 is * V in cycle 1, not 0.0 V}

test energy-6.4 {a held pin has its own unmeasured source in the energy deck} -body {
    lassign [capDeRun] cell log
    set deck [::ebbs::energy::energy_deck $cell $tt]
    list [regexp -line {^Vde_hold0 de_hold0 0 PWL\(0.0000n 1.2000\)$} $deck] \
        [regexp -line {^Vde_off0 de_off0 0 PWL\(0.0000n 1.2000 7.5000n 1.2000 7.5500n 0.0000\)$} $deck] \
        [regexp -all {i\(Vde_} $deck]
} -result {1 1 0}

test energy-6.6 {a held level other than 0 or 1 fails} -body {
    ::ebbs::energy::cell CAPDE10F [file join $cases capde.spice] {DE high}
} -returnCodes error -result {CAPDE10F: DE is held at 'high', not 0 or 1}

test energy-6.7 {a disable level on a pin that is not held fails} -body {
    ::ebbs::energy::cell CAPDE10F [file join $cases capde.spice] {DE 1} {SCE 1}
} -returnCodes error -result {CAPDE10F: SCE cannot be disabled at '1' (held: DE 1)}

test energy-6.8 {a port that is neither a flip-flop pin nor held fails} -body {
    ::ebbs::energy::cell CAPDE10F [file join $cases capde.spice]
} -returnCodes error -match glob -result {*has ports CLK D DE RESET_B Q VDD VSS, not exactly CLK D RESET_B Q VDD VSS}

# COMPOSED UNITS
# Port orders of the .subckt lines: PICK has Y B A S VDD VSS, HOLD has Q CK D VDD VSS
set pickNets {Y m A Q B D S E VDD VDD VSS VSS}
set holdNets {Q Q CK CK D m VDD VDD VSS VSS}

test energy-7.1 {a composed unit wires each cell by port name in the cell's own port order} -body {
    set file [::ebbs::energy::compose UNIT {CK D E Q VDD VSS} [list \
        [list PICK [file join $cases pick.spice] $pickNets] \
        [list HOLD [file join $cases hold.spice] $holdNets]] [file join $scratch unit.spice]]
    set text [::ebbs::slurp "unit" $file]
    list [regexp -all -line {^\.subckt (PICK|HOLD) } $text] \
        [regexp -line {^XPICK m D Q E VDD VSS PICK$} $text] \
        [regexp -line {^XHOLD Q CK m VDD VSS HOLD$} $text] \
        [regexp -line {^\.subckt UNIT CK D E Q VDD VSS$} $text]
} -result {2 1 1 1}

test energy-7.2 {a cell port left unconnected fails} -body {
    ::ebbs::energy::compose UNIT {CK D E Q VDD VSS} [list \
        [list PICK [file join $cases pick.spice] [dict remove $pickNets S]]] [file join $scratch unit.spice]
} -returnCodes error -result {UNIT: port S of PICK is not connected}

test energy-7.3 {a net on a port the cell does not have fails} -body {
    ::ebbs::energy::compose UNIT {CK D E Q VDD VSS} [list \
        [list HOLD [file join $cases hold.spice] [dict replace $holdNets CLK CK]]] [file join $scratch unit.spice]
} -returnCodes error -result {UNIT: HOLD has no port CLK (ports: Q CK D VDD VSS)}

test energy-7.4 {a cell missing from its netlist fails} -body {
    ::ebbs::energy::compose UNIT {CK D E Q VDD VSS} [list \
        [list HOLD [file join $cases pick.spice] $holdNets]] [file join $scratch unit.spice]
} -returnCodes error -match glob -result {*pick.spice has no .subckt HOLD}

# A second simulation of the DE low figure: the kit's schematic mux and
# flip-flop in the energy bench. With D and DE static, the mux's nodes do
# not switch whichever input it passes, so the clock-only energy with DE low
# must be within 2% of that with DE high.
proc kitSchematic {name} {
    set cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set text [::ebbs::slurp "kit CDL" $cdl]
    if {![regexp -nocase "\n(\\.SUBCKT $name .*?\n\\.ENDS)" $text -> body]} {
        error "$cdl has no .SUBCKT $name"
    }
    regsub -all -line {^M} $body XM body
    set file [file join $::scratch $name.spice]
    file mkdir $::scratch
    set fh [open $file w]
    puts $fh $body
    close $fh
    return $file
}

test energy-7.5 {the kit pair holds Q with DE low, and its clock-only energy barely moves} -body {
    file delete -force [file join $scratch kitpair]
    set file [::ebbs::energy::compose kit_pair {CLK D DE RESET_B Q VDD VSS} [list \
        [list sg13g2_mux2_1 [kitSchematic sg13g2_mux2_1] {X dm A0 Q A1 D S DE VDD VDD VSS VSS}] \
        [list sg13g2_dfrbpq_1 [kitSchematic sg13g2_dfrbpq_1] {Q Q CLK CLK D dm RESET_B RESET_B VDD VDD VSS VSS}]] \
        [file join $scratch kit_pair.spice]]
    set cell [::ebbs::energy::cell kit_pair $file {DE 1} {DE 0}]
    set task [::ebbs::spice::task [file join $scratch kitpair] kitpair [::ebbs::energy::energy_deck $cell $tt]]
    set figures [::ebbs::energy::energy_figures [lindex [::ebbs::spice::pool [list $task] 1] 0] $tt $cell energy]
    set off [dict get $figures e_off_fj]
    set on [dict get $figures e_clock_fj]
    list [expr {abs($off - $on) <= 0.02 * $on}] \
        [expr {abs($off - ([dict get $figures e_off0_fj] + [dict get $figures e_off1_fj]) / 2) < 1e-9}]
} -result {1 1}

# MODEL DECK
# model_inv.spice has two devices, read at four static states with eight
# variables each
test energy-8.1 {only a deck with a model carries the device measures, the waveform writes and a quit} -body {
    set cell [::ebbs::energy::cell MODELINV [file join $cases model_inv.spice]]
    set plain [::ebbs::energy::energy_deck $cell $tt]
    set deck [::ebbs::energy::energy_deck $cell $tt energy]
    list [regexp -nocase {\.control|wrdata|@n\.} $plain] \
        [regexp -all -line {^\.meas tran op_} $deck] \
        [regexp -all -line {^wrdata energy_(hold0|hold1|toggle)\.waves v\(} $deck] \
        [regexp {\nquit\n\.endc\n} $deck] \
        [regexp -line {^\.save .*@n\.xhold0\.x0\.nsg13_lv_nmos\[cgg\]} $deck]
} -result {0 64 3 1 1}

cleanupTests
