package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
lappend auto_path $root
source [file join $root char library.tcl]
source [file join $root scripts liberty.tcl]
source [file join $root tests deck.tcl]

proc char_scratch {name} {
    global env
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    return [file join $scratch fraytick-char-[pid]-$name]
}

# the product's own views, extracted by signoff extract or committed in lef
proc char_extracted {cell} {
    global root
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        error "no extracted netlist $path: make extract writes it"
    }
    return $path
}

proc char_lef {cell} {
    global root
    return [file join $root lef $cell.lef]
}

# a scratch build folder holding the extracted netlists and committed LEF of the
# cells that the stub session serves, and for a merge, stand-in cell files of the others
proc char_build {name {netlists {}} {merge 0}} {
    global cases
    set build [char_scratch $name]
    file delete -force $build
    file mkdir [file join $build extracted] [file join $build lef]
    if {$merge} {
        foreach corner {tt ss} {
            file mkdir [file join $build char $corner]
            foreach path [glob -directory [file join $cases fragments $corner] *.lib] {
                file copy $path [file join $build char $corner]
            }
        }
    }
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        file copy [char_lef $cell] [file join $build lef]
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [char_extracted $cell]
        }
        if {[dict get $netlists $cell] ne ""} {
            file copy [dict get $netlists $cell] [file join $build extracted $cell.spice]
        }
    }
    return $build
}

# tclsh char/SCRIPT in its own process: {exit status, output}
proc char_exec {build script args} {
    global root
    set status [catch {exec env FRAYTICK_BUILD=$build [info nameofexecutable] \
        [file join $root char $script] {*}$args 2>@1} output]
    return [list [expr {$status ? [lindex $::errorCode 2] : 0}] $output]
}

# char/SCRIPT in a child interpreter whose ngspice session is the stub: {exit status, output}
proc char_stub {build model script args} {
    global root cases env
    set child [interp create]
    $child eval [list source [file join $cases stub_spice.tcl]]
    $child eval [list set fraytick::spice::model [dict merge [$child eval {set fraytick::spice::model}] $model]]
    $child eval {
        set ::said ""
        rename puts real_puts
        proc puts {args} {
            set channel [expr {[llength $args] > 1 ? [lindex $args end-1] : "stdout"}]
            if {$channel in {stdout stderr -nonewline}} {
                append ::said [lindex $args end] \n
            } else {
                real_puts {*}$args
            }
        }
        proc exit {{code 0}} { return -code error -errorcode [list EXIT $code] "exit $code" }
    }
    $child eval [list set argv $args]
    set saved [array get env FRAYTICK_BUILD]
    set env(FRAYTICK_BUILD) $build
    set status [catch {$child eval [list source [file join $root char $script]]} message options]
    unset env(FRAYTICK_BUILD)
    array set env $saved
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set said [$child eval {set ::said}]
    interp delete $child
    return [list $code $said]
}

proc char_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the values of one table of a Liberty text, as a list of rows
proc char_table {text kind} {
    set start [string first "$kind (" $text]
    set open [string first "values (" $text $start]
    set close [string first ");" $text $open]
    if {$start < 0 || $open < 0 || $close < 0} {
        return ""
    }
    set rows {}
    foreach row [regexp -all -inline {"[^"]*"} [string range $text $open $close]] {
        lappend rows [split [string map {{"} {} { } {}} $row] ,]
    }
    return $rows
}

proc char_near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance * abs($wanted)}]
}

proc char_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one session on the extracted inverter at tt with five fixtures, held in the run folder
# that char.tcl would take on a scratch build, and shared by the tests below
proc char_inverter_session {} {
    global char_session char_session_build
    if {[info exists char_session]} {
        return $char_session
    }
    package require fraytick::spice
    set char_session_build [char_build session]
    set entry [fraytick::char::entry fraytick__ringinv_1]
    set netlist [file join $char_session_build extracted fraytick__ringinv_1.spice]
    set char_session [fraytick::spice::start [file join $char_session_build run char-fraytick__ringinv_1-tt] \
        [fraytick::char::corner tt] [fraytick::char::circuit $entry fraytick__ringinv_1 $netlist 5]]
    return $char_session
}

# stub fragments of every cell at tt, made once and copied into a build of their own
proc char_stub_fragments {name} {
    global char_fragments
    if {![info exists char_fragments]} {
        set char_fragments [char_build fragments {} 1]
        foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
            lassign [char_stub $char_fragments {} char.tcl $cell tt] status said
            if {$status} {
                error "stub run of $cell failed: $said"
            }
        }
    }
    set build [char_build $name]
    file delete -force [file join $build char]
    file copy [file join $char_fragments char] $build
    return $build
}

proc char_edit {path pattern replacement} {
    set text [char_read $path]
    if {![regsub $pattern $text $replacement text]} {
        error "$path holds no match for $pattern"
    }
    char_write $path $text
}

# a transition table's row at the largest slew, interpolated at a load
proc char_transition_at {table load} {
    set slews [liberty::numbers $table index_1]
    set loads [liberty::numbers $table index_2]
    set values [liberty::numbers $table values]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "the table holds [llength $values] values for [llength $slews] slews and [llength $loads] loads"
    }
    set largest 0
    for {set i 1} {$i < [llength $slews]} {incr i} {
        if {[lindex $slews $i] > [lindex $slews $largest]} {
            set largest $i
        }
    }
    set row [lrange $values [expr {$largest * [llength $loads]}] [expr {($largest + 1) * [llength $loads] - 1}]]
    if {$load < [lindex $loads 0] || $load > [lindex $loads end]} {
        error "load $load lies outside the table's loads $loads"
    }
    for {set k 1} {$k < [llength $loads]} {incr k} {
        if {$load <= [lindex $loads $k]} {
            break
        }
    }
    lassign [lrange $loads $k-1 $k] before after
    lassign [lrange $row $k-1 $k] low high
    return [expr {$low + ($high - $low) * ($load - $before) / ($after - $before)}]
}

