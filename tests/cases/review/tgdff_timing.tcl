proc fail {message} {
    puts stderr "tgdff_timing: $message"
    exit 1
}

proc passes {point level vdd probe} {
    set limit [expr {$level ? 0.9 * $vdd : 0.1 * $vdd}]
    foreach name [list $probe q_end] {
        set value [dict get $point $name]
        if {$level ? $value < $limit : $value > $limit} {
            return 0
        }
    }
    return 1
}

# least offset of a sweep that passes with every larger offset
proc boundary {sweep points level vdd probe} {
    set points [lsort -real -decreasing -index 0 $points]
    set last {}
    foreach entry $points {
        lassign $entry offset point
        if {![passes $point $level $vdd $probe]} {
            if {$last eq {}} {
                fail "$sweep: the first point ($offset ps) fails $probe"
            }
            return $last
        }
        set last $offset
    }
    fail "$sweep: no point fails $probe"
}

set number {-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set reference_pattern "^reference level (\[01\]) vdd ($number) clk_to_q ($number) clk_to_90 ($number)\$"
set point_pattern "^point kind (\[01\]) level (\[01\]) offset ($number) q_push ($number) q_window ($number) q_end ($number)\$"

if {$argc == 0} {
    fail "usage: tgdff_timing.tcl LOG ..."
}
set logs [dict create]
foreach log $argv {
    if {[catch {open $log} channel]} {
        fail $channel
    }
    set references [dict create]
    set sweeps [dict create]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[string match reference* $line]} {
            if {![regexp $reference_pattern $line -> level vdd clk_to_q clk_to_90]} {
                fail "$log: unparsed line: $line"
            }
            dict set references $level [list $vdd $clk_to_q $clk_to_90]
        } elseif {[string match point* $line]} {
            if {![regexp $point_pattern $line -> kind level offset push window end]} {
                fail "$log: unparsed line: $line"
            }
            dict lappend sweeps "$kind $level" \
                [list $offset [dict create q_push $push q_window $window q_end $end]]
        } elseif {[regexp -nocase {^error|fatal|aborted|singular|timestep too small} $line]} {
            fail "$log: $line"
        }
    }
    close $channel

    foreach level {0 1} {
        if {![dict exists $references $level]} {
            fail "$log: no reference run for level $level"
        }
        foreach kind {0 1} name {setup hold} {
            if {![dict exists $sweeps "$kind $level"]} {
                fail "$log: no $name sweep for level $level"
            }
            set count [llength [dict get $sweeps "$kind $level"]]
            if {$count != 71} {
                fail "$log: $name sweep for level $level has $count points, not 71"
            }
            set offsets [lsort -real [lmap entry [dict get $sweeps "$kind $level"] {lindex $entry 0}]]
            foreach offset [lrange $offsets 1 end] previous [lrange $offsets 0 end-1] {
                if {$offset == $previous} {
                    fail "$log: $name sweep for level $level has offset $offset twice"
                }
            }
        }
    }
    dict set logs $log [list $references $sweeps]
}

set edges {0 falling 1 rising}
dict for {log found} $logs {
    lassign $found references sweeps
    set vdd [lindex [dict get $references 1] 0]
    set lines {}
    foreach level {0 1} {
        set clk_to_q [expr {[lindex [dict get $references $level] 1] * 1e12}]
        lappend lines [format "%s clk_to_q %s D %.1f ps" $log [dict get $edges $level] $clk_to_q]
    }
    foreach kind {0 1} name {setup hold} {
        foreach level {0 1} {
            set points [dict get $sweeps "$kind $level"]
            set sweep "$log $name level $level"

            # a hold sweep moves the D edge away from the captured level
            set edge [dict get $edges [expr {$kind ? 1 - $level : $level}]]
            lappend lines [format "%s %s %s D %s ps, %s ps with 10%% push-out" $log $name $edge \
                [boundary $sweep $points $level $vdd q_window] [boundary $sweep $points $level $vdd q_push]]
        }
    }
    puts [join $lines \n]
}
