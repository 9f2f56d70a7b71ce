package require tcltest 2.5
namespace import ::tcltest::*

test {runner case spaced} {a failing test whose name holds spaces} -body {
    expr {1 + 1}
} -result 3

cleanupTests