# an arc whose transitions are 0.1 ns except at the largest slew, given in ns
proc char_transition_arc {rise fall} {
    set arc [dict create output Y related A sense negative_unate]
    foreach kind {rise_transition fall_transition} last [list $rise $fall] {
        set table [lrepeat 4 [lrepeat 5 0.1e-9]]
        lappend table [lmap value $last {expr {$value * 1e-9}}]
        dict set arc $kind $table
    }
    return $arc
}

# crossings and edges

test char-crossing-inside {a crossing inside the window is found and interpolated} -body {
    fraytick::char::crossing {0 1 2 3} {0 0 1 1} 0.5 rise 0 3
} -result 1.5

test char-crossing-past-window {a crossing just past the window end is a miss, not a time} -body {
    fraytick::char::crossing {0 1 2 3} {0 0 1 1} 0.5 rise 0 1.49
} -result {}

test char-crossing-before-window {a crossing just before the window start is a miss} -body {
    fraytick::char::crossing {0 1 2 3} {0 0 1 1} 0.5 rise 1.51 3
} -result {}

test char-crossing-direction {a rise does not answer a fall} -body {
    fraytick::char::crossing {0 1 2 3} {0 0 1 1} 0.5 fall 0 3
} -result {}

test char-edge-figures {delay from the input's 50% point and 20-80% slew of a known ramp} -body {
    # input ramp from 1 ns lasting 0.25 ns; output falls from 1.2 ns over 0.5 ns
    set figures [fraytick::char::edge_timing {0 1.2e-9 1.7e-9 5e-9} {1.8 1.8 0 0} fall 1e-9 0.25e-9 5e-9 1.8]
    list [char_near [dict get $figures delay] 0.325e-9 1e-9] [char_near [dict get $figures slew] 0.3e-9 1e-9]
} -result {1 1}

test char-edge-crossing-past-stop {an output that crosses just after the window is a miss, never a figure} -body {
    # the 50% point falls at 5.001 ns, just past the 5 ns window
    set times {0 1e-9 5.001e-9 6e-9 9e-9}
    set output {0 0 0.9 1.8 1.8}
    set status [catch {fraytick::char::edge_timing $times $output rise 1e-9 0.1e-9 5e-9 1.8} message options]
    list $status [dict get $options -errorcode] $message
} -result {1 {FRAYTICK CHAR MISS} {no rise crossing between 1e-09 and 5e-09 s}}

test char-edge-settled-inside {an output 0.0009 vdd short of its level at the window end has settled} -body {
    set times {0 1e-9 1.1e-9 1.2e-9 5e-9}
    set output [list 0 0 0.9 [expr {1.8 - 0.0009 * 1.8}] [expr {1.8 - 0.0009 * 1.8}]]
    char_near [dict get [fraytick::char::edge_timing $times $output rise 1e-9 0.1e-9 5e-9 1.8] delay] 5e-11 1e-9
} -result 1

test char-edge-settled-past {an output 0.0011 vdd short of its level at the window end is a miss} -body {
    set times {0 1e-9 1.1e-9 1.2e-9 5e-9}
    set output [list 1.8 1.8 0.9 [expr {0.0011 * 1.8}] [expr {0.0011 * 1.8}]]
    set status [catch {fraytick::char::edge_timing $times $output fall 1e-9 0.1e-9 5e-9 1.8} message options]
    list $status [dict get $options -errorcode] $message
} -result {1 {FRAYTICK CHAR MISS} {output has not settled at 5e-09 s}}

test char-edge-already-switched {an output already past 50% at the window start is a miss} -body {
    set times {0 0.5e-9 1e-9 5e-9}
    set output {0 1.8 1.8 1.8}
    set status [catch {fraytick::char::edge_timing $times $output rise 1e-9 0.1e-9 5e-9 1.8} message options]
    list $status [dict get $options -errorcode]
} -result {1 {FRAYTICK CHAR MISS}}

# worst picks

test char-slowest-ascending {the slowest side state wins when it comes last} -body {
    dict get [fraytick::char::slowest {{delay 2e-11 slew 1e-11} {delay 3e-11 slew 4e-11}}] slew
} -result 4e-11

test char-slowest-descending {the slowest side state wins when it comes first} -body {
    dict get [fraytick::char::slowest {{delay 3e-11 slew 4e-11} {delay 2e-11 slew 1e-11}}] slew
} -result 4e-11

test char-slowest-empty {nothing to pick from is an error} -body {
    fraytick::char::slowest {}
} -returnCodes error -match glob -result {no candidate*}

test char-pin-capacitance-ascending {the greatest capacitance over side states wins when it comes last} -body {
    fraytick::char::pin_capacitance A rise {1.1e-15 1.3e-15}
} -result 1.3e-15

test char-pin-capacitance-descending {the greatest capacitance over side states wins when it comes first} -body {
    fraytick::char::pin_capacitance A fall {1.3e-15 1.1e-15}
} -result 1.3e-15

test char-pin-capacitance-none {an input without a measured capacitance is an error} -body {
    fraytick::char::pin_capacitance A rise {}
} -returnCodes error -result {input A has no arc, so its rise capacitance was not measured}

# max_capacitance against max_transition, 1.5 ns

