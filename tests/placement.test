package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases]

proc value {name} {
    format %.3f [set ::ebbs::row::$name]
}

proc nand2 {chains columns {heads {}}} {
    set topo [::ebbs::topology::load NAND2 [file join $::cases nand2.topology.tcl]]
    set sizing [::ebbs::sizing::load NAND2 [file join $::cases nand2.sizing.tcl]]
    set widths [::ebbs::sizing::widths $topo $sizing]
    return [::ebbs::place::plan $topo $widths $chains $columns $heads]
}

proc dffr {chains columns} {
    set topo [::ebbs::topology::load DFFR_X1]
    set widths [::ebbs::sizing::widths $topo [::ebbs::sizing::load DFFR_X1]]
    return [::ebbs::place::plan $topo $widths $chains $columns]
}

proc positions {plan devices} {
    set out {}
    foreach d $devices {
        lappend out [format %.3f [dict get $plan devices $d x]]
    }
    return $out
}

# PITCHES
# Hand sums of the SG13G2 layout rules: Gat.a 0.13, Gat.b 0.18, Gat.d 0.07,
# Cnt.a 0.16, Cnt.c 0.07, Cnt.d 0.07, Cnt.f 0.11, Act.b 0.21, Act.c 0.23.
test placement-pitch-contacted {contacted pitch is a gate, two Cnt.f and a contact} -body {
    list [value contacted_pitch] [format %.3f [expr {0.13 + 2 * 0.11 + 0.16}]]
} -result {0.510 0.510}

test placement-pitch-uncontacted {uncontacted pitch is a gate and Gat.b} -body {
    list [value uncontacted_pitch] [format %.3f [expr {0.13 + 0.18}]]
} -result {0.310 0.310}

test placement-break {a diffusion break is Act.b} -body {
    value diffusion_break
} -result 0.210

test placement-pitch-dogbone {two 0.15 um devices sharing a contact} -body {
    list [value dogbone_pitch] [format %.3f [expr {0.13 + 2 * (0.07 + 0.07) + 0.16}]]
} -result {0.570 0.570}

test placement-pitch-stepped {unequal widths in series keep Act.c and Gat.d} -body {
    list [value stepped_pitch] [format %.3f [expr {0.13 + 0.23 + 0.07}]]
} -result {0.430 0.430}

test placement-head-clearance {a gate contact head beside the next gate} -body {
    list [value head_clearance] [format %.3f [expr {(0.16 + 2 * 0.07) / 2 + 0.18 + 0.13 / 2}]] [value head_pitch]
} -result {0.395 0.395 0.480}

test placement-contact-offset {contact centre from the gate, with and without a dogbone} -body {
    list [::ebbs::row::contact_offset 0.30] [::ebbs::row::contact_offset 0.295] [::ebbs::row::contact_offset 0.15]
} -result {0.255 0.285 0.285}

# STRAP TOLERANCE: 0.51 - 0.13 strip - 0.18 M1.b - 0.105 via pad
test placement-strap-tolerance {hand sum of the strap tolerance} -body {
    list [value strap_tolerance] [format %.3f [expr {0.51 - 0.13 - 0.18 - 0.105}]]
} -result {0.095 0.095}

test placement-strap-after-in {a contact just inside the tolerance stays} -body {
    ::ebbs::place::strap_after 0.335
} -result 0.335

test placement-strap-after-out {a contact just past the tolerance moves to the next track} -body {
    ::ebbs::place::strap_after 0.340
} -result 0.625

test placement-strap-before-in {a contact just inside the tolerance below a track stays} -body {
    ::ebbs::place::strap_before 0.145
} -result 0.145

test placement-strap-before-out {a contact just past it moves back to the previous track} -body {
    ::ebbs::place::strap_before 0.140
} -result -0.145

# PLANS
# NAND2: MN1 0.5, MN2 0.35 (taper 0.7), MP1 and MP2 0.5. The first contact
# sits at Act.b / 2 + Cnt.c + Cnt.a / 2 = 0.255, the first gate 0.255 further.
test placement-nand2 {series NMOS under parallel PMOS: the PMOS contact sets the pitch} -body {
    set p [nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}]
    list {*}[positions $p {MN1 MN2}] [dict get $p sites]
} -result {0.510 1.020 4}

