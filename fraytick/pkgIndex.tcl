package ifneeded fraytick 0.1 [list source [file join $dir fraytick.tcl]]
package ifneeded fraytick::spice 0.1 [list source [file join $dir spice.tcl]]
