package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ebbs
set scratch [file join $root build test spice]

# POOL ON STAND-IN RUNS
# Each task's command is SCRIPT for sh, run in the task's folder with NAME
# set; ngspice is not run. A stand-in for after stops a pool that would
# never end, so that a hang fails the test.
proc withRuns {script body} {
    set ::runScript $script
    set ::polls 0
    rename ::ebbs::spice::command ::realCommand
    proc ::ebbs::spice::command {dir name} {
        list sh -c "cd [list $dir] && NAME=$name && $::runScript"
    }
    proc ::ebbs::spice::after {ms} {
        if {[incr ::polls] > 400} {
            error "the pool is still polling after 400 polls"
        }
        ::after $ms
    }
    set code [catch {uplevel 1 $body} result]
    rename ::ebbs::spice::after {}
    rename ::ebbs::spice::command {}
    rename ::realCommand ::ebbs::spice::command
    return -code $code $result
}

proc tasks {count} {
    file delete -force $::scratch
    file mkdir $::scratch
    lmap i [::ebbs::charac::range $count] {list $::scratch task$i}
}

# The pool with one line of its body replaced, as a single-line mutant
proc mutant {from to} {
    set body [info body ::ebbs::spice::pool]
    set changed [string map [list $from $to] $body]
    if {$changed eq $body} {
        error "mutant: '$from' is not in the pool"
    }
    proc ::ebbs::spice::mutant {tasks jobs} $changed
}

set logLine {echo "task = $NAME" > $NAME.log}

test spice-pool-order {five runs two at a time give their logs in task order} -body {
    withRuns $logLine {
        lmap log [::ebbs::spice::pool [tasks 5] 2] {string trim $log}
    }
} -result {{task = task0} {task = task1} {task = task2} {task = task3} {task = task4}}

test spice-pool-failure {a failed run is raised once every run has written its log} -body {
    withRuns "$logLine; \[ \$NAME != task1 \]" {
        catch {::ebbs::spice::pool [tasks 3] 1} message
        list [lsort [glob -tails -directory $scratch *.log]] [string map [list $scratch DIR] $message]
    }
} -result {{task0.log task1.log task2.log} {ngspice failed on DIR/task1.sp: exit status 1}}

test spice-pool-unclosed {a run that ended but is never closed stops the pool at once} -setup {
    mutant {set status($i) [catch {close $fh}]} {lappend next $job}
} -body {
    withRuns $logLine {
        ::ebbs::spice::mutant [tasks 2] 2
    }
} -cleanup {
    rename ::ebbs::spice::mutant {}
} -returnCodes error -match glob -result {pool: */task?.sp ended but is still listed}

test spice-pool-idle {a pool that never reads its pipes stops after its count of idle polls} -setup {
    mutant {[string length [read $fh]]} 0
    set savedIdle $::ebbs::spice::max_idle_polls
    set ::ebbs::spice::max_idle_polls 20
} -body {
    withRuns $logLine {
        ::ebbs::spice::mutant [tasks 2] 2
    }
} -cleanup {
    set ::ebbs::spice::max_idle_polls $savedIdle
    rename ::ebbs::spice::mutant {}
} -returnCodes error -result {pool: no task ended and none wrote to its pipe over 20 polls}

# Twenty lines 50 ms apart keep a run busy for a second, twice the
# count of idle polls, with never more than one poll between lines
test spice-pool-output {output on a run's pipe counts against the idle polls} -setup {
    set savedIdle $::ebbs::spice::max_idle_polls
    set ::ebbs::spice::max_idle_polls 10
} -body {
    withRuns "for i in 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20; do echo \$i; sleep 0.05; done; $logLine" {
        llength [::ebbs::spice::pool [tasks 1] 1]
    }
} -cleanup {
    set ::ebbs::spice::max_idle_polls $savedIdle
} -result 1

test spice-pool-own-command {a task with its own command runs it in its folder, words kept whole} -body {
    set task [list [lindex [tasks 1] 0 0] own [list sh -c {echo "$0|$1|$(basename $PWD)"} "tt ss" "it's"]]
    string trim [lindex [::ebbs::spice::pool [list $task] 1] 0]
} -result {tt ss|it's|spice}

test spice-pool-own-failure {a task with its own command that fails is named with its folder} -body {
    set task [list [lindex [tasks 1] 0 0] own [list sh -c {exit 3}]]
    catch {::ebbs::spice::pool [list $task] 1} message
    string map [list $scratch DIR] $message
} -result {task DIR/own failed: exit status 1}

test spice-pool-long-run {the idle count outlasts a two-hour run that is silent on its pipe} -body {
    expr {$::ebbs::spice::max_idle_polls * 0.05 >= 7200}
} -result 1

# SPECIFICATION BOUNDS
set limits [file join $here cases spice limits.toml]

test spice-bound-read {each row's bound is read from its own table} -body {
    list [::ebbs::spice::bound dffr_x1_write_margin min $limits] [::ebbs::spice::bound dffr_x1_hold_strength_ss min $limits]
} -result {0.1 19.7}

test spice-bound-no-key {a row without the asked bound fails} -body {
    ::ebbs::spice::bound dffr_x1_write_margin max $limits
} -returnCodes error -match glob -result {specification (*limits.toml): row dffr_x1_write_margin has no number for max}

test spice-bound-garbled {a bound that is not a number fails} -body {
    ::ebbs::spice::bound dffr_x1_garbled min $limits
} -returnCodes error -match glob -result {specification (*limits.toml): row dffr_x1_garbled has no number for min}

test spice-bound-no-row {a row that is not there fails} -body {
    ::ebbs::spice::bound nokit_write_margin min $limits
} -returnCodes error -match glob -result {specification (*limits.toml): no row nokit_write_margin}

test spice-bound-no-file {a missing limits file fails} -body {
    ::ebbs::spice::bound dffr_x1_write_margin min [file join $here cases spice none.toml]
} -returnCodes error -match glob -result {specification: cannot read *none.toml}

test spice-corners-table {the corner tables of the same file are read apart from the rows} -body {
    dict get [::ebbs::spice::read_corners $limits] tt vdd
} -result 1.2

cleanupTests
