# ============================================================================
# rules.test -- guard-ring and mirrored-pair layout rules
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval rulestest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests rules[pid]]
    variable built {}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# klayout in batch mode with its exit code and output
proc rulestest::klayout {script args} {
    variable root
    set options {}
    foreach {name value} $args {
        lappend options -rd $name=$value
    }
    set status [catch {exec klayout -b -r [file join $root $script] {*}$options 2>@1} output details]
    set code 0
    if {$status} {
        set code [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# zd_driver drawn from the committed params into the scratch folder, once
proc rulestest::built {} {
    variable root
    variable scratch
    variable built
    if {$built eq ""} {
        file mkdir $scratch
        exec [info nameofexecutable] [file join $root bin zarin] layout driver \
            -params [file join $root design zd_driver.params] -o $scratch 2>@1
        set built [file join $scratch gds zd_driver.gds]
    }
    return $built
}

# A case script writes all its cells in one run, into a folder of its own.
proc rulestest::cases {script folder args} {
    variable scratch
    set folder [file join $scratch $folder]
    if {![file isdirectory $folder]} {
        lassign [klayout tests/cases/$script {*}$args folder $folder] code output
        if {$code} {
            file delete -force $folder
            error "$script: $output"
        }
    }
    return $folder
}

# the built cell with one edit of tests/cases/rules_edit.py
proc rulestest::edited {edit} {
    set path [file join [cases rules_edit.py edited gds [built] top zd_driver] $edit.gds]
    if {![file exists $path]} {
        error "rules_edit.py wrote no $edit.gds"
    }
    return $path
}

# a cell of tests/cases/rules_draw.py
proc rulestest::drawn {variant} {
    set path [file join [cases rules_draw.py drawn] $variant.gds]
    if {![file exists $path]} {
        error "rules_draw.py wrote no $variant.gds"
    }
    return $path
}

proc rulestest::write_bytes {name data} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# exit code, whether the output matches, and the verdict of the last line
proc rulestest::judge {rule gds top pattern} {
    set script [dict get {guard layout/guard_ring.py mirror layout/mirrored_pair.py} $rule]
    set options [list gds $gds]
    if {$top ne ""} {
        lappend options top $top
    }
    lassign [klayout $script {*}$options] code output
    set last [lindex [split [string trim $output] \n] end]
    set verdict [expr {[regexp {: (pass|fail)\M} $last -> word] ? $word : $last}]
    set matched [string match $pattern $output]
    if {!$matched} {
        set matched $output
    }
    return [list $code $matched $verdict]
}

# ----------------------------------------------------------------------------
# Guard ring on the built cell
# ----------------------------------------------------------------------------

test rules-1.1 {the guard-ring rule passes on the built zd_driver} -body {
    rulestest::judge guard [rulestest::built] zd_driver {*zd_driver guard ring: pass*}
} -result {0 1 pass}

test rules-1.2 {the outer ring opened by one grid step in tap and met1 fails} -body {
    rulestest::judge guard [rulestest::edited open_ring] zd_driver \
        {*guard ring (-29.400 -14.340 29.400 40.585): the p-tap is open*guard ring (-29.400 -14.340 29.400 40.585): the metal 1 over the p-tap is open*}
} -result {1 1 fail}

test rules-1.3 {the XN collector ring opened by one grid step in tap and met1 fails} -body {
    rulestest::judge guard [rulestest::edited open_collector] zd_driver \
        {*n-well (-12.460 -0.265 -7.160 5.025) on net $* has no closed p-tap ring of its own*}
} -result {1 1 fail}

test rules-1.4 {MN moved outside the ring fails} -body {
    rulestest::judge guard [rulestest::edited gate_out] zd_driver {*gate at (-3*, -7.570) lies outside the guard ring*}
} -result {1 1 fail}

test rules-1.5 {CN moved above the ring fails} -body {
    rulestest::judge guard [rulestest::edited cap_out] zd_driver {*MIM capacitor at (-14.350, 56.260) lies outside the guard ring*}
} -result {1 1 fail}

# ----------------------------------------------------------------------------
# Guard ring and collector ring on drawn cells
# ----------------------------------------------------------------------------
# rules_cell holds a substrate nFET, the XN n-well with a pFET, a VDD n-well,
# an n-well inside a deep n-well and a MIM capacitor, within a guard ring on
# VSS. The XN n-well has a collector ring strapped to the guard ring in met1.
# A second piece labelled VSS, as MN's own rail, is a VSS net too.

set index 0
foreach {variant code pattern} {
    collector             0 {*rules_cell guard ring: pass*}
    gate_at_ring          0 {*rules_cell guard ring: pass*}
    small_ring_open       0 {*rules_cell guard ring: pass*}
    ground_split          0 {*rules_cell guard ring: pass*}
    gate_on_ring          1 {*gate at (-19.605, -4.000) lies outside the guard ring (-20.300 -10.300 20.300 20.300)*}
    capm_out              1 {*MIM capacitor at (-13.500, 27.000) lies outside the guard ring*}
    guard_open            1 {*guard ring (-20.300 -10.300 20.300 20.300): the p-tap is open*}
    guard_metal_open      1 {*guard ring (-20.300 -10.300 20.300 20.300): the metal 1 over the p-tap is open*}
    small_ring_first      1 {*guard ring (-20.300 -10.300 20.300 20.300): the p-tap is open*}
    small_ring_after      1 {*guard ring (-20.300 -10.300 20.300 20.300): the p-tap is open*}
    guard_off_ground      1 {*guard ring (-20.300 -10.300 20.300 20.300): the metal 1 is on net $*, not VSS*}
    no_collector          1 {*n-well (-10.000 0.000 -4.000 6.000) on net XN has no closed p-tap ring of its own*}
    collector_open        1 {*n-well (-10.000 0.000 -4.000 6.000) on net XN has no closed p-tap ring of its own*}
    collector_foreign     1 {*n-well (-10.000 0.000 -4.000 6.000) on net XN has no closed p-tap ring of its own*}
    collector_metal_open  1 {*collector ring (-11.200 -1.200 -2.800 7.200) of the n-well*: the metal 1 over the p-tap is open*}
    collector_floating    1 {*collector ring (-11.200 -1.200 -2.800 7.200) of the n-well*: the p-tap is on net $*, not VSS*}
    well_past_dnwell      1 {*n-well (10.000 0.000 17.005 6.000) on net $* has no closed p-tap ring of its own*}
    no_label              1 {*no VSS label on any conductor*}
    guard_on_vdd          1 {*one net carries the labels VDD,VSS*}
    no_devices            1 {*no transistor gate and no MIM capacitor in the cell*}
} {
    set verdict [expr {$code ? "fail" : "pass"}]
    test rules-2.[incr index] "guard-ring rule on rules_cell, $variant" -body {
        rulestest::judge guard [rulestest::drawn $variant] "" $pattern
    } -result [list $code 1 $verdict]
}

# ----------------------------------------------------------------------------
# Mirrored pair
# ----------------------------------------------------------------------------

set index 0
foreach {edit code pattern} {
    {}        0 {*zd_driver mirrored pair: pass (axis x = 0.0000 um)*}
    move_cn   1 {*capm differs: right (1.000 12.185 27.700 38.885) against left reflected (0.995 12.185 27.695 38.885), edges off by +0.005 +0.000 +0.005 +0.000 um*}
    move_cp   1 {*capm differs: right (1.005 12.185 27.705 38.885) against left reflected (1.000 12.185 27.700 38.885), edges off by +0.005 +0.000 +0.005 +0.000 um*}
    lift_cp   1 {*capm differs:*edges off by +0.000 +0.005 +0.000 +0.005 um*via3 differs:*met3 differs:*}
    drop_cp   1 {*zd_driver: 1 MIM capacitor, not two*}
    extra_cap 1 {*zd_driver: 3 MIM capacitors, not two*}
} {
    set verdict [expr {$code ? "fail" : "pass"}]
    set name [expr {$edit eq "" ? "the built cell" : $edit}]
    test rules-3.[incr index] "mirrored-pair rule on $name" -body {
        set gds [expr {$edit eq "" ? [rulestest::built] : [rulestest::edited $edit]}]
        rulestest::judge mirror $gds zd_driver $pattern
    } -result [list $code 1 $verdict]
}

# ----------------------------------------------------------------------------
# Missing and unreadable layouts
# ----------------------------------------------------------------------------

set index 0
foreach rule {guard mirror} {
    foreach {case pattern} {
        missing   {*no layout at *missing.gds*cannot decide*}
        garbage   {*garbage.gds is not a GDS stream*cannot decide*}
        truncated {*cannot read *truncated.gds: Unexpected end-of-file*cannot decide*}
        no_cell   {*has no cell zd_other*cannot decide*}
        unnamed   {*no layout named*cannot decide*}
    } {
        test rules-4.[incr index] "$rule rule, $case layout" -body {
            set top zd_driver
            switch $case {
                missing {
                    set gds [file join $rulestest::scratch missing.gds]
                }
                garbage {
                    set gds [rulestest::write_bytes garbage.gds "\x00\x06garbage\xff\xfe\x01\x02 bytes"]
                }
                truncated {
                    set channel [open [rulestest::built] rb]
                    set data [read $channel]
                    close $channel
                    set gds [rulestest::write_bytes truncated.gds [string range $data 0 [expr {[string length $data] / 2}]]]
                }
                no_cell {
                    set gds [rulestest::built]
                    set top zd_other
                }
                unnamed {
                    set gds ""
                }
            }
            rulestest::judge $rule $gds $top $pattern
        } -result {1 1 fail}
    }
}

file delete -force $rulestest::scratch
cleanupTests
