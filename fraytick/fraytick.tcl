package require Tcl 8.6
package provide fraytick 0.1

namespace eval fraytick {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $fraytick::here template.tcl]
source [file join $fraytick::here device.tcl]
source [file join $fraytick::here wire.tcl]
source [file join $fraytick::here flop.tcl]

# Draw a slice: the frame, then the body, flattened into NAME and written as .mag, GDS and LEF.
# usage: fraytick::slice NAME -sites N ?-taps 0|1? BODY
proc fraytick::slice {name args} {
    set body [lindex $args end]
    set options [dict merge {-taps 0} [lrange $args 0 end-1]]
    if {![dict exists $options -sites]} {
        error "fraytick::slice: $name needs -sites"
    }
    set width [slice_width [dict get $options -sites]]
    set draft ${name}__draft
    units internal
    snap internal
    drc off
    load $draft
    box values 0 0 0 0

    rails $width
    wells $width
    uplevel 1 [list set width $width]
    uplevel 1 $body

    # cell properties go on the flat copy, because flatten -doproperty leaves it empty
    flatten $name
    load $name
    cellname delete $draft
    trim_wells $width
    boundary $width
    implants $width [dict get $options -taps]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    write_views $name
}

proc fraytick::write_views {name} {
    set build [build_dir]
    foreach dir {mag gds lef} {
        file mkdir [file join $build $dir]
    }
    select top cell
    gds write [file join $build gds $name.gds]
    lef write [file join $build lef $name.lef]

    # save by name, because saving to a path renames the cell
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here
}
