# Stand-in for `tcl/loop.tcl -point` in the loop's tests: figures from a
# formula of the widths, written as the loop's point writes them.
#   tclsh fake_point.tcl -point CELL DIR PARAM=VALUE ...
# EBBS_FAKE=fail makes a point with keeper_p 0.300 run a deck with no
# model, EBBS_FAKE=slow gives a clock-to-Q no point can meet.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. tcl]
package require ebbs

lassign $argv - cell dir
set sizing [::ebbs::sizing::load $cell]
foreach word [lrange $argv 3 end] {
    lassign [split $word =] param value
    dict set sizing $param value $value
}
proc w {name} {dict get $::sizing $name value}
set mode [expr {[info exists env(EBBS_FAKE)] ? $env(EBBS_FAKE) : ""}]
file mkdir $dir
set topo [::ebbs::topology::load $cell]
::ebbs::cdl::write $topo [::ebbs::sizing::widths $topo $sizing] [file join $dir $cell.cdl] "stand-in point"

if {$mode eq "fail" && abs([w keeper_p] - 0.3) < 1e-9} {
    set task [::ebbs::spice::task $dir nomodel [::ebbs::slurp deck [file join $here no_model.sp]]]
    ::ebbs::spice::pool [list $task] 1
}

# energy rises with every width, so the least energy sits on the bounds
set energy 0.0
dict for {name entry} $sizing {
    if {[dict get $entry what] eq "width"} {
        set energy [expr {$energy + [dict get $entry value]}]
    }
}
set slow [expr {$mode eq "slow" ? 10.0 : 1.0}]
set writes [expr {[w write] >= 0.2}]
set figures {}
foreach corner {tt ss sf fs} factor {100 160 100 100} {
    set f [dict create write_margin [format %.6g [expr {0.3 - [w keeper_p]}]] write_margin_at fake]
    if {$corner in {tt ss}} {
        dict set f functional $writes
        dict set f hold_strength [expr {100 * [w keeper_p]}]
        if {$writes} {
            dict set f clock_to_q [expr {$slow * $factor / [w clk]}]
            dict set f setup [expr {60.0 / [w write]}]
            dict set f energy $energy
            dict set f e_clock_fj $energy
            dict set f e_toggle_fj $energy
            dict set f e_model $energy
        }
    }
    dict set figures $corner $f
}
set fh [open [file join $dir figures.tcl] w]
puts $fh [list corners $figures skipped [expr {$writes ? {} : {timing energy}}]]
close $fh
