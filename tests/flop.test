package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
source [file join $root char library.tcl]
source [file join $here deck.tcl]

# a sampled ramp of Q from one level to the other
proc flop_wave {from to start end} {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        set time [expr {$i * 1e-11}]
        lappend times $time
        if {$time <= $start} {
            lappend values $from
        } elseif {$time >= $end} {
            lappend values $to
        } else {
            lappend values [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
        }
    }
    return [list $times $values]
}

# a trial that passes every offset at or above a threshold, counting its calls
proc flop_threshold_trial {threshold offsets} {
    incr ::flop_calls
    set passes {}
    foreach offset $offsets {
        lappend passes [expr {$offset >= $threshold}]
    }
    return $passes
}

# pass condition

test flop-captured-just-past {Q 0.1% of vdd past 90% at the check time passes} -body {
    # Q rises from 0 at 0.2 ns to 1.8 V at 0.6 ns, so it is at 1.62 V at 0.56 ns
    lassign [flop_wave 0.0 1.8 2e-10 6e-10] times values
    list [fraytick::char::captured $times $values 1 5.605e-10 1.8] \
        [fraytick::char::captured $times $values 1 5.595e-10 1.8]
} -result {1 0}

test flop-captured-low-just-past {a falling Q just past 10% at the check time passes, just short fails} -body {
    lassign [flop_wave 1.8 0.0 2e-10 6e-10] times values
    list [fraytick::char::captured $times $values 0 5.605e-10 1.8] \
        [fraytick::char::captured $times $values 0 5.595e-10 1.8]
} -result {1 0}

test flop-captured-falls-back {Q past 90% at the check time that falls back later fails} -body {
    lassign [flop_wave 0.0 1.8 2e-10 4e-10] times values
    lset values end 1.6
    fraytick::char::captured $times $values 1 5e-10 1.8
} -result 0

