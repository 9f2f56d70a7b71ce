namespace eval fraytick::template {
    # slice frame, um
    variable pitch 2.72
    variable track 0.34
    variable site 0.46
    variable first_track 0.23
    variable first_met1_track 0.17

    # rails
    variable rail_width 0.48
    variable rail_li_width 0.17
    variable mcon 0.17

    # wells and implants, y ranges; x edges take the overhang
    variable nwell {1.305 2.91}
    variable well_overhang 0.19
    variable pwell {-0.085 1.015}
    variable nsdm {-0.19 1.015}
    variable psdm {1.355 2.91}
    variable hvtp {1.25 2.72}

    # the strap's taps take the opposite implants, kept 0.38 from the neighbours' own
    variable strap_nsdm {{-0.19 0.19} {1.395 2.53}}
    variable strap_psdm {{0.19 0.975} {2.53 2.91}}

    # device rows: diffusion y ranges of a column
    variable ndiff {0.38 0.80}
    variable pdiff {1.485 2.34}

    # straps
    variable strap_cell fraytick__strap_2
    variable widest_slice_um 27.0
}

namespace eval fraytick {
    variable package_dir [file dirname [file normalize [info script]]]

    proc um {value} {
        # um to magic internal units (0.005 um), snapping to the manufacturing grid
        set units [expr {round($value * 200.0)}]
        if {abs($units - $value * 200.0) > 1e-6} {
            error "fraytick: $value um is off the 0.005 um grid"
        }
        return $units
    }

    proc track_x {index} {
        return [expr {$template::first_track + $index * $template::site}]
    }

    proc slice_width {sites} {
        if {![string is integer -strict $sites] || $sites < 1} {
            error "fraytick: a slice needs a whole number of sites, not '$sites'"
        }
        set width [expr {$sites * $template::site}]
        if {$width > $template::widest_slice_um + 1e-9} {
            error "fraytick: $sites sites make a slice [format %.2f $width] um wide, over the $template::widest_slice_um um limit"
        }
        return $width
    }

    # crossings of a vertical track and a horizontal met1 track where an mcon fits inside the rectangle
    proc mcon_sites {x1 y1 x2 y2} {
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "fraytick: rectangle '$x1 $y1 $x2 $y2' is not four numbers"
            }
        }
        set half [expr {$template::mcon / 2.0}]
        set columns {}
        for {set k 0} {[set x [track_x $k]] - $half <= $x2} {incr k} {
            if {$x - $half >= $x1 - 1e-9 && $x + $half <= $x2 + 1e-9} {
                lappend columns $x
            }
        }
        set found {}
        for {set k 0} {[set y [expr {$template::first_met1_track + $k * $template::track}]] - $half <= $y2} {incr k} {
            if {$y - $half >= $y1 - 1e-9 && $y + $half <= $y2 + 1e-9} {
                foreach x $columns {
                    lappend found [format "%.3f %.3f" $x $y]
                }
            }
        }
        return $found
    }

    # the lowest horizontal met1 track whose mcon lies wholly above y
    proc track_above {y} {
        set half [expr {$template::mcon / 2.0}]
        set k [expr {int(ceil(($y + $half - $template::first_met1_track) / $template::track - 1e-9))}]
        return [expr {$template::first_met1_track + max($k, 0) * $template::track}]
    }

    # FRAYTICK_BUILD, or build/ beside the package
    proc build_dir {} {
        global env
        if {[info exists env(FRAYTICK_BUILD)]} {
            return [file normalize $env(FRAYTICK_BUILD)]
        }
        variable package_dir
        return [file normalize [file join $package_dir .. build]]
    }
}
