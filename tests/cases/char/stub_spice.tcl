# written by hand as a stand-in for fraytick::spice in the characteriser tests
package provide fraytick::spice 0.1

namespace eval fraytick::spice {
    # an ideal inverter in place of ngspice: each output is the inverted input delayed by
    # delay + per_farad * load, with the input's ramp time; VPWR gives (load + internal) * dV/dt
    # while the output rises, and the state's leakage throughout; the input takes input_farads * dVin/dt
    variable model {delay 20e-12 per_farad 5e3 internal 1e-15 input_farads 1.1e-15
        leak_low 2e-12 leak_high 5e-12 fail_on ""}
    variable state {}
}

proc fraytick::spice::start {folder corner circuit args} {
    variable state
    set loads {}
    foreach line [split $circuit \n] {
        if {[regexp {^c_\S+_(\d+) \S+ 0 (\S+)f$} $line -> k load]} {
            dict set loads $k [expr {$load * 1e-15}]
        }
    }
    set state [dict create vdd [dict get $corner vdd] loads $loads pwl {} analysis "" times {}]
    return stub
}

proc fraytick::spice::stop {session} {
}

proc fraytick::spice::run {session command} {
    variable state
    variable model
    set fail [dict get $model fail_on]
    if {$fail ne "" && [string match $fail $command]} {
        error "ngspice: Error: simulation interrupted ($command)"
    }
    if {[regexp {^alter @v_(\S+)\[pwl\] = \[ (.*) \]$} $command -> pin points]} {
        dict set state pwl $pin $points
    } elseif {[string match "option *" $command]} {
    } elseif {$command eq "op"} {
        dict set state analysis op
    } elseif {[regexp {^tran (\S+) (\S+)$} $command -> step stop]} {
        dict set state analysis tran
        dict set state stop $stop
        dict set state times [times]
    } else {
        error "stub: unknown command '$command'"
    }
    return {}
}

proc fraytick::spice::pwl_value {points at} {
    set last_time 0.0
    set last [lindex $points 1]
    foreach {time value} $points {
        if {$at <= $time} {
            if {$time == $last_time} {
                return $value
            }
            return [expr {$last + ($value - $last) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last $value
    }
    return $last
}

# slope of a piecewise-linear wave, on the left or right side of at
proc fraytick::spice::pwl_slope {points at side} {
    set last_time 0.0
    set last [lindex $points 1]
    foreach {time value} $points {
        if {$at < $time || ($side eq "left" && $at == $time && $time > $last_time)} {
            if {$time == $last_time} {
                return 0.0
            }
            return [expr {($value - $last) / ($time - $last_time)}]
        }
        set last_time $time
        set last $value
    }
    return 0.0
}

proc fraytick::spice::output_delay {k} {
    variable state
    variable model
    return [expr {[dict get $model delay] + [dict get $model per_farad] * [dict get $state loads $k]}]
}

# Sample times: a uniform grid and every corner of every wave, each corner
# twice so that a step in a current is taken exactly.
proc fraytick::spice::times {} {
    variable state
    set points [dict get $state pwl a]
    set stop [dict get $state stop]
    set corners {}
    foreach {time value} $points {
        if {$time > 0 && $time < $stop} {
            lappend corners $time
            dict for {k load} [dict get $state loads] {
                set shifted [expr {$time + [output_delay $k]}]
                if {$shifted < $stop} {
                    lappend corners $shifted
                }
            }
        }
    }
    set grid {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend grid [expr {$stop * $i / 1000.0}]
    }
    set found [lsort -real -unique $grid]
    foreach corner $corners {
        lappend found $corner $corner
    }
    return [lsort -real $found]
}

proc fraytick::spice::vector {session expression} {
    variable state
    variable model
    set vdd [dict get $state vdd]
    set points [expr {[dict exists $state pwl a] ? [dict get $state pwl a] : {0 0}}]
    set level [pwl_value $points 0]
    if {[dict get $state analysis] eq "op"} {
        if {$expression ne "i(vpwr_0)"} {
            error "stub: no vector '$expression' after op"
        }
        set leak [dict get $model [expr {$level > 0.5 * $vdd ? "leak_high" : "leak_low"}]]
        return [list [expr {-$leak / $vdd}]]
    }

    set times [dict get $state times]
    set sides {}
    foreach time $times next [lrange $times 1 end] {
        lappend sides [expr {$next ne "" && $next == $time ? "left" : "right"}]
    }
    set values {}
    if {$expression eq "time"} {
        return $times
    } elseif {[regexp {^v\(out_y_(\d+)\)$} $expression -> k]} {
        set delay [output_delay $k]
        foreach time $times {
            lappend values [expr {$vdd - [pwl_value $points [expr {$time - $delay}]]}]
        }
    } elseif {[regexp {^i\(vpwr_(\d+)\)$} $expression -> k]} {
        set delay [output_delay $k]
        set farads [expr {[dict get $state loads $k] + [dict get $model internal]}]
        foreach time $times side $sides {
            set shifted [expr {$time - $delay}]
            set rising [expr {max(0.0, -[pwl_slope $points $shifted $side])}]
            set high [expr {[pwl_value $points $time] > 0.5 * $vdd}]
            set leak [dict get $model [expr {$high ? "leak_high" : "leak_low"}]]
            lappend values [expr {-$farads * $rising - $leak / $vdd}]
        }
    } elseif {$expression eq "i(vsense_a)"} {
        foreach time $times side $sides {
            lappend values [expr {[dict get $model input_farads] * [pwl_slope $points $time $side]}]
        }
    } else {
        error "stub: no vector '$expression'"
    }
    return $values
}
