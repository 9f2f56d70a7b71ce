package require fraytick

fraytick::slice fraytick__tgdff_1 -sites 28 {
    namespace upvar fraytick::flop n_jog n_jog p_jog p_jog half half
    set flop [fraytick::flop::main_flop]

    # output on the right, s1 from the slave inverter's pad on the pad track
    set output_gate 11.85
    set q_lane 12.65
    fraytick::flop::inverter q $output_gate right $q_lane
    fraytick::flop::net 1.19 [lindex [dict get $flop slave_inverter n gates] 0] $output_gate

    # pins
    set d_strip [dict get $flop master b_left]
    lassign [dict get $flop clock_bar n pad_x] pad_left pad_right
    lassign [dict get $flop clock_bar n pad_y] pad_bottom pad_top
    fraytick::pin D locali [expr {$d_strip - $half}] 1.445 [expr {$d_strip + $half}] [dict get $flop pfet_top] 1 input signal
    fraytick::pin CLK locali $pad_left $pad_bottom $pad_right $pad_top 2 input signal
    fraytick::pin Q locali [expr {$q_lane - $half}] [lindex $n_jog 0] [expr {$q_lane + $half}] [lindex $p_jog 1] 3 output signal
    fraytick::supply_pins $width 4
}
