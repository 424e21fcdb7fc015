# ============================================================================
# hold.test -- driver output through a long high phase of IN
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
# XN and GN droop during the hold, INB rises, and MTP connects GP to XP, so MP
# pulls OUT back to VDD about 7 us after IN rises.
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

cleanupTests
