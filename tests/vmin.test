# ============================================================================
# vmin.test -- minimum supply search against stand-ins and the mc bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

set limits {delay_limit 5e-7 swing_limit 0.9}

proc vmin {cell args} {
    global limits
    set options [dict merge [list -params $limits] $args]
    harness::run $cell -bench benches/vmin.spice -figures vdd_min_v {*}$options
}

proc with_limits {args} {
    global limits
    dict merge $limits $args
}

# Supply and pass flag of every step line in the last log, in run order. A
# supply simulated twice or a step line that does not parse is an error.
proc outcomes {} {
    set simulated {}
    foreach line [split $harness::output \n] {
        if {![string match {step *} $line]} {
            continue
        }
        if {![regexp {^step (\S+) V: delay \S+ ns, swing \S+ %, pass ([01])$} $line -> supply pass]} {
            error "step line not understood: $line"
        }
        if {[dict exists $simulated $supply]} {
            error "supply $supply simulated twice"
        }
        dict set simulated $supply $pass
    }
    if {![dict size $simulated]} {
        error "no step lines in the log"
    }
    return $simulated
}

# ----------------------------------------------------------------------------
# Crossings between two steps
# ----------------------------------------------------------------------------
# Each stand-in crosses its limit at vcross, 5 mV from the nearest steps, so
# the lowest passing step is the one above vcross.

test vmin-1.1 {a delay reaching 500 ns at 0.455 V gives 0.46 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.455 rcross [harness::rc_resistance 500e-9]]]
    check::near $figures vdd_min_v 0.46 1e-6
} -result ok

test vmin-1.2 {a delay reaching 500 ns at 0.315 V gives 0.32 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.315 rcross [harness::rc_resistance 500e-9]]]
    check::near $figures vdd_min_v 0.32 1e-6
} -result ok

test vmin-1.3 {a delay reaching 500 ns at 0.205 V gives 0.21 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.205 rcross [harness::rc_resistance 500e-9]]]
    list [check::near $figures vdd_min_v 0.21 1e-6] [outcomes]
} -result {ok {0.6 1 0.2 0 0.4 1 0.3 1 0.25 1 0.22 1 0.21 1}}

test vmin-1.4 {a delay reaching 500 ns at 0.595 V gives 0.6 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.595 rcross [harness::rc_resistance 500e-9]]]
    list [check::near $figures vdd_min_v 0.6 1e-6] [outcomes]
} -result {ok {0.6 1 0.2 0 0.4 0 0.5 0 0.55 0 0.57 0 0.58 0 0.59 0}}

test vmin-2.1 {a swing reaching 0.9 at 0.415 V gives 0.42 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_swing.spice \
        -params [with_limits vcross 0.415]]
    check::near $figures vdd_min_v 0.42 1e-6
} -result ok

test vmin-2.2 {a swing reaching 0.9 at 0.205 V gives 0.21 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_swing.spice \
        -params [with_limits vcross 0.205]]
    check::near $figures vdd_min_v 0.21 1e-6
} -result ok

# ----------------------------------------------------------------------------
# Ends of the range
# ----------------------------------------------------------------------------

test vmin-3.1 {a cell that passes everywhere gives the 0.2 V floor} -body {
    set figures [vmin tests/cases/zd_driver_rc.spice]
    list [check::near $figures vdd_min_v 0.2 1e-6] [outcomes] \
        [string match {*no failing supply down to the 0.2 V floor*} $harness::output]
} -result {ok {0.6 1 0.2 1} 1}

test vmin-3.2 {a stuck output gives 0.61 V, one step above the range} -body {
    set figures [vmin tests/cases/zd_driver_stuck_high.spice]
    list [check::near $figures vdd_min_v 0.61 1e-6] [outcomes] \
        [string match {*highest failing supply 0.6 V*} $harness::output]
} -result {ok {0.6 0} 1}

test vmin-3.3 {a delay reaching 500 ns at 0.195 V gives the 0.2 V floor} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.195 rcross [harness::rc_resistance 500e-9]]]
    list [check::near $figures vdd_min_v 0.2 1e-6] \
        [string match {*no failing supply down to the 0.2 V floor*} $harness::output]
} -result {ok 1}

test vmin-3.4 {a delay reaching 500 ns at 0.605 V gives 0.61 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.605 rcross [harness::rc_resistance 500e-9]]]
    list [check::near $figures vdd_min_v 0.61 1e-6] \
        [string match {*highest failing supply 0.6 V*} $harness::output]
} -result {ok 1}

# ----------------------------------------------------------------------------
# Against single runs of the mc bench
# ----------------------------------------------------------------------------
# The mc bench is run as its own ngspice process at the supply that the bench
# returns and one step below, on the schematic at ss -20 C.

test vmin-4.1 {the driver passes at its minimum supply and fails 10 mV below} -body {
    set figures [vmin build/xschem/zd_driver.spice -corner ss -temp -20]
    set lowest [dict get $figures vdd_min_v]
    set outcome {}
    foreach supply [list $lowest [expr {$lowest - 0.01}]] {
        set single [harness::run build/xschem/zd_driver.spice -bench benches/mc.spice \
            -corner ss -temp -20 -vdd $supply -params $limits -figures pass]
        lappend outcome [dict get $single pass]
    }
    list [expr {$lowest < 0.6}] {*}$outcome
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

test vmin-5.1 {a run without the limits is an error} -body {
    vmin tests/cases/zd_driver_rc.spice -params {}
} -returnCodes error -match glob -result {ngspice failed*Undefined parameter \[delay_limit\]*}

test vmin-5.2 {a cell netlist without zd_driver is an error} -body {
    vmin tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

# ----------------------------------------------------------------------------
# Count of transients
# ----------------------------------------------------------------------------
# A minimum of 0.35 V takes the longest path of the bisection, 0.6 V and
# 0.2 V and then six halvings. A sweep down from 0.6 V would take 27.

test vmin-6.1 {a crossing at 0.345 V takes at most 8 supplies and simulates both sides} -body {
    set figures [vmin tests/cases/zd_driver_vmin_delay.spice \
        -params [with_limits vcross 0.345 rcross [harness::rc_resistance 500e-9]]]
    set simulated [outcomes]
    list [check::near $figures vdd_min_v 0.35 1e-6] \
        [expr {[dict size $simulated] <= 8}] \
        [dict get $simulated 0.35] [dict get $simulated 0.34] \
        [string match {*highest failing supply 0.34 V*} $harness::output]
} -result {ok 1 1 0 1}

cleanupTests
