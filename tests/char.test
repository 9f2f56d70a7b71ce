package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
lappend auto_path $root
source [file join $root char library.tcl]

proc char_scratch {name} {
    global env
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    return [file join $scratch fraytick-char-[pid]-$name]
}

# a scratch build folder holding the hand-written netlists and LEF
proc char_build {name {netlists {}}} {
    global cases
    set build [char_scratch $name]
    file delete -force $build
    file mkdir [file join $build extracted] [file join $build lef]
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        file copy [file join $cases $cell.lef] [file join $build lef]
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [file join $cases $cell.spice]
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
    list $status [dict get $options -errorcode]
} -result {1 {FRAYTICK CHAR MISS}}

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

test char-netlist-good {the hand-written inverter netlist passes} -body {
    fraytick::char::check_netlist [file join $cases fraytick__ringinv_1.spice] fraytick__ringinv_1 \
        [fraytick::char::entry fraytick__ringinv_1]
} -result {}

test char-netlist-garbled {a netlist cut short is an error} -body {
    fraytick::char::check_netlist [file join $cases garbled fraytick__ringinv_1.spice] fraytick__ringinv_1 \
        [fraytick::char::entry fraytick__ringinv_1]
} -returnCodes error -match glob -result {*garbled element 'Cw0 A VGND'}

test char-netlist-ports {a netlist whose ports are out of order is an error} -body {
    fraytick::char::check_netlist [file join $cases fraytick__ringinv_1.spice] fraytick__ringinv_1 \
        {pins {Y output A input} supplies {VPWR VGND VPB VNB}}
} -returnCodes error -match glob -result {*ports are 'A Y VPWR VGND VPB VNB', and fraytick__ringinv_1 needs 'Y A VPWR VGND VPB VNB'}

test char-lef-width {the width comes from the LEF SIZE} -body {
    fraytick::char::lef_width [file join $cases fraytick__ringinv_1.lef] fraytick__ringinv_1
} -result 1.380

test char-lef-other-macro {a LEF of another cell is an error} -body {
    fraytick::char::lef_width [file join $cases fraytick__strap_2.lef] fraytick__ringinv_1
} -returnCodes error -match glob -result {*no MACRO fraytick__ringinv_1}

# ngspice

test char-ngspice-load-energy {in ngspice, VPWR gives C*vdd^2 and a little more to a rising 40 fF output} -body {
    package require fraytick::spice
    set entry [fraytick::char::entry fraytick__ringinv_1]
    set folder [file join $root build run char-test]
    set session [fraytick::spice::start $folder {process tt temp 25 vdd 1.8} \
        [fraytick::char::circuit $entry fraytick__ringinv_1 [file join $cases fraytick__ringinv_1.spice] 5]]
    set leakage [fraytick::char::leakage $session $entry 1.8]
    set arc [lindex [fraytick::char::arcs $entry] 0]
    set records [fraytick::char::run_row $session $entry $arc 0.04 4e-9 1.8 $leakage]
    fraytick::spice::stop $session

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
} -cleanup {
    catch {fraytick::spice::stop $session}
    file delete -force $folder
} -result {1 1}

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

test char-merge-library {the merged library carries its header, every cell and balanced groups} -body {
    set build [char_build merge]
    foreach cell {fraytick__ringinv_1 fraytick__strap_2} {
        char_stub $build {} char.tcl $cell ss
    }
    lassign [char_stub $build {} merge.tcl ss] status said
    set text [char_read [file join $build lib fraytick__ss_100C_1v60.lib]]
    list $status [string match "/\\* Generated by tclsh char/merge.tcl ss*" $text] \
        [regexp -all {\n    cell \("} $text] [regexp -all {\{} $text] [regexp -all {\}} $text] \
        [regexp {nom_voltage : 1.6000000000;} $text] [regexp {cell \("fraytick__strap_2"\) \{\s+area : 2.5024000000;\s+dont_touch : true;} $text]
} -cleanup {
    file delete -force $build
} -match glob -result {0 1 2 * * 1 1}

test char-merge-missing-cell {a missing cell file fails and leaves no library} -body {
    set build [char_build merge-missing]
    char_stub $build {} char.tcl fraytick__ringinv_1 tt
    lassign [char_exec $build merge.tcl tt] status output
    list $status [string match "*no Liberty of fraytick__strap_2 at tt*" $output] \
        [file exists [file join $build lib fraytick__tt_025C_1v80.lib]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

test char-merge-wrong-corner {a cell file of the other corner fails the merge} -body {
    set build [char_build merge-corner]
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

cleanupTests
