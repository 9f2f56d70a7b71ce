package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-before-exit {a test ahead of the exit passes} -body {
    expr {1 + 1}
} -result 2

exit 0

test runner-case-after-exit {a test past the exit never runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