test flop-captured-past-end {a check time past the end of the run is an error} -body {
    lassign [flop_wave 0.0 1.8 2e-10 4e-10] times values
    fraytick::char::captured $times $values 1 2e-9 1.8
} -returnCodes error -match glob -result {*past the run's end*}

# least passing offset

test flop-least-ascending {the least passing offset, offsets ascending} -body {
    fraytick::char::least_passing {10e-12 20e-12 30e-12 40e-12} {0 0 1 1}
} -result {30e-12 20e-12}

test flop-least-descending {the least passing offset, offsets descending} -body {
    fraytick::char::least_passing {40e-12 30e-12 20e-12 10e-12} {1 1 0 0}
} -result {30e-12 20e-12}

test flop-least-unequal-gaps {unequal offsets in both orders give the same least} -body {
    list [fraytick::char::least_passing {-5e-12 12e-12 13e-12 90e-12} {0 0 1 1}] \
        [fraytick::char::least_passing {13e-12 90e-12 -5e-12 12e-12} {1 1 0 0}]
} -result {{13e-12 12e-12} {13e-12 12e-12}}

test flop-least-fail-above-pass {a fail above a pass voids the passes below it} -body {
    fraytick::char::least_passing {10e-12 20e-12 30e-12 40e-12} {1 0 1 1}
} -result {30e-12 20e-12}

test flop-least-all-pass {every offset passing leaves no failing one} -body {
    fraytick::char::least_passing {10e-12 20e-12} {1 1}
} -result {10e-12 {}}

test flop-least-none-pass {no offset passing leaves no least} -body {
    fraytick::char::least_passing {10e-12 20e-12} {0 0}
} -result {{} 20e-12}

test flop-least-garbled {a result that is not 0 or 1 is an error} -body {
    fraytick::char::least_passing {10e-12 20e-12} {1 yes}
} -returnCodes error -match glob -result {*garbled trial*}

test flop-least-short {fewer results than offsets is an error} -body {
    fraytick::char::least_passing {10e-12 20e-12} {1}
} -returnCodes error -match glob -result {*2 offsets against 1 results*}

# search

test flop-search-seeded {a seeded search ends within 2 ps above the threshold, refined until it gets there} -body {
    # a bracket of 50 ps shrinks fourfold a sweep: 12.5, 3.1, then 0.8 ps
    set ::flop_calls 0
    set found [fraytick::char::search {flop_threshold_trial 37.3e-12} 40e-12 100e-12]
    list [expr {$found >= 37.3e-12 && $found - 37.3e-12 < 2e-12}] $::flop_calls
} -result {1 4}

test flop-search-moves {a threshold outside the first sweep moves it by whole spans} -body {
    set ::flop_calls 0
    set found [fraytick::char::search {flop_threshold_trial -230e-12} 0.0 100e-12]
    list [expr {$found >= -230e-12 && $found + 230e-12 < 2e-12}] $::flop_calls
} -result {1 5}

test flop-search-never-passes {a trial that never passes fails after a bounded number of moves} -body {
    set ::flop_calls 0
    list [catch {fraytick::char::search {flop_threshold_trial 1.0} 0.0 100e-12} message] \
        [string match "*after 6 moves*" $message] $::flop_calls
} -result {1 1 7}

test flop-search-floor {a width search that passes at its floor gives the floor} -body {
    set ::flop_calls 0
    list [fraytick::char::search {flop_threshold_trial 10e-12} 100e-12 400e-12 50e-12] $::flop_calls
} -result {50e-12 1}

test flop-search-above-floor {a width search that fails at its floor finds the width above it} -body {
    set found [fraytick::char::search {flop_threshold_trial 180e-12} 100e-12 400e-12 50e-12]
    expr {$found >= 180e-12 && $found - 180e-12 < 2e-12}
} -result 1

test flop-search-never-below-floor {a sweep that moves down stops at the floor, and no trial goes below it} -body {
    # the first sweep, 300 to 360 ps, passes everywhere; the move down would reach 180 ps
    set ::flop_least 1.0
    proc flop_floor_trial {offsets} {
        set ::flop_least [tcl::mathfunc::min $::flop_least {*}$offsets]
        return [lrepeat [llength $offsets] 1]
    }
    list [fraytick::char::search flop_floor_trial 330e-12 60e-12 250e-12] [expr {$::flop_least >= 250e-12}]
} -result {250e-12 1}

# trials on a stub session

# the characteriser in an interpreter of its own, whose session moves Q of copy k
# the k-th of delays after its last CLK rise; garbled names a copy whose Q holds nan
proc flop_stub {delays {garbled ""}} {
    global root here
    set child [interp create]
    $child eval [list lappend auto_path $root]
    $child eval [list source [file join $here cases char stub_trial_spice.tcl]]
    $child eval [list source [file join $root char library.tcl]]
    $child eval [list dict set fraytick::spice::model delays $delays]
    $child eval [list dict set fraytick::spice::model garbled $garbled]
    $child eval {
        set roles [fraytick::char::main_roles [fraytick::char::entry fraytick__tgdff_1]]
        set sessions {0 level0 1 level1}
    }
    return $child
}

test flop-trial-check-time {a constraint trial passes Q at 90% 1.09 t90 after the clock edge and fails it at 1.11 t90} -body {
    set child [flop_stub {}]
    lmap delays {{109e-12 111e-12} {111e-12 109e-12}} {
        $child eval [list dict set fraytick::spice::model delays $delays]
        lmap {kind edge} {setup rise setup fall hold rise hold fall} {
            $child eval "fraytick::char::constraint_trial \$sessions \$roles $kind $edge 0.01 0.15 100e-12 1.8 {20e-12 40e-12}"
        }
    }
} -cleanup {
    interp delete $child
} -result {{{1 0} {1 0} {1 0} {1 0}} {{0 1} {0 1} {0 1} {0 1}}}

test flop-trial-pulse-check-time {a pulse trial passes Q at 90% 1.09 t90 after the capturing edge and fails it at 1.11 t90} -body {
    set child [flop_stub {}]
    lmap delays {{109e-12 111e-12} {111e-12 109e-12}} {
        $child eval [list dict set fraytick::spice::model delays $delays]
        lmap {sense level} {high 1 high 0 low 1 low 0} {
            $child eval "fraytick::char::pulse_trial \$sessions \$roles $sense $level 0.15 100e-12 1.8 {200e-12 250e-12}"
        }
    }
} -cleanup {
    interp delete $child
} -result {{{1 0} {1 0} {1 0} {1 0}} {{0 1} {0 1} {0 1} {0 1}}}

test flop-trial-garbled {a trial whose Q comes back with nan in it is an error} -body {
    set child [flop_stub {100e-12 100e-12} 1]
    $child eval {fraytick::char::constraint_trial $sessions $roles setup rise 0.01 0.01 100e-12 1.8 {20e-12 40e-12}}
} -cleanup {
    interp delete $child
} -returnCodes error -result {unparsed figure 'nan' in v(out_q_1)}

# D's 50% point less CLK's in each copy of a constraint trial, ps
proc flop_data_edges {kind edge offsets} {
    set child [flop_stub [lrepeat [llength $offsets] 100e-12]]
    $child eval "fraytick::char::constraint_trial \$sessions \$roles $kind $edge 0.15 0.5 100e-12 1.8 [list $offsets]"
    set found {}
    dict for {session drives} [$child eval {set fraytick::spice::sources}] {
        for {set k 0} {$k < [llength $offsets]} {incr k} {
            set clock [lindex [$child eval [list fraytick::spice::crossings [dict get $drives v_clk_$k] 0.9]] 0]
            set data [lindex [$child eval [list fraytick::spice::crossings [dict get $drives v_d_$k] 0.9]] 0]
            lappend found [format %.1f [expr {($data - $clock) * 1e12}]]
        }
    }
    interp delete $child
    return $found
}

test flop-trial-hold-edge {a hold trial moves D the offset after the clock edge, either side of it} -body {
    list [flop_data_edges hold rise {-30e-12 45e-12}] [flop_data_edges hold fall {45e-12 -30e-12}]
} -result {{-30.0 45.0} {45.0 -30.0}}

test flop-trial-setup-edge {a setup trial moves D the offset before the clock edge, either side of it} -body {
    list [flop_data_edges setup rise {-30e-12 45e-12}] [flop_data_edges setup fall {45e-12 -30e-12}]
} -result {{30.0 -45.0} {-45.0 30.0}}

# Pulse width rows against stub trials that need the given width for each sense and
# stored level: 1 for each point within 2 ps above the wider level's need
proc flop_width_rows {needs} {
    set child [flop_stub {}]
    $child eval [list set needs $needs]
    $child eval {
        proc fraytick::char::constraint_trial {args} {
            lmap offset [lindex $args end] {expr {$offset >= 10e-12}}
        }
        proc fraytick::char::pulse_trial {sessions roles sense level clock_slew to90 vdd widths} {
            lmap width $widths {expr {$width >= [dict get $::needs $sense $level]}}
        }
        set to90 {}
        foreach slew $fraytick::char::constraint_slews {
            dict set to90 $slew {rise 100e-12 fall 100e-12}
        }
        set sweeps [fraytick::char::constraint_sweeps $sessions $roles 1.8 $to90 {high low}]
    }
    set found {}
    foreach sense {high low} {
        set wider [tcl::mathfunc::max {*}[dict values [dict get $needs $sense]]]
        lappend found [lmap width [$child eval "dict get \$sweeps widths $sense"] {
            expr {$width >= $wider && $width - $wider < 2e-12}
        }]
    }
    interp delete $child
    return $found
}

test flop-width-wider-level {the pulse width is the wider of the two stored levels, whichever it is} -body {
    list [flop_width_rows {high {1 150e-12 0 120e-12} low {1 95e-12 0 130e-12}}] \
        [flop_width_rows {high {1 120e-12 0 150e-12} low {1 130e-12 0 95e-12}}]
} -result {{{1 1 1} {1 1 1}} {{1 1 1} {1 1 1}}}

# The distinct delays, slews, energies and settled times of the error-detecting flop's
# rows from a stub row run, whose two states of the other store take the figures that
# order names, in turn. drop names an arc that the run leaves out.
proc flop_shadow_rows {order {drop ""}} {
    set child [flop_stub {}]
    $child eval [list set order $order]
    $child eval [list set drop $drop]
    $child eval {
        set figures {slow {delay 300e-12 slew 30e-12 energy 3e-15 to90 400e-12}
            fast {delay 200e-12 slew 20e-12 energy 2e-15 to90 250e-12}}
        proc fraytick::char::shadow_row_run {farads session entry slew ramp scale vdd leakage} {
            set records {}
            foreach load $farads {
                set record {}
                foreach {pin role states} {CLK Q {SH0 SH1} CLK ERR {SH0 SH1} CLKD ERR {Q0 Q1} D ERR {Q0 Q1}} {
                    foreach direction {rise fall} {
                        if {"$pin $role $direction" eq $::drop} {
                            continue
                        }
                        foreach state $states name $::order {
                            dict set record arc $pin $role $direction $state [dict get $::figures $name]
                        }
                    }
                }
                foreach key {CLK {D open} {D closed} CLKD} {
                    foreach edge {rise fall} {
                        dict set record pin $key $edge energy 1e-15
                    }
                }
                dict set record capacitance {CLK {rise 2e-15 fall 2e-15} D {rise 1e-15 fall 1e-15}}
                dict set record least {CLK {rise 2e-15 fall 2e-15} D {rise 0.5e-15 fall 0.5e-15}}
                lappend records $record
            }
            return $records
        }
        set rows [fraytick::char::shadow_to_output {{stub {0.5e-15 2e-15 6e-15 15e-15} 0.75} {stub {40e-15} 1.5}} \
            [fraytick::char::entry fraytick__errdff_1] 1.8 {}]
    }
    set rows [$child eval {set rows}]
    interp delete $child
    set found [dict create]
    set tables [list clock [dict get $rows clock_tables] follower [dict get $rows follower_tables] \
        {*}[dict get $rows shadow tables]]
    dict for {name table} $tables {
        foreach direction {rise fall} {
            dict for {figure values} [dict get $table $direction] {
                dict lappend found $figure {*}[concat {*}$values]
            }
        }
    }
    foreach to90 [list [dict get $rows to90] [dict get $rows shadow to90]] {
        dict for {slew times} $to90 {
            dict lappend found to90 {*}[dict values $times]
        }
    }
    dict map {figure values} $found {lsort -real -unique $values}
}

test flop-shadow-slower-state {every row of Q and ERR takes the slower state of the other store, with its slew and energy} -body {
    list [flop_shadow_rows {fast slow}] [flop_shadow_rows {slow fast}]
} -result [lrepeat 2 {delay 300e-12 slew 30e-12 energy 3e-15 to90 400e-12}]

test flop-shadow-missing-arc {a shadow row without an arc of ERR is an error} -body {
    flop_shadow_rows {fast slow} {D ERR fall}
} -returnCodes error -result {no fall of ERR from D in the shadow row}

test flop-keep-capacitance-order {a pin keeps its greatest and least charge over swing, in either order} -body {
    lmap order {{5e-15 13e-15 9e-15} {13e-15 9e-15 5e-15}} {
        set record {}
        foreach measured $order {
            set record [fraytick::char::keep_capacitance $record D rise $measured]
        }
        list [dict get $record capacitance D rise] [dict get $record least D rise]
    }
} -result {{13e-15 5e-15} {13e-15 5e-15}}

# One shadow row run on stub waves: Q and ERR follow the event model 100 ps after each
# event (300 ps after a D edge with CLK low) in 100 ps ramps, and each input edge draws a
# triangle of current whose charge over swing is D's capacitance in the clock state after
# it (13, 9, 8 and 5 fF with both low, CLK low, CLKD low and both high) or 1.4 fF. stuck
# keeps ERR still on D's edges with CLK low. Returns D's rise capacitance and its least
# (fF) and the distinct D to ERR delays of the record (ps).
proc flop_shadow_stub_row {stuck} {
    set child [flop_stub {}]
    $child eval [list set stuck $stuck]
    try {
        return [$child eval {
        proc fraytick::char::drive_events {session pins events ramp vdd copies} {
            set ::driven [list $events $ramp $vdd]
        }
        proc fraytick::char::transient {session stop} {
            lassign $::driven events ramp vdd
            set ::waves [dict create]
            set ::grid [list 0.0 $stop]
            set state [dict create CLK 0 D 0 CLKD 0 Q 0 SH 0 ERR 0]
            dict for {name level} {Q 0 ERR 0} {
                dict set ::waves v(out_[string tolower $name]_0) [list 0.0 0.0]
            }
            foreach name {clk d clkd} {
                dict set ::waves i(v_${name}_0) [list 0.0 0.0]
            }
            foreach item $events {
                lassign $item event time
                set after [fraytick::char::shadow_model $state $event]
                lassign $event pin level
                set open [expr {$pin eq "D" && ![dict get $after CLK]}]
                if {$open && $::stuck} {
                    dict set after ERR [dict get $state ERR]
                }
                set capacitance 1.4e-15
                if {$pin eq "D"} {
                    set capacitance [dict get {00 13e-15 01 9e-15 10 8e-15 11 5e-15} \
                        [dict get $after CLK][dict get $after CLKD]]
                }
                set peak [expr {($level ? -2.0 : 2.0) * $capacitance * $vdd / $ramp}]
                set begin [expr {$time - $ramp / 2.0}]
                set end [expr {$time + $ramp / 2.0}]
                dict lappend ::waves i(v_[string tolower $pin]_0) $begin 0.0 $time $peak $end 0.0
                lappend ::grid $begin $time $end
                foreach name {Q ERR} {
                    if {[dict get $after $name] != [dict get $state $name]} {
                        set start [expr {$time + ($open ? 300e-12 : 100e-12)}]
                        set from [expr {[dict get $state $name] * $vdd}]
                        set to [expr {[dict get $after $name] * $vdd}]
                        dict lappend ::waves v(out_[string tolower $name]_0) $start $from [expr {$start + 100e-12}] $to
                        lappend ::grid $start [expr {$start + 100e-12}]
                    }
                }
                set state $after
            }
            set ::grid [lsort -real -unique $::grid]
            return $::grid
        }
        proc fraytick::char::wave {session expression} {
            if {$expression eq "i(vpwr_0)"} {
                return [lrepeat [llength $::grid] -1e-6]
            }
            set points [dict get $::waves $expression]
            set values {}
            foreach time $::grid {
                set value [lindex $points end]
                foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
                    if {$time >= $t0 && $time <= $t1} {
                        set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                        break
                    }
                }
                lappend values $value
            }
            return $values
        }
        set leakage [dict create]
        foreach clock {0 1} {
            foreach data {0 1} {
                foreach stored {0 1} {
                    foreach shadow {0 1} {
                        foreach error {0 1} {
                            dict set leakage [fraytick::char::when [list CLK $clock D $data Q $stored \
                                CLKD $shadow ERR $error]] 0.0
                        }
                    }
                }
            }
        }
        set entry [fraytick::char::entry fraytick__errdff_1]
        set record [lindex [fraytick::char::shadow_row_run {2e-15} stub $entry 0.04 \
            [fraytick::char::ramp_of 0.04] 1 1.8 $leakage] 0]
        set delays {}
        dict for {direction states} [dict get $record arc D ERR] {
            dict for {other timing} $states {
                lappend delays [format %.1f [expr {[dict get $timing delay] * 1e12}]]
            }
        }
        list [format %.2f [expr {[dict get $record capacitance D rise] * 1e15}]] \
            [format %.2f [expr {[dict get $record least D rise] * 1e15}]] [lsort -unique $delays]
        }]
    } finally {
        interp delete $child
    }
}

