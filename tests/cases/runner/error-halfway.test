package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-before-error {a test ahead of the error passes} -body {
    expr {1 + 1}
} -result 2

error "no input for the second half"

test runner-case-after-error {a test past the error never runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
