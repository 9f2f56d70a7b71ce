set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

# Magic hands on -rcfile PATH as -r file PATH
proc magicrc {} {
    global argv
    set position [lsearch -regexp $argv {^-r(cfile)?$}]
    if {$position < 0} {
        return "no -rcfile"
    }
    set path [lindex $argv [expr {$position + 1}]]
    if {$path eq "file"} {
        set path [lindex $argv [expr {$position + 2}]]
    }
    return $path
}

# kit loaded
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set kit "PDK_ROOT is $env(PDK_ROOT)"
} else {
    set kit "PDK_ROOT is unset"
}
set advice "PDK_ROOT must name the folder that holds sky130A, and Magic must be given its sky130A.magicrc"
if {[tech name] ne "sky130A"} {
    fail "Magic has technology '[tech name]', not sky130A, after the magicrc [magicrc] ($kit). $advice."
}
package require fraytick
set missing {}
foreach model [dict values $fraytick::models] {
    foreach part {defaults draw} {
        if {[info commands ::${model}_$part] eq ""} {
            lappend missing ${model}_$part
        }
    }
}
if {[llength $missing]} {
    fail "the kit's device generators are not loaded ([join $missing {, }]) after the magicrc [magicrc] ($kit). $advice."
}

# generator
if {![info exists env(FRAYTICK_CELL)] || $env(FRAYTICK_CELL) eq ""} {
    fail "FRAYTICK_CELL names no cell"
}
set cell $env(FRAYTICK_CELL)
if {[info exists env(FRAYTICK_SOURCE)]} {
    set source [file join $env(FRAYTICK_SOURCE) $cell.tcl]
} else {
    set source [file join $root cells $cell $cell.tcl]
}
if {![file exists $source]} {
    fail "no generator for '$cell' ($source)"
}
if {[catch {source $source} message]} {
    fail "$cell: $message"
}
quit -noprompt
