namespace eval fraytick::char {
    # an output within this share of vdd of its final level has settled
    variable settle_fraction 0.001
}

proc fraytick::char::check_wave {times values what} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        fail "$what: [llength $values] values against [llength $times] times" FIGURE
    }
}

# first crossing of level in [from, to], interpolated; empty when there is none
proc fraytick::char::crossing {times values level direction from to} {
    check_wave $times $values "crossing of $level"
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set last_time [lindex $times 0]
    set last [expr {$sign * ([lindex $values 0] - $level)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set here [expr {$sign * ($value - $level)}]
        if {$time >= $from && $last < 0 && $here >= 0} {
            set at [expr {$last_time + ($time - $last_time) * (-$last) / ($here - $last)}]
            if {$at > $to} {
                return ""
            }
            if {$at >= $from} {
                return $at
            }
        }
        if {$last_time > $to} {
            return ""
        }
        set last_time $time
        set last $here
    }
    return ""
}

# where a time is given twice (a step), side picks the value before (left) or after (right) it
proc fraytick::char::value_at {times values at {side right}} {
    check_wave $times $values "value at $at"
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        fail "time $at lies outside the run ([lindex $times 0] to [lindex $times end])" FIGURE
    }
    set i [lsearch -sorted -real -bisect $times $at]
    if {$side eq "left"} {
        while {$i > 0 && [lindex $times $i-1] == $at} {
            incr i -1
        }
        if {[lindex $times $i] == $at} {
            return [lindex $values $i]
        }
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# trapezoidal integral over [from, to]
proc fraytick::char::integral {times values from to} {
    check_wave $times $values "integral"
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        fail "integral from $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])" FIGURE
    }
    set sum 0.0
    set last_time $from
    set last [value_at $times $values $from]
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        if {$time >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $last) * ($time - $last_time)}]
        set last_time $time
        set last $value
    }
    set value [value_at $times $values $to left]
    return [expr {$sum + 0.5 * ($value + $last) * ($to - $last_time)}]
}

# delay and slew of one output edge, the input being a straight ramp from start;
# a missing crossing or an output still moving at stop is a miss, not a figure
proc fraytick::char::edge_timing {times output direction start ramp stop vdd} {
    variable settle_fraction
    set middle [crossing $times $output [expr {0.5 * $vdd}] $direction $start $stop]
    if {$direction eq "rise"} {
        set first [crossing $times $output [expr {0.2 * $vdd}] rise $start $stop]
        set second [expr {$first eq "" ? "" : [crossing $times $output [expr {0.8 * $vdd}] rise $first $stop]}]
    } else {
        set first [crossing $times $output [expr {0.8 * $vdd}] fall $start $stop]
        set second [expr {$first eq "" ? "" : [crossing $times $output [expr {0.2 * $vdd}] fall $first $stop]}]
    }
    if {$middle eq "" || $second eq ""} {
        return -code error -errorcode {FRAYTICK CHAR MISS} "no $direction crossing between [format %.4g $start] and [format %.4g $stop] s"
    }

    set settled [expr {$direction eq "rise" ? $vdd : 0.0}]
    if {abs([value_at $times $output $stop] - $settled) > $settle_fraction * $vdd} {
        return -code error -errorcode {FRAYTICK CHAR MISS} "output has not settled at [format %.4g $stop] s"
    }
    return [dict create delay [expr {$middle - ($start + 0.5 * $ramp)}] slew [expr {$second - $first}]]
}

# internal energy of one edge: what the supplies deliver over the window, less leakage
# over the window, less C*vdd^2 for each load that they charge (a rising output).
# ngspice gives a source's current as negative while it delivers.
proc fraytick::char::edge_energy {times current start stop vdd leakage charged} {
    set delivered [expr {-$vdd * [integral $times $current $start $stop]}]
    return [expr {$delivered - $leakage * ($stop - $start) - $charged * $vdd * $vdd}]
}

# input capacitance, charge over swing
proc fraytick::char::charge_capacitance {times current start stop vdd direction} {
    set charge [integral $times $current $start $stop]
    set capacitance [expr {($direction eq "rise" ? $charge : -$charge) / $vdd}]
    if {$capacitance <= 0} {
        fail "input charge [format %.4g $charge] C has the wrong sign for a $direction" FIGURE
    }
    return $capacitance
}

# the candidate with the largest delay; the first one on a tie
proc fraytick::char::slowest {candidates} {
    if {![llength $candidates]} {
        fail "no candidate to pick from" FIGURE
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate delay] > [dict get $best delay]} {
            set best $candidate
        }
    }
    return $best
}

proc fraytick::char::mean {values} {
    if {![llength $values]} {
        fail "mean of nothing" FIGURE
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc fraytick::char::figures {values what} {
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e300} {
            fail "unparsed figure '$value' in $what" FIGURE
        }
    }
    return $values
}
