# ============================================================================
# bench.test -- clocked transient bench against known cells
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A check returns ok, or the figure beside what was expected, so a failing
# test shows the numbers in its result.

proc near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$name = $value, expected $expected within [expr {100 * $tolerance}] %"
}

proc below {figures name limit} {
    set value [dict get $figures $name]
    if {$value < $limit} {
        return ok
    }
    return "$name = $value, expected below $limit"
}

proc above {figures name limit} {
    set value [dict get $figures $name]
    if {$value > $limit} {
        return ok
    }
    return "$name = $value, expected above $limit"
}

proc netlist {name} {
    set lines {}
    foreach line [split [harness::read [harness::path $name]] \n] {
        if {[string trim $line] eq "" || [string match {\**} $line]} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc without_instance {lines instance} {
    set kept {}
    set skip 0
    foreach line $lines {
        if {[string equal -nocase -length [string length "$instance "] $line "$instance "]} {
            set skip 1
            continue
        }
        if {$skip && [string match {+*} $line]} {
            continue
        }
        set skip 0
        lappend kept $line
    }
    return $kept
}

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

set cload      10e-12
set vdd        0.4
set half_ns    3125.0
set edge_ns    5.0
set t0_ns      500.0
set period_ns  6250.0

set rc_figures {delay_ns slew_ns swing_pct settle_cycles}

# ----------------------------------------------------------------------------
# Stuck output
# ----------------------------------------------------------------------------

test bench-1.1 {the no-MN case is the design netlist less XMN} -body {
    set design [without_instance [netlist build/xschem/zd_driver.spice] XMN]
    set copy   [netlist tests/cases/zd_driver_no_mn.spice]
    list [expr {[llength $design] < [llength [netlist build/xschem/zd_driver.spice]]}] \
        [expr {$copy eq $design}]
} -result {1 1}

test bench-1.2 {without MN the delay is the half period and the swing fails} -body {
    set figures [harness::run tests/cases/zd_driver_no_mn.spice -figures $rc_figures]
    list [near $figures delay_ns $half_ns 1e-6] [below $figures swing_pct 95]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Slow first cycles
# ----------------------------------------------------------------------------
# The stand-in resistance is 10 kohm (1 + 9 exp(-t / tau)), and each delay
# follows it at the midpoint of IN on its edge. settle_cycles counts the
# cycles before the first one from which both delays stay within 2 % of the
# sixth cycle's.

proc resistance_at {time_ns tau_ns} {
    expr {10e3 * (1 + 9 * exp(-$time_ns / $tau_ns))}
}

proc expected_settle {tau_fall_ns tau_rise_ns} {
    global t0_ns period_ns edge_ns
    for {set k 0} {$k < 6} {incr k} {
        set start_ns [expr {$t0_ns + $k * $period_ns + $edge_ns / 2}]
        lappend falls [resistance_at $start_ns $tau_fall_ns]
        lappend rises [resistance_at [expr {$start_ns + $period_ns / 2}] $tau_rise_ns]
    }
    set settle 5
    for {set k 4} {$k >= 0} {incr k -1} {
        foreach edges [list $falls $rises] {
            set last [lindex $edges 5]
            if {abs([lindex $edges $k] - $last) > 0.02 * $last} {
                return $settle
            }
        }
        set settle $k
    }
    return $settle
}

test bench-2.1 {a slow start is not reported, the sixth cycle is} -body {
    set figures [harness::run tests/cases/zd_driver_slow_start.spice -figures $rc_figures]
    set expected 0.0
    foreach start_ns [list [expr {$t0_ns + 5.0 * $period_ns}] [expr {$t0_ns + 5.5 * $period_ns}]] {
        set resistance [resistance_at [expr {$start_ns + $edge_ns / 2}] 3000.0]
        set expected [expr {max($expected, $resistance * $cload * log(2) * 1e9)}]
    }
    list [near $figures delay_ns $expected 0.02] \
        [expr {[dict get $figures settle_cycles] == [expected_settle 3000.0 3000.0]}]
} -result {ok 1}

test bench-2.2 {settle_cycles follows the falls when they settle last} -body {
    set figures [harness::run tests/cases/zd_driver_slow_start_fall.spice -figures $rc_figures]
    list [dict get $figures settle_cycles] [expected_settle 3000.0 1500.0]
} -result {3 3}

test bench-2.3 {settle_cycles follows the rises when they settle last} -body {
    set figures [harness::run tests/cases/zd_driver_slow_start_rise.spice -figures $rc_figures]
    list [dict get $figures settle_cycles] [expected_settle 1500.0 4000.0]
} -result {4 4}

# ----------------------------------------------------------------------------
# Worst of two edges, least of two levels
# ----------------------------------------------------------------------------
# Both stand-ins have one edge through 20 kohm and the other through 10 kohm,
# so the worse delay is 20 kohm 10 pF ln 2 and the worse 10-90 % slew is
# 20 kohm 10 pF ln 9 in either order.

set slow_delay_ns [expr {20e3 * $cload * log(2) * 1e9}]
set slow_slew_ns  [expr {20e3 * $cload * log(9) * 1e9}]

test bench-3.1 {delay and slew take the slower falling edge} -body {
    set figures [harness::run tests/cases/zd_driver_slow_fall.spice -figures $rc_figures]
    list [near $figures delay_ns $slow_delay_ns 0.02] [near $figures slew_ns $slow_slew_ns 0.02]
} -result {ok ok}

test bench-3.2 {delay and slew take the slower rising edge} -body {
    set figures [harness::run tests/cases/zd_driver_slow_rise.spice -figures $rc_figures]
    list [near $figures delay_ns $slow_delay_ns 0.02] [near $figures slew_ns $slow_slew_ns 0.02]
} -result {ok ok}

# A 190 kohm pull-up against 10 kohm holds the low level at 10/200 of VDD,
# and a 40 kohm pull-down holds the high level at 40/50 of VDD.

test bench-3.3 {swing takes the low level when it falls short} -body {
    set figures [harness::run tests/cases/zd_driver_short_low.spice -figures $rc_figures]
    near $figures swing_pct [expr {100.0 * (1 - 10.0 / 200.0)}] 0.002
} -result ok

test bench-3.4 {swing takes the high level when it falls short} -body {
    set figures [harness::run tests/cases/zd_driver_short_high.spice -figures $rc_figures]
    near $figures swing_pct [expr {100.0 * 40.0 / 50.0}] 0.002
} -result ok

# ----------------------------------------------------------------------------
# Delay against an RC step
# ----------------------------------------------------------------------------
# The inverter output ramps over the 5 ns edge of IN. For a ramp of length Tr
# into tau, the delay from its midpoint to OUT at VDD/2 is
# tau ln(2 tau (exp(Tr/tau) - 1) / Tr) - Tr/2, which is tau ln 2 plus about
# Tr^2 / (24 tau), 0.01 ns here.

test bench-4.1 {delay of a 10 kohm, 10 pF step is tau ln 2} -body {
    set figures [harness::run tests/cases/zd_driver_rc.spice -figures $rc_figures]
    set tau_ns [expr {10e3 * $cload * 1e9}]
    set expected [expr {$tau_ns * log(2 * $tau_ns * (exp($edge_ns / $tau_ns) - 1) / $edge_ns) - $edge_ns / 2}]
    near $figures delay_ns $expected 0.02
} -result ok

# ----------------------------------------------------------------------------
# Energy against CL VDD^2
# ----------------------------------------------------------------------------

test bench-5.1 {a settled plain inverter draws CL VDD^2 a cycle} -body {
    set figures [harness::run tests/cases/zd_driver_inverter.spice \
        -figures {energy_pj swing_pct}]
    list [above $figures swing_pct 99] \
        [near $figures energy_pj [expr {$cload * $vdd ** 2 * 1e12}] 0.05]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test bench-6.1 {a cell netlist without zd_driver is an error} -body {
    harness::run tests/cases/no_driver.spice -figures delay_ns
} -returnCodes error -match glob -result {*unknown subckt*}

test bench-6.2 {a garbled figure line is an error} -body {
    harness::run tests/cases/zd_driver_rc.spice -bench tests/cases/garbled.spice \
        -figures delay_ns
} -returnCodes error -match glob -result {figure delay_ns is not a number in */run.log: 9.86.2}

test bench-6.3 {a figure that is not printed is an error} -body {
    zarin::ngspice::figures "delay_ns = 9.86\nslew_ns = 13.4\n" {delay_ns swing_pct}
} -returnCodes error -result {figure swing_pct is missing from log}

test bench-6.4 {a failed measure is an error} -body {
    zarin::ngspice::figures " meas tran d_edge trig v(in) val=0.2 rise=1 failed!\ndelay_ns = 9.86\n" delay_ns
} -returnCodes error -match glob -result {ngspice reported in log:*failed!}

test bench-6.5 {an ngspice warning is an error} -body {
    zarin::ngspice::figures "Warning: upper limit 8 should be 5\ndelay_ns = 9.86\n" delay_ns
} -returnCodes error -result {ngspice reported in log: Warning: upper limit 8 should be 5}

cleanupTests
