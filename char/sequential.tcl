namespace eval fraytick::char {
    # Constraint grid: clock and data slews, ns. The flop's inputs take no
    # slower slew than its last point (max_transition), because the slow ramps
    # would set the length of every sweep transient.
    variable constraint_slews {0.01 0.15 0.5}

    # constraints and pulse widths are taken at this load, F
    variable constraint_load 2e-15

    # fixtures in one sweep transient
    variable sweep_fixtures 3

    # a trial passes when Q is past 90% of its swing by this multiple of its
    # settled time to 90%, and stays there
    variable push_out 1.1

    # first sweep: width around the neighbouring point's result, or around
    # zero; a sweep that holds no fail below a pass moves and doubles
    variable seeded_span 60e-12
    variable first_span 600e-12
    variable shifts 6

    # refinement: at least twice, then until the fixtures lie this close
    variable refinements 2
    variable most_refinements 6
    variable resolution 2e-12

    # Settling time of a sweep phase: this multiple of the settled time to 90%,
    # and at least the least phase. Phases of a clock-to-output transient, where
    # Q must settle to 0.1% under 40 fF (clock_phase) or the inner nodes alone
    # (inner_phase), follow the ramp.
    variable phase_factor 2.0
    variable least_phase 0.3e-9
    variable clock_phase 4e-9
    variable inner_phase 1.2e-9

    # transient step limit, s
    variable step_limit 5e-12
}

proc fraytick::char::source_name {pin k} {
    return v_[string tolower $pin]_$k
}

# every fixture has its own sources and load, so that fixtures of one transient
# can see different edges
proc fraytick::char::fixture_nodes {entry k} {
    set nodes {}
    foreach port [ports $entry] {
        switch -- $port {
            VPWR - VPB { lappend nodes pwr_$k }
            VGND - VNB { lappend nodes 0 }
            default {
                set way [dict get [dict get $entry pins] $port]
                lappend nodes [node [expr {$way eq "output" ? "out" : "in"}] $port $k]
            }
        }
    }
    return [join $nodes]
}

proc fraytick::char::sequential_circuit {entry cell netlist farads} {
    set lines [list ".include \"$netlist\""]
    set saves {}
    set output [lindex [outputs $entry] 0]
    for {set k 0} {$k < [llength $farads]} {incr k} {
        set load [lindex $farads $k]
        lappend lines "vpwr_$k pwr_$k 0 {vdd}"
        foreach pin [inputs $entry] {
            lappend lines "[source_name $pin $k] [node in $pin $k] 0 pwl(0 0 1 0)"
            lappend saves "i([source_name $pin $k])"
        }
        lappend lines "x$k [fixture_nodes $entry $k] $cell"
        lappend lines [format "c_%s_%d %s 0 %.6g" [string tolower $output] $k [node out $output $k] $load]
        lappend saves "v([node out $output $k])" "i(vpwr_$k)"
    }
    lappend lines ".save [join $saves]"
    return [join $lines \n]
}

# a piecewise-linear level list: start level, then {time level} pairs as
# edges, each a straight ramp of ramp seconds centred on its time
proc fraytick::char::edges {start ramp changes} {
    set points [list 0 $start]
    set level $start
    set last 0.0
    foreach {time next} $changes {
        if {$next == $level} {
            continue
        }
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin <= $last} {
            fail "edges at [format %.4g $last] and [format %.4g $time] s overlap with a ramp of [format %.4g $ramp] s" FIGURE
        }
        lappend points $begin $level [expr {$time + $ramp / 2.0}] $next
        set last [expr {$time + $ramp / 2.0}]
        set level $next
    }
    return $points
}

proc fraytick::char::drive_fixture {session pin k points} {
    set values {}
    foreach point $points {
        lappend values [format %.9g $point]
    }
    fraytick::spice::run $session "alter @[source_name $pin $k]\[pwl\] = \[ [join $values] \]"
}

