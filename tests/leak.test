# ============================================================================
# leak.test -- clock-stopped supply current bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc leak {cell args} {
    harness::run $cell -bench benches/leak.spice \
        -figures {ileak_low_na ileak_high_na ileak_na iin_low_na iin_high_na} {*}$args
}

# ----------------------------------------------------------------------------
# Worse of the two holds
# ----------------------------------------------------------------------------
# Each stand-in draws from VDD through 4 Mohm with IN in one state and 8 Mohm
# in the other. IN also draws 2 Mohm to VSS, which the IN source feeds, so a
# bench that added the IN current would read 100 nA high with IN held high.

set vdd 0.4
foreach resistance {2e6 4e6 8e6} {
    set drawn_na($resistance) [expr {1e9 * $vdd / $resistance}]
}

test leak-1.1 {IN held low draws more and is reported} -body {
    set figures [leak tests/cases/zd_driver_leak_low.spice -vdd $vdd]
    list [check::near $figures ileak_low_na  $drawn_na(4e6) 0.001] \
        [check::near $figures ileak_high_na $drawn_na(8e6) 0.001] \
        [check::near $figures ileak_na      $drawn_na(4e6) 0.001] \
        [check::near $figures iin_high_na   $drawn_na(2e6) 0.001]
} -result {ok ok ok ok}

test leak-1.2 {IN held high draws more and is reported} -body {
    set figures [leak tests/cases/zd_driver_leak_high.spice -vdd $vdd]
    list [check::near $figures ileak_low_na  $drawn_na(8e6) 0.001] \
        [check::near $figures ileak_high_na $drawn_na(4e6) 0.001] \
        [check::near $figures ileak_na      $drawn_na(4e6) 0.001] \
        [check::near $figures iin_high_na   $drawn_na(2e6) 0.001]
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Schematic against its operating point
# ----------------------------------------------------------------------------
# With IN low the driver settles to a static state, so the end of the low hold
# must agree with a DC operating point of the same cell.

test leak-2.1 {the low hold of the schematic matches its operating point at tt 27 C} -body {
    set held [leak build/xschem/zd_driver.spice -corner tt -temp 27 -vdd $vdd]
    set point [harness::run build/xschem/zd_driver.spice -bench tests/cases/leak_op.spice \
        -corner tt -temp 27 -vdd $vdd -figures iop_na]
    check::near $held ileak_low_na [dict get $point iop_na] 0.1
} -result ok

# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

test leak-3.1 {a cell netlist without zd_driver is an error} -body {
    leak tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

cleanupTests
