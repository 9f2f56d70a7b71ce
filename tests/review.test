package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set review [file join $here cases review]
set python $env(PYTHON_EXE)
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-review-[pid]]
file delete -force $scratch
file mkdir $scratch

# a child process: {exit status, output with the scratch folder left out}
proc review_exec {args} {
    global scratch
    set status [catch {exec {*}$args 2>@1} output]
    if {$status} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $scratch/ ""] $output]]
}

proc review_write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# timing logs

# window and push-out figures of each sweep {kind level} at ss and tt
set timing_figures(1.6) {{0 0} {40 75} {0 1} {-10 0} {1 0} {30 45} {1 1} {-20 -15}}
set timing_figures(1.8) {{0 0} {25 40} {0 1} {-10 -5} {1 0} {20 30} {1 1} {-10 -10}}
set timing_references(1.6) {4.47166E-10 5.39344E-10 4.80953E-10 5.61002E-10}
set timing_references(1.8) {2.55212E-10 3.09731E-10 2.86954E-10 3.29860E-10}

proc timing_rail {level vdd} {
    return [expr {$level ? $vdd : "2.1E-06"}]
}

# every sweep passes from its window figure up, and at the push-out probe from its push-out figure up
proc timing_points {vdd {figures {}}} {
    global timing_figures
    set figures [dict merge $timing_figures($vdd) $figures]
    set points [dict create]
    foreach level {0 1} {
        set captured [timing_rail $level $vdd]
        set opposite [timing_rail [expr {1 - $level}] $vdd]
        foreach kind {0 1} {
            lassign [dict get $figures [list $kind $level]] window push
            set start [expr {$kind ? 200 : 250}]
            for {set count 0} {$count <= 70} {incr count} {
                set offset [expr {$start - 5 * $count}]
                if {$offset >= $push} {
                    set values [list $captured $captured $captured]
                } elseif {$offset >= $window} {
                    set values [list [expr {$vdd / 2}] $captured $captured]
                } else {
                    set values [list $opposite $opposite $opposite]
                }
                dict set points [list $kind $level $offset] [dict create \
                    q_push [lindex $values 0] q_window [lindex $values 1] q_end [lindex $values 2]]
            }
        }
    }
    return $points
}

# the log as ngspice -p writes it, with some of its other output between the lines read
proc timing_text {vdd points {order decreasing}} {
    global timing_references
    set text "source ../../../tests/cases/review/tgdff_timing_ss.spice\n\n"
    append text "Note: Compatibility modes selected: hs a\n\n\n"
    append text "Circuit: tgdff setup, hold and clk to q, $vdd v\n\n"
    append text "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
    append text "ngspice 5926 -> foreach level 0 1\n"
    append text ">   echo reference level \$level vdd \$&vdd clk_to_q \$&clk_to_q clk_to_90 \$&clk_to_90\n"
    append text ">>>       echo point kind \$kind level \$level offset \$&offset q_push \$&q_push"
    append text " q_window \$&q_window q_end \$&q_end\n"
    foreach level {0 1} {
        lassign [lrange $timing_references($vdd) [expr {2 * $level}] end] clk_to_q clk_to_90
        append text "Reset re-loads circuit tgdff setup, hold and clk to q\n"
        append text "clk_to_q            =  $clk_to_q targ=  3.4e-09 trig=  3.0e-09\n"
        append text "reference level $level vdd $vdd clk_to_q $clk_to_q clk_to_90 $clk_to_90\n"
        foreach kind {0 1} {
            set offsets {}
            foreach key [dict keys $points [list $kind $level *]] {
                lappend offsets [lindex $key 2]
            }
            foreach offset [lsort -real -$order $offsets] {
                set point [dict get $points [list $kind $level $offset]]
                append text "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n"
                append text " Reference value :  0.00000e+00\nNo. of Data Rows : 954\n"
                dict for {name value} $point {
                    append text [format "%-19s =  %s\n" $name $value]
                }
                append text "point kind $kind level $level offset $offset"
                dict for {name value} $point {
                    append text " $name $value"
                }
                append text \n
            }
        }
    }
    append text "ngspice 5968 -> quit\nngspice-45 done\n"
    return $text
}

proc timing_run {args} {
    global review
    return [review_exec [info nameofexecutable] [file join $review tgdff_timing.tcl] {*}$args]
}

# the figures line of one sweep, or the whole output when the run failed
proc timing_figure {result name edge} {
    lassign $result status output
    if {$status != 0} {
        return $result
    }
    return [lsearch -inline -glob [split $output \n] "* $name $edge D *"]
}

