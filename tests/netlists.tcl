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
