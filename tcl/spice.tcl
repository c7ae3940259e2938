# ngspice runs: corners, deck headers, run folders, the measurement reader
# and a pool of workers by count.

namespace eval ::ebbs::spice {
    # Corners that `make corners` adds to the two of the specification
    variable extra_corners {
        ff {name ff process ff vdd 1.32 temp -40}
        sf {name sf process sf vdd 1.20 temp 25}
        fs {name fs process fs vdd 1.20 temp 25}
    }
    variable options "reltol=1e-4 trtol=1"
    variable max_step_ns 0.2
    variable max_idle_polls 288000  ;# four hours of 50 ms polls
}

# CORNERS

# The [[KIND]] tables of a TOML file, each a dict of its keys. Values are
# kept as written, less the quotes of a string.
proc ::ebbs::spice::tables {file kind {what tables}} {
    set text [::ebbs::slurp $what $file]
    set tables {}
    set current ""
    set open 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$open} {
                lappend tables $current
            }
            set current {}
            set open [expr {$line eq "\[\[$kind\]\]"}]
            continue
        }
        if {!$open} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$what ($file): line $lineno is not 'key = value': $line"
        }
        dict set current $key [string trim $value \"]
    }
    if {$open} {
        lappend tables $current
    }
    return $tables
}

# The [[corner]] tables of the specification's limits file
proc ::ebbs::spice::read_corners {file} {
    set corners [tables $file corner corners]
    set found {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corners ($file): a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corners ($file): corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set found [dict get $corner name] $corner
    }
    if {![dict size $found]} {
        error "corners ($file): no \[\[corner\]\]"
    }
    return $found
}

# Bound KEY (min or max) of the specification's row NAME
proc ::ebbs::spice::bound {name key {file ""}} {
    if {$file eq ""} {
        set file [file join $::ebbs::root signoff ebbs.limits.toml]
    }
    foreach row [tables $file spec specification] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                error "specification ($file): row $name has no number for $key"
            }
            return [dict get $row $key]
        }
    }
    error "specification ($file): no row $name"
}

proc ::ebbs::spice::corners {} {
    variable extra_corners
    set file [file join $::ebbs::root signoff ebbs.limits.toml]
    return [dict merge $extra_corners [read_corners $file]]
}

