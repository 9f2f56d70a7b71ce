package require Tcl 8.6

namespace eval fraytick::char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $fraytick::char::root fraytick template.tcl]

namespace eval fraytick::char {

    # phases: the first scale of the settling phases of the error-detecting
    # flop's rows, where Q and ERR under 40 fF must settle to 0.1% of vdd;
    # the copies of the smaller loads start at half of it
    variable corners {
        tt {library fraytick__tt_025C_1v80 process tt temp 25 vdd 1.8 phases 1.5}
        ss {library fraytick__ss_100C_1v60 process ss temp 100 vdd 1.6 phases 2.5}
    }

    # table grid: input slews (ns, 20-80%) and loads (fF)
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.5 2 6 15 40}

    variable supplies {VPWR VGND VPB VNB}
    variable cells [dict create]
}

proc fraytick::char::fail {message {class INPUT}} {
    return -code error -errorcode [list FRAYTICK CHAR $class] $message
}

proc fraytick::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# cell entries
proc fraytick::char::cell {name body} {
    variable cells
    variable supplies
    set entry [dict create kind combinational pins {} function {} supplies $supplies dont_use 0 \
        clock {} next_state {} shadow_clock {} storage {}]
    if {[llength $body] % 2} {
        fail "cell $name: its entry is not a list of keys and values"
    }
    foreach {key value} $body {
        if {![dict exists $entry $key]} {
            fail "cell $name: unknown key '$key'"
        }
        dict set entry $key $value
    }
    foreach {pin direction} [dict get $entry pins] {
        if {$direction ni {input output}} {
            fail "cell $name: pin $pin has direction '$direction'"
        }
    }
    foreach output [outputs $entry] {
        if {![dict exists [dict get $entry function] $output]} {
            fail "cell $name: output $output has no function"
        }
    }
    dict set cells $name $entry
}

proc fraytick::char::entry {name} {
    variable cells
    if {![dict exists $cells $name]} {
        fail "unknown cell '$name': it has no entry in char/cells.tcl"
    }
    return [dict get $cells $name]
}

proc fraytick::char::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc fraytick::char::pins_of {entry direction} {
    set found {}
    foreach {pin way} [dict get $entry pins] {
        if {$way eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

proc fraytick::char::inputs {entry} {
    return [pins_of $entry input]
}

proc fraytick::char::outputs {entry} {
    return [pins_of $entry output]
}

proc fraytick::char::ports {entry} {
    return [concat [dict keys [dict get $entry pins]] [dict get $entry supplies]]
}

# logic
proc fraytick::char::evaluate {function values} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()*+]|\s+|.} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    fail "function '$function' names $token, which is not an input"
                }
                append text [dict get $values $token]
            }
            {^[&*]$} { append text && }
            {^[|+]$} { append text || }
            {^[!^()]$} { append text $token }
            {^\s+$} { append text " " }
            default { fail "function '$function' holds '$token'" }
        }
    }
    if {[catch {expr $text} result]} {
        fail "function '$function' does not parse"
    }
    return [expr {$result ? 1 : 0}]
}

proc fraytick::char::states {pins} {
    set found {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set state [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend found $state
    }
    return $found
}

proc fraytick::char::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# arcs: an input, a state of the other inputs, and the outputs that switch with it
# (sense 1 when an output follows the input's edge, -1 when it inverts it)
proc fraytick::char::arcs {entry} {
    set found {}
    set inputs [inputs $entry]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [states $others] {
            set senses [dict create]
            foreach output [outputs $entry] {
                set function [dict get $entry function $output]
                set low [evaluate $function [dict merge $side [list $pin 0]]]
                set high [evaluate $function [dict merge $side [list $pin 1]]]
                if {$low != $high} {
                    dict set senses $output [expr {$high - $low}]
                }
            }
            if {[dict size $senses]} {
                lappend found [dict create pin $pin side $side senses $senses]
            }
        }
    }
    return $found
}

