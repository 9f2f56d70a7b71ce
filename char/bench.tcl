namespace eval fraytick::char {
    # pin capacitance comes from this fixture and table row
    variable probe 2
    variable probe_row 2

    # window after each input ramp, s, and how often a miss may double it
    variable settle 4e-9
    variable doublings 3

    variable start_time 1e-10
    variable transients 0
}

proc fraytick::char::node {kind pin {fixture ""}} {
    set name ${kind}_[string tolower $pin]
    if {$fixture ne ""} {
        append name _$fixture
    }
    return $name
}

# fixtures: copies of the cell, each with its own supply source and load, sharing the input sources
proc fraytick::char::circuit {entry cell netlist fixtures} {
    variable loads
    variable probe
    set lines [list ".include \"$netlist\""]
    foreach pin [inputs $entry] {
        lappend lines "v_[string tolower $pin] [node in $pin] 0 pwl(0 0 1 0)"
        if {$fixtures > $probe} {
            lappend lines "vsense_[string tolower $pin] [node in $pin] [node probe $pin] 0"
        }
    }
    set saves {}
    for {set k 0} {$k < $fixtures} {incr k} {
        lappend lines "vpwr_$k pwr_$k 0 {vdd}"
        set nodes {}
        foreach port [ports $entry] {
            switch -- $port {
                VPWR - VPB { lappend nodes pwr_$k }
                VGND - VNB { lappend nodes 0 }
                default {
                    if {$port in [outputs $entry]} {
                        lappend nodes [node out $port $k]
                    } elseif {$k == $probe} {
                        lappend nodes [node probe $port]
                    } else {
                        lappend nodes [node in $port]
                    }
                }
            }
        }
        lappend lines "x$k [join $nodes] $cell"
        foreach output [outputs $entry] {
            lappend lines "c_[string tolower $output]_$k [node out $output $k] 0 [lindex $loads $k]f"
            lappend saves "v([node out $output $k])"
        }
        lappend saves "i(vpwr_$k)"
    }
    if {$fixtures > $probe} {
        foreach pin [inputs $entry] {
            lappend saves "i(vsense_[string tolower $pin])"
        }
    }
    lappend lines ".save [join $saves]"
    return [join $lines \n]
}

proc fraytick::char::drive {session pin points} {
    set values {}
    foreach point $points {
        lappend values [format %.9g $point]
    }
    fraytick::spice::run $session "alter @v_[string tolower $pin]\[pwl\] = \[ [join $values] \]"
}

proc fraytick::char::hold {session state} {
    dict for {pin level} $state {
        drive $session $pin [list 0 $level 1 $level]
    }
}

proc fraytick::char::levels {state vdd} {
    set found [dict create]
    dict for {pin level} $state {
        dict set found $pin [expr {$level ? $vdd : 0.0}]
    }
    return $found
}

proc fraytick::char::wave {session expression} {
    return [figures [fraytick::spice::vector $session $expression] $expression]
}

proc fraytick::char::supply_power {session vdd} {
    set current [wave $session i(vpwr_0)]
    if {[llength $current] != 1} {
        fail "operating point gave [llength $current] values for i(vpwr_0)" FIGURE
    }
    set power [expr {-$vdd * [lindex $current 0]}]
    if {$power < 0} {
        fail "negative leakage [format %.4g $power] W from VPWR" FIGURE
    }
    return $power
}

# Leakage per input state, W. ngspice puts gmin across every junction, which at
# the default 1e-12 S adds pA to figures of fA to pA, and at 1e-15 S still added
# 3 fW (6%) to the inverter with A low at tt. The operating points are taken at
# 1e-18 S, and the default is put back for the transients.
proc fraytick::char::leakage {session entry vdd} {
    set found [dict create]
    fraytick::spice::run $session "option gmin=1e-18"
    foreach state [states [inputs $entry]] {
        hold $session [levels $state $vdd]
        fraytick::spice::run $session op
        dict set found [when $state] [supply_power $session $vdd]
    }
    fraytick::spice::run $session "option gmin=1e-12"
    return $found
}

proc fraytick::char::full_state {entry side pin level} {
    set state [dict create]
    foreach input [inputs $entry] {
        dict set state $input [expr {$input eq $pin ? $level : [dict get $side $input]}]
    }
    return $state
}

