# Schematic netlists, written from topology and sizing only.

namespace eval ::ebbs::cdl {}

proc ::ebbs::cdl::text {topo widths {header ""}} {
    set name [dict get $topo name]
    set lines {}
    if {$header ne ""} {
        lappend lines "* $header"
    }
    lappend lines ".SUBCKT $name [join [dict get $topo ports]]"
    set info {}
    foreach port [dict get $topo ports] {
        lappend info "$port:[string map {input I output O supply B} [dict get $topo directions $port]]"
    }
    lappend lines "*.PININFO [join $info]"
    foreach dev [dict get $topo order] {
        set d [dict get $topo devices $dev]
        set model [dict get $::ebbs::topology::models [dict get $d kind]]
        set w [dict get $widths $dev]
        lappend lines [format "%s %s %s %s %s %s w=%.3fu l=%.3fu" $dev \
            [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
            $model $w $::ebbs::row::gate_length]
    }
    lappend lines ".ENDS $name"
    return [join $lines \n]\n
}

proc ::ebbs::cdl::write {topo widths file header} {
    set fh [open $file w]
    puts -nonewline $fh [text $topo $widths $header]
    close $fh
}
