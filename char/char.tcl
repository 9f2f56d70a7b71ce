# usage: tclsh char/char.tcl CELL CORNER
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root char library.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/char.tcl CELL CORNER"
    exit 2
}
lassign $argv cell corner

set began [clock milliseconds]
if {[catch {
    set entry [fraytick::char::entry $cell]
    fraytick::char::corner $corner
    set path [fraytick::char::fragment_path $corner $cell]
    file delete $path
    set results [fraytick::char::characterise $cell $corner]
    fraytick::char::write_file $path [fraytick::char::fragment $entry $results $corner]
} message]} {
    puts stderr "char: $cell $corner: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
puts [format "char: %s %s: %d transients in %.1f s, wrote %s" $cell $corner $fraytick::char::transients $seconds $path]