test review-timing-figures {a complete log gives CLK to Q and every setup and hold figure} -body {
    timing_run [review_write ss.log [timing_text 1.6 [timing_points 1.6]]]
} -result {0 {ss.log clk_to_q falling D 447.2 ps
ss.log clk_to_q rising D 481.0 ps
ss.log setup falling D 40 ps, 75 ps with 10% push-out
ss.log setup rising D -10 ps, 0 ps with 10% push-out
ss.log hold rising D 30 ps, 45 ps with 10% push-out
ss.log hold falling D -20 ps, -15 ps with 10% push-out}}

test review-timing-two-logs {two logs each use their own supply for the 90% level} -body {
    set ss [timing_points 1.6]
    dict set ss {0 1 -15} q_window 1.5
    dict set ss {0 1 -15} q_end 1.5
    set tt [timing_points 1.8]
    dict set tt {0 1 -15} q_window 1.5
    dict set tt {0 1 -15} q_end 1.5
    timing_run [review_write ss.log [timing_text 1.6 $ss]] [review_write tt.log [timing_text 1.8 $tt]]
} -result {0 {ss.log clk_to_q falling D 447.2 ps
ss.log clk_to_q rising D 481.0 ps
ss.log setup falling D 40 ps, 75 ps with 10% push-out
ss.log setup rising D -15 ps, 0 ps with 10% push-out
ss.log hold rising D 30 ps, 45 ps with 10% push-out
ss.log hold falling D -20 ps, -15 ps with 10% push-out
tt.log clk_to_q falling D 255.2 ps
tt.log clk_to_q rising D 287.0 ps
tt.log setup falling D 25 ps, 40 ps with 10% push-out
tt.log setup rising D -10 ps, -5 ps with 10% push-out
tt.log hold rising D 20 ps, 30 ps with 10% push-out
tt.log hold falling D -10 ps, -10 ps with 10% push-out}}

# one setup point 0.1 mV either side of 90% (rising Q) or 10% (falling Q) of 1.6 V at one probe
foreach {level edge inside past window push} {1 rising 1.4401 1.4399 -10 0 0 falling 0.1599 0.1601 40 75} {
    set captured [timing_rail $level 1.6]
    foreach probe {q_window q_end q_push} {
        if {$probe eq "q_push"} {
            set offset [expr {$push - 5}]
            set moved "$window ps, $offset ps"
            set kept "$window ps, $push ps"
        } else {
            set offset [expr {$window - 5}]
            set moved "$offset ps, $push ps"
            set kept "$window ps, $push ps"
        }
        foreach side {inside past} figures [list $moved $kept] {
            set points [timing_points 1.6]
            if {$probe ne "q_push"} {
                dict set points [list 0 $level $offset] q_window $captured
                dict set points [list 0 $level $offset] q_end $captured
            }
            dict set points [list 0 $level $offset] $probe [set $side]
            test review-timing-$edge-$side-$probe "Q at [set $side] V on $probe at $offset ps" -body {
                timing_figure [timing_run [review_write level.log [timing_text 1.6 $points]]] setup $edge
            } -result "level.log setup $edge D $figures with 10% push-out"
        }
    }
}

# a failing point at 100 ps inside the passing range of the rising setup sweep
set dipped [timing_points 1.6]
dict set dipped {0 1 100} [dict create q_push 2.1E-06 q_window 2.1E-06 q_end 2.1E-06]
set dipped_figures {0 {dip.log clk_to_q falling D 447.2 ps
dip.log clk_to_q rising D 481.0 ps
dip.log setup falling D 40 ps, 75 ps with 10% push-out
dip.log setup rising D 105 ps, 105 ps with 10% push-out
dip.log hold rising D 30 ps, 45 ps with 10% push-out
dip.log hold falling D -20 ps, -15 ps with 10% push-out}}

test review-timing-dip {a failing point sets the figure above it, whatever passes below it} -body {
    timing_figure [timing_run [review_write dip.log [timing_text 1.6 $dipped]]] setup rising
} -result {dip.log setup rising D 105 ps, 105 ps with 10% push-out}

foreach order {decreasing increasing} {
    test review-timing-order-$order "points in $order offset order give the same figures" -body {
        timing_run [review_write dip.log [timing_text 1.6 $dipped $order]]
    } -result $dipped_figures
}

foreach probe {q_window q_push} {
    test review-timing-first-fails-$probe "a sweep whose largest offset fails $probe is an error" -body {
        set points [timing_points 1.6]
        dict set points {0 0 250} $probe 1.6
        timing_run [review_write first.log [timing_text 1.6 $points]]
    } -result "1 {tgdff_timing: first.log setup level 0: the first point (250 ps) fails $probe}"
}

test review-timing-none-fails {a sweep in which every point passes is an error} -body {
    set points [timing_points 1.6 {{1 1} {-150 -150}}]
    timing_run [review_write none.log [timing_text 1.6 $points]]
} -result {1 {tgdff_timing: none.log hold level 1: no point fails q_window}}