proc fraytick::char::ramp_of {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

proc fraytick::char::transient {session stop} {
    variable step_limit
    variable transients
    fraytick::spice::run $session [format "tran %.6g %.9g" $step_limit $stop]
    incr transients
    set times [wave $session time]
    if {[lindex $times end] < $stop * 0.999999} {
        fail "transient ended at [lindex $times end] s, before $stop s" FIGURE
    }
    return $times
}

# Q against the pass condition: past 90% of the swing toward level from
# check until the end of the run
proc fraytick::char::captured {times values level check vdd} {
    check_wave $times $values "captured level"
    if {$check > [lindex $times end]} {
        fail "check time [format %.4g $check] s lies past the run's end" FIGURE
    }
    set threshold [expr {$level ? 0.9 * $vdd : 0.1 * $vdd}]
    if {$level} {
        if {[value_at $times $values $check] < $threshold} {
            return 0
        }
    } elseif {[value_at $times $values $check] > $threshold} {
        return 0
    }
    set first [lsearch -sorted -real -bisect $times $check]
    foreach value [lrange $values [expr {$first + 1}] end] {
        if {$level ? $value < $threshold : $value > $threshold} {
            return 0
        }
    }
    return 1
}

# The least offset that passes with every larger offset. Offsets may come
# in any order; an offset that fails above a passing one voids those below.
proc fraytick::char::least_passing {offsets passes} {
    if {[llength $offsets] != [llength $passes] || ![llength $offsets]} {
        fail "[llength $offsets] offsets against [llength $passes] results" FIGURE
    }
    set pairs {}
    foreach offset $offsets pass $passes {
        if {![string is double -strict $offset] || $pass ni {0 1}} {
            fail "garbled trial '$offset $pass'" FIGURE
        }
        lappend pairs [list $offset $pass]
    }
    set least ""
    set below ""
    foreach pair [lsort -real -decreasing -index 0 $pairs] {
        lassign $pair offset pass
        if {!$pass} {
            set below $offset
            break
        }
        set least $offset
    }
    return [list $least $below]
}

proc fraytick::char::spread {low high count {inside 0}} {
    set found {}
    if {$inside} {
        set gap [expr {($high - $low) / ($count + 1.0)}]
        for {set j 1} {$j <= $count} {incr j} {
            lappend found [expr {$low + $j * $gap}]
        }
    } else {
        set gap [expr {($high - $low) / ($count - 1.0)}]
        for {set j 0} {$j < $count} {incr j} {
            lappend found [expr {$low + $j * $gap}]
        }
    }
    return $found
}

# Search for the least passing offset: a sweep of parallel fixtures around
# the seed, moved and widened until it holds a pass above a fail, then
# refined between the two. trial takes a list of offsets and returns a pass
# (1) or fail (0) for each. No offset goes below floor, and a pass at the
# floor gives the floor.
proc fraytick::char::search {trial seed span {floor ""}} {
    variable sweep_fixtures
    variable shifts
    variable refinements
    variable most_refinements
    variable resolution
    set low [expr {$seed - $span / 2.0}]
    set high [expr {$seed + $span / 2.0}]
    if {$floor ne "" && $low < $floor} {
        set low $floor
        set high [expr {$floor + $span}]
    }
    for {set attempt 0} {1} {incr attempt} {
        set offsets [spread $low $high $sweep_fixtures]
        set passes [{*}$trial $offsets]
        lassign [least_passing $offsets $passes] least below
        if {$least ne "" && $below ne ""} {
            break
        }
        if {$least ne "" && $floor ne "" && $low <= $floor} {
            return $floor
        }
        if {$attempt >= $shifts} {
            fail "no pass above a fail between [format %.4g $low] and [format %.4g $high] s after $shifts moves" FIGURE
        }
        set width [expr {2.0 * ($high - $low)}]
        if {$least eq ""} {
            set low $high
            set high [expr {$high + $width}]
        } else {
            set high $low
            set low [expr {$low - $width}]
            if {$floor ne "" && $low < $floor} {
                set low $floor
            }
        }
    }
    for {set round 0} {$round < $most_refinements} {incr round} {
        if {$round >= $refinements && $least - $below <= $resolution} {
            break
        }
        set offsets [spread $below $least $sweep_fixtures 1]
        set passes [{*}$trial $offsets]
        lassign [least_passing [concat $offsets $least] [concat $passes 1]] least inner
        if {$inner ne ""} {
            set below $inner
        }
    }
    return $least
}

proc fraytick::char::storage_level {value state} {
    switch -- $value {
        state { return [dict get $state Q] }
        !state { return [expr {![dict get $state Q]}] }
        master { return [expr {[dict get $state CLK] ? [dict get $state Q] : [dict get $state D]}] }
        !master { return [expr {[dict get $state CLK] ? ![dict get $state Q] : ![dict get $state D]}] }
        default { fail "storage level '$value' is not state, !state, master or !master" }
    }
}

proc fraytick::char::flop_pins {entry} {
    foreach key {clock next_state} {
        if {[dict get $entry $key] eq ""} {
            fail "a flip-flop entry needs $key"
        }
    }
    set output [lindex [outputs $entry] 0]
    return [list [dict get $entry clock] [dict get $entry next_state] $output]
}

# Leakage in every state of clock, data and output, from a session of its
# own: one fixture a state, each held there by node sets on its storage
# nodes, at gmin 1e-18 S as for combinational cells.
proc fraytick::char::sequential_leakage {entry cell netlist corner folder} {
    lassign [flop_pins $entry] clock data output
    set vdd [dict get $corner vdd]
    set states [states [list $clock $data $output]]
    set lines [list ".include \"$netlist\""]
    set k 0
    foreach state $states {
        set named [dict create CLK [dict get $state $clock] D [dict get $state $data] Q [dict get $state $output]]
        lappend lines "vpwr_$k pwr_$k 0 {vdd}"
        foreach pin [inputs $entry] {
            lappend lines "[source_name $pin $k] [node in $pin $k] 0 [expr {[dict get $state $pin] ? $vdd : 0}]"
        }
        lappend lines "x$k [fixture_nodes $entry $k] $cell"
        foreach {net value} [dict get $entry storage] {
            lappend lines ".nodeset v(x$k.$net)=[expr {[storage_level $value $named] ? $vdd : 0}]"
        }
        lappend lines ".nodeset v([node out $output $k])=[expr {[dict get $state $output] ? $vdd : 0}]"
        incr k
    }
    lappend lines ".option gmin=1e-18"
    set session [start_session $folder $corner [join $lines \n]]
    set found [dict create]
    try {
        fraytick::spice::run $session op
        set k 0
        foreach state $states {
            set level [lindex [wave $session v([node out $output $k])] 0]
            if {abs($level - [dict get $state $output] * $vdd) > 0.1 * $vdd} {
                fail "the leakage fixture of state [when $state] settled with $output at [format %.3f $level] V" FIGURE
            }
            set current [lindex [wave $session i(vpwr_$k)] 0]
            set power [expr {-$vdd * $current}]
            if {$power < 0} {
                fail "negative leakage [format %.4g $power] W in state [when $state]" FIGURE
            }
            dict set found [when $state] $power
            incr k
        }
    } finally {
        catch {fraytick::spice::stop $session}
    }
    return $found
}

# a miss doubles the phases and repeats the row; the longer phases stay for the rows after it
proc fraytick::char::clock_row {session entry slew vdd leakage {scale_name ""}} {
    variable doublings
    if {$scale_name ne ""} {
        upvar 1 $scale_name scale
    } else {
        set scale 1
    }
    set ramp [ramp_of $slew]
    while {1} {
        try {
            return [clock_row_run $session $entry $slew $ramp $scale $vdd $leakage]
        } trap {FRAYTICK CHAR MISS} {message} {
            if {$scale >= (1 << $doublings)} {
                fail "clock slew $slew ns: $message with phases $scale times the first" FIGURE
            }
            set scale [expr {2 * $scale}]
        }
    }
}

# One transient per clock slew, a load per fixture. The events, a ramp and a
# phase apart: CLK rises (loads 0), CLK falls, D rises, CLK rises (Q rises),
# CLK falls, D falls, CLK rises (Q falls), CLK falls, CLK rises (Q holds).
proc fraytick::char::clock_row_run {session entry slew ramp scale vdd leakage} {
    variable loads
    variable clock_phase
    variable inner_phase
    lassign [flop_pins $entry] clock data output
    set time [expr {$ramp + 1e-10}]
    set events {}
    foreach {pin level switching} [list $clock 1 1 $clock 0 0 $data 1 0 $clock 1 1 $clock 0 0 \
        $data 0 0 $clock 1 1 $clock 0 0 $clock 1 0] {
        lappend events [list $pin $level $time]
        set time [expr {$time + $ramp + $scale * ($switching ? $clock_phase : $inner_phase)}]
    }
    set stop [expr {$time - $ramp / 2.0}]
    foreach pin [list $clock $data] {
        set changes {}
        foreach event $events {
            lassign $event name level time
            if {$name eq $pin} {
                lappend changes $time [expr {$level * $vdd}]
            }
        }
        set points [edges 0.0 $ramp $changes]
        for {set k 0} {$k < [llength $loads]} {incr k} {
            drive_fixture $session $pin $k $points
        }
    }
    set times [transient $session $stop]
    set stop [lindex $times end]

    # windows: from an event's ramp start to the next one's
    set windows {}
    for {set e 0} {$e < [llength $events]} {incr e} {
        set start [expr {[lindex $events $e 2] - $ramp / 2.0}]
        set end [expr {$e + 1 < [llength $events] ? [lindex $events $e+1 2] - $ramp / 2.0 : $stop}]
        lappend windows [list $start $end]
    }
    set records {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set q [wave $session v([node out $output $k])]
        set supply [wave $session i(vpwr_$k)]
        set currents [dict create]
        # a source's current is negative while it delivers, so the input takes its negative
        foreach pin [list $clock $data] {
            set taken {}
            foreach value [wave $session i([source_name $pin $k])] {
                lappend taken [expr {-$value}]
            }
            dict set currents $pin $taken
        }
        set load [expr {[lindex $loads $k] * 1e-15}]
        set record [dict create]
        set state [dict create $clock 1 $data 0 $output 0]
        for {set e 1} {$e < [llength $events]} {incr e} {
            lassign [lindex $events $e] pin level
            lassign [lindex $windows $e] start end
            set before [when $state]
            dict set state $pin $level
            set change ""
            if {$pin eq $clock && $level && [dict get $state $output] != [dict get $state $data]} {
                set change [expr {[dict get $state $data] ? "rise" : "fall"}]
                dict set state $output [dict get $state $data]
            }
            set drawn [expr {0.5 * ([dict get $leakage $before] + [dict get $leakage [when $state]])}]
            set charged [expr {$change eq "rise" ? $load : 0.0}]
            set energy [edge_energy $times $supply $start $end $vdd $drawn $charged]
            set edge [expr {$level ? "rise" : "fall"}]
            if {$change ne ""} {
                set timing [edge_timing $times $q $change $start $ramp $end $vdd]
                set level90 [expr {$change eq "rise" ? 0.9 * $vdd : 0.1 * $vdd}]
                set t90 [crossing $times $q $level90 $change $start $end]
                dict set timing to90 [expr {$t90 - ($start + $ramp / 2.0)}]
                dict set record output $change [dict merge $timing [list energy $energy]]
            } else {
                set settled [expr {[dict get $state $output] ? $vdd : 0.0}]
                if {abs([value_at $times $q $end] - $settled) > 0.1 * $vdd} {
                    fail "$output moved on the $edge of $pin with no change of state" FIGURE
                }
                # the last such edge, which follows settled phases
                dict set record pin $pin $edge energy $energy
            }
            set measured [charge_capacitance $times [dict get $currents $pin] $start $end $vdd $edge]
            if {![dict exists $record capacitance $pin $edge]
                || $measured > [dict get $record capacitance $pin $edge]} {
                dict set record capacitance $pin $edge $measured
            }
        }
        lappend records $record
    }
    return $records
}

proc fraytick::char::sweep_phase {to90} {
    variable phase_factor
    variable least_phase
    return [expr {max($least_phase, $phase_factor * $to90)}]
}

# One transient of a constraint sweep, a fixture per offset. Each fixture
# first loads the opposite of the level it must capture; the measured CLK
# edge comes two clock phases later. Setup moves D to the level the offset
# before the edge; hold moves it away the offset after.
proc fraytick::char::constraint_trial {session entry kind edge clock_slew data_slew to90 vdd offsets} {
    variable push_out
    lassign [flop_pins $entry] clock data output
    set clock_ramp [ramp_of $clock_slew]
    set data_ramp [ramp_of $data_slew]
    set settle [sweep_phase $to90]
    set first [expr {1e-10 + $clock_ramp / 2.0}]
    set fall [expr {$first + $clock_ramp + $settle}]
    if {$kind eq "setup"} {
        set reach [expr {max(0.0, [tcl::mathfunc::max {*}$offsets])}]
    } else {
        set reach [expr {max(0.0, -[tcl::mathfunc::min {*}$offsets])}]
    }
    set edge_time [expr {$fall + $clock_ramp / 2.0 + $data_ramp + $settle + $reach}]
    set check [expr {$edge_time + $push_out * $to90}]
    set stop [expr {$check + max(0.5 * $to90, 1e-10)}]

    # the level that the measured edge must store
    set level [expr {($kind eq "setup") == ($edge eq "rise")}]
    set start [expr {$level ? 0.0 : $vdd}]
    set target [expr {$level ? $vdd : 0.0}]
    set clock_points [edges 0.0 $clock_ramp [list $first $vdd $fall 0.0 $edge_time $vdd]]
    set k 0
    foreach offset $offsets {
        if {$kind eq "setup"} {
            set changes [list [expr {$edge_time - $offset}] $target]
        } else {
            set changes [list [expr {$fall + ($clock_ramp + $data_ramp) / 2.0}] $target \
                [expr {$edge_time + $offset}] $start]
        }
        drive_fixture $session $clock $k $clock_points
        drive_fixture $session $data $k [edges $start $data_ramp $changes]
        incr k
    }
    set times [transient $session $stop]
    set passes {}
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        lappend passes [captured $times [wave $session v([node out $output $k])] $level $check $vdd]
    }
    return $passes
}