test placement-stepped {unequal series widths alone: the stepped pitch} -body {
    set p [nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD | VDD MP2 Y}} {{MN1 MP1} MN2 MP2}]
    positions $p {MN1 MN2}
} -result {0.510 0.940}

test placement-break-columns {a break costs two contact ends and Act.b} -body {
    set p [nand2 {nmos {VSS MN1 n1 | n1 MN2 Y} pmos {Y MP1 VDD | VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}]
    positions $p {MN1 MN2}
} -result [list 0.510 [format %.3f [expr {0.51 + 2 * (0.065 + 0.11 + 0.16 + 0.07) + 0.21}]]]

test placement-heads-same-track {heads on one track in neighbouring columns keep Gat.b} -body {
    set p [nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD | VDD MP2 Y}} {{MN1 MP1} MN2 MP2} {MN1 4 MN2 4}]
    positions $p {MN1 MN2}
} -result {0.510 0.990}

test placement-heads-next-track {heads on neighbouring tracks keep Gat.b corner to corner} -body {
    set p [nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD | VDD MP2 Y}} {{MN1 MP1} MN2 MP2} {MN1 4 MN2 5}]
    positions $p {MN1 MN2}
} -result {0.510 0.945}

# Both Y contacts (0.255 and 1.275) are already within 0.095 of the tracks
# at 0.24 and 1.20, so nothing moves; strap_after above covers a move.
test placement-strap-joint {strapped contacts within the tolerance stay beside their gates} -body {
    set p [nand2 {nmos {VSS MN1 ~n1 MN2 *Y} pmos {*Y MP1 VDD MP2 *Y}} {{MN1 MP1} {MN2 MP2}}]
    set out {}
    foreach c [dict get $p contacts] {
        lassign $c kind net x
        if {$net eq "Y"} {
            lappend out [format %.3f [expr {abs($x - [::ebbs::row::m2_track $x])}]]
        }
    }
    list [expr {[tcl::mathfunc::max {*}$out] <= 0.095}] [positions $p {MN1 MN2}]
} -result {1 {0.510 1.020}}

# REFUSALS
test placement-joint-not-shared {a joint that is not a terminal of the device beside it} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 A} pmos {Y MP1 VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}
} -returnCodes error -result {chain nmos: joint A beside MN2 is not one of its terminals (Y and n1)}

test placement-uncontacted-reached {an uncontacted joint on a net that another device reaches} -body {
    dffr {
        nmos {VSS MDN1 ~nd MDN2 ~dg MWN m1 MKN2 ~nk MKN1 VSS MFN m2 MSN s1 MBN2 ~nfn MBN1 VSS MLN1 ~ns MLN2 s2 | VSS MQN Q | clkp MCN2 VSS MCN1 clkn}
        pmos {dg MDP1 VDD MDP2 dg MWP m1 MKP1 VDD MKP2 m1 | VDD MFP m2 MSP s1 MBP2 ~nfp MBP1 VDD MLP1 s2 MLP2 VDD MQP Q | clkp MCP2 VDD MCP1 clkn}
    } {}
} -returnCodes error -match glob -result {chain nmos: uncontacted joint on dg, which MDP* must also reach}

test placement-uncontacted-port {an uncontacted joint on a port} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 ~VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}
} -returnCodes error -result {chain pmos: uncontacted joint on port VDD}

test placement-uncontacted-end {an uncontacted net at a chain end} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 ~Y} pmos {Y MP1 VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}
} -returnCodes error -result {chain nmos: uncontacted net Y at a chain end}

test placement-missing-device {a device left out of the chains} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD}} {{MN1 MP1} MN2}
} -returnCodes error -result {device MP2 is in no chain}

test placement-missing-column {a device left out of the columns} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD MP2 Y}} {{MN1 MP1} MN2}
} -returnCodes error -result {device MP2 is in no column}

test placement-order {columns against the chain order} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2 Y} pmos {Y MP1 VDD MP2 Y}} {{MN2 MP1} {MN1 MP2}}
} -returnCodes error -result {chain nmos: MN2 is not right of MN1 in the columns}

test placement-garbled {a segment that does not end with a net} -body {
    nand2 {nmos {VSS MN1 ~n1 MN2} pmos {Y MP1 VDD MP2 Y}} {{MN1 MP1} {MN2 MP2}}
} -returnCodes error -result {chain nmos: segment 'VSS MN1 ~n1 MN2' does not start and end with a net}

cleanupTests
