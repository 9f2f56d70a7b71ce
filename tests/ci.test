package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory ci-scratch]
set verdict [file join $root .ci verdict]

proc verdict {lines status} {
    global scratch verdict
    set path [file join $scratch signoff.out]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    if {[llength $lines]} {
        puts $channel ""
    }
    close $channel
    return [expr {[catch {exec bash $verdict $path $status 2>@1}] ? "fail" : "pass"}]
}

test ci-pass {a run that ends SIGNOFF PASS passes} -body {
    verdict {{PASS  drc} {SIGNOFF PASS fraytick}} 0
} -result pass

test ci-open {a run that ends SIGNOFF OPEN passes} -body {
    verdict {{FAIL  routed} {SIGNOFF OPEN fraytick (not signed off): 9 passed}} 0
} -result pass

test ci-fail {a run that ends SIGNOFF FAIL fails} -body {
    verdict {{SIGNOFF FAIL fraytick (not signed off): 3 passed; failed: drc}} 0
} -result fail

test ci-partial {a partial run fails} -body {
    verdict {{SIGNOFF PARTIAL fraytick (not signed off): 2 passed}} 0
} -result fail

test ci-status {a passing last line with a failed make fails} -body {
    verdict {{SIGNOFF PASS fraytick}} 2
} -result fail

test ci-verdict-not-last {a verdict followed by another line fails} -body {
    verdict {{SIGNOFF PASS fraytick} {make: *** [signoff] Error 1}} 0
} -result fail

test ci-empty {an empty output fails} -body {
    verdict {} 0
} -result fail

test ci-missing {a missing output fails} -body {
    list [catch {exec bash $verdict [file join $scratch none.out] 0 2>@1}]
} -result 1

# the whole step: make signoff with a stand-in that prints a traceback
proc standin_run {status} {
    global root scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    file copy -force [file join $root tests cases ci traceback_signoff] [file join $bin signoff]
    set check [file join $scratch check]
    set make_status [catch {
        exec env PATH=$bin:$::env(PATH) STANDIN_STATUS=$status \
            make -s -C $root signoff CHECK_DIR=$check >@ stdout 2>@1
    }]
    set out [file join $check signoff.out]
    return [expr {[catch {exec bash [file join $root .ci verdict] $out $make_status 2>@1}] ? "fail" : "pass"}]
}

test ci-traceback {a stand-in signoff that prints a traceback and exits 1 fails} -body {
    standin_run 1
} -output * -match glob -result fail

test ci-traceback-exit-0 {a stand-in that prints a traceback and exits 0 fails} -body {
    standin_run 0
} -output * -match glob -result fail

removeDirectory ci-scratch
cleanupTests
