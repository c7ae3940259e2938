package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases cells]
set scratch [file join $root build test]
file mkdir $scratch

proc build {cell args} {
    set out [file join $::scratch $cell]
    file delete -force $out
    set status [catch {exec tclsh [file join $::root tcl build.tcl] $cell -cells $::cases -out $out {*}$args 2>@1} output]
    return [list $status $output]
}

# MAGIC DRC GATE
test build-1.1 {a Metal1 spacing error fails the build} -body {
    lassign [build DRC_BAD] status output
    list $status [regexp {[1-9][0-9]* Magic DRC errors} $output]
} -result {1 1}

test build-1.2 {the same layout without the spacing error builds clean} -body {
    regexp {0 Magic DRC errors} [exec tclsh [file join $::root tcl build.tcl] INV_X1 -out [file join $::scratch INV_X1]]
} -result 1

test build-1.3 {an error in the layout script fails the build} -body {
    lassign [build SCRIPT_BAD] status output
    list $status [string match {*layout script failed*no_such_procedure*} $output]
} -result {1 1}

test build-1.4 {a port with no label fails the build} -body {
    lassign [build LABEL_BAD] status output
    list $status [string match {*port A has no label*} $output]
} -result {1 1}

test build-1.5 {Magic missing from PATH fails the build} -body {
    set status [catch {exec env PATH=/usr/bin:/bin tclsh [file join $::root tcl build.tcl] INV_X1 -out [file join $::scratch nomagic] 2>@1} output]
    list $status [string match {*magic*} $output]
} -result {1 1}

test build-1.6 {a width past the NMOS band fails before Magic runs} -body {
    lassign [build RANGE_BAD -set wn=1.30] status output
    list $status [string match {*over the nmos band*} $output]
} -result {1 1}

# WHERE THE VIEWS GO
# The listing takes mtimes from find, because file mtime keeps whole seconds
# and a rewrite within the same second would go unseen.
proc committedViews {} {
    set dirs {}
    foreach dir {cdl lef verilog lib gds} {
        if {[file isdirectory [file join $::root $dir]]} {
            lappend dirs [file join $::root $dir]
        }
    }
    lsort [split [exec find {*}$dirs -printf {%p %T@ %s\n}] \n]
}

proc changed {before after} {
    set lines {}
    foreach line [concat $before $after] {
        if {$line ni $before || $line ni $after} {
            lappend lines $line
        }
    }
    return $lines
}

# Runs tcl/build.tcl by its absolute path from a fresh empty folder
proc buildFrom {cwd args} {
    file delete -force $cwd
    file mkdir $cwd
    set here [pwd]
    cd $cwd
    set status [catch {exec tclsh [file join $::root tcl build.tcl] {*}$args 2>@1} output]
    cd $here
    return [list $status $output]
}

test build-2.1 {with -views the views land in VIEWS and nowhere else} -body {
    set out [file join $scratch views_out]
    set views [file join $scratch views]
    set cwd [file join $scratch views_cwd]
    file delete -force $out $views
    set before [committedViews]
    lassign [buildFrom $cwd INV_X1 -out $out -views $views] status output
    set written {}
    foreach {kind ext} {gds gds lef lef cdl cdl verilog v} {
        set file [file join $views $kind INV_X1.$ext]
        lappend written [expr {[file exists $file] && [file size $file] > 0}]
    }
    list $status $written [changed $before [committedViews]] [exec find $cwd -mindepth 1]
} -result {0 {1 1 1 1} {} {}}

test build-2.2 {without -views the build writes only into its -out folder} -body {
    set out [file join $scratch noviews_out]
    set cwd [file join $scratch noviews_cwd]
    file delete -force $out
    set before [committedViews]
    lassign [buildFrom $cwd INV_X1 -out $out] status output
    list $status [changed $before [committedViews]] [exec find $cwd -mindepth 1]
} -result {0 {} {}}

# IMPLANT STEP
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set implant [file join $root tcl implant.py]

test implant-1.1 {a garbled GDS fails the implant step} -body {
    set file [file join $scratch garbled.gds]
    set fh [open $file w]
    puts $fh "not a stream file"
    close $fh
    catch {exec $python $implant $file INV_X1 --psd-edge 2 --height 4 --band 1 --overhang 0.075 2>@1}
} -result 1

test implant-1.2 {a GDS without the named cell fails the implant step} -body {
    exec tclsh [file join $root tcl build.tcl] INV_X1 -out [file join $scratch implant]
    catch {exec $python $implant [file join $scratch implant INV_X1.gds] nokit_cell --psd-edge 2 --height 4 --band 1 --overhang 0.075 2>@1}
} -result 1

test implant-1.3 {a missing band edge fails the implant step} -body {
    catch {exec $python $implant [file join $scratch implant INV_X1.gds] INV_X1 --height 4 --band 1 --overhang 0.075 2>@1}
} -result 1

test implant-1.4 {a missing overhang fails the implant step} -body {
    catch {exec $python $implant [file join $scratch implant INV_X1.gds] INV_X1 --psd-edge 2 --height 4 --band 1 2>@1}
} -result 1

test implant-1.5 {the band runs past both cell sides by the overhang} -body {
    file copy -force [file join $scratch implant INV_X1.gds] [file join $scratch implant band.gds]
    exec $python $implant [file join $scratch implant band.gds] INV_X1 --psd-edge 2 --height 5 --band 1 --overhang 0.075
    exec $python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell("INV_X1")
box = db.Region(cell.begin_shapes_rec(layout.layer(14, 0))).merged().bbox().to_dtype(layout.dbu)
print("%.3f %.3f %.3f" % (box.left, box.right, box.top))
} [file join $scratch implant band.gds]
} -result {-0.075 1.515 5.000}

# RANGE ENDS
test range-1.1 {a free width whose top end cannot be drawn fails the all-maximum build} -body {
    set status [catch {exec tclsh [file join $root tcl range_ends.tcl] RANGE_BAD -cells $cases -out build/test/range 2>@1} output]
    list $status [regexp {pass RANGE_BAD all_min \(wn=0.42\)} $output] \
        [regexp {FAIL RANGE_BAD all_max \(wn=1.30\)} $output] [regexp {1 of 2 builds pass} $output]
} -result {1 1 1 1}

test range-1.3 {with -single each end of each free width is built} -body {
    set status [catch {exec tclsh [file join $root tcl range_ends.tcl] RANGE_BAD -single -cells $cases -out build/test/range 2>@1} output]
    list $status [regexp {pass RANGE_BAD wn_min \(wn=0.42\)} $output] \
        [regexp {FAIL RANGE_BAD wn_max \(wn=1.30\)} $output] [regexp {1 of 2 builds pass} $output]
} -result {1 1 1 1}

test range-1.2 {a cell with no free width is refused} -body {
    catch {exec tclsh [file join $root tcl range_ends.tcl] DRC_BAD -cells $cases -out build/test/range 2>@1}
} -result 1

cleanupTests
