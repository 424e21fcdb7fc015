# ============================================================================
# pins.test -- datasheet pin table from the LEF
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval pinstest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc pinstest::table {lef} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root doc pins.tcl] -run "test run" \
        [file join $root tests cases $lef] 2>@1} output]
    return [list $status $output]
}

proc pinstest::line {output pin} {
    foreach line [split $output \n] {
        if {[string match "$pin *" $line]} { return [regsub -all {\s+} $line " "] }
    }
    return ""
}

test pins-1.1 {each pin's layer, edge and span from the lower-left corner} -body {
    lassign [pinstest::table pins_cell.lef] status output
    list $status [pinstest::line $output IN] [pinstest::line $output OUT] [pinstest::line $output VDD]
} -result {0 {IN input met4 top edge, x 4.500 to 5.500, y 7.000 to 8.000 Clock input} {OUT output met3 bottom edge, x 4.500 to 5.500, y 0.000 to 1.000 Driver output to the load} {VDD inout met2 left and right edge, x 0.000 to 10.000, y 3.000 to 3.800 Supply}}

test pins-1.2 {a rectangle away from every edge is named inside} -body {
    lassign [pinstest::table pins_cell.lef] status output
    pinstest::line $output VSS
} -result {VSS inout met2 inside, x 4.000 to 6.000, y 2.000 to 2.500 Ground}

test pins-2.1 {a missing LEF fails} -body {
    lassign [pinstest::table no_such.lef] status output
    list $status [string match {*no_such.lef: cannot be read*} $output]
} -result {1 1}

test pins-2.2 {a RECT that does not parse fails with its line} -body {
    lassign [pinstest::table pins_garbled.lef] status output
    list $status [string match {*line 11: 'RECT -0.500 5.000 0.500 ;' is not read*} $output]
} -result {1 1}

test pins-2.3 {a port of the cell without a PIN fails} -body {
    lassign [pinstest::table pins_no_vss.lef] status output
    list $status [string match {*has no PIN VSS*} $output]
} -result {1 1}

cleanupTests
