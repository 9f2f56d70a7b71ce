package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases merge]
set library fraytick__tt_025C_1v80
source [file join $root char library.tcl]

# The cell files in tests/cases/merge/tt are those of the build at commit 26c65c4
# (tclsh char/char.tcl CELL tt). Each merge runs on a copy in a scratch build folder
# that also holds a stale library, which a failed merge must remove.
proc merge_build {name} {
    global env cases library
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set build [file join $scratch fraytick-merge-[pid]-$name]
    file delete -force $build
    file mkdir [file join $build char tt] [file join $build lib]
    foreach path [glob -directory [file join $cases tt] *.lib] {
        file copy $path [file join $build char tt]
    }
    merge_write [file join $build lib $library.lib] "library (\"$library\") \{\n\}\n"
    return $build
}

proc merge_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc merge_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc merge_edit {path pattern replacement} {
    set text [merge_read $path]
    if {![regsub $pattern $text $replacement text]} {
        error "$path holds no match for $pattern"
    }
    merge_write $path $text
}

# tclsh char/merge.tcl CORNER on a build folder: {exit status, output}
proc merge_run {build corner} {
    global root
    set status [catch {exec env FRAYTICK_BUILD=$build [info nameofexecutable] \
        [file join $root char merge.tcl] $corner 2>@1} output]
    return [list [expr {$status ? [lindex $::errorCode 2] : 0}] $output]
}

# the merge of the tt cell files with one of them edited: {exit status, message matched, library left}
proc merge_edited {name cell pattern replacement message} {
    global library
    set build [merge_build $name]
    try {
        merge_edit [file join $build char tt $cell.lib] $pattern $replacement
        lassign [merge_run $build tt] status output
        return [list $status [string match $message $output] [file exists [file join $build lib $library.lib]]]
    } finally {
        file delete -force $build
    }
}

# intact cell files
test merge-intact {the tt cell files merge into a library of every cell} -body {
    set build [merge_build intact]
    lassign [merge_run $build tt] status output
    set text [merge_read [file join $build lib $library.lib]]
    list $status [regexp -all {\n    cell \("} $text] [regexp -all {\n        ff \(} $text] \
        [regexp -all {\n        latch \(} $text]
} -cleanup {
    file delete -force $build
} -result {0 5 2 1}

test merge-built {the built cell files of each corner merge} -body {
    set build [merge_build built]
    set found {}
    foreach corner {tt ss} {
        file delete -force [file join $build char $corner]
        file copy [file join $root build char $corner] [file join $build char $corner]
        lassign [merge_run $build $corner] status output
        lappend found $status
    }
    set found
} -cleanup {
    file delete -force $build
} -result {0 0}

# sequential groups deleted
test merge-errdff-no-ff {errdff's cell file without its ff group fails and leaves no library} -body {
    merge_edited errdff-ff fraytick__errdff_1 {\n        ff \([^\n]*\n[^\}]*\}} "" \
        "*fraytick__errdff_1.lib: fraytick__errdff_1 must have one ff group, and it has 0*"
} -result {1 1 0}

test merge-tgdff-no-ff {tgdff's cell file without its ff group fails and leaves no library} -body {
    merge_edited tgdff-ff fraytick__tgdff_1 {\n        ff \([^\n]*\n[^\}]*\}} "" \
        "*fraytick__tgdff_1.lib: fraytick__tgdff_1 must have one ff group, and it has 0*"
} -result {1 1 0}

test merge-no-latch {errdff's cell file without its latch group fails and leaves no library} -body {
    merge_edited latch fraytick__errdff_1 {\n        latch \([^\n]*\n[^\}]*\}} "" \
        "*fraytick__errdff_1 must have one latch group, and it has 0*"
} -result {1 1 0}

test merge-no-enable {a latch group without enable fails and leaves no library} -body {
    merge_edited enable fraytick__errdff_1 {\n *enable : [^\n]*} "" "*: the latch group has no enable*"
} -result {1 1 0}

test merge-no-data-in {a latch group without data_in fails and leaves no library} -body {
    merge_edited data-in fraytick__errdff_1 {\n *data_in : [^\n]*} "" "*: the latch group has no data_in*"
} -result {1 1 0}

test merge-no-clocked-on {an ff group without clocked_on fails and leaves no library} -body {
    merge_edited clocked-on fraytick__tgdff_1 {\n *clocked_on : [^\n]*} "" "*: the ff group has no clocked_on*"
} -result {1 1 0}

test merge-no-next-state {an ff group without next_state fails and leaves no library} -body {
    merge_edited next-state fraytick__errdff_1 {\n *next_state : [^\n]*} "" "*: the ff group has no next_state*"
} -result {1 1 0}

test merge-undefined-state {a function that names a state no group defines fails and leaves no library} -body {
    merge_edited state fraytick__errdff_1 {latch \("IQS", "IQS_N"\)} {latch ("IQT", "IQT_N")} \
        "*: the function of ERR names IQS, which is neither a pin nor a state of an ff or latch group*"
} -result {1 1 0}

