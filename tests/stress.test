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

namespace eval stress {
    variable figures {vmax_v vfwd_v vwell_v vxp_v vxn_v restart_low_ns restart_high_ns}
    variable bench   benches/stress.spice

    # The bench runs at 1 MHz to keep its 32 periods short, so the half
    # period is 500 ns.
    variable cload          10e-12
    variable half_period_ns 500.0
}

proc stress::run {cell args} {
    variable figures
    variable bench
    set options [dict merge [list -bench $bench] $args]
    harness::run $cell -fclk 1meg -figures $figures {*}$options
}

# probe and time of a worst case, or none, from the echo lines of the last run
proc stress::worst {kind} {
    if {[regexp "worst $kind (\\S+) at (\\S+) us" $harness::output -> probe time]} {
        return [list $probe $time]
    }
    if {[regexp "worst $kind none" $harness::output]} {
        return none
    }
    error "no worst $kind line in the log"
}

proc stress::probe {kind} {
    lindex [worst $kind] 0
}

proc stress::near_time {kind expected_us} {
    lassign [worst $kind] probe time
    if {abs($time - $expected_us) <= 0.01 * $expected_us} {
        return ok
    }
    return "worst $kind at $time us, expected $expected_us us"
}

# copy of the bench in a folder of its own, with the named files beside it
proc stress::bench_copy {name text {beside {}}} {
    set folder [harness::path [file join $harness::runs_folder benches $name]]
    file delete -force $folder
    file mkdir $folder
    harness::write [file join $folder stress.spice] $text
    dict for {target source} $beside {
        file copy -force [harness::path $source] [file join $folder $target]
    }
    return [file join $folder stress.spice]
}

# bench text with the anode and cathode of the named diodes exchanged
proc stress::swapped {args} {
    variable bench
    set text [harness::read [harness::path $bench]]
    foreach instance $args {
        set pattern "(?n)^($instance\\s+)(\\S+)(\\s+)(\\S+)"
        if {![regsub $pattern $text {\1\4\3\2} text]} {
            error "no diode $instance in the bench"
        }
    }
    return $text
}

# The bench's well junction section, elements and models, as a file to
# include, with the sizes given in place of wells.inc
proc stress::junctions {sizes} {
    variable bench
    set lines {}
    set inside 0
    foreach line [split [harness::read [harness::path $bench]] \n] {
        if {$line eq "* Well junctions"} {
            set inside 1
        } elseif {[string match .control* $line]} {
            set inside 0
        }
        if {$inside && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    if {![regexp -line {^\.model} [join $lines \n]]} {
        error "no well junction section in $bench"
    }
    set values [lmap {name value} $sizes {string cat $name = $value}]
    lappend lines ".param [join $values] wells=1"
    set name [harness::path [file join $harness::runs_folder well_junctions.spice]]
    file mkdir [file dirname $name]
    harness::write $name [join $lines \n]\n
    return $name
}

# copy of the bench with wells=0
proc stress::without_wells {} {
    variable bench
    set text [harness::read [harness::path $bench]]
    if {![regsub -line {^\.param wells=1$} $text {.param wells=0} text]} {
        error "no wells parameter in $bench"
    }
    bench_copy without_wells $text {wells.inc benches/wells.inc}
}

# drawn well sizes, as the bench reads them
proc stress::wells {} {
    set text [harness::read [harness::path benches/wells.inc]]
    set sizes {}
    foreach name {pw_area pw_perim xn_area xn_perim} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "wells.inc has no $name"
        }
        dict set sizes $name $value
    }
    return $sizes
}

# forward bias of a junction fed with 0.8 V through 1 Mohm at 30 C, by Newton
# steps
proc stress::clamp {area perim js jsw} {
    set saturation [expr {$js * $area + $jsw * $perim}]
    set thermal    [expr {1.0791 * 1.380649e-23 * 303.15 / 1.602176634e-19}]
    set bias 0.5
    for {set step 0} {$step < 50} {incr step} {
        set diode [expr {$saturation * (exp($bias / $thermal) - 1)}]
        set residual [expr {(0.8 - $bias) / 1e6 - $diode}]
        set slope [expr {-1e-6 - $diode / $thermal}]
        set bias  [expr {$bias - $residual / $slope}]
    }
    return $bias
}

proc stress::near_volts {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name = $value, expected $expected within $tolerance V"
}

