package require fraytick

namespace eval fraytick::rail_trial {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable half 0.085
    variable opening 0.51
    variable marked_site 3
    variable slice_sites 7
    variable channel_tracks 3
}

# an inverter column with its source on the rails and its drain on the next track to the right
proc fraytick::rail_trial::inverter {name site} {
    variable half
    set gate [fraytick::track_x $site]
    set out [fraytick::track_x [expr {$site + 1}]]
    set column [fraytick::column $name $gate]
    fraytick::tie_sources $column left
    set drain [lindex [dict get $column n diffs] 1]
    lassign [dict get $column n li_y] nfet_bottom nfet_top
    lassign [dict get $column p li_y] pfet_bottom pfet_top
    set low [expr {$nfet_top - 0.17}]
    set high [expr {$pfet_bottom + 0.17}]
    fraytick::li [expr {$drain - $half}] $low [expr {$out + $half}] $nfet_top
    fraytick::li [expr {$drain - $half}] $pfet_bottom [expr {$out + $half}] $high
    fraytick::li [expr {$out - $half}] $low [expr {$out + $half}] $high
    dict set column out [list [expr {$out - $half}] $low [expr {$out + $half}] $high]
    return $column
}

# Open the VGND li1 strip around a column and leave out its mcon. Erasing the contact also
# takes its met1, so the rail's met1 is painted back over the opening.
proc fraytick::rail_trial::open_rail {x} {
    variable opening
    set half_rail [expr {$fraytick::template::rail_width / 2.0}]
    set half_li [expr {$fraytick::template::rail_li_width / 2.0}]
    set left [expr {$x - $opening / 2.0}]
    set right [expr {$x + $opening / 2.0}]
    fraytick::rect_erase mcon $left [expr {-$half_li}] $right $half_li
    fraytick::rect_erase locali $left [expr {-$half_li}] $right $half_li
    fraytick::m1 $left [expr {-$half_rail}] $right $half_rail
}

# trial slice: B on the left, the marked column, and A whose gate pad reaches the column
fraytick::slice fraytick__rail_crossing_slice -sites $fraytick::rail_trial::slice_sites {
    namespace upvar fraytick::rail_trial half half marked_site marked_site
    set b [fraytick::rail_trial::inverter b 1]
    set a [fraytick::rail_trial::inverter a 5]
    set marked [fraytick::track_x $marked_site]
    fraytick::rail_trial::open_rail $marked

    lassign [dict get $a n pad_x] a_left a_right
    lassign [dict get $a n pad_y] pad_bottom pad_top
    fraytick::li [expr {$marked - $half}] $pad_bottom $a_right $pad_top
    lassign [dict get $b n pad_x] b_left b_right

    fraytick::pin A locali [expr {$marked - $half}] $pad_bottom $a_right $pad_top 1 input signal
    fraytick::pin B locali $b_left $pad_bottom $b_right $pad_top 2 input signal
    fraytick::pin YA locali {*}[dict get $a out] 3 output signal
    fraytick::pin YB locali {*}[dict get $b out] 4 output signal
    fraytick::supply_pins $width 5
}

source [file join $fraytick::rail_trial::root cells fraytick__strap_2 fraytick__strap_2.tcl]

# Row of the strap and the trial slice over a wiring channel. GAP reaches A through the
# opening, END goes round the row's left end and along a free met1 track to B.
namespace eval fraytick::rail_trial {
    variable track $fraytick::template::track
    variable pitch $fraytick::template::pitch
    variable channel [expr {$channel_tracks * $track}]
    variable strap_x [expr {2 * $fraytick::template::site}]
    variable slice_x [expr {$strap_x + 2 * $fraytick::template::site}]
    variable row_end [expr {$slice_x + $slice_sites * $fraytick::template::site}]
}

proc fraytick::rail_trial::place {cell x y} {
    box values [fraytick::um $x] [fraytick::um $y] [fraytick::um $x] [fraytick::um $y]
    getcell $cell child 0 0
    select clear
}