test char-max-capacitance-rise-past {a rise just past the limit at the last load sets the load, the fall inside does not} -body {
    # 15 fF + 25 fF * 0.8 / 0.8001, rounded down
    fraytick::char::max_capacitance Y [list [char_transition_arc {0.2 0.3 0.5 0.7 1.5001} {0.1 0.2 0.4 0.6 1.4999}]] 1.5
} -result 0.0399968753

test char-max-capacitance-fall-past {a fall just past the limit at the last load sets the load, the rise inside does not} -body {
    fraytick::char::max_capacitance Y [list [char_transition_arc {0.1 0.2 0.4 0.6 1.4999} {0.2 0.3 0.5 0.7 1.5001}]] 1.5
} -result 0.0399968753

test char-max-capacitance-inside {transitions just inside the limit at every load give the last load} -body {
    fraytick::char::max_capacitance Y [list [char_transition_arc {0.2 0.3 0.5 0.7 1.4999} {0.1 0.2 0.4 0.6 1.4999}]] 1.5
} -result 0.0400000000

test char-max-capacitance-arcs-ascending {the slowest arc sets the load when it comes last} -body {
    # 15 fF + 25 fF * 0.5 / 1.0 against 15 fF + 25 fF * 0.8 / 0.8001
    fraytick::char::max_capacitance Y [list \
        [char_transition_arc {0.2 0.3 0.5 0.7 1.5001} {0.1 0.2 0.4 0.6 1.4}] \
        [char_transition_arc {0.2 0.3 0.5 1.0 2.0} {0.1 0.2 0.4 0.6 1.4}]] 1.5
} -result 0.0275

test char-max-capacitance-arcs-descending {the slowest arc sets the load when it comes first} -body {
    fraytick::char::max_capacitance Y [list \
        [char_transition_arc {0.2 0.3 0.5 1.0 2.0} {0.1 0.2 0.4 0.6 1.4}] \
        [char_transition_arc {0.2 0.3 0.5 0.7 1.5001} {0.1 0.2 0.4 0.6 1.4}]] 1.5
} -result 0.0275

test char-max-capacitance-first-load-past {a transition past the limit at the least load is an error} -body {
    fraytick::char::max_capacitance Y [list [char_transition_arc {0.2 0.3 0.5 0.7 1.4} {1.5001 1.6 1.7 1.8 1.9}]] 1.5
} -returnCodes error -result {output Y: fall_transition at the largest slew is 1.5001000000 ns at the least load, past max_transition 1.5 ns}

test char-max-capacitance-short-table {a transition table short of a row is an error} -body {
    set arc [char_transition_arc {0.2 0.3 0.5 0.7 1.4} {0.1 0.2 0.4 0.6 1.4}]
    dict set arc rise_transition [lrange [dict get $arc rise_transition] 0 3]
    fraytick::char::max_capacitance Y [list $arc] 1.5
} -returnCodes error -result {output Y: the rise_transition table is not 5 by 5}

test char-max-capacitance-no-arc {an output without a timing arc is an error} -body {
    fraytick::char::max_capacitance Y {} 1.5
} -returnCodes error -result {output Y has no timing arc to bound its load}

# energy and capacitance against hand figures

test char-energy-rising-output {a rising output's energy is the supply's less the load's C*vdd^2} -body {
    # VPWR charges 6 fF of load and 1 fF inside over a 0.25 ns ramp and
    # leaks 2 pW throughout; the hand figure is 1 fF * 1.8^2 = 3.24 fJ
    set vdd 1.8
    set leak 2e-12
    set charging [expr {-(7e-15 * $vdd / 0.25e-9) - $leak / $vdd}]
    set idle [expr {-$leak / $vdd}]
    set times {0 1e-9 1e-9 1.25e-9 1.25e-9 6e-9}
    set current [list $idle $idle $charging $charging $idle $idle]
    set energy [fraytick::char::edge_energy $times $current 0.5e-9 5.5e-9 $vdd $leak 6e-15]
    char_near $energy 3.24e-15 1e-6
} -result 1

test char-energy-falling-output {a falling output's energy is the supply's alone} -body {
    # a triangular short-circuit pulse of 0.5 fC; the hand figure is 0.5 fC * 1.8 V = 0.9 fJ
    set times {0 1e-9 1.05e-9 1.1e-9 6e-9}
    set current {0 0 -1e-5 0 0}
    set energy [fraytick::char::edge_energy $times $current 0.5e-9 5.5e-9 1.8 0 0]
    char_near $energy 0.9e-15 1e-6
} -result 1

test char-capacitance-rise-fall {charge over swing, with the sign of each edge} -body {
    # 7.92 uA for 0.25 ns each way is 1.98 fC, so 1.1 fF at 1.8 V
    set times {0 1e-9 1e-9 1.25e-9 1.25e-9 3e-9 3e-9 3.25e-9 3.25e-9 5e-9}
    set current {0 0 7.92e-6 7.92e-6 0 0 -7.92e-6 -7.92e-6 0 0}
    set rise [fraytick::char::charge_capacitance $times $current 0 2.5e-9 1.8 rise]
    set fall [fraytick::char::charge_capacitance $times $current 2.5e-9 5e-9 1.8 fall]
    list [char_near $rise 1.1e-15 1e-6] [char_near $fall 1.1e-15 1e-6]
} -result {1 1}

test char-capacitance-wrong-sign {charge of the wrong sign for the edge is an error} -body {
    fraytick::char::charge_capacitance {0 1e-9 2e-9} {0 -1e-6 0} 0 2e-9 1.8 rise
} -returnCodes error -match glob -result {input charge * has the wrong sign for a rise}

