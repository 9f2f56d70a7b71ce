package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases specify]
set verilog [file join $root cells fraytick__ringinv_1 fraytick__ringinv_1.v]
set scratch [makeDirectory specify-scratch]

proc specify {liberty verilog} {
    global root scratch
    set out [file join $scratch out.v]
    file delete $out
    set status [catch {exec tclsh [file join $root scripts specify.tcl] $liberty $verilog $out 2>@1} message]
    if {$status} {
        return [list fail [file exists $out] $message]
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [list ok $text]
}

# a copy of the grid library with one substitution
proc variant {from to} {
    global cases scratch
    set channel [open [file join $cases grid.lib]]
    set text [read $channel]
    close $channel
    set path [file join $scratch variant.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test specify-entry {rise and fall come from the 0.04 ns row and the 2 fF column} -body {
    lassign [specify [file join $cases grid.lib] $verilog] status text
    regexp {\(A => Y\) = \(([^,]+), ([^)]+)\);} $text -> rise fall
    list $status $rise $fall
} -result {ok 0.0230 0.1230}

test specify-keeps-model {the module outside the markers is unchanged} -body {
    lassign [specify [file join $cases grid.lib] $verilog] status text
    list [regexp {not \(Y, A\);} $text] [regexp {endspecify\s+endmodule} $text]
} -result {1 1}

test specify-off-grid {a load grid without 2 fF fails} -body {
    lassign [specify [variant {"0.0005, 0.001, 0.002"} {"0.0005, 0.001, 0.0025"}] $verilog] status written
    list $status $written
} -result {fail 0}

test specify-short-table {a table with a value missing fails} -body {
    lassign [specify [variant {"0.131, 0.132, 0.133"} {"0.131, 0.132"}] $verilog] status written
    list $status $written
} -result {fail 0}

test specify-garbled-value {a value that is not a number fails} -body {
    lassign [specify [variant {0.122,} {0.1x2,}] $verilog] status written
    list $status $written
} -result {fail 0}

test specify-missing-cell {a library without the cell fails} -body {
    lassign [specify [variant {cell (fraytick__ringinv_1)} {cell (nokit_inv)}] $verilog] status written
    list $status $written
} -result {fail 0}

test specify-missing-library {a missing library fails} -body {
    lassign [specify [file join $scratch none.lib] $verilog] status written
    list $status $written
} -result {fail 0}

test specify-no-markers {a model without the markers fails} -body {
    set path [file join $scratch plain.v]
    set channel [open $path w]
    puts $channel "module fraytick__ringinv_1 (A, Y);\n  specify\n  endspecify\nendmodule"
    close $channel
    lassign [specify [file join $cases grid.lib] $path] status written
    list $status $written
} -result {fail 0}

removeDirectory specify-scratch
cleanupTests
