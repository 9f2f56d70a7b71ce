package require tcltest 2.5
namespace import ::tcltest::*

set here [file join [file dirname [file normalize [info script]]] cases review]
set python $env(PYTHON_EXE)
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-rail-[pid]]
file delete -force $scratch
file mkdir $scratch

proc survey_exec {args} {
    global python here scratch
    set status [catch {exec $python [file join $here rail_crossing_survey.py] {*}$args 2>@1} output]
    if {$status} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $scratch/ ""] $output]]
}

# A slice of the given sites with both li1 rail strips, unless rails is 0. Shapes are
# {layer {left bottom right top}} in um, labels {text x y} on li1.
proc slice_gds {name sites shapes {labels {}} {options {}}} {
    global python scratch
    set options [dict merge {rails 1 height 2.72 cells 1} $options]
    set width [expr {$sites * 0.46}]
    set path [file join $scratch $name]
    set code "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\n"
    for {set index 0} {$index < [dict get $options cells]} {incr index} {
        append code "cell = layout.create_cell('slice$index')\n"
    }
    set all {}
    if {[dict get $options height] ne ""} {
        lappend all 235,4 [list 0 0 $width [dict get $options height]]
    }
    if {[dict get $options rails]} {
        lappend all 67,20 [list 0 -0.085 $width 0.085] 67,20 [list 0 2.635 $width 2.805]
    }
    foreach {layer box} [concat $all $shapes] {
        set layer [string map {li1 67,20 mcon 67,44 met1 68,20} $layer]
        append code "cell.shapes(layout.layer($layer)).insert(db.DBox([join $box ,]))\n"
    }
    foreach label $labels {
        lassign $label text x y
        append code "cell.shapes(layout.layer(67, 5)).insert(db.DText('$text', $x, $y))\n"
    }
    append code "layout.write('$path')\n"
    exec $python -c $code
    return $path
}

# the survey's line of one column and rail, without the cell name
proc column_line {result rail x} {
    lassign $result status output
    if {$status} {
        return $result
    }
    foreach line [split $output \n] {
        if {[lindex $line 1] eq $rail && [lindex $line 2] eq $x} {
            return [list 0 [lrange $line 3 end]]
        }
    }
    return [list 0 "no line for $rail $x"]
}

set all_tracks {0.51:LR,0.85:LR,1.19:LR,1.53:LR,1.87:LR,2.21:LR}

test rail-open-column {a column with no li1 runs to the other rail and lands on every track} -body {
    column_line [survey_exec [slice_gds open.gds 3 {}]] VGND 0.690
} -result [list 0 "inner reach 2.465 stop VPWR pins - tracks $all_tracks"]

test rail-edge-column {the first and last columns are edge columns} -body {
    set result [survey_exec [slice_gds edge.gds 3 {}]]
    list [lindex [column_line $result VGND 0.230] 1 0] [lindex [column_line $result VPWR 1.150] 1 0]
} -result {edge edge}

test rail-li1-at-spacing {li1 0.17 from the strip leaves it free} -body {
    column_line [survey_exec [slice_gds space.gds 3 {li1 {0.945 1.0 1.2 1.2}}]] VGND 0.690
} -result [list 0 "inner reach 2.465 stop VPWR pins - tracks $all_tracks"]

test rail-li1-past-spacing {li1 0.165 from the strip stops it where the corner comes within 0.17} -body {
    column_line [survey_exec [slice_gds close.gds 3 {li1 {0.94 1.0 1.2 1.2}}]] VGND 0.690
} -result {0 {inner reach 0.955 stop inner pins - tracks 0.51:LR,0.85:LR}}

test rail-lower-left {the lower of two blocks stops the strip, left one lower} -body {
    column_line [survey_exec [slice_gds left.gds 3 {li1 {0.2 1.0 0.44 1.1} li1 {0.94 1.5 1.2 1.6}}]] VGND 0.690
} -result {0 {inner reach 0.955 stop inner pins - tracks 0.51:LR,0.85:LR}}

test rail-lower-right {the lower of two blocks stops the strip, right one lower} -body {
    column_line [survey_exec [slice_gds right.gds 3 {li1 {0.2 1.5 0.44 1.6} li1 {0.94 1.0 1.2 1.1}}]] VGND 0.690
} -result {0 {inner reach 0.955 stop inner pins - tracks 0.51:LR,0.85:LR}}

test rail-higher-block-from-vpwr {from VPWR the higher of two blocks stops the strip} -body {
    column_line [survey_exec [slice_gds vpwr.gds 3 {li1 {0.2 1.0 0.44 1.1} li1 {0.94 1.5 1.2 1.6}}]] VPWR 0.690
} -result {0 {inner reach 1.645 stop inner pins - tracks 1.87:LR,2.21:LR}}

test rail-tie-in-opening {a rail tie beside the column blocks the crossing} -body {
    column_line [survey_exec [slice_gds tie.gds 3 {li1 {0.385 0 0.555 0.6}}]] VGND 0.690
} -result {0 {inner reach none stop VGND pins - tracks -}}

test rail-pin-direct {a pin across the column is joined} -body {
    column_line [survey_exec [slice_gds pin.gds 3 {li1 {0.605 1.0 1.2 1.275}} {{A 0.9 1.1}}]] VGND 0.690
} -result {0 {inner reach 0.830 stop A pins A tracks 0.51:LR}}

