namespace eval fraytick {}

proc fraytick::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc fraytick::li {x1 y1 x2 y2} {
    rect locali $x1 $y1 $x2 $y2
}

proc fraytick::m1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

proc fraytick::poly {x1 y1 x2 y2} {
    rect poly $x1 $y1 $x2 $y2
}

# mcon centred at (x, y) with met1 stretched along one axis to meet the enclosure rule
proc fraytick::mcon {x y {m1_axis x}} {
    set half 0.085
    li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$m1_axis eq "x"} {
        m1 [expr {$x - $half - 0.06}] [expr {$y - $half - 0.03}] \
            [expr {$x + $half + 0.06}] [expr {$y + $half + 0.03}]
    } else {
        m1 [expr {$x - $half - 0.03}] [expr {$y - $half - 0.06}] \
            [expr {$x + $half + 0.03}] [expr {$y + $half + 0.06}]
    }
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rails on met1 with li1 under them and an mcon on every track
proc fraytick::rails {width} {
    variable template::pitch
    set half_rail [expr {$template::rail_width / 2.0}]
    set half_li [expr {$template::rail_li_width / 2.0}]
    set sites [expr {round($width / $template::site)}]
    foreach y [list 0.0 $pitch] {
        m1 0.0 [expr {$y - $half_rail}] $width [expr {$y + $half_rail}]
        li 0.0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set k 0} {$k < $sites} {incr k} {
            set x [track_x $k]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

proc fraytick::wells {width} {
    set overhang $template::well_overhang
    lassign $template::nwell y1 y2
    rect nwell [expr {-$overhang}] $y1 [expr {$width + $overhang}] $y2
    lassign $template::pwell y1 y2
    rect pwell 0.0 $y1 $width $y2
}

# The pfet generator draws nwell 0.31 um below its diffusion. Cut it back to the template
# edge so that every slice meets its neighbours on the same well line.
proc fraytick::trim_wells {width} {
    set overhang $template::well_overhang
    lassign $template::nwell y1 y2
    rect_erase nwell -1.0 -1.0 [expr {$width + 1.0}] $y1
    rect_erase nwell -1.0 $y2 [expr {$width + 1.0}] [expr {$template::pitch + 1.0}]
}

proc fraytick::rect_erase {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# implant and vt layers go in as mask hints so that they span the slice
proc fraytick::implants {width taps} {
    if {$taps} {
        set hints [dict create NSDM $template::strap_nsdm PSDM $template::strap_psdm]
    } else {
        set hints [dict create NSDM [list $template::nsdm] PSDM [list $template::psdm]]
    }
    dict set hints HVTP [list $template::hvtp]
    dict for {layer spans} $hints {
        set boxes {}
        foreach span $spans {
            lassign $span y1 y2
            lappend boxes 0 [um $y1] [um $width] [um $y2]
        }
        property MASKHINTS_$layer $boxes
    }
}

proc fraytick::boundary {width} {
    property FIXED_BBOX "0 0 [um $width] [um $template::pitch]"
}

# A port label over a rectangle of the named layer. The router reaches an li1 pin through an
# mcon on a met1 track, so an li1 signal pin must hold one where a vertical track crosses it.
proc fraytick::pin {name layer x1 y1 x2 y2 index class use} {
    if {$layer eq "locali" && $use eq "signal" && ![llength [mcon_sites $x1 $y1 $x2 $y2]]} {
        error "fraytick::pin: $name ($x1 $y1 $x2 $y2) holds no mcon on a track crossing"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    select area labels
    port make $index
    port class $class
    port use $use
    select clear
}

proc fraytick::supply_pins {width first_index} {
    variable template::pitch
    set half [expr {$template::rail_width / 2.0}]
    pin VPWR metal1 0.0 [expr {$pitch - $half}] $width [expr {$pitch + $half}] $first_index inout power
    pin VGND metal1 0.0 [expr {-$half}] $width $half [expr {$first_index + 1}] inout ground
    lassign $template::nwell y1 y2
    pin VPB nwell 0.0 [expr {$pitch}] 0.0 [expr {$pitch}] [expr {$first_index + 2}] inout power
    pin VNB pwell 0.0 0.0 0.0 0.0 [expr {$first_index + 3}] inout ground
}

# a column's sources on one side to both rails, on li1
proc fraytick::tie_sources {column side} {
    set x [lindex [dict get $column n diffs] [expr {$side eq "left" ? 0 : 1}]]
    set half [expr {$template::mcon / 2.0}]
    li [expr {$x - $half}] 0.0 [expr {$x + $half}] [lindex [dict get $column n li_y] 0]
    li [expr {$x - $half}] [lindex [dict get $column p li_y] 1] [expr {$x + $half}] $template::pitch
}
