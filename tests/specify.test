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

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the grid library with substitutions, given as from to pairs
proc variant {args} {
    global cases
    return [write_text variant.lib [string map $args [read_text [file join $cases grid.lib]]]]
}

# a copy of a Verilog model with substitutions
proc model {path args} {
    return [write_text model.v [string map $args [read_text $path]]]
}

# the lines between the specify markers
proc block {text} {
    regexp {// begin specify[^\n]*\n(.*)    // end specify} $text -> lines
    return [lrange [split [string trimright $lines \n] \n] 1 end]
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
    puts $channel "module fraytick__ringinv_1 (A, Y);\n  input A;\n  output Y;\n  specify\n  endspecify\nendmodule"
    close $channel
    lassign [specify [file join $cases grid.lib] $path] status written
    list $status $written
} -result {fail 0}

# outputs
proc reason {result pattern} {
    lassign $result status written message
    return [list $status $written [string match "*$pattern*" $message]]
}

test specify-untimed-output {an output pin whose timing group is removed fails} -body {
    set text [read_text [file join $cases grid.lib]]
    set removed [regsub {\n      timing \(\) \{.*?\n      \}} $text "" text]
    list $removed {*}[reason [specify [write_text untimed.lib $text] $verilog] "pin Y * has no timing group"]
} -result {1 fail 0 1}

test specify-untimed-either {an untimed output fails whether it comes first or second} -body {
    set path [model $verilog "output Y;" "output Y;\n    output Z;"]
    set untimed "pin (Z) \{\n      direction : output;\n    \}\n    "
    list [reason [specify [variant "pin (A)" "${untimed}pin (A)"] $path] "pin Z * has no timing group"] \
        [reason [specify [variant "pin (A)" "[string map {Z Y} $untimed]pin (A)" "pin (Y)" "pin (Z)"] $path] \
            "pin Y * has no timing group"]
} -result {{fail 0 1} {fail 0 1}}

test specify-verilog-output-missing {a Verilog output that the Liberty lacks fails} -body {
    reason [specify [file join $cases grid.lib] [model $verilog "output Y;" "output Y;\n    output Z;"]] \
        "Verilog output Z *"
} -result {fail 0 1}

test specify-liberty-output-missing {a Liberty output that the Verilog lacks fails} -body {
    reason [specify [file join $cases grid.lib] [model $verilog "output Y;" "wire Y;"]] "Liberty output pin Y *"
} -result {fail 0 1}

test specify-no-output {a cell with no output gets an empty block, and an untimed output pin added to it fails} -body {
    lassign [specify [file join $cases strap.lib] [file join $root cells fraytick__strap_2 fraytick__strap_2.v]] status text
    set strap [list $status [block $text]]
    set liberty [write_text strap-out.lib [string map [list "pg_pin (VPWR)" "pin (X) \{\n      direction : output;\n    \}\n    pg_pin (VPWR)"] \
        [read_text [file join $cases strap.lib]]]]
    set model [model [file join $root cells fraytick__strap_2 fraytick__strap_2.v] "(\n`ifdef USE_POWER_PINS\n" "(\n    X\n`ifdef USE_POWER_PINS\n    ,\n" ");\n`ifdef" ");\n    output X;\n`ifdef"]
    list $strap [reason [specify $liberty $model] "pin X * has no timing group"]
} -result {{ok {}} {fail 0 1}}

test specify-ansi-ports {outputs declared in the module header are read, each one} -body {
    set header "module fraytick__ringinv_1 (input A, output Y"
    set ok [lindex [specify [file join $cases grid.lib] [model $verilog "module fraytick__ringinv_1 (" "$header);\n/*" "`endif\n);" "`endif\n*/"]] 0]
    set extra [specify [file join $cases grid.lib] [model $verilog "module fraytick__ringinv_1 (" "$header, output wire \[1:0\] Z);\n/*" "`endif\n);" "`endif\n*/"]]
    list $ok [reason $extra "Verilog output Z *"]
} -result {ok {fail 0 1}}

test specify-garbled-direction {a pin direction that is missing or unknown fails} -body {
    list [reason [specify [variant "direction : output;" "direction : outptu;"] $verilog] "direction 'outptu'"] \
        [reason [specify [variant "direction : output;" ""] $verilog] "pin Y * has no direction"]
} -result {{fail 0 1} {fail 0 1}}

test specify-garbled-declaration {an output declaration that is not one name fails} -body {
    reason [specify [file join $cases grid.lib] [model $verilog "output Y;" "output Y Z;"]] "'Y Z'"
} -result {fail 0 1}


test specify-two-senses {a path in two timing groups takes the slower rise and the slower fall} -body {
    set text [read_text [file join $cases grid.lib]]
    set start [string first "      timing () \{" $text]
    set end [string first "\n    \}\n  \}\n\}" $text]
    set group [string range $text $start $end]
    set second [string map {0.023 0.093 0.123 0.103 negative_unate positive_unate} $group]
    set lib [write_text senses.lib "[string range $text 0 $end]$second[string range $text [expr {$end + 1}] end]"]
    lassign [specify $lib $verilog] status text
    list $status [block $text]
} -result {ok {{    (A => Y) = (0.0930, 0.1230);}}}

# flip-flops
set flop_verilog [file join $root cells fraytick__tgdff_1 fraytick__tgdff_1.v]

proc flop_variant {args} {
    global cases
    return [write_text flop_variant.lib [string map $args [read_text [file join $cases flop.lib]]]]
}

test specify-flop-lines {clock to Q, setup and hold for each D edge, and both pulse widths} -body {
    lassign [specify [file join $cases flop.lib] $flop_verilog] status text
    list $status [block $text]
} -result {ok {{    // constraints at 0.01 ns clock and data slews} {    (posedge CLK => (Q +: D)) = (0.3230, 0.4230);} {    $width(posedge CLK, 0.2110);} {    $width(negedge CLK, 0.2330);} {    $setuphold(posedge CLK, posedge D, -0.0110, 0.0240);} {    $setuphold(posedge CLK, negedge D, 0.0410, -0.0180);}}}

test specify-flop-no-hold {a data pin with setup and no hold fails and writes nothing} -body {
    set lib [flop_variant "timing_type : hold_rising;" "timing_type : setup_rising;"]
    lassign [specify $lib $flop_verilog] status written message
    list $status $written [string match "*pin D has no hold for its posedge*" $message]
} -result {fail 0 1}

test specify-flop-unknown-type {a timing type with no specify form fails} -body {
    set lib [flop_variant "timing_type : min_pulse_width;" "timing_type : recovery_rising;"]
    lassign [specify $lib $flop_verilog] status written message
    list $status $written [string match "*timing_type 'recovery_rising'*" $message]
} -result {fail 0 1}

test specify-flop-no-ff {an edge-triggered arc in a cell without an ff group fails} -body {
    set lib [flop_variant {next_state : "D";} {next_state : "!D";}]
    lassign [specify $lib $flop_verilog] status written message
    list $status $written [string match "*no ff or latch group with a plain data input*" $message]
} -result {fail 0 1}

# the error-detecting flop: a latch beside the flop, edge paths of ERR without a sense,
# a conditional path through the open latch, and constraints against two clocks
set errflop_verilog [file join $root cells fraytick__errdff_1 fraytick__errdff_1.v]

proc errflop_variant {args} {
    global cases
    return [write_text errflop_variant.lib [string map $args [read_text [file join $cases errflop.lib]]]]
}

test specify-errflop-lines {every path of Q and ERR, both clocks' pulse widths and both clocks' constraints} -body {
    lassign [specify [file join $cases errflop.lib] $errflop_verilog] status text
    list $status [block $text]
} -result {ok {{    // constraints at 0.01 ns clock and data slews} {    (posedge CLK => (Q +: D)) = (0.3230, 0.4230);} {    (posedge CLK => (ERR : D)) = (0.5230, 0.6230);} {    (negedge CLKD => (ERR : D)) = (0.7230, 0.8230);} {    if (!CLKD) (D => ERR) = (0.9230, 0.9630);} {    $width(posedge CLK, 0.2110);} {    $width(negedge CLK, 0.2330);} {    $width(negedge CLKD, 0.2440);} {    $setuphold(posedge CLK, posedge D, 0.0110, 0.0240);} {    $setuphold(posedge CLK, negedge D, 0.0410, -0.0180);} {    $setuphold(posedge CLKD, posedge D, 0.0480, -0.0220);} {    $setuphold(posedge CLKD, negedge D, 0.0360, -0.0360);}}}

test specify-errflop-condition {a condition with no specify form fails and writes nothing} -body {
    set lib [errflop_variant {when : "!CLKD";} {when : "!CLKD & CLK";}]
    lassign [specify $lib $errflop_verilog] status written message
    list $status $written [string match "*has the condition '!CLKD & CLK'*" $message]
} -result {fail 0 1}

test specify-errflop-no-width {a pulse width group without a table fails} -body {
    set lib [errflop_variant {fall_constraint (width_template) {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.244, 0.87, 2.5");
        }} {}]
    lassign [specify $lib $errflop_verilog] status written message
    list $status $written [string match "*pin CLKD from CLKD gives no pulse width*" $message]
} -result {fail 0 1}

test specify-errflop-no-latch-hold {a setup against CLKD without its hold fails, although CLK has both} -body {
    set lib [errflop_variant {related_pin : "CLKD";
        timing_type : hold_rising;} {related_pin : "CLKD";
        timing_type : setup_rising;}]
    lassign [specify $lib $errflop_verilog] status written message
    list $status $written [string match "*pin D has no hold for its posedge against CLKD*" $message]
} -result {fail 0 1}

test specify-flop-off-grid {a constraint table without the 0.01 ns point fails} -body {
    set lib [flop_variant {index_1 ("0.01, 0.5, 1.5");
          values ("0.211} {index_1 ("0.02, 0.5, 1.5");
          values ("0.211}]
    lassign [specify $lib $flop_verilog] status written message
    list $status $written [string match "*slew 0.01 ns is not on the table's grid*" $message]
} -result {fail 0 1}

removeDirectory specify-scratch
cleanupTests
