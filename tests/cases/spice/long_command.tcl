# usage: tclsh long_command.tcl FOLDER LENGTH (prints the length and v(a) at 0.155 ns)
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path $root
package require fraytick::spice

lassign $argv folder length
set circuit {va a 0 pwl(0 0 1 0)
ra a 0 1k
.save v(a)}

# A 1 V/ns ramp of at most 40 points, because alter takes a bounded number
# of words, then leading zeros on the last time up to the length. Trailing
# zeros would overflow the number parser of ngspice.
set points {}
set point 0
set command ""
while {$point < 40 && [string length $command] + 20 < $length} {
    lappend points [format "%g %.2f" [expr {$point * 1e-11}] [expr {$point * 0.01}]]
    incr point
    set command "alter @va\[pwl\] = \[ [join $points] \]"
}
set padding [string repeat 0 [expr {$length - [string length $command]}]]
lset points end $padding[lindex $points end]
set command "alter @va\[pwl\] = \[ [join $points] \]"

set session [fraytick::spice::start $folder {process tt temp 25 vdd 1.8} $circuit]
fraytick::spice::run $session $command
fraytick::spice::run $session "tran 10p 1n"
set figure [fraytick::spice::measure $session tran level "find v(a) at=0.155n"]
fraytick::spice::stop $session
puts "[string length $command] $figure"
