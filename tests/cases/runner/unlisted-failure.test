package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-passes {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-case-unlisted {a failing test without a row in signoff/pending} -body {
    expr {1 + 1}
} -result 3

cleanupTests
