# usage: tclsh char/char.tcl CELL CORNER
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root char library.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/char.tcl CELL CORNER"
    exit 2
}
lassign $argv cell corner

# the corner's merged library goes as soon as one of its cells is redone, and again
# after a failure, so that a merge made meanwhile cannot outlive a failed cell
set began [clock milliseconds]
set library ""
if {[catch {
    set entry [fraytick::char::entry $cell]
    fraytick::char::corner $corner
    set library [fraytick::char::library_path $corner]
    file delete $library
    set path [fraytick::char::fragment_path $corner $cell]
    file delete $path
    set results [fraytick::char::characterise $cell $corner]
    fraytick::char::write_file $path [fraytick::char::fragment $entry $results $corner]
} message]} {
    if {$library ne ""} {
        catch {file delete $library}
    }
    puts stderr "char: $cell $corner: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
puts [format "char: %s %s: %d transients in %.1f s, wrote %s" $cell $corner $fraytick::char::transients $seconds $path]