# A pulse from base toward peak whose edges cross 50% at start and start +
# width, with the slope of a full ramp. A pulse narrower than the ramp turns
# back before it reaches peak, as a slow clock does.
proc fraytick::char::pulse_points {base peak ramp start width} {
    if {$width <= 0} {
        fail "a pulse of width [format %.4g $width] s" FIGURE
    }
    set begin [expr {$start - $ramp / 2.0}]
    set end [expr {$start + $width + $ramp / 2.0}]
    if {$width >= $ramp} {
        return [list $begin $base [expr {$start + $ramp / 2.0}] $peak \
            [expr {$start + $width - $ramp / 2.0}] $peak $end $base]
    }
    set top [expr {$base + ($peak - $base) * ($width + $ramp) / (2.0 * $ramp)}]
    return [list $begin $base [expr {$start + $width / 2.0}] $top $end $base]
}

# One transient of a pulse sweep, a width per fixture. A high pulse follows a
# low phase in which D moved to the new level; a low pulse follows a high
# phase in which it did. Q must take the new level after the pulse.
proc fraytick::char::pulse_trial {session entry sense level clock_slew to90 vdd widths} {
    variable push_out
    lassign [flop_pins $entry] clock data output
    set ramp [ramp_of $clock_slew]
    set settle [sweep_phase $to90]
    set first [expr {1e-10 + $ramp / 2.0}]
    set start [expr {$level ? 0.0 : $vdd}]
    set target [expr {$level ? $vdd : 0.0}]
    set checks {}
    set ends {}
    set k 0
    foreach width $widths {
        if {$sense eq "high"} {
            set fall [expr {$first + $ramp + $settle}]
            set pulse [expr {$fall + 2 * $ramp + $settle}]
            set points [concat [edges 0.0 $ramp [list $first $vdd $fall 0.0]] \
                [pulse_points 0.0 $vdd $ramp $pulse $width]]
            set data_change [expr {$fall + $ramp}]
            set capture $pulse
        } else {
            set pulse [expr {$first + 2 * $ramp + $settle}]
            set points [concat [edges 0.0 $ramp [list $first $vdd]] [pulse_points $vdd 0.0 $ramp $pulse $width]]
            set data_change [expr {$first + $ramp}]
            set capture [expr {$pulse + $width}]
        }
        drive_fixture $session $clock $k $points
        drive_fixture $session $data $k [edges $start $ramp [list $data_change $target]]
        lappend checks [expr {$capture + $push_out * $to90}]
        lappend ends [expr {$pulse + $width + $ramp / 2.0}]
        incr k
    }
    set stop [expr {max([tcl::mathfunc::max {*}$checks], [tcl::mathfunc::max {*}$ends]) + max($to90, 1e-10)}]
    set times [transient $session $stop]
    set passes {}
    for {set k 0} {$k < [llength $widths]} {incr k} {
        lappend passes [captured $times [wave $session v([node out $output $k])] $level [lindex $checks $k] $vdd]
    }
    return $passes
}

