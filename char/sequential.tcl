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

    # time from the start of a sweep run to the first ramp, s
    variable lead 0.1e-9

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

# The copies of a sweep session hold a stored level from the operating point
# on, by node sets on the storage nodes, with the master and the shadow latch
# at the same level. preload is empty, or the level and vdd.
proc fraytick::char::sequential_circuit {entry cell netlist farads {preload ""}} {
    set lines [list ".include \"$netlist\""]
    set saves {}
    for {set k 0} {$k < [llength $farads]} {incr k} {
        set load [lindex $farads $k]
        lappend lines "vpwr_$k pwr_$k 0 {vdd}"
        foreach pin [inputs $entry] {
            lappend lines "[source_name $pin $k] [node in $pin $k] 0 pwl(0 0 1 0)"
            lappend saves "i([source_name $pin $k])"
        }
        lappend lines "x$k [fixture_nodes $entry $k] $cell"
        foreach output [outputs $entry] {
            lappend lines [format "c_%s_%d %s 0 %.6g" [string tolower $output] $k [node out $output $k] $load]
            lappend saves "v([node out $output $k])"
        }
        lappend saves "i(vpwr_$k)"
        if {$preload ne ""} {
            lassign $preload level vdd
            set state [dict create CLK 1 D $level Q $level CLKD 1 ERR 0]
            foreach {net value} [dict get $entry storage] {
                lappend lines ".nodeset v(x$k.$net)=[expr {[storage_level $value $state] ? $vdd : 0}]"
            }
        }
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

# The level of a storage node in a state of CLK, D and Q, and for a flop with
# a shadow latch also CLKD and ERR. The shadow latch holds D while CLKD is
# low, and otherwise the level that ERR and Q imply.
proc fraytick::char::storage_level {value state} {
    switch -- $value {
        state { return [dict get $state Q] }
        !state { return [expr {![dict get $state Q]}] }
        master { return [expr {[dict get $state CLK] ? [dict get $state Q] : [dict get $state D]}] }
        !master { return [expr {[dict get $state CLK] ? ![dict get $state Q] : ![dict get $state D]}] }
        shadow - !shadow {
            set level [expr {[dict get $state CLKD] ? [dict get $state Q] ^ [dict get $state ERR] : [dict get $state D]}]
            return [expr {$value eq "shadow" ? $level : !$level}]
        }
        error { return [dict get $state ERR] }
        !error { return [expr {![dict get $state ERR]}] }
        default { fail "storage level '$value' is not state, master, shadow or error, or the inverse of one" }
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

# the delayed clock and the error output of an error-detecting flop, or nothing
proc fraytick::char::shadow_pins {entry} {
    set shadow [dict get $entry shadow_clock]
    if {$shadow eq ""} {
        return {}
    }
    set outputs [outputs $entry]
    if {[llength $outputs] != 2} {
        fail "a flop with a shadow latch needs two outputs, the flop's and the error, not '$outputs'"
    }
    return [list $shadow [lindex $outputs 1]]
}

# Which pins a trial clocks, moves and watches. expect is stored when the
# output shows the stored level, and differs when it rises because the stored
# level differs from the main flop's. Held pins stay low or high throughout.
# timed_by names the slew that picks the settled time of the pass condition.
proc fraytick::char::main_roles {entry} {
    lassign [flop_pins $entry] clock data output
    set held [dict create]
    set shadow [shadow_pins $entry]
    if {[llength $shadow]} {
        dict set held [lindex $shadow 0] low
    }
    return [dict create clock $clock data $data output $output flop $output expect stored held $held timed_by clock]
}
proc fraytick::char::shadow_roles {entry} {
    lassign [flop_pins $entry] clock data output
    lassign [shadow_pins $entry] shadow compare
    if {$shadow eq ""} {
        fail "the entry has no shadow clock"
    }
    return [dict create clock $shadow data $data output $compare flop $output expect differs \
        held [dict create $clock high] timed_by data]
}

proc fraytick::char::drive_held {session roles k vdd} {
    dict for {pin how} [dict get $roles held] {
        switch -- $how {
            low { drive_fixture $session $pin $k {0 0} }
            high { drive_fixture $session $pin $k [list 0 $vdd] }
            default { fail "held pin $pin: '$how' is neither low nor high" }
        }
    }
}

# The session whose copies start with the flop holding level, and a check
# that each copy did start so; the node sets are only a first guess.
proc fraytick::char::preloaded {sessions level} {
    if {![dict exists $sessions $level]} {
        fail "no sweep session starts at level $level"
    }
    return [dict get $sessions $level]
}

proc fraytick::char::check_start {times values level vdd} {
    set first [lindex $values 0]
    if {abs($first - $level * $vdd) > 0.1 * $vdd} {
        fail "a copy started at [format %.3f $first] V instead of its preloaded level $level" FIGURE
    }
}
# the output level that passes, for the level that the edge must store
proc fraytick::char::pass_level {roles level} {
    switch -- [dict get $roles expect] {
        stored { return $level }
        differs { return 1 }
        default { fail "expect '[dict get $roles expect]' is neither stored nor differs" }
    }
}

# The states of the pins that roles names (CLK, D and Q, and CLKD and ERR for
# a flop with a shadow latch). While the shadow latch is open, ERR follows Q
# and D, so those states are the only ones.
proc fraytick::char::leakage_states {roles} {
    set found {}
    foreach state [states [dict values $roles]] {
        if {![dict exists $roles CLKD] || [dict get $state [dict get $roles CLKD]]
            || [dict get $state [dict get $roles ERR]] ==
               ([dict get $state [dict get $roles D]] ^ [dict get $state [dict get $roles Q]])} {
            lappend found $state
        }
    }
    return $found
}

# Leakage in every state, from a session of its own: one fixture a state,
# each held there by node sets on its storage nodes, at gmin 1e-18 S as for
# combinational cells.
proc fraytick::char::sequential_leakage {entry cell netlist corner folder} {
    lassign [flop_pins $entry] clock data output
    lassign [shadow_pins $entry] shadow compare
    set vdd [dict get $corner vdd]
    set roles [dict create CLK $clock D $data Q $output]
    if {$shadow ne ""} {
        dict set roles CLKD $shadow
        dict set roles ERR $compare
    }
    set states [leakage_states $roles]
    set lines [list ".include \"$netlist\""]
    set k 0
    foreach state $states {
        set named [dict create]
        dict for {role pin} $roles {
            dict set named $role [dict get $state $pin]
        }
        lappend lines "vpwr_$k pwr_$k 0 {vdd}"
        foreach pin [inputs $entry] {
            lappend lines "[source_name $pin $k] [node in $pin $k] 0 [expr {[dict get $state $pin] ? $vdd : 0}]"
        }
        lappend lines "x$k [fixture_nodes $entry $k] $cell"
        foreach {net value} [dict get $entry storage] {
            lappend lines ".nodeset v(x$k.$net)=[expr {[storage_level $value $named] ? $vdd : 0}]"
        }
        foreach pin [outputs $entry] {
            lappend lines ".nodeset v([node out $pin $k])=[expr {[dict get $state $pin] ? $vdd : 0}]"
        }
        incr k
    }
    lappend lines ".option gmin=1e-18"
    set session [start_session $folder $corner [join $lines \n]]
    set found [dict create]
    try {
        fraytick::spice::run $session op
        set k 0
        foreach state $states {
            foreach pin [outputs $entry] {
                set level [lindex [wave $session v([node out $pin $k])] 0]
                if {abs($level - [dict get $state $pin] * $vdd) > 0.1 * $vdd} {
                    fail "the leakage fixture of state [when $state] settled with $pin at [format %.3f $level] V" FIGURE
                }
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

# A miss doubles the phases and repeats the row; the longer phases stay for
# the rows after it. run is clock_row_run, or shadow_row_run with its loads.
proc fraytick::char::event_row {run session entry slew vdd leakage {scale_name ""}} {
    variable doublings
    if {$scale_name ne ""} {
        upvar 1 $scale_name scale
    } else {
        set scale 1
    }
    set ramp [ramp_of $slew]
    while {1} {
        try {
            return [{*}$run $session $entry $slew $ramp $scale $vdd $leakage]
        } trap {FRAYTICK CHAR MISS} {message} {
            if {$scale >= (1 << $doublings)} {
                fail "slew $slew ns: $message with phases $scale times the first" FIGURE
            }
            set scale [expr {2 * $scale}]
        }
    }
}

# Each pin's source in every copy, from the events that move it. An event is
# a list of pins and levels and its time.
proc fraytick::char::drive_events {session pins events ramp vdd copies} {
    foreach pin $pins {
        set changes {}
        foreach event $events {
            lassign $event moves time
            if {[dict exists $moves $pin]} {
                lappend changes $time [expr {[dict get $moves $pin] * $vdd}]
            }
        }
        set points [edges 0.0 $ramp $changes]
        for {set k 0} {$k < $copies} {incr k} {
            drive_fixture $session $pin $k $points
        }
    }
}

# the current that each input's source delivers to its copy, which ngspice
# gives as negative while the source delivers
proc fraytick::char::taken_currents {session pins k} {
    set currents [dict create]
    foreach pin $pins {
        set taken {}
        foreach value [wave $session i([source_name $pin $k])] {
            lappend taken [expr {-$value}]
        }
        dict set currents $pin $taken
    }
    return $currents
}

# a pin's capacitance on an edge is the greatest over the edges of a row, and
# the least is kept beside it
proc fraytick::char::keep_capacitance {record pin edge measured} {
    if {![dict exists $record capacitance $pin $edge] || $measured > [dict get $record capacitance $pin $edge]} {
        dict set record capacitance $pin $edge $measured
    }
    if {![dict exists $record least $pin $edge] || $measured < [dict get $record least $pin $edge]} {
        dict set record least $pin $edge $measured
    }
    return $record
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
    set moves [lmap event $events {list [lrange $event 0 1] [lindex $event 2]}]
    drive_events $session [list $clock $data] $moves $ramp $vdd [llength $loads]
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
        set currents [taken_currents $session [list $clock $data] $k]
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
            set record [keep_capacitance $record $pin $edge \
                [charge_capacitance $times [dict get $currents $pin] $start $end $vdd $edge]]
        }
        lappend records $record
    }
    return $records
}

# The events of a flop with a shadow latch, each a list of pins and levels
# that move together, ramp and phase apart. The first loads 0 into both the
# flop and the latch. Every arc of ERR is taken in both states of the other
# store: CLK edges with the latch holding 0 and 1, CLKD and D edges with the
# flop holding 0 and 1. D rises and falls in each of the four level pairs of
# CLK and CLKD, the last pair with both low, where D drives the master and the
# latch at once.
proc fraytick::char::shadow_events {clock shadow data} {
    set events [list [list $clock 1 $shadow 1]]
    foreach {pin level} [list $clock 0 $data 1 $clock 1 $clock 0 $data 0 $clock 1 $clock 0 $clock 1 \
        $data 1 $shadow 0 $data 0 $data 1 $shadow 1 $clock 0 $clock 1 \
        $shadow 0 $data 0 $data 1 $shadow 1 $data 0 $shadow 0 $shadow 1 $data 1 $shadow 0 \
        $shadow 1 $data 0 $clock 0 $clock 1 $shadow 0 $clock 0 $data 1 $data 0] {
        lappend events [list $pin $level]
    }
    return $events
}

# the levels of the flop (Q), the latch (SH) and ERR after an event
proc fraytick::char::shadow_model {state changes} {
    foreach {role level} $changes {
        dict set state $role $level
    }
    if {[dict exists $changes CLK] && [dict get $changes CLK]} {
        dict set state Q [dict get $state D]
    }
    if {![dict get $state CLKD]} {
        dict set state SH [dict get $state D]
    }
    dict set state ERR [expr {[dict get $state Q] ^ [dict get $state SH]}]
    return $state
}

# One transient per slew, a load per fixture, through the events above. Each
# record holds, for every output edge, its timing and the event's energy by
# the moving pin, the output and the state of the other store, and for the
# edges that move no output the pin's energy and charge.
proc fraytick::char::shadow_row_run {farads session entry slew ramp scale vdd leakage} {
    variable clock_phase
    variable inner_phase
    lassign [flop_pins $entry] clock data output
    lassign [shadow_pins $entry] shadow compare
    set roles [dict create $clock CLK $data D $shadow CLKD]
    set pins [dict create CLK $clock D $data CLKD $shadow Q $output ERR $compare]

    # logical states before and after each event, and the event times
    set state [dict create CLK 0 D 0 CLKD 0 Q 0 SH 0 ERR 0]
    set states {}
    set events {}
    set time [expr {$ramp + 1e-10}]
    foreach event [shadow_events $clock $shadow $data] {
        set changes {}
        foreach {pin level} $event {
            lappend changes [dict get $roles $pin] $level
        }
        set after [shadow_model $state $changes]
        set switching [expr {[dict get $after Q] != [dict get $state Q]
            || [dict get $after ERR] != [dict get $state ERR] || ![llength $events]}]
        lappend events [list $event $time]
        lappend states [list $state $after]
        set state $after
        set time [expr {$time + $ramp + $scale * ($switching ? $clock_phase : $inner_phase)}]
    }
    set stop [expr {$time - $ramp / 2.0}]
    drive_events $session [list $clock $data $shadow] $events $ramp $vdd [llength $farads]
    set times [transient $session $stop]
    set stop [lindex $times end]

    set records {}
    for {set k 0} {$k < [llength $farads]} {incr k} {
        set waves [dict create]
        foreach role {Q ERR} {
            dict set waves $role [wave $session v([node out [dict get $pins $role] $k])]
        }
        set supply [wave $session i(vpwr_$k)]
        set currents [taken_currents $session [list $clock $data $shadow] $k]
        set load [lindex $farads $k]
        set record [dict create]
        for {set e 1} {$e < [llength $events]} {incr e} {
            lassign [lindex $events $e] moves at
            lassign [lindex $states $e] before after
            set start [expr {$at - $ramp / 2.0}]
            set end [expr {$e + 1 < [llength $events] ? [lindex $events $e+1 1] - $ramp / 2.0 : $stop}]
            lassign $moves pin level
            set edge [expr {$level ? "rise" : "fall"}]
            set named {}
            foreach role {CLK D Q CLKD ERR} {
                lappend named [dict get $pins $role] [dict get $before $role]
            }
            set drawn_before [dict get $leakage [when $named]]
            set named {}
            foreach role {CLK D Q CLKD ERR} {
                lappend named [dict get $pins $role] [dict get $after $role]
            }
            set drawn [expr {0.5 * ($drawn_before + [dict get $leakage [when $named]])}]
            set changed {}
            set rising 0
            foreach role {Q ERR} {
                if {[dict get $after $role] != [dict get $before $role]} {
                    lappend changed $role
                    incr rising [dict get $after $role]
                }
            }
            set energy [edge_energy $times $supply $start $end $vdd $drawn [expr {$rising * $load}]]

            # D's arcs to ERR are those through the shadow latch alone; with CLK low
            # too, the edge gives D's charge only
            set timed $changed
            if {[dict get $roles $pin] eq "D" && ![dict get $after CLK]} {
                set timed {}
            }
            foreach role $timed {
                set direction [expr {[dict get $after $role] ? "rise" : "fall"}]
                set values [dict get $waves $role]
                set timing [edge_timing $times $values $direction $start $ramp $end $vdd]
                set level90 [expr {$direction eq "rise" ? 0.9 * $vdd : 0.1 * $vdd}]
                set t90 [crossing $times $values $level90 $direction $start $end]
                dict set timing to90 [expr {$t90 - ($start + $ramp / 2.0)}]

                # the event's energy goes to the first output that it moves
                dict set timing energy [expr {$role eq [lindex $changed 0] ? $energy : 0.0}]
                set other [expr {[dict get $roles $pin] eq "CLK" ? "SH[dict get $before SH]" : "Q[dict get $before Q]"}]
                dict set record arc [dict get $roles $pin] $role $direction $other $timing
            }
            foreach role {Q ERR} {
                if {$role ni $timed} {
                    set settled [expr {[dict get $after $role] ? $vdd : 0.0}]
                    if {abs([value_at $times [dict get $waves $role] $end] - $settled) > 0.1 * $vdd} {
                        set fault [expr {$role in $changed ? "did not reach its new level" : "moved with no change of state"}]
                        fail "[dict get $pins $role] $fault on the $edge of $pin" FIGURE
                    }
                }
            }
            if {![llength $changed]} {

                # The first such edge, and D's both with the master open and with both
                # stores closed; an open shadow latch always moves ERR.
                set key $pin
                if {[dict get $roles $pin] eq "D"} {
                    set key [list $pin [expr {[dict get $after CLK] ? "closed" : "open"}]]
                }
                if {![dict exists $record pin $key $edge]} {
                    dict set record pin $key $edge energy $energy
                }
            }
            set record [keep_capacitance $record $pin $edge \
                [charge_capacitance $times [dict get $currents $pin] $start $end $vdd $edge]]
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
# starts with the flop holding the opposite of the level it must capture.
# Setup moves D to the level the offset before the edge; hold starts D at the
# level and moves it away the offset after.
proc fraytick::char::constraint_trial {sessions roles kind edge clock_slew data_slew to90 vdd offsets} {
    variable push_out
    variable lead
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set output [dict get $roles output]
    set clock_ramp [ramp_of $clock_slew]
    set data_ramp [ramp_of $data_slew]
    if {$kind eq "setup"} {
        set reach [expr {max(0.0, [tcl::mathfunc::max {*}$offsets])}]
    } else {
        set reach [expr {max(0.0, -[tcl::mathfunc::min {*}$offsets])}]
    }
    set edge_time [expr {$lead + $clock_ramp / 2.0 + $data_ramp + $reach}]
    set check [expr {$edge_time + $push_out * $to90}]
    set stop [expr {$check + max(0.5 * $to90, 1e-10)}]

    # the level that the measured edge must store
    set level [expr {($kind eq "setup") == ($edge eq "rise")}]
    set start [expr {$level ? 0.0 : $vdd}]
    set target [expr {$level ? $vdd : 0.0}]
    set session [preloaded $sessions [expr {!$level}]]
    set clock_points [edges 0.0 $clock_ramp [list $edge_time $vdd]]
    set k 0
    foreach offset $offsets {
        if {$kind eq "setup"} {
            set points [edges $start $data_ramp [list [expr {$edge_time - $offset}] $target]]
        } else {
            set points [edges $target $data_ramp [list [expr {$edge_time + $offset}] $start]]
        }
        drive_held $session $roles $k $vdd
        drive_fixture $session $clock $k $clock_points
        drive_fixture $session $data $k $points
        incr k
    }
    set times [transient $session $stop]
    set passes {}
    set wanted [pass_level $roles $level]
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        check_start $times [wave $session v([node out [dict get $roles flop] $k])] [expr {!$level}] $vdd
        set values [wave $session v([node out $output $k])]

        # the open shadow latch starts at D, so ERR starts high only for a hold
        if {$output ne [dict get $roles flop]} {
            check_start $times $values [expr {$kind eq "hold"}] $vdd
        }
        lappend passes [captured $times $values $wanted $check $vdd]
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

# One transient of a pulse sweep, a width per fixture, each starting with the
# flop holding the opposite of the new level. A high pulse follows a low
# phase in which D moved to the new level; a low pulse follows a high phase
# in which it did. The output must take the new level after the pulse.
proc fraytick::char::pulse_trial {sessions roles sense level clock_slew to90 vdd widths} {
    variable push_out
    variable lead
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set output [dict get $roles output]
    set ramp [ramp_of $clock_slew]
    set settle [sweep_phase $to90]
    set start [expr {$level ? 0.0 : $vdd}]
    set target [expr {$level ? $vdd : 0.0}]
    set session [preloaded $sessions [expr {!$level}]]
    set data_change [expr {$lead + $ramp / 2.0}]
    set pulse [expr {$data_change + $ramp + $settle}]
    set checks {}
    set ends {}
    set k 0
    foreach width $widths {
        if {$sense eq "high"} {
            set points [concat {0 0} [pulse_points 0.0 $vdd $ramp $pulse $width]]
            set capture $pulse
        } else {
            set points [concat [list 0 $vdd] [pulse_points $vdd 0.0 $ramp $pulse $width]]
            set capture [expr {$pulse + $width}]
        }
        drive_held $session $roles $k $vdd
        drive_fixture $session $clock $k $points
        drive_fixture $session $data $k [edges $start $ramp [list $data_change $target]]
        lappend checks [expr {$capture + $push_out * $to90}]
        lappend ends [expr {$pulse + $width + $ramp / 2.0}]
        incr k
    }
    set stop [expr {max([tcl::mathfunc::max {*}$checks], [tcl::mathfunc::max {*}$ends]) + max($to90, 1e-10)}]
    set times [transient $session $stop]
    set passes {}
    set wanted [pass_level $roles $level]
    for {set k 0} {$k < [llength $widths]} {incr k} {
        check_start $times [wave $session v([node out [dict get $roles flop] $k])] [expr {!$level}] $vdd
        set values [wave $session v([node out $output $k])]

        # the closed shadow latch starts at the flop's level, so ERR starts low
        if {$output ne [dict get $roles flop]} {
            check_start $times $values 0 $vdd
        }
        lappend passes [captured $times $values $wanted [lindex $checks $k] $vdd]
    }
    return $passes
}
proc fraytick::char::start_session {folder corner circuit} {
    return [fraytick::spice::start $folder \
        [dict create process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd]] $circuit]
}

# Three sessions, one after the other: leakage, clock to output with a load
# per fixture, and the sweeps with the constraint load on every fixture. A
# shadow latch adds its rows to the second session and its sweeps to the
# third.
proc fraytick::char::characterise_flipflop {entry cell netlist corner folder} {
    variable loads
    variable sweep_fixtures
    variable constraint_load
    set vdd [dict get $corner vdd]
    set shadow [llength [shadow_pins $entry]]
    set leakage [sequential_leakage $entry $cell $netlist $corner $folder-leakage]
    set farads {}
    foreach load $loads {
        lappend farads [expr {$load * 1e-15}]
    }
    if {$shadow} {
        set groups {}
        try {
            set phases [dict get $corner phases]
            foreach part [list [lrange $farads 0 end-1] [lrange $farads end end]] scale [list [expr {$phases / 2.0}] $phases] \
                name {small large} {
                lappend groups [list [start_session $folder-$name $corner [sequential_circuit $entry $cell $netlist $part]] \
                    $part $scale]
            }
            set clock [shadow_to_output $groups $entry $vdd $leakage]
            set late [dict get $clock shadow]
            set clock [dict remove $clock shadow]
        } finally {
            foreach group $groups {
                catch {fraytick::spice::stop [lindex $group 0]}
            }
        }
    } else {
        set session [start_session $folder $corner [sequential_circuit $entry $cell $netlist $farads]]
        try {
            set clock [clock_to_output $session $entry $vdd $leakage]
        } finally {
            catch {fraytick::spice::stop $session}
        }
    }
    set sessions [dict create]
    try {
        foreach level {0 1} {
            dict set sessions $level [start_session $folder-sweep$level $corner \
                [sequential_circuit $entry $cell $netlist [lrepeat $sweep_fixtures $constraint_load] [list $level $vdd]]]
        }
        set sweeps [constraint_sweeps $sessions [main_roles $entry] $vdd [dict get $clock to90] {high low}]
        if {$shadow} {
            dict set late sweeps [constraint_sweeps $sessions [shadow_roles $entry] $vdd [dict get $late to90] {low}]
        }
    } finally {
        dict for {level session} $sessions {
            catch {fraytick::spice::stop $session}
        }
    }
    set results [dict merge [dict create leakage $leakage] [dict remove $clock to90] $sweeps]
    if {$shadow} {
        dict set results shadow [dict remove $late to90]
    }
    return $results
}

# Rows of a flop with a shadow latch, from the events of shadow_row_run. The
# copies come in groups, each a session, its loads in the table's order and
# the first scale of its phases, so that the copy of the largest load alone
# runs the long phases that it needs to settle. A table entry is the slower
# of the two states of the other store, with the slew and energy of that
# state. Q's tables and the settled time to 90% of
# the pass condition come from CLK, ERR's from CLK, CLKD (the latch opening)
# and D (through the open latch). The shadow latch's settled time is the
# slowest D to ERR edge at the constraint load.
proc fraytick::char::shadow_to_output {groups entry vdd leakage} {
    variable slews
    variable loads
    variable probe
    variable probe_row
    lassign [flop_pins $entry] clock data output
    lassign [shadow_pins $entry] shadow compare
    set constraint_fixture [constraint_fixture]
    set arcs {CLK Q clock CLK ERR follower CLKD ERR opening D ERR through}
    set tables [dict create]
    foreach {pin role name} $arcs {
        foreach direction {rise fall} {
            foreach figure {delay slew energy} {
                dict set tables $name $direction $figure [grid]
            }
        }
    }
    set to90 [dict create]
    set late90 [dict create]
    set pin_energy [dict create]
    set capacitance [dict create]
    set least [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [lindex $slews $i]
        set records {}
        for {set g 0} {$g < [llength $groups]} {incr g} {
            lassign [lindex $groups $g] session farads scale
            lappend records {*}[event_row [list shadow_row_run $farads] $session $entry $slew $vdd $leakage scale]
            lset groups $g 2 $scale
        }
        if {[llength $records] != [llength $loads]} {
            fail "the shadow rows gave [llength $records] copies for [llength $loads] loads" FIGURE
        }
        for {set k 0} {$k < [llength $loads]} {incr k} {
            set record [lindex $records $k]
            foreach {pin role name} $arcs {
                foreach direction {rise fall} {
                    if {![dict exists $record arc $pin $role $direction]} {
                        fail "no $direction of $role from $pin in the shadow row" FIGURE
                    }
                    set slowest [slowest [dict values [dict get $record arc $pin $role $direction]]]
                    foreach figure {delay slew energy} {
                        set table [dict get $tables $name $direction $figure]
                        lset table $i $k [dict get $slowest $figure]
                        dict set tables $name $direction $figure $table
                    }
                    if {$k == $constraint_fixture && $name eq "clock"} {
                        dict set to90 $slew $direction [dict get $slowest to90]
                    }
                    if {$k == $constraint_fixture && $name eq "through"} {
                        dict lappend late90 $slew [dict get $slowest to90]
                    }
                }
            }
        }
        foreach key [list $clock [list $data open] [list $data closed] $shadow] {
            foreach edge {rise fall} {
                dict lappend pin_energy [list $key $edge] [dict get [lindex $records 0] pin $key $edge energy]
            }
        }
        if {$i == $probe_row} {
            set probed [lindex $records $probe]
            set capacitance [dict get $probed capacitance]
            set least [dict create $data [dict get $probed least $data]]
        }
    }
    check_to90 $to90
    set shadow_to90 [dict create]
    dict for {slew times} $late90 {
        set slowest [tcl::mathfunc::max {*}$times]
        dict set shadow_to90 $slew [dict create rise $slowest fall $slowest]
    }
    set energies [pin_energies $pin_energy]
    set clock_tables [dict get $tables clock]
    set follower [dict create]
    foreach direction {rise fall} {
        foreach figure {delay slew} {
            dict set follower $direction $figure [dict get $tables follower $direction $figure]
        }
    }
    return [dict create capacitance $capacitance least_capacitance $least clock_tables $clock_tables \
        follower_tables $follower pin_energy $energies to90 $to90 \
        shadow [dict create tables [dict create opening [dict get $tables opening] through [dict get $tables through]] \
            to90 $shadow_to90]]
}

proc fraytick::char::clock_to_output {session entry vdd leakage} {
    variable slews
    variable loads
    variable probe
    variable probe_row
    lassign [flop_pins $entry] clock data output
    set constraint_fixture [constraint_fixture]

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
        set records [event_row clock_row_run $session $entry [lindex $slews $i] $vdd $leakage scale]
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
    check_to90 $to90
    return [dict create capacitance $capacitance clock_tables $tables pin_energy [pin_energies $pin_energy] \
        to90 $to90]
}

# the copy of the delay rows whose load is the constraint load
proc fraytick::char::constraint_fixture {} {
    variable loads
    variable constraint_load
    set found [lsearch -real -exact $loads [expr {$constraint_load * 1e15}]]
    if {$found < 0} {
        fail "the constraint load [expr {$constraint_load * 1e15}] fF is not one of the table's loads" FIGURE
    }
    return $found
}

# every constraint slew needs its settled time to 90%
proc fraytick::char::check_to90 {to90} {
    variable constraint_slews
    foreach slew $constraint_slews {
        if {![dict exists $to90 $slew]} {
            fail "constraint slew $slew ns is not one of the table's slews" FIGURE
        }
    }
}

# {pin edge} -> values to pin -> edge -> values
proc fraytick::char::pin_energies {pin_energy} {
    set energies [dict create]
    dict for {key values} $pin_energy {
        dict set energies {*}$key $values
    }
    return $energies
}

proc fraytick::char::constraint_sweeps {sessions roles vdd to90 senses} {
    variable constraint_slews
    variable seeded_span
    variable first_span

    # Setup and hold, each point seeded from the one before it in its row, or
    # in a later row from the point above it moved as the row's first point moved.
    set constraints [dict create]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set table [grid [llength $constraint_slews] [llength $constraint_slews]]
            set seed ""
            set level [expr {($kind eq "setup") == ($edge eq "rise")}]
            set direction [expr {[pass_level $roles $level] ? "rise" : "fall"}]
            for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
                set clock_slew [lindex $constraint_slews $i]
                for {set j 0} {$j < [llength $constraint_slews]} {incr j} {
                    set data_slew [lindex $constraint_slews $j]
                    set timed [expr {[dict get $roles timed_by] eq "clock" ? $clock_slew : $data_slew}]
                    set time90 [dict get $to90 $timed $direction]
                    set trial [list fraytick::char::constraint_trial $sessions $roles $kind $edge \
                        $clock_slew $data_slew $time90 $vdd]
                    if {$i > 0 && $j > 0} {
                        set seed [expr {[lindex $table $i-1 $j] + [lindex $table $i 0] - [lindex $table $i-1 0]}]
                    }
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
    foreach sense $senses {
        set row {}
        set seed ""
        foreach clock_slew $constraint_slews {
            set floor 1e-12
            set found {}
            foreach level {1 0} {
                set time90 [dict get $to90 $clock_slew [expr {[pass_level $roles $level] ? "rise" : "fall"}]]
                set trial [list fraytick::char::pulse_trial $sessions $roles $sense $level $clock_slew $time90 $vdd]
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