# ----------------------------------------------------------------------------
# Worst device, junction and well
# ----------------------------------------------------------------------------
# Each net of the kick stand-ins moves linearly with IN between two levels,
# so every probe peaks at one of them. PW follows XP. The expected worst case
# of each figure is listed below, with that of the opposite half in
# parentheses.
#
#   figure     MN kicked, VDD 0.4 V        MP kicked, VDD 0.6 V
#   vmax_v     mn_gs   1.3 (mp_gs 0.9)     mp_gs   1.4 (mn_gs 1.0)
#   vfwd_v     mrp_s   0.7 (mrn_s 0.5)     mrn_s   0.8 (mrp_s 0.7)
#   vwell_v    pw_well 0.3 (xn_well 0.1)   xn_well 0.2 (pw_well 0.1)
#   vxp_v      mrp_s   0.7                 mrp_s   0.7
#   vxn_v      mrn_s   0.5                 mrn_s   0.8
#
# INB and OUT stay 0.1 V off the rails so that no second probe reaches the
# worst stress. The nearest are at 1.2 V with MN kicked and 1.3 V with MP
# kicked.

test stress-1.1 {MN kicked to 1.3 V outranks MP, PW above VSS outranks XN} -body {
    set figures [stress::run tests/cases/zd_driver_kick_mn.spice -vdd 0.4]
    list [check::near $figures vmax_v 1.3 0.01] [stress::probe stress] \
        [check::near $figures vfwd_v 0.7 0.01] [stress::probe junction] \
        [check::near $figures vwell_v 0.3 0.01] [stress::probe well] \
        [check::near $figures vxp_v 0.7 0.01] [stress::probe {xp side}] \
        [check::near $figures vxn_v 0.5 0.01] [stress::probe {xn side}]
} -result {ok mn_gs ok mrp_s ok pw_well ok mrp_s ok mrn_s}

test stress-1.2 {MP gate at -0.8 V outranks MN, XN below VDD outranks PW} -body {
    set figures [stress::run tests/cases/zd_driver_kick_mp.spice -vdd 0.6]
    list [check::near $figures vmax_v 1.4 0.01] [stress::probe stress] \
        [check::near $figures vfwd_v 0.8 0.01] [stress::probe junction] \
        [check::near $figures vwell_v 0.2 0.01] [stress::probe well] \
        [check::near $figures vxp_v 0.7 0.01] [stress::probe {xp side}] \
        [check::near $figures vxn_v 0.8 0.01] [stress::probe {xn side}]
} -result {ok mp_gs ok mrn_s ok xn_well ok mrp_s ok mrn_s}

# The close stand-ins put each runner-up 10 mV under the worst case, once
# with the worst listed first in the bench and once with it listed later. The
# XN dip of vxn_v is 10 mV deeper once after the high stop at 30 us and once
# in the first low phase at 1 us.
#
#   figure     close_xp                    close_xn
#   vmax_v     mn_gs   1.30 (mp_gs 1.29)   mp_gs   1.30 (mn_gs 1.29)
#   vfwd_v     mrp_s   0.70 (mrn_s 0.69)   mrn_s   0.70 (mtp_d 0.69)
#   vwell_v    pw_well 0.30 (xn_well 0.29) xn_well 0.30 (pw_well 0.28)
#   vxp_v      mrp_s   0.70 (mtp_d 0.69)   mtp_d   0.69 (mrp_s 0.68)
#   vxn_v      0.69 at 30 us (0.68)        0.70 at 1 us (0.69)

test stress-1.3 {the PW side 10 mV ahead is picked in every figure} -body {
    set figures [stress::run tests/cases/zd_driver_close_xp.spice -vdd 0.4]
    list [check::near $figures vmax_v 1.30 1e-3] [stress::probe stress] \
        [check::near $figures vfwd_v 0.70 1e-3] [stress::probe junction] \
        [check::near $figures vwell_v 0.30 1e-3] [stress::probe well] \
        [check::near $figures vxp_v 0.70 1e-3] [stress::probe {xp side}] \
        [check::near $figures vxn_v 0.69 1e-3] [stress::near_time {xn side} 30.0]
} -result {ok mn_gs ok mrp_s ok pw_well ok mrp_s ok ok}

test stress-1.4 {the XN side 10 mV ahead is picked in every figure} -body {
    set figures [stress::run tests/cases/zd_driver_close_xn.spice -vdd 0.4]
    list [check::near $figures vmax_v 1.30 1e-3] [stress::probe stress] \
        [check::near $figures vfwd_v 0.70 1e-3] [stress::probe junction] \
        [check::near $figures vwell_v 0.30 1e-3] [stress::probe well] \
        [check::near $figures vxp_v 0.69 1e-3] [stress::probe {xp side}] \
        [check::near $figures vxn_v 0.70 1e-3] [stress::near_time {xn side} 1.0]
} -result {ok mp_gs ok mrn_s ok xn_well ok mtp_d ok ok}

# ----------------------------------------------------------------------------
# Window before the first edge
# ----------------------------------------------------------------------------
# GN at 1.5 V against the idle XN at VDD stresses MN by 1.5 V and forward-
# biases the drain of MTN by 1.1 V. XN at -0.3 V biases its well by 0.3 V and
# the source of MRN by 0.7 V. Before 0.5 us none of this counts, and the idle
# levels give a stress of VDD and no forward bias.