proc fraytick::char::start_session {folder corner circuit} {
    return [fraytick::spice::start $folder \
        [dict create process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd]] $circuit]
}

# three sessions, one after the other: leakage, clock to output with a load per
# fixture, and the sweeps with the constraint load on every fixture
proc fraytick::char::characterise_flipflop {entry cell netlist corner folder} {
    variable loads
    variable sweep_fixtures
    variable constraint_load
    set vdd [dict get $corner vdd]
    set leakage [sequential_leakage $entry $cell $netlist $corner $folder-leakage]
    set farads {}
    foreach load $loads {
        lappend farads [expr {$load * 1e-15}]
    }
    set session [start_session $folder $corner [sequential_circuit $entry $cell $netlist $farads]]
    try {
        set clock [clock_to_output $session $entry $vdd $leakage]
    } finally {
        catch {fraytick::spice::stop $session}
    }
    set session [start_session $folder-sweep $corner \
        [sequential_circuit $entry $cell $netlist [lrepeat $sweep_fixtures $constraint_load]]]
    try {
        set sweeps [constraint_sweeps $session $entry $vdd [dict get $clock to90]]
    } finally {
        catch {fraytick::spice::stop $session}
    }
    return [dict merge [dict create leakage $leakage] [dict remove $clock to90] $sweeps]
}

