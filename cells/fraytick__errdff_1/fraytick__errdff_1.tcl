package require fraytick

fraytick::slice fraytick__errdff_1 -sites 50 {
    namespace upvar fraytick::flop half half p_jog p_jog pad_band pad_band top_channel top_channel
    set net fraytick::flop::net
    set lane fraytick::flop::lane
    set inverter fraytick::flop::inverter

    # D takes 1.53 to the shadow latch, so clki crosses to the slave on 1.87. The slave moves
    # 0.09 right so that the clki stub's pad there clears the m2 riser's pad on 2.21. s3's
    # keeper net lands left of its lane so that Q keeps a clear crossing at 1.87.
    set flop [fraytick::flop::main_flop -clock_track 1.87 -slave_shift 0.09 -keeper_on_drain 1]
    set s2_lane [dict get $flop s2_lane]
    set s3_lane [dict get $flop s3_lane]

    # gates and lanes after the slave, left to right
    set q_lane 11.73
    set output_gate 12.15
    set s1_tap 12.71
    set err_lane 13.11
    set err_gate 13.53
    set comparator_gate 14.54
    set s2_tap 16.25
    set h3_lane 16.68
    set shadow_offset [expr {$h3_lane - 1.465}]
    set dclkb_lane 22.015
    set dclkb_gate 22.455
    set clkd_access 22.77

    # output, s1 from the slave on 0.85
    set output [$inverter q $output_gate left $q_lane {0.65 1.955}]
    $lane $s1_tap 0.765 [lindex $pad_band 1]
    fraytick::flop::pad_to $output $s1_tap
    $net 0.85 [dict get $flop s1_lane] $s1_tap

    # comparator on s3 and s2, x on the outer strips
    set error [$inverter e $err_gate left $err_lane {0.425 1.635}]
    set pair [fraytick::flop::tg_pair xt xs $comparator_gate]
    fraytick::flop::pad_to $error [dict get $pair outer_lane]
    set s3_gate [lindex [dict get $pair left n gates] 0]
    $net 1.19 $s3_lane $s3_gate

    # s2 up its lane and over on the top track to the pair's right gate
    fraytick::flop::jog [dict get $flop slave_inverter drain] $s2_lane [list [lindex $p_jog 0] [lindex $top_channel 1]]
    $lane $s2_lane [lindex $p_jog 1] [lindex $top_channel 1]
    $lane $s2_tap [lindex $pad_band 0] [lindex $top_channel 1]
    fraytick::flop::pad_to [dict get $pair right] $s2_tap
    $net 2.21 $s2_lane $s2_tap

    # shadow latch and its clock inverters
    set shadow [fraytick::flop::latch h $shadow_offset]
    set shadow_clock [$inverter di [expr {6.24 + $shadow_offset}] left [dict get $shadow clock_lane]]
    set dclkb [$inverter db $dclkb_gate left $dclkb_lane]
    $net 1.19 [lindex [dict get $shadow left n gates] 0] [lindex [dict get $shadow_clock n gates] 0] $dclkb_lane

    # shadow outputs to the comparator
    $net 1.87 [dict get $pair a_right] $h3_lane
    $net 0.51 [dict get $pair b_left] $h3_lane
    $net 1.19 [dict get $pair middle_lane] [lindex [dict get $shadow feedback n gates] 0]

    # D to the shadow latch
    $net 1.53 [dict get $flop master b_left] [dict get $shadow b_left]

    # the CLKD pad runs out to the next vertical track, which the gate misses
    lassign [dict get $dclkb n pad_x] clkd_left clkd_right
    lassign [dict get $dclkb n pad_y] clkd_bottom clkd_top
    set clkd_right [expr {$clkd_access + $half}]
    fraytick::li $clkd_left $clkd_bottom $clkd_right $clkd_top

    # pins
    set d_strip [dict get $flop master b_left]
    lassign [dict get $flop clock_bar n pad_x] clk_left clk_right
    lassign [dict get $flop clock_bar n pad_y] clk_bottom clk_top
    fraytick::pin D locali [expr {$d_strip - $half}] 1.445 [expr {$d_strip + $half}] [dict get $flop pfet_top] 1 input signal
    fraytick::pin CLK locali $clk_left $clk_bottom $clk_right $clk_top 2 input signal
    fraytick::pin CLKD locali $clkd_left $clkd_bottom $clkd_right $clkd_top 3 input signal
    fraytick::pin Q locali [expr {$q_lane - $half}] 0.65 [expr {$q_lane + $half}] 1.955 4 output signal
    fraytick::pin ERR locali [expr {$err_lane - $half}] 0.425 [expr {$err_lane + $half}] 1.635 5 output signal
    fraytick::supply_pins $width 6
}
