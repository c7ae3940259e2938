package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases]

proc caseFile {name} {
    file join $::cases $name
}

proc pairCdl {} {
    set topo [::ebbs::topology::load PAIR [caseFile pair.topology.tcl]]
    set sizing [::ebbs::sizing::load PAIR [caseFile pair.sizing.tcl]]
    ::ebbs::cdl::text $topo [::ebbs::sizing::widths $topo $sizing]
}

# Device line of DEV split into fields
proc deviceLine {text dev} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $dev} {
            return $line
        }
    }
    error "no line for $dev"
}

# NETLIST TEXT
test cdl-port-order {subcircuit line keeps the port order of the cell line} -body {
    regexp -line -inline {^\.SUBCKT .*$} [pairCdl]
} -result {{.SUBCKT PAIR Y VDD A VSS}}

test cdl-snapped-width {0.4237 um is written as 0.425 um} -body {
    lindex [deviceLine [pairCdl] MN] 6
} -result w=0.425u

test cdl-grid {every width is on the 0.005 um grid} -body {
    regexp -all -inline {\mw=[0-9.]+u} [pairCdl]
} -result {w=0.425u w=0.610u}

test cdl-no-multiplier {no m= is written} -body {
    regexp -nocase {\mm\s*=} [pairCdl]
} -result 0

test cdl-models {devices use the low-voltage kit models} -body {
    set text [pairCdl]
    list [lindex [deviceLine $text MN] 5] [lindex [deviceLine $text MP] 5]
} -result {sg13_lv_nmos sg13_lv_pmos}

# GARBLED SIZING
proc garbled {name} {
    set topo [::ebbs::topology::load PAIR [caseFile pair.topology.tcl]]
    set sizing [::ebbs::sizing::load PAIR [caseFile garbled/$name.sizing.tcl]]
    ::ebbs::cdl::text $topo [::ebbs::sizing::widths $topo $sizing]
}

test cdl-sizing-fields {a line with two fields fails} -body {
    garbled fields
} -returnCodes error -match glob -result {*line 2 is not 'width|taper NAME VALUE'*}

test cdl-sizing-entry {an unknown entry fails} -body {
    garbled entry
} -returnCodes error -match glob -result {*line 2: unknown entry 'length'}

test cdl-sizing-number {a value that is not a number fails} -body {
    garbled number
} -returnCodes error -match glob -result {*line 2: 'wide' is not a positive number}

test cdl-sizing-twice {a value given twice fails} -body {
    garbled twice
} -returnCodes error -match glob -result {*line 3: wn given twice}

test cdl-sizing-missing {a width that a device needs must be given} -body {
    garbled missing
} -returnCodes error -result {sizing has no width 'wp'}

# TAPER RANGE
proc nand2Widths {sizing} {
    set topo [::ebbs::topology::load NAND2 [caseFile nand2.topology.tcl]]
    ::ebbs::sizing::widths $topo [::ebbs::sizing::load NAND2 [caseFile $sizing.sizing.tcl]]
}

test cdl-taper-low {taper under 0.5 fails} -body {
    nand2Widths nand2_steep
} -returnCodes error -result {stack pull_down: taper 0.45 is outside 0.5 to 1}

test cdl-taper-high {taper over 1 fails} -body {
    nand2Widths nand2_flared
} -returnCodes error -result {stack pull_down: taper 1.2 is outside 0.5 to 1}

cleanupTests
