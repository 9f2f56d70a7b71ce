namespace eval fraytick {
    variable models {
        nfet     sky130::sky130_fd_pr__nfet_01v8
        pfet     sky130::sky130_fd_pr__pfet_01v8
        pfet_hvt sky130::sky130_fd_pr__pfet_01v8_hvt
    }
    variable channel_types {nfet nmos pfet pmos pfet_hvt pmoshvt}

    # generator geometry for one finger, um
    variable sd_length 0.29
    variable contact_pad_gap 0.19
    variable contact_pad_height 0.17
    variable contact_pad_half 0.165
    variable sd_li_overhang 0.02
    variable pad_poly_overhang 0.08
    variable gate_poly_overhang 0.13
}

# Place a transistor by the lower left corner of its first channel and return its terminals.
# contact is top, bottom or none: the side of the diffusion where the gate contact sits.
proc fraytick::device {name type x y args} {
    variable models
    variable channel_types
    set options [dict merge {-w 0.42 -l 0.15 -nf 1 -contact none} $args]
    set w [dict get $options -w]
    set l [dict get $options -l]
    set nf [dict get $options -nf]
    set contact [dict get $options -contact]
    if {![dict exists $models $type]} {
        error "fraytick::device: unknown device type '$type'"
    }
    if {$w < 0.42 || $l < 0.15} {
        error "fraytick::device: $name is $w/$l, under the 0.42/0.15 floor"
    }
    switch -- $contact {
        top    {set topc 1; set botc 0}
        bottom {set topc 0; set botc 1}
        none   {set topc 0; set botc 0}
        default {error "fraytick::device: contact must be top, bottom or none"}
    }

    set top [cellname list self]
    set child [magic::gencell_makecell [dict get $models $type] w $w l $l nf $nf \
        guard 0 viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc]

    # find the first channel inside the generated cell
    load $child
    select top cell
    select area [dict get $channel_types $type]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    load $top

    set gate_units [um $l]
    set first_x [expr {$cx1}]
    if {($cy2 - $cy1) != [um $w]} {
        error "fraytick::device: $name channel is [expr {($cy2 - $cy1) / 200.0}] um high, expected $w"
    }
    box values [expr {[um $x] - $first_x}] [expr {[um $y] - $cy1}] \
        [expr {[um $x] - $first_x}] [expr {[um $y] - $cy1}]
    getcell $child child 0 0
    identify $name
    select clear

    return [terminals $x $y $w $l $nf $contact]
}

# Terminal geometry of a placed device, in um: gate centres, diffusion contact centres,
# the li1 span over each diffusion contact and the li1 gate pad, if any.
proc fraytick::terminals {x y w l nf contact} {
    variable sd_length
    variable contact_pad_gap
    variable contact_pad_height
    variable contact_pad_half
    variable sd_li_overhang
    variable pad_poly_overhang
    variable gate_poly_overhang
    set pitch [expr {$l + $sd_length}]
    set gates {}
    set diffs {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + $l / 2.0 + $i * $pitch}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffs [expr {$x - $sd_length / 2.0 + $i * $pitch}]
    }
    set top [expr {$y + $w}]
    set result [dict create gates $gates diffs $diffs \
        diff_y [list $y $top] \
        li_y [list [expr {$y - $sd_li_overhang}] [expr {$top + $sd_li_overhang}]] \
        diff_x [list [expr {$x - $sd_length}] [expr {$x + $nf * $pitch}]] \
        poly_y [list [expr {$y - $gate_poly_overhang}] [expr {$top + $gate_poly_overhang}]]]
    switch -- $contact {
        top {
            set y1 [expr {$top + $contact_pad_gap}]
            dict set result pad_y [list $y1 [expr {$y1 + $contact_pad_height}]]
        }
        bottom {
            set y2 [expr {$y - $contact_pad_gap}]
            dict set result pad_y [list [expr {$y2 - $contact_pad_height}] $y2]
        }
    }
    if {$contact ne "none"} {
        set g [lindex $gates 0]
        dict set result pad_x [list [expr {$g - $contact_pad_half}] [expr {$g + $contact_pad_half}]]
        lassign [dict get $result pad_y] y1 y2
        dict set result pad_poly_y [list [expr {$y1 - $pad_poly_overhang}] [expr {$y2 + $pad_poly_overhang}]]
    }
    return $result
}

# A complementary column: an nfet with the gate contact on top and a pull-up joined to it
# by poly, so the column carries one gate net. The gate pad's li1 reaches up over the next
# met1 track, so that the router can land an mcon on it. Returns {n TERMINALS p TERMINALS},
# where pad_y of the nfet is the li1 pad as drawn.
proc fraytick::column {name gate_x args} {
    set options [dict merge {-wn 0.42 -wp 0.42 -l 0.15 -pull_up pfet_hvt} $args]
    set l [dict get $options -l]
    set x [expr {$gate_x - $l / 2.0}]
    lassign $template::ndiff ny1 ny2
    lassign $template::pdiff py1 py2
    set down [device ${name}n nfet $x $ny1 -w [dict get $options -wn] -l $l -contact top]
    set up [device ${name}p [dict get $options -pull_up] $x $py1 -w [dict get $options -wp] -l $l]
    if {[lindex [dict get $up diff_y] 1] > $py2 || [lindex [dict get $down diff_y] 1] > $ny2} {
        error "fraytick::column: $name does not fit the column's diffusion rows"
    }
    poly [expr {$gate_x - $l / 2.0}] [lindex [dict get $down pad_poly_y] 1] \
        [expr {$gate_x + $l / 2.0}] [lindex [dict get $up poly_y] 0]

    # gate pad up to the track
    lassign [dict get $down pad_x] pad_left pad_right
    lassign [dict get $down pad_y] pad_bottom pad_top
    set reach [expr {[track_above $pad_bottom] + $template::mcon / 2.0}]
    if {$reach > $pad_top} {
        li $pad_left $pad_top $pad_right $reach
        dict set down pad_y [list $pad_bottom $reach]
    }
    return [dict create n $down p $up]
}
