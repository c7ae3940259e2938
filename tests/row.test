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
# Hand sums from the SG13G2 layout rules: gate contact offset Cnt.e 0.14 plus
# half of Cnt.a 0.16, rail-side clearance max(Gat.c 0.18 + Gat.b 0.18 / 2,
# 0.44 / 2 + M1.b 0.18 - Cnt.c 0.07) = 0.33, tracks 4 and 6 of 0.42 um.
test row-band-nmos {NMOS band is the hand sum of the rules} -body {
    set band [expr {4 * 0.42 - (0.14 + 0.16 / 2) - 0.33}]
    list [format %.3f $band] [format %.3f [::ebbs::row::band nmos]]
} -result {1.130 1.130}

test row-band-pmos {PMOS band is the hand sum of the rules} -body {
    set band [expr {11 * 0.42 - 0.33 - (6 * 0.42 + 0.14 + 0.16 / 2)}]
    list [format %.3f $band] [format %.3f [::ebbs::row::band pmos]]
} -result {1.550 1.550}

test row-rules {the template's rule table holds the layout rules' values} -body {
    set wrong {}
    foreach {name value} {Gat.b 0.18 Gat.c 0.18 NW.c 0.31 NW.d 0.31 NW.e 0.24 pSD.i 0.30 pSD.j 0.30
                          pSD.d1 0.03 Cnt.a 0.16 Cnt.c 0.07 Cnt.e 0.14 Act.a 0.15 Act.b 0.21
                          M1.a 0.16 M1.b 0.18 V1.a 0.19 V1.c1 0.05} {
        if {abs([rule $name] - $value) > 1e-9} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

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

test row-limit-width-at {width exactly at the kit's minimum passes} -body {
    dict get [pairWidths 0.15 0.5] MN
} -result 0.150

test row-limit-width-under {width one grid step under the kit's minimum fails} -body {
    pairWidths 0.145 0.5
} -returnCodes error -match glob -result {device MN:*under the kit's minimum width*}

cleanupTests
