# ============================================================================
# mc.test -- pass figure of the mismatch bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# The limits are those of the yield row, in its units.

set limits {delay_limit 5e-7 swing_limit 0.9}

proc mc {cell args} {
    global limits
    set options [dict merge [list -params $limits] $args]
    harness::run $cell -bench benches/mc.spice -vdd 0.3 \
        -figures {delay_ns swing_pct pass} {*}$options
}

# ----------------------------------------------------------------------------
# Delay just either side of the limit
# ----------------------------------------------------------------------------
# 499 ns and 501 ns lie on either side of the 500 ns limit.

test mc-1.1 {a delay of 499 ns passes} -body {
    set figures [mc tests/cases/zd_driver_rc_sized.spice \
        -params [dict merge $limits [list rout [harness::rc_resistance 499e-9]]]]
    list [check::near $figures delay_ns 499.0 4e-4] [dict get $figures pass]
} -result {ok 1}

test mc-1.2 {a delay of 501 ns fails} -body {
    set figures [mc tests/cases/zd_driver_rc_sized.spice \
        -params [dict merge $limits [list rout [harness::rc_resistance 501e-9]]]]
    list [check::near $figures delay_ns 501.0 4e-4] [dict get $figures pass]
} -result {ok 0}

# ----------------------------------------------------------------------------
# Swing just either side of the limit
# ----------------------------------------------------------------------------
# The low level is 10k / (10k + rtop) of VDD, so a swing s needs
# rtop = 10k s / (1 - s).

proc pull_up {swing} {
    expr {10e3 * $swing / (1 - $swing)}
}

test mc-2.1 {a swing of 0.901 passes} -body {
    set figures [mc tests/cases/zd_driver_pull_up.spice \
        -params [dict merge $limits [list rtop [pull_up 0.901]]]]
    list [check::near $figures swing_pct 90.1 1e-4] [dict get $figures pass]
} -result {ok 1}

test mc-2.2 {a swing of 0.899 fails} -body {
    set figures [mc tests/cases/zd_driver_pull_up.spice \
        -params [dict merge $limits [list rtop [pull_up 0.899]]]]
    list [check::near $figures swing_pct 89.9 1e-4] [dict get $figures pass]
} -result {ok 0}

# ----------------------------------------------------------------------------
# Worse of two edges
# ----------------------------------------------------------------------------
# One edge through 20 kohm (139 ns) and the other through 10 kohm (69 ns),
# against a delay limit of 100 ns that only the faster edge meets.

set slow_ns [expr {20e3 * 10e-12 * log(2) * 1e9}]
set tight   {delay_limit 1e-7 swing_limit 0.9}

test mc-3.1 {a slow fall fails the pass} -body {
    set figures [mc tests/cases/zd_driver_slow_fall.spice -params $tight]
    list [check::near $figures delay_ns $slow_ns 0.02] [dict get $figures pass]
} -result {ok 0}

test mc-3.2 {a slow rise fails the pass} -body {
    set figures [mc tests/cases/zd_driver_slow_rise.spice -params $tight]
    list [check::near $figures delay_ns $slow_ns 0.02] [dict get $figures pass]
} -result {ok 0}

# ----------------------------------------------------------------------------
# Stuck output, missing input
# ----------------------------------------------------------------------------

test mc-4.1 {without MN the sample fails with numbers} -body {
    set figures [mc tests/cases/zd_driver_no_mn.spice -corner ss]
    list [check::near $figures delay_ns 3125.0 1e-6] \
        [check::below $figures swing_pct 90] [dict get $figures pass]
} -result {ok ok 0}

test mc-4.2 {a run without the limits is an error} -body {
    mc tests/cases/zd_driver_rc.spice -params {}
} -returnCodes error -match glob -result {ngspice failed*Undefined parameter \[delay_limit\]*}

test mc-4.3 {a cell netlist without zd_driver is an error} -body {
    mc tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

cleanupTests
