#!/usr/bin/env tclsh
# Write the reset-contention deck of a flip-flop from its topology file.
#   tclsh tcl/contention.tcl CELL ... ?-out DIR?
#   tclsh tcl/contention.tcl -check CELL ...

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

namespace eval ::ebbs::contention {
    variable clear_rise 1.0     ;# ns
    variable clock_edge 2.0     ;# ns
    variable inputs_final 3.0   ;# ns, CLK high
    variable clock_final 4.0    ;# ns
    variable clear_fall 5.0     ;# ns, RESET_B low copies only
    variable ramp 0.05          ;# ns
    variable window {100 200}   ;# us
    variable max_step 10        ;# us

    # Roles in a -flop function. Clock and clear are driven by their own
    # sequences, and every other input takes each static level.
    variable roles {clock data clear scan_in scan_enable enable}
}

# PINS

# Pins of a flip-flop by role: clock, clear, data, out, the other inputs in
# port order, and scan_in, scan_enable and enable where the cell has them
proc ::ebbs::contention::pins {topo} {
    variable roles
    set cell [dict get $topo name]
    set function [dict get $topo function]
    if {[dict size $function] != 1} {
        error "$cell: the contention deck needs exactly one output, not [dict size $function]"
    }
    set out [lindex [dict keys $function] 0]
    set spec [dict get $function $out]
    if {[lindex $spec 0] ne "-flop" || [llength $spec] != 2} {
        error "$cell: $out is not a flip-flop output"
    }
    set flop [lindex $spec 1]
    if {[llength $flop] % 2} {
        error "$cell: the -flop list of $out is not role and pin pairs"
    }
    dict for {role pin} $flop {
        if {$role eq "set"} {
            error "$cell: the contention deck has no set pin states yet ($pin)"
        }
        if {$role ni $roles} {
            error "$cell: unknown flip-flop role '$role'"
        }
        if {![dict exists $topo directions $pin] || [dict get $topo directions $pin] ne "input"} {
            error "$cell: $role pin $pin is not an input"
        }
    }
    foreach role {clock data} {
        if {![dict exists $flop $role]} {
            error "$cell: no $role pin"
        }
    }
    if {![dict exists $flop clear]} {
        error "$cell: no clear pin, so there is no reset to hold"
    }
    if {[dict exists $flop scan_in] != [dict exists $flop scan_enable]} {
        error "$cell: scan_in and scan_enable come as a pair"
    }

    set pins [dict merge $flop [dict create out $out]]
    set others {}
    set named [dict values $flop]
    foreach port [dict get $topo ports] {
        if {[dict get $topo directions $port] ne "input"} {
            continue
        }
        if {$port ni $named} {
            error "$cell: input $port has no role in the function of $out"
        }
        if {$port ne [dict get $flop clear]} {
            lappend others $port
        }
    }
    dict set pins others $others
    return $pins
}

# STATES

# Every level of the other inputs, the first pin the most significant
proc ::ebbs::contention::states {pins} {
    set others [dict get $pins others]
    set count [llength $others]
    set states {}
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set levels {}
        set i 0
        foreach pin $others {
            dict set levels $pin [expr {($n >> ($count - 1 - $i)) & 1}]
            incr i
        }
        lappend states $levels
    }
    return $states
}

proc ::ebbs::contention::state_name {levels} {
    set parts {}
    dict for {pin level} $levels {
        lappend parts [string tolower $pin]$level
    }
    return [join $parts _]
}

# Levels at the clock edge that store Q: the selected data pin carries it,
# the enable is high, and every other pin is already at its final level
proc ::ebbs::contention::load_levels {pins levels q} {
    set load $levels
    set data [dict get $pins data]
    if {[dict exists $pins scan_enable] && [dict get $levels [dict get $pins scan_enable]]} {
        set data [dict get $pins scan_in]
    }
    dict set load $data $q
    if {[dict exists $pins enable]} {
        dict set load [dict get $pins enable] 1
    }
    dict set load [dict get $pins clock] 0
    return $load
}

# SOURCES

proc ::ebbs::contention::ns {t} {
    return [format %gn $t]
}

