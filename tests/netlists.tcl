# Copy of NETLIST with the master write gate's devices (the channel from dg
# to m1, gated by the local clocks) turned off for good
proc shut_write_gate {netlist file} {
    set lines {}
    set shut 0
    foreach line [split [::ebbs::slurp "netlist" $netlist] \n] {
        if {[string match -nocase x* $line] && [llength $line] > 5
            && [lsort [lmap i {1 3} {lindex $line $i}]] eq {dg m1} && [lindex $line 2] in {clkn clkp}} {
            set off [expr {[string match *nmos* [lindex $line 5]] ? "VSS" : "VDD"}]
            set line [join [lreplace $line 2 2 $off]]
            incr shut
        }
        lappend lines $line
    }
    if {$shut != 2} {
        error "$netlist: $shut master write gate devices, not 2"
    }
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $file
}

# Copy of NETLIST with the five mux PMOS of a scan or enable flip-flop (the
# PMOS on the mux nets z and dg, other than the write gate) at WIDTH um
proc narrow_mux_pullup {netlist file width} {
    set lines {}
    set narrowed 0
    foreach line [split [::ebbs::slurp "netlist" $netlist] \n] {
        if {[string match -nocase x* $line] && [llength $line] > 5 && [string match *pmos* [lindex $line 5]]
            && ([lindex $line 1] in {z dg} || [lindex $line 3] in {z dg}) && [lindex $line 2] ni {clkn clkp}} {
            set line [regsub {\mw=\S+} $line "w=${width}u"]
            incr narrowed
        }
        lappend lines $line
    }
    if {$narrowed != 5} {
        error "$netlist: $narrowed mux PMOS, not 5"
    }
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $file
}
