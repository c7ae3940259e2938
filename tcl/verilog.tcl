# Verilog models from the function in the topology file.

namespace eval ::ebbs::verilog {
    # Table point of the specify values (second slew, second load)
    variable slew_index 1
    variable load_index 1
}

# LIBERTY is a library parsed by ::ebbs::liberty::parse or a file name
proc ::ebbs::verilog::text {topo {header ""} {liberty ""}} {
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
    set specify {}
    if {$liberty ne ""} {
        set specify [specify $topo $liberty $signals]
    }
    set timescale [expr {[llength $specify] ? "1ns/1ps" : "1ns/10ps"}]
    lappend lines "`timescale $timescale" "`celldefine"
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
    lappend lines {*}$specify "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc ::ebbs::verilog::flop {output spec} {
    foreach key [dict keys $spec] {
        if {$key ni {clock data clear set scan_in scan_enable enable}} {
            error "flop $output: unknown key '$key'"
        }
    }
    foreach key {clock data} {
        if {![dict exists $spec $key]} {
            error "flop $output: no $key"
        }
    }
    if {[dict exists $spec scan_in] != [dict exists $spec scan_enable]} {
        error "flop $output: scan_in and scan_enable come together"
    }
    if {[dict exists $spec scan_in] && [dict exists $spec enable]} {
        error "flop $output: scan and enable together"
    }
    set clock [dict get $spec clock]
    set next [dict get $spec data]
    if {[dict exists $spec scan_enable]} {
        set next "[dict get $spec scan_enable] ? [dict get $spec scan_in] : $next"
    }
    if {[dict exists $spec enable]} {
        set next "[dict get $spec enable] ? $next : state"
    }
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
        lappend body "    state <= $next;"
    } else {
        lappend body "    else state <= $next;"
    }
    return [list "  reg state;" "  always @([join $events { or }])" {*}$body "  assign $output = state;"]
}

proc ::ebbs::verilog::write {topo file header {liberty ""}} {
    set text [text $topo $header $liberty]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# SPECIFY BLOCK

proc ::ebbs::verilog::specify {topo liberty signals} {
    if {[llength $liberty] == 1} {
        set liberty [::ebbs::liberty::read $liberty]
    }
    set name [dict get $topo name]
    set cell [::ebbs::liberty::cell $liberty $name]
    foreach pin [::ebbs::liberty::pin_names $cell] {
        if {$pin ni $signals} {
            error "cell $name: Liberty pin $pin is not a port"
        }
    }
    set data ""
    foreach ff [::ebbs::liberty::groups $cell ff] {
        set state ""
        foreach pinName [::ebbs::liberty::pin_names $cell] {
            if {[::ebbs::liberty::attribute [::ebbs::liberty::pin $cell $pinName] function ""] eq "IQ"} {
                set state $pinName
            }
        }
        set data [expression [::ebbs::liberty::attribute $ff next_state] $state]
    }

    set paths {}
    set checks {}
    set limits {}
    foreach pinName [::ebbs::liberty::pin_names $cell] {
        set pin [::ebbs::liberty::pin $cell $pinName]
        set inverted [expr {[::ebbs::liberty::attribute $pin function ""] in {IQN !IQ}}]
        set polarity [expr {$inverted ? "-:" : "+:"}]
        foreach timing [::ebbs::liberty::timing $pin] {
            set related [::ebbs::liberty::attribute $timing related_pin]
            set type [::ebbs::liberty::attribute $timing timing_type combinational]
            set sense [::ebbs::liberty::attribute $timing timing_sense ""]
            switch -- $type {
                combinational {
                    lassign [delays $timing cell_rise cell_fall] rise fall
                    lappend paths "    ($related => $pinName) = ($rise, $fall);"
                }
                rising_edge - falling_edge {
                    if {$data eq ""} {
                        error "cell $name: $type arc on $pinName without an ff group"
                    }
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    lassign [delays $timing cell_rise cell_fall] rise fall
                    lappend paths "    ($edge $related => ($pinName $polarity $data)) = ($rise, $fall);"
                }
                clear - preset {
                    # An active-low pin (positive unate) acts on its falling edge
                    set edge [expr {$sense eq "positive_unate" ? "negedge" : "posedge"}]
                    set high [expr {($type eq "preset") != $inverted}]
                    set table [expr {$high ? "cell_rise" : "cell_fall"}]
                    set value [lindex [delays $timing $table $table] 0]
                    lappend paths "    ($edge $related => ($pinName +: 1'b$high)) = ($value, $value);"
                }
                min_pulse_width {
                    foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
                        if {[llength [::ebbs::liberty::groups $timing $table]]} {
                            lappend checks "    \$width($edge $pinName, [check $timing $table]);"
                        }
                    }
                }
                default {
                    if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind clock]} {
                        error "cell $name: pin $pinName has an unknown timing type $type"
                    }
                    set clockEdge [expr {$clock eq "rising" ? "posedge" : "negedge"}]
                    foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
                        if {[llength [::ebbs::liberty::groups $timing $table]]} {
                            dict set limits [list $pinName $related $clockEdge $edge] $kind [check $timing $table]
                        }
                    }
                }
            }
        }
    }

    # The argument order is that of IEEE 1364. $setuphold and $hold take the
    # clock event first, $setup and the recovery checks the other pin first.
    set pairs {}
    dict for {key pair} $limits {
        lassign $key pinName related clockEdge edge
        set clock "$clockEdge $related"
        set event "$edge $pinName"
        if {[dict exists $pair setup] && [dict exists $pair hold]} {
            lappend pairs "    \$setuphold($clock, $event, [dict get $pair setup], [dict get $pair hold]);"
        } elseif {[dict exists $pair setup]} {
            lappend pairs "    \$setup($event, $clock, [dict get $pair setup]);"
        } elseif {[dict exists $pair hold]} {
            lappend pairs "    \$hold($clock, $event, [dict get $pair hold]);"
        }
        if {[dict exists $pair recovery] && [dict exists $pair removal]} {
            lappend pairs "    \$recrem($event, $clock, [dict get $pair recovery], [dict get $pair removal]);"
        } else {
            foreach kind {recovery removal} {
                if {[dict exists $pair $kind]} {
                    lappend pairs "    \$${kind}($event, $clock, [dict get $pair $kind]);"
                }
            }
        }
    }
    set checks [concat $pairs $checks]

    if {![llength $paths] && ![llength $checks]} {
        return {}
    }
    return [list "  specify" {*}$paths {*}$checks "  endspecify"]
}

