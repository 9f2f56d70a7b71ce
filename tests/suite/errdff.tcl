namespace eval fraytick::suite::errdff {
    # Times in data-arrival steps: the window from CLK to CLKD, the high
    # phase of both clocks, and the read after the second CLKD rise, while
    # CLKD is still high.
    variable window 6
    variable high 14
    variable period 28
    variable read 6

    # the first CLK rise, s, and the clock and data edges (20-80%), ns
    variable first 0.2e-9
    variable slew 0.01

    variable offsets {-3 -2 -1 1 2 3}
    variable load 2e-15
}

proc fraytick::suite::errdff::name {edge offset polarity} {
    set side [expr {$offset < 0 ? "m" : "p"}]
    return ${edge}_$side[expr {abs($offset)}]_$polarity
}

# arrivals: a fixture for each edge, offset and polarity
proc fraytick::suite::errdff::fixtures {} {
    variable offsets
    set found {}
    foreach edge {clk clkd} {
        foreach offset $offsets {
            foreach polarity {rise fall} {
                lappend found [name $edge $offset $polarity] $edge $offset $polarity
            }
        }
    }
    return $found
}

proc fraytick::suite::errdff::times {step} {
    variable window
    variable high
    variable period
    variable read
    variable first
    set second [expr {$first + $period * $step}]
    return [dict create first $first second $second \
        clk [list $first 1 [expr {$first + $high * $step}] 0 $second 1] \
        clkd [list [expr {$first + $window * $step}] 1 [expr {$first + ($window + $high) * $step}] 0 \
            [expr {$second + $window * $step}] 1] \
        read [expr {$second + ($window + $read) * $step}]]
}

proc fraytick::suite::errdff::ramp {} {
    variable slew
    return [expr {$slew * 1e-9 / 0.6}]
}

# a piecewise-linear source from a start level and {time level} edges, each
# a straight ramp centred on its time
proc fraytick::suite::errdff::pwl {start edges vdd} {
    set ramp [ramp]
    set points [list 0 [expr {$start * $vdd}]]
    set last 0.0
    foreach {time level} $edges {
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin <= $last} {
            fraytick::suite::fail "edges at [format %.4g $last] and [format %.4g $time] s overlap"
        }
        lappend points $begin [expr {$start * $vdd}] [expr {$time + $ramp / 2.0}] [expr {$level * $vdd}]
        set start $level
        set last [expr {$time + $ramp / 2.0}]
    }
    set words {}
    foreach point $points {
        lappend words [format %.9g $point]
    }
    return "pwl([join $words])"
}

proc fraytick::suite::errdff::arrival {times step edge offset} {
    variable window
    set base [dict get $times second]
    if {$edge eq "clkd"} {
        set base [expr {$base + $window * $step}]
    }
    return [expr {$base + $offset * $step}]
}

proc fraytick::suite::errdff::circuit {settings} {
    variable load
    set step [dict get $settings step]
    set vdd [dict get $settings vdd]
    set times [times $step]
    set lines [list "v_errdff_pwr errdff_pwr 0 {vdd}" \
        "v_errdff_clk errdff_clk 0 [pwl 0 [dict get $times clk] $vdd]" \
        "v_errdff_clkd errdff_clkd 0 [pwl 0 [dict get $times clkd] $vdd]"]
    set saves {}
    foreach {name edge offset polarity} [fixtures] {
        set old [expr {$polarity eq "rise" ? 0 : 1}]
        set at [arrival $times $step $edge $offset]
        lappend lines "v_errdff_d_$name errdff_d_$name 0 [pwl $old [list $at [expr {!$old}]] $vdd]" \
            "x_errdff_$name errdff_d_$name errdff_clk errdff_clkd errdff_q_$name errdff_err_$name\
                errdff_pwr 0 errdff_pwr 0 fraytick__errdff_1" \
            [format "c_errdff_q_%s errdff_q_%s 0 %.6g" $name $name $load] \
            [format "c_errdff_err_%s errdff_err_%s 0 %.6g" $name $name $load]
        lappend saves v(errdff_q_$name) v(errdff_err_$name)
    }
    lappend lines ".save [join $saves]"
    return $lines
}

proc fraytick::suite::errdff::stop {settings} {
    return [expr {[dict get [times [dict get $settings step]] read] + 1e-11}]
}

# the share of the way from the old level to the new one
proc fraytick::suite::errdff::share {volts vdd polarity} {
    set level [expr {[fraytick::suite::number $volts] / $vdd}]
    switch -- $polarity {
        rise { return $level }
        fall { return [expr {1.0 - $level}] }
        default { fraytick::suite::fail "polarity '$polarity' is neither rise nor fall" }
    }
}

# ERR as a share of vdd, and Q as the share of the new level that it reached
proc fraytick::suite::errdff::readings {session settings} {
    set vdd [dict get $settings vdd]
    set at [dict get [times [dict get $settings step]] read]
    set found [dict create]
    foreach {name edge offset polarity} [fixtures] {
        set error [fraytick::spice::measure $session tran e_$name "find v(errdff_err_$name) at=$at"]
        set output [fraytick::spice::measure $session tran q_$name "find v(errdff_q_$name) at=$at"]
        dict set found $name err [share $error $vdd rise]
        dict set found $name q [share $output $vdd $polarity]
    }
    return $found
}

# the specification's figures, the worse polarity of the point one step past each limit
proc fraytick::suite::errdff::summary {readings} {
    set pick {}
    foreach {figure edge offset reading worst} {
        errdff_err_before_edge clk -1 err ground
        errdff_q_before_edge clk -1 q least
        errdff_err_after_edge clk 1 err least
        errdff_err_window_end clkd -1 err least
        errdff_err_past_window clkd 1 err ground
    } {
        set values {}
        foreach polarity {rise fall} {
            set name [name $edge $offset $polarity]
            if {![dict exists $readings $name $reading]} {
                fraytick::suite::fail "no $reading reading of fixture $name"
            }
            lappend values [dict get $readings $name $reading]
        }
        if {$worst eq "ground"} {
            dict set pick $figure [fraytick::suite::farthest $values 0.0]
        } else {
            dict set pick $figure [fraytick::suite::least $values]
        }
    }
    return $pick
}

proc fraytick::suite::errdff::figures {session settings} {
    set readings [readings $session $settings]
    set found [summary $readings]
    dict for {name values} $readings {
        dict for {reading value} $values {
            dict set found errdff_sweep_${name}_$reading $value
        }
    }
    return $found
}

# what each fixture must show: ERR high only for data that moved between the
# edges, and Q new only for data before the CLK edge
proc fraytick::suite::errdff::expected {edge offset} {
    set late [expr {$edge eq "clk" ? $offset > 0 : $offset < 0}]
    set taken [expr {$edge eq "clk" && $offset < 0}]
    return [dict create err $late q $taken]
}
