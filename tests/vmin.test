# ============================================================================
# vmin.test -- minimum supply sweep against stand-ins and the mc bench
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

test vmin-2.1 {a swing reaching 0.9 at 0.415 V gives 0.42 V} -body {
    set figures [vmin tests/cases/zd_driver_vmin_swing.spice \
        -params [with_limits vcross 0.415]]
    check::near $figures vdd_min_v 0.42 1e-6
} -result ok

# ----------------------------------------------------------------------------
# Ends of the sweep
# ----------------------------------------------------------------------------

test vmin-3.1 {a cell that passes everywhere gives the 0.25 V floor} -body {
    set figures [vmin tests/cases/zd_driver_rc.spice]
    list [check::near $figures vdd_min_v 0.25 1e-6] \
        [string match {*no failing supply down to the sweep floor*} $harness::output]
} -result {ok 1}

test vmin-3.2 {a stuck output gives 0.61 V, one step above the sweep} -body {
    set figures [vmin tests/cases/zd_driver_stuck_high.spice]
    list [check::near $figures vdd_min_v 0.61 1e-6] \
        [string match {*first failing supply 0.6 V*} $harness::output]
} -result {ok 1}

# ----------------------------------------------------------------------------
# Against single runs of the mc bench
# ----------------------------------------------------------------------------
# The mc bench is run as its own ngspice process at the supply that the sweep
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

cleanupTests