test flop-shadow-stub-row {D's charge is the greatest and least over the clock states, and no D edge with CLK low gives an arc} -body {
    flop_shadow_stub_row 0
} -result {13.00 5.00 150.0}

test flop-shadow-stub-stuck {ERR that stays still on a D edge with both clocks low is an error} -body {
    flop_shadow_stub_row 1
} -returnCodes error -result {ERR did not reach its new level on the rise of D}

# waveforms and entries

test flop-edges {ramps centred on their times} -body {
    lmap value [fraytick::char::edges 0.0 2e-11 {1e-9 1.8 2e-9 0.0}] {format %.4g $value}
} -result {0 0 9.9e-10 0 1.01e-09 1.8 1.99e-09 1.8 2.01e-09 0}

test flop-edges-overlap {edges closer than a ramp are an error} -body {
    fraytick::char::edges 0.0 2e-11 {1e-9 1.8 1.015e-9 0.0}
} -returnCodes error -match glob -result {*overlap*}

test flop-pulse-full {a pulse as wide as its ramp reaches the peak} -body {
    lmap value [fraytick::char::pulse_points 0.0 1.8 1e-10 1e-9 1e-10] {format %.4g $value}
} -result {9.5e-10 0 1.05e-09 1.8 1.05e-09 1.8 1.15e-09 0}

