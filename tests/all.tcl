# usage: tclsh tests/all.tcl ?PATTERN?
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?PATTERN?"
    exit 2
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# listed misses
proc listed_misses {file} {
    set names {}
    if {![file exists $file]} {
        return $names
    }
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)} $line -> name] && $name ne "*"} {
            lappend names $name
        }
    }
    close $channel
    return $names
}
set listed [listed_misses [file join $root signoff pending]]

# run every file in this process so that failures can be read back by name
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set outfile [file join $scratch fraytick-tests.[pid].out]
tcltest::configure -testdir $here -file $pattern -singleproc 1 \
    -outfile $outfile -errfile $outfile -verbose {pass error}
tcltest::runAllTests

set channel [open $outfile]
set output [read $channel]
close $channel
file delete $outfile
puts -nonewline $output

set failed {}
set passes {}
foreach line [split $output \n] {
    if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
        lappend failed $name
    } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passes $name
    }
}
set failed [lsort -unique $failed]
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped nfailed]} {
    puts stderr "all.tcl: tcltest printed no totals"
    exit 1
}
set status 0
if {$total == 0} {
    puts stderr "all.tcl: no test ran"
    set status 1
}
if {$skipped > 0} {
    puts stderr "all.tcl: $skipped tests were skipped, and a skip is not allowed"
    set status 1
}
foreach name $failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        puts stderr "all.tcl: $name failed and is not listed in signoff/pending"
        set status 1
    }
}
foreach name $listed {
    if {$name in $passes} {
        puts stderr "all.tcl: $name passed, so its row must leave signoff/pending"
        set status 1
    }
}
puts "tests: $passed passed, $nfailed failed"
exit $status
