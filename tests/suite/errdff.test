package require tcltest 2.5
namespace import ::tcltest::*

# every point of the arrival sweep, beside the rows that signoff judges
foreach {name edge offset polarity} [fraytick::suite::errdff::fixtures] {
    set wanted [fraytick::suite::errdff::expected $edge $offset]
    foreach reading {err q} {
        test suite-errdff-$name-$reading "$reading of the fixture with D moving $offset steps from the $edge edge" -body {
            fraytick::suite::settled [dict get $::suite_figures errdff_sweep_${name}_$reading]
        } -result [dict get $wanted $reading]
    }
}

cleanupTests