# one transient, input rising then falling; a record per edge and fixture
proc fraytick::char::run_row {session entry arc slew settle vdd leakage} {
    variable loads
    variable probe
    variable start_time
    variable transients

    set pin [dict get $arc pin]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set rise_start $start_time
    set fall_start [expr {$rise_start + $ramp + $settle}]
    set stop [format %.9g [expr {$fall_start + $ramp + $settle}]]
    hold $session [levels [dict get $arc side] $vdd]
    drive $session $pin [list 0 0 $rise_start 0 [expr {$rise_start + $ramp}] $vdd \
        $fall_start $vdd [expr {$fall_start + $ramp}] 0]

    # fast ramps need a fine step, and the long settling tail does not
    set step [expr {min(1e-11, max(1e-12, $ramp / 50.0))}]
    fraytick::spice::run $session [format "tran %.6g %s" $step $stop]
    incr transients
    set times [wave $session time]
    if {[lindex $times end] < $stop * 0.999999} {
        fail "transient ended at [lindex $times end] s, before $stop s" FIGURE
    }
    set stop [lindex $times end]
    set fixtures [llength $loads]
    set waves [dict create]
    for {set k 0} {$k < $fixtures} {incr k} {
        foreach output [dict keys [dict get $arc senses]] {
            dict set waves $output $k [wave $session v([node out $output $k])]
        }
        dict set waves supply $k [wave $session i(vpwr_$k)]
    }
    set input_current [wave $session i(vsense_[string tolower $pin])]

    set records {}
    foreach {edge start end before after} [list rise $rise_start $fall_start 0 1 fall $fall_start $stop 1 0] {
        set drawn [expr {0.5 * ([dict get $leakage [when [full_state $entry [dict get $arc side] $pin $before]]]
            + [dict get $leakage [when [full_state $entry [dict get $arc side] $pin $after]]])}]
        for {set k 0} {$k < $fixtures} {incr k} {
            set load [expr {[lindex $loads $k] * 1e-15}]
            set timing [dict create]
            set charged 0.0
            dict for {output sense} [dict get $arc senses] {
                set direction [expr {($edge eq "rise") == ($sense > 0) ? "rise" : "fall"}]
                if {$direction eq "rise"} {
                    set charged [expr {$charged + $load}]
                }
                set figures [edge_timing $times [dict get $waves $output $k] $direction $start $ramp $end $vdd]
                dict set timing $output [dict merge $figures [list direction $direction]]
            }
            set energy [edge_energy $times [dict get $waves supply $k] $start $end $vdd $drawn $charged]
            set record [dict create edge $edge fixture $k outputs $timing energy $energy]
            if {$k == $probe} {
                dict set record capacitance [charge_capacitance $times $input_current $start $end $vdd $edge]
            }
            lappend records $record
        }
    }
    return $records
}

# a miss doubles the window and repeats the row; the longer window stays for the slower rows after it
proc fraytick::char::row {session entry arc slew vdd leakage} {
    variable settle
    variable doublings
    for {set attempt 0} {1} {incr attempt} {
        try {
            return [run_row $session $entry $arc $slew $settle $vdd $leakage]
        } trap {FRAYTICK CHAR MISS} {message} {
            if {$attempt >= $doublings} {
                fail "input [dict get $arc pin] at slew $slew ns: $message with a window of [format %.3g $settle] s after the ramp" FIGURE
            }
            set settle [expr {2 * $settle}]
        }
    }
}

# an empty table, by default of the delay grid
proc fraytick::char::grid {{rows ""} {columns ""}} {
    variable slews
    variable loads
    if {$rows eq ""} {
        set rows [llength $slews]
        set columns [llength $loads]
    }
    return [lrepeat $rows [lrepeat $columns ""]]
}

