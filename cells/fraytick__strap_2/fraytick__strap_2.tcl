package require fraytick

fraytick::slice fraytick__strap_2 -sites 2 -taps 1 {
    set x [fraytick::track_x 0]
    set middle [expr {$width / 2.0}]
    set pitch $fraytick::template::pitch

    # substrate tap to VGND
    fraytick::rect psubdiff 0.19 0.33 [expr {$width - 0.19}] 0.75
    fraytick::rect psubdiffcont [expr {$middle - 0.085}] 0.455 [expr {$middle + 0.085}] 0.625
    fraytick::li [expr {$middle - 0.085}] 0.0 [expr {$middle + 0.085}] 0.705

    # nwell tap to VPWR
    fraytick::rect nsubdiff 0.19 1.78 [expr {$width - 0.19}] 2.2
    fraytick::rect nsubdiffcont [expr {$middle - 0.085}] 1.905 [expr {$middle + 0.085}] 2.075
    fraytick::li [expr {$middle - 0.085}] 1.825 [expr {$middle + 0.085}] $pitch

    fraytick::pin VPWR metal1 0.0 [expr {$pitch - 0.24}] $width [expr {$pitch + 0.24}] 1 inout power
    fraytick::pin VGND metal1 0.0 -0.24 $width 0.24 2 inout ground
}
