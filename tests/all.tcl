package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root

proc usage {} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir DIR? ?PATTERN?"
    exit 2
}
set folder $here
if {[lindex $argv 0] eq "-dir"} {
    if {[llength $argv] < 2} {
        usage
    }
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 1} {
    usage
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

# test commands written in a file
proc written_tests {file} {
    set channel [open $file]
    set count [regexp -all -line {^\s*test\s} [read $channel]]
    close $channel
    return $count
}

namespace eval runner {
    variable finished 0
}
proc tcltest::cleanupTestsHook {} {
    set ::runner::finished 1
}

# a file must reach cleanupTests and run a test for each test command written in it, so every loop must run
proc run_file {file} {
    set name [file tail $file]
    set written [written_tests $file]
    set before $tcltest::numTests(Total)
    set ::runner::finished 0
    puts [tcltest::outputChannel] $name
    flush [tcltest::outputChannel]
    incr tcltest::numTestFiles

    set problems {}
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts [tcltest::outputChannel] "Test file error: $::errorInfo"
        lappend problems "$name stopped with an error: $message"
    } elseif {!$::runner::finished} {
        lappend problems "$name stopped before cleanupTests"
    }
    set ran [expr {$tcltest::numTests(Total) - $before}]
    if {$ran < $written} {
        lappend problems "$name ran $ran tests, fewer than the $written test commands it contains"
    }
    return $problems
}

proc main {root folder pattern} {
    if {![file isdirectory $folder]} {
        puts stderr "all.tcl: no folder $folder"
        return 1
    }
    set files [lsort [glob -nocomplain -types f -directory $folder $pattern]]
    if {![llength $files]} {
        puts stderr "all.tcl: no file in $folder matches $pattern"
        return 1
    }
    set listed [listed_misses [file join $root signoff pending]]

    # run every file in this process so that failures can be read back by name
    global env
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set outfile [file join $scratch fraytick-tests.[pid].out]
    tcltest::configure -testdir $folder -outfile $outfile -errfile $outfile \
        -verbose {pass error}

    # the counts run on over all files, as under runAllTests
    set tcltest::testSingleFile false

    # exit in a test file becomes an error, because it would end the run with the file's own status
    rename ::exit ::runner::exit
    proc ::exit {{code 0}} {
        return -code error "exit $code called in a test file"
    }
    set problems {}
    foreach file $files {
        lappend problems {*}[run_file $file]
    }
    rename ::exit {}
    rename ::runner::exit ::exit

    foreach index {Total Passed Skipped Failed} {
        set count($index) $tcltest::numTests($index)
    }
    puts [tcltest::outputChannel] ""
    tcltest::cleanupTests 1
    flush [tcltest::outputChannel]
    flush [tcltest::errorChannel]

    set channel [open $outfile]
    set output [read $channel]
    close $channel
    file delete $outfile
    puts -nonewline $output

    # tcltest closes every failure report with a line of the name alone
    set failures {}
    set passes {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passes $name
        }
    }

    set status 0
    foreach problem $problems {
        puts stderr "all.tcl: $problem"
        set status 1
    }
    if {$count(Total) == 0} {
        puts stderr "all.tcl: no test ran"
        set status 1
    }
    if {$count(Skipped) > 0} {
        puts stderr "all.tcl: $count(Skipped) tests were skipped, and a skip is not allowed"
        set status 1
    }
    if {[llength $failures] != $count(Failed)} {
        puts stderr "all.tcl: $count(Failed) tests failed, but [llength $failures] failure reports were read"
        set status 1
    }
    foreach name [lsort -unique $failures] {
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
    puts "tests: $count(Passed) passed, $count(Failed) failed"
    return $status
}

exit [main $root $folder $pattern]