test char-integral-outside {an integral past the end of the run is an error} -body {
    fraytick::char::integral {0 1e-9 2e-9} {0 1 0} 0 3e-9
} -returnCodes error -match glob -result {integral from 0 to 3e-9 lies outside the run*}

test char-figures-unparsed {a figure that is not a plain number is an error} -body {
    fraytick::char::figures {1.5e-12 nan} "v(out_y_0)"
} -returnCodes error -result {unparsed figure 'nan' in v(out_y_0)}

# cell entries and logic

test char-arcs-inverter {an inverter has one negative arc} -body {
    fraytick::char::arcs [fraytick::char::entry fraytick__ringinv_1]
} -result {{pin A side {} senses {Y -1}}}

test char-arcs-select {a select input follows in one side state and inverts in the other} -body {
    set entry {pins {A0 input A1 input S input X output} function {X (S&A1)|(!S&A0)}}
    set found {}
    foreach arc [fraytick::char::arcs $entry] {
        if {[dict get $arc pin] eq "S"} {
            lappend found [dict get $arc side] [dict get $arc senses]
        }
    }
    set found
} -result {{A0 0 A1 1} {X 1} {A0 1 A1 0} {X -1}}

test char-evaluate-unknown-pin {a function naming a pin that is no input is an error} -body {
    fraytick::char::evaluate {!B} {A 1}
} -returnCodes error -result {function '!B' names B, which is not an input}

test char-unknown-cell {a cell without an entry is an error} -body {
    fraytick::char::entry nokit_inv
} -returnCodes error -match glob -result {unknown cell 'nokit_inv'*}

