# usage: tclsh hold_session.tcl FOLDER (holds a session there until a line arrives on stdin)
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path $root
package require fraytick::spice

set session [fraytick::spice::start [lindex $argv 0] {process tt temp 25 vdd 1.8} {ra a 0 1k}]
puts "ready [pid]"
flush stdout
gets stdin
fraytick::spice::stop $session
puts stopped
