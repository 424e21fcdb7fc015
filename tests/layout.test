# ============================================================================
# layout.test -- drawn sizes and zarin layout driver
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval layouttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests layout[pid]]
}
lappend auto_path [file join $layouttest::root lib]
package require zarin

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# bin/zarin with its exit code and output
proc layouttest::zarin {args} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    return [list $code $output]
}

proc layouttest::case {name} {
    variable root
    return [file join $root tests cases $name]
}

# files left under a folder, relative to it
proc layouttest::left {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types f * */* */*/*] {
        lappend found [string range $path [string length $folder/] end]
    }
    return [lsort $found]
}

proc layouttest::read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# the drawn sizes of the committed params, with one size changed
proc layouttest::sizes_with {device key value} {
    variable root
    set design [dict get [zarin::size::read_params [file join $root design zd_driver.params]] design]
    set sizes [zarin::layout::drawn $design]
    dict set sizes $device $key $value
    if {$key eq "W" && [dict get $sizes $device model] eq "cap_mim_m3_1"} {
        dict set sizes $device L $value
    }
    return $sizes
}

proc layouttest::range_message {sizes} {
    if {[catch {zarin::layout::check_range case.params $sizes} message options]} {
        return $message
    }
    return ok
}

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------

test layout-1.1 {every finger lies on the 5 nm grid and the fingers make up W} -body {
    set design [dict get [zarin::size::read_params [file join $layouttest::root design zd_driver.params]] design]
    set bad {}
    dict for {device size} [zarin::layout::drawn $design] {
        if {[dict get $size model] eq "cap_mim_m3_1"} continue
        set finger [dict get $size finger]
        set steps [expr {$finger / 0.005}]
        if {abs($steps - round($steps)) > 1e-6
                || abs($finger * [dict get $size nf] - [dict get $size W]) > 1e-6
                || abs([dict get $size W] - [lindex [dict get $design devices $device] 0]) > 0.0025 * [dict get $size nf]} {
            lappend bad $device
        }
    }
    set bad
} -result {}

test layout-1.2 {models follow the polarity of the topology} -body {
    set design [dict get [zarin::size::read_params [file join $layouttest::root design zd_driver.params]] design]
    set sizes [zarin::layout::drawn $design]
    list [dict get $sizes MN model] [dict get $sizes MP model] [dict get $sizes MRN model] \
        [dict get $sizes MRP model] [dict get $sizes CN model] [dict get $sizes CP W]
} -result {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt cap_mim_m3_1 26.7}

# ----------------------------------------------------------------------------
# Range of the generator
# ----------------------------------------------------------------------------
# A case just inside and just past each end of every range.

test layout-2.1 {the committed params lie inside the range} -body {
    layouttest::range_message [layouttest::sizes_with MN nf 6]
} -result ok

set index 0
foreach {key device} {finger MN fingers MP length MUP side CN} {
    lassign [dict get $zarin::layout::range $key] low high
    set field [dict get {finger finger fingers nf length L side W} $key]
    set step [expr {$key eq "fingers" ? 1 : 0.005}]
    foreach {value expected} [list \
            $low ok $high ok \
            [expr {$low - $step}] past [expr {$high + $step}] past] {
        set value [expr {$key eq "fingers" ? int($value) : [zarin::size::fmt $value]}]
        test layout-2.2.[incr index] "$device $field $value against $low to $high" -body {
            set message [layouttest::range_message [layouttest::sizes_with $device $field $value]]
            expr {$message eq "ok" ? "ok" : ([string match "*$device*past the generator's range*" $message] ? "past" : $message)}
        } -result $expected
    }
}

# ----------------------------------------------------------------------------
# Refused inputs leave no view
# ----------------------------------------------------------------------------

set index 0
foreach {name pattern} {
    missing.params          {*cannot read*}
    params_garbled.params   {*cannot read 'MTN*nf two'*}
    params_no_mrn.params    {*gives no size for MRN*}
    params_unknown.params   {*device line 'MXX*cannot be used*}
    layout_wide_finger.params    {*MN a finger width of 41 um, past the generator's range*}
    layout_wide_side.params      {*CN a side of 101 um, past the generator's range*}
} {
    test layout-3.[incr index] "$name is refused and leaves no view" -setup {
        file delete -force $layouttest::scratch
        file mkdir $layouttest::scratch
    } -body {
        lassign [layouttest::zarin layout driver -params [layouttest::case $name] -cell zd_driver \
            -o $layouttest::scratch] code output
        list $code [string match $pattern $output] [layouttest::left $layouttest::scratch]
    } -cleanup {
        file delete -force $layouttest::scratch
    } -result {1 1 {}}
}

test layout-3.7 {a cell name that Magic cannot take is refused} -body {
    lassign [layouttest::zarin layout driver -params [file join $layouttest::root design zd_driver.params] \
        -cell {zd driver} -o $layouttest::scratch] code output
    list $code [string match {*cannot name a cell*} $output] [file exists $layouttest::scratch]
} -result {1 1 0}

test layout-3.8 {without magic on the path the command fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    set result [catch {exec [info nameofexecutable] [file join $layouttest::root bin zarin] layout driver \
        -params [file join $layouttest::root design zd_driver.params] -o $layouttest::scratch 2>@1} output]
    set ::env(PATH) $path
    list $result [string match {*magic is not installed*} $output] [layouttest::left $layouttest::scratch]
} -result {1 1 {}}

test layout-3.9 {a refusal prints no usage, an unknown option prints it} -body {
    lassign [layouttest::zarin layout driver -params [layouttest::case params_no_mrn.params] \
        -o $layouttest::scratch] code refusal
    lassign [layouttest::zarin layout driver -width 3] code option
    list [string match *usage:* $refusal] [string match {*unknown option '-width'*usage: zarin layout driver*} $option]
} -result {0 1}

# ----------------------------------------------------------------------------
# Views from the committed params
# ----------------------------------------------------------------------------

test layout-4.1 {the committed params give the same views twice} -setup {
    file delete -force $layouttest::scratch
} -body {
    set views {}
    foreach run {first second} {
        lassign [layouttest::zarin layout driver -params [file join $layouttest::root design zd_driver.params] \
            -o $layouttest::scratch/$run] code output
        if {$code} { return $output }
        lappend views [lmap name {gds/zd_driver.gds lef/zd_driver.lef gds/zd_driver.wells.inc} {
            layouttest::read_bytes $layouttest::scratch/$run/$name
        }]
    }
    list [layouttest::left $layouttest::scratch/first] [expr {[lindex $views 0] eq [lindex $views 1]}]
} -cleanup {
    file delete -force $layouttest::scratch
} -result {{gds/zd_driver.gds gds/zd_driver.wells.inc lef/zd_driver.lef} 1}

# The wells written by the generator against KLayout's reading of the GDS:
# PW is the deep n-well less the n-well, the XN well the lone n-well island.
test layout-4.2 {the drawn wells of both cells equal KLayout's measure of the GDS} -setup {
    file delete -force $layouttest::scratch
} -body {
    set found {}
    foreach params {zd_driver zd_driver_40p} {
        lassign [layouttest::zarin layout driver -params [file join $layouttest::root design $params.params] \
            -o $layouttest::scratch] code output
        if {$code} { return $output }
        set measured [exec klayout -b -rd gds=$layouttest::scratch/gds/$params.gds \
            -r [layouttest::case wells_measure.py]]
        set written [layouttest::read_bytes $layouttest::scratch/gds/$params.wells.inc]
        foreach line [split $measured \n] {
            lassign $line well area perimeter
            if {![regexp "${well}_area = (\\S+) ${well}_perim = (\\S+)" $written -> a p]} {
                return "$params.wells.inc has no $well"
            }
            lappend found [expr {abs($a - $area) < 1e-3 && abs($p - $perimeter) < 1e-3}]
        }
    }
    set found
} -cleanup {
    file delete -force $layouttest::scratch
} -result {1 1 1 1}

# PW's boxes share a bottom edge, and a short box between two tall ones
# leaves a valley whose sides add to the perimeter.
test layout-4.3 {the p-well outline of stepped boxes, in both orders} -body {
    set generator [interp create]
    $generator eval [list set zd_driver_inner 1]
    $generator eval [list source [file join $layouttest::root layout zd_driver.tcl]]
    set boxes {{0 0 2 3} {1.5 0 4 1} {3.5 0 6 2}}
    list [$generator eval [list skyline $boxes]] [$generator eval [list skyline [lreverse $boxes]]] \
        [catch {$generator eval [list skyline {{0 0 1 1} {2 0 3 1}}]}]
} -cleanup {
    interp delete $generator
} -result {{12.5 20.0} {12.5 20.0} 1}

cleanupTests
