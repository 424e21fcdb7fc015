# ============================================================================
# hold.test -- hold bench and the driver through a stopped clock
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Droop with IN held high
# ----------------------------------------------------------------------------
# OUT must stay within 5 % of VSS, the margin of the swing row. At ff 85 C
# MRN drains XN and GN down to VDD within about 5 us. INB stays low and GP at
# VDD, so MN holds OUT with a plain VDD gate against the off current of the
# 40 um MP and OUT sits at about 34 mV, 8.5 % of VDD.
#
# The harness loads the ff section of the combined library, whose MIM
# capacitor is nominal rather than at the high passive corner of signoff's
# fast corners.

set vdd 0.4

test hold-1.1 {OUT stays low through a ten-period high hold at ff 85 C} -body {
    set figures [harness::run build/xschem/zd_driver.spice -bench tests/cases/hold.spice \
        -corner ff -temp 85 -vdd $vdd -cload 10p -fclk 160k -figures out_v]
    check::below $figures out_v [format %.4g [expr {0.05 * $vdd}]]
} -result ok

# ----------------------------------------------------------------------------
# Hold bench helpers
# ----------------------------------------------------------------------------

namespace eval hold {
    variable bench   benches/hold.spice
    variable figures {hold_high_us hold_low_us hold_us fmin_khz peak_high_pct peak_low_pct}

    # window of 320 periods at 160 kHz, and the last edges of IN
    variable window_us    2000.0
    variable rise_us      [expr {0.5 + 5.0 * 6.25 + 0.0025}]
    variable fall_us      [expr {0.5 + 5.5 * 6.25 + 0.0025}]
    variable full_return  {high_level 1 low_level 0}
}

proc hold::run {cell args} {
    variable bench
    variable figures
    harness::run $cell -bench $bench -figures $figures {*}$args
}

# stand-in of tests/cases/zd_driver_hold.spice with its return times in us
proc hold::returns {high_us low_us {levels {}}} {
    variable full_return
    set params [dict merge $full_return $levels [dict create \
        high_return [expr {$high_us * 1e-6}] low_return [expr {$low_us * 1e-6}]]]
    run tests/cases/zd_driver_hold.spice -params $params
}

# side and time of the worst hold, or none, from the echo lines of the last run
proc hold::worst {} {
    if {[regexp {worst hold (high|low) at (\S+) us} $harness::output -> side time]} {
        return [list $side $time]
    }
    if {[regexp {worst hold none within \S+ periods, fmin_khz is an upper bound} $harness::output]} {
        return bound
    }
    if {[regexp {worst hold (high|low) never entered the band} $harness::output -> side]} {
        return [list $side never]
    }
    error "no worst hold line in the log"
}

proc hold::near_worst {side expected_us} {
    lassign [worst] found time
    if {$found eq $side && abs($time - $expected_us) <= 0.4} {
        return ok
    }
    return "worst hold [worst], expected $side at $expected_us us"
}

# ----------------------------------------------------------------------------
# Shorter of the two holds
# ----------------------------------------------------------------------------
# The stand-in returns OUT to the other rail a set time after IN crossed VDD/2.
# Its switches act at the first step past their threshold, and the bench's
# maximum step is 200 ns, so a hold may read up to 200 ns short. Holds of
# 40 us and 100 us with a tolerance of 1 % cover that.

test hold-2.1 {a return at 40 us with IN high outranks one at 100 us with IN low} -body {
    set figures [hold::returns 40 100]
    list [check::near $figures hold_high_us 40 0.01] \
        [check::near $figures hold_low_us 100 0.01] \
        [check::near $figures hold_us 40 0.01] \
        [check::near $figures fmin_khz 12.5 0.01] \
        [hold::near_worst high [expr {$hold::rise_us + 40}]]
} -result {ok ok ok ok ok}

test hold-2.2 {a return at 40 us with IN low outranks one at 100 us with IN high} -body {
    set figures [hold::returns 100 40]
    list [check::near $figures hold_high_us 100 0.01] \
        [check::near $figures hold_low_us 40 0.01] \
        [check::near $figures hold_us 40 0.01] \
        [check::near $figures fmin_khz 12.5 0.01] \
        [hold::near_worst low [expr {$hold::fall_us + 40}]]
} -result {ok ok ok ok ok}

test hold-2.3 {an output that never returns gives the window and an upper bound} -body {
    set figures [hold::returns 1e6 1e6]
    list [check::near $figures hold_us $hold::window_us 1e-6] \
        [check::near $figures fmin_khz [expr {1e3 / (2 * $hold::window_us)}] 1e-6] \
        [hold::worst]
} -result {ok ok bound}

# ----------------------------------------------------------------------------
# Edge of the 5 % band
# ----------------------------------------------------------------------------
# After 40 us OUT moves to a fixed fraction of VDD, just inside or just past
# the band on the side named.

test hold-3.1 {OUT moved to 4.9 % of VDD off either rail stays in the band} -body {
    set figures [hold::returns 40 40 {high_level 0.049 low_level 0.951}]
    list [check::near $figures hold_high_us $hold::window_us 1e-6] \
        [check::near $figures hold_low_us $hold::window_us 1e-6] \
        [check::near $figures peak_high_pct 4.9 0.001] \
        [check::near $figures peak_low_pct 4.9 0.001] \
        [hold::worst]
} -result {ok ok ok ok bound}

test hold-3.2 {OUT moved to 5.1 % of VDD with IN high leaves the band} -body {
    set figures [hold::returns 40 40 {high_level 0.051 low_level 0.951}]
    list [check::near $figures hold_high_us 40 0.01] \
        [check::near $figures hold_low_us $hold::window_us 1e-6] \
        [check::near $figures hold_us 40 0.01]
} -result {ok ok ok}

test hold-3.3 {OUT moved to 5.1 % below VDD with IN low leaves the band} -body {
    set figures [hold::returns 40 40 {high_level 0.049 low_level 0.949}]
    list [check::near $figures hold_high_us $hold::window_us 1e-6] \
        [check::near $figures hold_low_us 40 0.01] \
        [check::near $figures hold_us 40 0.01]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Output that never enters the band
# ----------------------------------------------------------------------------
# OUT stuck at VDD holds nothing with IN high, so the hold is 0 and the bench
# prints no fmin_khz, which the row then reads as missing.

test hold-4.1 {OUT stuck at VDD gives a hold of 0 and no fmin_khz} -body {
    set failed [catch {hold::run tests/cases/zd_driver_stuck_high.spice} message]
    set figures [zarin::ngspice::figures $harness::output {hold_us hold_high_us}]
    list $failed $message [dict get $figures hold_us] [hold::worst]
} -match glob -result {1 {figure fmin_khz is missing from */run.log} 0 {high never}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test hold-5.1 {a cell netlist that does not exist is an error} -body {
    hold::run tests/cases/zd_driver_absent.spice
} -returnCodes error -match glob -result {cannot read *zd_driver_absent.spice}

test hold-5.2 {a cell netlist without zd_driver is an error} -body {
    hold::run tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

test hold-5.3 {a cell that does not parse is an error} -body {
    hold::run tests/cases/zd_driver_garbled.spice
} -returnCodes error -match glob -result {ngspice failed in *syntax error*}

test hold-5.4 {a stand-in without its low level is an error} -body {
    hold::run tests/cases/zd_driver_hold.spice \
        -params {high_return 40e-6 low_return 40e-6 high_level 1}
} -returnCodes error -match glob -result {ngspice failed in *Undefined parameter*low_level*}

cleanupTests