proc fraytick::char::characterise_combinational {session entry vdd} {
    variable slews
    variable loads
    variable probe_row

    set leakage [leakage $session $entry $vdd]
    set candidates [dict create]
    set capacitances [dict create]
    foreach arc [arcs $entry] {
        set pin [dict get $arc pin]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach record [row $session $entry $arc [lindex $slews $i] $vdd $leakage] {
                set edge [dict get $record edge]
                set k [dict get $record fixture]
                dict for {output timing} [dict get $record outputs] {
                    set direction [dict get $timing direction]
                    set sense [expr {$direction eq $edge ? "positive_unate" : "negative_unate"}]
                    set figure [dict create delay [dict get $timing delay] slew [dict get $timing slew] \
                        energy [dict get $record energy]]
                    dict lappend candidates [list $output $pin $sense $direction $i $k] $figure
                    # internal power takes both senses
                    dict lappend candidates [list $output $pin any $direction $i $k] $figure
                }
                if {$i == $probe_row && [dict exists $record capacitance]} {
                    dict lappend capacitances [list $pin $edge] [dict get $record capacitance]
                }
            }
        }
    }

    set capacitance [dict create]
    foreach pin [inputs $entry] {
        foreach edge {rise fall} {
            set measured {}
            if {[dict exists $capacitances [list $pin $edge]]} {
                set measured [dict get $capacitances [list $pin $edge]]
            }
            dict set capacitance $pin $edge [pin_capacitance $pin $edge $measured]
        }
    }

    set timing {}
    set power {}
    foreach output [outputs $entry] {
        foreach pin [inputs $entry] {
            foreach sense {positive_unate negative_unate any} {
                set tables [dict create]
                foreach direction {rise fall} {
                    foreach name {delay slew energy} {
                        dict set tables $direction $name [grid]
                    }
                    for {set i 0} {$i < [llength $slews]} {incr i} {
                        for {set k 0} {$k < [llength $loads]} {incr k} {
                            set key [list $output $pin $sense $direction $i $k]
                            if {![dict exists $candidates $key]} {
                                continue
                            }
                            # the slowest side state gives the entry, with its own slew and energy
                            set pick [slowest [dict get $candidates $key]]
                            foreach name {delay slew energy} {
                                set table [dict get $tables $direction $name]
                                lset table $i $k [dict get $pick $name]
                                dict set tables $direction $name $table
                            }
                        }
                    }
                }
                set filled [filled $tables]
                if {$filled == 0} {
                    continue
                }
                if {$filled < 0} {
                    fail "the $sense arc from $pin to $output lacks table entries" FIGURE
                }
                if {$sense eq "any"} {
                    lappend power [dict create output $output related $pin \
                        rise_power [dict get $tables rise energy] fall_power [dict get $tables fall energy]]
                } else {
                    lappend timing [dict create output $output related $pin sense $sense \
                        cell_rise [dict get $tables rise delay] rise_transition [dict get $tables rise slew] \
                        cell_fall [dict get $tables fall delay] fall_transition [dict get $tables fall slew]]
                }
            }
        }
    }
    return [dict create leakage $leakage capacitance $capacitance timing $timing power $power]
}

# the greatest over the side states, so that no load is understated
proc fraytick::char::pin_capacitance {pin edge measured} {
    if {![llength $measured]} {
        fail "input $pin has no arc, so its $edge capacitance was not measured"
    }
    return [tcl::mathfunc::max {*}$measured]
}

# 1 when every table is full, 0 when all are empty, -1 otherwise
proc fraytick::char::filled {tables} {
    set empty 0
    set full 0
    dict for {direction names} $tables {
        dict for {name table} $names {
            foreach row $table {
                foreach value $row {
                    if {$value eq ""} {
                        incr empty
                    } else {
                        incr full
                    }
                }
            }
        }
    }
    if {!$full} {
        return 0
    }
    return [expr {$empty ? -1 : 1}]
}

proc fraytick::char::characterise_physical {session entry vdd} {
    return [dict create leakage [leakage $session $entry $vdd]]
}

proc fraytick::char::characterise {cell corner_name} {
    variable transients
    set corner [corner $corner_name]
    set entry [entry $cell]
    set build [fraytick::build_dir]
    set netlist [file join $build extracted $cell.spice]
    check_netlist $netlist $cell $entry
    set width [lef_width [file join $build lef $cell.lef] $cell]

    package require fraytick::spice
    set folder [file join $build run char-$cell-$corner_name]
    set transients 0
    switch -- [dict get $entry kind] {
        combinational { set circuit [circuit $entry $cell $netlist [llength $fraytick::char::loads]] }
        physical { set circuit [circuit $entry $cell $netlist 1] }
        flipflop {
            set results [characterise_flipflop $entry $cell $netlist $corner $folder]
            return [dict merge $results [dict create cell $cell corner $corner_name \
                area [expr {$width * $fraytick::template::pitch}]]]
        }
        default { fail "cell $cell: no characterisation for kind '[dict get $entry kind]'" }
    }

    set session [fraytick::spice::start $folder \
        [dict create process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd]] \
        $circuit]
    try {
        set results [characterise_[dict get $entry kind] $session $entry [dict get $corner vdd]]
    } on error {message options} {
        catch {fraytick::spice::stop $session}
        return -options $options $message
    }
    fraytick::spice::stop $session
    return [dict merge $results [dict create cell $cell corner $corner_name area [expr {$width * $fraytick::template::pitch}]]]
}
