package require fraytick

namespace eval fraytick::tgdff {
    variable half 0.085

    # li1 rows between and around the devices
    variable n_jog {0.65 0.82}
    variable p_jog {1.465 1.635}
    variable pad_band {1.105 1.275}
    variable top_channel {2.125 2.295}
}

proc fraytick::tgdff::lane {x y1 y2} {
    variable half
    fraytick::li [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# horizontal li1 from the centre of one vertical strip to the centre of another
proc fraytick::tgdff::jog {x1 x2 span} {
    variable half
    lassign $span y1 y2
    fraytick::li [expr {min($x1, $x2) - $half}] $y1 [expr {max($x1, $x2) + $half}] $y2
}

proc fraytick::tgdff::wire {track x1 x2} {
    fraytick::m1 [expr {min($x1, $x2)}] [expr {$track - 0.07}] [expr {max($x1, $x2)}] [expr {$track + 0.07}]
}

# met1 along a track between mcons, one at each listed x
proc fraytick::tgdff::net {track args} {
    foreach x $args {
        fraytick::mcon $x $track x
    }
    wire $track [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
}

# a complementary column with its sources on the rails and its drains on a lane;
# side is left or right, the side of the drains
proc fraytick::tgdff::inverter {name gate side lane_x {span {0.65 1.635}} {wp 0.42}} {
    variable n_jog
    variable p_jog
    variable half
    set column [fraytick::column $name $gate -wp $wp]
    lassign [dict get $column n diffs] left right
    if {$side eq "right"} {
        set drain $right
        fraytick::tie_sources $column left
    } else {
        set drain $left
        fraytick::tie_sources $column right
    }

    # a lane that runs on past the jogs sits too close to its drain strip, so the gap is filled
    lassign $span low high
    jog $drain $lane_x [list [expr {min($low, [lindex $n_jog 0])}] [lindex $n_jog 1]]
    jog $drain $lane_x [list [lindex $p_jog 0] [expr {max($high, [lindex $p_jog 1])}]]
    lane $lane_x $low $high
    dict set column drain $drain
    return $column
}

# li1 from a gate pad sideways to a lane of the same net
proc fraytick::tgdff::pad_to {column x} {
    variable pad_band
    variable half
    lassign [dict get $column n pad_x] left right
    if {$x > $right} {
        jog $x [expr {$right - $half}] $pad_band
    } else {
        jog $x [expr {$left + $half}] $pad_band
    }
}

fraytick::slice fraytick__tgdff_1 -sites 28 {
    namespace upvar fraytick::tgdff n_jog n_jog p_jog p_jog top_channel top_channel half half
    set jog fraytick::tgdff::jog
    set lane fraytick::tgdff::lane
    set inverter fraytick::tgdff::inverter

    # gates, left to right
    set clock_bar_gate 0.69
    set feedback_gate 1.885
    set master_inverter_gate 2.885
    set master_clkb_gate 3.90
    set master_clki_gate 5.05
    set clock_gate 6.24
    set slave_clki_gate 7.70
    set slave_clkb_gate 8.85
    set slave_inverter_gate 9.85
    set slave_feedback_gate 10.85
    set output_gate 11.85

    # vertical li1 lanes
    set clkb_lane 1.125
    set m3_lane 1.465
    set m2_lane 2.445
    set m1_lane 3.45
    set d_lane 4.475
    set m1_stub 5.47
    set clki_lane 5.81
    set m2_riser 6.80
    set clki_stub 7.14
    set s1_stub 7.28
    set m2_lane_slave 8.275
    set s1_lane 9.29
    set s2_lane 10.29
    set s3_lane 11.29
    set q_lane 12.65

    # clock inverters
    set clock_bar [$inverter cb $clock_bar_gate right $clkb_lane]
    set clock [$inverter ci $clock_gate left $clki_lane]

    # master inverters, outputs on the left
    set feedback [$inverter mf $feedback_gate left $m3_lane {0.425 1.955}]
    # m2 must rise fast for a falling D to be stored, so its pull-up is widened
    set master_inverter [$inverter mi $master_inverter_gate left $m2_lane {0.65 1.635} 0.84]
    fraytick::tgdff::pad_to $feedback $m2_lane

    # master transmission gates: input nfet and hold pfet on clkb, hold nfet and input pfet on clki
    set master_clkb [fraytick::column tmb $master_clkb_gate]
    set master_clki [fraytick::column tmi $master_clki_gate]
    lassign [dict get $master_clkb n diffs] a_left a_right
    lassign [dict get $master_clki n diffs] b_left b_right
    set pfet_top [lindex [dict get $master_clkb p li_y] 1]

    # m1 on the outer strips: a lane on the left, a stub on the right, li1 over the top
    $jog $a_left $m1_lane $n_jog
    $jog $a_left $m1_lane $p_jog
    $lane $m1_lane [lindex $n_jog 0] [lindex $p_jog 1]
    fraytick::tgdff::pad_to $master_inverter $m1_lane
    $jog $b_right $m1_stub $n_jog
    $lane $m1_stub [lindex $n_jog 0] 0.935
    foreach x [list $a_left $b_right] {
        $lane $x $pfet_top [lindex $top_channel 1]
    }
    $jog $a_left $b_right $top_channel
    fraytick::tgdff::net 0.85 $m1_lane $m1_stub

    # D from the input nfet up to the input pfet
    $jog $a_right $d_lane $n_jog
    $lane $d_lane [lindex $n_jog 0] [lindex $p_jog 1]
    # the jog reaches down to 1.445 so that the pin's crossing at 1.53 lies in one LEF rectangle
    $jog $d_lane $b_left [list 1.445 [lindex $p_jog 1]]

    # m3 stubs on the hold devices, to the feedback inverter
    $lane $a_right $pfet_top 1.955
    fraytick::tgdff::net 1.87 $m3_lane $a_right
    fraytick::tgdff::net 0.51 $m3_lane $b_left

    # clki into the second gate's pad
    fraytick::tgdff::pad_to $master_clki $clki_lane

    # slave transmission gates: input nfet and hold pfet on clki, hold nfet and input pfet on clkb
    set slave_clki [fraytick::column tsi $slave_clki_gate]
    set slave_clkb [fraytick::column tsb $slave_clkb_gate]
    lassign [dict get $slave_clki n diffs] c_left c_right
    lassign [dict get $slave_clkb n diffs] d_left d_right

    # s1 on the outer strips
    $jog $c_left $s1_stub $n_jog
    $lane $s1_stub [lindex $n_jog 0] 0.935
    foreach x [list $c_left $d_right] {
        $lane $x $pfet_top [lindex $top_channel 1]
    }
    $jog $c_left $d_right $top_channel
    $jog $d_right $s1_lane $n_jog
    $jog $d_right $s1_lane $p_jog
    $lane $s1_lane [lindex $n_jog 0] [lindex $p_jog 1]
    fraytick::tgdff::net 0.85 $s1_stub $s1_lane

    # m2 over the master on the top track, down a riser to the slave's input nfet
    $lane [dict get $master_inverter drain] $pfet_top [lindex $top_channel 1]
    $lane $m2_riser 0.425 [lindex $top_channel 1]
    fraytick::tgdff::net 2.21 [dict get $master_inverter drain] $m2_riser
    fraytick::tgdff::net 0.51 $m2_riser $c_right
    $jog $c_right $m2_lane_slave $n_jog
    $lane $m2_lane_slave [lindex $n_jog 0] [lindex $p_jog 1]
    $jog $m2_lane_slave $d_left $p_jog

    # clki into the first gate's pad
    $lane $clki_stub [lindex $fraytick::tgdff::pad_band 0] 1.615
    fraytick::tgdff::pad_to $slave_clki $clki_stub
    fraytick::tgdff::net 1.53 $clki_lane $clki_stub

    # slave inverters and output, outputs on the right
    set slave_inverter [$inverter si $slave_inverter_gate right $s2_lane]
    set slave_feedback [$inverter sf $slave_feedback_gate right $s3_lane {0.425 1.955}]
    set output [$inverter q $output_gate right $q_lane]
    fraytick::tgdff::pad_to $slave_inverter $s1_lane
    fraytick::tgdff::pad_to $slave_feedback $s2_lane

    # s3 stubs on the hold devices
    $lane $c_right $pfet_top 1.955
    fraytick::tgdff::net 1.87 $c_right $s3_lane
    fraytick::tgdff::net 0.51 $d_left $s3_lane

    # clkb on the pad track, s1 to the output gate on the same track further right
    fraytick::tgdff::net 1.19 $clkb_lane $master_clkb_gate $clock_gate $slave_clkb_gate
    fraytick::tgdff::net 1.19 $slave_inverter_gate $output_gate

    # pins
    lassign [dict get $clock_bar n pad_x] pad_left pad_right
    lassign [dict get $clock_bar n pad_y] pad_bottom pad_top
    fraytick::pin D locali [expr {$b_left - $half}] 1.445 [expr {$b_left + $half}] $pfet_top 1 input signal
    fraytick::pin CLK locali $pad_left $pad_bottom $pad_right $pad_top 2 input signal
    fraytick::pin Q locali [expr {$q_lane - $half}] [lindex $n_jog 0] [expr {$q_lane + $half}] [lindex $p_jog 1] 3 output signal
    fraytick::supply_pins $width 4
}
