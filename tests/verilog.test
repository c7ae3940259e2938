package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ebbs
set cases [file join $here cases]

proc verilogOf {cell {file ""}} {
    ::ebbs::verilog::text [::ebbs::topology::load $cell $file]
}

# COMBINATIONAL
test verilog-inverter {INV_X1 is a single assign} -body {
    regexp -line -inline {^\s*assign .*$} [verilogOf INV_X1]
} -result {{  assign Y = ~A;}}

# FLIP-FLOP
test verilog-dffr-events {DFFR_X1 is clocked on CLK and cleared by RESET_B} -body {
    regexp -line -inline {always @\(.*\)} [verilogOf DFFR_X1]
} -result {{always @(posedge CLK or negedge RESET_B)}}

test verilog-dffr-clear {DFFR_X1 clears while RESET_B is low and loads D otherwise} -body {
    set text [verilogOf DFFR_X1]
    list [regexp {if \(!RESET_B\) state <= 1'b0;} $text] \
        [regexp {else state <= D;} $text] \
        [regexp {assign Q = state;} $text]
} -result {1 1 1}

# MISSING FUNCTION
test verilog-no-function {an output with no function fails} -body {
    verilogOf NOFUNCTION [file join $::cases no_function.topology.tcl]
} -returnCodes error -result {cell NOFUNCTION: output Y has no function}

cleanupTests