# Net and PWL of one input of one copy
proc ::ebbs::contention::wave {pins pin load final mode} {
    variable clear_rise
    variable clock_edge
    variable inputs_final
    variable clock_final
    variable clear_fall
    variable ramp
    set name [string tolower $pin]

    if {$pin eq [dict get $pins clear]} {
        set points [list 0 0 [ns $clear_rise] 0 [ns [expr {$clear_rise + $ramp}]] {{vdd}}]
        if {$mode eq "reset"} {
            lappend points [ns $clear_fall] {{vdd}} [ns [expr {$clear_fall + $ramp}]] 0
        }
        return [list ${name}_$mode "PWL([join $points])"]
    }
    if {$pin eq [dict get $pins clock]} {
        set points [list 0 0 [ns $clock_edge] 0 [ns [expr {$clock_edge + $ramp}]] {{vdd}}]
        if {!$final} {
            lappend points [ns $clock_final] {{vdd}} [ns [expr {$clock_final + $ramp}]] 0
            return [list ${name}_low "PWL([join $points])"]
        }
        return [list ${name}_high "PWL([join $points])"]
    }
    switch -- $load$final {
        00 {return {0 ""}}
        11 {return {high {{vdd}}}}
        01 {return [list ${name}_rise "PWL(0 0 [ns $inputs_final] 0 [ns [expr {$inputs_final + $ramp}]] {vdd})"]}
        10 {return [list ${name}_fall "PWL(0 {vdd} [ns $inputs_final] {vdd} [ns [expr {$inputs_final + $ramp}]] 0)"]}
    }
}

# EXPRESSIONS

# Balanced min or max over NAMES, since ngspice's min and max take two
proc ::ebbs::contention::tree {how names} {
    if {![llength $names]} {
        error "tree: no names"
    }
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    set half [expr {([llength $names] + 1) / 2}]
    set left [tree $how [lrange $names 0 $half-1]]
    set right [tree $how [lrange $names $half end]]
    return "$how\($left, $right)"
}

# Comment lines of TEXT wrapped at 78 columns
proc ::ebbs::contention::comment {text} {
    set lines {}
    set line "*"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}

# DECK