# one group past the entry's count
test merge-second-ff {a second ff group fails and leaves no library} -body {
    merge_edited second-ff fraytick__tgdff_1 {\n        ff \([^\n]*\n[^\}]*\}} {&&} \
        "*fraytick__tgdff_1 must have one ff group, and it has 2*"
} -result {1 1 0}

test merge-extra-latch {a latch group in a flop without a shadow latch fails and leaves no library} -body {
    merge_edited extra-latch fraytick__tgdff_1 {\n        ff \([^\n]*\n[^\}]*\}} \
        "&\n        latch (\"IQS\", \"IQS_N\") \{\n            enable : \"!CLK\";\n            data_in : \"D\";\n        \}" \
        "*fraytick__tgdff_1 must have no latch group, and it has 1*"
} -result {1 1 0}

# garbled cell files
test merge-garbled {an ff group line without its colon fails and leaves no library} -body {
    merge_edited garbled fraytick__errdff_1 {clocked_on : } {clocked_on } \
        "*fraytick__errdff_1.lib: line * is not a Liberty statement: 'clocked_on \"CLK\";'*"
} -result {1 1 0}

test merge-expression-empty {an empty clocked_on fails and leaves no library} -body {
    merge_edited expression-empty fraytick__tgdff_1 {clocked_on : "CLK"} {clocked_on : ""} \
        "*: the ff group's clocked_on is empty*"
} -result {1 1 0}

test merge-expression-garbled {a next_state holding a stray character fails and leaves no library} -body {
    merge_edited expression-garbled fraytick__errdff_1 {next_state : "D"} {next_state : "D#"} \
        "*: the ff group's next_state holds '#'*"
} -result {1 1 0}

test merge-expression-dangling {a next_state that ends on an operator fails and leaves no library} -body {
    merge_edited expression-dangling fraytick__errdff_1 {next_state : "D"} {next_state : "D + "} \
        "*: the ff group's next_state ends before it is whole*"
} -result {1 1 0}

test merge-expression-unclosed {a function with a bracket left open fails and leaves no library} -body {
    merge_edited expression-unclosed fraytick__errdff_1 {function : "\(IQ \^ IQS\)"} {function : "(IQ ^ IQS"} \
        "*: the function of ERR ends before it is whole*"
} -result {1 1 0}

test merge-expression-operators {two binary operators in a row fail, and whole expressions give their names} -body {
    set names {}
    foreach expression {{A B} {!(A+B)'} {((S&A1)|(!S&A0))} {IQ ^ 1}} {
        lappend names [fraytick::char::expression_names cell.lib 1 function $expression]
    }
    list $names [catch {fraytick::char::expression_names cell.lib 1 function {A & | B}} message] \
        [string match "*has '|' where an operand must stand" $message] \
        [catch {fraytick::char::expression_names cell.lib 1 function {A)}} message] \
        [string match "*closes a bracket that is not open" $message]
} -result {{{A B} {A B} {S A1 S A0} IQ} 1 1 1 1}

test merge-capacitance-range {a capacitance range of two plain numbers merges} -body {
    merge_edited range fraytick__errdff_1 {(fall_capacitance : 0.0096743844;)} \
        "\\1\n            rise_capacitance_range (0.0051860000, 9.6743844e-3);" "*"
} -result {0 1 1}

test merge-range-word {a capacitance range with a word for a number fails and leaves no library} -body {
    merge_edited range-word fraytick__errdff_1 {(fall_capacitance : 0.0096743844;)} \
        "\\1\n            rise_capacitance_range (0.0051860000, high);" \
        "*fraytick__errdff_1.lib: line * is not a Liberty statement: 'rise_capacitance_range (0.0051860000, high);'*"
} -result {1 1 0}

test merge-rows-broken {a table row without its closing backslash fails and leaves no library} -body {
    merge_edited rows-broken fraytick__tgdff_1 {(values \("[^"]*", \\\n *"[^"]*",) \\\n} "\\1\n" \
        "*fraytick__tgdff_1.lib: line * breaks off the rows of a table*"
} -result {1 1 0}

test merge-cut {a cell file cut off halfway fails and leaves no library} -body {
    set build [merge_build cut]
    set path [file join $build char tt fraytick__errdff_1.lib]
    set text [merge_read $path]
    merge_write $path [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [merge_run $build tt] status output
    list $status [string match "*fraytick__errdff_1.lib is not a whole cell group*" $output] \
        [file exists [file join $build lib $library.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test merge-empty {an empty cell file fails and leaves no library} -body {
    set build [merge_build empty]
    merge_write [file join $build char tt fraytick__tgdff_1.lib] ""
    lassign [merge_run $build tt] status output
    list $status [string match "*fraytick__tgdff_1.lib does not start as the Liberty of fraytick__tgdff_1*" $output] \
        [file exists [file join $build lib $library.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

cleanupTests
