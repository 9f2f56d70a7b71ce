package require fraytick

# an inverter column whose A pin stops at the contact pad, short of the met1 track at 1.19
fraytick::slice fraytick__short_pin -sites 3 {
    set column [fraytick::column x [fraytick::track_x 1]]
    lassign [dict get $column n pad_x] pad_left pad_right
    fraytick::pin A locali $pad_left 0.99 $pad_right 1.16 1 input signal
    fraytick::supply_pins $width 2
}
