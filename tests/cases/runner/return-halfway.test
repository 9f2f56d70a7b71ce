package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-before-return {a test ahead of the return passes} -body {
    expr {1 + 1}
} -result 2

return

test runner-case-after-return {a test past the return never runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
