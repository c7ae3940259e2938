package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases]

proc caseTopology {cell name} {
    ::ebbs::topology::load $cell [file join $::cases $name.topology.tcl]
}

# RAIL-FIRST ORDER
test stack-tapered {narrower away from the rail is accepted} -body {
    ::ebbs::sizing::check_stack s {0.5 0.4}
} -result {}

test stack-equal {equal widths are accepted} -body {
    ::ebbs::sizing::check_stack s {0.5 0.5}
} -result {}

test stack-narrow-rail {narrower at the rail is refused} -body {
    ::ebbs::sizing::check_stack s {0.4 0.5}
} -returnCodes error -match glob -result {stack s: device 1 *wider than the device at the rail*}

test stack-wide-middle {widest in the middle of three is refused} -body {
    ::ebbs::sizing::check_stack s {0.4 0.5 0.3}
} -returnCodes error -match glob -result {stack s: device 1 *}

# GRADED WIDTHS
test stack-graded {inner 0.35 with taper 0.7 gives 0.5 at the rail then 0.35} -body {
    set topo [caseTopology NAND2 nand2]
    set widths [::ebbs::sizing::widths $topo [::ebbs::sizing::load NAND2 [file join $::cases nand2.sizing.tcl]]]
    list [dict get $widths MN1] [dict get $widths MN2]
} -result {0.500 0.350}

test stack-three-high {a three-high stack at taper 0.5 doubles at each step to the rail} -body {
    ::ebbs::sizing::graded 0.15 0.5 3
} -result {0.6 0.3 0.15}

# REGION
proc nand2Sizing {wn taper} {
    ::ebbs::sizing::parse "width wn $wn\ntaper taper $taper\nwidth wp 0.5" nand2
}

test stack-rail-inside {a rail device exactly at the band is inside the region} -body {
    set topo [caseTopology NAND2 nand2]
    ::ebbs::sizing::outside $topo [nand2Sizing [expr {$::ebbs::row::nmos_band * 0.8}] 0.8]
} -result {}

test stack-rail-outside {a rail device one step over the band is outside, and widths refuses it} -body {
    set topo [caseTopology NAND2 nand2]
    set sizing [nand2Sizing [expr {$::ebbs::row::nmos_band * 0.8 + 0.005}] 0.8]
    list [::ebbs::sizing::outside $topo $sizing] [catch {::ebbs::sizing::widths $topo $sizing}]
} -match glob -result {{stack pull_down: rail device MN1 at * um is over its limit of 1.130 um} 1}

# A DEVICE IN TWO STACKS
proc sharedWidths {sizing} {
    set topo [caseTopology SHARED shared]
    ::ebbs::sizing::widths $topo [::ebbs::sizing::load SHARED [file join $::cases $sizing.sizing.tcl]]
}

test stack-shared-equal {a device shared by two stacks of equal widths gets that width} -body {
    dict get [sharedWidths shared_equal] MN3
} -result 0.500

test stack-shared-wider-first {a shared device given two widths is refused, wider stack first} -body {
    sharedWidths shared_left
} -returnCodes error -match glob -result {device MN3: stack right gives 0.400 um, an earlier stack 0.500 um}

test stack-shared-wider-second {a shared device given two widths is refused, wider stack second} -body {
    sharedWidths shared_right
} -returnCodes error -match glob -result {device MN3: stack right gives 0.500 um, an earlier stack 0.400 um}

# TOPOLOGY SHAPE
test stack-not-series {a device off the chain is refused} -body {
    caseTopology OPEN stack_open
} -returnCodes error -match glob -result {*stack pull_down: MN2 is not in series*}

test stack-off-rail {a stack whose first device is not on the rail is refused} -body {
    caseTopology FLOATING stack_floating
} -returnCodes error -match glob -result {*stack pull_down: MN2 is not on VSS*}

test stack-unknown-kind {an unknown device kind is refused} -body {
    caseTopology NOKIT nokit
} -returnCodes error -match glob -result {*device MN: unknown kind 'nokit_nmos'*}

# ONE-TERMINAL NETS
test net-misspelt {a misspelt net on one terminal is refused, naming net, device and terminal} -body {
    caseTopology MISSPELT net_misspelt
} -returnCodes error -match glob -result {*net nl reaches only the source (s) of MN2 and is not a port*}

test net-two-terminals {the same net spelt right, on two terminals, is accepted} -body {
    dict get [caseTopology SPELT net_spelt] devices MN2 s
} -result n1

test net-port {a port on one terminal is accepted} -body {
    dict get [caseTopology TIEHI net_port] devices MP d
} -result Y

cleanupTests