test char-unknown-corner {a corner without an entry is an error} -body {
    fraytick::char::corner nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

# netlist and LEF

test char-netlist-good {the extracted inverter netlist passes} -body {
    fraytick::char::check_netlist [char_extracted fraytick__ringinv_1] fraytick__ringinv_1 \
        [fraytick::char::entry fraytick__ringinv_1]
} -result {}

test char-netlist-garbled {a netlist cut short is an error} -body {
    fraytick::char::check_netlist [file join $cases garbled fraytick__ringinv_1.spice] fraytick__ringinv_1 \
        [fraytick::char::entry fraytick__ringinv_1]
} -returnCodes error -match glob -result {*garbled element 'Cw0 A VGND'}

test char-netlist-ports {a netlist whose ports are out of order is an error} -body {
    fraytick::char::check_netlist [char_extracted fraytick__ringinv_1] fraytick__ringinv_1 \
        {pins {Y output A input} supplies {VPWR VGND VPB VNB}}
} -returnCodes error -match glob -result {*ports are 'A Y VPWR VGND VPB VNB', and fraytick__ringinv_1 needs 'Y A VPWR VGND VPB VNB'}

test char-lef-width {the width comes from the LEF SIZE} -body {
    fraytick::char::lef_width [char_lef fraytick__ringinv_1] fraytick__ringinv_1
} -result 1.380

test char-lef-other-macro {a LEF of another cell is an error} -body {
    fraytick::char::lef_width [char_lef fraytick__strap_2] fraytick__ringinv_1
} -returnCodes error -match glob -result {*no MACRO fraytick__ringinv_1}

# ngspice

test char-ngspice-leakage-states {every leakage state of the inverter at tt is within 1% of a separate batch run} -body {
    # the batch run has its own deck, gmin 1e-18 S and no rshunt, and is started
    # first so that it loads the models while the session does
    global env
    set folder [char_scratch leakage]
    file delete -force $folder
    file mkdir $folder
    char_write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    deck_models $folder
    char_write [file join $folder leakage.sp] [join [list \
        "* leakage of fraytick__ringinv_1 at tt, one copy per input level" \
        [deck_library] \
        ".include \"[char_extracted fraytick__ringinv_1]\"" \
        ".temp 25" \
        ".option gmin=1e-18" \
        "vlow supply_low 0 1.8" \
        "vhigh supply_high 0 1.8" \
        "vinput input_high 0 1.8" \
        "xlow 0 out_low supply_low 0 supply_low 0 fraytick__ringinv_1" \
        "xhigh input_high out_high supply_high 0 supply_high 0 fraytick__ringinv_1" \
        ".control" "op" "print i(vlow) i(vhigh)" ".endc" ".end"] \n]\n
    set batch [open |[list env -C $folder OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
        ngspice -b leakage.sp 2>@1] r]

    set session [char_inverter_session]
    set leakage [fraytick::char::leakage $session [fraytick::char::entry fraytick__ringinv_1] 1.8]
    set output [read $batch]
    close $batch
    if {![regexp {i\(vlow\) = (\S+)} $output -> low] || ![regexp {i\(vhigh\) = (\S+)} $output -> high]} {
        error "the batch run printed no currents: $output"
    }
    set reference [dict create !A [expr {-1.8 * $low}] A [expr {-1.8 * $high}]]
    set found {}
    dict for {state watts} $leakage {
        lappend found $state [char_near $watts [dict get $reference $state] 0.01]
    }
    set found
} -cleanup {
    catch {close $batch}
    file delete -force $folder
} -result {!A 1 A 1}

test char-ngspice-load-energy {in ngspice, VPWR gives C*vdd^2 and a little more to a rising 40 fF output} -body {
    set session [char_inverter_session]
    set entry [fraytick::char::entry fraytick__ringinv_1]
    set leakage [fraytick::char::leakage $session $entry 1.8]
    set arc [lindex [fraytick::char::arcs $entry] 0]
    set records [fraytick::char::run_row $session $entry $arc 0.04 4e-9 1.8 $leakage]

    # fixture 4 carries 40 fF, whose output rises on the input's fall
    set energy [dict create]
    foreach record $records {
        if {[dict get $record fixture] == 4} {
            dict set energy [dict get $record edge] [dict get $record energy]
        }
    }
    set load_energy [expr {40e-15 * 1.8 * 1.8}]
    set rising [expr {([dict get $energy fall] + $load_energy) / $load_energy}]
    set falling [expr {[dict get $energy rise] / $load_energy}]
    list [expr {$rising > 1.0 && $rising < 1.1}] [expr {abs($falling) < 0.05}]
} -result {1 1}

test char-ngspice-run-folder-in-use {a second run of the same cell and corner fails at once and names the folder in use} -body {
    set session [char_inverter_session]
    set folder [file normalize [file join $char_session_build run char-fraytick__ringinv_1-tt]]
    lassign [char_exec $char_session_build char.tcl fraytick__ringinv_1 tt] status output

    # the first run's session must still answer from its folder
    fraytick::spice::run $session op
    set current [fraytick::spice::vector $session i(vpwr_0)]
    list $status [expr {[string first $folder $output] >= 0}] [llength $current] \
        [file exists [file join $char_session_build char tt fraytick__ringinv_1.lib]]
} -result {1 1 1 0}

test char-ngspice-strap-leakage {the strap leaks less than 0.01 fW at tt} -body {
    package require fraytick::spice
    set build [char_build strap]
    set entry [fraytick::char::entry fraytick__strap_2]
    set session [fraytick::spice::start [file join $build run char-fraytick__strap_2-tt] [fraytick::char::corner tt] \
        [fraytick::char::circuit $entry fraytick__strap_2 [file join $build extracted fraytick__strap_2.spice] 1]]
    set leakage [fraytick::char::leakage $session $entry 1.8]
    fraytick::spice::stop $session
    list [dict keys $leakage] [expr {[dict get $leakage ""] < 1e-17}]
} -cleanup {
    catch {fraytick::spice::stop $session}
    file delete -force $build
} -result {{{}} 1}

if {[info exists char_session]} {
    catch {fraytick::spice::stop $char_session}
    file delete -force $char_session_build
    unset char_session
}

# the command line

test char-cli-missing-netlist {a missing netlist fails and leaves no Liberty} -body {
    set build [char_build missing {fraytick__ringinv_1 {}}]
    lassign [char_exec $build char.tcl fraytick__ringinv_1 tt] status output
    list $status [string match "*no extracted netlist for fraytick__ringinv_1*" $output] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-cli-garbled-netlist {a garbled netlist fails and leaves no Liberty} -body {
    set build [char_build garbled [list fraytick__ringinv_1 [file join $cases garbled fraytick__ringinv_1.spice]]]
    lassign [char_exec $build char.tcl fraytick__ringinv_1 tt] status output
    list $status [string match "*garbled element*" $output] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-cli-unknown-cell {an unknown cell name fails and leaves no Liberty} -body {
    set build [char_build unknown]
    lassign [char_exec $build char.tcl nokit_inv tt] status output
    list $status [string match "*unknown cell 'nokit_inv'*" $output] \
        [glob -nocomplain -directory [file join $build char] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-cli-unknown-corner {an unknown corner fails and leaves no Liberty} -body {
    set build [char_build corner]
    lassign [char_exec $build char.tcl fraytick__ringinv_1 nokit] status output
    list $status [string match "*unknown corner 'nokit'*" $output] \
        [glob -nocomplain -directory [file join $build char] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

# the whole path on the stub session

test char-stub-tables {the stub's delays, slews and energies come back in the Liberty} -body {
    set build [char_build stub]
    lassign [char_stub $build {} char.tcl fraytick__ringinv_1 tt] status said
    set text [char_read [file join $build char tt fraytick__ringinv_1.lib]]
    # stub delay is 20 ps + 5 ps/fF; rise energy is its 1 fF inside at 1.8 V, 3.24 fJ
    set delays [lindex [char_table $text cell_rise] 4]
    set slews {}
    foreach row [char_table $text fall_transition] {
        lappend slews [lindex $row 2]
    }
    set rise [lindex [char_table $text rise_power] 2 2]
    set fall [lindex [char_table $text fall_power] 2 2]
    list $status [regexp {negative_unate} $text] \
        [lmap value $delays {format %.4f $value}] [lmap value $slews {format %.4f $value}] \
        [char_near $rise 0.00324 1e-3] [expr {abs($fall) < 1e-5}]
} -cleanup {
    file delete -force $build
} -result {0 1 {0.0225 0.0300 0.0500 0.0950 0.2200} {0.0100 0.0400 0.1500 0.5000 1.5000} 1 1}

test char-stub-capacitance-leakage {pin capacitance and leakage states from the stub} -body {
    set build [char_build stub-pin]
    lassign [char_stub $build {} char.tcl fraytick__ringinv_1 tt] status said
    set text [char_read [file join $build char tt fraytick__ringinv_1.lib]]
    regexp {rise_capacitance : (\S+);} $text -> rise
    regexp {value : (\S+);\s+when : "!A";} $text -> low
    regexp {value : (\S+);\s+when : "A";} $text -> high
    regexp {cell_leakage_power : (\S+);} $text -> cell
    list $status $rise $low $high $cell
} -cleanup {
    file delete -force $build
} -result {0 0.0011000000 0.0020000000 0.0050000000 0.0035000000}

test char-stub-ngspice-error {an ngspice error fails and leaves no Liberty} -body {
    set build [char_build stub-error]
    lassign [char_stub $build {fail_on tran*} char.tcl fraytick__ringinv_1 tt] status said
    list $status [string match "*simulation interrupted*" $said] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-stub-never-crosses {an output that never crosses within the longest window fails} -body {
    set build [char_build stub-late]
    lassign [char_stub $build {delay 1e-6} char.tcl fraytick__ringinv_1 tt] status said
    list $status [string match "*input A at slew 0.01 ns: *" $said] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-stub-three-doublings {an output that needs three doublings of the window passes} -body {
    # 31.5 ns plus 0.2 ns for the 40 fF load fits the third doubling, 32 ns
    set build [char_build stub-three]
    lassign [char_stub $build {delay 31.5e-9} char.tcl fraytick__ringinv_1 tt] status said
    list $status [file exists [file join $build char tt fraytick__ringinv_1.lib]]
} -cleanup {
    file delete -force $build
} -result {0 1}

test char-stub-four-doublings {an output that needs a fourth doubling of the window fails} -body {
    set build [char_build stub-four]
    lassign [char_stub $build {delay 32.5e-9} char.tcl fraytick__ringinv_1 tt] status said
    list $status [string match "*input A at slew 0.01 ns: * with a window of 3.2e-08 s after the ramp*" $said] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-stub-leakage-below-zero {a leakage just below zero fails and leaves no Liberty} -body {
    set build [char_build stub-negative]
    lassign [char_stub $build {leak_low -1e-18} char.tcl fraytick__strap_2 tt] status said
    list $status [string match "*negative leakage -1e-18 W from VPWR*" $said] \
        [glob -nocomplain -directory [file join $build char tt] *]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test char-stub-leakage-zero {a leakage of zero passes} -body {
    set build [char_build stub-zero]
    lassign [char_stub $build {leak_low 0} char.tcl fraytick__strap_2 tt] status said
    set text [char_read [file join $build char tt fraytick__strap_2.lib]]
    list $status [regexp {cell_leakage_power : 0.0000000000;} $text]
} -cleanup {
    file delete -force $build
} -result {0 1}

test char-stub-leakage-above-zero {a leakage just above zero passes} -body {
    set build [char_build stub-positive]
    lassign [char_stub $build {leak_low 1e-18} char.tcl fraytick__strap_2 tt] status said
    list $status [file exists [file join $build char tt fraytick__strap_2.lib]]
} -cleanup {
    file delete -force $build
} -result {0 1}

test char-stub-failure-removes-library {a failing run removes its corner's merged library and keeps the other corner's} -body {
    set build [char_build stub-stale]
    file mkdir [file join $build lib]
    foreach library {fraytick__tt_025C_1v80 fraytick__ss_100C_1v60} {
        char_write [file join $build lib $library.lib] "library (\"$library\") \{\n\}\n"
    }
    lassign [char_stub $build {fail_on tran*} char.tcl fraytick__ringinv_1 tt] status said
    list $status [file exists [file join $build lib fraytick__tt_025C_1v80.lib]] \
        [file exists [file join $build lib fraytick__ss_100C_1v60.lib]]
} -cleanup {
    file delete -force $build
} -result {1 0 1}

test char-header-templates {power templates index the input slew as input_transition_time, timing templates as input_net_transition} -body {
    set text [fraytick::char::header tt]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [liberty::groups $text $kind] {
            lappend found [lindex $group 0] [liberty::attribute [lindex $group 1] variable_1]
        }
    }
    set found
} -result {constraint_template related_pin_transition width_template related_pin_transition delay_template input_net_transition input_energy_template input_transition_time energy_template input_transition_time}

test char-merge-library {the merged library carries its header, every cell and balanced groups} -body {
    set build [char_build merge {} 1]
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        char_stub $build {} char.tcl $cell ss
    }
    lassign [char_stub $build {} merge.tcl ss] status said
    set text [char_read [file join $build lib fraytick__ss_100C_1v60.lib]]
    set opened [regexp -all {\{} $text]
    list $status [string match "/\\* Generated by tclsh char/merge.tcl ss*" $text] \
        [regexp -all {\n    cell \("} $text] [expr {$opened > 0 && $opened == [regexp -all {\}} $text]}] \
        [regexp {nom_voltage : 1.6000000000;} $text] [regexp {cell \("fraytick__strap_2"\) \{\s+area : 2.5024000000;\s+dont_touch : true;} $text]
} -cleanup {
    file delete -force $build
} -result {0 1 5 1 1 1}

test char-merge-row-deleted {a fragment with a table row deleted fails the merge and leaves no library} -body {
    set build [char_stub_fragments merge-row]
    char_edit [file join $build char tt fraytick__ringinv_1.lib] {(values \("[^"]*", \\\n)[^\n]*\n} {\1}
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*fraytick__ringinv_1.lib: the values on line * hold 4 rows, not 5*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test char-merge-nan {a fragment with nan in a table fails the merge and leaves no library} -body {
    set build [char_stub_fragments merge-nan]
    char_edit [file join $build char tt fraytick__ringinv_1.lib] {(values \(")[^,]*} {\1nan}
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*fraytick__ringinv_1.lib: the values on line * hold 'nan', which is not a finite number*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test char-merge-extra-brace {a fragment with an extra closing brace fails the merge at that line and leaves no library} -body {
    set build [char_stub_fragments merge-brace]
    char_edit [file join $build char tt fraytick__ringinv_1.lib] {(cell_leakage_power : [^\n]*\n)} "\\1        \}\n"
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*fraytick__ringinv_1.lib: line 13 closes the cell group before its end*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test char-merge-missing-cell {a missing cell file fails and leaves no library} -body {
    set build [char_build merge-missing {} 1]
    char_stub $build {} char.tcl fraytick__ringinv_1 tt
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*no Liberty of fraytick__strap_2 at tt*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test char-merge-wrong-corner {a cell file of the other corner fails the merge} -body {
    set build [char_build merge-corner {} 1]
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        char_stub $build {} char.tcl $cell ss
    }
    file mkdir [file join $build char tt]
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        file copy [file join $build char ss $cell.lib] [file join $build char tt $cell.lib]
    }
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*does not start as the Liberty of fraytick__ringinv_1 at fraytick__tt_025C_1v80*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

# the flop's fragment from fixed results

proc char_fixed_results {} {
    global cases
    return [char_read [file join $cases errdff_results.dict]]
}

proc char_fixed_fragment {results} {
    return [fraytick::char::fragment [fraytick::char::entry fraytick__errdff_1] $results tt]
}

proc char_pin_body {text pin} {
    foreach group [liberty::groups $text pin] {
        if {[lindex $group 0] eq $pin} {
            return [lindex $group 1]
        }
    }
    error "the fragment has no pin $pin"
}

# the name of the candidate whose values, times scale, are the table's values as written, or other
proc char_source {table scale candidates} {
    set written [liberty::numbers $table values]
    foreach {name values} $candidates {
        set scaled [lmap value [concat {*}$values] {fraytick::char::number [expr {$value * $scale}]}]
        if {$scaled eq $written} {
            return $name
        }
    }
    return other
}

test char-fragment-widths {each clock's min_pulse_width gives the high pulse as rise_constraint and the low pulse as fall_constraint} -body {
    set results [char_fixed_results]
    set text [char_fixed_fragment $results]
    set found {}
    foreach {pin widths} [list CLK [dict get $results widths] CLKD [dict get $results shadow sweeps widths]] {
        foreach group [liberty::groups [char_pin_body $text $pin] timing] {
            set body [lindex $group 1]
            if {[liberty::attribute $body timing_type] ne "min_pulse_width"} {
                continue
            }
            lappend found $pin [liberty::attribute $body related_pin]
            foreach kind {rise_constraint fall_constraint} {
                set tables [liberty::groups $body $kind]
                lappend found [expr {[llength $tables] ? [char_source [lindex $tables 0 1] 1e9 $widths] : "none"}]
            }
        }
    }
    set found
} -result {CLK CLK high low CLKD CLKD none low}

test char-fragment-constraint-pins {D's setup and hold against CLK come from the flop's sweeps, and against CLKD from the shadow latch's} -body {
    set results [char_fixed_results]
    set text [char_fixed_fragment $results]
    set found {}
    foreach group [liberty::groups [char_pin_body $text D] timing] {
        set body [lindex $group 1]
        set type [liberty::attribute $body timing_type]
        if {![regexp {^(setup|hold)_rising$} $type -> kind]} {
            continue
        }
        set item [list [liberty::attribute $body related_pin] $type]
        foreach edge {rise fall} {
            lappend item [char_source [lindex [liberty::groups $body ${edge}_constraint] 0 1] 1e9 \
                [list flop [dict get $results constraints $kind $edge] \
                    latch [dict get $results shadow sweeps constraints $kind $edge]]]
        }
        lappend found $item
    }
    set found
} -result {{CLK setup_rising flop flop} {CLK hold_rising flop flop} {CLKD setup_rising latch latch} {CLKD hold_rising latch latch}}

test char-fragment-power-scale {every internal_power table of the flop is its energy in pJ} -body {
    set results [char_fixed_results]
    set text [char_fixed_fragment $results]
    set wanted [dict create]
    foreach {pin related when tables} [list \
        Q CLK "" [dict get $results clock_tables] \
        ERR CLKD "" [dict get $results shadow tables opening] \
        ERR D !CLKD [dict get $results shadow tables through]] {
        dict set wanted [list $pin $related $when] [dict map {edge figures} $tables {dict get $figures energy}]
    }
    foreach {pin when key} {CLK "" CLK CLKD "" CLKD D {!CLK & CLKD} {D open} D {CLK & CLKD} {D closed}} {
        dict set wanted [list $pin "" $when] [dict map {edge values} [dict get $results pin_energy $key] {list $values}]
    }
    set found {}
    foreach pin {CLK CLKD D Q ERR} {
        foreach group [liberty::groups [char_pin_body $text $pin] internal_power] {
            set body [lindex $group 1]
            set key [list $pin [liberty::attribute $body related_pin] [liberty::attribute $body when]]
            set item $key
            foreach edge {rise fall} {
                set table [lindex [liberty::groups $body ${edge}_power] 0 1]
                lappend item [expr {[dict exists $wanted $key] ?
                    [char_source $table 1e12 [list pJ [dict get $wanted $key $edge]]] : "unknown"}]
            }
            lappend found $item
        }
    }
    lsort $found
} -result {{CLK {} {} pJ pJ} {CLKD {} {} pJ pJ} {D {} {!CLK & CLKD} pJ pJ} {D {} {CLK & CLKD} pJ pJ} {ERR CLKD {} pJ pJ} {ERR D !CLKD pJ pJ} {Q CLK {} pJ pJ}}

test char-fragment-capacitance {each input's capacitance is the mean of its rise and fall capacitance, pF} -body {
    set text [char_fixed_fragment [char_fixed_results]]
    lmap pin {CLK D CLKD} {
        set body [char_pin_body $text $pin]
        list $pin [liberty::attribute $body capacitance] [liberty::attribute $body rise_capacitance] \
            [liberty::attribute $body fall_capacitance]
    }
} -result {{CLK 0.0023000000 0.0021000000 0.0025000000} {D 0.0014000000 0.0012000000 0.0016000000} {CLKD 0.0018000000 0.0017000000 0.0019000000}}

test char-fragment-capacitance-range {an input with a least capacitance gets a range from it to its capacitance, pF, and the others none} -body {
    set results [char_fixed_results]
    dict set results least_capacitance D {rise 0.5e-15 fall 1.6e-15}
    set text [char_fixed_fragment $results]
    lmap pin {CLK D CLKD} {
        set body [char_pin_body $text $pin]
        list $pin {*}[lmap edge {rise fall} {
            expr {[regexp "${edge}_capacitance_range \\((\[^)\]*)\\);" $body -> range] ? $range : "none"}
        }]
    }
} -result {{CLK none none} {D {0.0005000000, 0.0012000000} {0.0016000000, 0.0016000000}} {CLKD none none}}

test char-fragment-range-past {a least capacitance just past the capacitance is an error} -body {
    set results [char_fixed_results]
    dict set results least_capacitance D {rise 0.5e-15 fall 1.601e-15}
    char_fixed_fragment $results
} -returnCodes error -result {the least fall capacitance of D, 0.0016010000 pF, is not between 0 and its capacitance 0.0016000000 pF}

test char-fragment-range-zero {a least capacitance of zero is an error, and one just above it is written} -body {
    set results [char_fixed_results]
    dict set results least_capacitance D {rise 1e-21 fall 1.6e-15}
    set written [regexp {rise_capacitance_range \(0.0000000010, } [char_pin_body [char_fixed_fragment $results] D]]
    dict set results least_capacitance D {rise 0.0 fall 1.6e-15}
    list $written [catch {char_fixed_fragment $results} message] $message
} -result {1 1 {the least rise capacitance of D, 0.0000000000 pF, is not between 0 and its capacitance 0.0012000000 pF}}

test char-fragment-range-garbled {a least capacitance that is not a number is an error} -body {
    set results [char_fixed_results]
    dict set results least_capacitance D {rise 0.5f fall 1.6e-15}
    char_fixed_fragment $results
} -returnCodes error -match glob -result {*non-numeric string*}

test char-fragment-no-shadow {results of the error-detecting flop without the shadow latch's are an error} -body {
    char_fixed_fragment [dict remove [char_fixed_results] shadow]
} -returnCodes error -result {key "shadow" not known in dictionary}

test char-fragment-garbled-capacitance {a capacitance that is not a number is an error} -body {
    set results [char_fixed_results]
    dict set results capacitance D rise 1.2f
    char_fixed_fragment $results
} -returnCodes error -match glob -result {*non-numeric string*}

# the built libraries, after make lib

test char-built-max-capacitance {in each built library every output's largest-slew transitions at its max_capacitance stay within max_transition} -body {
    set missing {}
    set over {}
    dict for {corner conditions} $fraytick::char::corners {
        set text [char_read [file join $root build lib [dict get $conditions library].lib]]
        set default [liberty::attribute $text default_max_transition]
        set found {}
        foreach {cell cell_body} [concat {*}[liberty::groups $text cell]] {
            foreach {pin body} [concat {*}[liberty::groups $cell_body pin]] {
                if {[liberty::attribute $body direction] ne "output"} {
                    continue
                }
                set limit [liberty::attribute $body max_transition]
                if {$limit eq ""} {
                    set limit $default
                }
                set load [liberty::attribute $body max_capacitance]
                set tables 0
                foreach {name timing} [concat {*}[liberty::groups $body timing]] {
                    foreach kind {rise_transition fall_transition} {
                        foreach {template table} [concat {*}[liberty::groups $timing $kind]] {
                            incr tables
                            set slew [char_transition_at $table $load]
                            if {$slew > $limit} {
                                lappend over "$corner $cell $pin $kind [format %.4f $slew] ns at $load pF"
                            }
                        }
                    }
                }
                if {$tables} {
                    lappend found "$cell $pin"
                }
            }
        }
        foreach cell [fraytick::char::cell_names] {
            foreach output [fraytick::char::outputs [fraytick::char::entry $cell]] {
                if {"$cell $output" ni $found} {
                    lappend missing "$corner $cell $output"
                }
            }
        }
    }
    list $missing $over
} -result {{} {}}

# The hold of D against rising CLKD keeps next-cycle data out of the shadow latch, and the
# constraint a block places on CLKD rests on it, so each corner's library must carry it.
test char-built-clkd-hold {each built library gives fraytick__errdff_1 setup and hold of D against rising CLKD} -body {
    set found {}
    dict for {corner conditions} $fraytick::char::corners {
        set text [char_read [file join $root build lib [dict get $conditions library].lib]]
        set kinds {}
        foreach {cell cell_body} [concat {*}[liberty::groups $text cell]] {
            if {$cell ne "fraytick__errdff_1"} {
                continue
            }
            foreach {pin body} [concat {*}[liberty::groups $cell_body pin]] {
                if {$pin ne "D"} {
                    continue
                }
                foreach {name timing} [concat {*}[liberty::groups $body timing]] {
                    if {[liberty::attribute $timing related_pin] ne "CLKD"} {
                        continue
                    }
                    set tables [expr {[llength [liberty::groups $timing rise_constraint]] +
                        [llength [liberty::groups $timing fall_constraint]]}]
                    lappend kinds [liberty::attribute $timing timing_type]/$tables
                }
            }
        }
        lappend found $corner [lsort $kinds]
    }
    set found
} -result {tt {hold_rising/2 setup_rising/2} ss {hold_rising/2 setup_rising/2}}

if {[info exists char_fragments]} {
    file delete -force $char_fragments
}

cleanupTests