# met1 along a horizontal track between two mcons
proc fraytick::rail_trial::run {y x1 x2} {
    fraytick::m1 [expr {min($x1, $x2)}] [expr {$y - 0.07}] [expr {max($x1, $x2)}] [expr {$y + 0.07}]
}

proc fraytick::rail_trial::label {name x1 y1 x2 y2 index class use} {
    fraytick::m1 $x1 $y1 $x2 $y2
    fraytick::pin $name metal1 $x1 $y1 $x2 $y2 $index $class $use
}

proc fraytick::rail_trial::structure {name} {
    variable half
    variable track
    variable pitch
    variable channel
    variable strap_x
    variable slice_x
    variable row_end
    variable marked_site
    load $name
    place fraytick__strap_2 $strap_x $channel
    place fraytick__rail_crossing_slice $slice_x $channel

    # channel tracks and the row's own
    set low_track [expr {$fraytick::template::first_met1_track}]
    set high_track [expr {$low_track + $track}]
    set row_tracks [list]
    foreach k {1 2 3 4 5 6} {
        lappend row_tracks [expr {$channel + $fraytick::template::first_met1_track + $k * $track}]
    }

    # GAP: channel track to the opening, li1 up under the rail to A
    set marked [expr {$slice_x + [fraytick::track_x $marked_site]}]
    set pad_bottom [expr {$channel + [lindex $fraytick::template::ndiff 1] + $fraytick::contact_pad_gap}]
    fraytick::mcon $marked $high_track x
    run $high_track 0.0 $marked
    fraytick::li [expr {$marked - $half}] [expr {$high_track - $half}] [expr {$marked + $half}] $pad_bottom

    # END: channel track to the row's end, li1 up past the rails' ends, met1 back over the row to B
    set end_column [fraytick::track_x 0]
    set b_gate [expr {$slice_x + [fraytick::track_x 1]}]
    set b_track [lindex $row_tracks 2]
    fraytick::mcon $end_column $low_track x
    run $low_track 0.0 $end_column
    fraytick::li [expr {$end_column - $half}] [expr {$low_track - $half}] [expr {$end_column + $half}] [expr {$b_track + $half}]
    fraytick::mcon $end_column $b_track x
    fraytick::mcon $b_gate $b_track x
    run $b_track $end_column $b_gate

    # outputs on free tracks out of the row's right end
    set ya [expr {$slice_x + [fraytick::track_x 6]}]
    set yb [expr {$slice_x + [fraytick::track_x 2]}]
    set ya_track [lindex $row_tracks 1]
    set yb_track [lindex $row_tracks 3]
    fraytick::mcon $ya $ya_track x
    run $ya_track $ya $row_end
    fraytick::mcon $yb $yb_track x
    run $yb_track $yb $row_end

    # Ports on the top cell's own met1. END and YA run only 0.23 from their mcons to the edge,
    # so their ports are drawn at the mcon pad's height to reach the met1 minimum area.
    set stub 0.375
    set pad 0.115
    label GAP 0.0 [expr {$high_track - 0.07}] $stub [expr {$high_track + 0.07}] 1 input signal
    label END 0.0 [expr {$low_track - $pad}] $stub [expr {$low_track + $pad}] 2 input signal
    label YA [expr {$row_end - $stub}] [expr {$ya_track - $pad}] $row_end [expr {$ya_track + $pad}] 3 output signal
    label YB [expr {$row_end - $stub}] [expr {$yb_track - 0.07}] $row_end [expr {$yb_track + 0.07}] 4 output signal
    set half_rail [expr {$fraytick::template::rail_width / 2.0}]
    set top [expr {$channel + $pitch}]
    label VPWR $strap_x [expr {$top - $half_rail}] $slice_x [expr {$top + $half_rail}] 5 inout power
    label VGND $strap_x [expr {$channel - $half_rail}] $slice_x [expr {$channel + $half_rail}] 6 inout ground

    property FIXED_BBOX "0 0 [fraytick::um $row_end] [fraytick::um $top]"
    property LEFclass BLOCK
    fraytick::write_views $name
}

fraytick::rail_trial::structure fraytick__rail_crossing
