package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char library.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [makeDirectory template-scratch]

proc layers {gds args} {
    global root python
    return [exec $python [file join $root scripts layers.py] $gds {*}$args 2>@1]
}

proc boxes {span_list width} {
    set result {}
    foreach span $span_list {
        lassign $span y1 y2
        lappend result [format "0.000 %.3f %.3f %.3f" $y1 $width $y2]
    }
    return [lsort $result]
}

proc drawn {gds layer} {
    set result {}
    foreach line [split [layers $gds $layer] \n] {
        if {[llength $line] == 7} {
            lappend result [join [lrange $line 3 end]]
        }
    }
    return [lsort $result]
}

# every slice: one full-width hvtp box and the implant bands of the template
foreach gds [lsort [glob -nocomplain [file join $root build gds *.gds]]] {
    set cell [file rootname [file tail $gds]]
    set width [fraytick::char::lef_width [file join $root build lef $cell.lef] $cell]
    if {$cell eq $fraytick::template::strap_cell} {
        set nsdm $fraytick::template::strap_nsdm
        set psdm $fraytick::template::strap_psdm
    } else {
        set nsdm [list $fraytick::template::nsdm]
        set psdm [list $fraytick::template::psdm]
    }
    test template-$cell {hvtp, nsdm and psdm span the slice as the template says} -body {
        list [drawn $gds 78/44] [drawn $gds 93/44] [drawn $gds 94/20]
    } -result [list [boxes [list $fraytick::template::hvtp] $width] [boxes $nsdm $width] [boxes $psdm $width]]
}

test template-built {the slices were built before the tests ran} -body {
    llength [glob -nocomplain [file join $root build gds *.gds]]
} -match regexp -result {^[1-9][0-9]*$}

# a slice with an hvtp island instead of the band must differ
test template-island {an hvtp island around one gate is not the template's band} -body {
    set gds [file join $scratch island.gds]
    exec $python -c "
import klayout.db as db
layout = db.Layout(); layout.dbu = 0.001
top = layout.create_cell('island')
top.shapes(layout.layer(78, 44)).insert(db.Box(435, 1305, 945, 2085))
layout.write('$gds')
"
    expr {[drawn $gds 78/44] eq [boxes [list $fraytick::template::hvtp] 1.38]}
} -result 0

test template-layers-missing {a missing GDS fails} -body {
    catch {layers [file join $scratch none.gds] 78/44}
} -result 1

test template-layers-garbled {a file that is not GDS fails} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    catch {layers $path 78/44}
} -result 1

removeDirectory template-scratch
cleanupTests
