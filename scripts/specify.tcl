# delays are read at this point of the characterisation grid
set slew_ns 0.04
set load_pf 0.002

# constraints at this data and clock slew
set constraint_slew_ns 0.01

proc fail {message} {
    puts stderr "specify: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
namespace import liberty::*

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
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

# one entry of a table of one index
proc line_entry {table slew} {
    set index1 [numbers $table index_1]
    set values [numbers $table values]
    if {[llength $values] != [llength $index1]} {
        fail "table has [llength $values] values for [llength $index1] slews"
    }
    set position [lsearch -real -exact $index1 $slew]
    if {$position < 0} {
        fail "slew $slew ns is not on the table's grid"
    }
    return [lindex $values $position]
}

proc one_table {timing_body kind where} {
    set tables [groups $timing_body $kind]
    if {[llength $tables] != 1} {
        fail "$where has [llength $tables] $kind tables"
    }
    return [lindex $tables 0 1]
}

# the attribute of a group that names two variables, which groups does not read
proc sequential_attribute {cell_body group name} {
    set pattern "\\m$group"
    append pattern {\s*\([^)]*\)\s*\{}
    if {[regexp -indices $pattern $cell_body match]} {
        return [attribute [group_body $cell_body [lindex $match 0]] $name]
    }
    return ""
}

# An edge-sensitive path of the flop's output keeps the sense of the data; an
# output that compares the flop with the latch has no sense.
proc edge_path {edge related name function next_state where} {
    if {![regexp {^\w+$} $next_state]} {
        fail "$where is edge-triggered, and the cell has no ff or latch group with a plain data input"
    }
    set sense [expr {$function eq "IQ" ? "+" : ""}]
    return "($edge $related => ($name $sense: $next_state))"
}

proc specify_lines {cell_body} {
    global slew_ns load_pf constraint_slew_ns
    set next_state [sequential_attribute $cell_body ff next_state]
    if {$next_state eq ""} {
        set next_state [sequential_attribute $cell_body latch data_in]
    }
    set paths [dict create]
    set checks {}
    foreach pin [groups $cell_body pin] {
        lassign $pin name body
        set function [string trim [attribute $body function] "()"]
        set constraints [dict create]
        foreach timing [groups $body timing] {
            set timing_body [lindex $timing 1]
            set related [attribute $timing_body related_pin]
            if {$related eq ""} {
                fail "a timing group of pin $name has no related_pin"
            }
            set type [attribute $timing_body timing_type]
            set where "pin $name from $related"
            switch -- $type {
                "" - combinational - rising_edge - falling_edge {
                    set delays {}
                    foreach kind {cell_rise cell_fall} {
                        lappend delays [format %.4f [entry [one_table $timing_body $kind $where] $slew_ns $load_pf]]
                    }
                    switch -- $type {
                        rising_edge { set path [edge_path posedge $related $name $function $next_state $where] }
                        falling_edge { set path [edge_path negedge $related $name $function $next_state $where] }
                        default {
                            set path "($related => $name)"
                            set when [attribute $timing_body when]
                            if {$when ne ""} {
                                if {![regexp {^!?\w+$} $when]} {
                                    fail "$where has the condition '$when', which has no specify form here"
                                }
                                set path "if ($when) $path"
                            }
                        }
                    }

                    # a path of both senses (a select) takes the slower of each edge
                    if {[dict exists $paths $path]} {
                        set delays [lmap old [dict get $paths $path] new $delays {format %.4f [expr {max($old, $new)}]}]
                    }
                    dict set paths $path $delays
                }
                setup_rising - hold_rising {
                    foreach {kind edge} {rise_constraint posedge fall_constraint negedge} {
                        set table [one_table $timing_body $kind $where]
                        dict set constraints $related $edge $type [format %.4f [entry $table $constraint_slew_ns $constraint_slew_ns]]
                    }
                }
                min_pulse_width {
                    set found 0
                    foreach {kind edge} {rise_constraint posedge fall_constraint negedge} {
                        if {![llength [groups $timing_body $kind]]} {
                            continue
                        }
                        set width [line_entry [one_table $timing_body $kind $where] $constraint_slew_ns]
                        lappend checks "    \$width($edge $related, [format %.4f $width]);"
                        incr found
                    }
                    if {!$found} {
                        fail "$where gives no pulse width"
                    }
                }
                default {
                    fail "$where has timing_type '$type', which has no specify form here"
                }
            }
        }
        dict for {related edges} $constraints {
            foreach edge {posedge negedge} {
                if {![dict exists $edges $edge]} {
                    continue
                }
                foreach type {setup_rising hold_rising} {
                    if {![dict exists $edges $edge $type]} {
                        fail "pin $name has no [string map {_rising ""} $type] for its $edge against $related"
                    }
                }
                lappend checks "    \$setuphold(posedge $related, $edge $name,\
                    [dict get $edges $edge setup_rising], [dict get $edges $edge hold_rising]);"
            }
        }
    }
    set lines {}
    dict for {path delays} $paths {
        lappend lines "    $path = ([join $delays {, }]);"
    }
    return [concat $lines $checks]
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/specify.tcl LIBERTY VERILOG OUT"
}
lassign $argv liberty_path verilog_path out_path
# the reader raises an error on a garbled library
if {[catch {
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
} message]} {
    fail $message
}

set begin "    // begin specify, generated by scripts/specify.tcl"
set end "    // end specify"
set first [string first $begin $verilog]
set last [string first $end $verilog]
if {$first < 0 || $last < $first} {
    fail "$verilog_path has no specify markers"
}
set text [string range $verilog 0 [expr {$first + [string length $begin]}]]
append text "    // from [file tail $liberty_path] at $slew_ns ns input slew and $load_pf pF load\n"
if {[regexp {\$(setuphold|width)} [join $lines]]} {
    append text "    // constraints at $constraint_slew_ns ns clock and data slews\n"
}
foreach line $lines {
    append text $line \n
}
append text [string range $verilog $last end]

file mkdir [file dirname $out_path]
set channel [open $out_path.tmp w]
puts -nonewline $channel $text
close $channel
file rename -force $out_path.tmp $out_path
