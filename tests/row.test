package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases]

proc rowValue {name} {
    return [set ::ebbs::row::$name]
}

proc rule {name} {
    return $::ebbs::row::rule($name)
}

# Rail-side clearance of either band, by hand
proc railClearance {} {
    expr {max([rule Gat.c] + [rule Gat.b] / 2.0,
              [rowValue rail_width] / 2.0 + [rule M1.b] - [rule Cnt.c])}
}

# Runs SCRIPT in a fresh interpreter that has loaded the package and
# returns what the template check says afterwards.
proc checkAfter {script} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join [file dirname $::here] tcl]]
        $child eval {package require ebbs}
        $child eval $script
        return [$child eval ::ebbs::row::check]
    } finally {
        interp delete $child
    }
}

proc pairWidths {wn wp} {
    set topo [::ebbs::topology::load PAIR [file join $::cases pair.topology.tcl]]
    set sizing [::ebbs::sizing::parse "width wn $wn\nwidth wp $wp" "row test"]
    return [::ebbs::sizing::widths $topo $sizing]
}

proc past {value step} {
    format %.3f [expr {$value + $step}]
}

# BANDS
test row-band-nmos {NMOS band is the hand sum of the rules} -body {
    set band [expr {[::ebbs::row::track 4] - ([rule Cnt.e] + [rule Cnt.a] / 2.0) - [railClearance]}]
    expr {abs($band - [::ebbs::row::band nmos]) < 1e-9}
} -result 1

test row-band-pmos {PMOS band is the hand sum of the rules} -body {
    set bottom [expr {[::ebbs::row::track 6] + [rule Cnt.e] + [rule Cnt.a] / 2.0}]
    set band [expr {[rowValue height] - [railClearance] - $bottom}]
    expr {abs($band - [::ebbs::row::band pmos]) < 1e-9}
} -result 1

test row-gap {gap between the bands holds both well rules and the wiring} -body {
    set gap [expr {[rowValue pmos_band_bottom] - [rowValue nmos_band_top]}]
    expr {$gap >= [rule NW.c] + [rule NW.d] + [rowValue wiring_allowance] - 1e-9}
} -result 1

# WELL AND IMPLANT EDGES
test row-nwell-edge {NWell edge keeps NW.d to the NMOS band and NW.c around the PMOS band} -body {
    list \
        [expr {[rowValue well_edge] - [rowValue nmos_band_top] >= [rule NW.d] - 1e-9}] \
        [expr {[rowValue pmos_band_bottom] - [rowValue well_edge] >= [rule NW.c] - 1e-9}] \
        [expr {[rowValue nwell_top] - [rowValue pmos_band_top] >= [rule NW.c] - 1e-9}]
} -result {1 1 1}

test row-psd-edge {pSD edge keeps pSD.j to the NMOS band and pSD.i to the PMOS band} -body {
    list \
        [expr {[rowValue psd_edge] - [rowValue nmos_band_top] >= [rule pSD.j] - 1e-9}] \
        [expr {[rowValue pmos_band_bottom] - [rowValue psd_edge] >= [rule pSD.i] - 1e-9}]
} -result {1 1}

# TEMPLATE CHECK
test row-check-clean {the template as loaded passes its own check} -body {
    ::ebbs::row::check
} -result {}

test row-check-nwell {a larger NW.c is caught} -body {
    checkAfter {set ::ebbs::row::rule(NW.c) 0.70}
} -match glob -result {*NWell edge*}

test row-check-psd {a larger pSD.j is caught} -body {
    checkAfter {set ::ebbs::row::rule(pSD.j) 0.70}
} -match glob -result {*pSD edge*}

test row-check-gap {a wider wiring allowance is caught} -body {
    checkAfter {set ::ebbs::row::wiring_allowance 0.70}
} -match glob -result {*gap between the bands*}

test row-check-isolated {perturbed checks leave this interpreter alone} -body {
    list [rule NW.c] [::ebbs::row::check]
} -result [list $::ebbs::row::rule(NW.c) {}]

# BAND LIMITS ON DEVICE WIDTHS
test row-limit-nmos-at {NMOS width exactly at the band passes} -body {
    dict get [pairWidths [::ebbs::row::band nmos] 0.5] MN
} -result [::ebbs::row::band nmos]

test row-limit-nmos-over {NMOS width one grid step over the band fails} -body {
    pairWidths [past [::ebbs::row::band nmos] 0.005] 0.5
} -returnCodes error -match glob -result {device MN:*over the nmos band*}

test row-limit-pmos-at {PMOS width exactly at the band passes} -body {
    dict get [pairWidths 0.5 [::ebbs::row::band pmos]] MP
} -result [::ebbs::row::band pmos]

test row-limit-pmos-over {PMOS width one grid step over the band fails} -body {
    pairWidths 0.5 [past [::ebbs::row::band pmos] 0.005]
} -returnCodes error -match glob -result {device MP:*over the pmos band*}

test row-limit-contact-at {width exactly at the contact minimum passes} -body {
    dict get [pairWidths $::ebbs::row::contact_width_min 0.5] MN
} -result [past $::ebbs::row::contact_width_min 0]

test row-limit-contact-under {width one grid step under the contact minimum fails} -body {
    pairWidths [past $::ebbs::row::contact_width_min -0.005] 0.5
} -returnCodes error -match glob -result {device MN:*under the contact width*}

cleanupTests