test flop-pulse-narrow {a pulse narrower than its ramp turns back short of the peak, crossing 50% at its edges} -body {
    # half a ramp wide: the peak is 0.75 of the swing, a quarter ramp after the start
    set points [fraytick::char::pulse_points 0.0 1.8 1e-10 1e-9 5e-11]
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    list [lmap value $points {format %.4g $value}] \
        [format %.4g [fraytick::char::crossing $times $values 0.9 rise 0 2e-9]] \
        [format %.4g [fraytick::char::crossing $times $values 0.9 fall 1e-9 2e-9]]
} -result {{9.5e-10 0 1.025e-09 1.35 1.1e-09 0} 1e-09 1.05e-09}

test flop-pulse-low {a low pulse starts from the supply} -body {
    lmap value [fraytick::char::pulse_points 1.8 0.0 1e-10 1e-9 5e-11] {format %.4g $value}
} -result {9.5e-10 1.8 1.025e-09 0.45 1.1e-09 1.8}

test flop-pulse-zero {a pulse of no width is an error} -body {
    fraytick::char::pulse_points 0.0 1.8 1e-10 1e-9 0.0
} -returnCodes error -match glob -result {*a pulse of width 0 s*}

test flop-storage-level {storage nodes follow the master while the clock is low and the state while it is high} -body {
    set low [dict create CLK 0 D 1 Q 0]
    set high [dict create CLK 1 D 1 Q 0]
    list [fraytick::char::storage_level master $low] [fraytick::char::storage_level !master $low] \
        [fraytick::char::storage_level master $high] [fraytick::char::storage_level !state $high]
} -result {1 0 0 1}