# netlist and LEF
proc fraytick::char::netlist_ports {path cell} {
    if {![file exists $path]} {
        fail "no extracted netlist for $cell at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path: continuation line before any card"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports ""
    set depth 0
    set ended 0
    foreach line $lines {
        if {[catch {llength $line}]} {
            fail "$path: garbled line '$line'"
        }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$depth || $ended} {
                fail "$path: the netlist must hold exactly one flat .subckt"
            }
            if {[lindex $line 1] ne $cell} {
                fail "$path: the .subckt is [lindex $line 1], not $cell"
            }
            set ports [lrange $line 2 end]
            set depth 1
        } elseif {$word eq ".ends"} {
            if {!$depth} {
                fail "$path: .ends without .subckt"
            }
            set depth 0
            set ended 1
        } elseif {$word eq ".global" && !$depth} {
            continue
        } elseif {!$depth} {
            fail "$path: '$line' stands outside the .subckt"
        } else {
            check_card $path $line
        }
    }
    if {!$ended} {
        fail "$path: no complete .subckt $cell"
    }
    return $ports
}

proc fraytick::char::check_card {path line} {
    set name [lindex $line 0]
    switch -regexp -- [string tolower $name] {
        {^x} {
            if {[llength $line] < 3} {
                fail "$path: garbled instance '$line'"
            }
        }
        {^[rc]} {
            if {[llength $line] != 4 || ![spice_number [lindex $line 3]]} {
                fail "$path: garbled element '$line'"
            }
        }
        {^[md]} {
            if {[llength $line] < 4} {
                fail "$path: garbled device '$line'"
            }
        }
        default {
            fail "$path: unexpected card '$line'"
        }
    }
}

proc fraytick::char::spice_number {word} {
    return [regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[tgkmunpfa])?[a-z]*$} $word]
}

proc fraytick::char::check_netlist {path cell entry} {
    set ports [netlist_ports $path $cell]
    set wanted [ports $entry]
    if {$ports ne $wanted} {
        fail "$path: ports are '$ports', and $cell needs '$wanted'"
    }
}

proc fraytick::char::lef_width {path cell} {
    set row_height $fraytick::template::pitch
    if {![file exists $path]} {
        fail "no LEF for $cell at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -indices "\\mMACRO\\s+$cell\\s.*?\\mEND\\s+$cell\\M" $text span]} {
        fail "$path: no MACRO $cell"
    }
    set macro [string range $text {*}$span]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        fail "$path: no SIZE in MACRO $cell"
    }
    if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0} {
        fail "$path: unreadable SIZE '$width BY $height'"
    }
    if {abs($height - $row_height) > 1e-6} {
        fail "$path: $cell is $height um high, and a slice is $row_height um"
    }
    return $width
}

# cell files

# Each line after the title is one statement: {LINE open KIND ARGUMENTS}, {LINE close},
# {LINE attribute NAME VALUE} or {LINE table NAME}, the last also for a complex attribute
# of plain numbers (a capacitance range). A table's rows may run on over lines that end
# in a backslash.
proc fraytick::char::statements {path text} {
    set name {[A-Za-z_][A-Za-z0-9_]*}
    set quoted {"[^"]*"}
    set arguments "\\(\\s*((?:$quoted\\s*,\\s*)*$quoted)?\\s*\\)"
    set real {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found {}
    set number 1
    set rows 0
    foreach line [lrange [split [string trimright $text \n] \n] 1 end] {
        incr number
        set line [string trim $line]
        if {$rows} {
            if {[regexp "^$quoted\\s*\\)\\s*;\$" $line]} {
                set rows 0
            } elseif {![regexp "^$quoted\\s*,\\s*\\\\\$" $line]} {
                fail "$path: line $number breaks off the rows of a table: '$line'"
            }
        } elseif {$line eq ""} {
            continue
        } elseif {[regexp "^($name)\\s*$arguments\\s*\[\{\]\$" $line -> kind list]} {
            set values {}
            foreach {- value} [regexp -all -inline {"([^"]*)"} $list] {
                lappend values $value
            }
            lappend found [list $number open $kind $values]
        } elseif {$line eq "\}"} {
            lappend found [list $number close]
        } elseif {[regexp "^($name)\\s*:\\s*(?:\"(\[^\"\]*)\"|(\[^\\s\";{}\]+))\\s*;\$" $line -> key string word]} {
            lappend found [list $number attribute $key $string$word]
        } elseif {[regexp "^($name)\\s*$arguments\\s*;\$" $line -> key]
            || [regexp "^($name)\\s*\\(\\s*${real}(?:\\s*,\\s*${real})*\\s*\\)\\s*;\$" $line -> key]} {
            lappend found [list $number table $key]
        } elseif {[regexp "^($name)\\s*\\(\\s*$quoted\\s*,\\s*\\\\\$" $line -> key]} {
            lappend found [list $number table $key]
            set rows 1
        } else {
            fail "$path: line $number is not a Liberty statement: '$line'"
        }
    }
    if {$rows} {
        fail "$path: the rows of the last table are not closed"
    }
    return $found
}

