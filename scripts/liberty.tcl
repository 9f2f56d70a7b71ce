namespace eval liberty {
    namespace export group_body groups attribute numbers
}

# the body of the group that opens at index start, braces balanced
proc liberty::group_body {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "unbalanced group at character $start"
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
    error "unbalanced group at character $start"
}

# every group of a kind directly or deeper inside text, as a list of {name body}
proc liberty::groups {text kind} {
    set found {}
    set start 0
    while {[regexp -indices -start $start "\\m${kind}\\s*\\(\\s*\"?(\[^)\"\]*)\"?\\s*\\)\\s*\\\{" $text match name]} {
        set body [group_body $text [lindex $match 0]]
        lappend found [list [string range $text {*}$name] $body]
        set start [expr {[lindex $match 0] + [string length $body] + 2}]
    }
    return $found
}

proc liberty::attribute {text name} {
    if {![regexp "\\m${name}\\s*:\\s*\"?(\[^;\"\]+)\"?\\s*;" $text -> value]} {
        return ""
    }
    return [string trim $value]
}

proc liberty::numbers {text name} {
    if {![regexp "\\m${name}\\s*\\((\[^)\]*)\\)" $text -> raw]} {
        error "table has no $name"
    }
    set values {}
    foreach item [split [string map {"\\\n" " " "\"" " "} $raw] ", "] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "'$item' in $name is not a number"
        }
        lappend values $item
    }
    return $values
}