test flop-storage-garbled {a storage level that names nothing known is an error} -body {
    fraytick::char::storage_level slave [dict create CLK 0 D 1 Q 0]
} -returnCodes error -match glob -result {*not state, master, shadow or error, or the inverse of one*}

test flop-entry-needs-clock {a flip-flop entry without a clock is an error} -body {
    fraytick::char::flop_pins [dict create kind flipflop pins {D input Q output} clock {} next_state D]
} -returnCodes error -match glob -result {*needs clock*}

# the shadow latch of the error-detecting flop
test flop-shadow-level {the shadow latch follows D while CLKD is low and holds Q xor ERR while it is high} -body {
    set open [dict create CLK 1 D 1 Q 0 CLKD 0 ERR 1]
    set closed [dict create CLK 1 D 1 Q 1 CLKD 1 ERR 1]
    list [fraytick::char::storage_level shadow $open] [fraytick::char::storage_level !shadow $open] \
        [fraytick::char::storage_level shadow $closed] [fraytick::char::storage_level !error $closed]
} -result {1 0 0 0}

test flop-shadow-states {the leakage states drop an open shadow latch whose ERR is not Q xor D} -body {
    set states [fraytick::char::leakage_states [dict create CLK CLK D D Q Q CLKD CLKD ERR ERR]]
    set wrong 0
    foreach state $states {
        if {![dict get $state CLKD] && [dict get $state ERR] != ([dict get $state D] ^ [dict get $state Q])} {
            incr wrong
        }
    }
    list [llength $states] $wrong [llength [fraytick::char::leakage_states [dict create CLK CLK D D Q Q]]]
} -result {24 0 8}

test flop-shadow-one-output {a flop with a shadow clock and one output is an error} -body {
    fraytick::char::shadow_pins [dict create pins {D input CLK input CLKD input Q output} shadow_clock CLKD]
} -returnCodes error -match glob -result {*needs two outputs*}

test flop-shadow-roles {the shadow latch's trials clock CLKD, hold CLK high and watch ERR} -body {
    set entry [dict create pins {D input CLK input CLKD input Q output ERR output} clock CLK next_state D \
        shadow_clock CLKD]
    set main [fraytick::char::main_roles $entry]
    set late [fraytick::char::shadow_roles $entry]
    list [dict get $main held] [dict get $late clock] [dict get $late output] [dict get $late held] \
        [fraytick::char::pass_level $main 0] [fraytick::char::pass_level $late 0]
} -result {{CLKD low} CLKD ERR {CLK high} 0 1}

test flop-shadow-model {CLK loads D into Q, an open latch follows D, and ERR is Q xor the latch} -body {
    set state [dict create CLK 0 D 1 CLKD 1 Q 0 SH 0 ERR 0]
    set loaded [fraytick::char::shadow_model $state {CLK 1}]
    set opened [fraytick::char::shadow_model $loaded {CLKD 0}]
    set moved [fraytick::char::shadow_model $opened {D 0}]
    lmap after [list $loaded $opened $moved] {list [dict get $after Q] [dict get $after SH] [dict get $after ERR]}
} -result {{1 0 1} {1 1 0} {1 0 1}}

# every arc of Q and ERR in both states of the other store, and each input edge once with
# no output moving, from the events that the shadow row runs; a D edge that moves an
# output with CLK low gives its charge only
test flop-shadow-events-cover {the shadow row's events take every arc of ERR in both states} -body {
    set roles {CLK CLK D D CLKD CLKD}
    set state [dict create CLK 0 D 0 CLKD 0 Q 0 SH 0 ERR 0]
    set found {}
    set first 1
    foreach event [fraytick::char::shadow_events CLK CLKD D] {
        set after [fraytick::char::shadow_model $state $event]
        if {!$first} {
            lassign $event pin level
            set moved 0
            foreach role {Q ERR} {
                if {$pin eq "D" && ![dict get $after CLK] && [dict get $after $role] != [dict get $state $role]} {
                    lappend found "$pin $role moved, charge only"
                    incr moved
                    continue
                }
                if {[dict get $after $role] != [dict get $state $role]} {
                    set other [expr {$pin eq "CLK" ? "SH[dict get $state SH]" : "Q[dict get $state Q]"}]
                    lappend found "$pin $role [expr {[dict get $after $role] ? "rise" : "fall"}] $other"
                    incr moved
                }
            }
            if {!$moved} {
                lappend found "$pin [expr {$level ? "rise" : "fall"}] quiet"
            }
        }
        set first 0
        set state $after
    }
    set wanted {}
    foreach direction {rise fall} {
        foreach other {SH0 SH1} {
            lappend wanted "CLK ERR $direction $other" "CLK Q $direction $other"
        }
        foreach pin {CLKD D} {
            foreach other {Q0 Q1} {
                lappend wanted "$pin ERR $direction $other"
            }
        }
        foreach pin {CLK D CLKD} {
            lappend wanted "$pin $direction quiet"
        }
    }
    set missing {}
    foreach item $wanted {
        if {$item ni $found} {
            lappend missing $item
        }
    }
    set missing
} -result {}