# The names in a Liberty boolean expression, which must be whole: every binary operator
# between two operands and every bracket closed. Operands side by side are an AND.
proc fraytick::char::expression_names {path number what expression} {
    if {[string trim $expression] eq ""} {
        fail "$path: line $number: $what is empty"
    }
    set names {}
    set operand 0
    set depth 0
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $expression] {
        if {[regexp {^[A-Za-z_01]} $token]} {
            if {[regexp {^[A-Za-z_]} $token]} {
                lappend names $token
            }
            set operand 1
        } elseif {$token in {! (}} {
            incr depth [expr {$token eq "(" ? 1 : 0}]
            set operand 0
        } elseif {$token in {' )} && $operand} {
            if {$token eq ")" && [incr depth -1] < 0} {
                fail "$path: line $number: $what closes a bracket that is not open"
            }
        } elseif {$token in {^ & * + |} && $operand} {
            set operand 0
        } elseif {[regexp {^[01!'^&*+|()]$} $token]} {
            fail "$path: line $number: $what has '$token' where an operand must stand"
        } else {
            fail "$path: line $number: $what holds '$token'"
        }
    }
    if {!$operand || $depth != 0} {
        fail "$path: line $number: $what ends before it is whole"
    }
    return $names
}

# A flop has exactly one ff group and a flop with a shadow latch exactly one latch group.
# Every name in a pin function or in these groups is a pin or a state that they define.
proc fraytick::char::check_storage {path cell statements} {
    set entry [entry $cell]
    set required {ff {clocked_on next_state} latch {enable data_in}}
    set stack {}
    set pins {}
    set stores {}
    set expressions {}
    foreach statement $statements {
        lassign $statement number kind name value
        lassign [lindex $stack end] group group_name
        switch -- $kind {
            open {
                if {[llength $stack] == 1 && $name eq "pin"} {
                    lappend pins {*}$value
                } elseif {[llength $stack] == 1 && $name in {ff latch}} {
                    lappend stores [dict create kind $name line $number states $value attributes {}]
                }
                lappend stack [list $name [lindex $value 0]]
            }
            close {
                set stack [lrange $stack 0 end-1]
            }
            attribute {
                if {$group in {ff latch}} {
                    set store [lindex $stores end]
                    dict set store attributes $name $value
                    lset stores end $store
                    lappend expressions [list $number "the $group group's $name" $value]
                } elseif {$group eq "pin" && $name eq "function"} {
                    lappend expressions [list $number "the function of $group_name" $value]
                }
            }
        }
    }

    # groups the cell entry calls for
    set wanted [dict create ff [expr {[dict get $entry kind] eq "flipflop"}] \
        latch [expr {[dict get $entry shadow_clock] ne ""}]]
    foreach kind {ff latch} {
        set count 0
        foreach store $stores {
            incr count [expr {[dict get $store kind] eq $kind}]
        }
        if {$count != [dict get $wanted $kind]} {
            set word [expr {[dict get $wanted $kind] ? "one" : "no"}]
            fail "$path: $cell must have $word $kind group, and it has $count"
        }
    }

    set states {}
    foreach store $stores {
        set kind [dict get $store kind]
        foreach attribute [dict get $required $kind] {
            if {![dict exists $store attributes $attribute]} {
                fail "$path: line [dict get $store line]: the $kind group has no $attribute"
            }
        }
        lappend states {*}[dict get $store states]
    }
    foreach expression $expressions {
        lassign $expression number what text
        foreach name [expression_names $path $number $what $text] {
            if {$name ni $pins && $name ni $states} {
                fail "$path: line $number: $what names $name, which is neither a pin nor a state of an ff or latch group"
            }
        }
    }
}

foreach part {waves bench sequential liberty cells} {
    source [file join $fraytick::char::here $part.tcl]
}
