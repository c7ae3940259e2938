package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs

# The layout procedures run inside Magic; the strip arithmetic of a pass
# needs none of its commands.
source [file join $root tcl layout.tcl]

# Gates at 1.0 and 2.0 um, and the strip of a 1.0 um PMOS and a 0.74 um NMOS
array set ::ebbs::layout::dev {
    MA {kind pmos x 1.0 w 1.0}
    MB {kind pmos x 2.0 w 1.0}
}
set pmosStrip [list [expr {$::ebbs::row::pmos_band_top - 1.0 + $::ebbs::row::rule(Cnt.c)}] [expr {$::ebbs::row::pmos_band_top - $::ebbs::row::rule(Cnt.c)}]]
set nmosStrip [list [expr {$::ebbs::row::nmos_band_bottom + $::ebbs::row::rule(Cnt.c)}] [expr {$::ebbs::row::nmos_band_bottom + 0.74 - $::ebbs::row::rule(Cnt.c)}]]
set keep [expr {$::ebbs::row::rule(M1.a) / 2.0 + $::ebbs::row::rule(M1.b)}]

proc strip {kind net x y1 y2 passes} {
    set ::ebbs::layout::passes $passes
    lmap y [::ebbs::layout::cleared $kind $net $x $y1 $y2] {format %.3f $y}
}

test layout-1.1 {a PMOS strip of another net under a pass starts M1.b above the wire} -body {
    expr {[lindex [strip pmos z 1.5 {*}$pmosStrip {{pmos 8 dg MA MB}}] 0] == [format %.3f [expr {[::ebbs::row::track 8] + $keep}]]}
} -result 1

test layout-1.2 {the wire's own net keeps its whole strip} -body {
    expr {[strip pmos dg 1.5 {*}$pmosStrip {{pmos 8 dg MA MB}}] eq [lmap y $pmosStrip {format %.3f $y}]}
} -result 1

test layout-1.3 {a strip at a pass's end gate is shortened and one just past it is not} -body {
    list [expr {[strip pmos z 2.0 {*}$pmosStrip {{pmos 8 dg MA MB}}] ne [lmap y $pmosStrip {format %.3f $y}]}] \
        [expr {[strip pmos z 2.005 {*}$pmosStrip {{pmos 8 dg MA MB}}] eq [lmap y $pmosStrip {format %.3f $y}]}]
} -result {1 1}

test layout-1.4 {an NMOS strip under a pass ends M1.b below the wire, and a PMOS pass leaves it} -body {
    list [expr {[lindex [strip nmos z 1.5 {*}$nmosStrip {{nmos 2 dg MA MB}}] 1] == [format %.3f [expr {[::ebbs::row::track 2] - $keep}]]}] \
        [expr {[strip nmos z 1.5 {*}$nmosStrip {{pmos 8 dg MA MB}}] eq [lmap y $nmosStrip {format %.3f $y}]}]
} -result {1 1}

test layout-1.5 {of two passes the one nearer the rail sets the strip, in either order} -body {
    set a [strip pmos z 1.5 {*}$pmosStrip {{pmos 8 dg MA MB} {pmos 9 s1 MA MB}}]
    set b [strip pmos z 1.5 {*}$pmosStrip {{pmos 9 s1 MA MB} {pmos 8 dg MA MB}}]
    list [expr {$a eq $b}] [expr {[lindex $a 0] == [format %.3f [expr {[::ebbs::row::track 9] + $keep}]]}]
} -result {1 1}

test layout-1.6 {a strip left just one contact tall passes and one just shorter fails} -body {
    set low [expr {[::ebbs::row::track 8] + $keep}]
    set fits [expr {$low + $::ebbs::row::rule(Cnt.a)}]
    list [expr {[strip pmos z 1.5 [lindex $pmosStrip 0] $fits {{pmos 8 dg MA MB}}] eq [lmap y [list $low $fits] {format %.3f $y}]}] \
        [catch {strip pmos z 1.5 [lindex $pmosStrip 0] [expr {$fits - 0.005}] {{pmos 8 dg MA MB}}} message] $message
} -result {1 1 {the pmos contact of z at 1.5 leaves no room for a contact under the dg wire on track 8}}

test layout-1.7 {a pass that names a device not yet placed fails} -body {
    strip pmos z 1.5 {*}$pmosStrip {{pmos 8 dg MA MQ}}
} -returnCodes error -match glob -result {*MQ*}

cleanupTests