test flop-shadow-events-clock-states {D rises and falls in each level pair of CLK and CLKD} -body {
    set state [dict create CLK 0 D 0 CLKD 0 Q 0 SH 0 ERR 0]
    set found {}
    foreach event [fraytick::char::shadow_events CLK CLKD D] {
        set after [fraytick::char::shadow_model $state $event]
        if {[lindex $event 0] eq "D"} {
            lappend found "CLK [dict get $after CLK] CLKD [dict get $after CLKD] [expr {[lindex $event 1] ? "rise" : "fall"}]"
        }
        set state $after
    }
    lsort -unique $found
} -result {{CLK 0 CLKD 0 fall} {CLK 0 CLKD 0 rise} {CLK 0 CLKD 1 fall} {CLK 0 CLKD 1 rise} {CLK 1 CLKD 0 fall} {CLK 1 CLKD 0 rise} {CLK 1 CLKD 1 fall} {CLK 1 CLKD 1 rise}}

test flop-pass-level-garbled {an expectation that is neither stored nor differs is an error} -body {
    fraytick::char::pass_level [dict create expect inverted] 1
} -returnCodes error -match glob -result {*neither stored nor differs*}

test flop-held-garbled {a held pin that is neither low nor high is an error} -body {
    fraytick::char::drive_held nosession [dict create held [dict create CLK first]] 0 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test flop-preloaded-missing {a trial for a level that no sweep session starts at is an error} -body {
    fraytick::char::preloaded [dict create 0 spice1] 1
} -returnCodes error -match glob -result {*no sweep session starts at level 1*}

test flop-start-limits {a copy must start within a tenth of vdd of its preloaded level} -body {
    set times {0 1e-9}
    list [catch {fraytick::char::check_start $times {0.179 0.0} 0 1.8}] \
        [catch {fraytick::char::check_start $times {0.181 0.0} 0 1.8}] \
        [catch {fraytick::char::check_start $times {1.621 1.8} 1 1.8}] \
        [catch {fraytick::char::check_start $times {1.619 1.8} 1 1.8}]
} -result {0 1 0 1}

# Liberty tables of other shapes

test flop-tables-constraint {a 3 x 3 constraint table passes, and one a row short fails} -body {
    set good "rise_constraint (\"constraint_template\") \{\n index_1 (\"0.01, 0.5, 1.5\");\n index_2 (\"0.01, 0.5, 1.5\");\n values (\"1, 2, 3\", \"1, 2, 3\", \"1, 2, 3\");\n\}\n"
    set short [string map {{, "1, 2, 3");} {);}} $good]
    list [catch {fraytick::char::check_tables good $good}] \
        [catch {fraytick::char::check_tables short $short} message] $message
} -result {0 1 {short: the values on line 4 hold 2 rows, not 3}}

test flop-tables-line {a table of one index holds one row of as many entries} -body {
    set good "rise_constraint (\"width_template\") \{\n index_1 (\"0.01, 0.5, 1.5\");\n values (\"1, 2, 3\");\n\}\n"
    set long [string map {{"1, 2, 3"} {"1, 2, 3, 4"}} $good]
    list [catch {fraytick::char::check_tables good $good}] \
        [catch {fraytick::char::check_tables long $long} message] $message
} -result {0 1 {long: the values on line 3 hold a row of 4 entries, not 3}}

test flop-tables-no-index {a table without index_1 is an error} -body {
    fraytick::char::check_tables none "rise_power (\"x\") \{\n values (\"1\");\n\}\n"
} -returnCodes error -result {none: the values on line 2 have no index_1}


# the command line on a flip-flop

# a scratch build holding the committed LEF of the flop and the given netlist text, if any
proc flop_build {name netlist} {
    global root env
    set build [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-flop-[pid]-$name]
    file delete -force $build
    file mkdir [file join $build extracted] [file join $build lef]
    file copy [file join $root lef fraytick__tgdff_1.lef] [file join $build lef]
    if {$netlist ne ""} {
        set channel [open [file join $build extracted fraytick__tgdff_1.spice] w]
        puts -nonewline $channel $netlist
        close $channel
    }
    return $build
}

proc flop_char {build} {
    global root
    set status [catch {exec env FRAYTICK_BUILD=$build [info nameofexecutable] \
        [file join $root char char.tcl] fraytick__tgdff_1 tt 2>@1} output]
    return [list $status $output [glob -nocomplain -directory [file join $build char tt] *]]
}

test flop-cli-missing-netlist {a flop without a netlist fails before any session and leaves no Liberty} -body {
    set build [flop_build missing ""]
    lassign [flop_char $build] status output files
    list $status [string match "*no extracted netlist for fraytick__tgdff_1*" $output] $files \
        [file exists [file join $build run]]
} -cleanup {
    file delete -force $build
} -result {1 1 {} 0}

test flop-cli-garbled-netlist {a flop netlist cut short fails before any session and leaves no Liberty} -body {
    set channel [open [file join $root build extracted fraytick__tgdff_1.spice]]
    set text [read $channel]
    close $channel
    set build [flop_build garbled [string range $text 0 [expr {[string first ".ends" $text] - 1}]]]
    lassign [flop_char $build] status output files
    list $status [string match "*no complete .subckt fraytick__tgdff_1*" $output] $files \
        [file exists [file join $build run]]
} -cleanup {
    file delete -force $build
} -result {1 1 {} 0}

# the built flop against a deck of its own

