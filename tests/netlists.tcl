# Extracted netlist of CELL from the library stage
proc extracted {cell} {
    set file [file join $::root build extracted $cell.spice]
    if {![file exists $file]} {
        error "no build/extracted/$cell.spice; make library extracts it"
    }
    return $file
}

# Copy of NETLIST in FILE with EDIT, a lambda of the line, applied to each
# device line that MATCH accepts; EXPECT such lines, each one of WHAT
proc edit_devices {netlist file expect what match edit} {
    set lines {}
    set count 0
    foreach line [split [::ebbs::slurp "netlist" $netlist] \n] {
        if {[string match -nocase x* $line] && [llength $line] > 5 && [apply $match $line]} {
            set line [apply $edit $line]
            incr count
        }
        lappend lines $line
    }
    if {$count != $expect} {
        error "$netlist: $count $what, not $expect"
    }
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $file
}

# Copy of NETLIST with the master write gate's devices (the channel from dg
# to m1, gated by the local clocks) turned off for good
proc shut_write_gate {netlist file} {
    edit_devices $netlist $file 2 "master write gate devices" {line {
        expr {[lsort [lmap i {1 3} {lindex $line $i}]] eq {dg m1} && [lindex $line 2] in {clkn clkp}}
    }} {line {
        set off [expr {[string match *nmos* [lindex $line 5]] ? "VSS" : "VDD"}]
        join [lreplace $line 2 2 $off]
    }}
}

# Copy of NETLIST with the five mux PMOS of a scan or enable flip-flop (the
# PMOS on the mux nets z and dg, other than the write gate) at WIDTH um
proc narrow_mux_pullup {netlist file width} {
    edit_devices $netlist $file 5 "mux PMOS" {line {
        expr {[string match *pmos* [lindex $line 5]] && ([lindex $line 1] in {z dg} || [lindex $line 3] in {z dg})
            && [lindex $line 2] ni {clkn clkp}}
    }} [list line [format {regsub {\mw=\S+} $line w=%su} $width]]
}
