package require fraytick

# two transmission gates sharing X, their halves paired by gate net in two columns
fraytick::slice fraytick__proof_tgpair -sites 6 {
    set left [fraytick::column x1 0.69]
    set right [fraytick::column x2 2.07]
    set pitch $fraytick::template::pitch
    lassign [dict get $left n diffs] l1 r1
    lassign [dict get $right n diffs] l2 r2
    lassign [dict get $left n li_y] nfet_bottom nfet_top
    lassign [dict get $left p li_y] pfet_bottom pfet_top
    set low_jog [list [expr {$nfet_top - 0.17}] $nfet_top]
    set high_jog [list $pfet_bottom [expr {$pfet_bottom + 0.17}]]

    # X: left band, right band, and met1 along the top
    fraytick::li 0.185 [lindex $low_jog 0] [expr {$l1 + 0.085}] [lindex $low_jog 1]
    fraytick::li 0.185 [lindex $low_jog 0] 0.355 [lindex $high_jog 1]
    fraytick::li 0.185 [lindex $high_jog 0] [expr {$l1 + 0.085}] [lindex $high_jog 1]
    fraytick::li [expr {$r2 - 0.085}] [lindex $low_jog 0] 2.575 [lindex $low_jog 1]
    fraytick::li 2.405 [lindex $low_jog 0] 2.575 [lindex $high_jog 1]
    fraytick::li [expr {$r2 - 0.085}] [lindex $high_jog 0] 2.575 [lindex $high_jog 1]
    foreach x [list $l1 $r2] {
        fraytick::li [expr {$x - 0.085}] $pfet_top [expr {$x + 0.085}] 2.30
        fraytick::mcon $x 2.2 x
    }
    fraytick::m1 $l1 2.115 $r2 2.285

    # A0: li through the middle band
    fraytick::li [expr {$r1 - 0.085}] [lindex $low_jog 0] 1.335 [lindex $low_jog 1]
    fraytick::li 1.165 [lindex $low_jog 0] 1.335 [lindex $high_jog 1]
    fraytick::li 1.165 [lindex $high_jog 0] [expr {$l2 + 0.085}] [lindex $high_jog 1]

    # A1: met1 over the middle band
    fraytick::mcon $l2 0.50 x
    fraytick::mcon $r1 1.70 x
    fraytick::m1 [expr {$l2 - 0.085}] 0.50 [expr {$l2 + 0.085}] 1.785
    fraytick::m1 $r1 1.615 [expr {$l2 + 0.085}] 1.785

    lassign [dict get $left n pad_y] pad_bottom pad_top
    lassign [dict get $left n pad_x] pad_left pad_right
    fraytick::pin G locali $pad_left $pad_bottom $pad_right $pad_top 1 input signal
    lassign [dict get $right n pad_x] pad_left pad_right
    fraytick::pin GB locali $pad_left $pad_bottom $pad_right $pad_top 2 input signal
    fraytick::pin A1 metal1 [expr {$l2 - 0.085}] 0.7 [expr {$l2 + 0.085}] 1.4 4 inout signal
    fraytick::pin X metal1 $l1 2.115 $r2 2.285 5 inout signal

    # the middle band lies between vertical tracks, so A0 is reached on a met1 pad
    fraytick::mcon 1.25 1.19 x
    fraytick::m1 1.065 1.075 1.435 1.305
    fraytick::pin A0 metal1 1.065 1.075 1.435 1.305 3 inout signal
    fraytick::supply_pins $width 6
}
