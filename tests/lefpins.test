# ============================================================================
# lefpins.test -- LEF pins against the cell edge and the MIM plates
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval lefpinstest {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests lefpins[pid]]
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc lefpinstest::case {name} {
    variable root
    return [file join $root tests cases $name]
}

# The GDS of the cases is drawn by a committed script into the scratch folder.
proc lefpinstest::gds {name args} {
    variable root
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    if {![file exists $path]} {
        set options {}
        foreach {key value} $args {
            lappend options -rd $key=$value
        }
        exec klayout -b -r [case lef_pins_cell.py] -rd out=$path {*}$options 2>@1
    }
    return $path
}

# exit code and the lines of the check, with the root and scratch folder taken out
proc lefpinstest::check {lef {gds ""}} {
    variable root
    variable scratch
    if {$gds eq ""} {
        set gds [gds cell.gds]
    }
    set status [catch {exec klayout -b -r [file join $root layout lef_pins.py] \
        -rd lef=[case $lef] -rd gds=$gds 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set output [string map [list $scratch SCRATCH $root/ ""] $output]
    return [list $code {*}[lmap line [split [string trim $output] \n] {string trim $line}]]
}

# exit code and the last line
proc lefpinstest::verdict {lef {gds ""}} {
    set lines [check $lef $gds]
    return [list [lindex $lines 0] [lindex $lines end]]
}

# ----------------------------------------------------------------------------
# Passing pins
# ----------------------------------------------------------------------------

test lefpins-1.1 {pins on one layer each at the cell edge, clear of the plates, plates under met5} -body {
    lefpinstest::check lef_pins_pass.lef
} -result {0 {lef-check pins_cell: 4 pins, 2 MIM plates, nearest edge of each pin}\
    {IN   top           0 um  met4} {OUT  bottom        0 um  met3}\
    {VDD  left          0 um  met2} {VSS  left          0 um  met2} {lef-check pins_cell: pass}}

test lefpins-1.2 {a LEF with its origin at the lower left is placed on the GDS by the offset} -body {
    lefpinstest::verdict lef_pins_shifted.lef
} -result {0 {lef-check pins_cell: pass}}

# ----------------------------------------------------------------------------
# (1) and (2): a pin for each port, on one layer
# ----------------------------------------------------------------------------

test lefpins-2.1 {a port without a PIN fails} -body {
    lrange [lefpinstest::check lef_pins_no_pin.lef] end-1 end
} -result {{lef-check pins_cell: (1) port VSS has no PIN} {lef-check pins_cell: 1 failure}}

test lefpins-2.2 {a pin on two layers fails} -body {
    lrange [lefpinstest::check lef_pins_two_layers.lef] end-1 end
} -result {{lef-check pins_cell: (2) pin OUT is on 2 layers (met2, met3)} {lef-check pins_cell: 1 failure}}

# ----------------------------------------------------------------------------
# (3): at the cell edge
# ----------------------------------------------------------------------------

test lefpins-3.1 {a pin one 5 nm grid step from the edge passes} -body {
    lsearch -inline [lefpinstest::check lef_pins_grid_step.lef] OUT*
} -result {OUT  bottom    0.005 um  met3}

test lefpins-3.2 {a pin 6 nm from the edge fails} -body {
    lrange [lefpinstest::check lef_pins_inside.lef] end-1 end
} -result {{lef-check pins_cell: (3) pin OUT comes no nearer than 0.006 um to the cell edge (met3, bottom)}\
    {lef-check pins_cell: 1 failure}}

test lefpins-3.3 {a pin 10 nm past the edge fails} -body {
    lrange [lefpinstest::check lef_pins_outside.lef] end-1 end
} -result {{lef-check pins_cell: (3) pin OUT has a met3 rectangle outside the SIZE box} {lef-check pins_cell: 1 failure}}

test lefpins-3.4 {the rectangle at the edge is found when it comes first} -body {
    lsearch -inline [lefpinstest::check lef_pins_edge_first.lef] OUT*
} -result {OUT  bottom        0 um  met3}

test lefpins-3.5 {the rectangle at the edge is found when it comes last} -body {
    lsearch -inline [lefpinstest::check lef_pins_edge_last.lef] OUT*
} -result {OUT  bottom        0 um  met3}

# ----------------------------------------------------------------------------
# (4) and (5): plates
# ----------------------------------------------------------------------------

test lefpins-4.1 {IN drawn as the capacitor plate fails} -body {
    lrange [lefpinstest::check lef_pins_plate.lef] end-1 end
} -result {{lef-check pins_cell: (4) pin IN lies over a MIM plate on 70 um2} {lef-check pins_cell: 1 failure}}

test lefpins-4.2 {a pin that abuts a plate passes} -body {
    lefpinstest::verdict lef_pins_plate_touch.lef
} -result {0 {lef-check pins_cell: pass}}

test lefpins-4.3 {a pin 5 nm over a plate fails} -body {
    lrange [lefpinstest::check lef_pins_plate_overlap.lef] end-1 end
} -result {{lef-check pins_cell: (4) pin IN lies over a MIM plate on 0.05 um2} {lef-check pins_cell: 1 failure}}

test lefpins-4.4 {a pin over a plate once the LEF origin is placed on the GDS fails} -body {
    lrange [lefpinstest::check lef_pins_shifted_plate.lef] end-1 end
} -result {{lef-check pins_cell: (4) pin IN lies over a MIM plate on 4 um2} {lef-check pins_cell: 1 failure}}

test lefpins-4.5 {a met5 obstruction 5 nm short of a plate fails} -body {
    lrange [lefpinstest::check lef_pins_obs_short.lef] end-1 end
} -result {{lef-check pins_cell: (5) 0.05 um2 of the MIM plates has no met5 OBS over it} {lef-check pins_cell: 1 failure}}

test lefpins-4.6 {no met5 obstruction fails} -body {
    lrange [lefpinstest::check lef_pins_no_obs.lef] end-1 end
} -result {{lef-check pins_cell: (5) 140 um2 of the MIM plates has no met5 OBS over it} {lef-check pins_cell: 1 failure}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test lefpins-5.1 {a missing LEF fails} -body {
    lefpinstest::verdict lef_pins_none.lef
} -result {2 {lef-check: tests/cases/lef_pins_none.lef: no such file}}

test lefpins-5.2 {a RECT of three coordinates fails with its line} -body {
    lefpinstest::verdict lef_pins_garbled.lef
} -result {2 {lef-check: tests/cases/lef_pins_garbled.lef:27: RECT needs four coordinates}}

test lefpins-5.3 {a statement the reader does not know fails} -body {
    lefpinstest::verdict lef_pins_polygon.lef
} -result {2 {lef-check: tests/cases/lef_pins_polygon.lef:26: 'POLYGON' is not read}}

test lefpins-5.4 {a LEF that ends inside a pin fails} -body {
    lefpinstest::verdict lef_pins_cut.lef
} -result {2 {lef-check: tests/cases/lef_pins_cut.lef:33: ends inside a statement}}

test lefpins-5.5 {a macro without SIZE fails} -body {
    lefpinstest::verdict lef_pins_no_size.lef
} -result {2 {lef-check: tests/cases/lef_pins_no_size.lef:8: macro pins_cell has no SIZE}}

test lefpins-5.6 {a missing GDS fails} -body {
    lefpinstest::verdict lef_pins_pass.lef [file join $lefpinstest::scratch none.gds]
} -result {2 {lef-check: SCRATCH/none.gds: no such file}}

test lefpins-5.7 {a GDS cut in half fails} -body {
    set whole [lefpinstest::gds cell.gds]
    set half [file join $lefpinstest::scratch half.gds]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set channel [open $half wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    lindex [lefpinstest::verdict lef_pins_pass.lef $half] 0
} -result 2

test lefpins-5.8 {a GDS without the macro's cell fails} -body {
    lefpinstest::verdict lef_pins_pass.lef [lefpinstest::gds other.gds name other_cell]
} -result {2 {lef-check: SCRATCH/other.gds has no cell pins_cell}}

test lefpins-5.9 {a GDS without MIM plates fails} -body {
    lefpinstest::verdict lef_pins_pass.lef [lefpinstest::gds bare.gds plates 0]
} -result {2 {lef-check: SCRATCH/bare.gds: cell pins_cell has no capm (89/44), so no plate can be checked}}

test lefpins-5.10 {a SIZE box that the GDS metal does not fill fails} -body {
    lefpinstest::verdict lef_pins_other_size.lef
} -result {2 {lef-check: SCRATCH/cell.gds: the metal of pins_cell spans 20 by 20 um, the LEF SIZE is 21 by 20 um, so the two cannot be placed together}}

file delete -force $lefpinstest::scratch
cleanupTests