proc ::ebbs::spice::corner {name} {
    set all [corners]
    if {![dict exists $all $name]} {
        error "no corner '$name' (known: [join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}

# Liberty name of a corner: ebbs_typ_1p20V_25C
proc ::ebbs::spice::library_name {corner} {
    set kind [dict get {tt typ ss slow ff fast sf sf fs fs} [dict get $corner process]]
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [dict get $corner temp]
    set degrees [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "ebbs_${kind}_${volts}V_${degrees}C"
}

# DECKS

# Models, temperature, supply and options of a corner. A corner that
# carries a header file (signoff's, in a bench) takes its models from there.
proc ::ebbs::spice::header {corner} {
    variable options
    if {[dict exists $corner header]} {
        return ".include [dict get $corner header]\n.options $options\n"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".options $options"
    return [join $lines \n]\n
}

# A run folder with its own start-up file: one thread, the kit's OSDI models
proc ::ebbs::spice::folder {dir} {
    file mkdir $dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach model {psp103.osdi psp103_nqs.osdi} {
        lappend lines "osdi [file join $osdi $model]"
    }
    set fh [open [file join $dir .spiceinit] w]
    puts $fh [join $lines \n]
    close $fh
    return [file normalize $dir]
}

# RUNS

# Lines of a log that make its results worthless
proc ::ebbs::spice::errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error: measure} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Command line of one ngspice run of DIR/NAME.sp, with its log in DIR/NAME.log;
# a task that carries its own ARGV runs that in DIR instead
proc ::ebbs::spice::command {dir name {argv {}}} {
    if {[llength $argv]} {
        set words [lmap word $argv {string cat ' [string map {' '\\''} $word] '}]
        return [list sh -c "cd [list $dir] && exec [join $words] > [list $name.log] 2>&1"]
    }
    return [list sh -c "cd [list $dir] && exec env SPICE_USERINIT_DIR=[list $dir] PDK=ihp-sg13g2 ngspice -b [list $name.sp] > [list $name.log] 2>&1"]
}

# Write a deck into DIR and return the task that runs it
proc ::ebbs::spice::task {dir name deck} {
    set dir [folder $dir]
    set fh [open [file join $dir $name.sp] w]
    puts -nonewline $fh $deck
    close $fh
    return [list $dir $name]
}

# Log of a finished task; any error line or a non-zero exit fails it
proc ::ebbs::spice::log {task status} {
    lassign $task dir name argv
    set what [expr {[llength $argv] ? "task" : "ngspice"}]
    set file [file join $dir $name.log]
    if {![file exists $file]} {
        error "$what wrote no log [file join $dir $name.log]"
    }
    set text [::ebbs::slurp "$what log" $file]
    set bad [errors $text]
    if {$status != 0 || [llength $bad]} {
        set why [expr {[llength $bad] ? [lindex $bad 0] : "exit status $status"}]
        if {[llength $argv]} {
            error "task [file join $dir $name] failed: $why"
        }
        error "ngspice failed on [file join $dir $name.sp]: $why"
    }
    return $text
}

# Run TASKS, JOBS at a time; returns their logs in order. Every task is run
# before the first failure is raised, so that all logs are on disk.
proc ::ebbs::spice::pool {tasks {jobs 0}} {
    variable max_idle_polls
    if {$jobs < 1} {
        set jobs [workers]
    }
    set queue {}
    set i 0
    foreach task $tasks {
        lappend queue [list $i $task]
        incr i
    }
    set running {}
    array set status {}
    set idle 0
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] i task
            set queue [lrange $queue 1 end]
            set fh [open |[list {*}[command {*}$task] 2>@1] r]
            fconfigure $fh -blocking 0
            lappend running [list $fh $i]
        }
        set next {}
        set moved 0
        foreach job $running {
            lassign $job fh i
            if {[string length [read $fh]]} {
                set moved 1
            }
            if {[eof $fh]} {
                fconfigure $fh -blocking 1
                set status($i) [catch {close $fh}]
                set moved 1
            } else {
                lappend next $job
            }
        }
        set running $next

        # Stop a stuck pool. ngspice logs to a file, so a long deck is silent
        # on its pipe for minutes, and only hours with no task ending count.
        set idle [expr {$moved ? 0 : $idle + 1}]
        set stuck {}
        foreach job $running {
            if {[eof [lindex $job 0]]} {
                set stuck "[file join {*}[lindex $tasks [lindex $job 1]]].sp ended but is still listed"
            }
        }
        if {$stuck eq "" && $idle >= $max_idle_polls} {
            set stuck "no task ended and none wrote to its pipe over $idle polls"
        }
        if {$stuck ne ""} {
            foreach job $running {
                catch {close [lindex $job 0]}
            }
            error "pool: $stuck"
        }

        if {[llength $running]} {
            after 50
        }
    }
    set logs {}
    set failures {}
    set i 0
    foreach task $tasks {
        if {[catch {log $task $status($i)} text]} {
            lappend failures $text
        }
        lappend logs $text
        incr i
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $logs
}

# Worker count: EBBS_JOBS, else the cores
proc ::ebbs::spice::workers {} {
    if {[info exists ::env(EBBS_JOBS)]} {
        set n $::env(EBBS_JOBS)
        if {![string is integer -strict $n] || $n < 1} {
            error "EBBS_JOBS is '$n', not a count"
        }
        return $n
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} {
        return $n
    }
    return 2
}

# MEASUREMENTS

# Values printed as 'name = number' by meas, print and echo. Every name in
# NAMES must be there exactly once with a finite number; a measure that
# failed, a value that is not a number and a missing line all fail. A name
# in OPTIONAL may instead have failed as a measure, and then reads as "".
proc ::ebbs::spice::values {log names {where "ngspice log"} {optional {}}} {
    set found {}
    set failed {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in [string tolower [concat $names $optional]]} {
                dict lappend found $name $value
            }
        }
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name] ||
            [regexp -nocase {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            set name [string tolower $name]
            if {$name in [string tolower [concat $names $optional]]} {
                dict set failed $name 1
            }
        }
    }
    set result {}
    foreach name [concat $names $optional] {
        set key [string tolower $name]
        if {[dict exists $failed $key]} {
            if {$name in $optional && ![dict exists $found $key]} {
                dict set result $name ""
                continue
            }
            error "$where: the measure $name failed"
        }
        if {![dict exists $found $key]} {
            error "$where: no value for $name"
        }
        set list [dict get $found $key]
        if {[llength $list] > 1} {
            error "$where: $name is printed [llength $list] times"
        }
        set value [lindex $list 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$where: $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# The greatest or least of named values, with the name that gave it
proc ::ebbs::spice::worst {values how} {
    if {![dict size $values]} {
        error "worst: no values"
    }
    if {$how ni {max min}} {
        error "worst: '$how' is neither max nor min"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq "" || ($how eq "max" ? $value > $bestValue : $value < $bestValue)} {
            set best $name
            set bestValue $value
        }
    }
    return [list $best $bestValue]
}