proc fraytick::char::clock_to_output {session entry vdd leakage} {
    variable slews
    variable loads
    variable probe
    variable probe_row
    variable constraint_slews
    variable constraint_load
    lassign [flop_pins $entry] clock data output
    set constraint_fixture [lsearch -real -exact $loads [expr {$constraint_load * 1e15}]]
    if {$constraint_fixture < 0} {
        fail "the constraint load [expr {$constraint_load * 1e15}] fF is not one of the table's loads" FIGURE
    }

    # clock to output, and the settled time to 90% that the pass condition scales
    set tables [dict create]
    foreach direction {rise fall} {
        foreach name {delay slew energy} {
            dict set tables $direction $name [grid]
        }
    }
    set to90 [dict create]
    set pin_energy [dict create]
    set capacitance [dict create]
    set scale 1
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set records [clock_row $session $entry [lindex $slews $i] $vdd $leakage scale]
        for {set k 0} {$k < [llength $loads]} {incr k} {
            set record [lindex $records $k]
            foreach direction {rise fall} {
                set figures [dict get $record output $direction]
                foreach name {delay slew energy} {
                    set table [dict get $tables $direction $name]
                    lset table $i $k [dict get $figures $name]
                    dict set tables $direction $name $table
                }
                if {$k == $constraint_fixture} {
                    dict set to90 [lindex $slews $i] $direction [dict get $figures to90]
                }
            }
        }
        foreach pin [list $clock $data] {
            foreach edge {rise fall} {
                dict lappend pin_energy [list $pin $edge] [dict get [lindex $records 0] pin $pin $edge energy]
            }
        }
        if {$i == $probe_row} {
            set capacitance [dict get [lindex $records $probe] capacitance]
        }
    }
    foreach slew $constraint_slews {
        if {![dict exists $to90 $slew]} {
            fail "constraint slew $slew ns is not one of the table's slews" FIGURE
        }
    }
    set energies [dict create]
    dict for {key values} $pin_energy {
        dict set energies {*}$key $values
    }
    return [dict create capacitance $capacitance clock_tables $tables pin_energy $energies to90 $to90]
}

