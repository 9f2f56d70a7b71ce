proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# VGND rail of an 8-site row with the li1 strip opened at the given columns
proc trial {name gap columns} {
    load $name
    set width [expr {8 * 0.46}]
    rect metal1 0 -0.24 $width 0.24

    set edges [list 0]
    foreach column $columns {
        set x [expr {0.23 + 0.46 * $column}]
        lappend edges [expr {$x - $gap / 2.0}] [expr {$x + $gap / 2.0}]
        rect locali [expr {$x - 0.085}] -1.0 [expr {$x + 0.085}] 1.0
    }
    lappend edges $width
    foreach {left right} $edges {
        rect locali $left -0.085 $right 0.085
    }

    for {set site 0} {$site < 8} {incr site} {
        if {$site in $columns} {
            continue
        }
        set x [expr {0.23 + 0.46 * $site}]
        rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    }

    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts "$name: $why ([llength $boxes])"
    }
    puts "$name: gap $gap um at columns $columns, drc errors $errors"
}

drc style drc(full)
trial gap_051 0.51 {2}
trial gap_049 0.49 {2}
trial gap_051_pair 0.51 {2 4}
trial gap_051_adjacent 0.51 {2 3}
quit -noprompt
