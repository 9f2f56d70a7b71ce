package require fraytick

fraytick::slice fraytick__ringinv_1 -sites 3 {
    set gate [fraytick::track_x 1]
    set out [fraytick::track_x 2]
    set column [fraytick::column x $gate]
    set down [dict get $column n]
    set up [dict get $column p]

    fraytick::tie_sources $column left
    set drain [lindex [dict get $down diffs] 1]
    lassign [dict get $down li_y] nfet_bottom nfet_top
    lassign [dict get $up li_y] pfet_bottom pfet_top

    # drains to the output track
    set low [expr {$nfet_top - 0.17}]
    set high [expr {$pfet_bottom + 0.17}]
    fraytick::li [expr {$drain - 0.085}] $low [expr {$out + 0.085}] $nfet_top
    fraytick::li [expr {$drain - 0.085}] $pfet_bottom [expr {$out + 0.085}] $high
    fraytick::li [expr {$out - 0.085}] $low [expr {$out + 0.085}] $high

    lassign [dict get $down pad_x] pad_left pad_right
    lassign [dict get $down pad_y] pad_bottom pad_top
    fraytick::pin A locali $pad_left $pad_bottom $pad_right $pad_top 1 input signal
    fraytick::pin Y locali [expr {$out - 0.085}] $low [expr {$out + 0.085}] $high 2 output signal
    fraytick::supply_pins $width 3
}