# inputs that must stop the script
test review-timing-no-argument {no log named is an error} -body {
    timing_run
} -result {1 {tgdff_timing: usage: tgdff_timing.tcl LOG ...}}

test review-timing-missing-file {a missing log is an error} -body {
    timing_run [file join $scratch absent.log]
} -result {1 {tgdff_timing: couldn't open "absent.log": no such file or directory}}

test review-timing-garbled-point {a point line cut short is an error} -body {
    set text [timing_text 1.6 [timing_points 1.6]]
    regsub -line {^(point kind 1 level 0 offset 30 q_push \S+) .*$} $text {\1} text
    timing_run [review_write garbled.log $text]
} -result {1 {tgdff_timing: garbled.log: unparsed line: point kind 1 level 0 offset 30 q_push 0.8}}

test review-timing-garbled-number {a value with two decimal points is an error} -body {
    set points [timing_points 1.6]
    dict set points {0 1 -15} q_window 1.4.4
    timing_run [review_write garbled.log [timing_text 1.6 $points]]
} -match glob -result {1 {tgdff_timing: garbled.log: unparsed line: point kind 0 level 1 offset -15 *q_window 1.4.4 *}}

test review-timing-garbled-reference {a reference line without its CLK to Q is an error} -body {
    set text [timing_text 1.6 [timing_points 1.6]]
    regsub -line {^(reference level 1 vdd 1.6 clk_to_q) \S+} $text {\1} text
    timing_run [review_write garbled.log $text]
} -result {1 {tgdff_timing: garbled.log: unparsed line: reference level 1 vdd 1.6 clk_to_q clk_to_90 5.61002E-10}}

foreach {name message} {
    measure {Error: measure  q_window  find(AT) : out of interval}
    variable {Error: &q_window: no such variable.}
    timestep {doAnalyses: TRAN:  Timestep too small; time = 3.01234e-09, timestep = 1.25e-19: trouble with node "x1.m2"}
    aborted {tran simulation(s) aborted}
} {
    test review-timing-ngspice-$name "an ngspice message ($name) is an error" -body {
        set text [timing_text 1.6 [timing_points 1.6]]
        set text [string map [list "\npoint kind 0 level 1 offset 0 " "\n$message\npoint kind 0 level 1 offset 0 "] $text]
        timing_run [review_write error.log $text]
    } -result [list 1 "tgdff_timing: error.log: $message"]
}

foreach level {0 1} {
    test review-timing-missing-reference-$level "a log without the level $level reference run is an error" -body {
        set text [timing_text 1.6 [timing_points 1.6]]
        regsub -line "^reference level $level .*\n" $text {} text
        timing_run [review_write reference.log $text]
    } -result [list 1 "tgdff_timing: reference.log: no reference run for level $level"]
}

test review-timing-missing-sweep {a log without one of its sweeps is an error} -body {
    set points [timing_points 1.6]
    foreach key [dict keys $points {1 0 *}] {
        dict unset points $key
    }
    timing_run [review_write sweep.log [timing_text 1.6 $points]]
} -result {1 {tgdff_timing: sweep.log: no hold sweep for level 0}}

test review-timing-point-too-few {a sweep of 70 points is an error} -body {
    set points [timing_points 1.6]
    dict unset points {0 0 100}
    timing_run [review_write count.log [timing_text 1.6 $points]]
} -result {1 {tgdff_timing: count.log: setup sweep for level 0 has 70 points, not 71}}

test review-timing-point-too-many {a sweep of 72 points is an error} -body {
    set points [timing_points 1.6]
    dict set points {1 1 205} [dict get $points {1 1 200}]
    timing_run [review_write count.log [timing_text 1.6 $points]]
} -result {1 {tgdff_timing: count.log: hold sweep for level 1 has 72 points, not 71}}

test review-timing-repeated-offset {a sweep of 71 points that repeats one offset and lacks another is an error} -body {
    set text [timing_text 1.6 [timing_points 1.6]]
    regsub -line {^point kind 0 level 1 offset -10 } $text {point kind 0 level 1 offset -15 } text
    timing_run [review_write repeated.log $text]
} -result {1 {tgdff_timing: repeated.log: setup sweep for level 1 has offset -15 twice}}

# hvtp of a library

# cells given as {name outline {hvtp box ...}}, a box as {left bottom right top} in um
proc hvtp_library {name cells {format GDS2}} {
    global python scratch
    set path [file join $scratch $name]
    set code "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\n"
    foreach cell $cells {
        lassign $cell cell_name outline boxes
        append code "cell = layout.create_cell('$cell_name')\n"
        set shapes [list 81,4 $outline]
        foreach box $boxes {
            lappend shapes 78,44 $box
        }
        foreach {layer box} $shapes {
            if {[llength $box]} {
                append code "cell.shapes(layout.layer($layer)).insert(db.DBox([join $box ,]))\n"
            }
        }
    }
    append code "options = db.SaveLayoutOptions()\noptions.format = '$format'\n"
    append code "layout.write('$path', options)\n"
    exec $python -c $code
    return $path
}

proc hvtp_run {args} {
    global python review
    return [review_exec $python [file join $review kit_hvtp.py] {*}$args]
}

set outline {0 0 1.38 2.72}

test review-hvtp-band {a cell with exactly the band counts} -body {
    hvtp_run [hvtp_library band.gds [list [list alpha $outline {{0 1.25 1.38 2.72}}]]]
} -result {0 {cells 1 band 1 other 0}}

test review-hvtp-merged {two abutting boxes that merge into the band count} -body {
    hvtp_run [hvtp_library merged.gds [list [list alpha $outline {{0 1.25 0.6 2.72} {0.6 1.25 1.38 2.72}}]]]
} -result {0 {cells 1 band 1 other 0}}

foreach {name box} {
    short-bottom {0 1.255 1.38 2.72}
    long-bottom {0 1.245 1.38 2.72}
    short-top {0 1.25 1.38 2.715}
    long-top {0 1.25 1.38 2.725}
    short-left {0.005 1.25 1.38 2.72}
    past-left {-0.005 1.25 1.38 2.72}
    short-right {0 1.25 1.375 2.72}
    past-right {0 1.25 1.385 2.72}
} {
    test review-hvtp-$name "a band 0.005 um off ($name) does not count" -body {
        hvtp_run [hvtp_library off.gds [list [list alpha $outline [list $box]]]]
    } -result [list 0 [format "other alpha (%.3f %.3f %.3f %.3f)\ncells 1 band 0 other 1" {*}$box]]
}

test review-hvtp-notched {a band with a notch in its bottom edge does not count} -body {
    hvtp_run [hvtp_library notched.gds [list [list alpha $outline {{0 1.25 0.6 2.72} {0.6 1.3 1.38 2.72}}]]]
} -result {0 {other alpha (0.000 1.250 1.380 2.720)
cells 1 band 0 other 1}}

test review-hvtp-island {the band beside an hvtp island does not count} -body {
    hvtp_run [hvtp_library island.gds [list [list alpha $outline {{0 1.25 1.38 2.72} {0.4 0.3 0.9 0.8}}]]]
} -result {0 {other alpha (0.400 0.300 0.900 0.800) (0.000 1.250 1.380 2.720)
cells 1 band 0 other 1}}

test review-hvtp-none {a cell without hvtp does not count} -body {
    hvtp_run [hvtp_library none.gds [list [list alpha $outline {}]]]
} -result {0 {other alpha no hvtp
cells 1 band 0 other 1}}

# the banded cell first by name, then second
set banded [list $outline {{0 1.25 1.38 2.72}}]
set short [list $outline {{0 1.25 1.38 2.715}}]
foreach {order place first second} [list ascending first $banded $short descending second $short $banded] {
    test review-hvtp-order-$order "two cells with the banded one named $place" -body {
        set result [hvtp_run [hvtp_library order.gds [list [list beta {*}$second] [list alpha {*}$first]]]]
        list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
    } -result {0 {cells 2 band 1 other 1}}
}

# inputs that must stop the script
test review-hvtp-no-argument {no library named is an error} -body {
    hvtp_run
} -result {1 {usage: kit_hvtp.py LIBRARY.gds}}

test review-hvtp-missing-file {a missing library is an error} -body {
    hvtp_run [file join $scratch absent.gds]
} -result {1 {cannot read absent.gds: No such file or directory}}

test review-hvtp-not-gds {a text file is an error} -body {
    hvtp_run [review_write text.gds "not a layout\n"]
} -result {1 {text.gds is not a GDS file}}

test review-hvtp-oasis {the same library written as OASIS is an error} -body {
    hvtp_run [hvtp_library oasis.gds [list [list alpha $outline {{0 1.25 1.38 2.72}}]] OASIS]
} -result {1 {oasis.gds is not a GDS file}}

test review-hvtp-truncated {a GDS cut short is an error} -body {
    set path [hvtp_library whole.gds [list [list alpha $outline {{0 1.25 1.38 2.72}}]]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $scratch truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    hvtp_run [file join $scratch truncated.gds]
} -match glob -result {1 *Unexpected end-of-file*}

test review-hvtp-empty {a library without cells is an error} -body {
    hvtp_run [hvtp_library empty.gds {}]
} -result {1 {no cells in empty.gds}}

test review-hvtp-no-outline {a cell without an areaid.standardc outline is an error} -body {
    hvtp_run [hvtp_library outline.gds [list [list alpha $outline {{0 1.25 1.38 2.72}}] [list beta {} {{0 1.25 1.38 2.72}}]]]
} -result {1 {beta has no areaid.standardc outline}}

file delete -force $scratch
cleanupTests
