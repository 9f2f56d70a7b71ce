# usage: tclsh tests/cases/review/tgdff_pullup.tcl CORNER WIDTH
# falling-D setup of the extracted flop at 0.01 ns clock and data slews, with the
# master inverter's pull-up (m1 to m2) set to WIDTH um in a copy of the netlist
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path $root
source [file join $root char library.tcl]
package require fraytick::spice
lassign $argv corner_name width
set cell fraytick__tgdff_1
set entry [fraytick::char::entry $cell]
set corner [fraytick::char::corner $corner_name]
set vdd [dict get $corner vdd]
set folder [file join [fraytick::build_dir] run review-pullup-$corner_name-$width]
file mkdir $folder

# the pull-up's area and perimeter scale with its width, as the generator draws them
set channel [open [file join [fraytick::build_dir] extracted $cell.spice]]
set text [read $channel]
close $channel
set pattern {(?n)^(X\S+ VPWR m1 m2 VPB sky130_fd_pr__pfet_01v8_hvt) ad=\S+ pd=\S+ as=\S+ ps=\S+ w=\S+ l=0.15$}
set area [format %.4f [expr {0.29 * $width}]]
set perimeter [format %.2f [expr {2 * ($width + 0.29)}]]
if {![regsub $pattern $text "\\1 ad=$area pd=$perimeter as=$area ps=$perimeter w=$width l=0.15" text]} {
    error "no pull-up from m1 to m2 in the extracted netlist"
}
set netlist [file join $folder $cell.spice]
set channel [open $netlist w]
puts -nonewline $channel $text
close $channel

# settled time to 10% of a falling Q at 2 fF, then the sweep
set leakage [dict create]
foreach state [fraytick::char::states {CLK D Q}] {
    dict set leakage [fraytick::char::when $state] 0.0
}
set farads [lmap load $fraytick::char::loads {expr {$load * 1e-15}}]
set session [fraytick::char::start_session [file join $folder clock] $corner \
    [fraytick::char::sequential_circuit $entry $cell $netlist $farads]]
set records [fraytick::char::clock_row $session $entry 0.01 $vdd $leakage]
fraytick::spice::stop $session
set to90 [dict get [lindex $records 1] output fall to90]
set session [fraytick::char::start_session [file join $folder sweep] $corner \
    [fraytick::char::sequential_circuit $entry $cell $netlist [lrepeat 3 2e-15]]]
set trial [list fraytick::char::constraint_trial $session $entry setup fall 0.01 0.01 $to90 $vdd]
set setup [fraytick::char::search $trial 0.0 $fraytick::char::first_span]
fraytick::spice::stop $session
puts [format "pullup %s %.2f um: setup, D falling, %.1f ps" $corner_name $width [expr {$setup * 1e12}]]
