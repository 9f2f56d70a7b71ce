# run inside magic: FRAYTICK_CELL names the slice, FRAYTICK_BUILD the output folder, and
# FRAYTICK_SOURCE the folder of its generator when that is not cells/CELL
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
set cell $env(FRAYTICK_CELL)
if {[info exists env(FRAYTICK_SOURCE)]} {
    set source [file join $env(FRAYTICK_SOURCE) $cell.tcl]
} else {
    set source [file join $root cells $cell $cell.tcl]
}
if {![file exists $source]} {
    puts stderr "layout: no generator for '$cell' ($source)"
    exit 1
}
if {[catch {source $source} message]} {
    puts stderr "layout: $cell: $message"
    exit 1
}
quit -noprompt
