# ============================================================================
# size.test -- units, inputs and second sources of zarin size
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval sizetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests size[pid]]
}
lappend auto_path [file join $sizetest::root lib]
package require zarin
source [file join $sizetest::root tests harness.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# the message of a ZARIN error, or ok
proc sizetest::refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "ZARIN"} {
            return "not a ZARIN error: $message"
        }
        return $message
    }
    return ok
}

# bin/zarin with its exit code and output
proc sizetest::zarin {args} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

test size-1.1 {suffixes in either case, with or without the unit} -body {
    lmap text {10p 10pF 10PF 10P 160k 160kHz 160KHZ 1meg 1MEG 2.5e-3k} {
        zarin::units::parse $text [expr {[string match *H* [string toupper $text]] || [string match *k* $text] ? "Hz" : "F"}]
    }
} -result {1e-11 1e-11 1e-11 1e-11 160000.0 160000.0 160000.0 1000000.0 1000000.0 2.5}

test size-1.2 {m is milli in either case, as SPICE reads it} -body {
    list [zarin::units::parse 1m Hz] [zarin::units::parse 1M Hz] [zarin::units::parse 1MHz Hz]
} -result {0.001 0.001 0.001}

test size-1.3 {a bare F after the number is femto} -body {
    expr {abs([zarin::units::parse 10F F] - 1e-14) < 1e-20}
} -result 1

foreach {name text} {2.1 10px 2.2 10pFF 2.3 abc 2.4 {} 2.5 1.2.3 2.6 {10 pF} 2.7 pF 2.8 10pV} {
    test size-$name "garbled or trailing text '$text' is refused, naming the input" -body {
        sizetest::refusal {zarin::units::parse $text F -cload}
    } -match glob -result "-cload '*"
}

# ----------------------------------------------------------------------------
# Command inputs
# ----------------------------------------------------------------------------

test size-3.1 {a supply just under 0.3 V is refused} -body {
    sizetest::zarin size driver -vdd 0.299 -cload 10p -fclk 160k
} -match glob -result {1 {*-vdd 0.299 lies outside 0.3 V to 0.6 V*}}

test size-3.2 {a supply just over 0.6 V is refused} -body {
    sizetest::zarin size driver -vdd 601m -cload 10p -fclk 160k
} -match glob -result {1 {*-vdd 601m lies outside 0.3 V to 0.6 V*}}

test size-3.3 {a missing option is named} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p
} -match glob -result {1 {*-fclk is required*}}

test size-3.4 {an unknown option is named} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -speed 2
} -match glob -result {1 {*unknown option '-speed'*}}

test size-3.5 {an unknown block is named} -body {
    sizetest::zarin size pump -vdd 0.4 -cload 10p -fclk 160k
} -match glob -result {1 {*unknown block 'pump'*}}

test size-3.6 {kit nokit is refused as not installed} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -kit nokit
} -match glob -result {1 {*kit 'nokit' is not installed under PDK_ROOT*}}

test size-3.7 {a missing table names the zarin char command and leaves no params file} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
} -body {
    set params [file join $sizetest::scratch out.params]
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k \
        -tables [file join $sizetest::scratch none] -o $params] code output
    list $code [string match "*zarin char *fet_01v8_lvt* -l 0.35*" $output] [file exists $params] \
        [glob -nocomplain -directory $sizetest::scratch *]
} -result {1 1 0 {}}

test size-3.8 {a load written with trailing text is refused} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10pFx -fclk 160k
} -match glob -result {1 {*-cload '10pFx' has trailing text*}}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

test size-4.1 {the worst corner is the largest value, last in the list} -body {
    zarin::size::worst {tt_27 1e-8 ss_m20 9e-8}
} -result {ss_m20 9e-8}

test size-4.2 {the worst corner is the largest value, first in the list} -body {
    zarin::size::worst {ss_m20 9e-8 tt_27 1e-8}
} -result {ss_m20 9e-8}

test size-4.3 {a garbled corner figure is refused} -body {
    sizetest::refusal {zarin::size::worst {tt_27 1e-8 ss_m20 slow}}
} -result {figure 'slow' of corner ss_m20 is not a number}

test size-4.4 {no corner figures at all is refused} -body {
    sizetest::refusal {zarin::size::worst {}}
} -result {no corner figures to pick the worst from}

# ----------------------------------------------------------------------------
# Charge sharing
# ----------------------------------------------------------------------------
# 2 VDD CB / (CB + Cgg + Cpar) by hand: 0.8 V * 2 pF / 2.1 pF.

test size-5.1 {the boosted level follows the charge-sharing expression} -body {
    format %.4f [zarin::size::share 0.4 0.0 2e-12 0.06e-12 0.04e-12]
} -result 0.7619

test size-5.2 {a reset left 50 mV short lowers the level by that share} -body {
    format %.4f [zarin::size::share 0.4 0.05 2e-12 0.06e-12 0.04e-12]
} -result 0.7143

# ----------------------------------------------------------------------------
# Second source of the boost level
# ----------------------------------------------------------------------------
# The model of the drawn driver against the tran bench's vgn_v and vgp_v on
# its schematic at tt 27 C and 0.4 V. A factor of 2 in Cgg moves the level
# by about 3 %, a dropped CB by far more, so 2 % catches both.

test size-6.1 {boosted gate levels of the drawn driver agree with the tran bench} -body {
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] tt 27]
    set model [zarin::size::model $context [zarin::size::drawn_design] 0.4 10e-12 160e3]
    set bench [harness::run build/xschem/zd_driver.spice -figures {vgn_v vgp_v}]
    set result {}
    foreach {key name} {vgn vgn_v vgp vgp_v} {
        set ratio [expr {[dict get $model $key] / [dict get $bench $name]}]
        if {abs($ratio - 1) > 0.02} {
            lappend result "$key [dict get $model $key] against $name [dict get $bench $name]"
        }
    }
    expr {[llength $result] ? $result : "ok"}
} -result ok

# ----------------------------------------------------------------------------
# Slow clock
# ----------------------------------------------------------------------------
# At 20 kHz the half period is eight times that of the rows, so GN droops to
# VDD before IN falls. The search must then widen MN until it holds OUT
# against MP's off current, where at 160 kHz MP is the wider device.

test size-7.1 {a request at 20 kHz is sized for a hold at 20 kHz} -body {
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 20k] code output
    set holds [regexp -all -line {^hold .*20.0 kHz.* \+?[0-9.]+ V\s*$} $output]
    regexp -line {^MN\s+nfet\s+([0-9.]+)} $output -> mn
    regexp -line {^MP\s+pfet\s+([0-9.]+)} $output -> mp
    list $code $holds [expr {$mn > $mp}]
} -result {0 3 1}

cleanupTests
