# delays are read at this point of the characterisation grid
set slew_ns 0.04
set load_pf 0.002

proc fail {message} {
    puts stderr "specify: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the body of the group that opens at index start, braces balanced
proc group_body {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        fail "unbalanced group at character $start"
    }
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$i - 1}]]
                }
            }
        }
    }
    fail "unbalanced group at character $start"
}

# every group of a kind directly or deeper inside text, as a list of {name body}
proc groups {text kind} {
    set found {}
    set start 0
    while {[regexp -indices -start $start "\\m${kind}\\s*\\(\\s*\"?(\[^)\"\]*)\"?\\s*\\)\\s*\\\{" $text match name]} {
        set body [group_body $text [lindex $match 0]]
        lappend found [list [string range $text {*}$name] $body]
        set start [expr {[lindex $match 0] + [string length $body] + 2}]
    }
    return $found
}

proc attribute {text name} {
    if {![regexp "\\m${name}\\s*:\\s*\"?(\[^;\"\]+)\"?\\s*;" $text -> value]} {
        return ""
    }
    return [string trim $value]
}

proc numbers {text name} {
    if {![regexp "\\m${name}\\s*\\((\[^)\]*)\\)" $text -> raw]} {
        fail "table has no $name"
    }
    set values {}
    foreach item [split [string map {"\\\n" " " "\"" " "} $raw] ", "] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            fail "'$item' in $name is not a number"
        }
        lappend values $item
    }
    return $values
}

# table entry at (slew, load); both must be grid points
proc entry {table slew load} {
    set index1 [numbers $table index_1]
    set index2 [numbers $table index_2]
    set values [numbers $table values]
    if {[llength $values] != [llength $index1] * [llength $index2]} {
        fail "table has [llength $values] values for a [llength $index1] x [llength $index2] grid"
    }
    set row [lsearch -real -exact $index1 $slew]
    set column [lsearch -real -exact $index2 $load]
    if {$row < 0 || $column < 0} {
        fail "slew $slew ns or load $load pF is not on the table's grid"
    }
    return [lindex $values [expr {$row * [llength $index2] + $column}]]
}

# names declared output in a Verilog module, in either port style
proc verilog_outputs {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {,?\s*\m(input|output|inout)\M} $text {;\1} text
    set names {}
    foreach {match declaration} [regexp -all -inline {\moutput\M([^;)]*)} $text] {
        foreach item [split $declaration ,] {
            regsub -all {\[[^\]]*\]} $item " " item
            set words [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $item] \
                {^(wire|reg|logic|signed)$}]
            if {[llength $words] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} [lindex $words 0]]} {
                fail "cannot read the output declaration '[string trim $item]'"
            }
            lappend names [lindex $words 0]
        }
    }
    return $names
}

# output pins of the cell, each with at least one timing group
proc check_outputs {cell cell_body verilog} {
    set outputs {}
    foreach pin [groups $cell_body pin] {
        lassign $pin name body
        set direction [attribute $body direction]
        switch -- $direction {
            input - inout - internal {}
            output {
                if {![llength [groups $body timing]]} {
                    fail "output pin $name of $cell has no timing group"
                }
                lappend outputs $name
            }
            "" {fail "pin $name of $cell has no direction"}
            default {fail "pin $name of $cell has direction '$direction'"}
        }
    }
    set declared [verilog_outputs $verilog]
    foreach name $declared {
        if {$name ni $outputs} {
            fail "Verilog output $name of $cell is not an output pin in the Liberty"
        }
    }
    foreach name $outputs {
        if {$name ni $declared} {
            fail "Liberty output pin $name of $cell is not an output of the Verilog module"
        }
    }
}

proc specify_lines {cell_body} {
    global slew_ns load_pf
    set lines {}
    foreach pin [groups $cell_body pin] {
        lassign $pin output body
        foreach timing [groups $body timing] {
            set timing_body [lindex $timing 1]
            set related [attribute $timing_body related_pin]
            if {$related eq ""} {
                fail "a timing group of pin $output has no related_pin"
            }
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set tables [groups $timing_body $kind]
                if {[llength $tables] != 1} {
                    fail "pin $output from $related has [llength $tables] $kind tables"
                }
                lappend delays [format %.4f [entry [lindex $tables 0 1] $slew_ns $load_pf]]
            }
            lappend lines "    ($related => $output) = ([join $delays {, }]);"
        }
    }
    return $lines
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/specify.tcl LIBERTY VERILOG OUT"
}
lassign $argv liberty_path verilog_path out_path
set liberty [read_file $liberty_path]
set verilog [read_file $verilog_path]
if {![regexp {\mmodule\s+(\w+)} $verilog -> cell]} {
    fail "no module in $verilog_path"
}
set cells [groups $liberty cell]
set index [lsearch -index 0 -exact $cells $cell]
if {$index < 0} {
    fail "$cell is not in $liberty_path"
}
set cell_body [lindex $cells $index 1]
check_outputs $cell $cell_body $verilog
set lines [specify_lines $cell_body]

set begin "    // begin specify, generated by scripts/specify.tcl"
set end "    // end specify"
set first [string first $begin $verilog]
set last [string first $end $verilog]
if {$first < 0 || $last < $first} {
    fail "$verilog_path has no specify markers"
}
set text [string range $verilog 0 [expr {$first + [string length $begin]}]]
append text "    // from [file tail $liberty_path] at $slew_ns ns input slew and $load_pf pF load\n"
foreach line $lines {
    append text $line \n
}
append text [string range $verilog $last end]

file mkdir [file dirname $out_path]
set channel [open $out_path.tmp w]
puts -nonewline $channel $text
close $channel
file rename -force $out_path.tmp $out_path