proc ::ebbs::contention::deck {topo} {
    variable clear_rise
    variable clock_edge
    variable inputs_final
    variable clock_final
    variable clear_fall
    variable window
    variable max_step
    set cell [dict get $topo name]
    set pins [pins $topo]
    set clear [dict get $pins clear]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set others [dict get $pins others]

    # Copies: kind, state name, final levels, stored Q
    set copies {}
    foreach levels [states $pins] {
        lappend copies [list reset [state_name $levels] $levels 1]
    }
    foreach q {0 1} {
        foreach levels [states $pins] {
            lappend copies [list leak [state_name $levels]_q$q $levels $q]
        }
    }

    set sources {}
    set instances {}
    set supplies {}
    foreach copy $copies {
        lassign $copy mode state levels q
        set load [load_levels $pins $levels $q]
        set nets {}
        foreach port [dict get $topo ports] {
            if {$port eq [dict get $pins out]} {
                lappend nets q_${mode}_$state
            } elseif {$port eq "VDD"} {
                lappend nets vdd_${mode}_$state
            } elseif {$port eq "VSS"} {
                lappend nets 0
            } elseif {$port eq $clear} {
                lassign [wave $pins $port 1 1 $mode] net pwl
                dict set sources $net $pwl
                lappend nets $net
            } else {
                lassign [wave $pins $port [dict get $load $port] [dict get $levels $port] $mode] net pwl
                if {$net ne "0"} {
                    dict set sources $net $pwl
                }
                lappend nets $net
            }
        }
        lappend instances "x${mode}_$state [join $nets] $cell"
        lappend supplies "v${mode}_$state vdd_${mode}_$state 0 {vdd}"
    }

    set selected $data
    if {[dict exists $pins scan_enable]} {
        set selected "$data, or [dict get $pins scan_in] with [dict get $pins scan_enable] high,"
    }
    set enable ""
    if {[dict exists $pins enable]} {
        set enable " and [dict get $pins enable] is high"
    }
    set lines {}
    lappend lines "* Reset contention of $cell, generated by tcl/contention.tcl; do not edit"
    lappend lines ""
    lappend lines "* INPUT SEQUENCES"
    lappend lines [comment "$clear is low until [format %g $clear_rise] ns and the clock edge is at\
        [format %g $clock_edge] ns. At the edge $selected carries the stored value$enable, and every\
        other input is already at its final level. The inputs move to their final level at\
        [format %g $inputs_final] ns, while $clock is high, so the slave keeps what was clocked in.\
        $clock moves to its final level at [format %g $clock_final] ns. The $clear low copies store\
        a 1 and are cleared again at [format %g $clear_fall] ns."]
    set order high
    foreach pin [concat $clear $others] {
        foreach kind {leak reset low high rise fall} {
            lappend order [string tolower $pin]_$kind
        }
    }
    foreach net $order {
        if {[dict exists $sources $net]} {
            lappend lines "v$net $net 0 [dict get $sources $net]"
        }
    }

    lappend lines "" "* $clear LOW"
    lappend lines {*}[lsearch -all -inline -glob $instances xreset_*] {*}[lsearch -all -inline -glob $supplies vreset_*]
    lappend lines "" "* $clear HIGH, THE LEAKAGE REFERENCE"
    lappend lines {*}[lsearch -all -inline -glob $instances xleak_*] {*}[lsearch -all -inline -glob $supplies vleak_*]

    lassign $window from to
    set from ${from}u
    set to ${to}u
    lappend lines "" "* Q BANDS"
    lappend lines [comment "Over the late window each band sweeps from a tenth of the supply inside its\
        rail to a tenth outside it. A Q within a tenth of its rail is met once and a Q farther off is\
        never met, so its measure fails and takes the Q figures with it."]
    lappend lines "vtop top 0 PWL(0 {0.9*vdd} $from {0.9*vdd} $to {1.1*vdd})"
    lappend lines "vbottom bottom 0 PWL(0 {0.1*vdd} $from {0.1*vdd} $to {-0.1*vdd})"
    lappend lines ""
    lappend lines [comment "The stack nodes between two off devices settle over tens of microseconds, so\
        the run is long and its step may grow to $max_step us. Gear integration is used because the\
        trapezoidal rule rings on those nodes at such steps, which moves the late averages by many\
        times the leakage."]
    lappend lines ".options method=gear"

    lappend lines "" ".control" "tran 1n $to 0 ${max_step}u"
    lappend lines "" "* SUPPLY CURRENT, LATE WINDOW"
    set reset_currents {}
    set leak_currents {}
    foreach copy $copies {
        lassign $copy mode state
        lappend lines "meas tran i_${mode}_$state avg i(v${mode}_$state) from=$from to=$to"
        if {$mode eq "reset"} {
            lappend reset_currents i_${mode}_$state
        } else {
            lappend leak_currents i_${mode}_$state
        }
    }
    lappend lines "" "* HELD Q"
    set low_levels {}
    set high_levels {}
    foreach copy $copies {
        lassign $copy mode state levels q
        set band [expr {$mode eq "leak" && $q ? "top" : "bottom"}]
        lappend lines "meas tran level_${mode}_$state find v(q_${mode}_$state) when v(q_${mode}_$state)=v($band) from=$from"
        if {$band eq "top"} {
            lappend high_levels level_${mode}_$state
        } else {
            lappend low_levels level_${mode}_$state
        }
    }

    lappend lines "" "* FIGURES"
    lappend lines "let reset_current_na = -1e9 * [tree min $reset_currents]"
    lappend lines "let leakage_na = -1e9 * [tree min $leak_currents]"
    lappend lines "let ratio = reset_current_na / leakage_na"
    lappend lines "let q_low_max = [tree max $low_levels]"
    lappend lines "let q_high_min = [tree min $high_levels]"
    foreach figure {reset_current_na leakage_na ratio q_low_max q_high_min} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# FILES

proc ::ebbs::contention::path {cell} {
    return [file join $::ebbs::root benches reset_contention_$cell.sp]
}

proc ::ebbs::contention::write {cell {file ""} {topology ""}} {
    if {$file eq ""} {
        set file [path $cell]
    }
    set text [deck [::ebbs::topology::load $cell $topology]]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
    return $file
}

# A committed deck must be exactly what the generator writes today
proc ::ebbs::contention::check {cell {file ""} {topology ""}} {
    if {$file eq ""} {
        set file [path $cell]
    }
    set want [split [deck [::ebbs::topology::load $cell $topology]] \n]
    set have [split [::ebbs::slurp "contention deck of $cell" $file] \n]
    set n [expr {max([llength $want], [llength $have])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $want $i] ne [lindex $have $i]} {
            error "$file differs from tcl/contention.tcl at line [expr {$i + 1}]: regenerate it"
        }
    }
    return
}

proc ::ebbs::contention::main {argv} {
    set usage "usage: tclsh tcl/contention.tcl ?-check? CELL ... ?-out DIR?"
    set cells {}
    set out ""
    set checking 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        switch -- $arg {
            -check {set checking 1}
            -out {
                incr i
                if {$i >= [llength $argv]} {
                    puts stderr $usage
                    exit 2
                }
                set out [lindex $argv $i]
            }
            default {
                if {[string match -* $arg]} {
                    puts stderr $usage
                    exit 2
                }
                lappend cells $arg
            }
        }
    }
    if {![llength $cells] || ($checking && $out ne "")} {
        puts stderr $usage
        exit 2
    }

    set failed 0
    foreach cell $cells {
        set file [expr {$out eq "" ? "" : [file join $out reset_contention_$cell.sp]}]
        if {$checking} {
            set status [catch {check $cell} message]
        } else {
            set status [catch {write $cell $file} message]
        }
        if {$status} {
            puts stderr $message
            set failed 1
        } elseif {!$checking} {
            puts $message
        }
    }
    exit $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ebbs::contention::main $::argv
}
