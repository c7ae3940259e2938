package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
source [file join $root tcl compare.tcl]

# KIT BOUNDS
test compare-bound-over {a cell above the kit's figure at one corner does not meet the bound} -body {
    ::ebbs::compare::bound_sentence DFFR_X1 {worst setup time} ps %.0f {{tt 331.2 167.0} {ss 280.0 284.4}}
} -result "The worst setup time of DFFR_X1 is above the kit's at tt (331 ps against 167 ps),\n  so the bound is not met."

test compare-bound-both {a cell above the kit's figure at both corners names both} -body {
    ::ebbs::compare::bound_sentence DFFR_X1 {worst clock-to-Q} ps %.0f {{tt 244.2 160.0} {ss 394.0 253.0}}
} -result "The worst clock-to-Q of DFFR_X1 is above the kit's at tt (244 ps against 160 ps) and ss (394 ps against 253 ps),\n  so the bound is not met."

test compare-bound-under {a cell under the kit's figure at both corners keeps the bound} -body {
    ::ebbs::compare::bound_sentence DFFR_X1 {energy at 10% activity} fJ %.2f {{tt 26.87 33.10} {ss 31.40 37.02}}
} -result "The energy at 10% activity of DFFR_X1 is not above the kit's at either corner."

test compare-bound-equal {a figure equal to the kit's is not above it} -body {
    ::ebbs::compare::bound_sentence DFFR_X1 {worst setup time} ps %.0f {{tt 167.0 167.0} {ss 284.0 284.0}}
} -result "The worst setup time of DFFR_X1 is not above the kit's at either corner."

cleanupTests