test stress-2.1 {kicks before the first edge are not reported} -body {
    set figures [stress::run tests/cases/zd_driver_kick_early.spice]
    list [check::near $figures vmax_v 0.4 0.01] \
        [dict get $figures vfwd_v] [stress::probe junction] \
        [dict get $figures vwell_v] [stress::probe well] \
        [dict get $figures vxp_v] [stress::probe {xp side}] \
        [dict get $figures vxn_v] [stress::probe {xn side}]
} -result {ok 0 none 0 none 0 none 0 none}

test stress-2.2 {the same kicks just after the first edge are reported} -body {
    set figures [stress::run tests/cases/zd_driver_kick_late.spice]
    list [check::near $figures vmax_v 1.5 0.01] [stress::probe stress] [stress::near_time stress 0.57] \
        [check::near $figures vfwd_v 1.1 0.01] [stress::probe junction] [stress::near_time junction 0.57] \
        [check::near $figures vwell_v 0.3 0.01] [stress::probe well] [stress::near_time well 0.52] \
        [check::near $figures vxn_v 0.7 0.01] [stress::near_time {xn side} 0.52] \
        [dict get $figures vxp_v] [stress::probe {xp side}]
} -result {ok mn_gs ok ok mtn_d ok ok xn_well ok ok ok 0 none}

# ----------------------------------------------------------------------------
# First edge after each restart
# ----------------------------------------------------------------------------
# OUT settles during each ten-period stop, so the first edge after it is an
# RC step. Through 70 kohm it crosses VDD/2 at 485 ns, inside the window that
# closes 1 ns before the next edge of IN. Through 74 kohm it crosses at 513 ns,
# past that window, and the half period is reported.

set stress::inside_ns [expr {70e3 * $stress::cload * log(2) * 1e9}]

test stress-3.1 {a restart fall through 70 kohm is timed, a rise through 74 kohm is not} -body {
    set figures [stress::run tests/cases/zd_driver_rc_fall_70k.spice]
    list [check::near $figures restart_low_ns $stress::inside_ns 0.01] \
        [check::near $figures restart_high_ns $stress::half_period_ns 1e-6]
} -result {ok ok}

test stress-3.2 {a restart rise through 70 kohm is timed, a fall through 74 kohm is not} -body {
    set figures [stress::run tests/cases/zd_driver_rc_rise_70k.spice]
    list [check::near $figures restart_low_ns $stress::half_period_ns 1e-6] \
        [check::near $figures restart_high_ns $stress::inside_ns 0.01]
} -result {ok ok}

test stress-3.3 {an output that never moves gives the half period} -body {
    set figures [stress::run tests/cases/zd_driver_stuck_high.spice]
    list [check::near $figures restart_low_ns $stress::half_period_ns 1e-6] \
        [check::near $figures restart_high_ns $stress::half_period_ns 1e-6]
} -result {ok ok}

# OUT of this stand-in sits at VDD through the stop high and drops to VSS
# 5 ns before IN falls, inside the 10 ns window before the edge, then rises
# at 30.021 us, 18.5 ns after IN crosses VDD/2. The low restart has no edge.