proc fraytick::char::constraint_sweeps {session entry vdd to90} {
    variable constraint_slews
    variable seeded_span
    variable first_span

    # setup and hold, each point seeded from the one before it
    set constraints [dict create]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set table [grid [llength $constraint_slews] [llength $constraint_slews]]
            set seed ""
            for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
                set clock_slew [lindex $constraint_slews $i]
                set level [expr {($kind eq "setup") == ($edge eq "rise")}]
                set time90 [dict get $to90 $clock_slew [expr {$level ? "rise" : "fall"}]]
                for {set j 0} {$j < [llength $constraint_slews]} {incr j} {
                    set data_slew [lindex $constraint_slews $j]
                    set trial [list fraytick::char::constraint_trial $session $entry $kind $edge \
                        $clock_slew $data_slew $time90 $vdd]
                    if {$seed eq ""} {
                        set value [search $trial 0.0 $first_span]
                    } else {
                        set value [search $trial $seed $seeded_span]
                    }
                    lset table $i $j $value
                    set seed $value
                }
                set seed [lindex $table $i 0]
            }
            dict set constraints $kind $edge $table
        }
    }

    # pulse widths: the wider of the two levels
    set widths [dict create]
    foreach sense {high low} {
        set row {}
        set seed ""
        foreach clock_slew $constraint_slews {
            set floor 1e-12
            set found {}
            foreach level {1 0} {
                set time90 [dict get $to90 $clock_slew [expr {$level ? "rise" : "fall"}]]
                set trial [list fraytick::char::pulse_trial $session $entry $sense $level $clock_slew $time90 $vdd]
                set start [expr {$seed eq "" ? $floor + $first_span / 2.0 : $seed}]
                lappend found [search $trial $start [expr {$seed eq "" ? $first_span : $seeded_span}] $floor]
            }
            set seed [tcl::mathfunc::max {*}$found]
            lappend row $seed
        }
        dict set widths $sense $row
    }

    return [dict create constraints $constraints widths $widths]
}
