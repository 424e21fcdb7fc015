# ============================================================================
# stress.test -- stress and junction bench against stand-in cells
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc stress {cell args} {
    harness::run $cell -bench benches/stress.spice -fclk 1meg \
        -figures {vmax_v vfwd_v vwell_v restart_low_ns restart_high_ns} {*}$args
}

# probe and time of a worst case, or none, from the echo lines of the last run
proc worst {kind} {
    if {[regexp "worst $kind (\\S+) at (\\S+) us" $harness::output -> probe time]} {
        return [list $probe $time]
    }
    if {[regexp "worst $kind none" $harness::output]} {
        return none
    }
    error "no worst $kind line in the log"
}

proc probe {kind} {
    lindex [worst $kind] 0
}

proc near_time {kind expected_us} {
    lassign [worst $kind] probe time
    if {abs($time - $expected_us) <= 0.01 * $expected_us} {
        return ok
    }
    return "worst $kind at $time us, expected $expected_us us"
}

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------
# The bench runs at 1 MHz to keep its 32 periods short, so the half period
# is 500 ns.

set cload          10e-12
set half_period_ns 500.0

# ----------------------------------------------------------------------------
# Worst device, junction and well
# ----------------------------------------------------------------------------
# Each net of the kick stand-ins moves linearly with IN between two levels,
# so every probe peaks at one of them. The expected worst case of each figure
# is listed below, with that of the opposite half in parentheses.
#
#   figure     MN kicked, VDD 0.4 V        MP kicked, VDD 0.6 V
#   vmax_v     mn_gs   1.3 (mp_gs 0.9)     mp_gs   1.4 (mn_gs 1.0)
#   vfwd_v     mrp_s   0.7 (mrn_s 0.5)     mrn_s   0.8 (mrp_s 0.7)
#   vwell_v    xp_well 0.3 (xn_well 0.1)   xn_well 0.2 (xp_well 0.1)
#
# INB and OUT stay 0.1 V off the rails so that no second probe reaches the
# worst stress. The nearest are at 1.2 V with MN kicked and 1.3 V with MP
# kicked.

test stress-1.1 {MN kicked to 1.3 V outranks MP, XP above VSS outranks XN} -body {
    set figures [stress tests/cases/zd_driver_kick_mn.spice -vdd 0.4]
    list [check::near $figures vmax_v 1.3 0.01] [probe stress] \
        [check::near $figures vfwd_v 0.7 0.01] [probe junction] \
        [check::near $figures vwell_v 0.3 0.01] [probe well]
} -result {ok mn_gs ok mrp_s ok xp_well}

test stress-1.2 {MP gate at -0.8 V outranks MN, XN below VDD outranks XP} -body {
    set figures [stress tests/cases/zd_driver_kick_mp.spice -vdd 0.6]
    list [check::near $figures vmax_v 1.4 0.01] [probe stress] \
        [check::near $figures vfwd_v 0.8 0.01] [probe junction] \
        [check::near $figures vwell_v 0.2 0.01] [probe well]
} -result {ok mp_gs ok mrn_s ok xn_well}

# ----------------------------------------------------------------------------
# Window before the first edge
# ----------------------------------------------------------------------------
# GN at 1.5 V against the idle XN at VDD stresses MN by 1.5 V and forward-
# biases the drain of MTN by 1.1 V. XN at -0.3 V biases its well by 0.3 V.
# Before 0.5 us none of this counts, and the idle levels give a stress of
# VDD and no forward bias.

test stress-2.1 {kicks before the first edge are not reported} -body {
    set figures [stress tests/cases/zd_driver_kick_early.spice]
    list [check::near $figures vmax_v 0.4 0.01] \
        [dict get $figures vfwd_v] [probe junction] \
        [dict get $figures vwell_v] [probe well]
} -result {ok 0 none 0 none}

test stress-2.2 {the same kicks just after the first edge are reported} -body {
    set figures [stress tests/cases/zd_driver_kick_late.spice]
    list [check::near $figures vmax_v 1.5 0.01] [probe stress] [near_time stress 0.57] \
        [check::near $figures vfwd_v 1.1 0.01] [probe junction] [near_time junction 0.57] \
        [check::near $figures vwell_v 0.3 0.01] [probe well] [near_time well 0.52]
} -result {ok mn_gs ok ok mtn_d ok ok xn_well ok}

# ----------------------------------------------------------------------------
# First edge after each restart
# ----------------------------------------------------------------------------
# OUT settles during each ten-period stop, so the first edge after it is an
# RC step. Through 70 kohm it crosses VDD/2 at 485 ns, inside the window that
# closes 1 ns before the next edge of IN. Through 74 kohm it crosses at 513 ns,
# past that window, and the half period is reported.

set inside_ns [expr {70e3 * $cload * log(2) * 1e9}]

test stress-3.1 {a restart fall through 70 kohm is timed, a rise through 74 kohm is not} -body {
    set figures [stress tests/cases/zd_driver_rc_fall_70k.spice]
    list [check::near $figures restart_low_ns $inside_ns 0.01] \
        [check::near $figures restart_high_ns $half_period_ns 1e-6]
} -result {ok ok}

test stress-3.2 {a restart rise through 70 kohm is timed, a fall through 74 kohm is not} -body {
    set figures [stress tests/cases/zd_driver_rc_rise_70k.spice]
    list [check::near $figures restart_low_ns $half_period_ns 1e-6] \
        [check::near $figures restart_high_ns $inside_ns 0.01]
} -result {ok ok}

test stress-3.3 {an output that never moves gives the half period} -body {
    set figures [stress tests/cases/zd_driver_stuck_high.spice]
    list [check::near $figures restart_low_ns $half_period_ns 1e-6] \
        [check::near $figures restart_high_ns $half_period_ns 1e-6]
} -result {ok ok}

# OUT of this stand-in sits at VDD through the stop high and drops to VSS
# 5 ns before IN falls, inside the 10 ns window before the edge, then rises
# at 30.021 us, 18.5 ns after IN crosses VDD/2. The low restart has no edge.

test stress-3.4 {a low level reached late in the stop still times the restart} -body {
    set figures [stress tests/cases/zd_driver_restart_late.spice]
    list [check::near $figures restart_high_ns 18.5 0.01] \
        [check::near $figures restart_low_ns $half_period_ns 1e-6]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test stress-4.1 {a cell netlist without zd_driver is an error} -body {
    stress tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

test stress-4.2 {a cell without the boost and INB nets is an error} -body {
    stress tests/cases/zd_driver_rc.spice
} -returnCodes error -match glob -result {ngspice reported:*xdut.xn*invalid*}

test stress-4.3 {a cell that does not parse is an error} -body {
    stress tests/cases/zd_driver_garbled.spice
} -returnCodes error -match glob -result {ngspice failed in *syntax error*}

cleanupTests