test stress-3.4 {a low level reached late in the stop still times the restart} -body {
    set figures [stress::run tests/cases/zd_driver_restart_late.spice]
    list [check::near $figures restart_high_ns 18.5 0.01] \
        [check::near $figures restart_low_ns $stress::half_period_ns 1e-6]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test stress-4.1 {a cell netlist without zd_driver is an error} -body {
    stress::run tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

test stress-4.2 {a cell without the boost and INB nets is an error} -body {
    stress::run tests/cases/zd_driver_rc.spice
} -returnCodes error -match glob -result {ngspice reported in *xdut.inb*invalid*}

test stress-4.3 {a cell that does not parse is an error} -body {
    stress::run tests/cases/zd_driver_garbled.spice
} -returnCodes error -match glob -result {ngspice failed in *syntax error*}

test stress-4.4 {a cell without PW is an error} -body {
    stress::run tests/cases/zd_driver_no_pw.spice
} -returnCodes error -match glob -result {ngspice reported in *xdut.pw is not a net of the cell*}

test stress-4.5 {a cell without PW is an error with the junctions out} -body {
    stress::run tests/cases/zd_driver_no_pw.spice -bench [stress::without_wells]
} -returnCodes error -match glob -result {ngspice reported in *xdut.pw is not a net of the cell*}

test stress-4.6 {a bench without wells.inc beside it is an error} -body {
    set copy [stress::bench_copy alone [harness::read [harness::path $stress::bench]]]
    stress::run tests/cases/zd_driver_kick_mn.spice -bench $copy
} -returnCodes error -match glob -result {cannot read */wells.inc, included by the bench}

test stress-4.7 {a wells.inc without the XN well is an error} -body {
    set copy [stress::bench_copy no_xn [harness::read [harness::path $stress::bench]] \
        {wells.inc tests/cases/wells_no_xn.inc}]
    stress::run tests/cases/zd_driver_kick_mn.spice -bench $copy
} -returnCodes error -match glob -result {*xn_area*}

# ----------------------------------------------------------------------------
# Well junctions
# ----------------------------------------------------------------------------
# The bench's own junction section is driven at 0 V with 1 V AC, for an area
# of 100 um2 and a perimeter of 40 um. Its capacitance must be area times cj
# plus perimeter times cjsw of the kit's parasitic models, with the
# multipliers of the kit's corner (nonfet.spice). The sidewall keeps its tt
# multiplier at ff. A factor of 2 in either term, a unit slip of 1e6 or area
# and perimeter exchanged moves the sum by more than 1 %.
#
#   model    cj (fF/um2)  cjsw (fF/um)  area tt, ff         sidewall tt
#   pw2dn    0.38945      0.3743        0.98200, 0.77428    0.96304
#   ps2nw    0.09155      0.5822        0.98286, 0.84794    0.98954

namespace eval stress {
    variable models {
        pw  0.38945  0.3743  {tt 0.98200  ff 0.77428}  0.96304
        xn  0.09155  0.5822  {tt 0.98286  ff 0.84794}  0.98954
    }
}

proc stress::capacitance {corner} {
    variable models
    set sizes {pw_area 100 pw_perim 40 xn_area 100 xn_perim 40}
    set figures [harness::run [junctions $sizes] -bench tests/cases/well_diodes.spice \
        -corner $corner -figures {pw_ff xn_ff}]
    lmap {well cj cjsw area_mult perim_mult} $models {
        set expected [expr {100 * $cj * [dict get $area_mult $corner] + 40 * $cjsw * $perim_mult}]
        check::near $figures ${well}_ff $expected 0.01
    }
}

test stress-5.1 {well junction capacitance at tt is area times cj plus perimeter times cjsw} -body {
    stress::capacitance tt
} -result {ok ok}

test stress-5.2 {the area term of both well junctions follows the ff corner} -body {
    stress::capacitance ff
} -result {ok ok}

# PW is pulled 0.8 V above VDD and XN 0.8 V below VSS through 1 Mohm. Each
# junction must hold its well at the forward bias that the kit's saturation
# currents give for the drawn sizes, so vxp_v is VDD plus the PW junction's
# bias and vxn_v is VDD plus the XN junction's. The run is at 30 C, where
# the kit's models are referenced, so the currents need no temperature
# factor. A factor of 2 in either current moves the bias by 18 mV. A reversed
# junction leaves its well 0.8 V past its rail, as does wells=0.
#
#   model    js (A/um2)   jsw (A/um)   n
#   pw2dn    1.4693e-17   7.41e-18     1.0791
#   ps2nw    4.21e-18     4.94e-18     1.0791

namespace eval stress {
    variable sizes [wells]
    variable pw_bias [clamp [dict get $sizes pw_area] [dict get $sizes pw_perim] 1.4693e-17 7.41e-18]
    variable xn_bias [clamp [dict get $sizes xn_area] [dict get $sizes xn_perim] 4.21e-18 4.94e-18]
}

proc stress::clamped {args} {
    variable pw_bias
    variable xn_bias
    set figures [run tests/cases/zd_driver_wells_forward.spice -temp 30 {*}$args]
    list [near_volts $figures vxp_v [expr {0.4 + $pw_bias}] 0.003] \
        [near_volts $figures vxn_v [expr {0.4 + $xn_bias}] 0.003]
}

test stress-5.3 {both well junctions clamp at the bias of their saturation current} -body {
    stress::clamped
} -result {ok ok}

test stress-5.4 {wells=0 takes both junctions out} -body {
    set figures [stress::run tests/cases/zd_driver_wells_forward.spice -temp 30 \
        -bench [stress::without_wells]]
    list [check::near $figures vxp_v 1.2 1e-3] [check::near $figures vxn_v 1.2 1e-3]
} -result {ok ok}

test stress-5.5 {a reversed PW junction is caught} -body {
    set copy [stress::bench_copy swapped_pw [stress::swapped dpw dpwside] {wells.inc benches/wells.inc}]
    lmap outcome [stress::clamped -bench $copy] {expr {$outcome eq "ok"}}
} -result {0 1}

test stress-5.6 {a reversed XN junction is caught} -body {
    set copy [stress::bench_copy swapped_xn [stress::swapped dxn dxnside] {wells.inc benches/wells.inc}]
    lmap outcome [stress::clamped -bench $copy] {expr {$outcome eq "ok"}}
} -result {1 0}

cleanupTests
