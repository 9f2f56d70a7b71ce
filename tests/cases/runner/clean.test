package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-clean {a plain test passes} -body {
    expr {1 + 1}
} -result 2

foreach value {1 2 3} {
    test runner-case-clean-$value {a test in a loop passes every time} -body {
        expr {$value * 2}
    } -result [expr {$value + $value}]
}

cleanupTests
