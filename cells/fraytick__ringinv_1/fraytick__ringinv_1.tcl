package require fraytick

fraytick::slice fraytick__ringinv_1 -sites 3 {
    set gate [fraytick::track_x 1]
    set out [fraytick::track_x 2]
    set column [fraytick::column x $gate]
    set down [dict get $column n]
    set up [dict get $column p]

    # sources to the rails
    lassign [dict get $down diffs] source drain
    lassign [dict get $down li_y] nli1 nli2
    lassign [dict get $up li_y] pli1 pli2
    fraytick::li [expr {$source - 0.085}] 0.0 [expr {$source + 0.085}] $nli1
    fraytick::li [expr {$source - 0.085}] $pli2 [expr {$source + 0.085}] $fraytick::template::pitch

    # drains to the output track
    fraytick::li [expr {$drain - 0.085}] [expr {$nli2 - 0.17}] [expr {$out + 0.085}] $nli2
    fraytick::li [expr {$drain - 0.085}] $pli1 [expr {$out + 0.085}] [expr {$pli1 + 0.17}]
    fraytick::li [expr {$out - 0.085}] [expr {$nli2 - 0.17}] [expr {$out + 0.085}] [expr {$pli1 + 0.17}]

    lassign [dict get $down pad_x] ax1 ax2
    lassign [dict get $down pad_y] ay1 ay2
    fraytick::pin A locali $ax1 $ay1 $ax2 $ay2 1 input signal
    fraytick::pin Y locali [expr {$out - 0.085}] [expr {$nli2 - 0.17}] [expr {$out + 0.085}] [expr {$pli1 + 0.17}] 2 output signal
    fraytick::supply_pins $width 3
}
