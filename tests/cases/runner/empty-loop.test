package require tcltest 2.5
namespace import ::tcltest::*

test runner-case-ahead-of-loop {a test ahead of the loop passes} -body {
    expr {1 + 1}
} -result 2

foreach value {} {
    test runner-case-loop-$value {a loop over nothing defines no test} -body {
        expr {$value * 2}
    } -result [expr {$value + $value}]
}

cleanupTests
