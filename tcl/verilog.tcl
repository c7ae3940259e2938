# Verilog models from the function in the topology file.

namespace eval ::ebbs::verilog {}

proc ::ebbs::verilog::text {topo {header ""}} {
    set name [dict get $topo name]
    set signals {}
    foreach port [dict get $topo ports] {
        if {[dict get $topo directions $port] ne "supply"} {
            lappend signals $port
        }
    }
    set lines {}
    if {$header ne ""} {
        lappend lines "// $header"
    }
    lappend lines "`timescale 1ns/10ps" "`celldefine"
    lappend lines "module $name ([join $signals {, }]);"
    foreach port $signals {
        lappend lines "  [dict get $topo directions $port] $port;"
    }
    dict for {output spec} [dict get $topo function] {
        switch -- [lindex $spec 0] {
            -logic {
                lappend lines "  assign $output = [lindex $spec 1];"
            }
            -flop {
                lappend lines {*}[flop $output [lindex $spec 1]]
            }
            default {
                error "function of $output: unknown form '[lindex $spec 0]'"
            }
        }
    }
    foreach port $signals {
        if {[dict get $topo directions $port] eq "output" && ![dict exists $topo function $port]} {
            error "cell $name: output $port has no function"
        }
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc ::ebbs::verilog::flop {output spec} {
    foreach key [dict keys $spec] {
        if {$key ni {clock data clear set}} {
            error "flop $output: unknown key '$key'"
        }
    }
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set events [list "posedge $clock"]
    set body {}
    set first if
    # clear wins over set, as in the cells
    foreach {key value} {clear 1'b0 set 1'b1} {
        if {[dict exists $spec $key]} {
            set pin [dict get $spec $key]
            lappend events "negedge $pin"
            lappend body "    $first (!$pin) state <= $value;"
            set first "else if"
        }
    }
    if {$first eq "if"} {
        lappend body "    state <= $data;"
    } else {
        lappend body "    else state <= $data;"
    }
    return [list "  reg state;" "  always @([join $events { or }])" {*}$body "  assign $output = state;"]
}

proc ::ebbs::verilog::write {topo file header} {
    set fh [open $file w]
    puts -nonewline $fh [text $topo $header]
    close $fh
}
