package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs

# TEMPLATE NUMBERS
set templateNames {
    height track_pitch site_width m2_offset rail_width rail_inside well_edge
    nwell_top psd_edge nmos_band_bottom nmos_band_top pmos_band_bottom
    pmos_band_top nmos_band pmos_band wiring_allowance well_gap pin_length
    contacted_pitch uncontacted_pitch stepped_pitch dogbone_pitch head_clearance
    head_corner_pitch head_pitch wire_pass strap_tolerance nwell_overhang psd_overhang
}

proc templateValues {} {
    set values {}
    foreach name $::templateNames {
        lappend values [set ::ebbs::row::$name]
    }
    for {set k 1} {$k <= 10} {incr k} {
        lappend values [::ebbs::row::track $k]
    }
    return $values
}

# Every way a value can be written as a decimal (4.62, 4.620, .42). A
# whole-number spelling is left out because it would match every count
# and index in the sources.
proc spellings {value} {
    set out {}
    foreach fmt {%.3f %.2f %.1f} {
        set s [format $fmt $value]
        if {abs($s - $value) < 1e-9} {
            lappend out $s
        }
    }
    set trimmed [string trimright [string trimright [format %.3f $value] 0] .]
    if {[string first . $trimmed] >= 0} {
        lappend out $trimmed
    }
    foreach s $out {
        if {[string match 0.* $s]} {
            lappend out [string range $s 1 end]
        }
    }
    return [lsort -unique $out]
}

set templateSpellings {}
foreach value [templateValues] {
    foreach s [spellings $value] {
        dict set templateSpellings $s $value
    }
}

# SCAN
# Hits of TEXT as NAME:LINE: TOKEN. A token is a whole number, so 0.42
# inside 10.42 or 0.425 is not a hit.
proc literalHits {name text} {
    set hits {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        foreach token [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $line] {
            if {[dict exists $::templateSpellings $token]} {
                lappend hits "$name:$lineno: $token"
            }
        }
    }
    return $hits
}

proc fileHits {path} {
    set fh [open [file join $::root $path]]
    set text [read $fh]
    close $fh
    literalHits $path $text
}

# Sizing and topology files are not scanned, because a device width there
# may equal a template number on purpose.
proc scannedFiles {} {
    set files {}
    foreach pattern {tcl/*.tcl tcl/*.py cells/*/layout.tcl Makefile} {
        foreach path [lsort [glob -nocomplain -directory $::root $pattern]] {
            lappend files [string range $path [string length $::root/] end]
        }
    }
    set pending [glob -nocomplain -type d -directory $::root block]
    while {[llength $pending]} {
        set pending [lassign $pending dir]
        foreach path [lsort [glob -nocomplain -type f -directory $dir *]] {
            lappend files [string range $path [string length $::root/] end]
        }
        lappend pending {*}[glob -nocomplain -type d -directory $dir *]
    }
    return $files
}

# SCANNER
test literals-spellings {a value is matched in each decimal spelling} -body {
    list [spellings 4.620] [spellings 0.42] [spellings 2.1]
} -result {{4.62 4.620} {.42 .420 0.42 0.420} {2.1 2.10 2.100}}

test literals-whole-token {only whole numbers are hits} -body {
    set height [format %.3f $::ebbs::row::height]
    set text "set a $height\nset b 1$height\nset c ${height}5\nset d -$height\nset e ${height}e-3"
    literalHits text $text
} -result [list "text:1: [format %.3f $::ebbs::row::height]" "text:4: [format %.3f $::ebbs::row::height]"]

test literals-sources {the scan covers the package and the cell layouts} -body {
    set files [scannedFiles]
    list [expr {"tcl/layout.tcl" in $files}] [expr {"Makefile" in $files}] \
        [llength [lsearch -all -glob $files cells/*/layout.tcl]]
} -result [list 1 1 [llength [glob -nocomplain -directory $root cells/*/layout.tcl]]]

# SOURCES
foreach path [scannedFiles] {
    test literals-$path "no template number in $path" -body [list fileHits $path] -result {}
}

cleanupTests