# Rise and fall values of a delay arc; a missing edge takes the other's value
proc ::ebbs::verilog::delays {timing rise fall} {
    set values {}
    foreach table [list $rise $fall] {
        if {[llength [::ebbs::liberty::groups $timing $table]]} {
            lappend values [point [::ebbs::liberty::table $timing $table]]
        } else {
            lappend values ""
        }
    }
    lassign $values r f
    if {$r eq "" && $f eq ""} {
        error "timing of [::ebbs::liberty::attribute $timing related_pin]: no $rise or $fall table"
    }
    return [list [expr {$r eq "" ? $f : $r}] [expr {$f eq "" ? $r : $f}]]
}

# A constraint value; both indexes of a 2-D constraint table are slews
proc ::ebbs::verilog::check {timing table} {
    variable slew_index
    return [point [::ebbs::liberty::table $timing $table] $slew_index]
}

# Value at the fixed table point in ns with 1 ps resolution; an index
# shorter than the point gives its last entry
proc ::ebbs::verilog::point {table {column ""}} {
    variable slew_index
    variable load_index
    if {$column eq ""} {
        set column $load_index
    }
    set rows [dict get $table values]
    set row [lindex $rows [expr {min($slew_index, [llength $rows] - 1)}]]
    set value [lindex $row [expr {min($column, [llength $row] - 1)}]]
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

# Liberty next_state expression as a Verilog expression; the state IQ is
# read at the output STATE that carries it
proc ::ebbs::verilog::expression {text {state ""}} {
    if {![regexp {^[A-Za-z0-9_!&|^*+() ]+$} $text]} {
        error "next_state '$text': not a simple Liberty expression"
    }
    set text [string map {* & + |} [string trim $text]]
    if {[regexp {\mIQN?\M} $text]} {
        if {$state eq ""} {
            error "next_state '$text': IQ is read, but no output carries it"
        }
        set text [regsub -all {\mIQN\M} $text "!$state"]
        set text [regsub -all {\mIQ\M} $text $state]
    }
    return [expr {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text] ? $text : "($text)"}]
}