# a cell's group in a built library
proc flop_cell_body {corner cell} {
    global root
    source [file join $root scripts liberty.tcl]
    set path [file join $root build lib [dict get [fraytick::char::corner $corner] library].lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {name body} [concat {*}[liberty::groups $text cell]] {
        if {$name eq $cell} {
            return $body
        }
    }
    error "no cell $cell in $path"
}

# the entry at the first clock and data slew of a constraint table in a built library
proc flop_constraint {corner kind edge} {
    set body [flop_cell_body $corner fraytick__tgdff_1]
    foreach {pin pin_body} [concat {*}[liberty::groups $body pin]] {
        foreach {unused timing} [concat {*}[liberty::groups $pin_body timing]] {
            if {[liberty::attribute $timing timing_type] eq "${kind}_rising"} {
                set table [lindex [liberty::groups $timing ${edge}_constraint] 0 1]
                return [expr {[lindex [liberty::numbers $table values] 0] * 1e-9}]
            }
        }
    }
    error "no $kind $edge constraint of fraytick__tgdff_1 at $corner"
}

# Three copies of the extracted flop at tt, each loaded with Q high by a first CLK
# edge: one whose D falls 1 ns before the measured edge, and two whose D falls the
# given times before it. Returns Q of the two at 1.1 times the first one's time
# to 10% after the CLK mid-point, where the pass condition reads it.
proc flop_setup_run {name early late} {
    global root env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-flop-[pid]-$name]
    set ramp [expr {0.01e-9 / 0.6}]
    set edge 4e-9
    set lines [list "* setup of fraytick__tgdff_1 at tt, three copies" \
        [deck_library] \
        ".include \"[file join $root build extracted fraytick__tgdff_1.spice]\"" \
        ".temp 25" ".option rshunt=1e18" \
        "vpwr vpwr 0 1.8" \
        [format "vclk clk 0 pwl(0 0 %.6g 0 %.6g 1.8 %.6g 1.8 %.6g 0 %.6g 0 %.6g 1.8)" \
            1e-9 [expr {1e-9 + $ramp}] 2e-9 [expr {2e-9 + $ramp}] [expr {$edge - $ramp / 2}] [expr {$edge + $ramp / 2}]]]
    foreach k {0 1 2} before [list 1e-9 $early $late] {
        set at [expr {$edge - $before}]
        lappend lines [format "vd%d d%d 0 pwl(0 1.8 %.9g 1.8 %.9g 0)" $k $k [expr {$at - $ramp / 2}] [expr {$at + $ramp / 2}]] \
            "x$k d$k clk q$k vpwr 0 vpwr 0 fraytick__tgdff_1" "c$k q$k 0 2f"
    }
    lappend lines ".control" "tran 5p 6n" \
        "meas tran reference when v(q0)=0.18 fall=1 from=[expr {$edge}]" \
        "let check = $edge + 1.1 * (reference - $edge)" \
        "meas tran early find v(q1) at=\$&check" \
        "meas tran late find v(q2) at=\$&check" \
        ".endc" ".end"
    set found [deck_measures $folder setup $lines {early late}]
    file delete -force $folder
    return $found
}

test flop-ngspice-setup-fall {at tt, D falling by the Liberty's setup meets the pass condition, and 6 ps later misses it} -body {
    set setup [flop_constraint tt setup fall]
    lassign [flop_setup_run setup $setup [expr {$setup - 6e-12}]] early late
    list [expr {$early < 0.18}] [expr {$late > 0.18}]
} -result {1 1}

# Two copies of the extracted error-detecting flop at tt with 2 fF on ERR, one with
# 0.5 fF and one with 40 fF on Q. CLKD is high with the shadow latch at 0, and a CLK
# edge stores a rising D. Returns the CLK to Q and CLK to ERR delays of both, s.
proc errflop_load_run {} {
    global root env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-flop-[pid]-qload]
    set ramp [expr {0.04e-9 / 0.6}]
    set edge 3e-9
    set lines [list "* CLK to ERR of fraytick__errdff_1 at tt against the load on Q" \
        [deck_library] \
        ".include \"[file join $root build extracted fraytick__errdff_1.spice]\"" \
        ".temp 25" ".option rshunt=1e18" \
        "vpwr vpwr 0 1.8" \
        [format "vclk clk 0 pwl(0 0 %.6g 0 %.6g 1.8 %.6g 1.8 %.6g 0 %.6g 0 %.6g 1.8)" \
            0.5e-9 [expr {0.5e-9 + $ramp}] 1.5e-9 [expr {1.5e-9 + $ramp}] [expr {$edge - $ramp / 2}] [expr {$edge + $ramp / 2}]] \
        "vclkd clkd 0 pwl(0 0 0.5n 0 0.51n 1.8)" \
        "vd d 0 pwl(0 0 2n 0 2.01n 1.8)"]
    foreach k {0 1} load {0.5f 40f} {
        lappend lines "x$k d clk clkd q$k e$k vpwr 0 vpwr 0 fraytick__errdff_1" "cq$k q$k 0 $load" "ce$k e$k 0 2f"
    }
    lappend lines ".control" "tran 5p 8n"
    foreach k {0 1} {
        lappend lines "meas tran q$k trig v(clk) val=0.9 rise=2 targ v(q$k) val=0.9 rise=1 td=2.5n" \
            "meas tran e$k trig v(clk) val=0.9 rise=2 targ v(e$k) val=0.9 rise=1 td=2.5n"
    }
    lappend lines ".endc" ".end"
    set found [deck_measures $folder load $lines {q0 e0 q1 e1}]
    file delete -force $folder
    return $found
}

test flop-ngspice-err-q-load {at tt, ERR's delay from CLK stays within 1% when Q's load goes from 0.5 to 40 fF} -body {
    lassign [errflop_load_run] q_light err_light q_heavy err_heavy
    list [expr {$q_heavy > 2.0 * $q_light}] [expr {abs($err_heavy - $err_light) < 0.01 * $err_light}]
} -result {1 1}

