package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]

# tclsh tests/all.tcl on case files in its own process: {exit status, output}
proc run_cases {args} {
    global here
    set status [catch {exec [info nameofexecutable] [file join $here all.tcl] \
        -dir {*}$args 2>@1} output]
    if {!$status} {
        return [list 0 $output]
    }
    lassign $::errorCode class pid code
    if {$class ne "CHILDSTATUS"} {
        error "all.tcl did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# {exit status, whether the output holds a line matching pattern, last line}
proc verdict {result pattern} {
    lassign $result status output
    set lines [split [string trimright $output \n] \n]
    return [list $status [regexp -line -- $pattern $output] [lindex $lines end]]
}

test runner-clean {a clean file with a loop passes and counts every run} -body {
    verdict [run_cases $cases clean.test] {^tests: 4 passed, 0 failed$}
} -result {0 1 {tests: 4 passed, 0 failed}}

test runner-error-halfway {a file that errors halfway fails, and the message names it} -body {
    verdict [run_cases $cases error-halfway.test] \
        {^all\.tcl: error-halfway\.test stopped with an error: no input for the second half$}
} -result {1 1 {tests: 1 passed, 0 failed}}

test runner-return-halfway {a file that returns halfway without an error fails} -body {
    verdict [run_cases $cases return-halfway.test] \
        {^all\.tcl: return-halfway\.test stopped before cleanupTests$}
} -result {1 1 {tests: 1 passed, 0 failed}}

test runner-exit-halfway {a file that calls exit 0 halfway fails, and the runner keeps its last line} -body {
    verdict [run_cases $cases exit-halfway.test] \
        {^all\.tcl: exit-halfway\.test stopped with an error: exit 0 called in a test file$}
} -result {1 1 {tests: 1 passed, 0 failed}}

test runner-empty-loop {a loop that runs zero times fails} -body {
    verdict [run_cases $cases empty-loop.test] \
        {^all\.tcl: empty-loop\.test ran 1 tests, fewer than the 2 test commands it contains$}
} -result {1 1 {tests: 1 passed, 0 failed}}

test runner-unlisted-failure {a failing test without a row in signoff/pending fails} -body {
    verdict [run_cases $cases unlisted-failure.test] \
        {^all\.tcl: runner-case-unlisted failed and is not listed in signoff/pending$}
} -result {1 1 {tests: 1 passed, 1 failed}}

test runner-spaced-name-failure {a failure report whose name cannot be read fails} -body {
    verdict [run_cases $cases spaced-name-failure.test] \
        {^all\.tcl: 1 tests failed, but 0 failure reports were read$}
} -result {1 1 {tests: 0 passed, 1 failed}}

test runner-missing-folder {a folder that does not exist fails} -body {
    verdict [run_cases [file join $cases nofolder]] {^all\.tcl: no folder .*/nofolder$}
} -result [list 1 1 "all.tcl: no folder [file join $cases nofolder]"]

test runner-no-match {a pattern that matches no file fails} -body {
    verdict [run_cases $cases nomatch*.test] {^all\.tcl: no file in .* matches nomatch\*\.test$}
} -result [list 1 1 "all.tcl: no file in $cases matches nomatch*.test"]

cleanupTests
