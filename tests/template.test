package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char library.tcl]
source [file join $root fraytick template.tcl]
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

# li1 signal pins of a LEF, each as {pin {rect ...}}
proc lef_signal_pins {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach {whole name body} [regexp -all -inline {\n\s*PIN (\S+)\n(.*?)\n\s*END \1\M} $text] {
        if {![regexp {USE SIGNAL} $body]} {
            continue
        }
        set rects {}
        set layer ""
        foreach line [split $body \n] {
            if {[regexp {LAYER (\S+) ;} $line -> layer]} {
                continue
            }
            if {$layer eq "li1" && [regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x1 y1 x2 y2]} {
                lappend rects [list $x1 $y1 $x2 $y2]
            }
        }
        lappend found $name $rects
    }
    return $found
}

# every li1 signal pin of every slice holds an mcon on a track crossing
foreach lef [lsort [glob -nocomplain [file join $root build lef *.lef]]] {
    set cell [file rootname [file tail $lef]]
    test template-pin-access-$cell {each li1 signal pin holds an mcon on a track crossing} -body {
        set pins [lef_signal_pins $lef $cell]
        set blocked {}
        dict for {pin rects} $pins {
            set sites {}
            foreach rect $rects {
                lappend sites {*}[fraytick::mcon_sites {*}$rect]
            }
            if {![llength $sites]} {
                lappend blocked $pin
            }
        }
        list [lsort [dict keys $pins]] $blocked
    } -result [list [lsort [concat [fraytick::char::inputs [fraytick::char::entry $cell]] \
        [fraytick::char::outputs [fraytick::char::entry $cell]]]] {}]
}

# track access
test template-sites-pad {the extended gate pad holds the crossing at 0.69, 1.19} -body {
    fraytick::mcon_sites 0.525 0.99 0.855 1.275
} -result {{0.690 1.190}}

test template-sites-short {a pad 0.005 short of the mcon's top holds no crossing} -body {
    fraytick::mcon_sites 0.525 0.99 0.855 1.27
} -result {}

test template-sites-narrow {a strip 0.005 narrower than an mcon holds no crossing} -body {
    list [fraytick::mcon_sites 1.065 0.65 1.235 1.635] [fraytick::mcon_sites 1.065 0.65 1.23 1.635]
} -result {{{1.150 0.850} {1.150 1.190} {1.150 1.530}} {}}

test template-sites-off-track {a strip between two vertical tracks holds no crossing} -body {
    list [fraytick::mcon_sites 1.165 0.82 1.335 1.465] [fraytick::mcon_sites 1.06 0.82 1.24 1.465]
} -result {{} {{1.150 1.190}}}

test template-tracks-above {the lowest track whose mcon clears a pad bottom} -body {
    list [fraytick::track_above 0.99] [fraytick::track_above 1.105] [fraytick::track_above 1.11]
} -result {1.19 1.19 1.53}

test template-sites-garbled {a rectangle that is not numbers is an error} -body {
    fraytick::mcon_sites 0.525 low 0.855 1.275
} -returnCodes error -result {fraytick: rectangle '0.525 low 0.855 1.275' is not four numbers}

# slice width
test template-width-limit {58 sites fit the 27 um limit, and 59 do not} -body {
    list [fraytick::slice_width 58] [catch {fraytick::slice_width 59} message] $message
} -result {26.68 1 {fraytick: 59 sites make a slice 27.14 um wide, over the 27.0 um limit}}

test template-width-garbled {a site count that is not a whole number is an error} -body {
    list [catch {fraytick::slice_width 2.5}] [catch {fraytick::slice_width 0}] [catch {fraytick::slice_width {}}]
} -result {1 1 1}

# a slice whose li1 pin holds no track is refused when it is drawn
test template-pin-refused {Magic refuses an li1 signal pin that holds no mcon on a track crossing} -body {
    set build [file join $scratch refused]
    set status [catch {exec env FRAYTICK_CELL=fraytick__short_pin FRAYTICK_BUILD=$build \
        FRAYTICK_SOURCE=[file join $root tests cases template] \
        magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $root scripts layout.tcl] </dev/null 2>@1} output]
    list $status [string match "*fraytick::pin: A * holds no mcon on a track crossing*" $output] \
        [file exists [file join $build gds fraytick__short_pin.gds]]
} -result {1 1 0}

removeDirectory template-scratch
cleanupTests