test rail-pin-at-spacing {a pin arm 0.17 beside the strip is joined as it is} -body {
    column_line [survey_exec [slice_gds arm.gds 3 {li1 {0.945 0.4 1.115 1.275} li1 {0.605 1.0 1.115 1.275}} {{A 0.9 1.1}}]] VGND 0.690
} -result {0 {inner reach 0.830 stop A pins A tracks 0.51:LR}}

test rail-pin-notch {a pin arm 0.165 beside the strip is joined with a fill} -body {
    column_line [survey_exec [slice_gds notch.gds 3 {li1 {0.94 0.4 1.11 1.275} li1 {0.605 1.0 1.11 1.275}} {{A 0.9 1.1}}]] VGND 0.690
} -result {0 {inner reach 0.355 stop A pins A* tracks -}}

test rail-pin-behind-block {a pin beyond other li1 is not joined} -body {
    column_line [survey_exec [slice_gds behind.gds 3 {li1 {0.6 0.6 0.78 0.7} li1 {0.605 1.0 1.2 1.275}} {{A 0.9 1.1}}]] VGND 0.690
} -result {0 {inner reach 0.430 stop inner pins - tracks -}}

test rail-met1-at-spacing {met1 0.14 above the pad leaves the track} -body {
    column_line [survey_exec [slice_gds met1_space.gds 3 {met1 {0 1.105 1.38 1.2}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,0.85:LR,1.53:LR,1.87:LR,2.21:LR}}

test rail-met1-past-spacing {met1 0.135 above the pad takes the track} -body {
    column_line [survey_exec [slice_gds met1_close.gds 3 {met1 {0 1.1 1.38 1.2}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,1.53:LR,1.87:LR,2.21:LR}}

test rail-met1-run {met1 on the track ends the run on that side} -body {
    column_line [survey_exec [slice_gds run.gds 3 {met1 {1.0 0.78 1.38 0.92}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,0.85:L,1.19:LR,1.53:LR,1.87:LR,2.21:LR}}

test rail-met1-run-left {met1 on the track ends the run, other side} -body {
    column_line [survey_exec [slice_gds run_left.gds 3 {met1 {0 0.78 0.38 0.92}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,0.85:R,1.19:LR,1.53:LR,1.87:LR,2.21:LR}}

test rail-track-to-pin {a pin's access point on the free run is named} -body {
    column_line [survey_exec [slice_gds access.gds 5 {li1 {1.525 0.765 1.695 1.1}} {{B 1.61 0.9}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,0.85:LR+B,1.19:LR,1.53:LR,1.87:LR,2.21:LR}}

test rail-mcon-at-spacing {an mcon 0.19 from the landing cut leaves the track} -body {
    column_line [survey_exec [slice_gds mcon_space.gds 3 {mcon {0.965 0.765 1.135 0.935}}]] VGND 0.690
} -result [list 0 "inner reach 2.465 stop VPWR pins - tracks $all_tracks"]

test rail-mcon-past-spacing {an mcon 0.185 from the landing cut takes the track} -body {
    column_line [survey_exec [slice_gds mcon_close.gds 3 {mcon {0.96 0.765 1.13 0.935}}]] VGND 0.690
} -result {0 {inner reach 2.465 stop VPWR pins - tracks 0.51:LR,1.19:LR,1.53:LR,1.87:LR,2.21:LR}}

# garbled input

test rail-usage {no argument is an error} -body {
    survey_exec
} -result {1 {usage: rail_crossing_survey.py SLICE.gds ...}}

test rail-missing {a missing file is an error} -body {
    survey_exec [file join $scratch absent.gds]
} -result {1 {cannot read absent.gds: No such file or directory}}

test rail-not-gds {a text file is an error} -body {
    set path [file join $scratch text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    survey_exec $path
} -result {1 {text.gds is not a GDS file}}

test rail-truncated {a GDS cut short is an error} -body {
    set path [slice_gds whole.gds 3 {}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $scratch truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    survey_exec [file join $scratch truncated.gds]
} -match glob -result {1 {cannot read truncated.gds: *}}

test rail-two-tops {two top cells are an error} -body {
    survey_exec [slice_gds two.gds 3 {} {} {cells 2}]
} -result {1 {two.gds holds 2 top cells, not one}}

test rail-no-boundary {a slice without prBoundary is an error} -body {
    survey_exec [slice_gds bare.gds 3 {} {} {height {}}]
} -result {1 {slice0 has no prBoundary}}

test rail-wrong-height {a frame that is not 2.72 high is an error} -body {
    survey_exec [slice_gds tall.gds 3 {} {} {height 3.06}]
} -result {1 {slice0 boundary (0,0;1380,3060) is not a slice frame of height 2.72}}

test rail-part-site {a width that is not whole sites is an error} -body {
    survey_exec [slice_gds part.gds 3.5 {}]
} -result {1 {slice0 is 1.610 um wide, not a whole number of sites}}

test rail-no-strip {a slice without li1 rail strips is an error} -body {
    survey_exec [slice_gds stripless.gds 3 {li1 {0 -0.085 1.38 0.085}} {} {rails 0}]
} -result {1 {slice0 has no li1 rail strip along VPWR}}

test rail-stray-label {a label on no li1 is an error} -body {
    survey_exec [slice_gds stray.gds 3 {} {{A 0.9 1.1}}]
} -result {1 {slice0 label A lies on no li1}}

file delete -force $scratch
cleanupTests
