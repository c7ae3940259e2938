package require Tcl 8.6
package provide ebbs 0.1

namespace eval ::ebbs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Whole text of a cell's source file; WHAT names it in the error
proc ::ebbs::slurp {what file} {
    if {![file readable $file]} {
        error "$what: cannot read $file"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

# Every combination of levels 0 and 1 of NETS, each a dict, the first net
# slowest
proc ::ebbs::combinations {nets} {
    set list [list {}]
    foreach net $nets {
        set next {}
        foreach state $list {
            foreach level {0 1} {
                lappend next [dict merge $state [list $net $level]]
            }
        }
        set list $next
    }
    return $list
}

# The library's cells, from the [library] table of signoff/ebbs.toml, which
# is the one place that lists them
proc ::ebbs::cells {{file ""}} {
    if {$file eq ""} {
        set file [file join $::ebbs::root signoff ebbs.toml]
    }
    set section ""
    foreach line [split [slurp "cell list" $file] \n] {
        set line [string trim $line]
        if {[regexp {^\[+([^\]]+)\]+$} $line -> section]} {
            continue
        }
        if {$section eq "library" && [regexp {^cells\s*=\s*\[(.*)\]$} $line -> list]} {
            set cells {}
            foreach item [split $list ,] {
                set item [string trim $item]
                if {![regexp {^"([A-Za-z][A-Za-z0-9_]*)"$} $item -> cell]} {
                    error "cell list ($file): '$item' is not a quoted cell name"
                }
                lappend cells $cell
            }
            if {![llength $cells]} {
                error "cell list ($file): the list is empty"
            }
            return $cells
        }
    }
    error "cell list ($file): no cells = \[...\] line in \[library\]"
}

# The flip-flops among them
proc ::ebbs::flops {{file ""}} {
    set flops {}
    foreach cell [cells $file] {
        if {[::ebbs::topology::is_flop [::ebbs::topology::load $cell]]} {
            lappend flops $cell
        }
    }
    return $flops
}

source [file join $::ebbs::root template row.tcl]
foreach part {placement topology sizing cdl verilog liberty spice energy charac margins functional writes} {
    source [file join $::ebbs::root tcl $part.tcl]
}
unset part
