# ============================================================================
# pins.tcl -- datasheet pin table from the LEF
# ============================================================================

package require Tcl 8.6
set folder [file dirname [file normalize [info script]]]
source [file join $folder figures.tcl]
lappend auto_path [file join [file dirname $folder] lib]
package require zarin

namespace eval pins {
    variable usage "usage: tclsh doc/pins.tcl -run TEXT CELL.lef"
    variable grid 0.005
}

# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------
# Only the macro's ORIGIN, SIZE and each PIN's DIRECTION, LAYER and RECT
# lines are read; a RECT or LAYER line of a pin that does not parse fails.

proc pins::read_lef {path} {
    if {[catch {open $path r} channel]} {
        figures::fail $path "cannot be read"
    }
    set text [read $channel]
    close $channel

    set number {([-+]?[0-9]+(?:\.[0-9]*)?)}
    set lef [dict create pins {}]
    set pin ""
    set layer ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp "^ORIGIN $number $number ;$" $line -> x y]} {
            dict set lef origin [list $x $y]
        } elseif {[regexp "^SIZE $number BY $number ;$" $line -> width height]} {
            dict set lef size [list $width $height]
        } elseif {[regexp {^PIN (\S+)$} $line -> pin]} {
            dict set lef pins $pin [dict create direction "" shapes {}]
            set layer ""
        } elseif {$pin ne "" && [regexp {^END (\S+)$} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^DIRECTION (\S+) ;$} $line -> direction]} {
            dict set lef pins $pin direction [string tolower $direction]
        } elseif {$pin ne "" && [string match LAYER* $line]} {
            if {![regexp {^LAYER (\S+) ;$} $line -> layer]} {
                figures::fail $path "line $line_number: '$line' is not read"
            }
        } elseif {$pin ne "" && [string match RECT* $line]} {
            if {![regexp "^RECT $number $number $number $number ;$" $line -> x0 y0 x1 y1] || $layer eq ""} {
                figures::fail $path "line $line_number: '$line' is not read"
            }
            set shapes [dict get $lef pins $pin shapes]
            lappend shapes [list $layer $x0 $y0 $x1 $y1]
            dict set lef pins $pin shapes $shapes
        }
    }
    foreach key {origin size} {
        if {![dict exists $lef $key]} {
            figures::fail $path "gives no [string toupper $key]"
        }
    }
    if {![dict size [dict get $lef pins]]} {
        figures::fail $path "has no PIN"
    }
    return $lef
}

# ----------------------------------------------------------------------------
# Locations
# ----------------------------------------------------------------------------
# Coordinates are given from the cell's lower-left corner. A rectangle that
# touches no edge of the SIZE box is named as inside the cell.

proc pins::place {shape origin size} {
    variable grid
    lassign $shape layer x0 y0 x1 y1
    lassign $origin ox oy
    lassign $size width height
    set x0 [expr {$x0 + $ox}]; set x1 [expr {$x1 + $ox}]
    set y0 [expr {$y0 + $oy}]; set y1 [expr {$y1 + $oy}]
    set edges {}
    if {abs($x0) <= $grid}           { lappend edges left }
    if {abs($x1 - $width) <= $grid}  { lappend edges right }
    if {abs($y0) <= $grid}           { lappend edges bottom }
    if {abs($y1 - $height) <= $grid} { lappend edges top }
    set span [format "x %s to %s, y %s to %s" [coordinate $x0] [coordinate $x1] \
        [coordinate $y0] [coordinate $y1]]
    if {![llength $edges]} {
        return "inside, $span"
    }
    return "[join $edges { and }] edge, $span"
}

proc pins::coordinate {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc pins::main {arguments} {
    variable usage
    lassign [figures::options pins.tcl $arguments {-run} $usage] options words
    if {[llength $words] != 1 || ![dict exists $options -run]} {
        figures::fail pins.tcl $usage
    }
    set path [lindex $words 0]
    set lef [read_lef $path]
    set described $zarin::bench::pins

    set body {}
    dict for {pin entry} [dict get $lef pins] {
        if {![dict exists $described $pin]} {
            figures::fail $path "has a pin $pin that the cell does not describe"
        }
        set shapes [dict get $entry shapes]
        if {![llength $shapes]} {
            figures::fail $path "pin $pin has no rectangle"
        }
        set layers [lsort -unique [lmap shape $shapes {lindex $shape 0}]]
        set first 1
        foreach shape $shapes {
            set where [place $shape [dict get $lef origin] [dict get $lef size]]
            if {$first} {
                lappend body [list $pin [dict get $entry direction] [join $layers ", "] $where \
                    [lindex [dict get $described $pin] 5]]
            } else {
                lappend body [list "" "" "" $where ""]
            }
            set first 0
        }
    }
    foreach pin [dict keys $described] {
        if {![dict exists $lef pins $pin]} {
            figures::fail $path "has no PIN $pin"
        }
    }

    lassign [dict get $lef size] width height
    set run [regsub -all {\s+} [string trim [dict get $options -run]] " "]
    set text ".. Generated by doc/pins.tcl from [file tail $path] of the $run. Do not edit by hand.\n\n"
    append text "The pins of the LEF are listed below, each rectangle on its own line, in um from\
                 the cell's lower-left corner (the cell is $width um by $height um).\n\n"
    append text [figures::simple_table {pin direction layer location description} $body]
}

figures::report {pins::main $argv}