# a pin's group in a built library
proc flop_pin_body {corner cell pin} {
    foreach {found body} [concat {*}[liberty::groups [flop_cell_body $corner $cell] pin]] {
        if {$found eq $pin} {
            return $body
        }
    }
    error "no pin $pin of $cell at $corner"
}

# a pin's rise and fall capacitance in a built library, F
proc flop_pin_capacitance {corner cell pin} {
    set body [flop_pin_body $corner $cell $pin]
    return [lmap edge {rise fall} {
        set value [liberty::attribute $body ${edge}_capacitance]
        if {![string is double -strict $value]} {
            error "no ${edge}_capacitance of $pin of $cell at $corner"
        }
        expr {$value * 1e-12}
    }]
}

# the low ends of a pin's rise and fall capacitance ranges in a built library, F
proc flop_pin_least {corner cell pin} {
    set body [flop_pin_body $corner $cell $pin]
    return [lmap edge {rise fall} {
        expr {[lindex [liberty::numbers $body ${edge}_capacitance_range] 0] * 1e-12}
    }]
}

# Four copies of the extracted error-detecting flop, one per level pair of CLK and CLKD
# held from the start (master open, shadow latch open, both closed, both open), with
# 2 fF on Q and on ERR. D rises at 1, 5 and falls at 3 ns with 0.04 ns edges (20 to
# 80%). Returns each copy's charge into D over vdd on the rise at 5 ns and on the fall,
# integrated over 1.5 ns from the start of the ramp, F. The first rise is not measured,
# because it leaves the operating point and draws about 0.5 fF less than a later one at tt.
# A corner's deck runs once for every test that reads it.
proc errflop_d_charge_run {corner} {
    global root env errflop_charges
    if {[info exists errflop_charges($corner)]} {
        return $errflop_charges($corner)
    }
    set settings [fraytick::char::corner $corner]
    set vdd [dict get $settings vdd]
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraytick-flop-[pid]-dcharge-$corner]
    set ramp [expr {0.04e-9 / 0.6}]
    set lines [list "* charge into D of fraytick__errdff_1 at $corner in the four clock states" \
        [deck_library [dict get $settings process]] \
        ".include \"[file join $root build extracted fraytick__errdff_1.spice]\"" \
        ".temp [dict get $settings temp]" ".option rshunt=1e18" \
        "vpwr vpwr 0 $vdd"]
    set states {{0 1} {1 0} {1 1} {0 0}}
    foreach state $states k {0 1 2 3} {
        lassign $state clk clkd
        lappend lines "vclk$k clk$k 0 [expr {$clk * $vdd}]" "vclkd$k clkd$k 0 [expr {$clkd * $vdd}]" \
            [format "vd%d d%d 0 pwl(0 0 %.9g 0 %.9g %g %.9g %g %.9g 0 %.9g 0 %.9g %g)" $k $k \
                [expr {1e-9 - $ramp / 2}] [expr {1e-9 + $ramp / 2}] $vdd [expr {3e-9 - $ramp / 2}] $vdd \
                [expr {3e-9 + $ramp / 2}] [expr {5e-9 - $ramp / 2}] [expr {5e-9 + $ramp / 2}] $vdd] \
            "x$k d$k clk$k clkd$k q$k e$k vpwr 0 vpwr 0 fraytick__errdff_1" "cq$k q$k 0 2f" "ce$k e$k 0 2f"
    }
    lappend lines ".control" "tran 1p 7n"
    set measures {}
    foreach k {0 1 2 3} {
        foreach edge {rise fall} at {5e-9 3e-9} {
            set start [expr {$at - $ramp / 2}]
            lappend lines [format "meas tran %s%d integ i(vd%d) from=%.9g to=%.9g" $edge $k $k $start [expr {$start + 1.5e-9}]]
            lappend measures $edge$k
        }
    }
    lappend lines ".endc" ".end"
    set found [deck_measures $folder dcharge $lines $measures]
    file delete -force $folder

    # the source delivers a rise's charge as negative current
    set charges {}
    foreach {rise fall} $found {
        lappend charges [list [expr {-$rise / $vdd}] [expr {$fall / $vdd}]]
    }
    set errflop_charges($corner) $charges
    return $charges
}

test flop-ngspice-d-both-open {at tt, D's charge with CLK and CLKD both low is within 5% of the Liberty's D capacitance} -body {
    set open [lindex [errflop_d_charge_run tt] 3]
    set listed [flop_pin_capacitance tt fraytick__errdff_1 D]
    set far {}
    foreach edge {rise fall} measured $open wanted $listed {
        if {abs($measured - $wanted) > 0.05 * $measured} {
            lappend far [format "%s %.3f fF against %.3f fF" $edge [expr {$measured * 1e15}] [expr {$wanted * 1e15}]]
        }
    }
    set far
} -result {}

test flop-ngspice-d-both-closed {at tt, D's charge with CLK and CLKD both high is within 5% of the low end of the Liberty's D capacitance range} -body {
    set closed [lindex [errflop_d_charge_run tt] 2]
    set listed [flop_pin_least tt fraytick__errdff_1 D]
    set far {}
    foreach edge {rise fall} measured $closed wanted $listed {
        if {abs($measured - $wanted) > 0.05 * $measured} {
            lappend far [format "%s %.3f fF against %.3f fF" $edge [expr {$measured * 1e15}] [expr {$wanted * 1e15}]]
        }
    }
    set far
} -result {}

cleanupTests
