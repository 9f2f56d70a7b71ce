package require fraytick

fraytick::slice fraytick__misnamed_1 -sites 2 {
    fraytick::supply_pins $width 1
}
